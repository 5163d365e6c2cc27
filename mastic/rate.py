# ------------------------------------------------------------------------------
# rate.py   delay shift of a 40 mV pulse under pulse trains
# ------------------------------------------------------------------------------

import json
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from mastic import deck
from mastic.channel import (
    CLOCK_PERIOD, RELEASE, anode_pulse, calibration_result, fail, first_pulse, pulse_delay,
    ready, report, run_folder, supply,
)
from mastic.measure import MeasureError, average
from mastic.rawfile import RawFileError, read_raw

WORD = 10
RATES = [1e6, 5e6, 20e6]
TRAIN_AMPLITUDE = 200e-3
TRAIN_LENGTH = 2e-6
PROBE_AMPLITUDE = 40e-3
SLOPE_AMPLITUDE = 36e-3

# Reference pulses, the train and the probes, all from first_pulse(). Every
# 40 mV pulse starts a whole number of clock periods after the isolated one,
# so that the clock's feedthrough is the same for all of them.
START = first_pulse()
SLOPE_START = START + 3 * CLOCK_PERIOD
TRAIN_START = START + 6 * CLOCK_PERIOD
DURING = [0.5e-6, 1.5e-6]
AFTER = [0.1e-6, 0.5e-6, 1.0e-6]
EDGE_WINDOW = 30e-9
BASELINE_WINDOW = 10e-9

# Anode coupling: 10 nF behind 50 ohm at each side gives 1 us, and a pulse of
# incident amplitude A and area A x 1 ns steps in by A x 1 ns / 1 us.
COUPLING_TIME = 1e-6
PULSE_AREA = 1e-9


# ------------------------------------------------------------------------------
# Pulse plan
# ------------------------------------------------------------------------------

def train_starts(rate, start=TRAIN_START, length=TRAIN_LENGTH):
    count = int(round(rate * length))
    if count < 1:
        raise MeasureError(f"a {rate:g} Hz train of {length:g} s holds no pulse")
    return start + np.arange(count) / rate


def probe_time(target, train, grid_origin=START, period=CLOCK_PERIOD, clearance=10e-9):
    """Probe start on the clock grid within one period of target.

    The probe must end its edge window before the next train pulse, so it
    keeps clearance from it, and of the grid points that do, the one latest
    after its preceding train pulse is taken.
    """
    train = np.asarray(train, dtype=float)
    base = grid_origin + round((target - grid_origin) / period) * period
    choices = []
    for step in (-1, 0, 1):
        candidate = base + step * period
        before = train[train <= candidate]
        after = train[train > candidate]
        if after.size and after[0] - candidate < clearance:
            continue
        since = candidate - before[-1] if before.size else np.inf
        choices.append((since, -abs(candidate - target), candidate))
    if not choices or max(choices)[0] < clearance:
        raise MeasureError(f"no probe slot near {target:g} s clears the train by "
                           f"{clearance:g} s")
    return max(choices)[2]


def plan(rate):
    """Pulse starts and amplitudes of one run, and the probes with their phase."""
    train = train_starts(rate)
    end = TRAIN_START + TRAIN_LENGTH
    probes = [("during", probe_time(TRAIN_START + offset, train)) for offset in DURING]
    probes += [("after", probe_time(end + offset, train)) for offset in AFTER]
    pulses = [(START, PROBE_AMPLITUDE), (SLOPE_START, SLOPE_AMPLITUDE)]
    pulses += [(float(start), TRAIN_AMPLITUDE) for start in train]
    pulses += [(start, PROBE_AMPLITUDE) for _, start in probes]
    pulses.sort()
    return pulses, probes


def expected_baseline(pulses, time, coupling_time=COUPLING_TIME, area=PULSE_AREA):
    """Rise of in above its quiet level at time, from every earlier pulse."""
    total = 0.0
    for start, amplitude in pulses:
        end = start + 1.5e-9
        if end <= time:
            total += amplitude * area / coupling_time * np.exp(-(time - end) / coupling_time)
    return total


# ------------------------------------------------------------------------------
# Measurement
# ------------------------------------------------------------------------------

def baseline(time, signal, start):
    return average(time, signal, start - BASELINE_WINDOW - 1e-9, start - 1e-9)


