import numpy as np
import pytest

from measure.window import EDGE_TOLERANCE, band_mask

F_LO = 0.4e9
F_HI = 1.7e9

# the sp benches' former sweep, sp dec 40 1e8 1e10
DECADE_GRID = 1e8 * 10 ** (np.arange(81) / 40)


def test_both_edges_held():
    frequency = [0.3e9, 0.4e9, 1.0e9, 1.7e9, 1.8e9]
    np.testing.assert_array_equal(band_mask(frequency, F_LO, F_HI), [False, True, True, True, False])


def test_edges_within_tolerance():
    # the simulator's accumulated steps leave an edge slightly off its value
    slip = 0.5 * EDGE_TOLERANCE * F_HI
    frequency = [0.3e9, F_LO + slip, 1.0e9, F_HI - slip, 1.8e9]
    np.testing.assert_array_equal(band_mask(frequency, F_LO, F_HI), [False, True, True, True, False])


def test_lower_edge_missing():
    with pytest.raises(ValueError, match="no point at the lower band edge, 4e\\+08 Hz"):
        band_mask([0.3e9, 0.45e9, 1.0e9, 1.7e9, 1.8e9], F_LO, F_HI)


def test_upper_edge_missing():
    with pytest.raises(ValueError, match="no point at the upper band edge, 1.7e\\+09 Hz"):
        band_mask([0.3e9, 0.4e9, 1.0e9, 1.65e9, 1.8e9], F_LO, F_HI)


def test_edge_beyond_tolerance():
    slip = 3 * EDGE_TOLERANCE * F_HI
    with pytest.raises(ValueError, match="lower band edge"):
        band_mask([0.3e9, F_LO + slip, 1.0e9, 1.7e9], F_LO, F_HI)
    with pytest.raises(ValueError, match="upper band edge"):
        band_mask([0.4e9, 1.0e9, F_HI - slip, 1.8e9], F_LO, F_HI)


def test_decade_grid_refused():
    assert DECADE_GRID[0] == pytest.approx(1e8) and DECADE_GRID[-1] == pytest.approx(1e10)
    with pytest.raises(ValueError, match="lower band edge"):
        band_mask(DECADE_GRID, F_LO, F_HI)

    # with its own point near 0.4 GHz as the lower edge, the upper edge is still missing
    lower = DECADE_GRID[24]
    assert lower == pytest.approx(0.398e9, rel=1e-3)
    with pytest.raises(ValueError, match="upper band edge"):
        band_mask(DECADE_GRID, lower, F_HI)


def test_linear_grid_of_the_sp_benches():
    frequency = np.linspace(1e8, 1e10, 199)
    mask = band_mask(frequency, F_LO, F_HI)
    assert np.count_nonzero(mask) == 27
    assert frequency[mask][0] == pytest.approx(F_LO) and frequency[mask][-1] == pytest.approx(F_HI)
    assert np.all(band_mask(frequency, 1e8, 1e10))


def test_data_short_of_the_band():
    with pytest.raises(ValueError, match="does not cover"):
        band_mask([0.5e9, 1.0e9, 1.7e9], F_LO, F_HI)
    with pytest.raises(ValueError, match="does not cover"):
        band_mask([], F_LO, F_HI)
