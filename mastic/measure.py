# ------------------------------------------------------------------------------
# measure.py   crossings, return loss, residual and loop gain
# ------------------------------------------------------------------------------

import re

import numpy as np


class MeasureError(Exception):
    pass


def spice_number(text):
    """A SPICE value such as 50n, 0.5p or 2meg as a float. As in SPICE, m is
    milli and meg is mega, in either case, and letters after the scale are
    ignored."""
    scales = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
              "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?[a-z]*",
                         text, re.IGNORECASE)
    if match is None:
        raise MeasureError(f"unreadable value {text!r}")
    return float(match.group(1)) * scales.get((match.group(2) or "").lower(), 1.0)


# ------------------------------------------------------------------------------
# Crossings
# ------------------------------------------------------------------------------

def crossings(time, signal, level, edge="rise", start=None, stop=None):
    """Linearly interpolated times at which signal crosses level.

    edge is "rise", "fall" or "both". A sample exactly on the level counts
    once, on the side it leaves towards.
    """
    if edge not in ("rise", "fall", "both"):
        raise ValueError(f"edge must be rise, fall or both, not {edge!r}")
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.shape != signal.shape or time.ndim != 1:
        raise MeasureError("time and signal must be one-dimensional and equally long")
    if time.size < 2:
        raise MeasureError("fewer than two samples")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time is not monotonic")

    above = signal >= level
    index = np.nonzero(above[1:] != above[:-1])[0]
    rising = above[index + 1]
    if edge == "rise":
        index = index[rising]
    elif edge == "fall":
        index = index[~rising]

    t0, t1 = time[index], time[index + 1]
    y0, y1 = signal[index], signal[index + 1]
    span = np.where(y1 != y0, y1 - y0, 1.0)
    result = t0 + (level - y0) * (t1 - t0) / span
    if start is not None:
        result = result[result >= start]
    if stop is not None:
        result = result[result <= stop]
    return result


def first_crossing(time, signal, level, edge="rise", start=None, stop=None):
    found = crossings(time, signal, level, edge, start, stop)
    if found.size == 0:
        raise MeasureError(f"no {edge} crossing of {level:g} between {start} and {stop}")
    return float(found[0])


def window(time, signal, start, stop):
    time = np.asarray(time, dtype=float)
    mask = (time >= start) & (time <= stop)
    if not np.any(mask):
        raise MeasureError(f"no samples between {start:g} and {stop:g}")
    return time[mask], np.asarray(signal, dtype=float)[mask]


def average(time, signal, start, stop):
    """Time average of signal over [start, stop] by the trapezoid rule."""
    part_time, part_signal = window(time, signal, start, stop)
    if part_time.size < 2 or part_time[-1] <= part_time[0]:
        raise MeasureError(f"window {start:g} to {stop:g} holds under two samples")
    return float(np.trapezoid(part_signal, part_time) / (part_time[-1] - part_time[0]))


# ------------------------------------------------------------------------------
# Return loss
# ------------------------------------------------------------------------------

def return_loss_curve(frequency, voltage, current, impedance=50.0, low=None, high=None):
    """Return loss in dB of the port with the given phasors, at each frequency
    of the band. current flows into the port. Returns (frequency, loss_db)."""
    frequency = np.real(np.asarray(frequency))
    voltage = np.asarray(voltage, dtype=complex)
    current = np.asarray(current, dtype=complex)
    mask = np.ones(frequency.shape, dtype=bool)
    if low is not None:
        mask &= frequency >= low * (1 - 1e-9)
    if high is not None:
        mask &= frequency <= high * (1 + 1e-9)
    if not np.any(mask):
        raise MeasureError("no frequency points in the band")
    if np.any(current[mask] == 0):
        raise MeasureError("zero port current, no impedance")

    port = voltage[mask] / current[mask]
    reflection = np.abs((port - impedance) / (port + impedance))
    if np.any(reflection == 0):
        reflection = np.maximum(reflection, 1e-12)
    return frequency[mask], -20.0 * np.log10(reflection)


def return_loss_db(frequency, voltage, current, impedance=50.0, low=None, high=None):
    """Worst (smallest) return loss in dB of the port with the given phasors.

    current flows into the port. Returns (worst_db, frequency_of_worst).
    """
    band, loss = return_loss_curve(frequency, voltage, current, impedance, low, high)
    worst = int(np.argmin(loss))
    return float(loss[worst]), float(band[worst])


# ------------------------------------------------------------------------------
# Time walk
# ------------------------------------------------------------------------------

def walk(delays):
    """Spread of the delays of one amplitude sweep, latest less earliest."""
    delays = np.asarray(delays, dtype=float)
    if delays.size < 2 or not np.all(np.isfinite(delays)):
        raise MeasureError("walk needs two or more finite delays")
    return float(np.max(delays) - np.min(delays))


# ------------------------------------------------------------------------------
# Calibration residual
# ------------------------------------------------------------------------------

