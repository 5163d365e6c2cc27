# ------------------------------------------------------------------------------
# calibration.py   residual offset after calibration at word 0
# ------------------------------------------------------------------------------

import numpy as np

from mastic import deck
from mastic.channel import (
    RELEASE, calibration_result, edges, fail, first_pulse, ready, report, run_folder, supply,
)
from mastic.measure import MeasureError, offset_untrimmed, switching_point
from mastic.rawfile import RawFileError, read_raw

DONE_BY = ready()
STAIR_START = first_pulse()
BASELINE = (STAIR_START - 35e-9, STAIR_START - 5e-9)
SPACING = 40e-9
PULSES = 28
STEP_AT_COMPARATOR = 0.2e-3
STEP_MARGIN = 0.8
NOMINAL_STEP = 1.25e-3
DIFFERENTIAL = ["v(xchannel.gp)", "v(xchannel.gn)"]


def path_gain(folder):
    """Small-signal gain from in to gp - gn at 1 MHz, with its sign."""
    text = deck.channel_deck(0, RELEASE, [(0, 0)], deck.small_signal(1e6, "gain.raw"))
    deck.run(folder, "gain", text)
    traces = read_raw(folder / "gain.raw", ["v(in)"] + DIFFERENTIAL)
    gain = (traces[DIFFERENTIAL[0]] - traces[DIFFERENTIAL[1]]) / traces["v(in)"]
    return float(np.real(gain[0]))


def staircase(line_step, polarity):
    corners = [(0.0, 0.0)]
    for index in range(PULSES):
        start = STAIR_START + index * SPACING
        height = -2.0 * polarity * line_step * (index + 1)
        corners += [(start, 0.0), (start + 0.5e-9, height), (start + 1.0e-9, height),
                    (start + 1.5e-9, 0.0)]
    return corners


def measure(folder, line_step, polarity, vdd):
    name = "staircase" if polarity > 0 else "staircase_reversed"
    stop = STAIR_START + PULSES * SPACING
    text = deck.channel_deck(0, RELEASE, staircase(line_step, polarity),
                             deck.transient(stop, f"{name}.raw"))
    deck.run(folder, name, text)
    traces = read_raw(folder / f"{name}.raw", ["time", "v(out)", "v(done)", "v(sat)"]
                      + DIFFERENTIAL + [f"v(code{bit})" for bit in range(7)])
    time = np.abs(traces["time"])
    out = traces["v(out)"]
    difference = traces[DIFFERENTIAL[0]] - traces[DIFFERENTIAL[1]]

    idle = (time >= BASELINE[0]) & (time <= BASELINE[1])
    if not np.any(idle):
        raise MeasureError("no samples in the baseline window")
    baseline = float(np.mean(difference[idle]))
    idle_high = bool(np.mean(out[idle]) > vdd / 2)

    # The quiet baseline is the zero step of the staircase
    peaks, fired = [0.0], [False]
    for index in range(PULSES):
        start = STAIR_START + index * SPACING
        mask = (time >= start) & (time <= start + 15e-9)
        excursion = polarity * (difference[mask] - baseline)
        peaks.append(float(np.max(excursion)))
        rising, falling = edges(time, out, vdd, start, start + SPACING - 2e-9)
        fired.append(bool(falling.size if polarity < 0 else rising.size))
    return traces, time, idle_high, np.array(peaks), np.array(fired)


def main():
    folder = run_folder()
    vdd = supply()
    try:
        gain = path_gain(folder)
        report("gain", gain)
        # A pulse peaks higher than the 1 MHz gain predicts at the fast corner
        line_step = STEP_MARGIN * STEP_AT_COMPARATOR / abs(gain)

        polarity = 1
        traces, time, idle_high, peaks, fired = measure(folder, line_step, polarity, vdd)
        if idle_high:
            polarity = -1
            traces, time, idle_high, peaks, fired = measure(folder, line_step, polarity, vdd)

        result = calibration_result(time, traces, vdd, RELEASE + 0.5e-9, DONE_BY)
        if result is None:
            fail("done did not rise before the staircase")
        report("cycles", result["cycles"])
        report("c0", result["code"])
        report("sat", int(result["sat"]))
        report("offset_untrimmed_mv", offset_untrimmed(result["code"], NOMINAL_STEP), 1e3)

        point, gap = switching_point(peaks, fired)
        if gap > STEP_AT_COMPARATOR:
            fail(f"staircase resolution {gap * 1e3:.3f} mV at the switching point")
        report("switching_point_mv", polarity * point, 1e3)
        report("residual_mv", abs(point), 1e3)
    except (MeasureError, RawFileError, RuntimeError) as error:
        fail(str(error))


if __name__ == "__main__":
    main()
