import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc"))

import datasheet  # noqa: E402
import rst  # noqa: E402


def test_worst_is_nearest_its_limit_in_either_order():
    spec = {"min": 10.0}
    assert datasheet.worst(spec, {"typical": 16.0, "slow": 13.9}) == ("slow", 13.9)
    assert datasheet.worst(spec, {"slow": 13.9, "typical": 16.0}) == ("slow", 13.9)
    spec = {"min": -0.5, "max": 0.5}
    assert datasheet.worst(spec, {"typical": -0.43, "slow_cold": -1.12, "fast": 0.2}) == ("slow_cold", -1.12)
    assert datasheet.worst({"max": -8.0}, {"fast": -13.9, "slow": -22.8}) == ("fast", -13.9)


def test_holds_and_source():
    assert datasheet.holds({"min": -0.5, "max": 0.5}, 0.5)
    assert not datasheet.holds({"min": -0.5, "max": 0.5}, -0.51)
    assert datasheet.source({"name": "model_s11", "figure": "model.s11_db"}) == "model"
    assert datasheet.source({"name": "s21", "figure": "sp.s21_min_db"}) == "extracted core"


def test_printed_figures(tmp_path):
    log = tmp_path / "post.log"
    log.write_text("note: a run\ngain_40_db = 16.5\n  compression_db = -0.42 \nnot = a number\n")
    assert rst.printed(log) == {"gain_40_db": 16.5, "compression_db": -0.42}
    log.write_text("nothing here\n")
    with pytest.raises(ValueError):
        rst.printed(log)
    with pytest.raises(OSError):
        rst.printed(tmp_path / "missing.log")


def test_table_rows():
    lines = rst.table([["a", "b"], ["1", "2"]])
    assert lines[:3] == [".. list-table::", "   :header-rows: 1", ""]
    assert lines[3:] == ["   * - a", "     - b", "   * - 1", "     - 2"]
