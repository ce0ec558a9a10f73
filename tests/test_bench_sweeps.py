import math
import re
from pathlib import Path

import numpy as np
import pytest

from measure.window import EDGE_TOLERANCE

ROOT = Path(__file__).resolve().parent.parent
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3}
BAND_POINTS = (0.4e9, 1.2e9, 1.7e9)


def number(text):
    match = re.fullmatch(r"([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(t|g|meg|k)?(?:hz)?", text.lower())
    if not match:
        raise ValueError(f"{text!r} is not a SPICE number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def points(words):
    """Frequencies of an ngspice sweep given as its words from the sweep type on."""
    kind, count, start, stop = words[0].lower(), int(words[1]), number(words[2]), number(words[3])
    if kind == "lin":
        return np.linspace(start, stop, count)
    base = {"dec": 10.0, "oct": 2.0}[kind]
    steps = math.floor(count * math.log(stop / start, base) * (1 + 1e-9))
    return start * base ** (np.arange(steps + 1) / count)


def sweeps(deck, analysis):
    """Frequencies of every sweep of one analysis in a deck, title line skipped."""
    lines = (ROOT / "benches" / deck).read_text().splitlines()[1:]
    found = []
    for line in lines:
        words = line.split()
        if words[:1] != [analysis]:
            continue
        kind = next(i for i, word in enumerate(words) if word.lower() in ("dec", "oct", "lin"))
        found.append(points(words[kind:kind + 4]))
    if not found:
        raise ValueError(f"{deck} has no {analysis} analysis")
    return found


def held(frequency, grid):
    return bool(np.any(np.abs(grid - frequency) <= EDGE_TOLERANCE * frequency))


def test_sweep_points_known_answers():
    linear = points(["lin", "199", "1e8", "1e10"])
    assert len(linear) == 199
    np.testing.assert_allclose(np.diff(linear), 50e6)

    decade = points(["dec", "40", "0.1g", "10g"])
    assert len(decade) == 81
    assert decade[-1] == pytest.approx(1e10)
    assert len(points(["oct", "10", "1e9", "4e9"])) == 21


def test_former_decade_sweep_lacks_the_edges():
    grid = points(["dec", "40", "1e8", "1e10"])
    assert not held(0.4e9, grid)
    assert not held(1.7e9, grid)


@pytest.mark.parametrize("deck", ["sp.spice", "float_test.spice"])
def test_sp_sweep_holds_the_band(deck):
    (grid,) = sweeps(deck, "sp")
    for frequency in BAND_POINTS:
        assert held(frequency, grid), f"{deck} has no point at {frequency:g} Hz"

    # mu_min reads 0.1 to 10 GHz
    assert held(0.1e9, grid) and held(10e9, grid)
    assert grid[0] == pytest.approx(0.1e9) and grid[-1] == pytest.approx(10e9)


def test_noise_sweeps_hold_the_band():
    grids = sweeps("noise.spice", "noise")
    assert len(grids) == 2
    for grid in grids:
        for frequency in BAND_POINTS:
            assert held(frequency, grid), f"noise.spice has no point at {frequency:g} Hz"
