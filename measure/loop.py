import numpy as np

from measure.window import series


def _loop_series(frequency, loop_gain):
    loop_gain = np.asarray(loop_gain)
    if not np.iscomplexobj(loop_gain):
        raise ValueError("loop gain must be complex")
    frequency, real, imag = series(frequency, loop_gain.real, loop_gain.imag)
    return frequency, real + 1j * imag


def _at(frequency, loop_gain, at):
    if not frequency[0] <= at <= frequency[-1]:
        raise ValueError(f"{at:g} Hz lies outside the data")
    return np.interp(at, frequency, loop_gain.real) + 1j * np.interp(at, frequency, loop_gain.imag)


def phase_margin_deg(frequency, loop_gain, reference=100e6):
    """Least phase margin over every unity crossing of the return ratio.

    The return ratio of a negative feedback loop is positive in band, so it must
    have a positive real part at the reference frequency. Each crossing's margin is
    180 degrees less the magnitude of the principal phase there, which stays right
    where the loop picks up phase below the band (dc blocks, bias tee).
    """
    frequency, loop_gain = _loop_series(frequency, loop_gain)
    if _at(frequency, loop_gain, reference).real <= 0:
        raise ValueError(f"loop gain is not positive at {reference:g} Hz: wrong sign or positive feedback")

    magnitude = np.abs(loop_gain)
    above = magnitude >= 1.0
    crossings = np.nonzero(above[:-1] != above[1:])[0]
    if len(crossings) == 0:
        raise ValueError("the loop gain never crosses unity")

    margins = []
    for k in crossings:
        # interpolate on log magnitude between the two points
        m0, m1 = np.log(magnitude[k]), np.log(magnitude[k + 1])
        share = m0 / (m0 - m1)
        value = loop_gain[k] + share * (loop_gain[k + 1] - loop_gain[k])
        margins.append(180.0 - abs(np.degrees(np.angle(value))))
    return float(min(margins))


def gain_at(frequency, loop_gain, at):
    """Magnitude of the loop gain at one frequency, linear in frequency."""
    frequency, loop_gain = _loop_series(frequency, loop_gain)
    return float(np.abs(_at(frequency, loop_gain, at)))
