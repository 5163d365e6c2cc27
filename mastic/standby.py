# ------------------------------------------------------------------------------
# standby.py   figures of the standby bench
# ------------------------------------------------------------------------------

import numpy as np

from mastic.channel import edges, fail, report, run_folder, supply
from mastic.measure import MeasureError, average
from mastic.rawfile import RawFileError, read_raw

# Vdd's current is averaged once the channel has settled in sleep and before
# the first pulse, and out must not rise anywhere after sleep does.
SLEEP_RISE = 21e-9
CURRENT_WINDOW = (200e-9, 300e-9)
STOP = 500e-9


def main():
    vdd = supply()
    try:
        traces = read_raw(run_folder() / "standby.raw", ["time", "v(out)", "i(vdd)"])
        time = np.abs(traces["time"])
        current = -average(time, traces["i(vdd)"], *CURRENT_WINDOW)
        rising, _ = edges(time, traces["v(out)"], vdd, SLEEP_RISE, STOP)
    except (MeasureError, RawFileError) as error:
        fail(str(error))
    report("standby_ua", current, 1e6)
    report("out_edges", rising.size)


if __name__ == "__main__":
    main()
