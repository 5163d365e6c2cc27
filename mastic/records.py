# ------------------------------------------------------------------------------
# records.py   long model sweeps, plots and their record
# ------------------------------------------------------------------------------

import datetime
import os
import re
import sys
from pathlib import Path

import numpy as np

from mastic import deck
from mastic.channel import anode_pulse, edges
from mastic.measure import MeasureError, return_loss_curve
from mastic.model import OSDI, model_card, model_frontend, within_rails
from mastic.rawfile import read_raw
from mastic.walk import line_walk

CORNERS = ["tt", "slow", "slow_hot", "fast"]
WALK_AMPLITUDES = [30e-3, 40e-3, 50e-3, 70e-3, 100e-3, 140e-3, 200e-3, 300e-3, 400e-3,
                   500e-3]
REFERENCE = 100e-3
CODES = range(128)

# Bisection of the line threshold at every code, both polarities
THRESHOLD_LIMIT = 80e-3
BISECTIONS = 11
PULSE_START = 20e-9
PULSE_STOP = 60e-9

# Printed figures of the model bench and the parameters they carry
PARAMETERS = {
    "gain":            ("gain", 1.0),
    "tau_front_ps":    ("tau_front", 1e-12),
    "tau_front2_ps":   ("tau_front2", 1e-12),
    "step_mv":         ("step", 1e-3),
    "offset_mv":       ("offset", 1e-3),
    "linear_range_mv": ("linear_range", 1e-3),
    "tau_first_ps":    ("tau_first", 1e-12),
    "tau_second_ps":   ("tau_second", 1e-12),
    "stage_gain":      ("stage_gain", 1.0),
    "edge_gain":       ("edge_gain", 1.0),
    "fixed_delay_ns":  ("delay", 1e-9),
}
FIGURE = re.compile(r"^(\w+) = ([-+0-9.eE]+)$")
PNG_METADATA = {"Software": "make records (mastic/records.py)"}


# ------------------------------------------------------------------------------
# Fitted parameters
# ------------------------------------------------------------------------------

def read_figures(path):
    figures = {}
    for line in Path(path).read_text().splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def parameters_from(figures):
    missing = [name for name in PARAMETERS if name not in figures]
    if missing:
        raise MeasureError(f"model bench printed no {', '.join(missing)}")
    parameters = {key: figures[name] * scale for name, (key, scale) in PARAMETERS.items()}
    parameters["zero_code"] = 34
    return parameters


def supply_of(header):
    match = re.search(r"^\.param vdd\s*=\s*([0-9.]+)", Path(header).read_text(), re.MULTILINE)
    if not match:
        raise MeasureError(f"{header}: no .param vdd line")
    return float(match.group(1))


# ------------------------------------------------------------------------------
# Line threshold against code
# ------------------------------------------------------------------------------

def threshold_deck(parameters, amplitudes, vdd):
    """One model terminates the line and copies of its pad voltage, scaled to
    each code's trial amplitude, drive one model a code. Each of those holds
    its code's switching point in its offset, with its code pins at zero."""
    corners = [(0.0, 0.0)] + anode_pulse(PULSE_START, 1.0)
    lines = ["MASTIC model threshold against code", f"Vdd vdd 0 {vdd}",
             f"Vanode anode 0 {deck.pwl(corners)}", "Rsource anode line_near 50",
             "Ccouple line_near line_a 10n", "Tline line_a 0 line_b 0 z0=50 td=1n",
             "Cpad line_b 0 0.5p", model_card("terminating", parameters),
             "Nterminating line_b out_line iref_line 0 0 0 0 0 0 0 vdd 0 terminating"]
    saved = []
    for code, amplitude in zip(CODES, amplitudes):
        shifted = dict(parameters, offset=switching(parameters, code), zero_code=0)
        lines += [model_card(f"code{code}", shifted),
                  f"Ecopy{code} in{code} 0 line_b 0 {amplitude:.6e}",
                  f"Ncode{code} in{code} out{code} iref{code} 0 0 0 0 0 0 0 vdd 0 code{code}"]
        saved.append(f"v(out{code})")
    names = " ".join(saved)
    lines += [".control", f"save {names}", f"tran 10p {PULSE_STOP:.6e} 0 20p",
              f"write thresholds.raw {names}", ".endc", ".end", ""]
    return "\n".join(lines), saved


