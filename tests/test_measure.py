# ------------------------------------------------------------------------------
# test_measure.py   crossings, return loss and residual on known signals
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from mastic.measure import (
    MeasureError, average, crossings, first_crossing, offset_untrimmed,
    return_loss_db, spice_number, switching_point, walk,
)


# ------------------------------------------------------------------------------
# Crossings
# ------------------------------------------------------------------------------

def test_rising_ramp_crosses_at_its_midpoint():
    time = np.linspace(0, 10e-9, 11)
    ramp = time / 10e-9
    assert first_crossing(time, ramp, 0.5) == pytest.approx(5e-9, rel=1e-9)
    assert first_crossing(time, ramp, 0.25) == pytest.approx(2.5e-9, rel=1e-9)


def test_interpolation_between_coarse_samples():
    time = np.array([0.0, 4e-9, 8e-9])
    ramp = np.array([0.0, 0.4, 0.8])
    assert first_crossing(time, ramp, 0.3) == pytest.approx(3e-9, rel=1e-9)


def test_swapped_edge_is_not_taken():
    time = np.linspace(0, 10e-9, 11)
    falling = 1 - time / 10e-9
    with pytest.raises(MeasureError):
        first_crossing(time, falling, 0.5, edge="rise")
    assert first_crossing(time, falling, 0.5, edge="fall") == pytest.approx(5e-9)


def test_triangle_edges_in_order():
    time = np.array([0, 2, 4, 8, 12, 20]) * 1e-9
    triangle = np.array([0, 0, 1, 1, 0, 0])
    assert crossings(time, triangle, 0.5, "rise") == pytest.approx([3e-9])
    assert crossings(time, triangle, 0.5, "fall") == pytest.approx([10e-9])
    assert crossings(time, triangle, 0.5, "both") == pytest.approx([3e-9, 10e-9])


def test_window_limits_crossings():
    time = np.array([0, 1, 2, 3, 4, 5], dtype=float)
    pulses = np.array([0, 1, 0, 1, 0, 0], dtype=float)
    assert crossings(time, pulses, 0.5, "rise", start=1.0) == pytest.approx([2.5])
    assert crossings(time, pulses, 0.5, "rise", stop=1.0) == pytest.approx([0.5])


def test_bad_edge_name_and_shapes_fail():
    with pytest.raises(ValueError):
        crossings([0, 1], [0, 1], 0.5, edge="up")
    with pytest.raises(MeasureError):
        crossings([0, 1, 2], [0, 1], 0.5)
    with pytest.raises(MeasureError):
        crossings([0, 2, 1], [0, 1, 0], 0.5)


def test_average_of_a_step():
    time = np.array([0.0, 1.0, 1.0, 3.0])
    current = np.array([1.0, 1.0, 3.0, 3.0])
    assert average(time, current, 0.0, 3.0) == pytest.approx(7.0 / 3.0)
    with pytest.raises(MeasureError):
        average(time, current, 5.0, 6.0)


# ------------------------------------------------------------------------------
# Return loss
# ------------------------------------------------------------------------------

def test_return_loss_of_known_loads():
    frequency = np.array([1e7, 1e8])
    one_third = -20 * np.log10(1 / 3)
    for load in (100.0, 25.0):
        loss, _ = return_loss_db(frequency, np.full(2, load), np.ones(2))
        assert loss == pytest.approx(one_third, rel=1e-9)
    loss, _ = return_loss_db(frequency, np.full(2, 45.0), np.ones(2))
    assert loss == pytest.approx(-20 * np.log10(5 / 95), rel=1e-9)


def test_return_loss_catches_a_swapped_current_sign():
    frequency = np.array([1e7])
    loss, _ = return_loss_db(frequency, np.array([100.0]), np.array([-1.0]))
    assert loss == pytest.approx(-20 * np.log10(3.0), rel=1e-9)
    assert loss < 0


