import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import post
from measure.tone import emf_amplitude

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
BOLTZMANN = 1.380649e-23


def write(path, names, columns):
    rows = np.column_stack(columns)
    lines = [" " + " ".join(f"{name:<15}" for name in names)]
    lines += [" " + " ".join(f"{value: .8e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def figures(text):
    pairs = [line.split(" = ") for line in text.splitlines()]
    return {name: float(value) for name, value in pairs}


def run(folder, *arguments):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run(
        [sys.executable, "-m", "measure.post", *arguments],
        cwd=ROOT,
        env=environment,
        capture_output=True,
        text=True,
        timeout=60,
    )


def db(value):
    return 20 * math.log10(abs(value))


def shunt_c_s21(f):
    return 2 / (2 + 2j * math.pi * f * 5e-12 * 50)


def test_sp_subprocess(tmp_path):
    shutil.copy(CASES / "shunt_c_sp.dat", tmp_path / "sp.dat")
    result = run(tmp_path, "sp")
    assert result.returncode == 0, result.stderr
    printed = figures(result.stdout)
    assert list(printed) == [
        "s21_min_db", "s21_ripple_db", "s11_max_db", "mu_min", "mu_min_ghz", "mu_prime_min",
        "mu_prime_min_ghz", "s21_1g2_db",
    ]
    assert printed["s21_min_db"] == pytest.approx(db(shunt_c_s21(1.7e9)), abs=1e-6)
    assert printed["s21_ripple_db"] == pytest.approx(db(shunt_c_s21(0.4e9)) - db(shunt_c_s21(1.7e9)), abs=1e-6)
    assert printed["mu_min"] == pytest.approx(1.0, abs=1e-6)
    assert printed["mu_prime_min"] == pytest.approx(1.0, abs=1e-6)
    assert printed["s21_1g2_db"] == pytest.approx(db(shunt_c_s21(1.2e9)), abs=1e-6)


def test_garbled_subprocess(tmp_path):
    text = (CASES / "shunt_c_sp.dat").read_text().splitlines()
    text[40] = text[40][:60]
    (tmp_path / "sp.dat").write_text("\n".join(text) + "\n")
    result = run(tmp_path, "sp")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "line 41" in result.stderr


def test_sp_without_band_edge_subprocess(tmp_path):
    lines = (CASES / "shunt_c_sp.dat").read_text().splitlines()
    kept = [line for line in lines if not line.startswith(" 1.70000000e+09")]
    assert len(kept) == len(lines) - 1
    (tmp_path / "sp.dat").write_text("\n".join(kept) + "\n")
    result = run(tmp_path, "sp")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "no point at the upper band edge, 1.7e+09 Hz" in result.stderr


def test_missing_file_subprocess(tmp_path):
    result = run(tmp_path, "det")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "det.dat" in result.stderr


def call(monkeypatch, capsys, folder, *arguments):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    code = post.main(list(arguments))
    output = capsys.readouterr()
    return code, output.out, output.err


def test_noise(tmp_path, monkeypatch, capsys):
    frequency = [0.3e9, 0.4e9, 1.0e9, 1.7e9, 1.8e9]
    unit = 4 * BOLTZMANN * 290 * 50
    full = np.sqrt((np.array([10.0, 3.0, 4.0, 2.0, 10.0]) - 1) * unit)
    nodet = np.sqrt((np.array([1.0, 2.5, 3.0, 2.0, 1.0]) - 1) * unit)
    write(tmp_path / "noise.dat", ["frequency", "inoise_full", "inoise_nodet"], [frequency, full, nodet])

    code, out, err = call(monkeypatch, capsys, tmp_path, "noise")
    assert code == 0, err
    printed = figures(out)
    assert printed["nf_max_db"] == pytest.approx(10 * math.log10(4), abs=1e-6)
    assert printed["det_cost_db"] == pytest.approx(10 * math.log10(4 / 3), abs=1e-6)


def test_noise_missing_vector(tmp_path, monkeypatch, capsys):
    write(tmp_path / "noise.dat", ["frequency", "inoise_full"], [[0.4e9, 1.7e9], [1e-9, 1e-9]])
    code, out, err = call(monkeypatch, capsys, tmp_path, "noise")
    assert code != 0
    assert out == ""
    assert "inoise_nodet" in err


def detector_file(path, levels, tau, first, hold):
    time = [0.0]
    value = [levels[0]]
    for i, level in enumerate(levels):
        elapsed = np.linspace(0, 1, 400)[1:] ** 2 * hold
        previous = levels[max(i - 1, 0)]
        time.extend(first + i * hold + elapsed)
        value.extend(previous + (level - previous) * (1 - np.exp(-elapsed / tau)))
    write(path, ["time", "det"], [time, value])


def test_det(tmp_path, monkeypatch, capsys):
    levels = 0.1 + 1e-3 * np.array([0, 4, 8, 11, 15, 19, 23])
    detector_file(tmp_path / "det.dat", levels, 40e-9, 1e-6, 450e-9)

    code, out, err = call(monkeypatch, capsys, tmp_path, "det")
    assert code == 0, err
    printed = figures(out)
    assert printed["monotonic"] == 1
    assert printed["slope_min_mv_db"] == pytest.approx(3.0, abs=1e-3)
    assert printed["settle_ns"] == pytest.approx(40 * math.log(10), abs=0.1)
    assert printed["det_first_mv"] == pytest.approx(100.0, abs=1e-3)
    assert printed["det_last_mv"] == pytest.approx(123.0, abs=1e-3)


def test_det_options(tmp_path, monkeypatch, capsys):
    levels = [0.100, 0.104, 0.102]
    detector_file(tmp_path / "det.dat", levels, 20e-9, 0.5e-6, 300e-9)

    code, out, err = call(monkeypatch, capsys, tmp_path, "det", "--first", "0.5e-6", "--hold", "300e-9", "--count", "3")
    assert code == 0, err
    printed = figures(out)
    assert printed["monotonic"] == 0
    assert printed["slope_min_mv_db"] == pytest.approx(-2.0, abs=1e-3)
    assert printed["settle_ns"] == pytest.approx(20 * math.log(10), abs=0.1)

    code, out, err = call(monkeypatch, capsys, tmp_path, "det", "--first", "0.5e-6", "--hold", "300e-9", "--count", "4")
    assert code != 0
    assert out == ""


def test_det_transfer(tmp_path, monkeypatch, capsys):
    levels = 0.1 + 1e-3 * np.array([0, 1, 3, 6, 10, 15])
    detector_file(tmp_path / "det_transfer.dat", levels, 40e-9, 1e-6, 450e-9)
    options = ["--count", "6", "--start-dbm", "-40", "--step-db", "2"]

    code, out, err = call(monkeypatch, capsys, tmp_path, "det_transfer", *options)
    assert code == 0, err
    printed = figures(out)
    assert list(printed) == ["monotonic", "slope_min_mv_db"] + [f"det_m{level}dbm_mv" for level in (40, 38, 36, 34, 32, 30)]
    assert printed["monotonic"] == 1
    assert printed["slope_min_mv_db"] == pytest.approx(0.5, abs=1e-3)
    assert printed["det_m40dbm_mv"] == pytest.approx(100.0, abs=1e-3)
    assert printed["det_m38dbm_mv"] == pytest.approx(101.0, abs=1e-3)
    assert printed["det_m30dbm_mv"] == pytest.approx(115.0, abs=1e-3)


def test_det_transfer_falling_and_signs(tmp_path, monkeypatch, capsys):
    levels = [0.100, 0.106, 0.104]
    detector_file(tmp_path / "det_transfer.dat", levels, 20e-9, 1e-6, 450e-9)

    code, out, err = call(monkeypatch, capsys, tmp_path, "det_transfer", "--count", "3", "--start-dbm", "-2", "--step-db", "2")
    assert code == 0, err
    printed = figures(out)
    assert printed["monotonic"] == 0
    assert printed["slope_min_mv_db"] == pytest.approx(-1.0, abs=1e-3)
    assert [name for name in printed if name.startswith("det_")] == ["det_m2dbm_mv", "det_p0dbm_mv", "det_p2dbm_mv"]
    assert printed["det_p2dbm_mv"] == pytest.approx(104.0, abs=1e-3)


def test_det_transfer_bad_input(tmp_path, monkeypatch, capsys):
    options = ["--count", "3", "--start-dbm", "-40", "--step-db", "2"]
    code, out, err = call(monkeypatch, capsys, tmp_path, "det_transfer", *options)
    assert code != 0
    assert out == ""
    assert "det_transfer.dat" in err

    detector_file(tmp_path / "det_transfer.dat", [0.100, 0.104, 0.108], 20e-9, 1e-6, 450e-9)
    code, out, err = call(monkeypatch, capsys, tmp_path, "det_transfer", "--count", "4", "--start-dbm", "-40", "--step-db", "2")
    assert code != 0
    assert out == ""

    code, out, err = call(monkeypatch, capsys, tmp_path, "det_transfer", "--count", "3", "--start-dbm", "-40", "--step-db", "1.5")
    assert code != 0
    assert out == ""
    assert "whole number" in err


def test_function(tmp_path, monkeypatch, capsys):
    time = np.arange(0, 40e-9, 4e-12)
    amplitude = 10 ** (15 / 20) * emf_amplitude(-40) / 2
    out = np.where(time > 10e-9, amplitude, 0.0) * np.cos(2 * np.pi * 1.2e9 * time)
    write(tmp_path / "function.dat", ["time", "out"], [time, out])

    code, printed, err = call(monkeypatch, capsys, tmp_path, "function", "--start", "20e-9")
    assert code == 0, err
    assert figures(printed)["gain_db"] == pytest.approx(15.0, abs=0.01)

    code, printed, err = call(monkeypatch, capsys, tmp_path, "function", "--start", "20e-9", "--pin-dbm", "-30")
    assert figures(printed)["gain_db"] == pytest.approx(5.0, abs=0.01)

    code, printed, err = call(monkeypatch, capsys, tmp_path, "function", "--start", "20e-9", "--stop", "21e-9")
    assert code != 0
    assert printed == ""


def test_loop(tmp_path, monkeypatch, capsys):
    frequency = np.logspace(6, 10.3, 400)
    s = 1j * frequency
    gain = 30.0 / ((1 + s / 1e8) * (1 + s / 2e9))
    write(tmp_path / "loop.dat", ["frequency", "loop_gain", "loop_gain"], [frequency, gain.real, gain.imag])

    code, out, err = call(monkeypatch, capsys, tmp_path, "loop")
    assert code == 0, err
    printed = figures(out)
    assert printed["pm_deg"] == pytest.approx(46.7, abs=0.5)
    assert printed["loop_gain_1g7"] == pytest.approx(abs(30.0 / ((1 + 17j) * (1 + 0.85j))), rel=0.01)


def test_loop_real_vector_fails(tmp_path, monkeypatch, capsys):
    write(tmp_path / "loop.dat", ["frequency", "loop_gain"], [[1e6, 1e9, 2e10], [10.0, 1.0, 0.1]])
    code, out, err = call(monkeypatch, capsys, tmp_path, "loop")
    assert code != 0
    assert out == ""


def uneven_time(stop):
    steps = np.resize([4e-12, 10e-12, 6e-12], math.ceil(stop / 6.6e-12))
    return np.r_[0.0, np.cumsum(steps)]


def tone_at_gain(time, gain_db, pin_dbm):
    return 10 ** (gain_db / 20) * emf_amplitude(pin_dbm) / 2 * np.sin(2 * np.pi * 1.2e9 * time)


@pytest.mark.parametrize("gain_40, gain_27", [(16.5, 15.9), (15.9, 16.5)])
def test_compression(tmp_path, monkeypatch, capsys, gain_40, gain_27):
    for level, gain, stop in ((40, gain_40, 100e-9), (27, gain_27, 250e-9)):
        # half the gain until 40 ns before the end, which must not count
        time = uneven_time(stop)
        out = np.where(time < time[-1] - 41e-9, 0.5, 1.0) * tone_at_gain(time, gain, -level)
        write(tmp_path / f"compression_{level}.dat", ["time", "out"], [time, out])

    code, out, err = call(monkeypatch, capsys, tmp_path, "compression", "--span", "40e-9")
    assert code == 0, err
    printed = figures(out)
    assert list(printed) == ["gain_40_db", "gain_27_db", "compression_db"]
    assert printed["gain_40_db"] == pytest.approx(gain_40, abs=0.005)
    assert printed["gain_27_db"] == pytest.approx(gain_27, abs=0.005)
    assert printed["compression_db"] == pytest.approx(gain_27 - gain_40, abs=0.002)


def test_compression_at_three_levels(tmp_path, monkeypatch, capsys):
    for level, gain in ((40, 16.5), (27, 16.0), (20, 14.5)):
        time = uneven_time(100e-9)
        write(tmp_path / f"compression_{level}.dat", ["time", "out"], [time, tone_at_gain(time, gain, -level)])
    code, out, err = call(monkeypatch, capsys, tmp_path, "compression", "--span", "40e-9", "--levels", "40", "27", "20")
    assert code == 0, err
    printed = figures(out)
    assert list(printed) == ["gain_40_db", "gain_27_db", "gain_20_db", "compression_db", "compression_20_db"]
    assert printed["compression_db"] == pytest.approx(-0.5, abs=0.002)
    assert printed["compression_20_db"] == pytest.approx(-2.0, abs=0.002)


def test_compression_needs_two_levels(tmp_path, monkeypatch, capsys):
    code, out, err = call(monkeypatch, capsys, tmp_path, "compression", "--span", "40e-9", "--levels", "40", "40")
    assert code != 0
    assert "two different levels" in err


def test_compression_missing_level(tmp_path, monkeypatch, capsys):
    time = uneven_time(100e-9)
    write(tmp_path / "compression_40.dat", ["time", "out"], [time, tone_at_gain(time, 16.0, -40)])
    code, out, err = call(monkeypatch, capsys, tmp_path, "compression", "--span", "40e-9")
    assert code != 0
    assert out == ""
    assert "compression_27.dat" in err


TOGGLE_WINDOWS = ["--before", "50e-9", "100e-9", "--after", "480e-9", "560e-9",
                  "--det-high", "380e-9", "400e-9", "--det-end", "550e-9", "560e-9"]


def toggle_file(path, gain_before, gain_after):
    # gain and DET before, during and after a TEST pulse from 100 to 400 ns
    time = uneven_time(560e-9)
    gain = np.select([time < 100e-9, time < 400e-9], [gain_before, gain_before + 3.0], gain_after)
    out = tone_at_gain(time, gain, -40)
    det = np.where(time < 100e-9, 0.0015, 0.8 * (1 - np.exp(-(time - 100e-9) / 40e-9)))
    det = np.where(time < 400e-9, det, 0.0015 + (det[np.searchsorted(time, 400e-9)] - 0.0015) * np.exp(-(time - 400e-9) / 5e-9))
    write(path, ["time", "out", "det"], [time, out, det])


@pytest.mark.parametrize("gain_before, gain_after", [(16.46, 16.41), (16.41, 16.46)])
def test_toggle(tmp_path, monkeypatch, capsys, gain_before, gain_after):
    toggle_file(tmp_path / "toggle.dat", gain_before, gain_after)
    code, out, err = call(monkeypatch, capsys, tmp_path, "toggle", *TOGGLE_WINDOWS)
    assert code == 0, err
    printed = figures(out)
    assert list(printed) == ["gain_before_db", "gain_after_db", "gain_shift_db", "det_high_mv", "det_end_mv"]
    assert printed["gain_before_db"] == pytest.approx(gain_before, abs=0.005)
    assert printed["gain_after_db"] == pytest.approx(gain_after, abs=0.005)
    assert printed["gain_shift_db"] == pytest.approx(gain_after - gain_before, abs=0.002)
    assert printed["det_high_mv"] == pytest.approx(800 * (1 - math.exp(-7)), rel=2e-3)
    assert printed["det_end_mv"] == pytest.approx(1.5, abs=1e-3)


def test_toggle_bad_input(tmp_path, monkeypatch, capsys):
    toggle_file(tmp_path / "toggle.dat", 16.46, 16.46)
    short = [value if value != "560e-9" else "600e-9" for value in TOGGLE_WINDOWS]
    code, out, err = call(monkeypatch, capsys, tmp_path, "toggle", *short)
    assert code != 0
    assert out == ""

    time = uneven_time(560e-9)
    write(tmp_path / "toggle.dat", ["time", "out"], [time, tone_at_gain(time, 16.0, -40)])
    code, out, err = call(monkeypatch, capsys, tmp_path, "toggle", *TOGGLE_WINDOWS)
    assert code != 0
    assert out == ""
    assert "det" in err


def two_tone_file(path, products, stop=200e-9):
    # 0.1 V peak is -10 dBm in 50 ohm, so each tone has 30 dB of gain from -40 dBm
    time = uneven_time(stop)
    value = (
        0.1 * np.cos(2 * np.pi * 1.2e9 * time)
        + 0.1 * np.cos(2 * np.pi * 1.22e9 * time + 0.4)
        + products[0] * np.cos(2 * np.pi * 1.18e9 * time + 1.1)
        + products[1] * np.cos(2 * np.pi * 1.24e9 * time - 0.5)
    )
    write(path, ["time", "out"], [time, value])


@pytest.mark.parametrize("products, low, high", [((1e-3, 1e-4), -20.0, -10.0), ((1e-4, 1e-3), -10.0, -20.0)])
def test_two_tone(tmp_path, monkeypatch, capsys, products, low, high):
    # 1 mV peak is -50 dBm and 0.1 mV -70 dBm, so the sides read -40 + 40/2 and -40 + 60/2
    two_tone_file(tmp_path / "two_tone.dat", products)
    for tones in [["1.2e9", "1.22e9"], ["1.22e9", "1.2e9"]]:
        code, out, err = call(monkeypatch, capsys, tmp_path, "two_tone", "--tones", *tones)
        assert code == 0, err
        printed = figures(out)
        assert list(printed) == [
            "iip3_dbm", "iip3_low_dbm", "iip3_high_dbm", "tone_low_dbm", "tone_high_dbm",
            "product_low_dbm", "product_high_dbm", "gain_low_db", "gain_high_db",
        ]
        assert printed["iip3_dbm"] == pytest.approx(-20.0, abs=0.05)
        assert printed["iip3_low_dbm"] == pytest.approx(low, abs=0.05)
        assert printed["iip3_high_dbm"] == pytest.approx(high, abs=0.05)
        assert printed["tone_low_dbm"] == pytest.approx(-10.0, abs=0.01)
        assert printed["tone_high_dbm"] == pytest.approx(-10.0, abs=0.01)
        assert printed["product_low_dbm"] == pytest.approx(db(products[0]) + 10, abs=0.1)
        assert printed["product_high_dbm"] == pytest.approx(db(products[1]) + 10, abs=0.1)
        assert printed["gain_low_db"] == pytest.approx(30.0, abs=0.01)
        assert printed["gain_high_db"] == pytest.approx(30.0, abs=0.01)


def test_two_tone_options(tmp_path, monkeypatch, capsys):
    two_tone_file(tmp_path / "two_tone.dat", (1e-3, 1e-3))
    code, out, err = call(monkeypatch, capsys, tmp_path, "two_tone", "--pin-dbm", "-30", "--window", "50e-9")
    assert code == 0, err
    printed = figures(out)
    assert printed["iip3_dbm"] == pytest.approx(-10.0, abs=0.01)
    assert printed["gain_high_db"] == pytest.approx(20.0, abs=0.01)

    code, out, err = call(monkeypatch, capsys, tmp_path, "two_tone", "--window", "60e-9")
    assert code != 0
    assert out == ""
    assert "whole number of periods of 2e+07 Hz" in err


def test_two_tone_refusals(tmp_path, monkeypatch, capsys):
    code, out, err = call(monkeypatch, capsys, tmp_path, "two_tone")
    assert code != 0
    assert out == ""
    assert "two_tone.dat" in err

    two_tone_file(tmp_path / "two_tone.dat", (1e-3, 0.0))
    code, out, err = call(monkeypatch, capsys, tmp_path, "two_tone")
    assert code != 0
    assert out == ""
    assert "numerical floor" in err

    lines = (tmp_path / "two_tone.dat").read_text().splitlines()
    lines[500] = lines[500].split()[0]
    (tmp_path / "two_tone.dat").write_text("\n".join(lines) + "\n")
    code, out, err = call(monkeypatch, capsys, tmp_path, "two_tone")
    assert code != 0
    assert out == ""
    assert "line 501" in err


def blocker_files(path, gain_alone, gain_blocked, gain_before=None):
    # the blocked run carries the blocker, its second harmonic and the products
    # at 20 MHz, 1.22 GHz and 3.64 GHz, none of which may reach the fit
    time = uneven_time(100e-9)
    write(path / "blocker_alone.dat", ["time", "out"], [time, tone_at_gain(time, gain_alone, -60)])
    time = uneven_time(600e-9)
    gain = np.where(time < time[-1] - 100e-9, gain_blocked if gain_before is None else gain_before, gain_blocked)
    out = tone_at_gain(time, gain, -60)
    for amplitude, frequency in ((0.3, 2.42e9), (0.02, 4.84e9), (0.01, 20e6), (2e-3, 1.22e9), (1e-3, 3.64e9)):
        out = out + amplitude * np.cos(2 * np.pi * frequency * time + 0.7)
    write(path / "blocker_blocked.dat", ["time", "out"], [time, out])


@pytest.mark.parametrize("gain_alone, gain_blocked", [(16.0, 12.3), (15.0, 15.8)])
def test_blocker(tmp_path, monkeypatch, capsys, gain_alone, gain_blocked):
    blocker_files(tmp_path, gain_alone, gain_blocked)
    code, out, err = call(monkeypatch, capsys, tmp_path, "blocker")
    assert code == 0, err
    printed = figures(out)
    assert list(printed) == ["gain_alone_db", "gain_blocked_db", "desense_db", "blocked_drift_db"]
    assert printed["gain_alone_db"] == pytest.approx(gain_alone, abs=0.01)
    assert printed["gain_blocked_db"] == pytest.approx(gain_blocked, abs=0.01)
    assert printed["desense_db"] == pytest.approx(gain_alone - gain_blocked, abs=0.01)
    assert printed["blocked_drift_db"] == pytest.approx(0.0, abs=0.01)


def test_blocker_drift(tmp_path, monkeypatch, capsys):
    blocker_files(tmp_path, 16.0, 12.3, gain_before=12.5)
    code, out, err = call(monkeypatch, capsys, tmp_path, "blocker")
    assert code == 0, err
    printed = figures(out)
    assert printed["desense_db"] == pytest.approx(3.7, abs=0.01)
    assert printed["blocked_drift_db"] == pytest.approx(-0.2, abs=0.01)


def test_blocker_refusals(tmp_path, monkeypatch, capsys):
    blocker_files(tmp_path, 16.0, 12.3)
    code, out, err = call(monkeypatch, capsys, tmp_path, "blocker", "--span", "75e-9")
    assert code != 0
    assert out == ""
    assert "whole number of periods" in err

    lines = (tmp_path / "blocker_blocked.dat").read_text().splitlines()
    lines[-20] = lines[-20].replace("e", "x", 1)
    (tmp_path / "blocker_blocked.dat").write_text("\n".join(lines) + "\n")
    code, out, err = call(monkeypatch, capsys, tmp_path, "blocker")
    assert code != 0
    assert out == ""
    assert "not a number" in err

    (tmp_path / "blocker_blocked.dat").unlink()
    code, out, err = call(monkeypatch, capsys, tmp_path, "blocker")
    assert code != 0
    assert out == ""
    assert "blocker_blocked.dat" in err


def det_enable_file(path, tau, stop=1.1e-6):
    # TEST rises from 100 ns with 2 ns edges; DET leaves VSS at the edge's midpoint
    time = uneven_time(stop)
    test = np.clip((time - 100e-9) / 2e-9, 0, 1) * 1.2
    det = np.where(time < 101e-9, 0.0, 0.9 * (1 - np.exp(-(time - 101e-9) / tau)))
    det = det + np.where(time < 101e-9, 0.0, 2e-3 * np.sin(2 * np.pi * 1.2e9 * time))
    write(path, ["time", "test", "det"], [time, test, det])


def test_det_enable(tmp_path, monkeypatch, capsys):
    det_enable_file(tmp_path / "det_enable.dat", 50e-9)
    code, out, err = call(monkeypatch, capsys, tmp_path, "det_enable", "--span", "100e-9")
    assert code == 0, err
    printed = figures(out)
    assert list(printed) == ["enable_ns", "det_settled_mv"]
    assert printed["enable_ns"] == pytest.approx(50 * math.log(1000), rel=0.01)
    assert printed["det_settled_mv"] == pytest.approx(900.0, abs=0.01)

    code, out, err = call(monkeypatch, capsys, tmp_path, "det_enable", "--span", "100e-9", "--band-mv", "9")
    assert code == 0, err
    assert figures(out)["enable_ns"] == pytest.approx(50 * math.log(100), rel=0.01)


def test_det_enable_refusals(tmp_path, monkeypatch, capsys):
    code, out, err = call(monkeypatch, capsys, tmp_path, "det_enable", "--span", "100e-9")
    assert code != 0
    assert out == ""
    assert "det_enable.dat" in err

    det_enable_file(tmp_path / "det_enable.dat", 300e-9)
    code, out, err = call(monkeypatch, capsys, tmp_path, "det_enable", "--span", "100e-9")
    assert code != 0
    assert out == ""
    assert "still drifts" in err

    time = uneven_time(1.1e-6)
    write(tmp_path / "det_enable.dat", ["time", "det"], [time, np.zeros_like(time)])
    code, out, err = call(monkeypatch, capsys, tmp_path, "det_enable", "--span", "100e-9")
    assert code != 0
    assert out == ""
    assert "test" in err