def switching(parameters, code):
    return parameters["offset"] + (code - parameters["zero_code"]) * parameters["step"]


def thresholds(folder, parameters, vdd):
    """Line threshold at every code, negative where the quiet comparator sits
    high and a pulse of the other polarity must bring it down."""
    polarity = np.array([1.0 if switching(parameters, code) > 0 else -1.0 for code in CODES])
    low = np.zeros(len(CODES))
    high = np.full(len(CODES), THRESHOLD_LIMIT)
    for round_index in range(BISECTIONS + 1):
        # The first round tries the limit itself, which every code must pass
        trial = high if round_index == 0 else (low + high) / 2
        text, saved = threshold_deck(parameters, polarity * trial, vdd)
        deck.run(folder, "thresholds", text, osdi=[OSDI])
        traces = read_raw(folder / "thresholds.raw", ["time"] + saved)
        time = np.abs(traces["time"])
        for index, name in enumerate(saved):
            within_rails(traces[name], vdd, name)
            rising, falling = edges(time, traces[name], vdd, PULSE_START, PULSE_STOP)
            fired = bool((rising if polarity[index] > 0 else falling).size)
            if round_index == 0:
                if not fired:
                    raise MeasureError(f"code {index} keeps still at {THRESHOLD_LIMIT * 1e3:g} mV")
            elif fired:
                high[index] = trial[index]
            else:
                low[index] = trial[index]
    return polarity * (low + high) / 2


# ------------------------------------------------------------------------------
# Plots and record
# ------------------------------------------------------------------------------

def plain_ticks(axes, ticks):
    from matplotlib.ticker import NullFormatter

    axes.set_xscale("log")
    axes.set_xticks(ticks)
    axes.set_xticklabels([str(tick) for tick in ticks])
    axes.xaxis.set_minor_formatter(NullFormatter())


