import math

import numpy as np

# points this close to an edge count as on it, because a simulator's
# swept or stepped scale carries rounding from accumulated steps
EDGE_TOLERANCE = 1e-6


def series(scale, *values):
    """Check a scale and its vectors and return them as arrays."""
    scale = np.asarray(scale, dtype=float)
    if scale.ndim != 1 or len(scale) < 2:
        raise ValueError("need a one-dimensional scale of at least 2 points")
    if not np.all(np.isfinite(scale)):
        raise ValueError("scale holds a value that is not finite")
    if np.any(np.diff(scale) < 0):
        raise ValueError("scale is not in rising order")

    arrays = [scale]
    for value in values:
        value = np.asarray(value)
        if np.iscomplexobj(value):
            raise ValueError("vector is complex, expected a real one")
        if value.shape != scale.shape:
            raise ValueError(f"vector of shape {value.shape} does not match scale of shape {scale.shape}")
        if not np.all(np.isfinite(value)):
            raise ValueError("vector holds a value that is not finite")
        arrays.append(value)
    return arrays


def band_mask(frequency, f_lo, f_hi):
    """Points from f_lo to f_hi, edges included; the data must hold a point at each edge."""
    frequency = np.asarray(frequency, dtype=float)
    if not f_lo < f_hi:
        raise ValueError(f"empty band {f_lo:g} to {f_hi:g} Hz")
    margin = EDGE_TOLERANCE * max(abs(f_lo), abs(f_hi))
    if len(frequency) == 0 or frequency.min() > f_lo + margin or frequency.max() < f_hi - margin:
        raise ValueError(f"data does not cover {f_lo:g} to {f_hi:g} Hz")

    # a figure taken between the points nearest the edges misses the edges themselves
    for name, edge in (("lower", f_lo), ("upper", f_hi)):
        if not np.any(np.abs(frequency - edge) <= margin):
            raise ValueError(f"data has no point at the {name} band edge, {edge:g} Hz")

    mask = (frequency >= f_lo - margin) & (frequency <= f_hi + margin)
    if np.count_nonzero(mask) < 2:
        raise ValueError(f"fewer than 2 points from {f_lo:g} to {f_hi:g} Hz")
    return mask


def covers(time, start, stop):
    """Raise unless the time axis spans start to stop."""
    tolerance = EDGE_TOLERANCE * (stop - start)
    if time[0] > start + tolerance or time[-1] < stop - tolerance:
        raise ValueError(f"data from {time[0]:g} to {time[-1]:g} s does not cover {start:g} to {stop:g} s")


def resample(time, value, start, stop, points, endpoint=True):
    """Linear interpolation onto a uniform grid from start to stop.

    The grid is at least as fine as the data's median step inside the span,
    so uneven simulator steps carry no weight in a mean or a fit.
    """
    covers(time, start, stop)
    inside = (time >= start) & (time <= stop)
    steps = np.diff(time[inside])
    steps = steps[steps > 0]
    if len(steps):
        points = max(points, math.ceil((stop - start) / np.median(steps)) + 1)
    points = min(points, 2_000_000)
    grid = np.linspace(start, stop, points, endpoint=endpoint)
    return grid, np.interp(grid, time, value)
