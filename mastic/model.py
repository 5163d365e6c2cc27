# ------------------------------------------------------------------------------
# model.py   behavioural model fitted and walked against transistors
# ------------------------------------------------------------------------------

import itertools
import os
from pathlib import Path

import numpy as np

from mastic import deck
from mastic.channel import RELEASE, code_sources, fail, report, run_folder, supply
from mastic.measure import MeasureError, crossings
from mastic.rawfile import RawFileError, read_raw
from mastic.walk import line_walk

OSDI = deck.ROOT / "build" / "model" / "mastic_channel.osdi"
AMPLITUDES = [40e-3, 100e-3, 200e-3]
TOT_AMPLITUDES = [40e-3, 200e-3]
REFERENCE = 1
DIFFERENTIAL = ["v(xchannel.gp)", "v(xchannel.gn)"]

# Front-end fit band and pole grid
FIT_BAND = (1e6, 3e9)
POLE_GRID = np.geomspace(5e-12, 2e-9, 90)

# Comparator block runs
# A ramp reads the switching point late by the core's delay times its rate,
# 0.26 mV at 0.2 mV/ns at tt, so a fine ramp at 0.002 mV/ns (under 15 uV)
# follows the coarse one across a window below its crossing.
RAMP_SPAN = 25e-3
COARSE_RATE = 0.2e-3 / 1e-9
FINE_RATE = 0.002e-3 / 1e-9
FINE_WINDOW = (0.5e-3, 0.1e-3)
RAMP_LEAD = 20e-9
COARSE_STEP = 0.2e-9
FINE_STEP = 1e-9
CODE_SPAN = 16
PULSE_STARTS = [5e-9, 25e-9, 45e-9]
PULSE_STOP = 65e-9

# Firing threshold of the core for one shaped pulse, by bisection
THRESHOLD_PULSE = 5e-9
THRESHOLD_STOP = 12e-9
THRESHOLD_SPAN = (1.0, 3.0)
BISECTIONS = 9

# Comparator fit grid, coarse and then about the chosen point. split is the
# share of the gain at the trip taken by the second stage against the edge.
LINEAR_RANGES = [0.1, 0.3, 1.0]
FIRST_POLES = np.geomspace(50e-12, 1.5e-9, 10)
SECOND_POLES = [5e-12, 20e-12, 80e-12, 300e-12]
SPLITS = [0.003, 0.03, 0.3, 3.0]
REFINE = [0.8, 1.0, 1.25]
REFINE_SPLIT = [0.5, 1.0, 2.0]
FIT_DELAY = 0.3e-9

# Walk fits within this of the best are told apart by their firing threshold
WALK_TOLERANCE = 2e-12
SHORTLIST = 12

MODEL_CARD = "mastic_channel_model"

# Stiff candidates take steps far below the print step, and hundreds of them
# in one run gave a raw file that took 15 GB to read. The output is therefore
# interpolated onto the print step, which equals the largest step. With a
# print step below the largest step, interp gave outputs of +-100 V here.
INTERPOLATED = ".options interp"
RAIL_MARGIN = 0.1

# spicelib needs memory that grows faster than the trace count, so candidates
# are run in batches.
BATCH = 40


def env_text(name):
    return Path(os.environ[name]).read_text()


def standard_pulses(starts, heights, base):
    corners = [(0.0, base)]
    for start, height in zip(starts, heights):
        corners += [(start, base), (start + 0.5e-9, base + height),
                    (start + 1.0e-9, base + height), (start + 1.5e-9, base)]
    return corners


def model_card(name, parameters):
    values = " ".join(f"{key}={value:.6g}" for key, value in parameters.items())
    return f".model {name} mastic_channel {values}"


# ------------------------------------------------------------------------------
# Front end, line to comparator input
# ------------------------------------------------------------------------------

def two_poles(frequency, response):
    """Best pair of real poles for a normalised response, by grid search."""
    omega = 2 * np.pi * frequency
    first, second = np.meshgrid(POLE_GRID, POLE_GRID, indexing="ij")
    keep = second <= first
    first, second = first[keep], second[keep]
    shape = 1.0 / ((1 + 1j * np.outer(first, omega)) * (1 + 1j * np.outer(second, omega)))
    error = np.sum(np.abs(shape - response) ** 2, axis=1)
    best = int(np.argmin(error))
    return float(first[best]), float(second[best])


