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
from mastic.channel import (
    CLOCK_PERIOD, CYCLE_LIMIT, FIRST_TRIAL_EDGE, RELEASE, SAMPLE_EDGES, TRIAL_CYCLES, TRIALS, fail,
    report, rising_edge, run_folder, sampling_edges,
)
from mastic.measure import MeasureError, crossings
from mastic.rawfile import RawFileError, read_raw

ROOT = deck.ROOT
HARNESS = ROOT / "benches" / "logic" / "harness.inc"
RESET_TESTBENCH = ROOT / "benches" / "logic" / "mastic_cal_reset_tb.sv"
UPSET_TESTBENCH = ROOT / "benches" / "logic" / "mastic_cal_upset_tb.sv"
LOGIC = ROOT / "rtl" / "mastic_cal.sv"
MODEL = ROOT / "build" / "model" / "mastic_channel.osdi"
COSIM = ROOT / "build" / "cosim" / "mastic_cal_cosim.so"

# Clock and reset, as in the channel testbench
SOURCE_EDGE = 1e-9
CAPTURE_EDGE = 3
CHANGE_AFTER_EDGE = 5e-9

# Search of 7 bits and a verify trial, on the schedule of the channel benches,
# and the code range; done rises at edge 52.
SEARCH_CYCLES = TRIALS * TRIAL_CYCLES
DONE_EDGE = FIRST_TRIAL_EDGE + SEARCH_CYCLES + 1
HIGHEST_CODE = 127
NO_QUIET_CODE = 128

# Sleep, in rising edges after a change of the pin. done, sat and code are low
# from edge 4 after the rise (synchroniser and filter). After the fall the gate
# opens at edge 3, the wake counter reaches zero 250 edges later, and the search
# starts at the next edge, so done rises at edge 302.
SLEEP_EDGE = 4
WAKE_CYCLES = 250
WAKE_SEARCH_EDGE = FIRST_TRIAL_EDGE + WAKE_CYCLES
WAKE_DONE_EDGE = WAKE_SEARCH_EDGE + DONE_EDGE - FIRST_TRIAL_EDGE
GLITCH_WIDTH = 30e-9
DONE_SLACK = 5e-9

# Upset test: state, code, done and sat, three copies each
VOTED_BITS = 12
COPIES = 3

# Model card, given whole so that a changed default moves no case
GAIN = -5.8
STEP = 1.25e-3
ZERO_CODE = 34

# Pulses at in during the search, each high over one sampling edge or moved
# half a period off it. -100 mV at in is 580 mV at the comparator.
PULSE_LEVEL = -0.1
PULSE_LEAD = 6e-9
PULSE_TRAIL = 4e-9
PULSE_SHIFT = CLOCK_PERIOD / 2
PULSE_BASELINES = (1, 34, 64, 67)

# Seeded noise at in, 0.5 mV rms at the comparator input, with the baseline
# a tenth of a step below the switching point of its own code
NOISE_SEED = 2411
NOISE_STEP = 1e-9
NOISE_RMS = 0.5e-3
NOISE_RMS_RANGE = (0.4e-3, 0.6e-3)
NEAR_TRIP = 0.1
NOISE_POINTS_A_LINE = 8

# Read-back
READ_DELAY = 5e-9
SETTLED_BEFORE_DONE = 30e-9
CODE_BITS = [f"v(code{bit})" for bit in range(6, -1, -1)]
TRACES = ["time", "v(done)", "v(sat)", "v(out)", "v(in)"] + CODE_BITS
SAVED = ["v(rst_n)", "v(sleep)", "v(out)", "v(in)", "v(done)", "v(sat)"] + CODE_BITS + [
    f"v(word{bit})" for bit in range(3, -1, -1)]

# An ngspice run that prints any of these is not a result, even when its exit
# status is 0: a d_cosim library that fails to load only prints a message.
LOG_PROBLEM = re.compile(
    r"error|warning|cannot|can't|unable|failed|abort|interrupt|too small", re.IGNORECASE)


class CaseError(Exception):
    pass


class ResetTestError(Exception):
    pass


class UpsetTestError(Exception):
    pass


# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Case:
    """One calibration run around the model.

    baseline is the code b for which S(c) = (c - b + margin) x step with in
    at 0 V, so c0 = b inside 0 to 127, and a b outside that range lies beyond
    the trim window. Changes are (time, value) pairs, resets are (assertion,
    release) pairs after the first release at RELEASE, and sleeps are
    (assertion, fall) pairs of the sleep pin. glitches are the starts of
    sleep pulses GLITCH_WIDTH long, each over one rising edge, which the logic
    must ignore. pulses are the centres of pulses at in, at each of which out
    must be high. noise_seed adds seeded noise at in, and tolerance is the
    number of steps by which the quiet code may then move.
    """
    name: str
    baseline: int
    word: int
    word_changes: tuple = ()
    baseline_changes: tuple = ()
    resets: tuple = ()
    sleeps: tuple = ()
    glitches: tuple = ()
    margin: float = 0.5
    pulses: tuple = ()
    noise_seed: int = None
    tolerance: int = 0


def pulse_centres(shift=0.0):
    """One pulse a trial on one sampling edge, the sample rotating over the three."""
    return tuple(edges[trial % len(SAMPLE_EDGES)] + shift
                 for trial, edges in enumerate(sampling_edges(RELEASE + SOURCE_EDGE / 2)))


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
    return found + sleep_cases() + pulsed_cases()


def sleep_cases():
    """Sleep during the search and after done, resets around the wait, and
    one-cycle glitches. Sleep rises and falls 10 ns after a rising edge, and
    the baseline moves during sleep, so that a code kept through sleep fails."""
    return [
        Case("sleep_mid_search", 50, 5, baseline_changes=((1200e-9, 30),),
             sleeps=((750e-9, 1990e-9),)),
        Case("sleep_after_done", 50, 5, baseline_changes=((3000e-9, 90),),
             sleeps=((2710e-9, 3510e-9),)),
        Case("sleep_with_reset", 50, 5, baseline_changes=((3000e-9, 20),),
             resets=((2710e-9, 3010e-9),), sleeps=((2710e-9, 3510e-9),)),
        Case("reset_in_wake_wait", 50, 5, baseline_changes=((3000e-9, 40),),
             resets=((5030e-9, 7030e-9),), sleeps=((2710e-9, 3510e-9),)),
        Case("sleep_in_wake_wait", 50, 5, baseline_changes=((3000e-9, 60),),
             sleeps=((2710e-9, 3510e-9), (6030e-9, 6830e-9))),
        Case("glitch_mid_search", 50, 5, glitches=(1005e-9,)),
        Case("glitch_after_done", 50, 5, glitches=(2365e-9,)),
    ]


def pulsed_cases():
    """Pulses on and off the sampling edges, and seeded noise near a trip.

    The quiet cases of the pulsed ones are c0_B_word_0 above.
    """
    found = []
    for number, code in enumerate(PULSE_BASELINES):
        found.append(Case(f"pulses_on_edges_c0_{code}", code, 0, pulses=pulse_centres()))
        found.append(Case(f"pulses_off_edges_c0_{code}", code, 0,
                          pulses=pulse_centres(PULSE_SHIFT)))
        found.append(Case(f"quiet_near_trip_c0_{code}", code, 0, margin=NEAR_TRIP))
        found.append(Case(f"noise_near_trip_c0_{code}", code, 0, margin=NEAR_TRIP,
                          noise_seed=NOISE_SEED + number, tolerance=1))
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
    stop = releases(case)[-1] + (CYCLE_LIMIT + 2) * CLOCK_PERIOD
    for _, fall in case.sleeps:
        stop = max(stop, fall + (WAKE_DONE_EDGE + 15) * CLOCK_PERIOD)
    for glitch in case.glitches:
        stop = max(stop, glitch + 15 * CLOCK_PERIOD)
    return stop


def inside(time, spans):
    return any(start < time < end for start, end in spans)


def starts(case):
    """Releases of rst_n outside sleep and falls of sleep outside reset, in order.

    Each can start a calibration. Power-up holds rst_n low until RELEASE."""
    resets = [(0.0, RELEASE)] + list(case.resets)
    found = [release for release in releases(case) if not inside(release, case.sleeps)]
    found += [fall for _, fall in case.sleeps if not inside(fall, resets)]
    return sorted(found)


