# ------------------------------------------------------------------------------
# test_channel.py   code read-back and calibration timing
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from mastic.channel import (
    CLOCK_PERIOD, DONE_CYCLES, SETTLE_GAP, calibration_result, code_value, first_pulse,
    harness_parameter, ready,
)
from mastic.measure import MeasureError

VDD = 1.8


def traces_for(code, done_at, sat=False):
    time = np.linspace(0, 2e-6, 2001)
    traces = {"v(done)": np.where(time >= done_at, VDD, 0.0),
              "v(sat)": np.full(time.size, VDD if sat else 0.0)}
    for bit in range(7):
        traces[f"v(code{bit})"] = np.full(time.size, VDD * ((code >> bit) & 1))
    return time, traces


def test_code_bits_are_weighted_msb_first():
    for code in (75, 52, 1, 64, 127):
        time, traces = traces_for(code, 1.5e-6)
        assert code_value(traces, 0, VDD) == code


def test_calibration_result_counts_cycles_from_release():
    release = 100e-9
    time, traces = traces_for(75, release + 35 * CLOCK_PERIOD)
    result = calibration_result(time, traces, VDD, release, deadline=1.9e-6)
    assert result["cycles"] == pytest.approx(35, abs=0.05)
    assert result["code"] == 75
    assert result["sat"] is False


def test_late_or_missing_done_gives_no_result():
    time, traces = traces_for(75, 1.95e-6)
    assert calibration_result(time, traces, VDD, 100e-9, deadline=1.9e-6) is None
    traces["v(done)"][:] = 0.0
    assert calibration_result(time, traces, VDD, 100e-9, deadline=1.9e-6) is None


def test_sat_is_read_after_done():
    time, traces = traces_for(127, 1.5e-6, sat=True)
    assert calibration_result(time, traces, VDD, 100e-9, deadline=1.9e-6)["sat"] is True


def test_harness_parameters_are_read_with_their_suffix():
    text = ".param done_cycles = 52\n.param settle_gap  = 50n\n.param t_ready = {t_release}\n"
    assert harness_parameter("done_cycles", text) == 52
    assert harness_parameter("settle_gap", text) == pytest.approx(50e-9)


def test_missing_repeated_or_garbled_harness_parameter_raises():
    with pytest.raises(MeasureError):
        harness_parameter("done_cycles", ".param settle_gap = 50n\n")
    with pytest.raises(MeasureError):
        harness_parameter("done_cycles", ".param done_cycles = 52\n.param done_cycles = 40\n")
    with pytest.raises(MeasureError):
        harness_parameter("done_cycles", ".param done_cycles = fifty\n")


def test_pulses_follow_the_deadline():
    assert ready(110e-9) == pytest.approx(110e-9 + DONE_CYCLES * CLOCK_PERIOD)
    assert first_pulse(11.01e-6) - ready(11.01e-6) == pytest.approx(SETTLE_GAP)
    assert ready(110e-9) > 110e-9 + 48 * CLOCK_PERIOD
