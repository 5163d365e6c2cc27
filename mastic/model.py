# ------------------------------------------------------------------------------
# model.py   behavioural model fitted and walked against transistors
# ------------------------------------------------------------------------------

import itertools
import os
from pathlib import Path

import numpy as np

from mastic import deck
from mastic.channel import RELEASE, fail, report, run_folder, supply
from mastic.measure import MeasureError, crossings
from mastic.rawfile import RawFileError, read_raw
from mastic.walk import line_walk

OSDI = deck.ROOT / "build" / "model" / "mastic_channel.osdi"
AMPLITUDES = [40e-3, 100e-3, 200e-3]
REFERENCE = 1
DIFFERENTIAL = ["v(xchannel.gp)", "v(xchannel.gn)"]

# Front-end fit band and pole grid
FIT_BAND = (1e6, 3e9)
POLE_GRID = np.geomspace(5e-12, 2e-9, 90)

# Comparator block runs
RAMP_SPAN = 25e-3
RAMP_TIME = 250e-9
RAMP_LEAD = 20e-9
CODE_SPAN = 16
PULSE_STARTS = [5e-9, 25e-9, 45e-9]
PULSE_STOP = 65e-9

# Comparator fit grid, coarse and then about the best point
LINEAR_RANGES = np.geomspace(20e-3, 2.0, 9)
FIRST_POLES = np.geomspace(100e-12, 2e-9, 9)
SECOND_POLES = [5e-12, 20e-12, 60e-12]
REFINE = np.geomspace(0.7, 1.4, 5)
FIT_DELAY = 0.3e-9

MODEL_CARD = "mastic_channel_model"


def env_text(name):
    return Path(os.environ[name]).read_text()


def code_sources(code, vdd, prefix="code"):
    return [f"V{prefix}{bit} {prefix}{bit} 0 {vdd * ((code >> bit) & 1)}" for bit in range(7)]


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
        "Xbias iref vg vbn vbnc vbd vbdc vdd 0 mastic_bias",
        f"Vsource raw 0 {source}",
        "Rpole1 raw pole1 1k",
        f"Cpole1 pole1 0 {tau_front / 1e3:.6e}",
        "Ebuffer pole1b 0 pole1 0 1",
        "Rpole2 pole1b diff 1k",
        f"Cpole2 diff 0 {tau_front2 / 1e3:.6e}",
        f"Vcm cm 0 {front['common']:.6f}",
        "Ep inp cm diff 0 0.5",
        "En inn cm diff 0 -0.5",
        "Xcore inp inn out code6 code5 code4 code3 code2 code1 code0 vbn vbd vbdc vdd 0 mastic_core",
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


def switching_points(folder, front, codes, vdd):
    """DC switching point at each code from slow ramps, and the gain at the
    trip of the first, taken from its 10 to 90 % output edge."""
    period = RAMP_TIME + 2 * RAMP_LEAD
    corners, times, expected = [], [], []
    for index, code in enumerate(codes):
        begin = index * period
        centre = (code - 34) * 1.2e-3
        low, high = centre - RAMP_SPAN, centre + RAMP_SPAN
        corners += [(begin + 1e-12, low), (begin + RAMP_LEAD, low),
                    (begin + RAMP_LEAD + RAMP_TIME, high), (begin + period, high)]
        times.append(begin)
        expected.append((begin + RAMP_LEAD, begin + RAMP_LEAD + RAMP_TIME))
    corners[0] = (0.0, corners[0][1])
    stop = len(codes) * period
    control = ["save v(out) v(diff)", f"tran 0.1n {stop:.6e} 0 0.2n",
               "write ramp.raw v(out) v(diff)"]
    text = core_deck("MASTIC core switching points", deck.pwl(corners), front,
                     code_steps(codes, times, vdd), control, vdd)
    deck.run(folder, "ramp", text)
    traces = read_raw(folder / "ramp.raw", ["time", "v(out)", "v(diff)"])
    time, out, diff = np.abs(traces["time"]), traces["v(out)"], traces["v(diff)"]
    points = []
    for start, stop in expected:
        found = crossings(time, out, vdd / 2, "rise", start=start, stop=stop)
        if found.size != 1:
            raise MeasureError(f"ramp from {start:g} s gave {found.size} rising edges")
        points.append(float(np.interp(found[0], time, diff)))
    start, stop = expected[0]
    low = crossings(time, out, 0.1 * vdd, "rise", start=start, stop=stop)
    high = crossings(time, out, 0.9 * vdd, "rise", start=start, stop=stop)
    if low.size != 1 or high.size != 1:
        raise MeasureError("first ramp has no single 10 to 90 % output edge")
    width = float(np.interp(high[0], time, diff) - np.interp(low[0], time, diff))
    if width <= 0:
        raise MeasureError("first ramp's output edge has no width")
    return points, 0.8 * vdd / width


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