def front_end(folder):
    """Path gain with its sign, two poles, and the rest level of gp - gn."""
    control = ["op", f"write rest.raw {' '.join(DIFFERENTIAL)}",
               f"save v(in) {' '.join(DIFFERENTIAL)}", "ac dec 20 1e6 1e10",
               f"write front_end.raw v(in) {' '.join(DIFFERENTIAL)}"]
    deck.run(folder, "front_end", deck.channel_deck(0, RELEASE, [(0, 0)], control))
    rest = read_raw(folder / "rest.raw", DIFFERENTIAL)
    base = float(rest[DIFFERENTIAL[0]][0] - rest[DIFFERENTIAL[1]][0])
    common = float(rest[DIFFERENTIAL[0]][0] + rest[DIFFERENTIAL[1]][0]) / 2
    traces = read_raw(folder / "front_end.raw", ["frequency", "v(in)"] + DIFFERENTIAL)
    frequency = np.real(traces["frequency"])
    response = (traces[DIFFERENTIAL[0]] - traces[DIFFERENTIAL[1]]) / traces["v(in)"]
    gain = float(np.real(response[0]))
    band = (frequency >= FIT_BAND[0]) & (frequency <= FIT_BAND[1])
    tau_front, tau_front2 = two_poles(frequency[band], response[band] / gain)
    return {"gain": gain, "tau_front": tau_front, "tau_front2": tau_front2,
            "base": base, "common": common}


# ------------------------------------------------------------------------------
# Comparator block runs on the core
# ------------------------------------------------------------------------------

def core_deck(title, source, front, code_corners, control, vdd):
    """The core with its bias and TDC load, fed differentially about the rest
    common mode through the front end's two poles."""
    tau_front, tau_front2 = front["tau_front"], front["tau_front2"]
    return "\n".join([
        title,
        env_text("SIGNOFF_HEADER"),
        env_text("SIGNOFF_NETLIST"),
        f"Vsupply vdd 0 {vdd}",
        "Iref vdd iref 50u",
        "Xbias iref sleep itp vg vbn vbnc vbd vbdc vdd 0 mastic_bias",
        "Vsleep sleep 0 0",
        f"Vsource raw 0 {source}",
        "Rpole1 raw pole1 1k",
        f"Cpole1 pole1 0 {tau_front / 1e3:.6e}",
        "Ebuffer pole1b 0 pole1 0 1",
        "Rpole2 pole1b diff 1k",
        f"Cpole2 diff 0 {tau_front2 / 1e3:.6e}",
        f"Vcm cm 0 {front['common']:.6f}",
        "Ep inp cm diff 0 0.5",
        "En inn cm diff 0 -0.5",
        "Xcore inp inn out code6 code5 code4 code3 code2 code1 code0 sleep vbn vbd vbdc vdd 0 mastic_core",
        "Xtdc out 0 0 vdd vdd tdc_in sky130_fd_sc_hd__clkbuf_4",
        "Cwire out 0 50f",
        *[f"Vcode{bit} code{bit} 0 {deck.pwl(corners)}" for bit, corners in code_corners],
        ".control",
        *control,
        ".endc",
        ".end",
        "",
    ])


def code_steps(codes, times, vdd):
    """PWL corners of each code pin that holds codes[k] from times[k]."""
    result = []
    for bit in range(7):
        corners = []
        for index, (code, start) in enumerate(zip(codes, times)):
            level = vdd * ((code >> bit) & 1)
            if index:
                corners.append((start, corners[-1][1]))
                corners.append((start + 0.1e-9, level))
            else:
                corners.append((0.0, level))
        result.append((bit, corners))
    return result


