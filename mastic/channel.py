# ------------------------------------------------------------------------------
# channel.py   shared pieces of the channel benches
# ------------------------------------------------------------------------------

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from mastic.measure import MeasureError, crossings, spice_number

HARNESS = Path(__file__).resolve().parent.parent / "benches" / "channel.inc"
CLOCK_PERIOD = 40e-9
CYCLE_LIMIT = 64

# rst_n rises 10 ns after the clock edge at 100 ns, halfway to the falling
# edge, so that its release never races a rising edge.
RELEASE = 110e-9
FIRST_EDGE = 20.5e-9
CODE_BITS = [f"v(code{bit})" for bit in range(6, -1, -1)]


def harness_parameter(name, text=None):
    """A numeric .param of the channel harness, which the plain decks share."""
    if text is None:
        text = HARNESS.read_text()
    found = re.findall(rf"^\.param\s+{name}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise MeasureError(f"the channel harness holds {len(found)} values of {name}")
    return spice_number(found[0])


DONE_CYCLES = harness_parameter("done_cycles")
SETTLE_GAP = harness_parameter("settle_gap")


# Search schedule of the calibration logic, in rising edges after the release:
# trial t sets its code at edge 3 + 6t and samples the comparator at the three
# edges from 5 + 6t on.
FIRST_TRIAL_EDGE = 3
TRIAL_CYCLES = 6
SAMPLE_EDGES = (2, 3, 4)
TRIALS = 8


def rising_edge(after, count):
    """Midpoint of the count-th rising clock edge after a time."""
    first = math.floor((after - FIRST_EDGE) / CLOCK_PERIOD) + 1
    return FIRST_EDGE + (first + count - 1) * CLOCK_PERIOD


def sampling_edges(after):
    """Midpoints of the sampling edges of every trial after a release
    midpoint, one list a trial."""
    return [[rising_edge(after, FIRST_TRIAL_EDGE + TRIAL_CYCLES * trial + sample)
             for sample in SAMPLE_EDGES] for trial in range(TRIALS)]


def ready(release=RELEASE):
    """Deadline of done after a release, as in the harness."""
    return release + DONE_CYCLES * CLOCK_PERIOD


def first_pulse(release=RELEASE):
    """Earliest pulse of a calibrating bench, as in the harness."""
    return ready(release) + SETTLE_GAP


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SystemExit("SIGNOFF_DIR is not set: run this through signoff")
    return Path(folder)


def supply():
    value = os.environ.get("SIGNOFF_VDD")
    if not value:
        raise SystemExit("SIGNOFF_VDD is not set: run this through signoff")
    return float(value)


def report(name, value, unit_scale=1.0):
    print(f"{name} = {value * unit_scale:.6g}")


def fail(message):
    print(f"error: {message}", file=sys.stderr)
    raise SystemExit(1)


# ------------------------------------------------------------------------------
# Anode pulses
# ------------------------------------------------------------------------------

# The standard pulse has 0.5 ns edges and a 0.5 ns top. The wide and narrow
# pulses scale all three by 10 %, and the MCP-shaped pulse rises in 0.3 ns and
# decays with a 1.5 ns tail, sampled every 0.2 ns and cut at ten tails.
EDGE = 0.5e-9
WIDTHS = {"standard": 1.0, "wide": 1.1, "narrow": 0.9}
MCP_RISE = 0.3e-9
MCP_TAIL = 1.5e-9
MCP_SAMPLE = 0.2e-9
MCP_LENGTH = 10 * MCP_TAIL
SHAPES = [*WIDTHS, "mcp"]


def pulse_corners(shape, start, amplitude):
    """PWL corners of one pulse at the source, twice the incident amplitude."""
    height = -2.0 * amplitude
    if shape in WIDTHS:
        edge = EDGE * WIDTHS[shape]
        return [(start, 0.0), (start + edge, height), (start + 2 * edge, height),
                (start + 3 * edge, 0.0)]
    if shape == "mcp":
        peak = start + MCP_RISE
        tail = np.arange(1, round(MCP_LENGTH / MCP_SAMPLE) + 1) * MCP_SAMPLE
        return ([(start, 0.0), (peak, height)]
                + [(peak + step, height * float(np.exp(-step / MCP_TAIL))) for step in tail]
                + [(peak + MCP_LENGTH + MCP_SAMPLE, 0.0)])
    raise ValueError(f"unknown pulse shape {shape!r}")


def leading_midpoint(shape, start):
    """50 % point of a pulse's leading edge, from which its delay is taken."""
    if shape in WIDTHS:
        return start + EDGE * WIDTHS[shape] / 2
    if shape == "mcp":
        return start + MCP_RISE / 2
    raise ValueError(f"unknown pulse shape {shape!r}")


def anode_pulse(start, amplitude):
    """PWL corners of one standard pulse."""
    return pulse_corners("standard", start, amplitude)


def pulse_midpoint(start):
    """50 % point of the leading edge of a standard pulse."""
    return leading_midpoint("standard", start)


def pulse_delay(time, out, vdd, start, stop):
    """Delay of out's one rising edge between start and stop from the
    standard pulse that starts at start."""
    rising, _ = edges(time, out, vdd, start, stop)
    if rising.size != 1:
        raise MeasureError(f"pulse at {start * 1e6:.4f} us gave {rising.size} rising edges")
    return float(rising[0] - pulse_midpoint(start))


# ------------------------------------------------------------------------------
# Code pins and read-back
# ------------------------------------------------------------------------------

def code_sources(code, vdd):
    """DC sources that hold the code pins at one code."""
    return [f"Vcode{bit} code{bit} 0 {vdd * ((code >> bit) & 1)}" for bit in range(7)]


def code_value(traces, index, vdd):
    return sum((1 << (6 - position)) * (traces[name][index] > vdd / 2)
               for position, name in enumerate(CODE_BITS))


def calibration_result(time, traces, vdd, release, deadline):
    """Time and cycle count of done, and the code and sat after it."""
    rises = crossings(time, traces["v(done)"], vdd / 2, "rise", start=release)
    if rises.size == 0 or rises[0] > deadline:
        return None
    done_time = float(rises[0])
    after = int(np.searchsorted(time, done_time + 5e-9))
    after = min(after, time.size - 1)
    return {
        "done_time": done_time,
        "cycles": (done_time - release) / CLOCK_PERIOD,
        "code": code_value(traces, after, vdd),
        "sat": bool(traces["v(sat)"][after] > vdd / 2),
    }


def edges(time, out, vdd, start, stop):
    rising = crossings(time, out, vdd / 2, "rise", start=start, stop=stop)
    falling = crossings(time, out, vdd / 2, "fall", start=start, stop=stop)
    return rising, falling

