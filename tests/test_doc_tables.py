import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc"))

import datasheet  # noqa: E402
import rst  # noqa: E402


def test_worst_is_nearest_its_limit_in_either_order():
    spec = {"min": 10.0}
    assert datasheet.worst(spec, {"typical": 16.0, "slow": 13.9}) == ("slow", 13.9)
    assert datasheet.worst(spec, {"slow": 13.9, "typical": 16.0}) == ("slow", 13.9)
    spec = {"min": -0.5, "max": 0.5}
    assert datasheet.worst(spec, {"typical": -0.43, "slow_cold": -1.12, "fast": 0.2}) == ("slow_cold", -1.12)
    assert datasheet.worst({"max": -8.0}, {"fast": -13.9, "slow": -22.8}) == ("fast", -13.9)


def test_holds_and_source():
    assert datasheet.holds({"min": -0.5, "max": 0.5}, 0.5)
    assert not datasheet.holds({"min": -0.5, "max": 0.5}, -0.51)
    assert datasheet.source({"name": "model_s11", "figure": "model.s11_db"}) == "model"
    assert datasheet.source({"name": "s21", "figure": "sp.s21_min_db"}) == "extracted core"


def test_printed_figures(tmp_path):
    log = tmp_path / "post.log"
    log.write_text("note: a run\ngain_40_db = 16.5\n  compression_db = -0.42 \nnot = a number\n")
    assert rst.printed(log) == {"gain_40_db": 16.5, "compression_db": -0.42}
    log.write_text("nothing here\n")
    with pytest.raises(ValueError):
        rst.printed(log)
    with pytest.raises(OSError):
        rst.printed(tmp_path / "missing.log")


def test_table_rows():
    lines = rst.table([["a", "b"], ["1", "2"]])
    assert lines[:3] == [".. list-table::", "   :header-rows: 1", ""]
    assert lines[3:] == ["   * - a", "     - b", "   * - 1", "     - 2"]


def write_sp_post(folder, mu, mu_ghz, mu_prime, mu_prime_ghz):
    folder.mkdir(parents=True)
    (folder / "post.log").write_text(
        f"s21_min_db = 14.0\nmu_min = {mu}\nmu_min_ghz = {mu_ghz}\n"
        f"mu_prime_min = {mu_prime}\nmu_prime_min_ghz = {mu_prime_ghz}\n"
    )


def package_run(root, special):
    """Every package and test-mode folder at 1.2 (5 GHz), except those in special."""
    levels = {"l_signal": ["0.7n", "1n", "1.3n"], "l_supply": ["0.7n", "1n", "1.3n"],
              "l_ground": ["0.7n", "1n", "1.3n"], "c_pad": ["60f", "80f", "120f"]}
    sp = root / "spec" / "sp"
    for corner in datasheet.CORNERS:
        for signal in levels["l_signal"]:
            for supply in levels["l_supply"]:
                for ground in levels["l_ground"]:
                    for pad in levels["c_pad"]:
                        settings = {"l_signal": signal, "l_supply": supply, "l_ground": ground, "c_pad": pad}
                        name = datasheet.run_folder(corner, settings)
                        write_sp_post(sp / name, *special.get(name, (1.2, 5.0, 1.3, 5.0)))
        name = datasheet.run_folder(corner, {"test_high": "1"})
        write_sp_post(sp / name, *special.get(name, (1.1, 7.0, 1.15, 7.5)))
    return sp


def test_run_folder_names():
    settings = {"l_signal": "1n", "c_pad": "60f", "l_supply": "1.3n", "l_ground": "0.7n"}
    assert datasheet.run_folder("fast", settings) == "fast_c_pad_60f_l_ground_0.7n_l_signal_1n_l_supply_1.3n"
    assert datasheet.run_folder("slow_cold", {"test_high": "1"}) == "slow_cold_test_high_1"