def search_start(case, start):
    """Midpoint of the rising edge at which the search from a start begins.

    That is the later of the capture edge after the last release of rst_n and
    the edge after the wake counter reaches zero, counted from the last fall
    of sleep."""
    release = max(each for each in releases(case) if each <= start)
    edge = rising_edge(release + SOURCE_EDGE / 2, CAPTURE_EDGE)
    falls = [fall for _, fall in case.sleeps if fall <= start]
    if falls:
        edge = max(edge, rising_edge(falls[-1] + SOURCE_EDGE / 2, WAKE_SEARCH_EDGE))
    return edge


def calibrations(case):
    """Each start with its window, the word captured and the answer due.

    A calibration that waits for the wake counter carries the fall of sleep
    that it counts from and the time at which done is due."""
    found = []
    assertions = sorted([assertion for assertion, _ in case.resets]
                        + [assertion for assertion, _ in case.sleeps])
    for time in starts(case):
        start = time + SOURCE_EDGE / 2
        end = min([each for each in assertions if each > time] + [stop_time(case)])
        search = search_start(case, time)
        word = value_at(case.word, case.word_changes, search)
        baseline = value_at(case.baseline, case.baseline_changes, start)
        answers = [{"baseline": near, **expected(near, word)}
                   for near in range(baseline - case.tolerance, baseline + case.tolerance + 1)]
        calibration = {"start": start, "end": end, "word": word, "baseline": baseline,
                       "answers": answers, **expected(baseline, word)}
        release = max(each for each in releases(case) if each <= time)
        if search > rising_edge(release + SOURCE_EDGE / 2, CAPTURE_EDGE):
            falls = [fall for _, fall in case.sleeps if fall <= time]
            calibration["fall"] = falls[-1] + SOURCE_EDGE / 2
            calibration["due"] = search + (DONE_EDGE - CAPTURE_EDGE) * CLOCK_PERIOD
        found.append(calibration)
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


def sleep_corners(case, vdd):
    """PWL corners of the sleep pin, its sleeps and glitches in order."""
    pulses = sorted(list(case.sleeps) + [(start, start + GLITCH_WIDTH) for start in case.glitches])
    corners = [(0.0, 0.0)]
    for rise, fall in pulses:
        corners += [(rise, 0.0), (rise + SOURCE_EDGE, vdd), (fall, vdd), (fall + SOURCE_EDGE, 0.0)]
    return corners


def reset_corners(case, vdd):
    corners = [(0.0, 0.0), (RELEASE, 0.0), (RELEASE + SOURCE_EDGE, vdd)]
    for assertion, release in case.resets:
        corners += [(assertion, vdd), (assertion + SOURCE_EDGE, 0.0),
                    (release, 0.0), (release + SOURCE_EDGE, vdd)]
    return corners


def pulse_corners(centres):
    """PWL corners of pulses at in, each at PULSE_LEVEL from PULSE_LEAD before
    its centre to PULSE_TRAIL after it."""
    corners = [(0.0, 0.0)]
    for centre in sorted(centres):
        top, end = centre - PULSE_LEAD, centre + PULSE_TRAIL
        corners += [(top - SOURCE_EDGE, 0.0), (top, PULSE_LEVEL), (end, PULSE_LEVEL),
                    (end + SOURCE_EDGE, 0.0)]
    return corners


def noise_corners(seed, stop):
    """PWL corners of seeded Gaussian noise at in, scaled so that gain x v(in)
    is exactly NOISE_RMS rms over the linear segments."""
    count = int(math.ceil(stop / NOISE_STEP)) + 1
    values = np.random.default_rng(seed).standard_normal(count)
    values *= NOISE_RMS / abs(GAIN) / segment_rms(values)
    return [(index * NOISE_STEP, float(value)) for index, value in enumerate(values)]


def segment_rms(values):
    """RMS of a PWL through equally spaced values."""
    start, end = np.asarray(values[:-1]), np.asarray(values[1:])
    return float(np.sqrt(np.mean((start * start + start * end + end * end) / 3)))


