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


def stable_states(x, left, right):
    """Inputs of the right half (the cell's QB) at which the closed loop settles.

    Between sweep points the loop map is linear, and a fixed point is stable where the map
    crosses the diagonal from above. The map is padded with one point above zero below the
    sweep and one below zero above it, since every output lies between the rails, so that a
    state sitting on a rail is still found."""
    x, (left, right) = _check(x, left, right)
    loop = np.interp(left, x, right) - x
    span = x[-1] - x[0]
    x = np.concatenate(([x[0] - span], x, [x[-1] + span]))
    loop = np.concatenate(([span], loop, [-span]))
    states = []
    for i in range(len(x) - 1):
        if loop[i] > 0 and loop[i + 1] <= 0:
            t = loop[i] / (loop[i] - loop[i + 1])
            states.append(float(min(max(x[i] + t * (x[i + 1] - x[i]), x[1]), x[-2])))
    return states


def write_margin(sweeps, supply):
    """Highest bit-line voltage at which a cell holding Q high has only its Q-low state left.

    sweeps holds (bit-line voltage, x, left, right) for each write level, in any order."""
    if not sweeps:
        raise MeasureError("no write sweep")
    flipped = []
    for level, x, left, right in sweeps:
        states = stable_states(x, left, right)
        if not states:
            raise MeasureError(f"no stable state at a bit line of {level:.3f} V")
        if all(state > supply / 2 for state in states):
            flipped.append(level)
    if not flipped:
        raise MeasureError("the cell never flips over the swept bit-line range")
    held = [level for level, *_ in sweeps if level not in flipped]
    if not held:
        raise MeasureError("the cell is flipped at every swept level, so the margin is off the range")
    best = max(flipped)
    if any(level < best for level in held):
        raise MeasureError("the cell flips and holds again as the bit line falls")
    return best
