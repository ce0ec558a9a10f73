import math

import numpy as np

from measure.window import covers, resample, series

POINTS_PER_CYCLE = 20

# a product below this share of its fundamental (-100 dBc) is the fit's own
# leakage between tones, not distortion
PRODUCT_FLOOR = 1e-5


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


def output_dbm(amplitude, z0=50.0):
    amplitude = float(amplitude)
    if not amplitude > 0:
        raise ValueError("tone amplitude must be positive")
    return 10 * math.log10(amplitude**2 / (2 * z0) / 1e-3)


def whole_cycles(span, *frequencies):
    """Raise unless span holds a whole number of cycles, at least 1, of every frequency."""
    for f in frequencies:
        cycles = span * f
        if not cycles >= 1 - 1e-6 or abs(cycles - round(cycles)) > 1e-6 * max(cycles, 1):
            raise ValueError(f"a span of {span:g} s is not a whole number of periods of {f:g} Hz")


def two_tone_amplitudes(t, v, f1, f2, t_start, t_stop):
    """Peak amplitudes of two tones and their third-order products, in rising frequency.

    Returns the lower tone, the upper tone, the product at 2 f_low - f_high and
    the one at 2 f_high - f_low. The window must hold whole periods of the beat
    and of each tone, so that each fit is blind to the other three.
    """
    low, high = sorted((f1, f2))
    if not 0 < low < high:
        raise ValueError("need two different, positive tones")
    whole_cycles(t_stop - t_start, high - low)
    whole_cycles(t_stop - t_start, low, high)
    frequencies = (low, high, 2 * low - high, 2 * high - low)
    return tuple(tone_amplitude(t, v, f, t_start, t_stop) for f in frequencies)


def iip3_sides_dbm(p_in_dbm, amplitudes, z0=50.0):
    """Input IP3 of the lower and upper side, each from its product and the tone next to it."""
    low, high, product_low, product_high = amplitudes
    sides = []
    for fundamental, product in ((low, product_low), (high, product_high)):
        if not product > PRODUCT_FLOOR * fundamental:
            raise ValueError("a third-order product does not stand above the fit's numerical floor")
        sides.append(p_in_dbm + (output_dbm(fundamental, z0) - output_dbm(product, z0)) / 2)
    return tuple(sides)


def iip3_dbm(t, v, p_in_dbm, f1, f2, t_start, t_stop, z0=50.0):
    """Input IP3 from a two-tone output, the lower of the two third-order sides."""
    amplitudes = two_tone_amplitudes(t, v, f1, f2, t_start, t_stop)
    return min(iip3_sides_dbm(p_in_dbm, amplitudes, z0))


def p1db_dbm(p_in_dbm, gain_db):
    """Input power where the gain first falls 1 dB below its value at the lowest power."""
    p_in = np.asarray(p_in_dbm, dtype=float)
    gain = np.asarray(gain_db, dtype=float)
    if p_in.shape != gain.shape or p_in.size < 2 or np.any(np.diff(p_in) <= 0):
        raise ValueError("need rising input powers, one gain each, at least 2")
    if not np.all(np.isfinite(gain)):
        raise ValueError("gain holds a value that is not finite")
    drop = gain[0] - gain
    beyond = np.nonzero(drop >= 1.0)[0]
    if len(beyond) == 0:
        raise ValueError("the gain does not fall 1 dB over the sweep")
    k = beyond[0]
    return float(np.interp(1.0, [drop[k - 1], drop[k]], [p_in[k - 1], p_in[k]]))


def mix_frequencies(f1, f2):
    """The two tones and their second- and third-order products, by name."""
    if not 0 < f1 < f2:
        raise ValueError("need 0 < f1 < f2")
    return {
        "f1": f1,
        "f2": f2,
        "lower3": 2 * f1 - f2,
        "upper3": 2 * f2 - f1,
        "difference": f2 - f1,
        "sum": f1 + f2,
        "harmonic1": 2 * f1,
        "harmonic2": 2 * f2,
    }


def mix_phasors(t, v, f1, f2, t_start, t_stop):
    """Complex amplitude of each two-tone product, v = Re(P exp(j 2 pi f t)) with t the simulator's time.

    The window must hold whole periods of the beat f2 - f1, and every product
    must be a whole multiple of the beat, so that each bin of one transform
    over the window holds exactly one product.
    """
    t, v = series(t, v)
    products = mix_frequencies(f1, f2)
    covers(t, t_start, t_stop)
    span = t_stop - t_start
    beat = f2 - f1
    whole_cycles(span, beat)
    bins = {}
    for name, frequency in products.items():
        multiple = frequency / beat
        if abs(multiple - round(multiple)) > 1e-6:
            raise ValueError(f"{name} at {frequency:g} Hz is not a whole multiple of the beat")
        bins[name] = int(round(frequency * span))
    points = max(POINTS_PER_CYCLE * max(bins.values()), 2)
    grid, values = resample(t, v, t_start, t_stop, points, endpoint=False)
    spectrum = np.fft.rfft(values) * 2 / len(values)
    return {name: complex(spectrum[k] * np.exp(-2j * np.pi * products[name] * t_start)) for name, k in bins.items()}