def ramps(folder, name, front, codes, windows, rate, step, vdd):
    """Input at which out rises on a ramp across each code's window, and the
    input span of the first ramp's 10 to 90 % output edge."""
    corners, times, expected = [(0.0, windows[0][0])], [], []
    begin = 0.0
    for low, high in windows:
        length = (high - low) / rate
        corners += [(begin + 1e-12, low), (begin + RAMP_LEAD, low),
                    (begin + RAMP_LEAD + length, high), (begin + length + 2 * RAMP_LEAD, high)]
        times.append(begin)
        expected.append((begin + RAMP_LEAD, begin + RAMP_LEAD + length))
        begin += length + 2 * RAMP_LEAD
    control = ["save v(out) v(diff)", f"tran 0.1n {begin:.6e} 0 {step:.6e}",
               f"write {name}.raw v(out) v(diff)"]
    text = core_deck("MASTIC core switching points", deck.pwl(corners), front,
                     code_steps(codes, times, vdd), control, vdd)
    deck.run(folder, name, text)
    traces = read_raw(folder / f"{name}.raw", ["time", "v(out)", "v(diff)"])
    time, out, diff = np.abs(traces["time"]), traces["v(out)"], traces["v(diff)"]
    points = []
    for start, stop in expected:
        found = crossings(time, out, vdd / 2, "rise", start=start, stop=stop)
        if found.size != 1:
            raise MeasureError(f"{name}: ramp from {start:g} s gave {found.size} rising edges")
        points.append(float(np.interp(found[0], time, diff)))
    start, stop = expected[0]
    low = crossings(time, out, 0.1 * vdd, "rise", start=start, stop=stop)
    high = crossings(time, out, 0.9 * vdd, "rise", start=start, stop=stop)
    if low.size != 1 or high.size != 1:
        raise MeasureError(f"{name}: first ramp has no single 10 to 90 % output edge")
    width = float(np.interp(high[0], time, diff) - np.interp(low[0], time, diff))
    if width <= 0:
        raise MeasureError(f"{name}: first ramp's output edge has no width")
    return points, width


def switching_points(folder, front, codes, vdd):
    """DC switching point at each code, and the gain at the trip seen by the
    coarse ramp from its 10 to 90 % output edge. That gain is a figure of the
    ramp rate and time step, not a DC gain, and only needs to be large."""
    windows = [((code - 34) * 1.2e-3 - RAMP_SPAN, (code - 34) * 1.2e-3 + RAMP_SPAN)
               for code in codes]
    coarse, width = ramps(folder, "ramp_coarse", front, codes, windows, COARSE_RATE,
                          COARSE_STEP, vdd)
    windows = [(point - FINE_WINDOW[0], point + FINE_WINDOW[1]) for point in coarse]
    fine, _ = ramps(folder, "ramp_fine", front, codes, windows, FINE_RATE, FINE_STEP, vdd)
    return fine, 0.8 * vdd / width


def within_rails(trace, vdd, name):
    """A model output beyond its rails is a failed run, never a result."""
    if np.max(trace) > vdd + RAIL_MARGIN or np.min(trace) < -RAIL_MARGIN:
        raise MeasureError(f"{name} leaves the rails ({np.min(trace):.3g} to "
                           f"{np.max(trace):.3g} V)")


def delays_at(time, out, vdd, starts):
    result = []
    for start in starts:
        found = crossings(time, out, vdd / 2, "rise", start=start, stop=start + 15e-9)
        result.append(float(found[0]) - start - 0.25e-9 if found.size else np.nan)
    return np.array(result)


def block_pulses(folder, front, code, base, heights, vdd):
    """Delays of the core from the 50 % point of each shaped pulse."""
    source = deck.pwl(standard_pulses(PULSE_STARTS, heights, base))
    control = ["save v(out)", f"tran 5p {PULSE_STOP:.6e} 0 10p", "write pulses.raw v(out)"]
    text = core_deck("MASTIC core pulses", source, front,
                     [(bit, [(0.0, vdd * ((code >> bit) & 1))]) for bit in range(7)],
                     control, vdd)
    deck.run(folder, "pulses", text)
    traces = read_raw(folder / "pulses.raw", ["time", "v(out)"])
    delays = delays_at(np.abs(traces["time"]), traces["v(out)"], vdd, PULSE_STARTS)
    if not np.all(np.isfinite(delays)):
        raise MeasureError(f"the core missed a block pulse: delays {delays}")
    return delays


def fires(time, out, vdd):
    return crossings(time, out, vdd / 2, "rise", start=THRESHOLD_PULSE,
                     stop=THRESHOLD_STOP).size > 0


