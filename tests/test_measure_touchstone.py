import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
import skrf

from measure.touchstone import main, write_touchstone

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"

# the rows of amplifier_sp.dat as S11, S21, S12, S22
FREQUENCY = [1e8, 1e9, 1e10]
S = [
    [0.10 - 0.20j, 4.00 + 1.00j, 0.010 + 0.000j, 0.80 + 0.05j],
    [0.05 - 0.30j, 3.00 - 2.00j, 0.020 + 0.010j, 0.70 - 0.10j],
    [-0.40 + 0.10j, 0.50 - 0.25j, 0.050 - 0.020j, 0.30 - 0.60j],
]


def test_amplifier_round_trip(tmp_path):
    path = write_touchstone(CASES / "amplifier_sp.dat", tmp_path / "lna_case.s2p")
    net = skrf.Network(str(path))

    np.testing.assert_allclose(net.f, FREQUENCY, rtol=1e-12)
    np.testing.assert_allclose(net.z0, 50.0)
    for index, (s11, s21, s12, s22) in enumerate(S):
        np.testing.assert_allclose(net.s[index], [[s11, s12], [s21, s22]], atol=1e-12)

    # S21 at 1 GHz is 11.1 dB and S12 -33.0 dB
    assert 20 * math.log10(abs(net.s[1, 1, 0])) == pytest.approx(11.139, abs=1e-3)
    assert 20 * math.log10(abs(net.s[1, 0, 1])) == pytest.approx(-33.010, abs=1e-3)


def test_attenuator_from_simulator(tmp_path):
    net = skrf.Network(str(write_touchstone(CASES / "attenuator_sp.dat", tmp_path / "pad.s2p")))
    assert len(net.f) == 17
    np.testing.assert_allclose(20 * np.log10(np.abs(net.s[:, 1, 0])), -6.0206, atol=1e-4)
    np.testing.assert_allclose(20 * np.log10(np.abs(net.s[:, 0, 1])), -6.0206, atol=1e-4)
    assert np.all(np.abs(net.s[:, 0, 0]) < 1e-6)


def test_garbled_input(tmp_path):
    garbled = tmp_path / "sp.dat"
    garbled.write_text((CASES / "amplifier_sp.dat").read_text().replace("4.00000000e+00", "4.000e+00e", 1))
    with pytest.raises(ValueError, match="not a number"):
        write_touchstone(garbled, tmp_path / "lna.s2p")
    assert not (tmp_path / "lna.s2p").exists()


def test_missing_input(tmp_path):
    with pytest.raises(ValueError, match="cannot read"):
        write_touchstone(tmp_path / "sp.dat", tmp_path / "lna.s2p")


def test_wrong_suffix(tmp_path):
    with pytest.raises(ValueError, match="s2p"):
        write_touchstone(CASES / "amplifier_sp.dat", tmp_path / "lna.s1p")


def test_command_line(tmp_path, capsys):
    assert main([str(CASES / "amplifier_sp.dat"), str(tmp_path / "out" / "lna.s2p")]) == 0
    assert skrf.Network(str(tmp_path / "out" / "lna.s2p")).s[0, 1, 0] == pytest.approx(4.0 + 1.0j)

    assert main([str(tmp_path / "none.dat"), str(tmp_path / "none.s2p")]) == 1
    assert "none.dat" in capsys.readouterr().err


def test_command_line_subprocess_fails_on_missing_file(tmp_path):
    result = subprocess.run(
        [sys.executable, "-m", "measure.touchstone", str(tmp_path / "sp.dat"), str(tmp_path / "lna.s2p")],
        cwd=ROOT,
        capture_output=True,
        text=True,
        timeout=60,
    )
    assert result.returncode != 0
    assert "sp.dat" in result.stderr
