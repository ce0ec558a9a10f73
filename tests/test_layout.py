import os
import re
import struct
import subprocess
from pathlib import Path

ROOT = Path(__file__).parent.parent
PYTHON = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")
KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout")


def run(script, *args, cwd, kit=True):
    env = dict(os.environ)
    env.pop("KLAYOUT_PATH", None)
    if kit:
        env["KLAYOUT_PATH"] = KIT
    return subprocess.run([PYTHON, str(ROOT / "layout" / script), *args], cwd=cwd, env=env,
                          capture_output=True, text=True)


def test_core_drawn_and_rf_path_printed(tmp_path):
    result = run("lna_core.py", cwd=tmp_path)
    assert result.returncode == 0, result.stderr
    assert (tmp_path / "build/layout/lna_core.gds").stat().st_size > 100_000
    total = float(re.search(r"total ([\d.]+) mohm", result.stdout).group(1))
    assert 40 < total < 100
    width, height = map(float, re.search(r"lna_core ([\d.]+) by ([\d.]+) um", result.stdout).groups())
    assert 400 < width < 700 and 150 < height < 300

    png = tmp_path / "core.png"
    result = run("plot.py", str(tmp_path / "build/layout/lna_core.gds"), str(png), cwd=tmp_path)
    assert result.returncode == 0, result.stderr
    header = png.read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    assert struct.unpack(">II", header[16:24])[0] == 1000
    assert png.stat().st_size < 150_000


def test_cd1_covers_rd1_and_rd2_alike(tmp_path):
    result = run("lna_core.py", cwd=tmp_path)
    assert result.returncode == 0, result.stderr
    rd1, rd2 = map(float, re.search(r"CD1 over the RD bars: ([\d.]+)% of RD1, ([\d.]+)% of RD2",
                                    result.stdout).groups())
    assert rd1 == rd2


def test_core_without_kit_fails(tmp_path):
    assert run("lna_core.py", cwd=tmp_path, kit=False).returncode != 0
    assert not (tmp_path / "build/layout/lna_core.gds").exists()


def test_plot_without_layout_fails(tmp_path):
    result = run("plot.py", str(tmp_path / "none.gds"), str(tmp_path / "core.png"), cwd=tmp_path)
    assert result.returncode != 0
    assert not (tmp_path / "core.png").exists()
