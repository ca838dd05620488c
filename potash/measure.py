# ----------------------------------------------------------------------------
# measure.py   Waveform measurements for the Potash-Front benches
# ----------------------------------------------------------------------------

import math

import numpy as np


class MeasureError(ValueError):
    pass


# ============================================================================
# Reading ngspice output
# ============================================================================

def read_wrdata(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale set.

    The first column is time and each following one is a vector, in the order
    given to wrdata. A missing file, a short row or a non-number fails.
    """
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from None

    # wrdata may head the file with the vector names
    if lines and not _is_number(lines[0][0]):
        lines = lines[1:]
    if len(lines) < 2:
        raise MeasureError(f"{path}: fewer than two rows")

    width = len(names) + 1
    rows = []
    for number, fields in enumerate(lines, 1):
        if len(fields) != width:
            raise MeasureError(f"{path}: row {number} has {len(fields)} fields, expected {width}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}: row {number} is not numeric") from None

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: holds nan or inf")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise MeasureError(f"{path}: time does not increase")
    columns = {"time": data[:, 0]}
    for index, name in enumerate(names, 1):
        columns[name] = data[:, index]
    return columns


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


# ============================================================================
# Resampling and smoothing
# ============================================================================

def resample(time, value, step):
    """Linear resampling onto a uniform grid from the first sample."""
    grid = np.arange(time[0], time[-1] + step / 2, step)
    grid = grid[grid <= time[-1]]
    return grid, np.interp(grid, time, value)


def moving_mean(time, value, window):
    """Mean over a sliding window, stamped at the window's centre.

    Only whole windows inside the record count, so half a window is lost at
    each end.
    """
    step = time[1] - time[0]
    count = int(round(window / step))
    if count < 1 or abs(count * step - window) > 1e-6 * window:
        raise MeasureError("window is not a whole number of samples")
    if count >= len(value):
        raise MeasureError("record shorter than the window")
    cumulative = np.concatenate(([0.0], np.cumsum(value)))
    means = (cumulative[count:] - cumulative[:-count]) / count
    centres = (time[count - 1:] + time[:len(time) - count + 1]) / 2
    return centres, means


# ============================================================================
# Final values and settling
# ============================================================================

def mean_between(time, value, start, stop):
    chosen = (time >= start) & (time < stop)
    if not np.any(chosen):
        raise MeasureError(f"no samples between {start} and {stop}")
    return float(np.mean(value[chosen]))


def final_value(time, value, span, relative=None, absolute=None):
    """Mean over the last span, or None while the record still drifts.

    The value counts only if it agrees with the mean over the span before
    within the relative or the absolute tolerance given.
    """
    end = time[-1]
    if end - 2 * span < time[0]:
        raise MeasureError("record shorter than two spans")
    last = mean_between(time, value, end - span, end + 1e-18)
    before = mean_between(time, value, end - 2 * span, end - span)
    difference = abs(last - before)
    if relative is not None and difference > relative * abs(last):
        return None
    if absolute is not None and difference > absolute:
        return None
    return last


def settle_time(time, value, final, band):
    """Last time the value is outside final +- band, or time[0] if never.

    Returns None when the value is still outside the band at the end.
    """
    outside = np.abs(value - final) > band
    if outside[-1]:
        return None
    if not np.any(outside):
        return float(time[0])
    last = np.nonzero(outside)[0][-1]
    return float(time[last + 1])


def crossing(time, value, level, rising=True, after=None):
    """Time of the first crossing of level in one direction, interpolated."""
    above = value > level
    edges = np.nonzero(above[1:] & ~above[:-1])[0] if rising else \
        np.nonzero(~above[1:] & above[:-1])[0]
    for index in edges:
        t0, t1 = time[index], time[index + 1]
        v0, v1 = value[index], value[index + 1]
        moment = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
        if after is None or moment >= after:
            return float(moment)
    return None


# ============================================================================
# Tones and worst cases
# ============================================================================

def tone_amplitude(time, value, frequency, periods):
    """Peak amplitude of one frequency over the last whole periods."""
    span = periods / frequency
    if time[-1] - span < time[0]:
        raise MeasureError("record shorter than the periods asked for")
    chosen = time >= time[-1] - span
    t = time[chosen]
    v = value[chosen]
    # trapezoidal single-bin DFT over exactly the span
    phase = 2 * math.pi * frequency * t
    real = np.trapezoid(v * np.cos(phase), t)
    imag = np.trapezoid(v * np.sin(phase), t)
    duration = t[-1] - t[0]
    if duration < 0.99 * span:
        raise MeasureError("too few samples in the last periods")
    return 2 * math.hypot(real, imag) / duration


def worst(values, higher_is_worse):
    """The worst of several figures; any missing one makes the result missing."""
    values = list(values)
    if not values:
        raise MeasureError("no values to choose from")
    if any(value is None or not math.isfinite(value) for value in values):
        return None
    return max(values) if higher_is_worse else min(values)
