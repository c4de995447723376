# ==============================================================================
# waveform.py  waveform reading and measurement primitives
# ==============================================================================
import re
from pathlib import Path

import numpy as np

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "": 1.0, "m": 1e-3,
          "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*$", re.I)


class MeasureError(Exception):
    """A waveform or schedule that cannot give the figure asked for."""


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def spice_number(text):
    match = NUMBER.match(text.strip())
    if not match:
        raise MeasureError(f"not a SPICE number: {text!r}")
    return float(match[1]) * SUFFIX[(match[2] or "").lower()]


def deck_params(*paths):
    """Numeric .param values of decks, later files overriding earlier ones; expressions are passed over."""
    found = {}
    for path in paths:
        for line in Path(path).read_text().splitlines():
            if not line.lower().startswith(".param"):
                continue
            for name, value in re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)", line[6:]):
                if not value.startswith("{"):
                    found[name.lower()] = spice_number(value)
    return found


def read_wrdata(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    lines = Path(path).read_text().splitlines()
    if len(lines) < 3:
        raise MeasureError(f"{path}: too few lines")
    names = lines[0].split()
    try:
        rows = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable row ({error})") from None
    if rows.ndim != 2 or rows.shape[1] != len(names):
        raise MeasureError(f"{path}: rows do not match the {len(names)} named columns")
    if not np.all(np.isfinite(rows)):
        raise MeasureError(f"{path}: a value is not finite")
    return {name.lower(): rows[:, index] for index, name in enumerate(names)}


# ------------------------------------------------------------------------------
# Primitives
# ------------------------------------------------------------------------------

def window(time, start, stop):
    if stop <= start:
        raise MeasureError(f"empty window {start} to {stop}")
    if time[0] > start or time[-1] < stop:
        raise MeasureError(f"window {start} to {stop} lies outside the run ({time[0]} to {time[-1]})")
    return (time >= start) & (time <= stop)


def mean(time, value, start, stop):
    """Time average over [start, stop] on a non-uniform time axis."""
    grid = np.union1d(time[window(time, start, stop)], [start, stop])
    return float(np.trapezoid(np.interp(grid, time, value), grid) / (stop - start))


def crossings(time, value, level=0.0, edge="both"):
    """Interpolated times where value crosses level, with the edge's sign (+1 rising, -1 falling)."""
    above = value - level
    index = np.nonzero((above[:-1] < 0) != (above[1:] < 0))[0]
    found = []
    for i in index:
        sign = 1 if above[i + 1] > above[i] else -1
        if edge == "rise" and sign < 0 or edge == "fall" and sign > 0:
            continue
        fraction = above[i] / (above[i] - above[i + 1])
        found.append((time[i] + fraction * (time[i + 1] - time[i]), sign))
    return found


def first_rise(time, value, level, after=0.0):
    for moment, _ in crossings(time, value, level, "rise"):
        if moment >= after:
            return moment
    return None


def input_at_crossing(time, vin, vout, start, stop):
    """Input at the output's zero crossings inside a window: the mean, and how many there were."""
    inside = window(time, start, stop)
    points = crossings(time[inside], vout[inside])
    if not points:
        raise MeasureError(f"the output does not cross zero between {start} and {stop}")
    return float(np.mean([np.interp(moment, time, vin) for moment, _ in points])), len(points)


def residual_offset(time, vin, vout, up, down):
    """Input-referred offset from a rising and a falling ramp, whose lags cancel in the mean.

    The residual is the input at which the output is zero, so its sign is that of the input
    needed to null the output, the negative of the output offset referred to the input."""
    rising, _ = input_at_crossing(time, vin, vout, *up)
    falling, _ = input_at_crossing(time, vin, vout, *down)
    return -(rising + falling) / 2


def tone(time, value, start, stop):
    """Frequency from the rising zero crossings of a signal about its mean, and its peak-to-peak."""
    inside = window(time, start, stop)
    centred = value[inside] - np.mean(value[inside])
    rises = [moment for moment, _ in crossings(time[inside], centred, 0.0, "rise")]
    swing = float(np.ptp(value[inside]))
    if len(rises) < 3:
        return 0.0, swing
    return (len(rises) - 1) / (rises[-1] - rises[0]), swing


def code(levels, high):
    """Binary code from logic levels, most significant first."""
    value = 0
    for level in levels:
        if not 0.0 - 0.1 * high <= level <= 1.1 * high:
            raise MeasureError(f"logic level {level} V outside 0 to {high} V")
        if 0.2 * high < level < 0.8 * high:
            raise MeasureError(f"logic level {level} V is undecided with a {high} V supply")
        value = 2 * value + (level > high / 2)
    return value
