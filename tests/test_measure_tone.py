import math

import numpy as np
import pytest

from measure.tone import (
    emf_amplitude,
    iip3_dbm,
    iip3_sides_dbm,
    mix_phasors,
    p1db_dbm,
    tone_amplitude,
    transducer_gain_db,
    two_tone_amplitudes,
)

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


def two_tone(first_product, second_product, stop=200e-9, step=1e-12):
    time = np.arange(0.0, stop + step / 2, step)
    f1, f2 = 1.2e9, 1.22e9
    value = (
        0.1 * np.cos(2 * np.pi * f1 * time)
        + 0.1 * np.cos(2 * np.pi * f2 * time + 0.4)
        + first_product * np.cos(2 * np.pi * (2 * f1 - f2) * time + 1.1)
        + second_product * np.cos(2 * np.pi * (2 * f2 - f1) * time - 0.5)
    )
    return time, value


def test_iip3_takes_the_stronger_product_in_either_order():
    # 0.1 V peak is -10 dBm in 50 ohm, 1 mV -50 dBm and 0.1 mV -70 dBm, so the
    # sides read -30 + 40/2 = -10 dBm and -30 + 60/2 = 0 dBm
    for products in [(1e-3, 1e-4), (1e-4, 1e-3)]:
        time, value = two_tone(*products)
        assert iip3_dbm(time, value, -30.0, 1.2e9, 1.22e9, 100e-9, 200e-9) == pytest.approx(-10.0, abs=0.01)


def test_iip3_follows_input_power():
    time, value = two_tone(1e-3, 1e-3)
    assert iip3_dbm(time, value, -20.0, 1.2e9, 1.22e9, 100e-9, 200e-9) == pytest.approx(0.0, abs=0.01)


def test_iip3_without_products_fails():
    time, value = two_tone(0.0, 0.0)
    with pytest.raises(ValueError):
        iip3_dbm(time, value, -30.0, 1.2e9, 1.22e9, 100e-9, 200e-9)


def test_iip3_tones_in_either_order():
    # the products sit at 1.18 and 1.24 GHz whichever tone is named first
    for products in [(1e-3, 1e-4), (1e-4, 1e-3)]:
        time, value = two_tone(*products)
        forward = iip3_dbm(time, value, -30.0, 1.2e9, 1.22e9, 100e-9, 200e-9)
        assert iip3_dbm(time, value, -30.0, 1.22e9, 1.2e9, 100e-9, 200e-9) == pytest.approx(forward, abs=1e-9)
        assert forward == pytest.approx(-10.0, abs=0.01)


def test_two_tone_sides_in_rising_frequency():
    time, value = two_tone(1e-3, 1e-4)
    for tones in [(1.2e9, 1.22e9), (1.22e9, 1.2e9)]:
        amplitudes = two_tone_amplitudes(time, value, *tones, 100e-9, 200e-9)
        np.testing.assert_allclose(amplitudes, [0.1, 0.1, 1e-3, 1e-4], rtol=1e-3)
        low, high = iip3_sides_dbm(-30.0, amplitudes)
        assert low == pytest.approx(-10.0, abs=0.01)
        assert high == pytest.approx(0.0, abs=0.01)


def cubic_two_tone(a1, a3, p_in_dbm, stop=200e-9, step=1e-12):
    # x is the voltage at a matched 50 ohm input, half the EMF, so each tone
    # delivers p_in_dbm and the IIP3 is 4/3 |a1/a3| / (2 x 50 ohm)
    time = np.arange(0.0, stop + step / 2, step)
    peak = emf_amplitude(p_in_dbm) / 2
    x = peak * (np.cos(2 * np.pi * 1.2e9 * time + 0.3) + np.cos(2 * np.pi * 1.22e9 * time - 1.0))
    return time, a1 * x + a3 * x**3


@pytest.mark.parametrize("a1, a3", [(6.0, -2530.0), (6.0, 2530.0), (3.0, -40.0)])
def test_iip3_of_a_known_cubic(a1, a3):
    expected = 10 * math.log10(4 / 3 * abs(a1 / a3) / (2 * 50) / 1e-3)
    time, value = cubic_two_tone(a1, a3, expected - 30)
    assert iip3_dbm(time, value, expected - 30, 1.2e9, 1.22e9, 100e-9, 200e-9) == pytest.approx(expected, abs=0.1)
    assert iip3_dbm(time, value, expected - 30, 1.22e9, 1.2e9, 150e-9, 200e-9) == pytest.approx(expected, abs=0.1)