def long_pwl(corners):
    """A PWL written over continuation lines."""
    lines = ["+ pwl("]
    for first in range(0, len(corners), NOISE_POINTS_A_LINE):
        chunk = corners[first:first + NOISE_POINTS_A_LINE]
        lines.append("+ " + " ".join(f"{time:.6e} {value:.6e}" for time, value in chunk))
    lines.append("+ )")
    return "\n".join(lines)


def input_sources(case):
    """Sources at in: the baseline changes, then any pulses and noise in series."""
    # A baseline change is applied at in, which shifts the comparator input by gain x v(in).
    shift = [(start, code - case.baseline) for start, code in case.baseline_changes]
    levels = source(steps(0, shift, lambda codes: codes * STEP / GAIN))
    if not case.pulses and case.noise_seed is None:
        return [f"Vin in 0 {levels}"]
    lines = [f"Vin in in_pulse {levels}"]
    pulses = source(pulse_corners(case.pulses)) if case.pulses else "0"
    lines.append(f"Vpulse in_pulse in_noise {pulses}")
    if case.noise_seed is None:
        lines.append("Vnoise in_noise 0 0")
    else:
        lines.append("Vnoise in_noise 0")
        lines.append(long_pwl(noise_corners(case.noise_seed, stop_time(case))))
    return lines


