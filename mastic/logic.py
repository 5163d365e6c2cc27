# ------------------------------------------------------------------------------
# logic.py   self-checking bench of the calibration logic
# ------------------------------------------------------------------------------

import math
import os
import re
import subprocess
from dataclasses import dataclass

import numpy as np

from mastic import deck
from mastic.channel import CLOCK_PERIOD, CYCLE_LIMIT, RELEASE, fail, report, run_folder
from mastic.measure import MeasureError, crossings
from mastic.rawfile import RawFileError, read_raw

ROOT = deck.ROOT
HARNESS = ROOT / "benches" / "logic" / "harness.inc"
RESET_TESTBENCH = ROOT / "benches" / "logic" / "mastic_cal_reset_tb.sv"
LOGIC = ROOT / "rtl" / "mastic_cal.sv"
MODEL = ROOT / "build" / "model" / "mastic_channel.osdi"
COSIM = ROOT / "build" / "cosim" / "mastic_cal_cosim.so"

# Clock and reset, as in the channel testbench
FIRST_EDGE = 20e-9
SOURCE_EDGE = 1e-9
CAPTURE_EDGE = 3
CHANGE_AFTER_EDGE = 5e-9

# Search of 7 bits and a verify trial, 6 cycles each, and the code range
SEARCH_CYCLES = 48
HIGHEST_CODE = 127
NO_QUIET_CODE = 128

# Model card, given whole so that a changed default moves no case
GAIN = -5.8
STEP = 1.25e-3
ZERO_CODE = 34

# Read-back
READ_DELAY = 5e-9
SETTLED_BEFORE_DONE = 30e-9
CODE_BITS = [f"v(code{bit})" for bit in range(6, -1, -1)]
TRACES = ["time", "v(done)", "v(sat)"] + CODE_BITS
SAVED = ["v(rst_n)", "v(out)", "v(in)", "v(done)", "v(sat)"] + CODE_BITS + [
    f"v(word{bit})" for bit in range(3, -1, -1)]

# An ngspice run that prints any of these is not a result, even when its exit
# status is 0: a d_cosim library that fails to load only prints a message.
LOG_PROBLEM = re.compile(
    r"error|warning|cannot|can't|unable|failed|abort|interrupt|too small", re.IGNORECASE)


class CaseError(Exception):
    pass


class ResetTestError(Exception):
    pass


# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Case:
    """One calibration run around the model.

    baseline is the code b for which S(c) = (c - b + 0.5) x step with in at
    0 V, so c0 = b inside 0 to 127, and a b outside that range lies beyond
    the trim window. Changes are (time, value) pairs, resets are (assertion,
    release) pairs after the first release at RELEASE.
    """
    name: str
    baseline: int
    word: int
    word_changes: tuple = ()
    baseline_changes: tuple = ()
    resets: tuple = ()


def rising_edge(after, count):
    """Midpoint of the count-th rising clock edge after a time."""
    first = math.floor((after - FIRST_EDGE - SOURCE_EDGE / 2) / CLOCK_PERIOD) + 1
    return FIRST_EDGE + SOURCE_EDGE / 2 + (first + count - 1) * CLOCK_PERIOD


def baseline_name(code):
    if code < 0:
        return f"c0_under_by_{-code}"
    if code == NO_QUIET_CODE:
        return "c0_none"
    if code > NO_QUIET_CODE:
        return f"c0_none_by_{code - HIGHEST_CODE}"
    return f"c0_{code}"