def switching_point(peaks, fired):
    """Switching point from a staircase of pulses.

    peaks are the pulse heights at the comparator (baseline removed), fired
    tells whether each pulse made an edge. Returns (midpoint, gap), the
    midpoint between the largest quiet peak and the smallest firing peak
    that lies above it, and their distance.
    """
    peaks = np.asarray(peaks, dtype=float)
    fired = np.asarray(fired, dtype=bool)
    if peaks.size == 0 or peaks.shape != fired.shape:
        raise MeasureError("staircase is empty or peaks and results differ in length")
    if not np.any(fired):
        raise MeasureError("no pulse of the staircase fired")
    if np.all(fired):
        raise MeasureError("every pulse of the staircase fired")

    quiet_top = float(np.max(peaks[~fired]))
    above = peaks[fired & (peaks > quiet_top)]
    if above.size == 0:
        raise MeasureError("no firing pulse lies above the largest quiet one")
    fire_bottom = float(np.min(above))
    return 0.5 * (quiet_top + fire_bottom), fire_bottom - quiet_top


def offset_untrimmed(code_zero, step, zero_code=34):
    """Channel offset before trim, -(c0 - 34) x s."""
    return -(code_zero - zero_code) * step


# ------------------------------------------------------------------------------
# Loop gain
# ------------------------------------------------------------------------------

def loop_gain(return_voltage, forward_voltage, forward_current, injected=1.0):
    """Loop gain T by Middlebrook's double injection at one break point.

    The loop is broken between its return side (node x, which the loop
    drives) and its forward side (node y, the amplifier input). The voltage
    run has a series source between them, and gives v_x and v_y. The current
    run injects `injected` into x with the series source at zero, and gives
    the current i_y that flows on into y. T is positive for negative
    feedback at low frequency.
    """
    v_x = np.asarray(return_voltage, dtype=complex)
    v_y = np.asarray(forward_voltage, dtype=complex)
    i_y = np.asarray(forward_current, dtype=complex)
    if not v_x.shape == v_y.shape == i_y.shape or v_x.ndim != 1 or v_x.size == 0:
        raise MeasureError("injection traces must be one-dimensional and equally long")
    if np.any(v_y == 0) or np.any(i_y == 0):
        raise MeasureError("zero forward voltage or current, the break point is open")

    voltage_ratio = -v_x / v_y
    current_ratio = (injected - i_y) / i_y
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def phase_margin(frequency, gain):
    """Worst phase margin of a loop gain over its unity crossings.

    Returns (margin_deg, crossover_hz). A loop whose gain stays under unity
    at every frequency cannot reach -1, and is returned as (180, None).
    """
    frequency = np.real(np.asarray(frequency))
    gain = np.asarray(gain, dtype=complex)
    if frequency.shape != gain.shape or frequency.size < 2:
        raise MeasureError("frequency and loop gain must be equally long, two points or more")
    if np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequency is not increasing")
    if gain.real[0] <= 0:
        raise MeasureError("loop gain at the lowest frequency is not negative feedback")

    magnitude = np.abs(gain)
    phase = np.degrees(np.unwrap(np.angle(gain)))
    falls = np.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]
    rises = np.nonzero((magnitude[:-1] < 1) & (magnitude[1:] >= 1))[0]
    crossings_at = np.concatenate([falls, rises])
    if crossings_at.size == 0:
        if magnitude[0] >= 1:
            raise MeasureError("loop gain never falls to unity in the frequency range")
        return 180.0, None

    worst = None
    for index in crossings_at:
        decibels = 20 * np.log10(magnitude[index:index + 2])
        share = decibels[0] / (decibels[0] - decibels[1])
        logs = np.log10(frequency[index:index + 2])
        crossover = 10 ** (logs[0] + share * (logs[1] - logs[0]))
        angle = phase[index] + share * (phase[index + 1] - phase[index])
        margin = 180.0 + angle
        if worst is None or margin < worst[0]:
            worst = (float(margin), float(crossover))
    return worst


# ------------------------------------------------------------------------------
# Time over threshold
# ------------------------------------------------------------------------------

def pulse_edges(time, signal, level, start, stop):
    """Rising and falling crossing of the one pulse inside [start, stop].

    The signal must sit below level at start, rise once and fall once before
    stop. Any other pattern, a pulse still high at stop among them, raises.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if stop <= start:
        raise MeasureError(f"empty window {start:g} to {stop:g}")
    rising = crossings(time, signal, level, "rise", start=start, stop=stop)
    falling = crossings(time, signal, level, "fall", start=start, stop=stop)
    if rising.size != 1 or falling.size != 1:
        raise MeasureError(f"{rising.size} rising and {falling.size} falling edges between "
                           f"{start:g} and {stop:g}")
    if falling[0] <= rising[0]:
        raise MeasureError(f"falling edge at {falling[0]:g} precedes the rising edge at "
                           f"{rising[0]:g}")
    return float(rising[0]), float(falling[0])


def time_over_threshold(time, signal, level, start, stop):
    """Width of the one pulse inside [start, stop] at level."""
    rise, fall = pulse_edges(time, signal, level, start, stop)
    return fall - rise
