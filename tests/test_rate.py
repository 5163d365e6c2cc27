# ------------------------------------------------------------------------------
# test_rate.py   pulse plan, coupling estimate and shifts of the rate bench
# ------------------------------------------------------------------------------

import json

import numpy as np
import pytest

from mastic import rate
from mastic.channel import CLOCK_PERIOD, pulse_midpoint
from mastic.measure import MeasureError
from mastic.rate import (
    PROBE_AMPLITUDE, SLOPE_AMPLITUDE, SLOPE_START, START, TRAIN_START, expected_baseline,
    measure, plan, probe_time, train_starts,
)
from mastic.rate_plot import draw_results, load, mean_scale

VDD = 1.8


# ------------------------------------------------------------------------------
# Pulse plan
# ------------------------------------------------------------------------------

def test_train_counts_and_spacing():
    assert train_starts(1e6) - TRAIN_START == pytest.approx([0, 1e-6])
    twenty = train_starts(20e6)
    assert twenty.size == 40
    assert np.diff(twenty) == pytest.approx(np.full(39, 50e-9))
    with pytest.raises(MeasureError):
        train_starts(1e5, length=1e-6)


@pytest.mark.parametrize("frequency", rate.RATES)
def test_probes_sit_on_the_clock_grid_clear_of_the_train(frequency):
    pulses, probes = plan(frequency)
    train = train_starts(frequency)
    for phase, start in probes:
        periods = (start - START) / CLOCK_PERIOD
        assert periods == pytest.approx(round(periods), abs=1e-6)
        later = train[train > start]
        assert not later.size or later[0] - start >= 10e-9 - 1e-15
        assert (phase == "during") == (start < TRAIN_START + rate.TRAIN_LENGTH)
    assert sorted(pulses) == pulses


def test_probe_prefers_the_slot_latest_after_its_pulse():
    train = np.array([100e-9, 150e-9, 200e-9]) + START
    assert probe_time(START + 160e-9, train) == pytest.approx(START + 120e-9)
    with pytest.raises(MeasureError):
        probe_time(START + 160e-9, train, clearance=30e-9)


# ------------------------------------------------------------------------------
# Coupling estimate
# ------------------------------------------------------------------------------

def test_one_pulse_steps_in_by_its_area_and_decays():
    pulses = [(0.0, 200e-3)]
    end = 1.5e-9
    assert expected_baseline(pulses, 0.0) == 0.0
    assert expected_baseline(pulses, end) == pytest.approx(0.2e-3)
    assert expected_baseline(pulses, end + 1e-6) == pytest.approx(0.2e-3 / np.e)


def test_steady_train_lifts_in_by_its_mean_incident_voltage():
    period = 100e-9
    pulses = [(index * period, 200e-3) for index in range(200)]
    times = 19e-6 + np.linspace(0, period, 50, endpoint=False)
    mean = np.mean([expected_baseline(pulses, time) for time in times])
    assert mean == pytest.approx(2e-3, rel=0.02)


# ------------------------------------------------------------------------------
# Shifts on known waveforms
# ------------------------------------------------------------------------------

def waveforms(pulses, delays, lifts, stop):
    """out with one 3 ns pulse after each start, and in lifted by steps."""
    time = np.arange(0, stop, 0.02e-9)
    out = np.zeros_like(time)
    for (start, _), late in zip(pulses, delays):
        rise = pulse_midpoint(start) + late
        out += np.clip((time - rise) / 0.2e-9 + 0.5, 0, 1)
        out -= np.clip((time - rise - 3e-9) / 0.2e-9 + 0.5, 0, 1)
    line = np.full(time.shape, 0.25)
    for (start, _), lift in zip(pulses, lifts):
        line[time >= start - 20e-9] = 0.25 + lift
    return time, VDD * out, line


