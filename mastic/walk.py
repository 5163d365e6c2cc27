# ------------------------------------------------------------------------------
# walk.py   time walk at the word nearest a 10 mV line threshold
# ------------------------------------------------------------------------------

from concurrent.futures import ThreadPoolExecutor

import numpy as np

from mastic import deck
from mastic.channel import (
    RELEASE, WIDTHS, anode_pulse, calibration_result, edges, fail, first_pulse,
    leading_midpoint, pulse_corners, ready, report, run_folder, supply,
)
from mastic.measure import MeasureError, pulse_edges, switching_point, walk
from mastic.rawfile import RawFileError, read_raw
from mastic.tot import read_table

DONE_BY = ready()
START = first_pulse()
STAIR_SPACING = 40e-9
WALK_SPACING = 100e-9
HIGH_WORD = 10
LOW_WORD = 2
TARGET = 10e-3
HIGH_STAIR = np.arange(4.0e-3, 26.01e-3, 0.5e-3)
LOW_STAIR = np.arange(0.5e-3, 10.01e-3, 0.5e-3)
FINAL_STAIR = np.arange(4.0e-3, 16.01e-3, 0.5e-3)
AMPLITUDES = [40e-3, 50e-3, 70e-3, 100e-3, 140e-3, 200e-3, 350e-3, 500e-3]
WALK_TOP = 200e-3

# Pulses of other shapes get a run of their own at the walk word. A 500 mV
# MCP-shaped pulse moves the baseline through the coupling capacitor for about
# a microsecond and shortens a later 40 mV pulse's ToT by 0.1 ns, so they never
# follow the walk pulses. A standard 40 mV pulse leads them as a repeat.
SHAPED_SPACING = 40e-9
SHAPED_AMPLITUDES = [40e-3, 200e-3, 500e-3]
SHAPED = [("standard", 40e-3)] + [(shape, amplitude) for amplitude in SHAPED_AMPLITUDES
                                  for shape in ("wide", "narrow", "mcp")]


def pulses(amplitudes, start, spacing):
    corners, starts = [(0.0, 0.0)], []
    for index, amplitude in enumerate(amplitudes):
        begin = start + index * spacing
        corners += anode_pulse(begin, amplitude)
        starts.append(begin)
    return corners, starts


def simulate(folder, name, word, corners, stop, vdd, frontend=None, osdi=()):
    saved = deck.SAVED if frontend is None else deck.LOGIC_SAVED
    text = deck.channel_deck(word, RELEASE, corners, deck.transient(stop, f"{name}.raw", saved),
                             frontend)
    deck.run(folder, name, text, osdi=osdi)
    traces = read_raw(folder / f"{name}.raw", ["time", "v(out)", "v(done)", "v(sat)"]
                      + [f"v(code{bit})" for bit in range(7)])
    time = np.abs(traces["time"])
    result = calibration_result(time, traces, vdd, RELEASE + 0.5e-9, DONE_BY)
    if result is None:
        raise MeasureError(f"{name}: done did not rise before the pulses")
    if result["sat"]:
        raise MeasureError(f"{name}: sat raised")
    return time, traces["v(out)"], result


def threshold(time, out, vdd, amplitudes, starts, spacing):
    fired = []
    for start in starts:
        rising, _ = edges(time, out, vdd, start, start + spacing - 2e-9)
        fired.append(bool(rising.size))
    point, _ = switching_point(amplitudes, fired)
    return point


