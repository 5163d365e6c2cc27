# ------------------------------------------------------------------------------
# test_wake.py   wake-up figures from made-up traces
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from mastic.channel import RELEASE
from mastic.measure import MeasureError
from mastic.wake import judge

VDD = 1.8


def traces(first_code, wake_code, done_rise, sleep_rise, sleep_fall, wake_rise):
    time = np.linspace(0, 20e-6, 200001)
    asleep = (time >= sleep_rise) & (time < sleep_fall)
    done = ((time >= done_rise) & (time < sleep_rise + 100e-9)) | (time >= wake_rise)
    code = np.where(time < sleep_fall, first_code, wake_code)
    result = {"time": time, "v(done)": VDD * done, "v(sat)": np.zeros(time.size),
              "v(sleep)": VDD * asleep}
    for bit in range(7):
        result[f"v(code{bit})"] = VDD * ((code >> bit) & 1)
    return result


def test_wake_time_and_code_error(capsys):
    judge(traces(75, 76, 2.0e-6, 2.3e-6, 4.3e-6, 16.4e-6), VDD, RELEASE + 0.5e-9)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["wake_us"]) == pytest.approx(12.1, abs=1e-3)
    assert int(printed["wake_code_error"]) == 1
    assert int(printed["done_in_sleep"]) == 0


def test_missing_wake_raises():
    with pytest.raises(MeasureError):
        judge(traces(75, 76, 2.0e-6, 2.3e-6, 4.3e-6, 19.5e-6), VDD, RELEASE + 0.5e-9)
