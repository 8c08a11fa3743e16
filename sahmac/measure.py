"""Edge times, pulse widths and errors from ngspice waveforms."""

import math

import numpy as np
from scipy import stats


class MeasureError(RuntimeError):
    """A waveform did not give the figure asked for."""


def read_wrdata(path, names):
    """Read an ngspice wrdata file (one time column before each vector) into arrays by name."""
    try:
        with open(path) as handle:
            lines = [line for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if not lines:
        raise MeasureError(f"{path} is empty")

    rows = []
    for number, line in enumerate(lines, 1):
        try:
            row = [float(field) for field in line.split()]
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: not a number row") from error
        if len(row) != 2 * len(names):
            raise MeasureError(f"{path}:{number}: {len(row)} columns, expected {2 * len(names)}")
        rows.append(row)

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: holds a value that is not finite")
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time runs backwards")

    waves = {"time": time}
    for index, name in enumerate(names):
        waves[name] = data[:, 2 * index + 1]
    return waves


def crossings(time, value, level, direction):
    """Interpolated times at which value crosses level, rising (+1) or falling (-1)."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.size < 2:
        raise MeasureError("waveform is too short or its time and value differ in length")
    if direction not in (1, -1):
        raise ValueError("direction must be +1 or -1")

    above = value >= level
    if direction == 1:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def pulses(time, value, level, after=0.0):
    """Rising and falling times of every complete high pulse that rises after `after`."""
    rises = crossings(time, value, level, 1)
    falls = crossings(time, value, level, -1)
    found = []
    for rise in rises[rises >= after]:
        later = falls[falls > rise]
        if later.size:
            found.append((float(rise), float(later[0])))
    return found


def pulse_width(time, value, level, after=0.0, index=0):
    """Width of the index-th complete high pulse after `after`."""
    found = pulses(time, value, level, after)
    if len(found) <= index:
        raise MeasureError(f"pulse {index} not found after {after:g} s ({len(found)} found)")
    rise, fall = found[index]
    return fall - rise


def ring_calibration(edge_times, start):
    """First counted ring edge after `start`, relative to it, and the mean period."""
    edges = np.sort(np.asarray(edge_times, dtype=float))
    edges = edges[edges > start]
    if edges.size < 3:
        raise MeasureError(f"ring gave {edges.size} edges, at least 3 are needed")
    period = float(np.mean(np.diff(edges)))
    return float(edges[0] - start), period


def bin_centre(first, period, code):
    """Multiplier width at the centre of the bin of code k."""
    if code < 1:
        raise ValueError("codes start at 1")
    if period <= 0:
        raise MeasureError("ring period is not positive")
    return first + (code - 0.5) * period


def relative_error(result, multiplicand, code):
    """Signed error of a product against multiplicand times code, as a fraction."""
    ideal = multiplicand * code
    if ideal <= 0 or not math.isfinite(result):
        raise MeasureError("no ideal product to compare against")
    return (result - ideal) / ideal


def worst(values):
    """Index and value of the entry with the largest magnitude."""
    values = list(values)
    if not values:
        raise MeasureError("nothing to pick a worst from")
    index = max(range(len(values)), key=lambda i: abs(values[i]))
    return index, values[index]


def line_deviation(x, y):
    """Largest distance of y from its least-squares line in x."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.size < 3 or x.size != y.size:
        raise MeasureError("a line needs at least three points")
    fit = stats.linregress(x, y)
    return float(np.max(np.abs(y - (fit.intercept + fit.slope * x))))
