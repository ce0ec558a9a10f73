import subprocess
import sys
from pathlib import Path

import pytest

from layout.merge_fingers import main, merge

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent


def devices(lines):
    return {line.split()[0]: line.split() for line in lines if line.startswith("X")}


def params(fields):
    return dict(field.split("=") for field in fields if "=" in field)


def test_fingers_in_both_orders_merge():
    text, before, after = merge((CASES / "extracted_fingers.spice").read_text().splitlines())
    assert (before, after) == (5, 3)
    merged = devices(text)
    assert merged["X0"][1:6] == ["D", "G", "S", "B", "sg13_lv_nmos"]
    values = params(merged["X0"])
    assert values["ng"] == "3"
    assert values["w"] == "6u"
    # X1 is reversed, so its as belongs to the drain D
    assert values["ad"] == "1.14p"
    assert values["as"] == "1.44p"
    assert values["pd"] == "7.14u"
    assert values["ps"] == "9.44u"


def test_other_gate_and_length_stay_apart():
    text, _, _ = merge((CASES / "extracted_fingers.spice").read_text().splitlines())
    merged = devices(text)
    assert params(merged["X3"])["ng"] == "1"
    assert params(merged["X4"])["l"] == "0.26u"
    assert merged["X5"][-3:] == ["l=3.1u", "w=1u", "b=0"]
    assert [line for line in text if line.startswith("Cw")] == ["Cw0 D G 1.5e-15", "Cw1 S B 2.5f"]


def test_counts_noted(tmp_path):
    target = tmp_path / "merged.spice"
    main(CASES / "extracted_fingers.spice", target)
    assert "* MOS finger devices merged: 5 before, 3 after" in target.read_text().splitlines()


def test_garbled_line_fails():
    with pytest.raises(ValueError, match="line 4"):
        merge((CASES / "extracted_garbled.spice").read_text().splitlines())


def test_missing_input_fails(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "layout/merge_fingers.py"), str(tmp_path / "none.spice"),
                             str(tmp_path / "out.spice")], capture_output=True)
    assert result.returncode != 0
