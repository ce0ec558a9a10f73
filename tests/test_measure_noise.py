import math
from pathlib import Path

import numpy as np
import pytest

from measure.noise import band_max_nf_db, det_cost_db, noise_figure_db
from measure.wrdata import read_wrdata

CASES = Path(__file__).parent / "cases"
BOLTZMANN = 1.380649e-23
T0 = 290.0


def density(factor, rs=50.0, t0=T0):
    """Input-referred density that gives noise factor F."""
    return np.sqrt((np.asarray(factor, dtype=float) - 1) * 4 * BOLTZMANN * t0 * rs)


def test_attenuator_from_simulator():
    _, vectors = read_wrdata(CASES / "attenuator_noise.dat", ["inoise_spectrum"])
    np.testing.assert_allclose(noise_figure_db(vectors["inoise_spectrum"]), 10 * math.log10(4), atol=1e-4)


def test_noise_figure_known_values():
    np.testing.assert_allclose(noise_figure_db(density([1, 2, 3, 4])), [0.0, 3.0103, 4.7712, 6.0206], atol=1e-4)
    assert noise_figure_db(density(2, rs=100.0), rs=100.0) == pytest.approx(3.0103, abs=1e-4)
    assert noise_figure_db(density(2, rs=100.0), rs=50.0) == pytest.approx(4.7712, abs=1e-4)
    assert noise_figure_db(density(2, t0=300.0), t0=300.0) == pytest.approx(3.0103, abs=1e-4)


@pytest.mark.parametrize("value", [[1e-9, math.nan], [-1e-9], [math.inf]])
def test_noise_figure_bad_density(value):
    with pytest.raises(ValueError):
        noise_figure_db(value)


FREQUENCY = [0.3e9, 0.4e9, 1.0e9, 1.7e9, 1.8e9]


@pytest.mark.parametrize("inside", [[3.0, 2.0, 4.0], [4.0, 2.0, 3.0]])
def test_band_max_both_orders(inside):
    factor = [10.0, *inside, 10.0]
    assert band_max_nf_db(FREQUENCY, density(factor)) == pytest.approx(10 * math.log10(4))


def test_band_max_edges_included():
    assert band_max_nf_db(FREQUENCY, density([1.5, 2.0, 1.5, 3.0, 1.5])) == pytest.approx(10 * math.log10(3))
    assert band_max_nf_db(FREQUENCY, density([1.5, 3.0, 1.5, 2.0, 1.5])) == pytest.approx(10 * math.log10(3))


def test_det_cost_both_orders():
    with_det = density([10.0, 3.0, 4.0, 2.0, 10.0])
    without = density([1.0, 2.5, 3.0, 2.0, 1.0])
    assert det_cost_db(FREQUENCY, with_det, without, 0.4e9, 1.7e9) == pytest.approx(10 * math.log10(4 / 3))

    with_det = density([10.0, 4.0, 3.0, 2.0, 10.0])
    without = density([1.0, 3.0, 2.5, 2.0, 1.0])
    assert det_cost_db(FREQUENCY, with_det, without, 0.4e9, 1.7e9) == pytest.approx(10 * math.log10(4 / 3))


def test_det_cost_sign():
    with_det = density([2.0, 2.0, 2.2, 2.1, 2.0])
    without = density([2.0, 2.1, 2.0, 2.0, 2.0])
    assert det_cost_db(FREQUENCY, with_det, without) == pytest.approx(10 * math.log10(2.2 / 2.0))
    assert det_cost_db(FREQUENCY, without, with_det) == pytest.approx(10 * math.log10(2.1 / 2.0))


def test_band_not_covered():
    with pytest.raises(ValueError):
        band_max_nf_db([0.5e9, 1.0e9, 1.7e9], density([2, 2, 2]))


def test_band_without_edge_points():
    with pytest.raises(ValueError, match="lower band edge"):
        band_max_nf_db([0.3e9, 0.45e9, 1.0e9, 1.7e9, 1.8e9], density([2] * 5))
    with pytest.raises(ValueError, match="upper band edge"):
        det_cost_db([0.3e9, 0.4e9, 1.0e9, 1.65e9, 1.8e9], density([2] * 5), density([2] * 5))


def test_complex_density():
    with pytest.raises(ValueError, match="complex"):
        noise_figure_db(np.array([1e-9 + 1e-10j]))
    with pytest.raises(ValueError, match="complex"):
        band_max_nf_db(FREQUENCY, density([2] * 5) + 0j)


def test_length_mismatch():
    with pytest.raises(ValueError):
        band_max_nf_db(FREQUENCY, density([2, 2, 2]))
    with pytest.raises(ValueError):
        det_cost_db(FREQUENCY, density([2] * 5), density([2] * 4))