def cases():
    found = []

    # Baseline across the capture window and beyond it
    for code in (-20, 0, 1, 2, 3, 7, 8, 15, 16, 31, 32, 33, 35, 42, 63, 64, 65, 66, 67, 68,
                 85, 96, 100, 126, 127, NO_QUIET_CODE, 150):
        found.append(Case(f"{baseline_name(code)}_word_0", code, 0))

    # Every word at the nominal zero code
    for word in range(16):
        found.append(Case(f"c0_{ZERO_CODE}_word_{word}", ZERO_CODE, word))

    # Saturation at both ends
    for code, word in ((-20, 15), (0, 9), (67, 15), (68, 15), (99, 7), (100, 7), (127, 1),
                       (NO_QUIET_CODE, 15)):
        found.append(Case(f"{baseline_name(code)}_word_{word}", code, word))

    # Word changed shortly after each of the first four edges
    for edge in range(1, 5):
        change = rising_edge(RELEASE, edge) + CHANGE_AFTER_EDGE
        found.append(Case(f"word_change_after_edge_{edge}", 20, 3, word_changes=((change, 12),)))

    # Reset asserted and released again, with a new word and baseline
    found.append(Case("reset_mid_search", 50, 5, word_changes=((800e-9, 11),),
                      baseline_changes=((800e-9, 30),), resets=((750e-9, 910e-9),)))
    found.append(Case("reset_short_mid_search", 50, 5, word_changes=((760e-9, 9),),
                      baseline_changes=((760e-9, 70),), resets=((750e-9, 790e-9),)))
    found.append(Case("reset_in_verify", 50, 5, word_changes=((2010e-9, 2),),
                      baseline_changes=((2010e-9, 20),), resets=((1990e-9, 2050e-9),)))
    found.append(Case("reset_after_done", 50, 5, word_changes=((2750e-9, 8),),
                      baseline_changes=((2750e-9, 90),), resets=((2700e-9, 2830e-9),)))
    found.append(Case("reset_after_saturation", NO_QUIET_CODE, 15, word_changes=((2750e-9, 3),),
                      baseline_changes=((2750e-9, 40),), resets=((2700e-9, 2830e-9),)))
    return found


def value_at(initial, changes, time):
    value = initial
    for start, new in changes:
        if start < time:
            value = new
    return value


def expected(baseline, word):
    """Code and sat that the logic must give for a baseline code and a word."""
    quiet = min(max(baseline, 0), NO_QUIET_CODE)
    total = quiet + 4 * word
    return {"code": min(total, HIGHEST_CODE), "sat": quiet == 0 or total > HIGHEST_CODE}


def releases(case):
    return [RELEASE] + [release for _, release in case.resets]


def stop_time(case):
    return releases(case)[-1] + (CYCLE_LIMIT + 2) * CLOCK_PERIOD


def calibrations(case):
    """Each release with its window, the word captured and the answer due."""
    found = []
    ends = [assertion for assertion, _ in case.resets] + [stop_time(case)]
    for release, end in zip(releases(case), ends):
        start = release + SOURCE_EDGE / 2
        word = value_at(case.word, case.word_changes, rising_edge(start, CAPTURE_EDGE))
        baseline = value_at(case.baseline, case.baseline_changes, start)
        found.append({"start": start, "end": end, "word": word, "baseline": baseline,
                      **expected(baseline, word)})
    return found


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def steps(initial, changes, level):
    """PWL corners of a source that moves between levels with 1 ns edges."""
    corners = [(0.0, level(initial))]
    value = initial
    for start, new in changes:
        corners += [(start, level(value)), (start + SOURCE_EDGE, level(new))]
        value = new
    return corners


def source(corners):
    if len(corners) == 1:
        return f"{corners[0][1]:.6e}"
    return deck.pwl(corners)


def reset_corners(case, vdd):
    corners = [(0.0, 0.0), (RELEASE, 0.0), (RELEASE + SOURCE_EDGE, vdd)]
    for assertion, release in case.resets:
        corners += [(assertion, vdd), (assertion + SOURCE_EDGE, 0.0),
                    (release, 0.0), (release + SOURCE_EDGE, vdd)]
    return corners


