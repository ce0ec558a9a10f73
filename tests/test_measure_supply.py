import numpy as np
import pytest

from measure.supply import settle_time


def test_settle_time_of_an_exponential():
    time = np.linspace(0, 5e-6, 5001)
    # 15 mA, rising from zero with 200 ns after 1 us: within 2 % at 1 us + 200 ns x ln(50)
    current = np.where(time < 1e-6, 0.0, 15e-3 * (1 - np.exp(-(time - 1e-6) / 200e-9)))
    assert settle_time(time, current, 4.5e-6, 5e-6) == pytest.approx(1e-6 + 200e-9 * np.log(50), abs=2e-9)
    assert settle_time(time, current, 4.5e-6, 5e-6, tolerance=0.1) == pytest.approx(1e-6 + 200e-9 * np.log(10), abs=2e-9)


def test_settle_time_overshoot_counts():
    time = np.linspace(0, 5e-6, 5001)
    current = np.where((time > 2e-6) & (time < 2.5e-6), 20e-3, 15e-3)
    assert settle_time(time, current, 4.5e-6, 5e-6) == pytest.approx(2.5e-6, abs=2e-9)


def test_settle_time_refuses_unsettled_or_dead():
    time = np.linspace(0, 5e-6, 5001)
    with pytest.raises(ValueError, match="not settled"):
        settle_time(time, 15e-3 * time / 5e-6, 4.5e-6, 5e-6)
    with pytest.raises(ValueError, match="not positive"):
        settle_time(time, np.zeros_like(time), 4.5e-6, 5e-6)
    with pytest.raises(ValueError):
        settle_time(time[:10], np.ones(10), 4.5e-6, 5e-6)
