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


def rising_edge(after, count):
    """Midpoint of the count-th rising clock edge after a time."""
    first = math.floor((after - FIRST_EDGE) / CLOCK_PERIOD) + 1
    return FIRST_EDGE + (first + count - 1) * CLOCK_PERIOD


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


def anode_pulse(start, amplitude):
    """PWL corners of one standard pulse at the source, twice the incident amplitude."""
    height = -2.0 * amplitude
    return [(start, 0.0), (start + 0.5e-9, height), (start + 1.0e-9, height),
            (start + 1.5e-9, 0.0)]


def pulse_midpoint(start):
    """50 % point of the leading edge of a standard pulse."""
    return start + 0.25e-9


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

