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


def test_sp_body_sweeps_only_near_1g2():
    body = mismatch.sp_body()
    assert "sp lin 3 1.1e9 1.3e9" in body
    assert "sp dec" not in body
    assert f".include {ROOT}/circuits/lna_top.spice" in body