def test_return_loss_picks_the_worst_in_both_orders():
    frequency = np.array([1e7, 1e8])
    good, bad = 60.0, 100.0
    for loads, worst_frequency in (([good, bad], 1e8), ([bad, good], 1e7)):
        loss, where = return_loss_db(frequency, np.array(loads), np.ones(2))
        assert loss == pytest.approx(-20 * np.log10(1 / 3), rel=1e-9)
        assert where == worst_frequency


def test_return_loss_band_limits_and_reactive_load():
    frequency = np.array([1e6, 1e7, 5e8, 1e9])
    capacitance = 1e-12
    impedance = 1 / (2j * np.pi * frequency * capacitance)
    loads = 50 * impedance / (50 + impedance)
    loss, where = return_loss_db(frequency, loads, np.ones(4), low=1e7, high=5e8)
    reflection = abs((loads[2] - 50) / (loads[2] + 50))
    assert where == 5e8
    assert loss == pytest.approx(-20 * np.log10(reflection), rel=1e-9)
    with pytest.raises(MeasureError):
        return_loss_db(frequency, loads, np.ones(4), low=2e9)


# ------------------------------------------------------------------------------
# Time walk
# ------------------------------------------------------------------------------

def test_walk_is_the_spread_in_any_order():
    delays = [1.60e-9, 1.55e-9, 1.48e-9, 1.40e-9, 1.36e-9, 1.32e-9]
    assert walk(delays) == pytest.approx(0.28e-9)
    assert walk(delays[::-1]) == pytest.approx(0.28e-9)
    assert walk([1.32e-9, 1.60e-9, 1.40e-9]) == pytest.approx(0.28e-9)


def test_walk_needs_two_finite_delays():
    with pytest.raises(MeasureError):
        walk([1e-9])
    with pytest.raises(MeasureError):
        walk([1e-9, float("nan")])


# ------------------------------------------------------------------------------
# Calibration residual
# ------------------------------------------------------------------------------

def test_switching_point_midpoint_in_both_orders():
    peaks = np.arange(0.2, 3.01, 0.2)
    fired = peaks > 1.1
    for order in (slice(None), slice(None, None, -1)):
        point, gap = switching_point(peaks[order], fired[order])
        assert point == pytest.approx(1.1)
        assert gap == pytest.approx(0.2)


def test_switching_point_ignores_a_stray_low_fire():
    peaks = np.array([0.1, 0.3, 0.5, 0.7, 0.9])
    fired = np.array([True, False, False, True, True])
    point, _ = switching_point(peaks, fired)
    assert point == pytest.approx(0.6)


def test_switching_point_needs_both_outcomes():
    with pytest.raises(MeasureError):
        switching_point([1.0, 2.0], [True, True])
    with pytest.raises(MeasureError):
        switching_point([1.0, 2.0], [False, False])
    with pytest.raises(MeasureError):
        switching_point([], [])


def test_offset_before_trim_sign():
    assert offset_untrimmed(40, 1.25) == pytest.approx(-7.5)
    assert offset_untrimmed(28, 1.25) == pytest.approx(7.5)
    assert offset_untrimmed(34, 1.25) == 0


def test_return_loss_curve_of_a_75_ohm_port():
    from mastic.measure import return_loss_curve
    frequency = np.array([1e6, 1e7, 1e8, 1e9])
    band, loss = return_loss_curve(frequency, np.full(4, 75.0), np.ones(4), low=5e6, high=5e8)
    assert band == pytest.approx([1e7, 1e8])
    assert loss == pytest.approx([20 * np.log10(125 / 25)] * 2)


def test_spice_numbers_take_their_scale_as_spice_does():
    assert spice_number("50n") == pytest.approx(50e-9)
    assert spice_number("10nF") == pytest.approx(10e-9)
    assert spice_number("1M") == pytest.approx(1e-3)
    assert spice_number("2meg") == pytest.approx(2e6)
    assert spice_number("2MEG") == pytest.approx(2e6)
    assert spice_number("3k") == pytest.approx(3e3)
    assert spice_number("1.5e-3m") == pytest.approx(1.5e-6)
    for text in ("fifty", "1..2", ""):
        with pytest.raises(MeasureError):
            spice_number(text)
