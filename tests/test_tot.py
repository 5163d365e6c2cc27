# ------------------------------------------------------------------------------
# test_tot.py   pulse shapes, time over threshold and the correction table
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from mastic.channel import (
    MCP_RISE, MCP_TAIL, anode_pulse, leading_midpoint, pulse_corners, pulse_midpoint,
)
from mastic.measure import MeasureError, pulse_edges, time_over_threshold
from mastic.tot import HEADER, Table, read_table
from mastic.tot_fit import fit, pulse_sets
from mastic.walk import AMPLITUDES, SHAPED, SHAPED_SPACING, corrected_walk, width_errors


def trapezoid(time, start, rise, top, fall):
    """Unit trapezoid sampled at time."""
    corners = [start, start + rise, start + rise + top, start + rise + top + fall]
    return np.interp(time, corners, [0.0, 1.0, 1.0, 0.0])


# ------------------------------------------------------------------------------
# Pulse shapes
# ------------------------------------------------------------------------------

def test_standard_shape_is_the_anode_pulse():
    times, heights = zip(*anode_pulse(1e-6, 40e-3))
    assert times == pytest.approx([1e-6, 1.0005e-6, 1.001e-6, 1.0015e-6], abs=1e-18)
    assert heights == pytest.approx([0.0, -80e-3, -80e-3, 0.0])
    assert pulse_midpoint(1e-6) == pytest.approx(1e-6 + 0.25e-9, abs=1e-18)


def test_wide_and_narrow_scale_time_not_height():
    for shape, scale in (("wide", 1.1), ("narrow", 0.9)):
        times, heights = zip(*pulse_corners(shape, 0.0, 0.1))
        assert times == pytest.approx([0.0, 0.5e-9 * scale, 1.0e-9 * scale, 1.5e-9 * scale])
        assert heights == pytest.approx([0.0, -0.2, -0.2, 0.0])
        assert leading_midpoint(shape, 0.0) == pytest.approx(0.25e-9 * scale)


def test_mcp_shape_rises_fast_and_decays_by_its_tail():
    times, heights = (np.array(values) for values in zip(*pulse_corners("mcp", 0.0, 0.5)))
    assert np.all(np.diff(times) > 0)
    assert times[1] == pytest.approx(MCP_RISE)
    assert heights[1] == pytest.approx(-1.0)
    two_tails = np.interp(MCP_RISE + 2 * MCP_TAIL, times, heights)
    assert two_tails == pytest.approx(-np.exp(-2.0), rel=1e-9)
    assert heights[-1] == 0.0 and abs(heights[-2]) < 1e-4
    assert leading_midpoint("mcp", 0.0) == pytest.approx(0.15e-9)


def test_shaped_pulses_span_40_to_500_mv_and_end_inside_their_slot():
    for shape in ("wide", "narrow", "mcp"):
        amplitudes = [amplitude for name, amplitude in SHAPED if name == shape]
        assert min(amplitudes) == pytest.approx(40e-3)
        assert max(amplitudes) == pytest.approx(500e-3)
        times, _ = zip(*pulse_corners(shape, 0.0, 0.5))
        assert times[-1] < SHAPED_SPACING / 2


def test_unknown_shape_fails():
    with pytest.raises(ValueError):
        pulse_corners("square", 0.0, 0.1)
    with pytest.raises(ValueError):
        leading_midpoint("square", 0.0)


# ------------------------------------------------------------------------------
# Time over threshold
# ------------------------------------------------------------------------------

def test_tot_of_a_trapezoid():
    time = np.linspace(0, 20e-9, 2001)
    signal = trapezoid(time, 2e-9, 1e-9, 3e-9, 2e-9)
    rise, fall = pulse_edges(time, signal, 0.25, 0.0, 20e-9)
    assert rise == pytest.approx(2.25e-9, abs=1e-15)
    assert fall == pytest.approx(7.5e-9, abs=1e-15)
    assert time_over_threshold(time, signal, 0.25, 0.0, 20e-9) == pytest.approx(5.25e-9)
    assert time_over_threshold(time, signal, 0.75, 0.0, 20e-9) == pytest.approx(3.75e-9)