def deck_text(case, vdd):
    harness = HARNESS.read_text().replace("$ROOT", str(ROOT))
    offset = (ZERO_CODE - case.baseline + 0.5) * STEP
    # A baseline change is applied at in, which shifts the comparator input by gain x v(in).
    shift = [(start, code - case.baseline) for start, code in case.baseline_changes]
    lines = [
        f"MASTIC calibration logic bench, case {case.name}",
        f".param vdd = {vdd}",
        harness,
        f".model channel mastic_channel gain={GAIN} step={STEP} zero_code={ZERO_CODE} "
        f"offset={offset:.6e}",
        f"Vreset rst_n 0 {deck.pwl(reset_corners(case, vdd))}",
    ]
    for bit in range(3, -1, -1):
        corners = steps(case.word, case.word_changes, lambda word: vdd * ((word >> bit) & 1))
        lines.append(f"Vword{bit} word{bit} 0 {source(corners)}")
    lines += [
        f"Vin in 0 {source(steps(0, shift, lambda codes: codes * STEP / GAIN))}",
        ".control",
        f"save {' '.join(SAVED)}",
        f"tran 0.1n {stop_time(case):.6e} 0 0.5n",
        f"write {case.name}.raw {' '.join(SAVED)}",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def log_problems(text):
    return [line.strip() for line in text.splitlines() if LOG_PROBLEM.search(line)]


# ------------------------------------------------------------------------------
# Judging
# ------------------------------------------------------------------------------

def level(value, vdd):
    """Logic level of a bridge output, or None between 10 % and 90 % of vdd."""
    if value > 0.9 * vdd:
        return 1
    if value < 0.1 * vdd:
        return 0
    return None


def code_at(traces, index, vdd):
    bits = [level(traces[name][index], vdd) for name in CODE_BITS]
    if None in bits:
        return None
    return sum(bit << (6 - position) for position, bit in enumerate(bits))


def shown(value):
    return "undefined" if value is None else str(value)


def captured_word(code, baseline):
    """Word implied by an unsaturated code, or None where no word fits."""
    quiet = min(max(baseline, 0), NO_QUIET_CODE)
    if code is None or code < quiet or (code - quiet) % 4:
        return None
    return (code - quiet) // 4


def judge_calibration(time, traces, vdd, calibration):
    """Differences of one calibration from its answer, and its done time in cycles."""
    start, end = calibration["start"], calibration["end"]
    done = traces["v(done)"]
    differences = []

    if level(done[int(np.searchsorted(time, start))], vdd) != 0:
        differences.append("done not low at the release")
    rises = crossings(time, done, vdd / 2, "rise", start=start, stop=end)
    window = (end - start) / CLOCK_PERIOD

    # A calibration cut short by reset needs no done
    if rises.size == 0:
        if window >= CYCLE_LIMIT:
            differences.append(f"done did not rise within {CYCLE_LIMIT} cycles")
        return differences, None
    cycles = float((rises[0] - start) / CLOCK_PERIOD)
    if cycles < SEARCH_CYCLES:
        differences.append(f"done at {cycles:.2f} cycles, before the search can end")
    if cycles > CYCLE_LIMIT:
        differences.append(f"done at {cycles:.2f} cycles, limit {CYCLE_LIMIT}")

    # Result after done
    index = min(int(np.searchsorted(time, rises[0] + READ_DELAY)), time.size - 1)
    code = code_at(traces, index, vdd)
    sat = level(traces["v(sat)"][index], vdd)
    if code != calibration["code"]:
        differences.append(f"code {shown(code)}, expected {calibration['code']}")
    if sat != int(calibration["sat"]):
        differences.append(f"sat {shown(sat)}, expected {int(calibration['sat'])}")
    if not calibration["sat"]:
        word = captured_word(code, calibration["baseline"])
        if word is None:
            differences.append(f"code fits no word, expected word {calibration['word']}")
        elif word != calibration["word"]:
            differences.append(f"word captured {word}, expected {calibration['word']}")

    # The code is loaded a cycle before done and never moves after it
    held = (time >= rises[0] - SETTLED_BEFORE_DONE) & (time <= end)
    codes = {code_at(traces, position, vdd) for position in np.nonzero(held)[0]}
    if codes != {code}:
        differences.append("code not held from a cycle before done on")
    after = (time >= rises[0] + READ_DELAY) & (time <= end)
    if {level(value, vdd) for value in traces["v(sat)"][after]} != {sat}:
        differences.append("sat not held after done")
    if {level(value, vdd) for value in done[after]} != {1}:
        differences.append("done not held high")
    return differences, cycles


def check_traces(time, traces):
    for name in TRACES[1:]:
        if name not in traces:
            raise MeasureError(f"no trace {name}")
        values = np.asarray(traces[name], dtype=float)
        if values.shape != time.shape or not np.all(np.isfinite(values)):
            raise MeasureError(f"trace {name} is not as long as time or not finite")


def judge(case, time, traces, vdd):
    """Differences of a case from its answers, and the done times in cycles."""
    time = np.asarray(time, dtype=float)
    check_traces(time, traces)
    differences, cycles = [], []
    found = calibrations(case)
    for number, calibration in enumerate(found, start=1):
        missed, taken = judge_calibration(time, traces, vdd, calibration)
        prefix = f"calibration {number}: " if len(found) > 1 else ""
        differences += [prefix + text for text in missed]
        if taken is not None:
            cycles.append(taken)
    return differences, cycles


def summary(results):
    """Failing case count and the latest done over every case, in cycles."""
    failures = sum(1 for differences, _ in results if differences)
    taken = [value for _, cycles in results for value in cycles]
    return failures, max(taken) if taken else None


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def simulate(folder, case, vdd):
    log = deck.run(folder, case.name, deck_text(case, vdd), timeout=300, osdi=[MODEL])
    problems = log_problems(log.read_text(errors="replace"))
    if problems:
        raise CaseError(f"{case.name}: ngspice printed '{problems[0]}', see {log}")
    traces = read_raw(folder / f"{case.name}.raw", TRACES)
    time = np.abs(traces["time"])
    if time[-1] < stop_time(case) * (1 - 1e-6):
        raise CaseError(f"{case.name}: the raw file ends at {time[-1]:.4g} s")
    return judge(case, time, traces, vdd)


def unknown_outputs(text):
    """Sample and unknown counts from the reset testbench's output."""
    counts = {}
    for name in ("reset_samples", "unknown_outputs"):
        found = re.findall(rf"^{name} = (\d+)$", text, re.MULTILINE)
        if len(found) != 1:
            raise ResetTestError(f"reset testbench printed {len(found)} lines of {name}")
        counts[name] = int(found[0])
    if counts["reset_samples"] == 0:
        raise ResetTestError("reset testbench sampled nothing")
    return counts["reset_samples"], counts["unknown_outputs"]


def reset_test(folder):
    """Compile and run the Icarus reset testbench, returning its counts and notes."""
    binary = folder / "mastic_cal_reset_tb.vvp"
    log = folder / "mastic_cal_reset_tb.log"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(RESET_TESTBENCH),
                            str(LOGIC)], capture_output=True, text=True, timeout=120)
    log.write_text(build.stdout + build.stderr)
    # Any message fails the build, because Icarus can leave out what it does not
    # support and still exit 0.
    if build.returncode != 0 or build.stderr.strip():
        raise ResetTestError(f"iverilog failed, see {log}")
    result = subprocess.run(["vvp", "-n", str(binary)], cwd=folder, capture_output=True,
                            text=True, timeout=120)
    with open(log, "a") as stream:
        stream.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise ResetTestError(f"vvp failed, see {log}")
    samples, unknown = unknown_outputs(result.stdout)
    notes = [line for line in result.stdout.splitlines() if line.startswith("unknown ")]
    return samples, unknown, notes


def main():
    folder = run_folder().resolve()
    # The logic is judged at typical only, so 1.8 V stands in where signoff sets no supply.
    vdd = float(os.environ.get("SIGNOFF_VDD") or 1.8)
    for built in (MODEL, COSIM):
        if not built.is_file():
            fail(f"{built} is missing, run make model cosim")

    try:
        every = cases()
        results = [simulate(folder, case, vdd) for case in every]
        samples, unknown, notes = reset_test(folder)
    except (CaseError, ResetTestError, MeasureError, RawFileError, RuntimeError, OSError,
            subprocess.SubprocessError) as error:
        fail(str(error))

    for case, (differences, _) in zip(every, results):
        if differences:
            print(f"miss {case.name}: {', '.join(differences)}")
    for note in notes:
        print(f"reset test {note}")
    failures, latest = summary(results)
    report("cases", len(every))
    report("failures", failures)
    if latest is not None:
        report("cycles", latest)
    report("reset_samples", samples)
    report("unknown_outputs", unknown)


if __name__ == "__main__":
    main()