def test_shift_baseline_and_slope_of_known_probes():
    probes = [("during", START + 400e-9), ("after", START + 800e-9)]
    pulses = [(START, PROBE_AMPLITUDE), (SLOPE_START, SLOPE_AMPLITUDE)]
    pulses += [(start, PROBE_AMPLITUDE) for _, start in probes]
    # 25 ps/mV, probes lifted by 2 and 1 mV and fired 60 and 20 ps late
    delays = [1.6e-9, 1.7e-9, 1.66e-9, 1.62e-9]
    lifts = [0.0, 0.0, 2e-3, 1e-3]
    time, out, line = waveforms(pulses, delays, lifts, START + 900e-9)
    result = measure(time, out, line, VDD, pulses, probes)
    assert result["isolated"] == pytest.approx(1.6e-9, abs=1e-13)
    assert result["slope"] == pytest.approx(25e-12 / 1e-3, rel=1e-6)
    shifts = [probe["shift"] for probe in result["probes"]]
    assert shifts == pytest.approx([60e-12, 20e-12], abs=1e-13)
    assert [probe["baseline"] for probe in result["probes"]] == pytest.approx([2e-3, 1e-3])
    assert [probe["shift_per_volt"] for probe in result["probes"]] == pytest.approx(
        [30e-12 / 1e-3, 20e-12 / 1e-3], rel=1e-6)


def test_smaller_pulse_firing_first_unlifted_in_or_a_missing_probe_fails():
    probes = [("during", START + 400e-9)]
    pulses = [(START, PROBE_AMPLITUDE), (SLOPE_START, SLOPE_AMPLITUDE), (probes[0][1], 40e-3)]
    time, out, line = waveforms(pulses, [1.7e-9, 1.6e-9, 1.7e-9], [0, 0, 1e-3], START + 500e-9)
    with pytest.raises(MeasureError):
        measure(time, out, line, VDD, pulses, probes)
    time, out, line = waveforms(pulses, [1.6e-9, 1.7e-9, 1.7e-9], [0, 0, -1e-3], START + 500e-9)
    with pytest.raises(MeasureError):
        measure(time, out, line, VDD, pulses, probes)
    time, out, line = waveforms(pulses[:2] + [(probes[0][1], 40e-3)], [1.6e-9, 1.7e-9, 1.7e-9],
                                [0, 0, 1e-3], START + 500e-9)
    out[time > probes[0][1]] = 0.0
    with pytest.raises(MeasureError):
        measure(time, out, line, VDD, pulses, probes)


# ------------------------------------------------------------------------------
# Results of a run
# ------------------------------------------------------------------------------

def result_for(frequency):
    probe = {"phase": "during", "time": 5e-7, "shift": 1e-11, "shift_per_volt": 2.5e-8,
             "baseline": 4e-4, "expected_baseline": 4e-4}
    return {"rate": frequency, "slope": 7.5e-9, "probes": [probe]}


def test_results_load_only_when_whole(tmp_path):
    folder = tmp_path / "spec" / "rate" / "tt"
    folder.mkdir(parents=True)
    with pytest.raises(MeasureError):
        load(tmp_path)
    (folder / "rate.json").write_text(json.dumps([result_for(value) for value in rate.RATES]))
    assert [item["rate"] for item in load(tmp_path)] == rate.RATES
    (folder / "rate.json").write_text(json.dumps([result_for(value) for value in rate.RATES[:2]]))
    with pytest.raises(MeasureError):
        load(tmp_path)
    broken = [result_for(value) for value in rate.RATES]
    del broken[1]["probes"][0]["shift"]
    (folder / "rate.json").write_text(json.dumps(broken))
    with pytest.raises(MeasureError):
        load(tmp_path)
    (folder / "rate.json").write_text("[{")
    with pytest.raises(MeasureError):
        load(tmp_path)


def test_plot_is_written_with_the_mean_scale(tmp_path):
    results = [result_for(value) for value in rate.RATES]
    results[0]["probes"][0]["shift_per_volt"] = 1.0e-8
    assert mean_scale(results) == pytest.approx(2.0e-8)
    draw_results(results, tmp_path / "rate.png")
    assert (tmp_path / "rate.png").read_bytes()[:4] == b"\x89PNG"
