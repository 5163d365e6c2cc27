# ------------------------------------------------------------------------------
# test_function.py   equivalent amplitude of the test pulses
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from mastic.function import equivalent_amplitudes
from mastic.measure import MeasureError


def bump(time, start, height):
    return height * np.exp(-((time - start - 3e-9) / 1e-9) ** 2)


def test_amplitudes_scale_with_the_40mv_peak():
    time = np.linspace(0, 400e-9, 40001)
    gp = 0.9 + bump(time, 100e-9, -0.05) + bump(time, 200e-9, -0.0125) \
        + bump(time, 300e-9, -0.0625)
    traces = {"v(xchannel.gp)": gp, "v(xchannel.gn)": np.full(time.size, 0.8)}
    amplitudes = equivalent_amplitudes(time, traces, 100e-9,
                                       {"test_low": 200e-9, "test_high": 300e-9})
    assert amplitudes["test_low"] == pytest.approx(10.0, rel=1e-3)
    assert amplitudes["test_high"] == pytest.approx(50.0, rel=1e-3)


def test_a_still_reference_raises():
    time = np.linspace(0, 400e-9, 4001)
    traces = {"v(xchannel.gp)": np.ones(time.size), "v(xchannel.gn)": np.ones(time.size)}
    with pytest.raises(MeasureError):
        equivalent_amplitudes(time, traces, 100e-9, {"test_low": 200e-9})
