import numpy as np
import pytest

from measure import loop


def two_pole(frequency, dc_gain, pole_1, pole_2):
    s = 1j * frequency
    return dc_gain / ((1 + s / pole_1) * (1 + s / pole_2))


def exact_margin(dc_gain, pole_1, pole_2):
    grid = np.logspace(3, 12, 2000001)
    magnitude = np.abs(two_pole(grid, dc_gain, pole_1, pole_2))
    crossing = grid[np.argmin(np.abs(magnitude - 1))]
    return 180 - np.degrees(np.arctan(crossing / pole_1) + np.arctan(crossing / pole_2))


def test_two_pole_margin_is_exact():
    frequency = np.logspace(6, 11, 801)
    gain = two_pole(frequency, 30.0, 1e8, 2e9)
    expected = exact_margin(30.0, 1e8, 2e9)
    assert expected == pytest.approx(46.7, abs=0.5)
    assert loop.phase_margin_deg(frequency, gain) == pytest.approx(expected, abs=0.3)


def test_margin_takes_least_of_two_crossings():
    # a resonant bump gives a second crossing with less margin
    frequency = np.logspace(6, 11, 2001)
    s = 1j * frequency
    smooth = 3.0 / (1 + s / 1e8)
    bump = 1 + 2.5 * (s / 2e9) / (1 + s / 2e9 / 3 + (s / 2e9) ** 2)
    gain = smooth * bump
    magnitude = np.abs(gain)
    crossings = np.nonzero(np.diff(magnitude >= 1))[0]
    assert len(crossings) >= 2
    margins = [180 - abs(np.degrees(np.angle(gain[k]))) for k in crossings]
    assert max(margins) - min(margins) > 20
    assert loop.phase_margin_deg(frequency, gain) == pytest.approx(min(margins), abs=1.0)


def test_phase_picked_up_below_band():
    # a loop with an extra 360 degrees of phase below the band keeps its margin
    frequency = np.logspace(6, 11, 801)
    gain = two_pole(frequency, 30.0, 1e8, 2e9)
    turned = gain * np.exp(2j * np.pi * np.clip(np.log10(frequency / 1e6), 0, 1))
    assert loop.phase_margin_deg(frequency, turned) == pytest.approx(loop.phase_margin_deg(frequency, gain), abs=0.5)


def test_sign_matters():
    # an inverted loop gain (positive feedback) must fail, not pass as stable
    frequency = np.logspace(6, 11, 801)
    gain = two_pole(frequency, 100.0, 1e7, 1e9)
    with pytest.raises(ValueError):
        loop.phase_margin_deg(frequency, -gain)


def test_gain_at():
    frequency = np.linspace(1e9, 2e9, 11)
    gain = (1 + 0j) * frequency / 1e9
    assert loop.gain_at(frequency, gain, 1.7e9) == pytest.approx(1.7)
    with pytest.raises(ValueError):
        loop.gain_at(frequency, gain, 3e9)


def test_no_crossing_fails():
    frequency = np.logspace(6, 10, 101)
    with pytest.raises(ValueError):
        loop.phase_margin_deg(frequency, 0.5 * np.ones(101, dtype=complex))


def test_garbled_input_fails():
    frequency = np.logspace(6, 10, 101)
    gain = two_pole(frequency, 100.0, 1e7, 1e9)
    gain[50] = np.nan
    with pytest.raises(ValueError):
        loop.phase_margin_deg(frequency, gain)
    with pytest.raises(ValueError):
        loop.phase_margin_deg(frequency, np.abs(gain))
    with pytest.raises(ValueError):
        loop.phase_margin_deg(frequency[:-1], gain)