def measure(time, out, line, vdd, pulses, probes):
    """Shift of each probe against the isolated pulse, with the rise of in's
    baseline before it and the coupling estimate of that rise.

    The delay's slope against pulse amplitude, from the isolated 40 and 36 mV
    pulses, is returned beside them for comparison.
    """
    starts = [start for start, _ in pulses]

    def window_end(start):
        later = [other for other in starts if other > start]
        return min(start + EDGE_WINDOW, later[0] - 1e-9) if later else start + EDGE_WINDOW

    isolated = pulse_delay(time, out, vdd, START, window_end(START))
    smaller = pulse_delay(time, out, vdd, SLOPE_START, window_end(SLOPE_START))
    quiet = baseline(time, line, START)
    lift = baseline(time, line, SLOPE_START) - quiet
    slope = (smaller - isolated) / (PROBE_AMPLITUDE - SLOPE_AMPLITUDE + lift)
    if slope <= 0:
        raise MeasureError("the 36 mV pulse did not fire later than the 40 mV pulse")

    rows = []
    reference = expected_baseline(pulses, START)
    for phase, start in probes:
        rise = baseline(time, line, start) - quiet
        if rise <= 0:
            raise MeasureError(f"in did not rise before the probe at {start * 1e6:.4f} us")
        shift = pulse_delay(time, out, vdd, start, window_end(start)) - isolated
        rows.append({
            "phase": phase,
            "time": start - TRAIN_START,
            "baseline": rise,
            "expected_baseline": expected_baseline(pulses, start) - reference,
            "shift": shift,
            "shift_per_volt": shift / rise,
        })
    return {"isolated": isolated, "slope": slope, "probes": rows}


def simulate(folder, rate, vdd):
    name = f"rate_{rate / 1e6:g}mhz"
    pulses, probes = plan(rate)
    corners = [(0.0, 0.0)]
    for start, amplitude in pulses:
        corners += anode_pulse(start, amplitude)
    stop = max(start for start, _ in pulses) + EDGE_WINDOW
    control = deck.transient(stop, f"{name}.raw", deck.LOGIC_SAVED)
    deck.run(folder, name, deck.channel_deck(WORD, RELEASE, corners, control), timeout=3600)
    return evaluate(folder, rate, vdd)


def evaluate(folder, rate, vdd):
    name = f"rate_{rate / 1e6:g}mhz"
    pulses, probes = plan(rate)
    traces = read_raw(folder / f"{name}.raw", ["time", "v(out)", "v(in)", "v(done)", "v(sat)"]
                      + [f"v(code{bit})" for bit in range(7)])
    time = np.abs(traces["time"])
    result = calibration_result(time, traces, vdd, RELEASE + 0.5e-9, ready())
    if result is None or result["sat"]:
        raise MeasureError(f"{name}: calibration did not end cleanly before the pulses")
    figures = measure(time, traces["v(out)"], traces["v(in)"], vdd, pulses, probes)
    figures.update(rate=rate, code=int(result["code"]),
                   train=[float(start - TRAIN_START) for start, amplitude in pulses
                          if amplitude == TRAIN_AMPLITUDE])
    return figures


def main():
    folder = run_folder()
    vdd = supply()
    try:
        with ThreadPoolExecutor(max_workers=2) as pool:
            results = list(pool.map(lambda rate: simulate(folder, rate, vdd), RATES))
    except (MeasureError, RawFileError, RuntimeError) as error:
        fail(str(error))

    # Late is positive: a rising baseline delays a negative pulse.
    for result in results:
        label = f"{result['rate'] / 1e6:g}mhz"
        report(f"code_{label}", result["code"])
        report(f"isolated_{label}_ns", result["isolated"], 1e9)
        report(f"slope_{label}_ps_per_mv", result["slope"], 1e12 * 1e-3)
        for probe in result["probes"]:
            at = f"{label}_{probe['phase']}_{probe['time'] * 1e9:.0f}ns"
            report(f"shift_{at}_ns", probe["shift"], 1e9)
            report(f"shift_per_mv_{at}_ps", probe["shift_per_volt"], 1e12 * 1e-3)
            report(f"baseline_{at}_mv", probe["baseline"], 1e3)
            report(f"expected_baseline_{at}_mv", probe["expected_baseline"], 1e3)
    (folder / "rate.json").write_text(json.dumps(results, indent=1))


if __name__ == "__main__":
    main()
