# ------------------------------------------------------------------------------
# function.py   figures of the function bench
# ------------------------------------------------------------------------------

import numpy as np

from mastic.channel import (
    CYCLE_LIMIT, RELEASE, calibration_result, edges, fail, first_pulse, pulse_midpoint, ready,
    report, run_folder, supply,
)
from mastic.measure import MeasureError, average
from mastic.rawfile import RawFileError, read_raw

EDGE_WINDOW = 30e-9
PULSE_WINDOW = 75e-9
BASELINE = 10e-9
TRACES = ["time", "v(out)", "v(done)", "v(sat)", "i(vdd)", "v(xchannel.gp)",
          "v(xchannel.gn)"] + [f"v(code{bit})" for bit in range(7)]


def swing(time, difference, start):
    """Deviation of gp - gn within one pulse window from its level just
    before the pulse."""
    before = (time >= start - BASELINE) & (time < start)
    window = (time >= start) & (time <= start + PULSE_WINDOW)
    if not before.any() or not window.any():
        raise MeasureError(f"no samples of gp - gn around {start:.4g} s")
    return difference[window] - np.mean(difference[before])


def equivalent_amplitudes(time, traces, standards, tests):
    """Incident amplitude in mV of the standard pulse that gives the same
    peak of gp - gn as each test pulse.

    standards maps the amplitude in mV of each standard pulse of the run to
    its start, and tests a label to the rising edge of tp. The peaks of the
    standard pulses, with zero at zero, are interpolated piecewise linearly,
    because the path's gain moves with amplitude.
    """
    difference = traces["v(xchannel.gp)"] - traces["v(xchannel.gn)"]
    amplitudes = sorted(standards)
    reference = swing(time, difference, standards[amplitudes[-1]])
    sign = np.sign(reference[np.argmax(np.abs(reference))])
    peaks = [0.0] + [float(np.max(sign * swing(time, difference, standards[amplitude])))
                     for amplitude in amplitudes]
    if sign == 0 or np.any(np.diff(peaks) <= 0):
        raise MeasureError("the peaks of gp - gn do not rise with the standard pulses")
    result = {}
    for label, start in tests.items():
        peak = float(np.max(sign * swing(time, difference, start)))
        if not 0 < peak <= peaks[-1]:
            raise MeasureError(f"the {label} pulse lies outside the standard pulses")
        result[label] = float(np.interp(peak, peaks, [0.0, *amplitudes]))
    return result


def judge(traces, vdd, release, deadline, idle, firing, quiet, standards, tests):
    """Count errors of one calibrate-and-fire run and print its figures.

    done must rise by deadline, and firing, quiet and standards map a label
    or amplitude to the start time of an anode pulse, tests to the rising edge
    of tp. The high test pulse must fire once, and the low one and the 10 mV
    standard pulse are not judged. Returns the error count.
    """
    time = np.abs(traces["time"])
    out = traces["v(out)"]
    errors = 0

    # Calibration
    result = calibration_result(time, traces, vdd, release, deadline)
    if result is None:
        print("note: done missing or later than its deadline")
        errors += 1
    else:
        report("cycles", result["cycles"])
        report("code", result["code"])
        if result["cycles"] > CYCLE_LIMIT:
            errors += 1
        if result["sat"]:
            print("note: sat raised")
            errors += 1

    # Idle level
    starts = [*firing.values(), *quiet.values(), *standards.values(), *tests.values()]
    quiet_spans = [idle] + [(start - 10e-9, start) for start in starts]
    for start, stop in quiet_spans:
        mask = (time >= start) & (time <= stop)
        distance = np.minimum(np.abs(out[mask]), np.abs(vdd - out[mask]))
        if distance.size == 0 or np.max(distance) > 0.1 * vdd:
            print(f"note: out not at a rail between {start:.4g} and {stop:.4g} s")
            errors += 1

    # Firing pulses
    for label, start in firing.items():
        rising, falling = edges(time, out, vdd, start, start + PULSE_WINDOW)
        clean = (rising.size == 1 and falling.size == 1
                 and rising[0] < start + EDGE_WINDOW and falling[0] > rising[0])
        if not clean:
            print(f"note: {label} pulse gave {rising.size} rising and "
                  f"{falling.size} falling edges")
            errors += 1
        if rising.size:
            name = "delay_ns" if label == "200mv" else f"delay_{label}_ns"
            report(name, rising[0] - pulse_midpoint(start), 1e9)

    # Quiet pulses
    for label, start in quiet.items():
        rising, falling = edges(time, out, vdd, start, start + PULSE_WINDOW)
        if rising.size or falling.size:
            print(f"note: {label} pulse fired")
            errors += 1

    # Test pulses
    amplitudes = equivalent_amplitudes(time, traces, standards, tests)
    for label, amplitude in amplitudes.items():
        report(f"{label}_mv", amplitude)
    rising, falling = edges(time, out, vdd, tests["test_high"],
                            tests["test_high"] + PULSE_WINDOW)
    if rising.size != 1 or falling.size != 1 or falling[0] < rising[0]:
        print(f"note: the high test pulse gave {rising.size} rising and "
              f"{falling.size} falling edges")
        errors += 1

    # Power in the idle window
    current = -average(time, traces["i(vdd)"], *idle)
    report("power_mw", current * vdd, 1e3)
    return errors


def run(raw_name, vdd, release):
    """Judge one calibrate-and-fire raw file of the run folder, or fail.

    release is the reset source's start, as in the deck, and the pulses
    follow the harness's deadline as in the function deck.
    """
    start = first_pulse(release)
    idle = (start - 40e-9, start - 10e-9)
    firing = {"40mv": start, "200mv": start + 80e-9, "50mv": start + 320e-9}
    quiet = {"3mv": start + 160e-9}
    standards = {40.0: start, 200.0: start + 80e-9, 3.0: start + 160e-9,
                 10.0: start + 240e-9, 50.0: start + 320e-9}
    tests = {"test_low": start + 400.1e-9, "test_high": start + 480.1e-9}
    try:
        traces = read_raw(run_folder() / raw_name, TRACES)
        errors = judge(traces, vdd, release + 0.5e-9, ready(release), idle, firing, quiet,
                       standards, tests)
    except (MeasureError, RawFileError) as error:
        fail(str(error))
    report("errors", errors)


def main():
    run("function.raw", supply(), RELEASE)


if __name__ == "__main__":
    main()
