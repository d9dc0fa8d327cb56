"""Static noise margins from the transfer curves of the cell's two halves."""

import numpy as np

from reveille.waveform import MeasureError

ROOT2 = np.sqrt(2.0)


def _check(x, *curves):
    x = np.asarray(x, dtype=float)
    if x.ndim != 1 or x.size < 8:
        raise MeasureError("a transfer curve needs at least 8 points")
    if np.any(np.diff(x) <= 0):
        raise MeasureError("the swept input must rise strictly")
    out = []
    for curve in curves:
        curve = np.asarray(curve, dtype=float)
        if curve.shape != x.shape:
            raise MeasureError("a transfer curve and its input differ in length")
        if not np.all(np.isfinite(curve)):
            raise MeasureError("a transfer curve holds a value that is not finite")
        out.append(curve)
    if not np.all(np.isfinite(x)):
        raise MeasureError("the swept input holds a value that is not finite")
    return x, out


def lobe_squares(x, left, right, points=4001):
    """Sides of the largest squares in the two lobes of the butterfly.

    The left half gives the curve (x, left(x)) and the right half, mirrored, (right(y), y).
    In axes turned by 45 degrees both are single valued, and a lobe's largest square has
    its diagonal along the turned vertical, so its side is the widest gap over root 2."""
    x, (left, right) = _check(x, left, right)
    u1, v1 = (x - left) / ROOT2, (x + left) / ROOT2
    u2, v2 = (right - x) / ROOT2, (right + x) / ROOT2
    order1, order2 = np.argsort(u1), np.argsort(u2)
    low = max(u1.min(), u2.min())
    high = min(u1.max(), u2.max())
    if not high > low:
        raise MeasureError("the two transfer curves do not overlap")
    u = np.linspace(low, high, points)
    gap = np.interp(u, u1[order1], v1[order1]) - np.interp(u, u2[order2], v2[order2])
    return max(gap.max(), 0.0) / ROOT2, max((-gap).max(), 0.0) / ROOT2


def static_noise_margin(x, left, right):
    """The smaller lobe's square: the cell's margin against either flip."""
    return min(lobe_squares(x, left, right))


def flip_level(time, bit_line, first, second, start, stop):
    """Bit-line voltage at the first crossing of the cell's two storage nodes from start to stop.

    The storage nodes may be given in either order. The cell must hold one state at the start
    of the window and the other at its end, while the bit line falls."""
    arrays = [np.asarray(values, dtype=float) for values in (time, bit_line, first, second)]
    time, bit_line, first, second = arrays
    if time.ndim != 1 or any(values.shape != time.shape for values in arrays):
        raise MeasureError("time, bit line and storage nodes differ in length")
    if not all(np.all(np.isfinite(values)) for values in arrays):
        raise MeasureError("a write ramp holds a value that is not finite")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time runs backwards in the write ramp")
    if time.size == 0 or time[0] > start or time[-1] < stop:
        raise MeasureError(f"the run does not cover the write ramp from {start * 1e9:.1f} to {stop * 1e9:.1f} ns")
    pick = (time >= start) & (time <= stop)
    if np.count_nonzero(pick) < 2:
        raise MeasureError("the write ramp holds fewer than 2 points")
    bit_line, split = bit_line[pick], first[pick] - second[pick]
    if not bit_line[-1] < bit_line[0]:
        raise MeasureError("the bit line does not fall over the write ramp")
    if split[0] == 0 or np.sign(split[-1]) != -np.sign(split[0]):
        raise MeasureError("the storage nodes do not change places over the write ramp, so the cell never flips")

    i = int(np.nonzero(np.sign(split) != np.sign(split[0]))[0][0])
    fraction = split[i - 1] / (split[i - 1] - split[i])
    return float(bit_line[i - 1] + fraction * (bit_line[i] - bit_line[i - 1]))


def write_margin(time, first, second, ramps):
    """The lesser flip level over the ramps, each a (bit line, start, stop) whose fall flips the cell."""
    if not ramps:
        raise MeasureError("no write ramp")
    return min(flip_level(time, bit_line, first, second, start, stop) for bit_line, start, stop in ramps)
