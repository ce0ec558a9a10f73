import numpy as np

from measure.window import covers, resample, series

# grid points per level window, at the least
WINDOW_POINTS = 2001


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