def deck_text(case, vdd):
    harness = HARNESS.read_text().replace("$ROOT", str(ROOT))
    offset = (ZERO_CODE - case.baseline + case.margin) * STEP
    lines = [
        f"MASTIC calibration logic bench, case {case.name}",
        f".param vdd = {vdd}",
        harness,
        f".model channel mastic_channel gain={GAIN} step={STEP} zero_code={ZERO_CODE} "
        f"offset={offset:.6e}",
        f"Vreset rst_n 0 {deck.pwl(reset_corners(case, vdd))}",
        f"Vsleep sleep 0 {source(sleep_corners(case, vdd))}",
    ]
    for bit in range(3, -1, -1):
        corners = steps(case.word, case.word_changes, lambda word: vdd * ((word >> bit) & 1))
        lines.append(f"Vword{bit} word{bit} 0 {source(corners)}")
    lines += input_sources(case)
    lines += [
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

    due = calibration.get("due")

    # A calibration cut short by reset or sleep needs no done
    if rises.size == 0:
        if due is None and window >= CYCLE_LIMIT:
            differences.append(f"done did not rise within {CYCLE_LIMIT} cycles")
        if due is not None and end > due + DONE_SLACK:
            differences.append(f"done did not rise by {due * 1e9:.1f} ns after the wake wait")
        return differences, None
    if due is None:
        cycles = float((rises[0] - start) / CLOCK_PERIOD)
        if cycles < SEARCH_CYCLES:
            differences.append(f"done at {cycles:.2f} cycles, before the search can end")
        if cycles > CYCLE_LIMIT:
            differences.append(f"done at {cycles:.2f} cycles, limit {CYCLE_LIMIT}")
    else:
        # Counted from the fall of sleep, so that a reset during the wait shows
        cycles = float((rises[0] - calibration["fall"]) / CLOCK_PERIOD)
        if abs(rises[0] - due) > DONE_SLACK:
            differences.append(f"done at {rises[0] * 1e9:.1f} ns, {cycles:.2f} cycles after "
                               f"the fall of sleep, due at {due * 1e9:.1f} ns")

    # Result after done
    index = min(int(np.searchsorted(time, rises[0] + READ_DELAY)), time.size - 1)
    code = code_at(traces, index, vdd)
    sat = level(traces["v(sat)"][index], vdd)
    answers = calibration["answers"]
    answer = next((answer for answer in answers
                   if code == answer["code"] and sat == int(answer["sat"])), None)
    if answer is None and len(answers) == 1:
        answer = answers[0]
        if code != answer["code"]:
            differences.append(f"code {shown(code)}, expected {answer['code']}")
        if sat != int(answer["sat"]):
            differences.append(f"sat {shown(sat)}, expected {int(answer['sat'])}")
    elif answer is None:
        allowed = ", ".join(f"{each['code']} with sat {int(each['sat'])}" for each in answers)
        differences.append(f"code {shown(code)} with sat {shown(sat)}, expected one of {allowed}")
    if answer is not None and not answer["sat"]:
        word = captured_word(code, answer["baseline"])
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


def comparator_rms(time, vin, start):
    """RMS of gain x v(in) from start to the end, trapezoidal in time."""
    kept = time >= start
    time, vin = time[kept], np.asarray(vin, dtype=float)[kept]
    if time.size < 2 or time[-1] <= time[0]:
        raise MeasureError("no span of v(in) to take the noise from")
    square = (GAIN * vin) ** 2
    area = np.sum((square[1:] + square[:-1]) / 2 * np.diff(time))
    return float(np.sqrt(area / (time[-1] - time[0])))


def stimulus_differences(case, time, traces, vdd):
    """Pulses that did not drive out high, and noise away from its size."""
    differences = []
    for centre in case.pulses:
        value = float(np.interp(centre, time, traces["v(out)"]))
        if level(value, vdd) != 1:
            differences.append(f"out not high at the pulse at {centre * 1e9:.1f} ns")
    if case.noise_seed is not None:
        rms = comparator_rms(time, traces["v(in)"], RELEASE)
        low, high = NOISE_RMS_RANGE
        if not low <= rms <= high:
            differences.append(f"noise {rms * 1e3:.3f} mV rms at the comparator, "
                               f"not {NOISE_RMS * 1e3:.1f} mV")
    return differences


def sleep_differences(case, time, traces, vdd):
    """done, sat or code not low in sleep, from SLEEP_EDGE after its rise to its fall."""
    differences = []
    for assertion, fall in case.sleeps:
        low_from = rising_edge(assertion + SOURCE_EDGE / 2, SLEEP_EDGE) + READ_DELAY
        span = (time >= low_from) & (time <= fall)
        if not np.any(span):
            raise MeasureError(f"no samples in the sleep from {assertion * 1e9:.1f} ns")
        where = f"in the sleep from {assertion * 1e9:.1f} ns"
        for name in ("v(done)", "v(sat)"):
            if {level(value, vdd) for value in traces[name][span]} != {0}:
                differences.append(f"{name[2:-1]} not low {where}")
        if {code_at(traces, index, vdd) for index in np.nonzero(span)[0]} != {0}:
            differences.append(f"code not cleared {where}")
    return differences


def check_traces(time, traces):
    for name in TRACES[1:]:
        if name not in traces:
            raise MeasureError(f"no trace {name}")
        values = np.asarray(traces[name], dtype=float)
        if values.shape != time.shape or not np.all(np.isfinite(values)):
            raise MeasureError(f"trace {name} is not as long as time or not finite")


def judge(case, time, traces, vdd):
    """Differences of a case from its answers, the done times of the
    calibrations from a release in cycles, and those after a wake wait in
    cycles from the fall of sleep."""
    time = np.asarray(time, dtype=float)
    check_traces(time, traces)
    differences = stimulus_differences(case, time, traces, vdd)
    differences += sleep_differences(case, time, traces, vdd)
    cycles, wakes = [], []
    found = calibrations(case)
    for number, calibration in enumerate(found, start=1):
        missed, taken = judge_calibration(time, traces, vdd, calibration)
        prefix = f"calibration {number}: " if len(found) > 1 else ""
        differences += [prefix + text for text in missed]
        if taken is not None:
            (wakes if "due" in calibration else cycles).append(taken)
    return differences, cycles, wakes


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
    differences, cycles, wakes = judge(case, time, traces, vdd)
    rms = None
    if case.noise_seed is not None:
        rms = comparator_rms(time, traces["v(in)"], RELEASE)
    return differences, cycles, wakes, rms


def printed_counts(text, names, error):
    """Counts that a testbench prints once each as 'name = N'."""
    counts = {}
    for name in names:
        found = re.findall(rf"^{name} = (\d+)$", text, re.MULTILINE)
        if len(found) != 1:
            raise error(f"the testbench printed {len(found)} lines of {name}")
        counts[name] = int(found[0])
    return counts


def unknown_outputs(text):
    """Sample and unknown counts from the reset testbench's output."""
    counts = printed_counts(text, ("reset_samples", "unknown_outputs"), ResetTestError)
    if counts["reset_samples"] == 0:
        raise ResetTestError("reset testbench sampled nothing")
    return counts["reset_samples"], counts["unknown_outputs"]


def upset_counts(text):
    """Flips, output errors and flips left after the next edge, from the upset testbench."""
    counts = printed_counts(text, ("upset_flips", "upset_errors", "upset_left"), UpsetTestError)
    flips = counts["upset_flips"]
    if flips != COPIES * VOTED_BITS:
        raise UpsetTestError(f"upset testbench flipped {flips} flops, "
                             f"expected {COPIES * VOTED_BITS}")
    return flips, counts["upset_errors"], counts["upset_left"]


def icarus(folder, testbench, error):
    """Compile and run one Icarus testbench on the logic, returning its output."""
    binary = folder / f"{testbench.stem}.vvp"
    log = folder / f"{testbench.stem}.log"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(testbench),
                            str(LOGIC)], capture_output=True, text=True, timeout=120)
    log.write_text(build.stdout + build.stderr)
    # Any message fails the build, because Icarus can leave out what it does not
    # support and still exit 0.
    if build.returncode != 0 or build.stderr.strip():
        raise error(f"iverilog failed on {testbench.name}, see {log}")
    result = subprocess.run(["vvp", "-n", str(binary)], cwd=folder, capture_output=True,
                            text=True, timeout=120)
    with open(log, "a") as stream:
        stream.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise error(f"vvp failed on {testbench.name}, see {log}")
    return result.stdout


