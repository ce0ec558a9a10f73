import numpy as np

from measure.tone import whole_cycles
from measure.window import covers, resample, series

# grid points per level window, at the least
WINDOW_POINTS = 2001

# grid points per tone period for DET's one-period mean
POINTS_PER_PERIOD = 64


def step_levels(t, v, t_first, hold, count, tail=0.2):
    """Mean of v over the last tail fraction of each level's window."""
    t, v = series(t, v)
    if not hold > 0 or int(count) != count or count < 1 or not 0 < tail <= 1:
        raise ValueError("need hold > 0, a whole count of at least 1 and 0 < tail <= 1")
    covers(t, t_first, t_first + count * hold)

    levels = []
    for i in range(int(count)):
        stop = t_first + (i + 1) * hold
        _, values = resample(t, v, stop - tail * hold, stop, WINDOW_POINTS)
        levels.append(float(values.mean()))
    return np.array(levels)


def mean_level(t, v, start, stop):
    """Mean of v from start to stop on a uniform grid, so uneven steps carry no weight."""
    t, v = series(t, v)
    if not start < stop:
        raise ValueError(f"empty window {start:g} to {stop:g} s")
    _, values = resample(t, v, start, stop, WINDOW_POINTS)
    return float(values.mean())


def is_monotonic(levels):
    return int(np.all(rises(levels) > 0))


def slope_min_mv_db(levels, step_db=1.0):
    if not step_db > 0:
        raise ValueError("step must be positive")
    return float(rises(levels).min() * 1e3 / step_db)


def rises(levels):
    levels = np.asarray(levels, dtype=float)
    if levels.ndim != 1 or len(levels) < 2 or not np.all(np.isfinite(levels)):
        raise ValueError("need at least 2 finite levels")
    return np.diff(levels)


def settle_ns(t, v, t_first, hold, levels):
    """Greatest time, over the steps, for v to enter and stay within 10% of the step's rise."""
    t, v = series(t, v)
    steps = rises(levels)
    levels = np.asarray(levels, dtype=float)
    if not hold > 0:
        raise ValueError("hold must be positive")
    covers(t, t_first + hold, t_first + len(levels) * hold)

    times = []
    for i, rise in enumerate(steps, start=1):
        start = t_first + i * hold
        grid, values = resample(t, v, start, start + hold, WINDOW_POINTS)
        error = np.abs(values - levels[i]) - 0.1 * abs(rise)
        outside = np.flatnonzero(error > 0)
        if len(outside) == 0:
            times.append(0.0)
        elif outside[-1] == len(grid) - 1:
            times.append(hold)
        else:
            # entry between the last point outside and the next one
            j = outside[-1]
            fraction = error[j] / (error[j] - error[j + 1])
            times.append(grid[j] + fraction * (grid[j + 1] - grid[j]) - start)
    return float(max(times) * 1e9)


def edge_midpoint(t, v):
    """Time of the first crossing, rising, of halfway between v's first and last values."""
    t, v = series(t, v)
    low, high = v[0], v[-1]
    if not high > low:
        raise ValueError("the input does not rise from its first value to its last")
    middle = (low + high) / 2
    k = np.flatnonzero(v >= middle)[0]
    return float(t[k - 1] + (middle - v[k - 1]) / (v[k] - v[k - 1]) * (t[k] - t[k - 1]))


def period_mean(t, v, frequency, start, stop):
    """Centred mean of v over one period of frequency, from start to stop."""
    period = 1 / frequency
    step = period / POINTS_PER_PERIOD
    covers(t, start - period / 2, stop)
    count = int(np.floor((stop - start + period / 2) / step)) + 1
    grid = stop - step * np.arange(count)[::-1]
    smooth = np.convolve(np.interp(grid, t, v), np.ones(POINTS_PER_PERIOD) / POINTS_PER_PERIOD, mode="valid")
    centre = grid[: len(smooth)] + (POINTS_PER_PERIOD - 1) * step / 2
    keep = centre >= start
    return centre[keep], smooth[keep]


def enable_ns(t, test, det, frequency, span, band=0.9e-3, drift=0.1e-3):
    """Time from TEST's rising midpoint until DET last leaves the band about its settled value.

    The settled value is DET's mean over the last span of the run, whole periods
    of the tone, and its two halves must agree within drift. DET is averaged
    over one tone period before it is held to the band, so that the tone's own
    ripple does not count. Returns the time in ns and the settled value.
    """
    t, test, det = series(t, test, det)
    if not band > 0 or not drift > 0:
        raise ValueError("band and drift tolerance must be positive")
    edge = edge_midpoint(t, test)

    # settled value, and its drift over the span
    whole_cycles(span / 2, frequency)
    stop = t[-1]
    if not stop - span > edge:
        raise ValueError(f"the settled span of {span:g} s begins before TEST rises")
    settled = mean_level(t, det, stop - span, stop)
    early = mean_level(t, det, stop - span, stop - span / 2)
    late = mean_level(t, det, stop - span / 2, stop)
    if abs(late - early) > drift:
        raise ValueError(f"DET still drifts, by {(late - early) * 1e3:.3g} mV between the halves of its settled span")

    # last exit from the band
    centre, smooth = period_mean(t, det, frequency, edge, stop)
    error = np.abs(smooth - settled) - band
    outside = np.flatnonzero(error > 0)
    if len(outside) == 0:
        return 0.0, settled
    j = outside[-1]
    if j == len(centre) - 1:
        raise ValueError("DET never enters the band about its settled value")
    fraction = error[j] / (error[j] - error[j + 1])
    return float((centre[j] + fraction * (centre[j + 1] - centre[j]) - edge) * 1e9), settled
