# ------------------------------------------------------------------------------
# calibration_pulsed.py   calibration under anode pulses and noise
# ------------------------------------------------------------------------------

from concurrent.futures import ThreadPoolExecutor

import numpy as np

from mastic import deck
from mastic.channel import (
    CLOCK_PERIOD, RELEASE, SAMPLE_EDGES, anode_pulse, calibration_result, fail, ready, report,
    run_folder, sampling_edges, supply,
)
from mastic.measure import MeasureError, average
from mastic.rawfile import RawFileError, read_raw

# A 200 mV pulse's output is high from about 1.6 to 4.5 ns after the pulse
# starts at tt, so the pulse starts 3 ns before the edge that it covers.
AMPLITUDE = 200e-3
LEAD = 3e-9
COVER = 0.3e-9

# Anode noise, sized for about 0.5 mV rms at the comparator input at tt. It
# is applied only from 6 ns before to 1 ns after each sampling edge, because a
# decision rests on the last few nanoseconds of input, and noise over the
# whole run made the run about five times as slow. The grid is offset from the clock so
# that no breakpoint meets a clock edge.
NOISE_SEED = 20261223
NOISE_RMS = 0.17e-3
NOISE_STEP = 0.25e-9
NOISE_OFFSET = 0.0371e-9
NOISE_BEFORE = 6e-9
NOISE_AFTER = 1e-9
NOISE_SETTLE = 2.5e-9

SATURATED = 127
RELEASED = RELEASE + 0.5e-9
DIFFERENTIAL = ["v(xchannel.gp)", "v(xchannel.gn)"]
TRACES = ["time", "v(out)", "v(done)", "v(sat)"] + DIFFERENTIAL + [
    f"v(code{bit})" for bit in range(7)]


def targets(release=RELEASED):
    """One sampling edge a trial, rotating over the three samples."""
    return [edges[trial % len(SAMPLE_EDGES)]
            for trial, edges in enumerate(sampling_edges(release))]


def pulse_train(starts, amplitude=AMPLITUDE):
    corners = [(0.0, 0.0)]
    for start in starts:
        corners += anode_pulse(start, amplitude)
    return corners


def noise(edges, rms=NOISE_RMS, seed=NOISE_SEED):
    """Seeded white noise at the source around each edge, twice the incident noise."""
    generator = np.random.default_rng(seed)
    corners = [(0.0, 0.0)]
    for edge in sorted(edges):
        times = np.arange(edge - NOISE_BEFORE, edge + NOISE_AFTER, NOISE_STEP) + NOISE_OFFSET
        values = 2.0 * rms * generator.standard_normal(times.size)
        corners += [(times[0] - NOISE_STEP, 0.0)] + list(zip(times, values))
        corners.append((times[-1] + NOISE_STEP, 0.0))
    return corners


def noise_rms(time, difference, edges):
    """Rms of the comparator input about its mean, pooled over the noise windows."""
    variances = []
    for edge in edges:
        span = (edge - NOISE_BEFORE + NOISE_SETTLE, edge + NOISE_AFTER)
        mean = average(time, difference, *span)
        variances.append(average(time, (difference - mean) ** 2, *span))
    if not variances:
        raise MeasureError("no noise windows")
    return float(np.sqrt(np.mean(variances)))


def covered(time, out, vdd, edge):
    span = (time >= edge - COVER) & (time <= edge + COVER)
    return bool(np.any(span)) and bool(np.all(out[span] > vdd / 2))


def code_of(result):
    return SATURATED if result["sat"] else result["code"]


def simulate(folder, name, corners, vdd):
    stop = ready() + 10e-9
    text = deck.channel_deck(0, RELEASE, corners, deck.transient(stop, f"{name}.raw"))
    deck.run(folder, name, text)
    traces = read_raw(folder / f"{name}.raw", TRACES)
    time = np.abs(traces["time"])
    result = calibration_result(time, traces, vdd, RELEASED, ready())
    if result is None:
        raise MeasureError(f"{name}: done did not rise by {ready() * 1e6:.3f} us")
    return time, traces, result


def main():
    folder = run_folder()
    vdd = supply()
    edges = targets()
    every_edge = [edge for trial in sampling_edges(RELEASED) for edge in trial]
    cases = {
        "quiet": [(0.0, 0.0)],
        "on_edges": pulse_train([edge - LEAD for edge in edges]),
        "off_edges": pulse_train([edge - LEAD + CLOCK_PERIOD / 2 for edge in edges]),
        "noise": noise(every_edge),
    }
    try:
        with ThreadPoolExecutor(max_workers=2) as pool:
            jobs = {name: pool.submit(simulate, folder, name, corners, vdd)
                    for name, corners in cases.items()}
            runs = {name: job.result() for name, job in jobs.items()}

        time, traces, _ = runs["on_edges"]
        hits = sum(covered(time, traces["v(out)"], vdd, edge) for edge in edges)
        if hits != len(edges):
            raise MeasureError(f"out was high over {hits} of {len(edges)} sampling edges")

        time, traces, _ = runs["noise"]
        difference = traces[DIFFERENTIAL[0]] - traces[DIFFERENTIAL[1]]
        comparator_noise = noise_rms(time, difference, every_edge)
    except (MeasureError, RawFileError, RuntimeError) as error:
        fail(str(error))

    codes = {name: code_of(result) for name, (_, _, result) in runs.items()}
    for name, (_, _, result) in runs.items():
        report(f"code_{name}", result["code"])
        report(f"sat_{name}", int(result["sat"]))
        if result["sat"]:
            print(f"note: the {name} calibration ended with sat, counted as code {SATURATED}")
    report("covered_edges", hits)
    report("noise_mv", comparator_noise, 1e3)
    report("cycles", max(result["cycles"] for _, _, result in runs.values()))
    report("code_error_steps", max(abs(codes["on_edges"] - codes["off_edges"]),
                                   abs(codes["noise"] - codes["quiet"])))


if __name__ == "__main__":
    main()
