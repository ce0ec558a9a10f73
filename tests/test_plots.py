import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).parent.parent
spec = importlib.util.spec_from_file_location("plots", ROOT / "doc" / "plots.py")
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)

POST_LOG = """monotonic = 1
slope_min_mv_db = 3.5
det_m36dbm_mv = 812.5
det_m40dbm_mv = 800.25
det_p2dbm_mv = 990
det_m38dbm_mv = 805
"""


def write_log(tmp_path, text):
    path = tmp_path / "post.log"
    path.write_text(text)
    return path


def test_detector_levels_sorted_by_power(tmp_path):
    power, level = plots.detector_levels(write_log(tmp_path, POST_LOG))
    np.testing.assert_array_equal(power, [-40, -38, -36, 2])
    np.testing.assert_array_equal(level, [800.25, 805, 812.5, 990])


def test_detector_levels_in_either_order(tmp_path):
    lines = POST_LOG.splitlines()
    reverse = write_log(tmp_path, "\n".join(reversed(lines)) + "\n")
    power, level = plots.detector_levels(reverse)
    np.testing.assert_array_equal(power, [-40, -38, -36, 2])
    np.testing.assert_array_equal(level, [800.25, 805, 812.5, 990])


@pytest.mark.parametrize(
    "text, message",
    [
        (POST_LOG.replace("805", "80S"), "holds no number"),
        (POST_LOG.replace("= 805", "="), "holds no number"),
        (POST_LOG.replace("805", "nan"), "not finite"),
        (POST_LOG.replace("det_m38", "det_m40"), "appears twice"),
        ("monotonic = 1\ndet_m40dbm_mv = 800\n", "fewer than 2"),
    ],
)
def test_detector_levels_bad_log(tmp_path, text, message):
    with pytest.raises(ValueError, match=message):
        plots.detector_levels(write_log(tmp_path, text))


def test_detector_levels_missing_log(tmp_path):
    with pytest.raises(ValueError, match="cannot read"):
        plots.detector_levels(tmp_path / "post.log")


def write_loop(folder, corner, columns):
    path = folder / "loop" / corner / "loop.dat"
    path.parent.mkdir(parents=True)
    header = ["frequency"] + ["loop_gain"] * (len(columns) - 1)
    rows = np.column_stack(columns)
    path.write_text(" ".join(header) + "\n" + "".join(" ".join(f"{value:.8e}" for value in row) + "\n" for row in rows))


def test_loop_curves(tmp_path):
    frequency = np.logspace(6, 10, 50)
    gain = 10.0 / (1 + 1j * frequency / 1e8)
    for corner in plots.CORNERS:
        write_loop(tmp_path, corner, [frequency, gain.real, gain.imag])
    plots.loop_curves(tmp_path, tmp_path / "loop.png")
    assert (tmp_path / "loop.png").read_bytes()[:4] == b"\x89PNG"


def test_loop_curves_missing_corner(tmp_path):
    frequency = np.logspace(6, 10, 50)
    gain = 10.0 / (1 + 1j * frequency / 1e8)
    write_loop(tmp_path, "typical", [frequency, gain.real, gain.imag])
    with pytest.raises(ValueError, match="cannot read"):
        plots.loop_curves(tmp_path, tmp_path / "loop.png")


def test_loop_curves_real_loop_gain(tmp_path):
    frequency = np.logspace(6, 10, 50)
    for corner in plots.CORNERS:
        write_loop(tmp_path, corner, [frequency, np.full_like(frequency, 3.0)])
    with pytest.raises(ValueError, match="real"):
        plots.loop_curves(tmp_path, tmp_path / "loop.png")
