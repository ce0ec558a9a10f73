import numpy as np
from scipy.constants import k as BOLTZMANN

from measure.window import band_mask, series


def noise_figure_db(inoise_v_rthz, rs=50.0, t0=290.0):
    """Noise figure from the input-referred noise density of a noiseless source."""
    if np.iscomplexobj(inoise_v_rthz):
        raise ValueError("noise density is complex, expected a real one")
    density = np.asarray(inoise_v_rthz, dtype=float)
    if not np.all(np.isfinite(density)) or np.any(density < 0):
        raise ValueError("noise density must be finite and not negative")
    if not (rs > 0 and t0 > 0):
        raise ValueError("source resistance and temperature must be positive")
    return 10 * np.log10(1 + density**2 / (4 * BOLTZMANN * t0 * rs))


def band_max_nf_db(freq, inoise, f_lo=0.4e9, f_hi=1.7e9, rs=50.0):
    freq, inoise = series(freq, inoise)
    mask = band_mask(freq, f_lo, f_hi)
    return float(noise_figure_db(inoise[mask], rs).max())


def det_cost_db(freq, inoise_with, inoise_without, f_lo=0.4e9, f_hi=1.7e9, rs=50.0):
    freq, inoise_with, inoise_without = series(freq, inoise_with, inoise_without)
    mask = band_mask(freq, f_lo, f_hi)
    cost = noise_figure_db(inoise_with[mask], rs) - noise_figure_db(inoise_without[mask], rs)
    return float(cost.max())
