import subprocess
import sys
from pathlib import Path

import pytest

from layout.merge_fingers import main, merge

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent


def merged_case():
    lines = (CASES / "extracted_fingers.spice").read_text().splitlines()
    text, before, after = merge(lines)
    return lines, text, before, after


def mos(lines):
    return {line.split()[0]: line for line in lines if line.startswith("X") and "sg13_lv_" in line}


def test_each_group_is_its_finger_with_m():
    lines, text, _, _ = merged_case()
    fingers = mos(lines)
    merged = mos(text)
    assert merged["X0"] == fingers["X0"] + " m=2"
    assert merged["X1"] == fingers["X1"] + " m=3"
    assert merged["X3"] == fingers["X3"] + " m=1"
    assert merged["X4"] == fingers["X4"] + " m=1"
    assert merged["X7"] == fingers["X7"] + " m=1"
    assert set(merged) == {"X0", "X1", "X3", "X4", "X7"}


def test_reversed_finger_merges_only_with_its_areas_on_its_nets():
    # X6 is X0 reversed with its areas on the same nets; X7 is reversed with the
    # edge area on the other net, so it is another finger
    _, text, _, _ = merged_case()
    merged = mos(text)
    assert merged["X0"].endswith(" m=2")
    assert merged["X7"].endswith(" m=1")


def test_fingers_that_differ_stay_apart():
    _, text, before, after = merged_case()
    assert (before, after) == (8, 5)
    merged = mos(text)
    assert merged["X3"].split()[1:4] == ["D", "S", "G"]
    assert "l=0.26u" in merged["X4"]
    assert "X5 D S B rppd l=3.1u w=1u b=0" in text
    assert [line for line in text if line.startswith("Cw")] == ["Cw0 D G 1.5e-15", "Cw1 S B 2.5f"]


def test_finger_count_kept():
    _, text, before, _ = merged_case()
    assert sum(int(line.rsplit("m=", 1)[1]) for line in mos(text).values()) == before


def test_counts_noted(tmp_path):
    target = tmp_path / "merged.spice"
    main(CASES / "extracted_fingers.spice", target)
    assert "* MOS finger devices merged: 8 before, 5 after" in target.read_text().splitlines()


def test_finger_with_m_refused():
    with pytest.raises(ValueError, match="line 2"):
        merge([".subckt block D G S B", "X0 D G S B sg13_lv_nmos ad=1p pd=1u as=1p ps=1u w=1u l=0.13u m=2"])


def test_garbled_line_fails():
    with pytest.raises(ValueError, match="line 4"):
        merge((CASES / "extracted_garbled.spice").read_text().splitlines())


def test_missing_input_fails(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "layout/merge_fingers.py"), str(tmp_path / "none.spice"),
                             str(tmp_path / "out.spice")], capture_output=True)
    assert result.returncode != 0
