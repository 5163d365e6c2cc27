# ------------------------------------------------------------------------------
# wake.py   wake-up time and code of the wake bench
# ------------------------------------------------------------------------------

import numpy as np

from mastic.channel import (
    CLOCK_PERIOD, RELEASE, calibration_result, fail, ready, report, run_folder, supply,
)
from mastic.measure import MeasureError, crossings
from mastic.rawfile import RawFileError, read_raw

TRACES = ["time", "v(done)", "v(sat)", "v(sleep)"] + [f"v(code{bit})" for bit in range(7)]
LIMIT = 15e-6

# The synchroniser and the glitch filter take a few cycles to see sleep.
SLEEP_LATENCY = 4 * CLOCK_PERIOD


def sleep_span(time, sleep, vdd):
    """Rise and fall of sleep, as the deck drives it."""
    rises = crossings(time, sleep, vdd / 2, "rise")
    falls = crossings(time, sleep, vdd / 2, "fall")
    if rises.size != 1 or falls.size != 1 or falls[0] < rises[0]:
        raise MeasureError(f"sleep rose {rises.size} and fell {falls.size} times")
    return float(rises[0]), float(falls[0])


def judge(traces, vdd, release):
    time = np.abs(traces["time"])
    first = calibration_result(time, traces, vdd, release, ready(release - 0.5e-9))
    if first is None:
        raise MeasureError("the first calibration raised no done by its deadline")
    asleep, awake = sleep_span(time, traces["v(sleep)"], vdd)

    # done low in sleep
    during = (time > asleep + SLEEP_LATENCY) & (time < awake)
    high = int(np.count_nonzero(traces["v(done)"][during] > vdd / 2))
    report("done_in_sleep", high)
    second = calibration_result(time, traces, vdd, awake, awake + LIMIT)
    if second is None:
        raise MeasureError("done did not rise within 15 us of the wake")

    report("code", first["code"])
    report("wake_code", second["code"])
    report("wake_sat", int(second["sat"]))
    report("wake_us", second["done_time"] - awake, 1e6)
    report("wake_code_error", abs(second["code"] - first["code"]))


def main():
    try:
        traces = read_raw(run_folder() / "wake.raw", TRACES)
        judge(traces, supply(), RELEASE + 0.5e-9)
    except (MeasureError, RawFileError) as error:
        fail(str(error))


if __name__ == "__main__":
    main()