def notes(text, prefix):
    return [line for line in text.splitlines() if line.startswith(prefix)]


def reset_test(folder):
    """The Icarus reset testbench's counts and notes."""
    text = icarus(folder, RESET_TESTBENCH, ResetTestError)
    samples, unknown = unknown_outputs(text)
    return samples, unknown, notes(text, "unknown ")


def upset_test(folder):
    """The Icarus upset testbench's counts and notes."""
    text = icarus(folder, UPSET_TESTBENCH, UpsetTestError)
    return upset_counts(text), notes(text, "upset ")


def main():
    folder = run_folder().resolve()
    # The logic is judged at typical only, so 1.8 V stands in where signoff sets no supply.
    vdd = float(os.environ.get("SIGNOFF_VDD") or 1.8)
    for built in (MODEL, COSIM):
        if not built.is_file():
            fail(f"{built} is missing, run make model cosim")

    try:
        every = cases()
        runs = [simulate(folder, case, vdd) for case in every]
        samples, unknown, reset_notes = reset_test(folder)
        (flips, upset_errors, left), upset_notes = upset_test(folder)
    except (CaseError, ResetTestError, UpsetTestError, MeasureError, RawFileError, RuntimeError,
            OSError, subprocess.SubprocessError) as error:
        fail(str(error))

    results = [(differences, cycles) for differences, cycles, _, _ in runs]
    for case, (differences, _) in zip(every, results):
        if differences:
            print(f"miss {case.name}: {', '.join(differences)}")
    for note in reset_notes:
        print(f"reset test {note}")
    for note in upset_notes:
        print(note)
    failures, latest = summary(results)
    pulsed = [result for case, result in zip(every, results) if case.pulses or case.noise_seed]
    noise = [rms for _, _, _, rms in runs if rms is not None]
    slept = [case for case in every if case.sleeps or case.glitches]
    wakes = [value for _, _, taken, _ in runs for value in taken]
    report("cases", len(every))
    report("failures", failures)
    report("pulsed_cases", len(pulsed))
    report("pulsed_failures", summary(pulsed)[0])
    if noise:
        report("noise_rms_mv", min(noise), 1e3)
    if latest is not None:
        report("cycles", latest)
    report("sleep_cases", len(slept))
    report("sleep_failures", summary([result for case, result in zip(every, results)
                                      if case.sleeps or case.glitches])[0])
    if wakes:
        report("wake_cycles", max(wakes))
    report("reset_samples", samples)
    report("unknown_outputs", unknown)
    report("upset_flips", flips)
    report("upset_errors", upset_errors)
    report("upset_left", left)


if __name__ == "__main__":
    main()
