# ------------------------------------------------------------------------------
# input_ac.py   input return loss from the .ac run
# ------------------------------------------------------------------------------

from mastic.channel import fail, report, run_folder
from mastic.measure import MeasureError, return_loss_db
from mastic.rawfile import RawFileError, read_raw

LOW = 10e6
HIGH = 500e6


def main():
    try:
        traces = read_raw(run_folder() / "input_ac.raw", ["frequency", "v(in)", "i(vprobe)"])
        loss, where = return_loss_db(traces["frequency"], traces["v(in)"], traces["i(vprobe)"],
                                     low=LOW, high=HIGH)
    except (MeasureError, RawFileError) as error:
        fail(str(error))
    report("return_loss_db", loss)
    report("worst_frequency_mhz", where, 1e-6)


if __name__ == "__main__":
    main()
