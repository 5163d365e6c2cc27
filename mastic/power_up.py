# ------------------------------------------------------------------------------
# power_up.py   figures of the power-up run
# ------------------------------------------------------------------------------

from mastic.channel import MeasureError, RawFileError, fail, read_raw, report, run_folder
from mastic.function import TRACES, judge

VDD = 1.8


def main():
    try:
        traces = read_raw(run_folder() / "power_up.raw", TRACES)
        errors = judge(traces, VDD, release=11.0005e-6, idle=(12.50e-6, 12.59e-6),
                       firing={"40mv": 12.60e-6, "200mv": 12.68e-6},
                       quiet={"3mv": 12.76e-6})
    except (MeasureError, RawFileError) as error:
        fail(str(error))
    report("errors", errors)


if __name__ == "__main__":
    main()