def block_threshold(folder, front, code, switching, base, vdd):
    """Smallest shaped pulse above the rest level that fires the core, as a
    share of the rest level's distance to the switching point."""
    distance = switching - base
    if distance <= 0:
        raise MeasureError("the rest level lies above the switching point")
    codes = [(bit, [(0.0, vdd * ((code >> bit) & 1))]) for bit in range(7)]

    def trial(share):
        source = deck.pwl(standard_pulses([THRESHOLD_PULSE], [share * distance], base))
        control = ["save v(out)", f"tran 5p {THRESHOLD_STOP:.6e} 0 10p",
                   "write threshold.raw v(out)"]
        deck.run(folder, "threshold", core_deck("MASTIC core threshold", source, front,
                                                codes, control, vdd))
        traces = read_raw(folder / "threshold.raw", ["time", "v(out)"])
        return fires(np.abs(traces["time"]), traces["v(out)"], vdd)

    low, high = THRESHOLD_SPAN
    if trial(low) or not trial(high):
        raise MeasureError(f"core threshold lies outside {low} to {high} times the distance")
    for _ in range(BISECTIONS):
        middle = (low + high) / 2
        if trial(middle):
            high = middle
        else:
            low = middle
    return (low + high) / 2


# ------------------------------------------------------------------------------
# Comparator fit
# ------------------------------------------------------------------------------

def comparator_sets(ranges, first_poles, second_poles, splits, gain_at_trip, vdd):
    """Parameter sets whose small-signal gain at the trip equals the core's."""
    sets = []
    for linear_range, tau_first, tau_second, split in itertools.product(
            ranges, first_poles, second_poles, splits):
        later = 2 * gain_at_trip * linear_range / vdd
        stage_gain = float(np.sqrt(later * split))
        sets.append({"linear_range": linear_range, "tau_first": tau_first,
                     "tau_second": tau_second, "stage_gain": stage_gain,
                     "edge_gain": later / stage_gain})
    return sets


def fit_card(front, switching):
    return {"gain": 1.0, "tau_front": front["tau_front"], "tau_front2": front["tau_front2"],
            "zero_code": 0, "offset": switching, "delay": FIT_DELAY}


def model_delays(folder, name, front, switching, base, heights, sets, vdd):
    """Delays of many model comparators on the block pulses, a batch a run."""
    delays = []
    for first in range(0, len(sets), BATCH):
        batch = sets[first:first + BATCH]
        delays += model_batch(folder, f"{name}_{first // BATCH}", front, switching, base,
                              heights, batch, vdd)
    return delays


def model_batch(folder, name, front, switching, base, heights, sets, vdd):
    source = deck.pwl(standard_pulses(PULSE_STARTS, heights, base))
    fixed = fit_card(front, switching)
    lines = ["MASTIC model comparator fit", INTERPOLATED, f"Vsupply vdd 0 {vdd}",
             f"Vin in 0 {source}", *code_sources(0, vdd)]
    outs = []
    for index, parameters in enumerate(sets):
        lines.append(model_card(f"candidate{index}", {**fixed, **parameters}))
        lines.append(f"N{index} in out{index} iref{index} code6 code5 code4 code3 code2 "
                     f"code1 code0 vdd 0 candidate{index}")
        outs.append(f"v(out{index})")
    saved = " ".join(outs)
    lines += [".control", f"save {saved}", f"tran 5p {PULSE_STOP:.6e} 0 5p",
              f"write {name}.raw {saved}", ".endc", ".end", ""]
    deck.run(folder, name, "\n".join(lines), osdi=[OSDI])
    traces = read_raw(folder / f"{name}.raw", ["time"] + outs)
    time = np.abs(traces["time"])
    for out in outs:
        within_rails(traces[out], vdd, f"{name} {out}")
    return [delays_at(time, traces[out], vdd, PULSE_STARTS) for out in outs]


