# ------------------------------------------------------------------------------
# walk.py   time walk at the word nearest a 10 mV line threshold
# ------------------------------------------------------------------------------

import numpy as np

from mastic import deck
from mastic.channel import (
    RELEASE, anode_pulse, calibration_result, edges, fail, pulse_midpoint, report, run_folder,
    supply,
)
from mastic.measure import MeasureError, switching_point, walk
from mastic.rawfile import RawFileError, read_raw

DONE_BY = 1.58e-6
START = 1.6e-6
STAIR_SPACING = 40e-9
WALK_SPACING = 100e-9
HIGH_WORD = 10
LOW_WORD = 2
TARGET = 10e-3
HIGH_STAIR = np.arange(4.0e-3, 34.01e-3, 0.5e-3)
LOW_STAIR = np.arange(0.5e-3, 20.01e-3, 0.5e-3)
FINAL_STAIR = np.arange(4.0e-3, 16.01e-3, 0.5e-3)
AMPLITUDES = [40e-3, 50e-3, 70e-3, 100e-3, 140e-3, 200e-3]


def pulses(amplitudes, start, spacing):
    corners, starts = [(0.0, 0.0)], []
    for index, amplitude in enumerate(amplitudes):
        begin = start + index * spacing
        corners += anode_pulse(begin, amplitude)
        starts.append(begin)
    return corners, starts


def simulate(folder, name, word, corners, stop, vdd):
    text = deck.channel_deck(word, RELEASE, corners, deck.transient(stop, f"{name}.raw"))
    deck.run(folder, name, text)
    traces = read_raw(folder / f"{name}.raw", ["time", "v(out)", "v(done)", "v(sat)"]
                      + [f"v(code{bit})" for bit in range(7)])
    time = np.abs(traces["time"])
    result = calibration_result(time, traces, vdd, RELEASE + 0.5e-9, DONE_BY)
    if result is None:
        raise MeasureError(f"{name}: done did not rise before the pulses")
    if result["sat"]:
        raise MeasureError(f"{name}: sat raised")
    return time, traces["v(out)"]


def threshold(time, out, vdd, amplitudes, starts, spacing):
    fired = []
    for start in starts:
        rising, _ = edges(time, out, vdd, start, start + spacing - 2e-9)
        fired.append(bool(rising.size))
    point, _ = switching_point(amplitudes, fired)
    return point


def main():
    folder = run_folder()
    vdd = supply()
    try:
        # Line threshold at two words, then the word nearest 10 mV
        measured = {}
        for word, amplitudes in ((HIGH_WORD, HIGH_STAIR), (LOW_WORD, LOW_STAIR)):
            corners, starts = pulses(amplitudes, START, STAIR_SPACING)
            stop = starts[-1] + STAIR_SPACING
            time, out = simulate(folder, f"threshold_word{word}", word, corners, stop, vdd)
            measured[word] = threshold(time, out, vdd, amplitudes, starts, STAIR_SPACING)
            report(f"threshold_word{word}_mv", measured[word], 1e3)
        per_count = (measured[HIGH_WORD] - measured[LOW_WORD]) / (HIGH_WORD - LOW_WORD)
        if per_count <= 0:
            raise MeasureError("line threshold does not rise with the word")
        offset = measured[HIGH_WORD] - HIGH_WORD * per_count
        word = int(np.clip(round((TARGET - offset) / per_count), 0, 15))
        report("per_count_mv", per_count, 1e3)

        # Walk at the chosen word, with its own threshold staircase; a word
        # whose threshold lies more than half a count from 10 mV is moved once
        corners, stair_starts = pulses(FINAL_STAIR, START, STAIR_SPACING)
        walk_start = stair_starts[-1] + STAIR_SPACING
        walk_corners, walk_starts = pulses(AMPLITUDES, walk_start, WALK_SPACING)
        corners += walk_corners[1:]
        stop = walk_starts[-1] + WALK_SPACING

        def run_at(word):
            time, out = simulate(folder, f"walk_word{word}", word, corners, stop, vdd)
            return threshold(time, out, vdd, FINAL_STAIR, stair_starts, STAIR_SPACING), time, out

        tried = {word: run_at(word)}
        error = tried[word][0] - TARGET
        neighbour = int(np.clip(word - np.sign(error), 0, 15))
        if abs(error) > per_count / 2 and neighbour != word:
            tried[neighbour] = run_at(neighbour)
        word = min(tried, key=lambda key: abs(tried[key][0] - TARGET))
        line_threshold, time, out = tried[word]
        report("word", word)
        report("threshold_mv", line_threshold, 1e3)

        delays = []
        for amplitude, start in zip(AMPLITUDES, walk_starts):
            rising, falling = edges(time, out, vdd, start, start + WALK_SPACING - 2e-9)
            if rising.size != 1 or falling.size != 1:
                raise MeasureError(
                    f"{amplitude * 1e3:g} mV pulse gave {rising.size} rising and "
                    f"{falling.size} falling edges")
            delay = rising[0] - pulse_midpoint(start)
            delays.append(delay)
            report(f"delay_{amplitude * 1e3:.0f}mv_ns", delay, 1e9)
        report("walk_ns", walk(delays), 1e9)
    except (MeasureError, RawFileError, RuntimeError) as error:
        fail(str(error))


if __name__ == "__main__":
    main()
