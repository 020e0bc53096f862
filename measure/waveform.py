"""Reading ngspice wrdata tables and sampling waveforms."""

import math

import numpy as np


class MeasureError(Exception):
    """A bench result that cannot be measured."""


def read_table(path):
    """Read a wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict of column name to numpy array. Every row must have as many
    numbers as the header has names.
    """
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two data rows")
    names = lines[0]
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: {error}") from error
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")
    return {name: data[:, index] for index, name in enumerate(names)}


def _check_monotonic(time):
    if np.any(np.diff(time) < 0):
        raise MeasureError("time is not monotonic")


def sample(time, value, at):
    """Linear interpolation of value at each time in `at`, which must lie inside the record."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    _check_monotonic(time)
    at = np.atleast_1d(np.asarray(at, dtype=float))
    if at.min() < time[0] or at.max() > time[-1]:
        raise MeasureError(f"sample time outside the record {time[0]:.4g} to {time[-1]:.4g} s")
    return np.interp(at, time, value)


def rising_edges(time, value, threshold):
    """Times at which value crosses threshold upwards, linearly interpolated."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    _check_monotonic(time)
    above = value >= threshold
    index = np.nonzero(~above[:-1] & above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)


def falling_edges(time, value, threshold):
    """Times at which value crosses threshold downwards."""
    return rising_edges(time, -np.asarray(value, dtype=float), -threshold)


def settling_time(time, value, start, end, band):
    """Time from `start` after which value stays within `band` of its value at `end`.

    Returns 0 when the value is already inside the band at `start`.
    """
    if not end > start:
        raise MeasureError("settling window is empty")
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    final = sample(time, value, end)[0]
    inside = (time >= start) & (time <= end)
    window_time = np.concatenate(([start], time[inside], [end]))
    window_value = np.concatenate((sample(time, value, start), value[inside], [final]))
    outside = np.nonzero(np.abs(window_value - final) > band)[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last + 1 >= window_time.size:
        raise MeasureError("value is outside the band at the end of the window")
    t0, t1 = window_time[last], window_time[last + 1]
    v0, v1 = window_value[last], window_value[last + 1]
    edge = final + math.copysign(band, v0 - final)
    crossing = t0 + (edge - v0) * (t1 - t0) / (v1 - v0) if v1 != v0 else t1
    return crossing - start


def emit(name, value):
    """Print a figure as signoff reads it."""
    if not math.isfinite(value):
        raise MeasureError(f"{name} is not finite")
    print(f"{name} = {value:.6g}")
