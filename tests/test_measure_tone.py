import math

import numpy as np
import pytest

from measure.tone import emf_amplitude, tone_amplitude, transducer_gain_db

F = 1.2e9


def uneven_time(stop):
    steps = np.resize([2e-12, 5e-12, 3e-12], math.ceil(stop / 3e-12))
    return np.r_[0.0, np.cumsum(steps)]


def test_amplitude_with_offset_and_harmonic():
    time = uneven_time(30e-9)
    value = 0.6 + 0.02 * np.cos(2 * np.pi * F * time + 0.7) + 0.005 * np.cos(4 * np.pi * F * time + 0.3)
    assert tone_amplitude(time, value, F, 10e-9, 30e-9) == pytest.approx(0.02, rel=1e-3)
    assert tone_amplitude(time, value, F, 10.3e-9, 25.1e-9) == pytest.approx(0.02, rel=1e-3)


def test_amplitude_only_inside_span():
    time = uneven_time(30e-9)
    amplitude = np.where(time < 10e-9, 0.05, 0.01)
    value = 0.3 + amplitude * np.sin(2 * np.pi * F * time)
    assert tone_amplitude(time, value, F, 10e-9, 30e-9) == pytest.approx(0.01, rel=1e-3)
    assert tone_amplitude(time, value, F, 1e-9, 9e-9) == pytest.approx(0.05, rel=1e-3)


def test_amplitude_exactly_two_cycles():
    time = uneven_time(10e-9)
    value = 0.01 * np.cos(2 * np.pi * F * time)
    assert tone_amplitude(time, value, F, 5e-9, 5e-9 + 2 / F) == pytest.approx(0.01, rel=1e-3)


def test_amplitude_short_span():
    time = uneven_time(10e-9)
    value = 0.01 * np.cos(2 * np.pi * F * time)
    with pytest.raises(ValueError, match="fewer than 2 cycles"):
        tone_amplitude(time, value, F, 5e-9, 5e-9 + 1.9 / F)


def test_amplitude_outside_data():
    time = uneven_time(10e-9)
    value = 0.01 * np.cos(2 * np.pi * F * time)
    with pytest.raises(ValueError, match="does not cover"):
        tone_amplitude(time, value, F, 5e-9, 12e-9)


def test_amplitude_garbled():
    time = uneven_time(10e-9)
    value = 0.01 * np.cos(2 * np.pi * F * time)
    value[100] = math.nan
    with pytest.raises(ValueError):
        tone_amplitude(time, value, F, 2e-9, 9e-9)
    with pytest.raises(ValueError):
        tone_amplitude(time[:-1], value, F, 2e-9, 9e-9)


def test_emf():
    assert emf_amplitude(-40) == pytest.approx(math.sqrt(8 * 50 * 1e-7))
    assert emf_amplitude(0, z0=75.0) == pytest.approx(math.sqrt(8 * 75 * 1e-3))
    np.testing.assert_allclose(emf_amplitude([-40, -20]), [6.32456e-3, 63.2456e-3], rtol=1e-5)


def test_transducer_gain():
    # a matched load takes the available power, half the EMF
    assert transducer_gain_db(emf_amplitude(-40) / 2, -40) == pytest.approx(0.0, abs=1e-12)
    assert transducer_gain_db(10 * emf_amplitude(-40) / 2, -40) == pytest.approx(20.0)
    assert transducer_gain_db(emf_amplitude(-30, z0=75.0) / 2, -30, z0=75.0) == pytest.approx(0.0, abs=1e-12)
    assert transducer_gain_db(0.02, -40) == pytest.approx(10 * math.log10(0.02**2 / 100 / 1e-7))
    with pytest.raises(ValueError):
        transducer_gain_db(-0.01, -40)
