# ------------------------------------------------------------------------------
# test_loop_gain.py   double-injection loop gain on a known loop
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from mastic.measure import MeasureError, loop_gain, phase_margin

# ------------------------------------------------------------------------------
# A feedback inverter as nodal equations
# ------------------------------------------------------------------------------

# An inverting transconductor drives node s, which returns through a feedback
# resistor to node d, loaded to ground, and d drives the transconductor's
# gate g. The loop is broken at d (return side) and g (forward side), or at s
# (return side) and the resistor's end r (forward side).
GM, R_OUT, C_OUT = 2e-3, 40e3, 20e-15
R_FEEDBACK, R_LOAD, C_LOAD, C_GATE = 80e3, 100e3, 30e-15, 10e-15
FREQUENCY = np.logspace(3, 11, 161)


def admittances(frequency):
    s = 2j * np.pi * frequency
    return 1 / R_OUT + s * C_OUT, 1 / R_FEEDBACK, 1 / R_LOAD + s * C_LOAD, s * C_GATE


def return_ratio(frequency):
    """Bode's return ratio of the transconductor, the known answer."""
    y_out, y_feedback, y_load, y_gate = admittances(frequency)
    y_return = y_load + y_gate
    z_node = 1 / (y_out + 1 / (1 / y_feedback + 1 / y_return))
    divider = (1 / y_return) / (1 / y_feedback + 1 / y_return)
    return GM * z_node * divider


def injections(frequency, at):
    """(v_x, v_y) of the voltage run and i_y of the current run."""
    y_out, y_feedback, y_load, y_gate = admittances(frequency)
    results = []
    for voltage, current in ((1.0, 0.0), (0.0, 1.0)):
        # unknowns: s, d, g (or r), and the series source current x to y
        matrix = np.zeros((4, 4), dtype=complex)
        rhs = np.zeros(4, dtype=complex)
        if at == "gate":
            s, x, y = 0, 1, 2
            matrix[s, s] += y_out + y_feedback
            matrix[s, x] -= y_feedback
            matrix[s, y] += GM
            matrix[x, x] += y_feedback + y_load
            matrix[x, s] -= y_feedback
            matrix[y, y] += y_gate
        else:
            x, d, y = 0, 1, 2
            matrix[x, x] += y_out
            matrix[x, d] += GM
            matrix[y, y] += y_feedback
            matrix[y, d] -= y_feedback
            matrix[d, d] += y_feedback + y_load + y_gate
            matrix[d, y] -= y_feedback
        matrix[x, 3] += 1
        matrix[y, 3] -= 1
        matrix[3, x], matrix[3, y] = 1, -1
        rhs[3] = voltage
        rhs[x] += current
        solution = np.linalg.solve(matrix, rhs)
        results.append((solution[x], solution[y], solution[3]))
    (v_x, v_y, _), (_, _, i_y) = results
    return v_x, v_y, i_y


def measured(at):
    traces = [injections(frequency, at) for frequency in FREQUENCY]
    v_x, v_y, i_y = (np.array(values) for values in zip(*traces))
    return loop_gain(v_x, v_y, i_y)


# ------------------------------------------------------------------------------
# Loop gain
# ------------------------------------------------------------------------------

def test_loop_gain_equals_the_return_ratio_at_a_gate():
    expected = return_ratio(FREQUENCY)
    assert np.allclose(measured("gate"), expected, rtol=1e-9)
    low = GM * (R_OUT * (R_FEEDBACK + R_LOAD) / (R_OUT + R_FEEDBACK + R_LOAD)) * R_LOAD / (R_FEEDBACK + R_LOAD)
    assert measured("gate")[0].real == pytest.approx(low, rel=1e-3)


def test_loop_gain_does_not_depend_on_the_break_point():
    assert np.allclose(measured("resistor"), measured("gate"), rtol=1e-9)


def test_swapped_sides_give_another_gain():
    v_x, v_y, i_y = (np.array(values) for values in zip(*(injections(f, "gate") for f in FREQUENCY)))
    swapped = loop_gain(v_y, v_x, 1 - i_y)
    assert not np.allclose(swapped, return_ratio(FREQUENCY), rtol=1e-3)


def test_open_break_point_fails():
    with pytest.raises(MeasureError):
        loop_gain(np.ones(3), np.zeros(3), np.ones(3))
    with pytest.raises(MeasureError):
        loop_gain(np.ones(3), np.ones(2), np.ones(3))


# ------------------------------------------------------------------------------
# Phase margin
# ------------------------------------------------------------------------------

def two_poles(frequency, gain, first, second):
    s = 1j * frequency
    return gain / ((1 + s / first) * (1 + s / second))


def test_phase_margin_of_two_poles():
    frequency = np.logspace(1, 9, 2001)
    margin, crossover = phase_margin(frequency, two_poles(frequency, 100.0, 1e3, 1e5))
    x = crossover
    assert abs(two_poles(np.array([x]), 100.0, 1e3, 1e5)[0]) == pytest.approx(1.0, rel=1e-3)
    expected = 180 - np.degrees(np.arctan(x / 1e3) + np.arctan(x / 1e5))
    assert margin == pytest.approx(expected, abs=0.05)
    assert 50 < margin < 60


def bumps(frequency, peaks):
    """Gain under unity but for resonant bumps, each (centre_hz, phase_deg)
    with its gain peaking at +10 dB."""
    decades = np.log10(frequency)
    decibels = np.full(frequency.shape, -20.0)
    phase = np.full(frequency.shape, -30.0)
    for centre, angle in peaks:
        shape = np.exp(-((decades - np.log10(centre)) / 0.1) ** 2)
        decibels += 30.0 * shape
        phase += (angle + 30.0) * np.exp(-((decades - np.log10(centre)) / 0.3) ** 2)
    return 10 ** (decibels / 20) * np.exp(1j * np.radians(phase))


def test_phase_margin_takes_the_worst_crossing_in_both_orders():
    frequency = np.logspace(1, 9, 4001)
    late_worse = phase_margin(frequency, bumps(frequency, [(1e3, -60.0), (1e7, -160.0)]))
    early_worse = phase_margin(frequency, bumps(frequency, [(1e3, -160.0), (1e7, -60.0)]))
    # unity where the gain bump has risen 20 of its 30 dB
    offset = 0.1 * np.sqrt(np.log(1.5))
    expected = 180.0 - 30.0 - 130.0 * np.exp(-(offset / 0.3) ** 2)
    assert late_worse[0] == pytest.approx(expected, abs=0.2)
    assert early_worse[0] == pytest.approx(expected, abs=0.2)
    assert 5e6 < late_worse[1] < 2e7
    assert 5e2 < early_worse[1] < 2e3


def test_gain_under_unity_has_no_crossover():
    frequency = np.logspace(1, 9, 101)
    assert phase_margin(frequency, two_poles(frequency, 0.5, 1e3, 1e5)) == (180.0, None)


def test_positive_feedback_and_bad_inputs_fail():
    frequency = np.logspace(1, 9, 101)
    with pytest.raises(MeasureError):
        phase_margin(frequency, -two_poles(frequency, 100.0, 1e3, 1e5))
    with pytest.raises(MeasureError):
        phase_margin(frequency[::-1], two_poles(frequency, 100.0, 1e3, 1e5))
    with pytest.raises(MeasureError):
        phase_margin(frequency, np.full(frequency.shape, 10.0 + 0j))
