# ------------------------------------------------------------------------------
# tot_fit.py   ToT correction table and its plot from a walk run
# ------------------------------------------------------------------------------

import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from mastic.channel import SHAPES
from mastic.measure import MeasureError
from mastic.records import plot, read_figures
from mastic.tot import Table
from mastic.walk import AMPLITUDES

STANDARD = re.compile(r"^(delay|tot)_(\d+)mv_ns$")
SHAPED = re.compile(r"^(delay|tot)_([a-z]+)_(\d+)mv_ns$")
PNG_METADATA = {"Software": "make tot-table (mastic/tot_fit.py)"}
MARKERS = {"standard": "o", "wide": "^", "narrow": "v", "mcp": "s"}


def pulse_sets(figures):
    """Amplitudes, delays and ToTs in seconds of every shape that a walk run
    printed, by shape."""
    found = {}
    for name, value in figures.items():
        standard, shaped = STANDARD.match(name), SHAPED.match(name)
        if standard:
            kind, shape, millivolts = standard.group(1), "standard", standard.group(2)
        elif shaped and shaped.group(2) in SHAPES:
            kind, shape, millivolts = shaped.groups()
        else:
            continue
        found.setdefault(shape, {}).setdefault(int(millivolts), {})[kind] = value * 1e-9

    sets = {}
    for shape, points in found.items():
        incomplete = [millivolts for millivolts, pair in points.items() if len(pair) != 2]
        if incomplete:
            raise MeasureError(f"{shape} pulses of {incomplete} mV lack a delay or a ToT")
        millivolts = sorted(points)
        sets[shape] = (np.array(millivolts) * 1e-3,
                       np.array([points[value]["delay"] for value in millivolts]),
                       np.array([points[value]["tot"] for value in millivolts]))
    return sets


def fit(figures):
    """The table through the standard pulses of every walk amplitude."""
    sets = pulse_sets(figures)
    if "standard" not in sets:
        raise MeasureError("the walk run printed no standard pulse")
    amplitudes, delays, tots = sets["standard"]
    expected = np.round(np.array(AMPLITUDES) * 1e3).astype(int)
    printed = np.round(amplitudes * 1e3).astype(int)
    if not np.array_equal(printed, expected):
        raise MeasureError(f"the walk run printed standard pulses at {list(printed)} mV, "
                           f"expected {list(expected)}")
    return Table(amplitudes, tots, delays), sets


def revision():
    result = subprocess.run(["git", "describe", "--always", "--dirty"], capture_output=True,
                            text=True, cwd=Path(__file__).resolve().parent)
    if result.returncode != 0 or not result.stdout.strip():
        raise MeasureError("git describe failed, so the table cannot name its commit")
    return result.stdout.strip()


def plot_table(table, sets, title, path):
    def draw(axes):
        low = min(float(np.min(tots)) for _, _, tots in sets.values())
        high = max(float(np.max(tots)) for _, _, tots in sets.values())
        line = np.linspace(low, high, 200)
        axes.plot(line * 1e9, table.delay(line) * 1e9, color="k", linewidth=0.8,
                  label="table")
        for shape, (_, delays, tots) in sets.items():
            axes.plot(tots * 1e9, delays * 1e9, MARKERS.get(shape, "x"),
                      markerfacecolor="none", label=shape)

    plot(path, title, "Time over threshold (ns)", "Delay from the leading edge's 50 % (ns)",
         draw, PNG_METADATA)


def main():
    if len(sys.argv) != 5:
        raise SystemExit("usage: python3 -m mastic.tot_fit RUN CORNER TABLE PLOT")
    run, corner, table_path, plot_path = sys.argv[1:5]
    log = Path(run) / "spec" / "walk" / corner / "command.log"
    try:
        if not log.is_file():
            raise MeasureError(f"{log} is missing")
        figures = read_figures(log)
        if "word" not in figures:
            raise MeasureError(f"{log} holds no word")
        table, sets = fit(figures)
        word = int(figures["word"])
        table.write(table_path, f"(mastic/tot_fit.py) from the walk bench at {corner}, word "
                    f"{word}, commit {revision()}")
        plot_table(table, sets, f"Delay against ToT at {corner}, word {word}: table from the "
             "standard pulse", plot_path)
    except MeasureError as error:
        raise SystemExit(f"error: {error}")
    for amplitude, tot, delay in zip(table.amplitudes, table.tots, table.delays):
        print(f"{amplitude * 1e3:5.0f} mV  ToT {tot * 1e9:7.4f} ns  delay {delay * 1e9:7.4f} ns")


if __name__ == "__main__":
    main()
