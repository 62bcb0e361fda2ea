"""Waveform helpers shared by the Coeta post scripts."""

import sys

import numpy as np


class MeasureError(Exception):
    """A figure that cannot be computed from the data given."""


def load_table(path, names, min_rows=2):
    """Read an ngspice wrdata file of len(names) vectors as (scale, value) pairs with one shared scale."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    except ValueError as error:
        raise MeasureError(f"{path} is not numeric wrdata: {error}") from None
    if data.shape[1] != 2 * len(names) or data.shape[0] < min_rows:
        raise MeasureError(f"{path} has {data.shape[1]} columns and {data.shape[0]} rows, "
                           f"expected {2 * len(names)} columns for {', '.join(names)}")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} holds a value that is not finite")
    for index in range(1, len(names)):
        if not np.array_equal(data[:, 0], data[:, 2 * index]):
            raise MeasureError(f"{path} has scale columns that differ")
    return data


def split_sweeps(data):
    """Blocks of rows, a new one wherever the scale steps back (one sweep a block)."""
    starts = np.concatenate(([0], np.nonzero(np.diff(data[:, 0]) < 0)[0] + 1, [len(data)]))
    return [data[a:b] for a, b in zip(starts[:-1], starts[1:])]


def read_wrdata(path, names):
    """The scale and a dict of named vectors from one transient's wrdata file."""
    data = load_table(path, names)
    scale = data[:, 0]
    if np.any(np.diff(scale) < 0):
        raise MeasureError(f"{path} has a scale that runs backwards")
    return scale, {name: data[:, 2 * index + 1] for index, name in enumerate(names)}


def crossings(time, value, level, rising=True):
    """Interpolated times at which value crosses level in one direction."""
    above = value > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def window(time, value, start, stop):
    """Samples of value with start <= time <= stop; fails on an empty window."""
    keep = (time >= start) & (time <= stop)
    if np.count_nonzero(keep) < 2:
        raise MeasureError(f"no data between {start:.6g} s and {stop:.6g} s")
    return time[keep], value[keep]


def time_average(time, value, start, stop):
    """Mean of value over [start, stop], weighted by time (trapezoids)."""
    t, v = window(time, value, start, stop)
    return float(np.sum((v[1:] + v[:-1]) * np.diff(t)) / 2 / (t[-1] - t[0]))


def peak_to_peak(time, value, start, stop):
    """Largest minus smallest value over [start, stop]."""
    _, v = window(time, value, start, stop)
    return float(v.max() - v.min())


def settle_time(time, value, final, band, start):
    """Time after start at which value last enters final +- band; fails if it never settles."""
    t, v = window(time, value, start, time[-1])
    outside = np.nonzero(np.abs(v - final) > band)[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last == len(t) - 1:
        raise MeasureError(f"the signal is still outside {final:.6g} +- {band:.3g} at the end")
    return float(t[last + 1] - start)


def report(figures):
    """Print figures as 'name = value' lines."""
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def run(main):
    """Run a post script's main, turning a MeasureError into a message and exit code 1."""
    try:
        main(sys.argv[1:])
    except MeasureError as error:
        print(f"measure error: {error}", file=sys.stderr)
        sys.exit(1)