def test_package_tables_pick_case_and_least(tmp_path):
    supply_high = datasheet.run_folder("fast", {**datasheet.PACKAGE_NOMINAL, "l_supply": "1.3n"})
    mixed_first = datasheet.run_folder("typical", {"l_signal": "0.7n", "l_supply": "1n", "l_ground": "1n", "c_pad": "120f"})
    mixed_last = datasheet.run_folder("typical", {"l_signal": "1.3n", "l_supply": "1n", "l_ground": "1n", "c_pad": "120f"})
    later_first = datasheet.run_folder("slow", {"l_signal": "0.7n", "l_supply": "1n", "l_ground": "1n", "c_pad": "120f"})
    later_last = datasheet.run_folder("slow", {"l_signal": "1.3n", "l_supply": "1n", "l_ground": "1n", "c_pad": "120f"})
    package_run(tmp_path, {
        supply_high: (0.9, 6.2, 1.4, 6.3),
        mixed_first: (1.05, 3.0, 1.3, 5.0), mixed_last: (1.01, 8.0, 1.3, 5.0),
        later_first: (1.01, 8.0, 1.3, 5.0), later_last: (1.05, 3.0, 1.3, 5.0),
    })
    mu, mu_prime = datasheet.package_tables(tmp_path)
    columns = {corner: 1 + k for k, corner in enumerate(datasheet.CORNERS)}
    rows = {row[0]: row for row in mu[1:]}
    assert rows["supply wires 1.3 nH"][columns["fast"]] == "0.900 at 6.20"
    assert rows["supply wires 1.3 nH"][columns["typical"]] == "1.200 at 5.00"
    assert rows["nominal"][columns["fast"]] == "1.200 at 5.00"
    least = rows["least of the 81 runs"]
    assert least[columns["fast"]] == "0.900 at 6.20"
    assert least[columns["typical"]] == "1.010 at 8.00"
    assert least[columns["slow"]] == "1.010 at 8.00"
    assert {row[0]: row for row in mu_prime[1:]}["supply wires 1.3 nH"][columns["fast"]] == "1.400 at 6.30"


def test_test_mode_table(tmp_path):
    package_run(tmp_path, {"slow_cold_test_high_1": (0.98, 7.25, 1.02, 7.3)})
    rows = {row[0]: row for row in datasheet.test_mode_table(tmp_path)[1:]}
    assert rows["slow_cold"] == ["slow_cold", "0.980", "7.25", "1.020", "7.30"]
    assert rows["fast"] == ["fast", "1.100", "7.00", "1.150", "7.50"]


def test_package_tables_refuse_missing_and_garbled_runs(tmp_path):
    sp = package_run(tmp_path, {})
    folder = sp / datasheet.run_folder("fast_hot", {"l_signal": "0.7n", "l_supply": "0.7n", "l_ground": "1.3n", "c_pad": "60f"})
    log = (folder / "post.log").read_text()
    (folder / "post.log").write_text("mu_min = 1.1\n")
    with pytest.raises(KeyError):
        datasheet.package_tables(tmp_path)
    (folder / "post.log").write_text(log)
    for path in folder.iterdir():
        path.unlink()
    folder.rmdir()
    with pytest.raises(ValueError, match="80 package runs at fast_hot"):
        datasheet.package_tables(tmp_path)


def test_results_worst_over_deck_parameters_in_either_order():
    import results
    found = {"fast c_pad=60f": 1.2, "fast c_pad=120f": 1.12, "slow_cold c_pad=60f": 1.18, "slow_cold c_pad=120f": 1.19}
    assert results.worst_at_corner({"min": 1}, found, "fast") == "1.12 (least of 2)"
    assert results.worst_at_corner({"min": 1}, dict(reversed(list(found.items()))), "fast") == "1.12 (least of 2)"
    assert results.worst_at_corner({"min": 1}, found, "slow_cold") == "1.18 (least of 2)"
    assert results.worst_at_corner({"max": -8}, {"slow a=1": -9.0, "slow a=2": -8.5}, "slow") == "-8.5 (greatest of 2)"
    assert results.worst_at_corner({"min": 1}, found, "typical") == ""
    assert results.worst_at_corner({"min": 1}, {"slow test_high=1": 1.185}, "slow") == "1.185"
    # a corner whose name starts another's is not taken for it
    assert results.worst_at_corner({"min": 1}, {"fast_hot c_pad=60f": 0.9}, "fast") == ""
