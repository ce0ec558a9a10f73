import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
spec = importlib.util.spec_from_file_location("mismatch_long", ROOT / "doc" / "mismatch_long.py")
mismatch_long = importlib.util.module_from_spec(spec)
spec.loader.exec_module(mismatch_long)


def test_limits_of_the_locked_row():
    assert mismatch_long.row_limits() == (-1, 1)


def test_read_samples_keeps_a_failed_one():
    samples = mismatch_long.read_samples(CASES / "mismatch_values.csv")
    assert samples == {1: 0.25, 2: -0.5, 3: None, 4: 1.25, 6: -1.5}


def test_summary_counts_failed_and_outside():
    samples = {1: 0.25, 2: -0.5, 3: None, 4: 1.25, 6: -1.5}
    result = mismatch_long.summary(samples, 7, -1, 1)
    assert result["ran"] == 4
    assert result["failed"] == [3, 5, 7]
    assert result["minimum"] == -1.5
    assert result["maximum"] == 1.25
    assert result["mean"] == pytest.approx(-0.125)
    assert result["deviation"] == pytest.approx(1.163687, abs=1e-6)
    assert result["outside"] == [(4, 1.25), (6, -1.5)]


def test_summary_worst_in_both_orders():
    for values in ([0.3, -0.2, 0.1], [0.1, -0.2, 0.3], [-0.2, 0.3, 0.1]):
        result = mismatch_long.summary(dict(enumerate(values, start=1)), 3, -1, 1)
        assert (result["minimum"], result["maximum"]) == (-0.2, 0.3)
        assert result["outside"] == []
        assert result["failed"] == []


def test_summary_one_sided_limits():
    samples = {1: -2.0, 2: 2.0}
    assert mismatch_long.summary(samples, 2, low=-1)["outside"] == [(1, -2.0)]
    assert mismatch_long.summary(samples, 2, high=1)["outside"] == [(2, 2.0)]


def test_summary_refuses_samples_beyond_the_count():
    with pytest.raises(ValueError, match="outside 1 to 2"):
        mismatch_long.summary({1: 0.1, 2: 0.2, 3: 0.3}, 2, -1, 1)


def test_report_and_histogram(tmp_path):
    rst = tmp_path / "mismatch_long.rst"
    png = tmp_path / "lna_mismatch.png"
    result = mismatch_long.main(CASES / "mismatch_values.csv", 6, "signoff sim signoff/lna.toml mismatch --samples 6", rst, png)
    assert result["failed"] == [3, 5]

    text = rst.read_text()
    assert "    signoff sim signoff/lna.toml mismatch --samples 6\n" in text
    assert "   * - Samples that ran\n     - 4\n" in text
    assert "   * - Samples that failed to run\n     - 2 (3, 5)\n" in text
    assert "   * - Least s21_dev_db\n     - -1.500 dB\n" in text
    assert "   * - Greatest s21_dev_db\n     - 1.250 dB\n" in text
    assert "   * - Samples outside the row's limits\n     - 2 (4 (1.250 dB), 6 (-1.500 dB))\n" in text
    assert png.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_missing_values_file(tmp_path):
    with pytest.raises(OSError):
        mismatch_long.read_samples(tmp_path / "values.csv")


def test_garbled_where(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\ns21_mismatch,slow smaple 1,0.1,dB,schematic\n")
    with pytest.raises(ValueError, match="not a slow sample"):
        mismatch_long.read_samples(path)


def test_no_sample_ran(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\ns21_mismatch,slow sample 1,nan,dB,schematic\n")
    with pytest.raises(ValueError, match="no sample"):
        mismatch_long.main(path, 1, "command", tmp_path / "a.rst", tmp_path / "a.png")
