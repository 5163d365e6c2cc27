# ------------------------------------------------------------------------------
# test_double_pulse.py   overload figures on known waveforms
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from mastic import double_pulse
from mastic.double_pulse import delay, lowest, settling
from mastic.measure import MeasureError, time_over_threshold

VDD = 1.8
STEP = 0.01e-9


def output(time, pulses):
    """out with 0.2 ns ramps, high from each rise to each fall."""
    level = np.zeros_like(time)
    for rise, fall in pulses:
        level += np.clip((time - rise) / 0.2e-9 + 0.5, 0, 1)
        level -= np.clip((time - fall) / 0.2e-9 + 0.5, 0, 1)
    return VDD * level


def recovery(time, start, kick, level, constant=2e-9):
    """Baseline 0.25 V, a dip to -0.7 V, then an exponential onto level."""
    signal = np.full(time.shape, 0.25)
    dip = (time >= start) & (time < start + 2e-9)
    signal[dip] = -0.7
    after = time >= start + 2e-9
    signal[after] = level + kick * np.exp(-(time[after] - start - 2e-9) / constant)
    return signal


# ------------------------------------------------------------------------------
# Output edges
# ------------------------------------------------------------------------------

def test_delay_is_taken_from_the_leading_edge_midpoint():
    time = np.arange(0, 60e-9, STEP)
    out = output(time, [(11.9e-9, 15e-9)])
    assert delay(time, out, VDD, 10e-9) == pytest.approx(1.65e-9, abs=1e-13)


def test_delay_needs_exactly_one_edge():
    time = np.arange(0, 60e-9, STEP)
    with pytest.raises(MeasureError):
        delay(time, output(time, []), VDD, 10e-9)
    with pytest.raises(MeasureError):
        delay(time, output(time, [(12e-9, 14e-9), (16e-9, 18e-9)]), VDD, 10e-9)


def width(time, out, start, stop):
    return time_over_threshold(time, out, VDD / 2, start, stop)


def test_width_of_one_pulse():
    time = np.arange(0, 60e-9, STEP)
    out = output(time, [(11.5e-9, 14.7e-9)])
    assert width(time, out, 10e-9, 50e-9) == pytest.approx(3.2e-9, abs=1e-13)


def test_width_refuses_a_retrigger_or_a_pulse_still_high():
    time = np.arange(0, 60e-9, STEP)
    with pytest.raises(MeasureError):
        width(time, output(time, [(11e-9, 14e-9), (20e-9, 22e-9)]), 10e-9, 50e-9)
    with pytest.raises(MeasureError):
        width(time, output(time, [(11e-9, 55e-9)]), 10e-9, 50e-9)


# ------------------------------------------------------------------------------
# Swing and recovery of in
# ------------------------------------------------------------------------------

def test_lowest_level_in_the_window():
    time = np.arange(0, 60e-9, STEP)
    line = recovery(time, 10e-9, 5e-3, 0.251)
    assert lowest(time, line, 10e-9, 30e-9) == pytest.approx(-0.7)
    assert lowest(time, line, 20e-9, 40e-9) == pytest.approx(0.251, abs=1e-6)
    with pytest.raises(MeasureError):
        lowest(time, line, 70e-9, 80e-9)


@pytest.mark.parametrize("kick", [5e-3, -5e-3])
def test_settling_time_of_an_exponential_from_either_side(kick):
    time = np.arange(0, 60e-9, STEP)
    line = recovery(time, 10e-9, kick, 0.25106)
    settled, level = settling(time, line, 10e-9, 50e-9)
    assert level == pytest.approx(0.25106, abs=1e-7)
    assert settled == pytest.approx(12e-9 + 2e-9 * np.log(5), abs=2e-12)


def test_settling_scales_with_the_tolerance():
    time = np.arange(0, 60e-9, STEP)
    line = recovery(time, 10e-9, 5e-3, 0.25)
    wide, _ = settling(time, line, 10e-9, 50e-9, tolerance=2.5e-3)
    assert wide == pytest.approx(12e-9 + 2e-9 * np.log(2), abs=2e-12)


def test_unsettled_or_unmoved_input_fails():
    time = np.arange(0, 60e-9, STEP)
    slow = recovery(time, 10e-9, 50e-3, 0.25, constant=20e-9)
    with pytest.raises(MeasureError):
        settling(time, slow, 10e-9, 50e-9)
    with pytest.raises(MeasureError):
        settling(time, np.full(time.shape, 0.25), 10e-9, 50e-9)


def test_missing_waveform_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    with pytest.raises(SystemExit) as stop:
        double_pulse.main()
    assert stop.value.code == 1
    (tmp_path / "double_pulse.raw").write_text("Title: garbled\n")
    with pytest.raises(SystemExit) as stop:
        double_pulse.main()
    assert stop.value.code == 1
