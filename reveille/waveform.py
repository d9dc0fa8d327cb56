"""Reading ngspice wrdata tables and finding edges in them."""

import math

import numpy as np


class MeasureError(Exception):
    pass


def load(path, required=(), ordered=True):
    """A wrdata table written with wr_vecnames and wr_singlescale, as name -> array.

    A nested DC sweep repeats its first column, so such a table is read with ordered=False."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read waveform {path}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise MeasureError(f"{path}: not a text table") from None
    if len(header) < 2:
        raise MeasureError(f"{path}: no header of vector names")
    try:
        table = np.array(rows, dtype=float)
    except ValueError:
        raise MeasureError(f"{path}: a row is not all numbers") from None
    if table.ndim != 2 or table.shape[0] < 2 or table.shape[1] != len(header):
        raise MeasureError(f"{path}: {len(header)} names but rows of another width")
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: a value is not finite")
    if ordered and np.any(np.diff(table[:, 0]) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    names = [name.lower() for name in header]
    signals = {name: table[:, i] for i, name in enumerate(names)}
    missing = [name for name in required if name.lower() not in signals]
    if missing:
        raise MeasureError(f"{path}: no vector {', '.join(missing)}")
    return signals


def crossings(time, value, level, rising):
    """Times at which value crosses level in one direction, linearly interpolated."""
    above = value > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def first_crossing(time, value, level, rising, start, stop):
    found = crossings(time, value, level, rising)
    found = found[(found >= start) & (found < stop)]
    return float(found[0]) if found.size else math.nan


def value_at(time, value, when):
    if when < time[0] or when > time[-1]:
        raise MeasureError(f"no sample at {when:.4g} s, the run covers {time[0]:.4g} to {time[-1]:.4g} s")
    return float(np.interp(when, time, value))