def test_iip3_needs_whole_beat_periods():
    time, value = two_tone(1e-3, 1e-3)
    with pytest.raises(ValueError, match="whole number of periods of 2e\\+07 Hz"):
        iip3_dbm(time, value, -30.0, 1.2e9, 1.22e9, 110e-9, 200e-9)
    with pytest.raises(ValueError, match="whole number of periods"):
        iip3_dbm(time, value, -30.0, 1.2e9, 1.22e9, 175e-9, 200e-9)


def test_iip3_with_one_product_missing_fails():
    for products in [(1e-3, 0.0), (0.0, 1e-3)]:
        time, value = two_tone(*products)
        with pytest.raises(ValueError, match="numerical floor"):
            iip3_dbm(time, value, -30.0, 1.2e9, 1.22e9, 100e-9, 200e-9)


def test_iip3_same_tone_twice_fails():
    time, value = two_tone(1e-3, 1e-3)
    with pytest.raises(ValueError, match="two different"):
        iip3_dbm(time, value, -30.0, 1.2e9, 1.2e9, 100e-9, 200e-9)


def test_iip3_garbled():
    time, value = two_tone(1e-3, 1e-3)
    value[150000] = math.inf
    with pytest.raises(ValueError):
        iip3_dbm(time, value, -30.0, 1.2e9, 1.22e9, 100e-9, 200e-9)


def test_p1db_interpolates_the_first_crossing():
    power = [-40, -30, -20, -10, 0]
    # 0.5 dB down at -20 and 1.5 dB at -10: 1 dB at -15; a later recovery must not count
    assert p1db_dbm(power, [16.0, 15.9, 15.5, 14.5, 16.0]) == pytest.approx(-15.0)
    assert p1db_dbm(power, [16.0, 15.8, 14.0, 13.0, 12.0]) == pytest.approx(-30 + 10 * 0.8 / 1.8)


def test_p1db_without_compression_or_garbled():
    with pytest.raises(ValueError, match="does not fall"):
        p1db_dbm([-40, -30], [16.0, 15.5])
    with pytest.raises(ValueError):
        p1db_dbm([-30, -40], [16.0, 14.0])
    with pytest.raises(ValueError):
        p1db_dbm([-40, -30], [16.0, float("nan")])


def mixed_signal(stop=150e-9):
    time = uneven_time(stop)
    f1, f2 = 1.2e9, 1.22e9
    parts = {"f1": (f1, 0.02, 0.3), "f2": (f2, 0.01, -1.2), "lower3": (2 * f1 - f2, 3e-5, 2.0), "upper3": (2 * f2 - f1, 1e-5, -0.4),
             "difference": (f2 - f1, 2e-4, 0.9), "sum": (f1 + f2, 5e-5, -2.5), "harmonic1": (2 * f1, 4e-5, 1.3), "harmonic2": (2 * f2, 0.0, 0.0)}
    value = 0.55 + sum(amplitude * np.cos(2 * np.pi * f * time + phase) for f, amplitude, phase in parts.values())
    return time, value, parts


def test_mix_phasors_of_a_known_signal():
    time, value, parts = mixed_signal()
    phasors = mix_phasors(time, value, 1.2e9, 1.22e9, 50e-9, 150e-9)
    for name, (_, amplitude, phase) in parts.items():
        assert abs(phasors[name] - amplitude * np.exp(1j * phase)) < 1e-3 * 0.02


def test_mix_phasors_refuses_a_window_of_part_of_a_beat():
    time, value, _ = mixed_signal()
    with pytest.raises(ValueError, match="whole number of periods of 2e\\+07 Hz"):
        mix_phasors(time, value, 1.2e9, 1.22e9, 60e-9, 150e-9)
    with pytest.raises(ValueError, match="whole multiple"):
        mix_phasors(time, value, 1.21e9, 1.23e9, 50e-9, 150e-9)
    with pytest.raises(ValueError):
        mix_phasors(time, value, 1.22e9, 1.2e9, 50e-9, 150e-9)
    value[10] = math.nan
    with pytest.raises(ValueError):
        mix_phasors(time, value, 1.2e9, 1.22e9, 50e-9, 150e-9)