def model_thresholds(folder, front, switching, base, sets, vdd):
    """Firing threshold of many model comparators, bisected side by side,
    each on its own input."""
    distance = switching - base
    fixed = fit_card(front, switching)
    low = np.full(len(sets), THRESHOLD_SPAN[0])
    high = np.full(len(sets), THRESHOLD_SPAN[1])
    for step in range(BISECTIONS + 1):
        trial = high if step == 0 else (low + high) / 2
        lines = ["MASTIC model threshold fit", INTERPOLATED, f"Vsupply vdd 0 {vdd}",
                 *code_sources(0, vdd)]
        outs = []
        for index, parameters in enumerate(sets):
            corners = standard_pulses([THRESHOLD_PULSE], [trial[index] * distance], base)
            lines += [f"Vin{index} in{index} 0 {deck.pwl(corners)}",
                      model_card(f"candidate{index}", {**fixed, **parameters}),
                      f"N{index} in{index} out{index} iref{index} code6 code5 code4 code3 "
                      f"code2 code1 code0 vdd 0 candidate{index}"]
            outs.append(f"v(out{index})")
        saved = " ".join(outs)
        lines += [".control", f"save {saved}", f"tran 5p {THRESHOLD_STOP:.6e} 0 5p",
                  f"write fit_threshold.raw {saved}", ".endc", ".end", ""]
        deck.run(folder, "fit_threshold", "\n".join(lines), osdi=[OSDI])
        traces = read_raw(folder / "fit_threshold.raw", ["time"] + outs)
        time = np.abs(traces["time"])
        for index, out in enumerate(outs):
            within_rails(traces[out], vdd, f"fit_threshold {out}")
            fired = fires(time, traces[out], vdd)
            if step == 0:
                if not fired:
                    low[index] = high[index] = np.inf
            elif fired:
                high[index] = trial[index]
            else:
                low[index] = trial[index]
    return (low + high) / 2


def walk_mismatch(candidate, target):
    """Largest walk error of a candidate on the block pulses, walk referred
    to the reference pulse."""
    if not np.all(np.isfinite(candidate)):
        return np.inf
    return float(np.max(np.abs((candidate - candidate[REFERENCE])
                               - (target - target[REFERENCE]))))


def choose(folder, name, front, switching, base, heights, target, threshold, sets, vdd):
    """Among the sets whose walk on the block pulses is within tolerance of
    the best, the one whose firing threshold lies nearest the core's."""
    delays = model_delays(folder, name, front, switching, base, heights, sets, vdd)
    scores = np.array([walk_mismatch(candidate, target) for candidate in delays])
    best = float(np.min(scores))
    if not np.isfinite(best):
        raise MeasureError("no model comparator fired on every block pulse")
    order = [index for index in np.argsort(scores) if scores[index] <= best + WALK_TOLERANCE]
    order = order[:SHORTLIST]
    shares = model_thresholds(folder, front, switching, base, [sets[index] for index in order],
                              vdd)
    errors = np.abs(shares / threshold - 1)
    pick = order[int(np.argmin(errors))]
    return sets[pick], delays[pick], float(scores[pick]), float(np.min(errors))


def fit_comparator(folder, front, switching, base, heights, target, threshold, gain_at_trip,
                   vdd):
    sets = comparator_sets(LINEAR_RANGES, FIRST_POLES, SECOND_POLES, SPLITS, gain_at_trip, vdd)
    coarse, _, _, _ = choose(folder, "fit_coarse", front, switching, base, heights, target,
                             threshold, sets, vdd)

    split = coarse["stage_gain"] ** 2 / (2 * gain_at_trip * coarse["linear_range"] / vdd)
    sets = comparator_sets([coarse["linear_range"] * scale for scale in REFINE],
                           [coarse["tau_first"] * scale for scale in REFINE],
                           [coarse["tau_second"] * scale for scale in REFINE],
                           [split * scale for scale in REFINE_SPLIT], gain_at_trip, vdd)
    chosen, delays, walk_error, threshold_error = choose(
        folder, "fit_fine", front, switching, base, heights, target, threshold, sets, vdd)

    # The fixed delay takes up the mean difference
    parameters = dict(chosen)
    parameters["delay"] = FIT_DELAY + float(np.mean(target - delays))
    if parameters["delay"] <= 0:
        raise MeasureError(f"fitted fixed delay {parameters['delay']:.3e} s is not positive")
    return parameters, walk_error, threshold_error


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def model_frontend(parameters):
    """The model in place of the analog top, under the top's own name."""
    return "\n".join([
        model_card(MODEL_CARD, parameters),
        ".subckt mastic_frontend in out iref tp tp_high sleep code6 code5 code4 code3 code2 code1 code0",
        "+ vdd vss",
        f"Nchannel in out iref code6 code5 code4 code3 code2 code1 code0 vdd vss {MODEL_CARD}",
        ".ends mastic_frontend",
    ])


