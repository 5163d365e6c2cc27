# ------------------------------------------------------------------------------
# test_model.py   front-end pole fit and walk errors
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from mastic.measure import MeasureError
from mastic.model import (
    comparator_sets, delays_at, standard_pulses, two_poles, walk_errors, walk_mismatch,
)


# ------------------------------------------------------------------------------
# Front-end poles
# ------------------------------------------------------------------------------

def test_two_poles_recovers_a_known_pair():
    frequency = np.geomspace(1e6, 3e9, 80)
    omega = 2 * np.pi * frequency
    response = 1 / ((1 + 1j * omega * 120e-12) * (1 + 1j * omega * 30e-12))
    first, second = two_poles(frequency, response)
    assert first == pytest.approx(120e-12, rel=0.05)
    assert second == pytest.approx(30e-12, rel=0.05)


def test_two_poles_tells_one_pole_from_two():
    frequency = np.geomspace(1e6, 3e9, 80)
    response = 1 / (1 + 1j * 2 * np.pi * frequency * 200e-12)
    first, second = two_poles(frequency, response)
    assert first == pytest.approx(200e-12, rel=0.08)
    assert second < 15e-12


# ------------------------------------------------------------------------------
# Walk errors
# ------------------------------------------------------------------------------

def test_walk_errors_refer_to_the_middle_amplitude():
    transistor = [1.60e-9, 1.43e-9, 1.35e-9]
    model = [1.80e-9, 1.60e-9, 1.50e-9]
    errors = walk_errors(model, transistor)
    assert errors == pytest.approx([0.03e-9, 0.0, -0.02e-9], abs=1e-15)


def test_walk_errors_ignore_a_constant_delay():
    transistor = np.array([1.60e-9, 1.43e-9, 1.35e-9])
    assert walk_errors(transistor + 0.4e-9, transistor) == pytest.approx([0, 0, 0], abs=1e-15)


def test_walk_errors_catch_a_reversed_slope():
    transistor = [1.60e-9, 1.43e-9, 1.35e-9]
    model = [1.35e-9, 1.43e-9, 1.60e-9]
    errors = walk_errors(model, transistor)
    assert errors[0] == pytest.approx(-0.25e-9, abs=1e-15)
    assert errors[2] == pytest.approx(0.25e-9, abs=1e-15)


def test_walk_errors_reject_missing_delays():
    with pytest.raises(MeasureError):
        walk_errors([1e-9, np.nan, 1e-9], [1e-9, 1e-9, 1e-9])
    with pytest.raises(MeasureError):
        walk_errors([1e-9, 1e-9], [1e-9, 1e-9, 1e-9])


def test_walk_mismatch_takes_the_larger_error_in_either_order():
    target = np.array([0.54e-9, 0.37e-9, 0.28e-9])
    early = target + np.array([0.01e-9, 0.0, -0.03e-9])
    late = target + np.array([0.03e-9, 0.0, -0.01e-9])
    assert walk_mismatch(early, target) == pytest.approx(0.03e-9, abs=1e-15)
    assert walk_mismatch(late, target) == pytest.approx(0.03e-9, abs=1e-15)
    assert walk_mismatch(np.array([np.nan, 1e-9, 1e-9]), target) == np.inf


# ------------------------------------------------------------------------------
# Pulses and delays
# ------------------------------------------------------------------------------

def test_delays_from_the_pulse_midpoint():
    time = np.linspace(0, 40e-9, 40001)
    starts = [5e-9, 25e-9]
    out = np.where(((time > 5.75e-9) & (time < 10e-9)) | ((time > 25.5e-9) & (time < 30e-9)),
                   1.8, 0.0)
    assert delays_at(time, out, 1.8, starts) == pytest.approx([0.5e-9, 0.25e-9], abs=2e-12)


def test_a_missed_pulse_has_no_delay():
    time = np.linspace(0, 40e-9, 4001)
    delays = delays_at(time, np.zeros(time.size), 1.8, [5e-9])
    assert np.isnan(delays[0])


def test_standard_pulse_corners():
    corners = standard_pulses([5e-9], [0.2], -0.01)
    expected = [(0, -0.01), (5e-9, -0.01), (5.5e-9, 0.19), (6e-9, 0.19), (6.5e-9, -0.01)]
    assert np.ravel(corners) == pytest.approx(np.ravel(expected))


def test_comparator_sets_hold_the_gain_at_the_trip():
    for parameters in comparator_sets([0.05, 0.5], [300e-12], [20e-12], [0.01, 1.0], 2e4, 1.8):
        gain = 1.8 / 2 * parameters["stage_gain"] * parameters["edge_gain"]
        assert gain / parameters["linear_range"] == pytest.approx(2e4)


def test_comparator_sets_split_the_later_gain():
    low, high = comparator_sets([0.1], [300e-12], [20e-12], [0.01, 4.0], 2e4, 1.8)
    assert low["stage_gain"] < high["stage_gain"]
    assert low["edge_gain"] > high["edge_gain"]
    later = 2 * 2e4 * 0.1 / 1.8
    assert high["stage_gain"] ** 2 / later == pytest.approx(4.0)
    assert low["stage_gain"] ** 2 / later == pytest.approx(0.01)


def test_an_output_beyond_its_rails_is_refused():
    from mastic.model import within_rails
    within_rails(np.array([0.0, 1.8, 0.9]), 1.8, "out")
    with pytest.raises(MeasureError):
        within_rails(np.array([0.0, 54.9, 0.9]), 1.8, "out")
    with pytest.raises(MeasureError):
        within_rails(np.array([-13.0, 1.8]), 1.8, "out")
