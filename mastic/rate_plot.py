# ------------------------------------------------------------------------------
# rate_plot.py   datasheet plot of the rate run
# ------------------------------------------------------------------------------

import json
import sys
from pathlib import Path

import numpy as np

from mastic.measure import MeasureError
from mastic.rate import RATES, START, TRAIN_START, expected_baseline, plan
from mastic.records import plot

PNG_METADATA = {"Software": "make rate (mastic/rate_plot.py)"}
KEYS = {"rate", "probes"}
PROBE_KEYS = {"phase", "time", "shift", "baseline", "expected_baseline", "shift_per_volt"}


def load(folder):
    """The results of the one rate run below folder, checked."""
    found = sorted(Path(folder).rglob("rate.json"))
    if len(found) != 1:
        raise MeasureError(f"{folder} holds {len(found)} rate.json files, not one")
    try:
        results = json.loads(found[0].read_text())
    except json.JSONDecodeError as error:
        raise MeasureError(f"{found[0]}: unreadable ({error})") from error
    if not isinstance(results, list) or sorted(
            result.get("rate") for result in results if isinstance(result, dict)) != RATES:
        raise MeasureError(f"{found[0]}: not one result for each of {RATES}")
    for result in results:
        if not KEYS <= result.keys() or not result["probes"] or not all(
                PROBE_KEYS <= probe.keys() for probe in result["probes"]):
            raise MeasureError(f"{found[0]}: a result lacks its figures")
    return results


def expected_curve(rate, scale, times):
    """Coupling estimate of in's rise against time, times scale."""
    pulses, _ = plan(rate)
    reference = expected_baseline(pulses, START)
    return np.array([scale * (expected_baseline(pulses, TRAIN_START + time) - reference)
                     for time in times])


def mean_scale(results):
    """Mean delay shift per volt of baseline rise over every probe."""
    return float(np.mean([probe["shift_per_volt"] for result in results
                          for probe in result["probes"]]))


def draw_results(results, path):
    scale = mean_scale(results)

    # Measured probes and the scaled coupling estimate
    def draw(axes):
        for result in sorted(results, key=lambda item: item["rate"]):
            probes = result["probes"]
            times = np.array([probe["time"] for probe in probes])
            shifts = np.array([probe["shift"] for probe in probes])
            dense = np.linspace(0, times.max() + 0.1e-6, 800)
            line, = axes.plot(dense * 1e6, expected_curve(result["rate"], scale, dense)
                              * 1e12, linewidth=0.8, alpha=0.7)
            axes.plot(times * 1e6, shifts * 1e12, "o", color=line.get_color(),
                      label=f"{result['rate'] / 1e6:g} MHz")
        axes.axvspan(0, 2.0, color="0.9", zorder=0)

    plot(path, f"200 mV trains of 2 us (shaded), tt. Lines: coupling estimate of in's "
         f"rise x {scale * 1e9:.1f} ps/mV", "Time from the train's first pulse (us)",
         "Delay shift of a 40 mV pulse (ps)", draw, PNG_METADATA)


def main():
    if len(sys.argv) != 3:
        raise SystemExit("usage: python3 -m mastic.rate_plot RUN_FOLDER PLOT.png")
    try:
        results = load(sys.argv[1])
    except MeasureError as error:
        raise SystemExit(f"error: {error}")
    draw_results(results, sys.argv[2])


if __name__ == "__main__":
    main()
