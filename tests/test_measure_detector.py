import math

import numpy as np
import pytest

from measure.detector import edge_midpoint, enable_ns, is_monotonic, mean_level, settle_ns, slope_min_mv_db, step_levels

T_FIRST = 1e-6
HOLD = 450e-9
# dense after each step and sparse towards its end, like simulator steps
SETTLING = np.linspace(0, 1, 601)[1:] ** 3


def window_times(count, fractions):
    times = [0.0, T_FIRST]
    for i in range(count):
        times.extend(T_FIRST + (i + fractions) * HOLD)
    return np.array(times)


def by_window(levels, fractions, shape):
    """Samples of shape(i, seconds into window i) over every window."""
    value = [levels[0], levels[0]]
    for i in range(len(levels)):
        value.extend(shape(i, fractions * HOLD))
    return window_times(len(levels), fractions), np.array(value)


def stepped(levels, taus, fractions=SETTLING):
    """Each step rises from the level before it with its own time constant."""

    def shape(i, elapsed):
        if i == 0:
            return np.full_like(elapsed, levels[0])
        return levels[i - 1] + (levels[i] - levels[i - 1]) * (1 - np.exp(-elapsed / taus[i - 1]))

    return by_window(levels, fractions, shape)


def test_levels_of_settled_steps():
    levels = [0.100, 0.104, 0.109, 0.112]
    time, value = stepped(levels, [30e-9] * 3)
    np.testing.assert_allclose(step_levels(time, value, T_FIRST, HOLD, 4), levels, atol=1e-7)


def test_levels_average_only_the_tail():
    # a ramp in each window, sampled far more densely early in the tail
    fractions = np.r_[np.linspace(0.001, 0.8, 50), np.linspace(0.801, 0.9, 100), 0.95, 1.0]
    levels = np.array([0.100, 0.105, 0.108])
    time, value = by_window(levels, fractions, lambda i, elapsed: levels[i] + 0.01 * elapsed / HOLD)

    np.testing.assert_allclose(step_levels(time, value, T_FIRST, HOLD, 3), levels + 0.009, atol=1e-7)
    np.testing.assert_allclose(step_levels(time, value, T_FIRST, HOLD, 3, tail=0.5), levels + 0.0075, atol=1e-7)


def test_levels_outside_data():
    time, value = stepped([0.100, 0.104], [30e-9])
    with pytest.raises(ValueError, match="does not cover"):
        step_levels(time, value, T_FIRST, HOLD, 3)
    with pytest.raises(ValueError, match="does not cover"):
        step_levels(time, value, -10e-9, HOLD, 2)


def test_levels_bad_input():
    time, value = stepped([0.100, 0.104], [30e-9])
    value[10] = math.nan
    with pytest.raises(ValueError):
        step_levels(time, value, T_FIRST, HOLD, 2)
    with pytest.raises(ValueError):
        step_levels(time[:-1], value, T_FIRST, HOLD, 2)


def test_monotonic():
    assert is_monotonic([0.100, 0.102, 0.105]) == 1
    assert is_monotonic([0.100, 0.102, 0.102]) == 0
    assert is_monotonic([0.100, 0.105, 0.102]) == 0
    assert is_monotonic([0.105, 0.102, 0.100]) == 0
    with pytest.raises(ValueError):
        is_monotonic([0.100])


def test_slope_least_in_both_orders():
    assert slope_min_mv_db([0.100, 0.104, 0.107, 0.112]) == pytest.approx(3.0)
    assert slope_min_mv_db([0.100, 0.105, 0.108, 0.112]) == pytest.approx(3.0)
    assert slope_min_mv_db([0.100, 0.104, 0.107, 0.112], step_db=0.5) == pytest.approx(6.0)
    assert slope_min_mv_db([0.112, 0.107, 0.104, 0.100]) == pytest.approx(-5.0)
    with pytest.raises(ValueError):
        slope_min_mv_db([0.100, math.nan])