def plot(path, title, xlabel, ylabel, draw, metadata=PNG_METADATA):
    """One datasheet plot, drawn by draw(axes) and written as PNG."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(5.5, 3.6), dpi=110)
    draw(axes)
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.set_title(title, fontsize=9)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path, metadata=metadata)
    plt.close(figure)


def plot_walk(walks, points, path):
    def draw(axes):
        for corner, colour in zip(CORNERS, ["C0", "C1", "C2", "C3"]):
            amplitudes, walk = walks[corner]
            axes.plot(np.array(amplitudes) * 1e3, np.array(walk) * 1e9, color=colour,
                      label=corner)
            amplitudes, walk = points[corner]
            axes.plot(np.array(amplitudes) * 1e3, np.array(walk) * 1e9, "o", color=colour,
                      markerfacecolor="none")
        plain_ticks(axes, [30, 50, 100, 200, 500])

    plot(path, "Walk at 10 mV threshold: model lines, transistor circles",
         "Incident amplitude (mV)", "Walk from 100 mV (ns)", draw)


def plot_thresholds(curves, path):
    def draw(axes):
        for corner in CORNERS:
            axes.plot(list(CODES), curves[corner] * 1e3, label=corner)

    plot(path, "Line threshold against code, model", "Trim code", "Line threshold (mV)",
         draw)


def plot_return_loss(losses, path):
    def draw(axes):
        for corner in CORNERS:
            frequency, loss = losses[corner]
            axes.plot(frequency / 1e6, loss, label=corner)
        axes.axhline(10, color="k", linewidth=0.8, linestyle="--")
        plain_ticks(axes, [10, 20, 50, 100, 200, 500])

    plot(path, "Input return loss at the pad, blocks extracted", "Frequency (MHz)",
         "Return loss (dB)", draw)


def return_loss(raw):
    traces = read_raw(raw, ["frequency", "v(in)", "i(vprobe)"])
    return return_loss_curve(traces["frequency"], traces["v(in)"], traces["i(vprobe)"])


def write_record(path, walks, curves, words, bases):
    rows = ["..",
            "   Generated by `make records` (mastic/records.py) on "
            f"{datetime.date.today().isoformat()}; do not edit by hand.",
            "",
            "Model records",
            "=============",
            "",
            "The walk and the line threshold below come from the behavioural model, with the",
            "parameters that the model bench fitted at each corner to the channel with all five",
            "blocks extracted. Walk is referred to 100 mV at the word that the model's own",
            "calibration and threshold staircase place nearest 10 mV.",
            "",
            "The walk against amplitude is given in the following table (ns).",
            "",
            ".. list-table::",
            "   :header-rows: 1",
            "",
            "   * - Amplitude (mV)",
            *[f"     - {corner} (word {words[corner]})" for corner in CORNERS]]
    for index, amplitude in enumerate(WALK_AMPLITUDES):
        rows.append(f"   * - {amplitude * 1e3:.0f}")
        rows += [f"     - {walks[corner][1][index] * 1e9:.3f}" for corner in CORNERS]
    rows += ["", "The line threshold against the threshold word is given in the following",
             "table (mV), at the code c0 + 4 x word that the model's own calibration",
             "gives, with c0 in the header.", "", ".. list-table::", "   :header-rows: 1", "",
             "   * - Word", *[f"     - {corner} (c0 = {bases[corner]})" for corner in CORNERS]]
    for word in range(16):
        rows.append(f"   * - {word}")
        rows += [f"     - {curves[corner][min(bases[corner] + 4 * word, 127)] * 1e3:.2f}"
                 for corner in CORNERS]
    rows += ["", "The line threshold against the trim code is given in the following table",
             "(mV, every eighth code and code 127).", "", ".. list-table::",
             "   :header-rows: 1", "", "   * - Code", *[f"     - {corner}" for corner in CORNERS]]
    for code in list(range(0, 128, 8)) + [127]:
        rows.append(f"   * - {code}")
        rows += [f"     - {curves[corner][code] * 1e3:.2f}" for corner in CORNERS]
    Path(path).write_text("\n".join(rows) + "\n")


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    fits, ac_runs, out, doc = (Path(argument) for argument in sys.argv[1:5])
    walks, points, curves, words, losses, bases = {}, {}, {}, {}, {}, {}
    for corner in CORNERS:
        fit = fits / "spec" / "model" / corner
        figures = read_figures(fit / "command.log")
        parameters = parameters_from(figures)
        vdd = supply_of(fit / "header.spice")
        folder = out / corner
        folder.mkdir(parents=True, exist_ok=True)
        os.environ["SIGNOFF_HEADER"] = str(fit / "header.spice")
        os.environ["SIGNOFF_NETLIST"] = str(fit / "cells.spice")

        result = line_walk(folder, vdd, WALK_AMPLITUDES, frontend=model_frontend(parameters),
                           osdi=[OSDI])
        delays = np.array(result["delays"])
        walks[corner] = (WALK_AMPLITUDES, delays - delays[WALK_AMPLITUDES.index(REFERENCE)])
        words[corner] = result["word"]
        bases[corner] = result["code"] - 4 * result["word"]
        transistor = np.array([figures[f"transistor_delay_{amplitude}mv_ns"]
                               for amplitude in (40, 100, 200)]) * 1e-9
        points[corner] = ([40e-3, 100e-3, 200e-3], transistor - transistor[1])
        curves[corner] = thresholds(folder, parameters, vdd)
        losses[corner] = return_loss(ac_runs / "spec" / "input_ac" / corner / "input_ac.raw")
        print(f"{corner}: word {result['word']}, walk 30 to 500 mV "
              f"{(delays.max() - delays.min()) * 1e9:.3f} ns, threshold "
              f"{curves[corner][0] * 1e3:.2f} to {curves[corner][127] * 1e3:.2f} mV")

    plot_walk(walks, points, doc / "model_walk.png")
    plot_thresholds(curves, doc / "model_threshold.png")
    plot_return_loss(losses, doc / "return_loss.png")
    write_record(doc / "model_records.rst", walks, curves, words, bases)


if __name__ == "__main__":
    main()
