# ------------------------------------------------------------------------------
# test_function.py   equivalent amplitude of the test pulses
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from mastic.function import equivalent_amplitudes
from mastic.measure import MeasureError

STANDARDS = {40.0: 100e-9, 10.0: 200e-9, 50.0: 300e-9}
TESTS = {"test_low": 400e-9, "test_high": 500e-9}


def bump(time, start, height):
    return height * np.exp(-((time - start - 3e-9) / 1e-9) ** 2)


def channel(peak_of, tests):
    """gp and gn for standard pulses whose peak follows peak_of, and test
    pulses of given peaks."""
    time = np.linspace(0, 600e-9, 60001)
    gp = np.full(time.size, 0.9)
    for amplitude, start in STANDARDS.items():
        gp += bump(time, start, -peak_of(amplitude))
    for label, start in TESTS.items():
        gp += bump(time, start, -tests[label])
    return time, {"v(xchannel.gp)": gp, "v(xchannel.gn)": np.full(time.size, 0.8)}


def test_a_linear_path_reads_the_test_pulses_by_proportion():
    time, traces = channel(lambda amplitude: 5e-3 * amplitude,
                           {"test_low": 0.05, "test_high": 0.2})
    amplitudes = equivalent_amplitudes(time, traces, STANDARDS, TESTS)
    assert amplitudes["test_low"] == pytest.approx(10.0, rel=1e-3)
    assert amplitudes["test_high"] == pytest.approx(40.0, rel=1e-3)


def test_a_gain_that_rises_with_amplitude_is_followed():
    gain = {10.0: 4.5e-3, 40.0: 5e-3, 50.0: 5.05e-3}
    time, traces = channel(lambda amplitude: gain[amplitude] * amplitude,
                           {"test_low": 0.045, "test_high": 50 * 5.05e-3})
    amplitudes = equivalent_amplitudes(time, traces, STANDARDS, TESTS)
    assert amplitudes["test_low"] == pytest.approx(10.0, rel=1e-3)
    assert amplitudes["test_high"] == pytest.approx(50.0, rel=1e-3)


def test_a_test_pulse_above_every_standard_raises():
    time, traces = channel(lambda amplitude: 5e-3 * amplitude,
                           {"test_low": 0.05, "test_high": 0.3})
    with pytest.raises(MeasureError):
        equivalent_amplitudes(time, traces, STANDARDS, TESTS)


def test_a_still_channel_raises():
    time, traces = channel(lambda amplitude: 0.0, {"test_low": 0.0, "test_high": 0.0})
    with pytest.raises(MeasureError):
        equivalent_amplitudes(time, traces, STANDARDS, TESTS)
