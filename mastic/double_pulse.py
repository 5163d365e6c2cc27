# ------------------------------------------------------------------------------
# double_pulse.py   delay shifts after a pulse and after an overload
# ------------------------------------------------------------------------------

import numpy as np

from mastic.channel import (
    fail, first_pulse, pulse_delay, pulse_midpoint, report, run_folder, supply,
)
from mastic.measure import MeasureError, average, time_over_threshold, window
from mastic.rawfile import RawFileError, read_raw

SMALL_ISOLATED = first_pulse()
ISOLATED = SMALL_ISOLATED + 120e-9
FIRST = SMALL_ISOLATED + 240e-9
SECOND = SMALL_ISOLATED + 280e-9
OVERLOAD = SMALL_ISOLATED + 400e-9
AFTER_OVERLOAD = SMALL_ISOLATED + 440e-9
WINDOW = 30e-9

# in is settled when it stays within 1 mV of its level over the last 5 ns
# before the next pulse. That level still holds the coupling capacitor's step,
# which decays with 1 us, so the step is printed on its own.
TOLERANCE = 1e-3
HOLD = 5e-9
QUIET = 20e-9


def delay(time, out, vdd, start):
    return pulse_delay(time, out, vdd, start, start + WINDOW)


def lowest(time, signal, start, stop):
    _, part = window(time, signal, start, stop)
    return float(np.min(part))


def settling(time, signal, start, stop, tolerance=TOLERANCE, hold=HOLD):
    """Time at which signal enters, for good, the band of tolerance about
    its level over the last hold before stop. Returns (time, level)."""
    level = average(time, signal, stop - hold, stop)
    part_time, part = window(time, signal, start, stop)
    outside = np.nonzero(np.abs(part - level) > tolerance)[0]
    if outside.size == 0:
        raise MeasureError(f"signal stayed within {tolerance:g} of its level from {start:g}")
    last = outside[-1]
    if last == part.size - 1:
        raise MeasureError(f"signal outside its band at {stop:g}")
    edge = level + np.sign(part[last] - level) * tolerance
    t0, t1 = part_time[last], part_time[last + 1]
    y0, y1 = part[last], part[last + 1]
    settled = t0 + (edge - y0) * (t1 - t0) / (y1 - y0)
    if settled > stop - hold:
        raise MeasureError(f"signal not settled for {hold:g} before {stop:g}")
    return float(settled), level


def main():
    vdd = supply()
    try:
        traces = read_raw(run_folder() / "double_pulse.raw", ["time", "v(out)", "v(in)"])
        time = np.abs(traces["time"])
        out = traces["v(out)"]
        line = traces["v(in)"]

        # 200 mV pair
        isolated = delay(time, out, vdd, ISOLATED)
        first = delay(time, out, vdd, FIRST)
        second = delay(time, out, vdd, SECOND)

        # 1 V overload and the 40 mV pulse after it
        small_isolated = delay(time, out, vdd, SMALL_ISOLATED)
        overload = delay(time, out, vdd, OVERLOAD)
        overload_width = time_over_threshold(time, out, vdd / 2, OVERLOAD, AFTER_OVERLOAD)
        after = delay(time, out, vdd, AFTER_OVERLOAD)
        quiet = average(time, line, OVERLOAD - QUIET, OVERLOAD)
        low = lowest(time, line, OVERLOAD, OVERLOAD + QUIET)
        settled, level = settling(time, line, OVERLOAD, AFTER_OVERLOAD)
    except (MeasureError, RawFileError) as error:
        fail(str(error))

    report("delay_isolated_ns", isolated, 1e9)
    report("delay_first_ns", first, 1e9)
    report("delay_second_ns", second, 1e9)
    report("shift_ns", abs(second - isolated), 1e9)

    report("delay_small_isolated_ns", small_isolated, 1e9)
    report("delay_overload_ns", overload, 1e9)
    report("overload_width_ns", overload_width, 1e9)
    report("delay_after_overload_ns", after, 1e9)
    report("overload_shift_ns", abs(after - small_isolated), 1e9)
    report("overload_in_low_mv", low, 1e3)
    report("overload_recovery_ns", settled - pulse_midpoint(OVERLOAD), 1e9)
    report("overload_step_mv", level - quiet, 1e3)


if __name__ == "__main__":
    main()