def test_a_pulse_high_at_the_window_start_fails():
    time = np.linspace(0, 20e-9, 2001)
    signal = trapezoid(time, 2e-9, 1e-9, 3e-9, 2e-9) + trapezoid(time, 10e-9, 1e-9, 3e-9, 2e-9)
    with pytest.raises(MeasureError, match="precedes"):
        pulse_edges(time, signal, 0.5, 4e-9, 12e-9)


def test_two_pulses_no_pulse_or_an_open_pulse_fail():
    time = np.linspace(0, 20e-9, 2001)
    two = trapezoid(time, 2e-9, 1e-9, 1e-9, 1e-9) + trapezoid(time, 10e-9, 1e-9, 1e-9, 1e-9)
    with pytest.raises(MeasureError, match="2 rising"):
        pulse_edges(time, two, 0.5, 0.0, 20e-9)
    with pytest.raises(MeasureError, match="0 rising"):
        pulse_edges(time, np.zeros_like(time), 0.5, 0.0, 20e-9)
    with pytest.raises(MeasureError, match="0 falling"):
        pulse_edges(time, two, 0.5, 9e-9, 11.5e-9)
    with pytest.raises(MeasureError):
        pulse_edges(time, two, 0.5, 5e-9, 5e-9)


# ------------------------------------------------------------------------------
# Correction table
# ------------------------------------------------------------------------------

AMPLITUDES_V = [40e-3, 100e-3, 500e-3]
TOTS = [2e-9, 3e-9, 5e-9]
DELAYS = [1.6e-9, 1.4e-9, 1.3e-9]


def table():
    return Table(AMPLITUDES_V, TOTS, DELAYS)


def test_table_interpolates_between_its_points():
    assert table().delay(2.5e-9) == pytest.approx(1.5e-9)
    assert table().delay(4e-9) == pytest.approx(1.35e-9)
    assert table().delay(np.array(TOTS)) == pytest.approx(DELAYS)


def test_table_extends_its_first_segment_and_holds_its_last_delay():
    assert table().delay(1.5e-9) == pytest.approx(1.7e-9)
    assert table().delay(7e-9) == pytest.approx(1.3e-9)
    assert table().delay(5e-9) == pytest.approx(1.3e-9)


def test_table_points_may_come_in_any_order():
    reversed_table = Table(AMPLITUDES_V[::-1], TOTS[::-1], DELAYS[::-1])
    assert reversed_table.delay(2.5e-9) == pytest.approx(1.5e-9)


def test_corrected_walk_in_both_orders():
    delays = np.array([1.62e-9, 1.4e-9, 1.29e-9])
    tots = np.array(TOTS)
    assert table().corrected(delays, tots) == pytest.approx([0.02e-9, 0.0, -0.01e-9], abs=1e-18)
    assert corrected_walk(table(), delays, tots) == pytest.approx(0.03e-9)
    assert corrected_walk(table(), delays[::-1], tots[::-1]) == pytest.approx(0.03e-9)


def test_width_error_is_per_percent_of_width():
    # Wide and narrow pulses at the same ToT, 2 ps apart in delay over 20 %
    shaped = [("standard", 40e-3, 1.6e-9, 2e-9),
              ("wide", 40e-3, 1.602e-9, 2.5e-9), ("narrow", 40e-3, 1.5e-9, 2.5e-9),
              ("wide", 200e-3, 1.4e-9, 3e-9), ("mcp", 200e-3, 1.5e-9, 6e-9)]
    errors = width_errors(table(), shaped)
    assert list(errors) == [40e-3]
    assert errors[40e-3] == pytest.approx(0.102e-9 / 20)


def test_a_longer_tot_corrects_late():
    # A longer ToT at the same delay reads as a larger pulse
    late = table().corrected([1.6e-9], [2.2e-9])
    assert late[0] == pytest.approx(0.04e-9)


