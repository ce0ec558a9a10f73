import math
from pathlib import Path

import numpy as np
import pytest
import skrf

from measure.sparams import at_frequency_db, band_figures, least, load_network, mu, mu_min, mu_prime

CASES = Path(__file__).parent / "cases"
Z0 = 50.0
C_SHUNT = 5e-12


def network(frequency, s11, s21, s12, s22):
    frequency = np.asarray(frequency, dtype=float)
    s = np.zeros((len(frequency), 2, 2), dtype=complex)
    s[:, 0, 0] = s11
    s[:, 1, 0] = s21
    s[:, 0, 1] = s12
    s[:, 1, 1] = s22
    return skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="Hz"), s=s, z0=Z0)


def shunt_c(f):
    """S11 and S21 of a shunt capacitor between two ports."""
    x = 2j * math.pi * f * C_SHUNT * Z0
    return -x / (2 + x), 2 / (2 + x)


def db(value):
    return 20 * math.log10(abs(value))


def test_attenuator_from_simulator():
    net = load_network(CASES / "attenuator_sp.dat")
    figures = band_figures(net)
    assert figures["s21_min_db"] == pytest.approx(-6.0206, abs=1e-4)
    assert figures["s21_ripple_db"] == pytest.approx(0.0, abs=1e-9)
    assert figures["s11_max_db"] < -100
    assert at_frequency_db(net, 1.2e9) == pytest.approx(-6.0206, abs=1e-4)
    assert mu_min(net, 0.2e9, 1.8e9) == pytest.approx(4.0, rel=1e-6)


def test_shunt_capacitor_from_simulator():
    net = load_network(CASES / "shunt_c_sp.dat")
    figures = band_figures(net)

    # worst S21 and S11 sit on the upper edge, best S21 on the lower one
    s11_top, s21_top = shunt_c(1.7e9)
    _, s21_bottom = shunt_c(0.4e9)
    assert figures["s21_min_db"] == pytest.approx(db(s21_top), abs=1e-6)
    assert figures["s21_ripple_db"] == pytest.approx(db(s21_bottom) - db(s21_top), abs=1e-6)
    assert figures["s11_max_db"] == pytest.approx(db(s11_top), abs=1e-6)

    assert at_frequency_db(net, 1.2e9) == pytest.approx(db(shunt_c(1.2e9)[1]), abs=1e-6)
    assert at_frequency_db(net, 1.2e9, param=(0, 0)) == pytest.approx(db(shunt_c(1.2e9)[0]), abs=1e-6)
    assert mu_min(net) == pytest.approx(1.0, abs=1e-6)


def test_band_picks_worst_in_both_orders():
    frequency = [0.3e9, 0.4e9, 0.8e9, 1.2e9, 1.7e9, 1.8e9]
    s21 = np.array([1.0, 4.0, 5.0, 3.5, 4.5, 10.0])
    s11 = np.array([0.9, 0.1, 0.3, 0.2, 0.25, 0.9])
    for order in (slice(None), slice(None, None, -1)):
        inside = slice(1, 5)
        s21_band = s21[inside][order]
        s11_band = s11[inside][order]
        net = network(frequency, np.r_[0.9, s11_band, 0.9], np.r_[1.0, s21_band, 10.0], 0.0, 0.0)
        figures = band_figures(net)
        assert figures["s21_min_db"] == pytest.approx(db(3.5))
        assert figures["s21_ripple_db"] == pytest.approx(db(5.0) - db(3.5))
        assert figures["s11_max_db"] == pytest.approx(db(0.3))


def test_band_edges_included():
    net = network([0.4e9, 1.0e9, 1.7e9], 0.1, [2.0, 4.0, 8.0], 0.0, 0.0)
    figures = band_figures(net)
    assert figures["s21_min_db"] == pytest.approx(db(2.0))
    assert figures["s21_ripple_db"] == pytest.approx(db(8.0) - db(2.0))


def test_band_too_few_points():
    # both edges of a band narrower than the tolerance fall on one point
    net = network([0.4e9, 1.0e9, 1.7e9], 0.1, 2.0, 0.0, 0.0)
    with pytest.raises(ValueError, match="fewer than 2"):
        band_figures(net, 1.0e9, 1.0e9 * (1 + 1e-7))


def test_band_without_edge_points():
    net = network([0.4e9, 1.0e9, 1.7e9], 0.1, 2.0, 0.0, 0.0)
    with pytest.raises(ValueError, match="lower band edge"):
        band_figures(net, 0.5e9, 1.7e9)
    with pytest.raises(ValueError, match="upper band edge"):
        band_figures(net, 0.4e9, 1.5e9)


def test_decade_sweep_refused():
    # the shunt capacitor on the sp benches' former grid, sp dec 40 1e8 1e10
    frequency = 1e8 * 10 ** (np.arange(81) / 40)
    s11, s21 = shunt_c(frequency)
    net = network(frequency, s11, s21, s21, s11)
    with pytest.raises(ValueError, match="band edge"):
        band_figures(net)
    assert mu_min(net) == pytest.approx(1.0, abs=1e-6)


def test_former_attenuator_sweep_refused():
    # the attenuator case as it was once swept, sp lin 5 0.2e9 1.8e9
    net = load_network(CASES / "attenuator_sp.dat")
    former = net[np.isin(np.round(net.f), [0.2e9, 0.6e9, 1.0e9, 1.4e9, 1.8e9])]
    assert len(former.f) == 5
    with pytest.raises(ValueError, match="lower band edge"):
        band_figures(former)


