from pathlib import Path

import numpy as np
import pytest

from measure.wrdata import read_wrdata

CASES = Path(__file__).parent / "cases"

SP_HEADER = " frequency         S_1_1             S_1_1             S_2_1             S_2_1             S_1_2             S_1_2             S_2_2             S_2_2            \n"
SP_ROW = " 1.0000000000e+08  1.9981057090e-01 -1.0049525837e-02  7.9971585635e-01 -1.5074288756e-02  7.9971585635e-01 -1.5074288756e-02  1.9957378453e-01 -2.2611433133e-02 \n"

AC_TEXT = """\
 frequency       v(out)          v(out)          vdb(out)       
 1.00000000e+05  7.16956800e-01 -4.50477243e-01 -1.44507012e+00 
 5.50000000e+05  7.72664889e-02 -2.67013817e-01 -1.11200882e+01 
 1.00000000e+06  2.47045230e-02 -1.55223096e-01 -1.60722353e+01 
"""


def write(tmp_path, text):
    path = tmp_path / "bench.dat"
    path.write_text(text)
    return path


def test_complex_vectors(tmp_path):
    scale, vectors = read_wrdata(write(tmp_path, SP_HEADER + SP_ROW))
    assert scale.tolist() == [1e8]
    assert list(vectors) == ["S_1_1", "S_2_1", "S_1_2", "S_2_2"]
    assert vectors["S_1_1"][0] == pytest.approx(1.9981057090e-01 - 1.0049525837e-02j, abs=1e-15)
    assert vectors["S_2_2"][0] == pytest.approx(1.9957378453e-01 - 2.2611433133e-02j, abs=1e-15)


def test_real_and_complex_mixed(tmp_path):
    scale, vectors = read_wrdata(write(tmp_path, AC_TEXT))
    np.testing.assert_array_equal(scale, [1e5, 5.5e5, 1e6])
    assert np.iscomplexobj(vectors["v(out)"])
    assert not np.iscomplexobj(vectors["vdb(out)"])
    assert vectors["v(out)"][1] == pytest.approx(7.72664889e-02 - 2.67013817e-01j)
    np.testing.assert_allclose(vectors["vdb(out)"], [-1.44507012, -11.1200882, -16.0722353])


def test_requested_names_ignore_case(tmp_path):
    _, vectors = read_wrdata(write(tmp_path, AC_TEXT), ["VDB(out)"])
    assert list(vectors) == ["VDB(out)"]
    assert vectors["VDB(out)"][2] == pytest.approx(-16.0722353)


def test_simulator_noise_file():
    frequency, vectors = read_wrdata(CASES / "attenuator_noise.dat", ["inoise_spectrum", "onoise_spectrum"])
    np.testing.assert_array_equal(frequency, [4e8, 1.05e9, 1.7e9])
    np.testing.assert_allclose(vectors["inoise_spectrum"], 1.54994465e-09)
    np.testing.assert_allclose(vectors["onoise_spectrum"], 3.87486163e-10)


@pytest.mark.parametrize(
    "text",
    [
        "",
        " \n\n",
        " time v\n",
        " 0 1\n 1 2\n",
        " time v\n 0 1\n 1\n",
        " time v\n 0 1\n 1 2 3\n",
        " time v\n 0 1\n 1 2x\n",
        " time v\n 0 1\n 1 nan\n",
        " time v\n 0 1\n 1 -inf\n",
        " time v\n 1 1\n 0 2\n",
        " time a a a\n 0 1 2 3\n",
        " time a b a\n 0 1 2 3\n",
        " time\n 0\n",
    ],
    ids=[
        "empty",
        "blank",
        "no rows",
        "no header",
        "short row",
        "long row",
        "not a number",
        "nan",
        "infinite",
        "falling scale",
        "three columns",
        "repeated name",
        "no vector",
    ],
)
def test_garbled_file(tmp_path, text):
    with pytest.raises(ValueError):
        read_wrdata(write(tmp_path, text))


def test_missing_file(tmp_path):
    with pytest.raises(ValueError, match="cannot read"):
        read_wrdata(tmp_path / "absent.dat")


def test_missing_vector(tmp_path):
    with pytest.raises(ValueError, match="missing vector v\\(in\\)"):
        read_wrdata(write(tmp_path, AC_TEXT), ["v(out)", "v(in)"])
