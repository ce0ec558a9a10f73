import math

import numpy as np

from measure.window import covers, resample, series

POINTS_PER_CYCLE = 20


def tone_amplitude(t, v, f, t_start, t_stop):
    """Peak amplitude at f from a fit of DC, cosine and sine over whole cycles."""
    t, v = series(t, v)
    if not f > 0:
        raise ValueError("frequency must be positive")
    covers(t, t_start, t_stop)
    cycles = math.floor((t_stop - t_start) * f * (1 + 1e-9))
    if cycles < 2:
        raise ValueError(f"{t_start:g} to {t_stop:g} s holds fewer than 2 cycles of {f:g} Hz")

    # the last whole cycles, where the output has settled longest
    start = t_stop - cycles / f
    grid, values = resample(t, v, start, t_stop, POINTS_PER_CYCLE * cycles, endpoint=False)
    phase = 2 * np.pi * f * (grid - start)
    basis = np.column_stack([np.ones_like(phase), np.cos(phase), np.sin(phase)])
    (_, cosine, sine), *_ = np.linalg.lstsq(basis, values, rcond=None)
    return float(math.hypot(cosine, sine))


def available_power_w(p_dbm):
    return 1e-3 * 10 ** (np.asarray(p_dbm, dtype=float) / 10)


def emf_amplitude(p_dbm, z0=50.0):
    """Peak source EMF that delivers p_dbm into a matched load."""
    return np.sqrt(8 * z0 * available_power_w(p_dbm))


def transducer_gain_db(v_out_amp, p_in_dbm, z0=50.0):
    amplitude = np.asarray(v_out_amp, dtype=float)
    if np.any(amplitude < 0) or not np.all(np.isfinite(amplitude)):
        raise ValueError("output amplitude must be finite and not negative")
    load = amplitude**2 / (2 * z0)
    with np.errstate(divide="ignore"):
        return 10 * np.log10(load / available_power_w(p_in_dbm))
