import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
spec = importlib.util.spec_from_file_location("mismatch_bench", ROOT / "benches" / "mismatch.py")
mismatch = importlib.util.module_from_spec(spec)
spec.loader.exec_module(mismatch)

HEADER = """* slow sample 3
.lib /kit/models/cornerMOSlv.lib mos_ss_mismatch
.lib /kit/models/cornerRES.lib res_wcs_mismatch
.lib /kit/models/cornerCAP.lib cap_wcs_mismatch
.lib /kit/models/cornerDIO.lib dio_ss
.option seed=3
.temp 85
"""


def test_nominal_sections():
    text = mismatch.nominal(HEADER)
    assert ".lib /kit/models/cornerMOSlv.lib mos_ss\n" in text
    assert ".lib /kit/models/cornerRES.lib res_wcs\n" in text
    assert ".lib /kit/models/cornerCAP.lib cap_wcs\n" in text
    assert "dio_ss" in text and ".temp 85" in text
    assert "mismatch" not in text


def test_nominal_leaves_no_mismatch_section():
    with pytest.raises(ValueError):
        mismatch.nominal(HEADER + ".include /kit/models/sg13g2_moslv_mismatch.lib\n")


def analyses(body):
    return [line.strip() for line in body.splitlines() if line.split()[:1] == ["sp"]]


def test_sp_body_sweeps_only_near_1g2():
    deck = "\n".join((ROOT / "benches" / "sp.spice").read_text().splitlines()[1:])
    body = mismatch.sp_body()
    assert len(analyses(deck)) == 1 and analyses(deck)[0] != "sp lin 3 1.1e9 1.3e9"
    assert analyses(body) == ["sp lin 3 1.1e9 1.3e9"]
    assert len(body.splitlines()) == len(deck.splitlines())
    assert f".include {ROOT}/circuits/lna_top.spice" in body


@pytest.mark.parametrize("sweep", ["sp dec 40 1e8 1e10", "sp lin 199 1e8 1e10", "SP OCT 10 1e8 1e10", "  sp lin 5 0.2g 1.8g"])
def test_replace_sweep_of_any_type(sweep):
    body = f"* sp sweep of the bench\n.control\nop\n{sweep}\nwrdata sp.dat S_2_1\n.endc"
    replaced = mismatch.replace_sweep(body, "lin 3 1.1e9 1.3e9")
    lines = replaced.splitlines()
    assert lines[3].strip().lower() == "sp lin 3 1.1e9 1.3e9"
    assert lines[:3] + lines[4:] == body.splitlines()[:3] + body.splitlines()[4:]


@pytest.mark.parametrize("count", [0, 2])
def test_replace_sweep_needs_exactly_one(count):
    body = ".control\n" + "sp lin 199 1e8 1e10\n" * count + "wrdata sp.dat S_2_1\n.endc"
    with pytest.raises(ValueError, match=f"{count} sp analyses"):
        mismatch.replace_sweep(body, "lin 3 1.1e9 1.3e9")


def test_replace_sweep_leaves_other_analyses():
    body = ".control\nac dec 40 1e8 1e10\nnoise v(load) vsource lin 27 0.4e9 1.7e9\nsp dec 40 1e8 1e10\n.endc"
    replaced = mismatch.replace_sweep(body, "lin 3 1.1e9 1.3e9")
    assert replaced.splitlines()[1:3] == ["ac dec 40 1e8 1e10", "noise v(load) vsource lin 27 0.4e9 1.7e9"]
    assert replaced.splitlines()[3] == "sp lin 3 1.1e9 1.3e9"