def test_band_not_covered():
    net = network([0.5e9, 1.0e9, 1.7e9], 0.1, 2.0, 0.0, 0.0)
    with pytest.raises(ValueError, match="does not cover"):
        band_figures(net)


def test_mu_by_hand():
    # delta = 0.25j - 0.2, so s22 - delta conj(s11) = 0.375 - 0.1j
    net = network([0.1e9, 10e9], 0.5j, 2.0, 0.1, 0.5)
    assert mu_min(net) == pytest.approx(0.75 / (math.sqrt(0.150625) + 0.2), rel=1e-12)


def test_mu_series_resistor():
    r = 30.0 / Z0
    net = network([0.1e9, 10e9], r / (r + 2), 2 / (r + 2), 2 / (r + 2), r / (r + 2))
    assert mu_min(net) == pytest.approx(1.0, rel=1e-12)


def test_mu_needs_both_ends():
    net = network([0.05e9, 0.15e9, 1e9, 10e9], 0.3, 5.0, 0.0, 0.5)
    with pytest.raises(ValueError, match="lower band edge"):
        mu_min(net)
    net = network([0.1e9, 1e9, 9.95e9, 10.5e9], 0.3, 5.0, 0.0, 0.5)
    with pytest.raises(ValueError, match="upper band edge"):
        mu_min(net)


def test_mu_least_in_both_orders():
    # unilateral, so mu = 1/|S22|; the 0.99 points fall outside the range
    frequency = [0.05e9, 0.1e9, 1e9, 5e9, 10e9, 12e9]
    for s22 in ([0.5, 0.8, 0.25], [0.25, 0.8, 0.5]):
        net = network(frequency, 0.3, 5.0, 0.0, [0.99, 0.4, *s22, 0.99])
        assert mu_min(net) == pytest.approx(1 / 0.8)


def test_mu_prime_by_hand():
    # delta = 0.1j - 0.2, so s11 - delta conj(s22) = 0.04 + 0.48j and
    # s22 - delta conj(s11) = 0.15 - 0.1j
    net = network([0.1e9, 10e9], 0.5j, 2.0, 0.1, 0.2)
    assert least(net, mu_prime)[0] == pytest.approx(0.96 / (math.sqrt(0.232) + 0.2), rel=1e-12)
    assert least(net, mu)[0] == pytest.approx(0.75 / (math.sqrt(0.0325) + 0.2), rel=1e-12)


def test_least_frequency_in_both_orders():
    # unilateral, so mu = 1/|S22| and mu' = 1/|S11|; the 0.99 points fall outside the range
    frequency = [0.05e9, 0.1e9, 1e9, 5e9, 10e9, 12e9]
    for s22, s11, mu_hz, mu_prime_hz in (
        ([0.5, 0.8, 0.25], [0.6, 0.3, 0.2], 5e9, 1e9),
        ([0.8, 0.5, 0.25], [0.2, 0.3, 0.6], 1e9, 10e9),
    ):
        net = network(frequency, [0.99, 0.1, *s11, 0.99], 5.0, 0.0, [0.99, 0.1, *s22, 0.99])
        assert least(net, mu) == (pytest.approx(1 / 0.8), mu_hz)
        assert least(net, mu_prime) == (pytest.approx(1 / 0.6), mu_prime_hz)


def test_interpolation_on_complex_value():
    net = network([1.0e9, 1.4e9], 0.0, [2.0, 2.0j], 0.0, 0.0)
    assert at_frequency_db(net, 1.2e9) == pytest.approx(db(1 + 1j))
    assert at_frequency_db(net, 1.1e9) == pytest.approx(db(1.5 + 0.5j))


def test_interpolation_outside_data():
    net = network([1.0e9, 1.4e9], 0.0, 1.0, 0.0, 0.0)
    with pytest.raises(ValueError):
        at_frequency_db(net, 1.5e9)
    with pytest.raises(ValueError):
        at_frequency_db(net, 0.9e9)


def write(tmp_path, header, rows):
    path = tmp_path / "sp.dat"
    path.write_text(" ".join(header) + "\n" + "".join(" ".join(f"{value:.8e}" for value in row) + "\n" for row in rows))
    return path


def test_missing_parameter(tmp_path):
    path = write(tmp_path, ["frequency", "S_1_1", "S_1_1", "S_2_1", "S_2_1", "S_1_2", "S_1_2"], [[1e9, 0, 0, 1, 0, 0, 0]])
    with pytest.raises(ValueError, match="S_2_2"):
        load_network(path)


def test_real_parameter(tmp_path):
    path = write(tmp_path, ["frequency", "S_1_1", "S_2_1", "S_1_2", "S_2_2"], [[1e9, 0, 1, 0, 0], [2e9, 0, 1, 0, 0]])
    with pytest.raises(ValueError, match="real"):
        load_network(path)


def test_garbled_network(tmp_path):
    path = tmp_path / "sp.dat"
    path.write_text((CASES / "attenuator_sp.dat").read_text().replace("5.00000000e-01", "5.0000e-01e", 1))
    with pytest.raises(ValueError, match="not a number"):
        load_network(path)
