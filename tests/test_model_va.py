import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from measure import sparams, tone
from measure.wrdata import read_wrdata
from model import fit
from tests.test_model_fit import TERMS, TRUE

ROOT = Path(__file__).resolve().parent.parent
SOURCE = (ROOT / "model" / "lna.va").read_text()


def test_model_uses_no_event_or_delay_operator():
    code = re.sub(r"//.*", "", SOURCE)
    for word in ("cross", "timer", "transition", "idtmod", "absdelay", "@"):
        assert word not in code


def test_card_names_every_parameter_of_the_model():
    declared = set(re.findall(r"\bparameter real (\w+)", SOURCE))
    card = dict(TRUE, v_sat=0.27, e_n=0.6e-9, i_n=11e-12, gm_v=-0.01, **fit.linear_terms())
    assert set(card) == declared


def test_model_in_ngspice_matches_its_equations(tmp_path):
    # the compiled model, between ideal 50 ohm ports, against the nodal solution of fit.py
    result = subprocess.run(["openvaf", str(ROOT / "model" / "lna.va"), "-o", str(tmp_path / "lna_model.osdi")], capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    card = dict(TRUE, v_sat=0.27, e_n=0.6e-9, i_n=11e-12)
    (tmp_path / ".spiceinit").write_text(f"osdi {tmp_path / 'lna_model.osdi'}\n")
    (tmp_path / "run.sp").write_text(
        "model against its equations\n"
        + fit.model_card(card)
        + "nmodel in out 0 0 lna_fit\n"
        "vport1 in 0 dc 0 ac 1 portnum 1 z0 50\n"
        "vport2 out 0 dc 0 ac 1 portnum 2 z0 50\n"
        ".control\nsp lin 14 0.4e9 1.7e9\nset wr_singlescale\nset wr_vecnames\n"
        "wrdata sp.dat S_1_1 S_2_1 S_1_2 S_2_2\n.endc\n.end\n"
    )
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    network = sparams.load_network(tmp_path / "sp.dat")

    y = fit.two_port(card, network.f) * 50
    identity = np.eye(2)
    s = (identity - y) @ np.linalg.inv(identity + y)
    assert np.max(np.abs(network.s - s)) < 1e-4
    assert sparams.db(s[:, 1, 0]).min() > 10


def test_model_two_tone_matches_its_volterra_solution(tmp_path):
    # the compiled model's third-order products between ideal 50 ohm ports at
    # -40 dBm a tone, against fit.py's Volterra solution of the same equations
    result = subprocess.run(["openvaf", str(ROOT / "model" / "lna.va"), "-o", str(tmp_path / "lna_model.osdi")], capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    card = dict(TRUE, v_sat=0.27, e_n=0.6e-9, i_n=11e-12, gm_v=-0.01, **TERMS, f_w=fit.DERIVATIVE_HZ)
    emf = tone.emf_amplitude(-40)
    (tmp_path / ".spiceinit").write_text(f"osdi {tmp_path / 'lna_model.osdi'}\n")
    (tmp_path / "run.sp").write_text(
        "model two-tone against its equations\n"
        + fit.model_card(card)
        + "nmodel in out 0 0 lna_fit\n"
        f"vtone1 emf mid dc 0 sin(0 {emf} 1.2e9)\n"
        f"vtone2 mid 0 dc 0 sin(0 {emf} 1.22e9)\n"
        "rsource emf in 50\nrload out 0 50\n"
        ".control\noption method=gear reltol=1e-4\ntran 5p 200n 0 5p\nset wr_singlescale\nset wr_vecnames\n"
        "wrdata tone.dat v(out)\n.endc\n.end\n"
    )
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    time, vectors = read_wrdata(tmp_path / "tone.dat", ["v(out)"])
    simulated = tone.iip3_dbm(time, vectors["v(out)"], -40, *fit.TONES, 100e-9, 200e-9)
    assert simulated == pytest.approx(fit.closed_loop_iip3(card, card, -40), abs=0.1)
