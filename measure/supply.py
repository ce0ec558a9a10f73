import numpy as np

from measure.window import covers, series


def settle_time(time, current, final_start, final_stop, tolerance=0.02):
    """Last time the current lies outside tolerance of its mean over the final span."""
    time, current = series(time, current)
    covers(time, final_start, final_stop)
    final = current[(time >= final_start) & (time <= final_stop)].mean()
    if not final > 0:
        raise ValueError("the final supply current is not positive")
    outside = np.nonzero(np.abs(current - final) > tolerance * final)[0]
    if len(outside) == 0:
        return float(time[0])
    last = outside[-1]
    if time[last] >= final_start:
        raise ValueError("the current has not settled before the final span")
    return float(time[last + 1])
