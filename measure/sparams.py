import numpy as np
import skrf

from measure.window import band_mask
from measure.wrdata import read_wrdata

Z0 = 50.0
NAMES = ("S_1_1", "S_2_1", "S_1_2", "S_2_2")


def load_network(path):
    frequency, vectors = read_wrdata(path, NAMES)
    for name in NAMES:
        if not np.iscomplexobj(vectors[name]):
            raise ValueError(f"{path}: {name} is real, expected real and imaginary columns")
    if len(frequency) < 2 or np.any(np.diff(frequency) <= 0):
        raise ValueError(f"{path}: frequency must rise over at least 2 points")

    s = np.empty((len(frequency), 2, 2), dtype=complex)
    s[:, 0, 0] = vectors["S_1_1"]
    s[:, 1, 0] = vectors["S_2_1"]
    s[:, 0, 1] = vectors["S_1_2"]
    s[:, 1, 1] = vectors["S_2_2"]
    return skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="Hz"), s=s, z0=Z0)


def db(value):
    with np.errstate(divide="ignore"):
        return 20 * np.log10(np.abs(value))


def band_figures(net, f_lo=0.4e9, f_hi=1.7e9):
    mask = band_mask(net.frequency.f, f_lo, f_hi)
    s21 = db(net.s[mask, 1, 0])
    s11 = db(net.s[mask, 0, 0])
    return {
        "s21_min_db": float(s21.min()),
        "s21_ripple_db": float(s21.max() - s21.min()),
        "s11_max_db": float(s11.max()),
    }


def mu(net):
    """Edwards-Sinsky stability factor at every frequency, seen from the input."""
    return _edwards_sinsky(net.s[:, 0, 0], net.s[:, 1, 1], net.s[:, 0, 1] * net.s[:, 1, 0])


def mu_prime(net):
    """The same factor seen from the output (mu')."""
    return _edwards_sinsky(net.s[:, 1, 1], net.s[:, 0, 0], net.s[:, 0, 1] * net.s[:, 1, 0])


def _edwards_sinsky(s_near, s_far, loop):
    delta = s_near * s_far - loop
    with np.errstate(divide="ignore"):
        return (1 - np.abs(s_near) ** 2) / (np.abs(s_far - delta * np.conj(s_near)) + np.abs(loop))


def mu_min(net, f_lo=0.1e9, f_hi=10e9):
    return least(net, mu, f_lo, f_hi)[0]


def least(net, factor, f_lo=0.1e9, f_hi=10e9):
    """Least value of a stability factor over the range, and its frequency in Hz."""
    mask = band_mask(net.frequency.f, f_lo, f_hi)
    values = factor(net)[mask]
    index = int(np.argmin(values))
    return float(values[index]), float(net.frequency.f[mask][index])


def at_frequency_db(net, f, param=(1, 0)):
    frequency = net.frequency.f
    if not frequency[0] <= f <= frequency[-1]:
        raise ValueError(f"{f:g} Hz is outside the data, {frequency[0]:g} to {frequency[-1]:g} Hz")
    row, column = param
    values = net.s[:, row, column]
    value = np.interp(f, frequency, values.real) + 1j * np.interp(f, frequency, values.imag)
    return float(db(value))