@pytest.mark.parametrize("taus", [(20e-9, 50e-9, 30e-9), (50e-9, 20e-9, 30e-9), (30e-9, 20e-9, 50e-9)])
def test_settle_slowest_step(taus):
    levels = [0.100, 0.104, 0.109, 0.112]
    time, value = stepped(levels, taus)
    assert settle_ns(time, value, T_FIRST, HOLD, levels) == pytest.approx(50 * math.log(10), abs=0.05)


def test_settle_falling_step():
    levels = [0.108, 0.100]
    time, value = stepped(levels, [40e-9])
    assert settle_ns(time, value, T_FIRST, HOLD, levels) == pytest.approx(40 * math.log(10), abs=0.05)


def test_settle_counts_the_last_entry():
    # in at 4.5 ns, out again at 51 ns, back at 59 ns for good
    start = T_FIRST + HOLD
    time = np.array([0, T_FIRST, start, start + 5e-9, start + 50e-9, start + 55e-9, start + 60e-9, start + HOLD])
    value = np.array([0.100, 0.100, 0.100, 0.110, 0.110, 0.115, 0.110, 0.110])
    assert settle_ns(time, value, T_FIRST, HOLD, [0.100, 0.110]) == pytest.approx(59.0, abs=1e-6)


def test_settle_never():
    levels = [0.100, 0.110]
    time = window_times(2, SETTLING)
    value = np.where(time > T_FIRST + HOLD, 0.115, 0.100)
    assert settle_ns(time, value, T_FIRST, HOLD, levels) == pytest.approx(450.0)

    ringing = np.where(time > T_FIRST + HOLD, 0.110 + 0.005 * np.sin(2 * np.pi * time / 20e-9), 0.100)
    assert settle_ns(time, ringing, T_FIRST, HOLD, levels) > 440


def test_settle_bad_input():
    levels = [0.100, 0.104]
    time, value = stepped(levels, [30e-9])
    with pytest.raises(ValueError):
        settle_ns(time, value, T_FIRST, HOLD, levels + [0.108])
    with pytest.raises(ValueError):
        settle_ns(time, value, T_FIRST, HOLD, [0.100])
    value[-1] = math.inf
    with pytest.raises(ValueError):
        settle_ns(time, value, T_FIRST, HOLD, levels)


def test_mean_level_uneven_steps():
    # a ramp sampled densely at its low end, then sparsely
    time = np.r_[np.linspace(0, 1e-9, 500), np.linspace(1.1e-9, 10e-9, 20)]
    value = 0.2 + 0.01 * time / 1e-9
    assert mean_level(time, value, 0, 10e-9) == pytest.approx(0.25, abs=1e-6)
    assert mean_level(time, value, 4e-9, 8e-9) == pytest.approx(0.26, abs=1e-6)


def test_mean_level_only_inside_window():
    time = np.linspace(0, 100e-9, 1001)
    value = np.where(time < 50e-9, 0.8, 0.0015)
    assert mean_level(time, value, 90e-9, 100e-9) == pytest.approx(0.0015, abs=1e-9)
    assert mean_level(time, value, 10e-9, 40e-9) == pytest.approx(0.8, abs=1e-9)


def test_mean_level_bad_input():
    time = np.linspace(0, 100e-9, 1001)
    value = np.full_like(time, 0.1)
    with pytest.raises(ValueError, match="empty window"):
        mean_level(time, value, 60e-9, 50e-9)
    with pytest.raises(ValueError, match="does not cover"):
        mean_level(time, value, 90e-9, 110e-9)
    value[950] = math.nan
    with pytest.raises(ValueError):
        mean_level(time, value, 90e-9, 100e-9)
    with pytest.raises(ValueError):
        mean_level(time[:-1], value[:-1] * 0 + 0.1, 90e-9, 100e-9)


F_TONE = 1.2e9
EDGE = 101e-9
SPAN = 100e-9


