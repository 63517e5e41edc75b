"""Waveform files written by ngspice `wrdata` with wr_vecnames and wr_singlescale set."""

import numpy as np


class WaveError(RuntimeError):
    pass


def load(path):
    """Return {vector name: array}, with the scale under 'time'."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = np.loadtxt(handle, ndmin=2)
    except (OSError, ValueError) as error:
        raise WaveError(f"{path}: {error}") from error
    if not header or header[0] != "time":
        raise WaveError(f"{path}: no vector names in the first line")
    if rows.size == 0:
        raise WaveError(f"{path}: no data")
    if rows.shape[1] != len(header):
        raise WaveError(f"{path}: {rows.shape[1]} columns for {len(header)} names")
    if not np.all(np.diff(rows[:, 0]) >= 0):
        raise WaveError(f"{path}: time is not monotonic")
    return {name.lower(): rows[:, i] for i, name in enumerate(header)}


def vector(waves, name):
    key = name.lower()
    if key not in waves:
        raise WaveError(f"vector {name} is missing")
    return waves[key]


def value_at(time, values, at):
    if at < time[0] or at > time[-1]:
        raise WaveError(f"time {at:.4g} s is outside the run ({time[0]:.4g} to {time[-1]:.4g} s)")
    return float(np.interp(at, time, values))


def crossing(time, values, level, start, stop, direction):
    """First time in [start, stop] where values cross level; direction is 'rise' or 'fall'.

    Returns None when there is no such crossing.
    """
    if direction not in ("rise", "fall"):
        raise ValueError(f"direction {direction!r}")
    inside = np.nonzero((time >= start) & (time <= stop))[0]
    if inside.size < 2:
        raise WaveError(f"fewer than two points between {start:.4g} and {stop:.4g} s")
    first, last = inside[0], inside[-1]
    segment = values[first:last + 1] - level
    if direction == "rise":
        hits = np.nonzero((segment[:-1] < 0) & (segment[1:] >= 0))[0]
    else:
        hits = np.nonzero((segment[:-1] > 0) & (segment[1:] <= 0))[0]
    if hits.size == 0:
        return None
    i = first + hits[0]
    t0, t1 = time[i], time[i + 1]
    v0, v1 = values[i] - level, values[i + 1] - level
    return float(t0 + (t1 - t0) * v0 / (v0 - v1))


def average(time, values, start, stop):
    """Time average over [start, stop], by the trapezoid rule on the simulator's own points."""
    if stop <= start:
        raise ValueError("empty window")
    grid = np.union1d(time[(time > start) & (time < stop)], [start, stop])
    sampled = np.interp(grid, time, values)
    if start < time[0] or stop > time[-1]:
        raise WaveError(f"window {start:.4g} to {stop:.4g} s is outside the run")
    return float(np.trapezoid(sampled, grid) / (stop - start))


def integral(time, values, start, stop):
    return average(time, values, start, stop) * (stop - start)