def line_walk(folder, vdd, amplitudes, prefix="", frontend=None, osdi=(), shaped=()):
    """Delays and ToTs at each amplitude at the word nearest a 10 mV line
    threshold.

    The line threshold is measured at two words, the word nearest 10 mV is
    taken, and a word whose own threshold lies more than half a count from
    10 mV is moved once. shaped lists (shape, amplitude) pulses for a
    further run at that word, which must calibrate to the same code.
    frontend and osdi put another analog top in the channel harness.
    """
    def run(name, word, corners, stop):
        return simulate(folder, prefix + name, word, corners, stop, vdd, frontend, osdi)

    # Line threshold at two words, in two ngspice runs at once
    def measure(word, stair):
        corners, starts = pulses(stair, START, STAIR_SPACING)
        stop = starts[-1] + STAIR_SPACING
        time, out, _ = run(f"threshold_word{word}", word, corners, stop)
        return threshold(time, out, vdd, stair, starts, STAIR_SPACING)

    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = {word: pool.submit(measure, word, stair)
                for word, stair in ((HIGH_WORD, HIGH_STAIR), (LOW_WORD, LOW_STAIR))}
        measured = {word: job.result() for word, job in jobs.items()}
    per_count = (measured[HIGH_WORD] - measured[LOW_WORD]) / (HIGH_WORD - LOW_WORD)
    if per_count <= 0:
        raise MeasureError("line threshold does not rise with the word")
    offset = measured[HIGH_WORD] - HIGH_WORD * per_count
    word = int(np.clip(round((TARGET - offset) / per_count), 0, 15))

    # Pulses at the chosen word, after its own threshold staircase
    corners, stair_starts = pulses(FINAL_STAIR, START, STAIR_SPACING)
    walk_start = stair_starts[-1] + STAIR_SPACING
    walk_corners, walk_starts = pulses(amplitudes, walk_start, WALK_SPACING)
    corners += walk_corners[1:]
    stop = walk_starts[-1] + WALK_SPACING

    def run_at(word):
        time, out, result = run(f"walk_word{word}", word, corners, stop)
        point = threshold(time, out, vdd, FINAL_STAIR, stair_starts, STAIR_SPACING)
        return point, time, out, result["code"]

    tried = {word: run_at(word)}
    error = tried[word][0] - TARGET
    neighbour = int(np.clip(word - np.sign(error), 0, 15))
    if abs(error) > per_count / 2 and neighbour != word:
        tried[neighbour] = run_at(neighbour)
    word = min(tried, key=lambda key: abs(tried[key][0] - TARGET))
    line_threshold, time, out, code = tried[word]

    def timing(time, out, shape, amplitude, start, spacing):
        try:
            rise, fall = pulse_edges(time, out, vdd / 2, start, start + spacing - 2e-9)
        except MeasureError as error:
            raise MeasureError(f"{prefix}{shape} {amplitude * 1e3:g} mV pulse: {error}") from None
        return rise - leading_midpoint(shape, start), fall - rise

    standard = [timing(time, out, "standard", amplitude, start, WALK_SPACING)
                for amplitude, start in zip(amplitudes, walk_starts)]

    # Pulses of other shapes at the walk word
    others = []
    if shaped:
        starts = START + SHAPED_SPACING * np.arange(len(shaped))
        corners = [(0.0, 0.0)]
        for (shape, amplitude), start in zip(shaped, starts):
            corners += pulse_corners(shape, start, amplitude)
        time, out, result = run(f"shaped_word{word}", word, corners, starts[-1] + SHAPED_SPACING)
        if result["code"] != code:
            raise MeasureError(f"{prefix}shaped run calibrated to code {result['code']}, "
                               f"the walk run to {code}")
        others = [(shape, amplitude, *timing(time, out, shape, amplitude, start, SHAPED_SPACING))
                  for (shape, amplitude), start in zip(shaped, starts)]
    return {"thresholds": measured, "per_count": per_count, "word": word, "code": code,
            "threshold": line_threshold, "delays": [delay for delay, _ in standard],
            "tots": [tot for _, tot in standard], "shaped": others}


def corrected_walk(table, delays, tots):
    """Spread of the delays that the table corrects."""
    return walk(table.corrected(delays, tots))


def width_errors(table, shaped):
    """Corrected delay of the wide pulse less that of the narrow one, per
    percent of width, at each amplitude where both were applied."""
    corrected = {(shape, amplitude): table.corrected([delay], [tot])[0]
                 for shape, amplitude, delay, tot in shaped}
    percent = (WIDTHS["wide"] - WIDTHS["narrow"]) * 100
    return {amplitude: (corrected[("wide", amplitude)] - corrected[("narrow", amplitude)])
            / percent
            for shape, amplitude in corrected
            if shape == "wide" and ("narrow", amplitude) in corrected}


def main():
    folder = run_folder()
    vdd = supply()
    try:
        table = read_table()
        result = line_walk(folder, vdd, AMPLITUDES, shaped=SHAPED)
        for word, value in result["thresholds"].items():
            report(f"threshold_word{word}_mv", value, 1e3)
        report("per_count_mv", result["per_count"], 1e3)
        report("word", result["word"])
        report("threshold_mv", result["threshold"], 1e3)
        for amplitude, delay, tot in zip(AMPLITUDES, result["delays"], result["tots"]):
            report(f"delay_{amplitude * 1e3:.0f}mv_ns", delay, 1e9)
            report(f"tot_{amplitude * 1e3:.0f}mv_ns", tot, 1e9)
        within = [delay for amplitude, delay in zip(AMPLITUDES, result["delays"])
                  if amplitude <= WALK_TOP]
        report("walk_ns", walk(within), 1e9)

        # Walk left by the table of the typical corner
        sets = {"standard": (result["delays"], result["tots"])}
        for shape, amplitude, delay, tot in result["shaped"]:
            label = f"{shape}_{amplitude * 1e3:.0f}mv"
            if shape == "standard":
                label = f"repeat_{amplitude * 1e3:.0f}mv"
                report(f"corrected_{label}_ns", table.corrected([delay], [tot])[0], 1e9)
            else:
                delays, tots = sets.setdefault(shape, ([], []))
                delays.append(delay)
                tots.append(tot)
            report(f"delay_{label}_ns", delay, 1e9)
            report(f"tot_{label}_ns", tot, 1e9)
        for shape, (delays, tots) in sets.items():
            name = "walk" if shape == "standard" else shape
            report(f"tot_{name}_ns", corrected_walk(table, delays, tots), 1e9)
        for amplitude, error in width_errors(table, result["shaped"]).items():
            report(f"width_error_{amplitude * 1e3:.0f}mv_ps_per_pct", error, 1e12)
    except (MeasureError, RawFileError, RuntimeError) as error:
        fail(str(error))


if __name__ == "__main__":
    main()