# ------------------------------------------------------------------------------
# Comparator fit
# ------------------------------------------------------------------------------

def comparator_sets(ranges, first_poles, second_poles, gain_at_trip, vdd):
    """Parameter sets whose small-signal gain at the trip equals the core's."""
    sets = []
    for linear_range, tau_first, tau_second in itertools.product(ranges, first_poles,
                                                                 second_poles):
        later = float(np.sqrt(2 * gain_at_trip * linear_range / vdd))
        sets.append({"linear_range": linear_range, "tau_first": tau_first,
                     "tau_second": tau_second, "stage_gain": later, "edge_gain": later})
    return sets


def model_delays(folder, name, front, switching, base, heights, sets, vdd):
    """Delays of many model comparators on the block pulses, in one run."""
    source = deck.pwl(standard_pulses(PULSE_STARTS, heights, base))
    fixed = {"gain": 1.0, "tau_front": front["tau_front"], "tau_front2": front["tau_front2"],
             "zero_code": 0, "offset": switching, "delay": FIT_DELAY}
    lines = ["MASTIC model comparator fit", f"Vsupply vdd 0 {vdd}", f"Vin in 0 {source}",
             *code_sources(0, vdd)]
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
    return [delays_at(time, traces[out], vdd, PULSE_STARTS) for out in outs]


def walk_mismatch(candidate, target):
    """Largest walk error of a candidate on the block pulses, walk referred
    to the reference pulse."""
    if not np.all(np.isfinite(candidate)):
        return np.inf
    return float(np.max(np.abs((candidate - candidate[REFERENCE])
                               - (target - target[REFERENCE]))))


def fit_comparator(folder, front, switching, base, heights, target, gain_at_trip, vdd):
    sets = comparator_sets(LINEAR_RANGES, FIRST_POLES, SECOND_POLES, gain_at_trip, vdd)
    delays = model_delays(folder, "fit_coarse", front, switching, base, heights, sets, vdd)
    scores = [walk_mismatch(candidate, target) for candidate in delays]
    best = sets[int(np.argmin(scores))]

    sets = comparator_sets(best["linear_range"] * REFINE, best["tau_first"] * REFINE,
                           best["tau_second"] * REFINE, gain_at_trip, vdd)
    delays = model_delays(folder, "fit_fine", front, switching, base, heights, sets, vdd)
    scores = [walk_mismatch(candidate, target) for candidate in delays]
    index = int(np.argmin(scores))
    if not np.isfinite(scores[index]):
        raise MeasureError("no model comparator fired on every block pulse")

    # The fixed delay takes up the mean difference
    parameters = dict(sets[index])
    parameters["delay"] = FIT_DELAY + float(np.mean(target - delays[index]))
    if parameters["delay"] <= 0:
        raise MeasureError(f"fitted fixed delay {parameters['delay']:.3e} s is not positive")
    return parameters, scores[index]


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def model_frontend(parameters):
    """The model in place of the analog top, under the top's own name."""
    return "\n".join([
        model_card(MODEL_CARD, parameters),
        ".subckt mastic_frontend in out iref code6 code5 code4 code3 code2 code1 code0 vdd vss",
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
        comparator, fit_error = fit_comparator(folder, front, switching, front["base"],
                                               heights, target, gain_at_trip, vdd)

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
        for amplitude, error in zip(AMPLITUDES, errors):
            if amplitude != AMPLITUDES[REFERENCE]:
                report(f"walk_error_{amplitude * 1e3:.0f}mv_ns", abs(error), 1e9)
        outer = [abs(error) for index, error in enumerate(errors) if index != REFERENCE]
        report("walk_error_ns", max(outer), 1e9)
    except (MeasureError, RawFileError, RuntimeError) as error:
        fail(str(error))


if __name__ == "__main__":
    main()
