# ------------------------------------------------------------------------------
# double_pulse.py   delay shift of the second of two pulses
# ------------------------------------------------------------------------------

import numpy as np

from mastic.channel import edges, fail, first_pulse, pulse_midpoint, report, run_folder, supply
from mastic.measure import MeasureError
from mastic.rawfile import RawFileError, read_raw

ISOLATED = first_pulse()
FIRST = ISOLATED + 100e-9
SECOND = ISOLATED + 140e-9
WINDOW = 30e-9


def delay(time, out, vdd, start):
    rising, _ = edges(time, out, vdd, start, start + WINDOW)
    if rising.size != 1:
        raise MeasureError(f"pulse at {start * 1e6:.3f} us gave {rising.size} rising edges")
    return rising[0] - pulse_midpoint(start)


def main():
    vdd = supply()
    try:
        traces = read_raw(run_folder() / "double_pulse.raw", ["time", "v(out)"])
        time = np.abs(traces["time"])
        out = traces["v(out)"]
        isolated = delay(time, out, vdd, ISOLATED)
        first = delay(time, out, vdd, FIRST)
        second = delay(time, out, vdd, SECOND)
    except (MeasureError, RawFileError) as error:
        fail(str(error))
    report("delay_isolated_ns", isolated, 1e9)
    report("delay_first_ns", first, 1e9)
    report("delay_second_ns", second, 1e9)
    report("shift_ns", abs(second - isolated), 1e9)


if __name__ == "__main__":
    main()