def enable_run(det_after, stop=1.1e-6):
    """TEST rising from 100 ns with 2 ns edges, DET at VSS before the edge and det_after(t) from its midpoint."""
    steps = np.resize([13e-12, 20e-12, 7e-12], math.ceil(stop / 13e-12))
    time = np.r_[0.0, np.cumsum(steps)]
    time = time[time <= stop]
    test = np.clip((time - 100e-9) / 2e-9, 0, 1) * 1.2
    after = time >= EDGE
    det = np.zeros_like(time)
    det[after] = det_after(time[after] - EDGE) + 3e-3 * np.sin(2 * np.pi * F_TONE * time[after])
    return time, test, det


def approach(start, settled, tau):
    return lambda elapsed: settled + (start - settled) * np.exp(-elapsed / tau)


@pytest.mark.parametrize("start, settled", [(0.0, 0.8), (0.82, 0.8)])
def test_enable_of_an_exponential_approach(start, settled):
    tau = 60e-9
    time, test, det = enable_run(approach(start, settled, tau))
    enable, level = enable_ns(time, test, det, F_TONE, SPAN)
    assert enable == pytest.approx(tau * 1e9 * math.log(abs(settled - start) / 0.9e-3), rel=0.01)
    assert level == pytest.approx(settled, abs=1e-6)


def test_enable_counts_a_late_disturbance():
    settle = approach(0.0, 0.8, 60e-9)
    time, test, det = enable_run(lambda elapsed: settle(elapsed) + np.where((elapsed > 550e-9) & (elapsed < 570e-9), 2e-3, 0.0))
    enable, _ = enable_ns(time, test, det, F_TONE, SPAN)
    assert enable == pytest.approx(570.0, abs=0.5)


def test_enable_band_and_edge():
    time, test, det = enable_run(approach(0.0, 0.8, 60e-9))
    enable, _ = enable_ns(time, test, det, F_TONE, SPAN, band=1.8e-3)
    assert enable == pytest.approx(60 * math.log(0.8 / 1.8e-3), rel=0.01)
    assert edge_midpoint(time, test) == pytest.approx(EDGE, abs=1e-12)


def test_enable_refuses_a_drifting_det():
    time, test, det = enable_run(approach(0.0, 0.8, 400e-9))
    with pytest.raises(ValueError, match="still drifts"):
        enable_ns(time, test, det, F_TONE, SPAN, drift=5e-3)

    # the halves of 900 to 1000 ns after the edge differ by about 0.5 mV
    time, test, det = enable_run(approach(0.0, 0.8, 150e-9))
    with pytest.raises(ValueError, match="still drifts"):
        enable_ns(time, test, det, F_TONE, SPAN)
    enable, _ = enable_ns(time, test, det, F_TONE, SPAN, drift=1e-3)
    assert 800 < enable < 1000


def test_enable_refuses_a_det_outside_the_band():
    # a 20 MHz swing of 2 mV about the settled value, at its crest at the end
    swing = lambda elapsed: 0.8 + 2e-3 * np.cos(2 * np.pi * 20e6 * (elapsed + EDGE - 1.1e-6))
    time, test, det = enable_run(swing)
    with pytest.raises(ValueError, match="never enters"):
        enable_ns(time, test, det, F_TONE, SPAN)


def test_enable_bad_input():
    time, test, det = enable_run(approach(0.0, 0.8, 60e-9))
    with pytest.raises(ValueError, match="whole number of periods"):
        enable_ns(time, test, det, F_TONE, 100.1e-9)
    with pytest.raises(ValueError, match="before TEST rises"):
        enable_ns(time, test, det, F_TONE, 1.05e-6)
    with pytest.raises(ValueError, match="does not rise"):
        enable_ns(time, np.zeros_like(test), det, F_TONE, SPAN)
    with pytest.raises(ValueError, match="does not rise"):
        enable_ns(time, test[::-1], det, F_TONE, SPAN)
    broken = det.copy()
    broken[1000] = math.nan
    with pytest.raises(ValueError):
        enable_ns(time, test, broken, F_TONE, SPAN)
    with pytest.raises(ValueError):
        enable_ns(time, test, det[:-1], F_TONE, SPAN)
