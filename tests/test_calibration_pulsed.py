# ------------------------------------------------------------------------------
# test_calibration_pulsed.py   pulse timing and codes of the pulsed calibration
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from mastic import calibration_pulsed as pulsed
from mastic.channel import CLOCK_PERIOD, rising_edge, sampling_edges
from mastic.measure import MeasureError

VDD = 1.8


def test_rising_edges_are_counted_after_a_time():
    assert rising_edge(110.5e-9, 1) == pytest.approx(140.5e-9)
    assert rising_edge(110.5e-9, 3) == pytest.approx(220.5e-9)
    assert rising_edge(150e-9, 1) == pytest.approx(180.5e-9)


def test_sampling_edges_follow_the_search_schedule():
    edges = sampling_edges(110.5e-9)
    assert len(edges) == 8
    # Trial 0 is set at the third edge (220.5 ns) and sampled two to four edges later
    assert edges[0] == pytest.approx([300.5e-9, 340.5e-9, 380.5e-9])
    assert edges[7][2] - edges[0][2] == pytest.approx(7 * 6 * CLOCK_PERIOD)
    # The last sample of the verify trial comes a cycle before done's edge 52
    assert edges[7][2] == pytest.approx(rising_edge(110.5e-9, 51) - 2 * CLOCK_PERIOD)


def test_targets_rotate_over_the_three_samples():
    edges = sampling_edges(110.5e-9)
    chosen = pulsed.targets(110.5e-9)
    assert chosen[0] == edges[0][0]
    assert chosen[1] == edges[1][1]
    assert chosen[2] == edges[2][2]
    assert chosen[3] == edges[3][0]


def test_noise_repeats_with_its_seed_and_has_its_size():
    edges = [1e-6, 1.04e-6, 1.5e-6]
    first = pulsed.noise(edges)
    assert first == pulsed.noise(edges)
    assert first != pulsed.noise(edges, seed=1)
    times = np.array([time for time, _ in first])
    values = np.array([value for _, value in first])
    assert np.all(np.diff(times) > 0)
    inside = values[values != 0.0]
    assert np.std(inside) == pytest.approx(2 * pulsed.NOISE_RMS, rel=0.15)
    # Quiet between windows, noisy inside each
    assert np.all(values[(times > 1.01e-6) & (times < 1.02e-6)] == 0.0)
    for edge in edges:
        near = (times > edge - 5e-9) & (times < edge)
        assert np.count_nonzero(values[near]) > 10


def test_noise_rms_is_pooled_about_each_window_mean():
    edges = [100e-9, 200e-9]
    time = np.linspace(0, 300e-9, 300001)
    rng = np.random.default_rng(3)
    difference = np.where(time < 150e-9, 5e-3, -2e-3) + 0.5e-3 * rng.standard_normal(time.size)
    assert pulsed.noise_rms(time, difference, edges) == pytest.approx(0.5e-3, rel=0.05)
    louder = difference + np.where(time > 150e-9, 1.5e-3 * rng.standard_normal(time.size), 0)
    assert pulsed.noise_rms(time, louder, edges) > 0.9e-3
    with pytest.raises(MeasureError):
        pulsed.noise_rms(time, difference, [])
    with pytest.raises(MeasureError):
        pulsed.noise_rms(time, difference, [1e-3])


def test_an_edge_is_covered_only_when_out_is_high_around_it():
    time = np.linspace(0, 10e-9, 1001)
    out = np.where((time > 4e-9) & (time < 6e-9), VDD, 0.0)
    assert pulsed.covered(time, out, VDD, 5e-9)
    assert not pulsed.covered(time, out, VDD, 4.1e-9)
    assert not pulsed.covered(time, out, VDD, 8e-9)
    assert not pulsed.covered(time, out, VDD, 20e-9)


def test_a_saturated_calibration_counts_as_full_scale():
    assert pulsed.code_of({"code": 40, "sat": False}) == 40
    assert pulsed.code_of({"code": 40, "sat": True}) == 127