def walk_errors(model, transistor):
    """Model walk less transistor walk at each amplitude, both referred to
    the reference amplitude."""
    model = np.asarray(model, dtype=float)
    transistor = np.asarray(transistor, dtype=float)
    if model.shape != transistor.shape or model.size <= REFERENCE:
        raise MeasureError("model and transistor delays differ in number")
    if not (np.all(np.isfinite(model)) and np.all(np.isfinite(transistor))):
        raise MeasureError("a delay is missing")
    return (model - model[REFERENCE]) - (transistor - transistor[REFERENCE])


def main():
    folder = run_folder()
    vdd = supply()
    if not OSDI.is_file():
        fail(f"{OSDI} is missing: run make model")
    try:
        # Transistor channel
        transistor = line_walk(folder, vdd, AMPLITUDES, prefix="transistor_")
        code = transistor["code"]
        report("word", transistor["word"])
        report("code", code)
        report("threshold_mv", transistor["threshold"], 1e3)

        # Block parameters
        front = front_end(folder)
        other = code - CODE_SPAN if code >= CODE_SPAN else code + CODE_SPAN
        (switching, other_switching), gain_at_trip = switching_points(
            folder, front, [code, other], vdd)
        step = (switching - other_switching) / (code - other)
        heights = [abs(front["gain"]) * amplitude for amplitude in AMPLITUDES]
        target = block_pulses(folder, front, code, front["base"], heights, vdd)
        threshold = block_threshold(folder, front, code, switching, front["base"], vdd)
        comparator, fit_error, threshold_error = fit_comparator(
            folder, front, switching, front["base"], heights, target, threshold,
            gain_at_trip, vdd)

        parameters = {"gain": front["gain"], "tau_front": front["tau_front"],
                      "tau_front2": front["tau_front2"], "step": step, "zero_code": 34,
                      "offset": switching - (code - 34) * step - front["base"], **comparator}
        report("gain", front["gain"])
        report("tau_front_ps", front["tau_front"], 1e12)
        report("tau_front2_ps", front["tau_front2"], 1e12)
        report("step_mv", step, 1e3)
        report("offset_mv", parameters["offset"], 1e3)
        report("gain_at_trip", gain_at_trip)
        report("linear_range_mv", comparator["linear_range"], 1e3)
        report("tau_first_ps", comparator["tau_first"], 1e12)
        report("tau_second_ps", comparator["tau_second"], 1e12)
        report("stage_gain", comparator["stage_gain"])
        report("edge_gain", comparator["edge_gain"])
        report("fixed_delay_ns", comparator["delay"], 1e9)
        report("fit_error_ps", fit_error, 1e12)
        report("block_threshold", threshold)
        report("threshold_error_pct", threshold_error, 100)

        # Model channel
        model = line_walk(folder, vdd, AMPLITUDES, prefix="model_",
                          frontend=model_frontend(parameters), osdi=[OSDI])
        report("model_word", model["word"])
        report("model_code", model["code"])
        report("model_threshold_mv", model["threshold"], 1e3)

        errors = walk_errors(model["delays"], transistor["delays"])
        for amplitude, ours, theirs in zip(AMPLITUDES, model["delays"], transistor["delays"]):
            label = f"{amplitude * 1e3:.0f}mv"
            report(f"transistor_delay_{label}_ns", theirs, 1e9)
            report(f"model_delay_{label}_ns", ours, 1e9)
            report(f"delay_error_{label}_ns", ours - theirs, 1e9)
        for amplitude in TOT_AMPLITUDES:
            label = f"{amplitude * 1e3:.0f}mv"
            index = AMPLITUDES.index(amplitude)
            report(f"transistor_tot_{label}_ns", transistor["tots"][index], 1e9)
            report(f"model_tot_{label}_ns", model["tots"][index], 1e9)
        for amplitude, error in zip(AMPLITUDES, errors):
            if amplitude != AMPLITUDES[REFERENCE]:
                report(f"walk_error_{amplitude * 1e3:.0f}mv_ns", abs(error), 1e9)
        outer = [abs(error) for index, error in enumerate(errors) if index != REFERENCE]
        report("walk_error_ns", max(outer), 1e9)
    except (MeasureError, RawFileError, RuntimeError) as error:
        fail(str(error))


if __name__ == "__main__":
    main()
