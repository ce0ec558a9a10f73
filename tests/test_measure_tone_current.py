import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure.tone_current import tone_current_figures

ROOT = Path(__file__).parent.parent
FREQUENCY = 1.2e9


def signals(m3_amplitude=1.5e-3, m4_amplitude=1.1e-3, out_amplitude=1.3e-3, tail=3.6e-3):
    time = np.arange(0, 250e-9, 5e-12)
    phase = 2 * math.pi * FREQUENCY * time
    half = tail / 2
    return time, {
        "m3": half + m3_amplitude * np.cos(phase),
        "m4": half - m4_amplitude * np.cos(phase),
        "tail": tail + 0.2e-3 * np.cos(2 * phase),
        "out_pin": out_amplitude * np.sin(phase + 0.4),
    }


def write(path, time, vectors):
    names = ["time", "m3", "m4", "tail", "out_pin"]
    columns = np.column_stack([time] + [vectors[name] for name in names[1:]])
    lines = [" " + " ".join(f"{name:<15}" for name in names)]
    lines += [" " + " ".join(f"{value: .10e}" for value in row) for row in columns]
    path.write_text("\n".join(lines) + "\n")


def run(folder, *arguments):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run(
        [sys.executable, "-m", "measure.post", "tone_current", *arguments],
        cwd=ROOT,
        env=environment,
        capture_output=True,
        text=True,
        timeout=60,
    )


def test_known_currents():
    time, vectors = signals()
    figures = tone_current_figures(time, vectors, FREQUENCY, 40e-9)
    assert figures["m3_tone_ma"] == pytest.approx(1.5, rel=1e-3)
    assert figures["m4_tone_ma"] == pytest.approx(1.1, rel=1e-3)
    assert figures["out_tone_ma"] == pytest.approx(1.3, rel=1e-3)
    assert figures["half_tail_ma"] == pytest.approx(1.8, rel=1e-3)
    assert figures["m3_share"] == pytest.approx(1.5 / 1.8, rel=1e-3)


def test_sides_kept_apart():
    time, vectors = signals(m3_amplitude=0.7e-3, m4_amplitude=1.6e-3)
    figures = tone_current_figures(time, vectors, FREQUENCY, 40e-9)
    assert figures["m3_tone_ma"] == pytest.approx(0.7, rel=1e-3)
    assert figures["m4_tone_ma"] == pytest.approx(1.6, rel=1e-3)
    assert figures["m3_share"] == pytest.approx(0.7 / 1.8, rel=1e-3)


def test_dead_tail_refused():
    time, vectors = signals(tail=0.0)
    vectors["tail"] = np.zeros_like(time)
    with pytest.raises(ValueError, match="no current"):
        tone_current_figures(time, vectors, FREQUENCY, 40e-9)


def test_subprocess(tmp_path):
    time, vectors = signals()
    write(tmp_path / "tone_current.dat", time, vectors)
    result = run(tmp_path, "--span", "40e-9")
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert list(printed) == ["m3_tone_ma", "m4_tone_ma", "out_tone_ma", "half_tail_ma", "m3_share"]
    assert float(printed["m3_share"]) == pytest.approx(1.5 / 1.8, rel=1e-3)


def test_missing_vector_subprocess(tmp_path):
    time, vectors = signals()
    write(tmp_path / "tone_current.dat", time, vectors)
    text = (tmp_path / "tone_current.dat").read_text().replace("out_pin", "out_xyz", 1)
    (tmp_path / "tone_current.dat").write_text(text)
    result = run(tmp_path, "--span", "40e-9")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "out_pin" in result.stderr


def test_missing_file_subprocess(tmp_path):
    result = run(tmp_path, "--span", "40e-9")
    assert result.returncode != 0
    assert result.stdout == ""