def test_table_refuses_bad_points():
    with pytest.raises(MeasureError, match="ToT does not rise"):
        Table(AMPLITUDES_V, [2e-9, 5e-9, 3e-9], DELAYS)
    with pytest.raises(MeasureError, match="delay does not fall"):
        Table(AMPLITUDES_V, TOTS, [1.6e-9, 1.3e-9, 1.4e-9])
    with pytest.raises(MeasureError, match="length"):
        Table(AMPLITUDES_V, TOTS, DELAYS[:2])
    with pytest.raises(MeasureError, match="two points"):
        Table([40e-3], [2e-9], [1.6e-9])
    with pytest.raises(MeasureError, match="finite"):
        Table(AMPLITUDES_V, [2e-9, np.nan, 5e-9], DELAYS)
    with pytest.raises(MeasureError, match="share"):
        Table([40e-3, 40e-3, 500e-3], TOTS, DELAYS)
    with pytest.raises(MeasureError, match="finite"):
        table().delay([np.nan])
    with pytest.raises(MeasureError, match="length"):
        table().corrected([1e-9, 2e-9], [1e-9])


# ------------------------------------------------------------------------------
# Table file
# ------------------------------------------------------------------------------

def test_table_file_round_trip(tmp_path):
    path = tmp_path / "table.csv"
    table().write(path, "a test")
    text = path.read_text().splitlines()
    assert text[0].startswith(HEADER) and "a test" in text[0]
    again = read_table(path)
    assert again.tots == pytest.approx(TOTS)
    assert again.delays == pytest.approx(DELAYS)
    assert again.amplitudes == pytest.approx(AMPLITUDES_V)


def test_committed_table_reads():
    committed = read_table()
    assert committed.amplitudes * 1e3 == pytest.approx(np.array(AMPLITUDES) * 1e3)


@pytest.mark.parametrize("text, match", [
    ("amplitude_mv,tot_ns,delay_ns\n40,2,1.6\n100,3,1.4\n", "header"),
    (f"{HEADER} x\namplitude_mv,delay_ns,tot_ns\n40,2,1.6\n100,3,1.4\n", "columns"),
    (f"{HEADER} x\namplitude_mv,tot_ns,delay_ns\n40,2,1.6\n100,three,1.4\n", "line 4"),
    (f"{HEADER} x\namplitude_mv,tot_ns,delay_ns\n40,2,1.6\n100,3,1.4,9\n", "line 4"),
    (f"{HEADER} x\namplitude_mv,tot_ns,delay_ns\n40,2\n", "line 3"),
    (f"{HEADER} x\namplitude_mv,tot_ns,delay_ns\n", "no points"),
    (f"{HEADER} x\namplitude_mv,tot_ns,delay_ns\n40,2,1.6\n", "two points"),
])
def test_garbled_table_fails(tmp_path, text, match):
    path = tmp_path / "table.csv"
    path.write_text(text)
    with pytest.raises(MeasureError, match=match):
        read_table(path)


def test_missing_table_fails(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        read_table(tmp_path / "absent.csv")


# ------------------------------------------------------------------------------
# Fit from the walk bench's figures
# ------------------------------------------------------------------------------

def walk_figures():
    figures = {"word": 8.0, "walk_ns": 0.25, "tot_walk_ns": 0.0}
    for index, amplitude in enumerate(AMPLITUDES):
        figures[f"delay_{amplitude * 1e3:.0f}mv_ns"] = 1.6 - 0.05 * index
        figures[f"tot_{amplitude * 1e3:.0f}mv_ns"] = 2.0 + 0.5 * index
    figures["delay_wide_40mv_ns"] = 1.62
    figures["tot_wide_40mv_ns"] = 2.2
    return figures


def test_fit_takes_the_standard_pulses():
    fitted, sets = fit(walk_figures())
    assert fitted.tots[0] == pytest.approx(2.0e-9)
    assert fitted.delays[-1] == pytest.approx((1.6 - 0.05 * (len(AMPLITUDES) - 1)) * 1e-9)
    assert sets["wide"][1] == pytest.approx([1.62e-9])
    assert set(sets) == {"standard", "wide"}


def test_fit_fails_on_a_missing_figure():
    figures = walk_figures()
    del figures["tot_350mv_ns"]
    with pytest.raises(MeasureError, match="350"):
        fit(figures)
    figures = walk_figures()
    del figures["delay_350mv_ns"], figures["tot_350mv_ns"]
    with pytest.raises(MeasureError, match="expected"):
        fit(figures)
    figures = walk_figures()
    del figures["tot_wide_40mv_ns"]
    with pytest.raises(MeasureError, match="wide"):
        pulse_sets(figures)
