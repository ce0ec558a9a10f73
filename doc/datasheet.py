"""Write doc/datasheet_results.rst from a signoff run and the branches run."""
import csv
import math
import json
import sys
import tomllib
from collections import OrderedDict
from datetime import datetime, timezone
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "doc"))

from measure import sparams, supply  # noqa: E402
from plots import detector_levels  # noqa: E402
from rst import printed, table  # noqa: E402
from measure.window import band_mask  # noqa: E402
from measure.wrdata import read_wrdata  # noqa: E402

CORNERS = ["typical", "slow", "slow_cold", "fast", "fast_hot"]
BAND = (0.4e9, 1.7e9)
MODEL_PARAMETERS = [
    ("gm1", "S", "input device transconductance"),
    ("gmb1", "S", "input device body transconductance"),
    ("f2", "Hz", "first cascode pole"),
    ("f3", "Hz", "second cascode pole"),
    ("fz", "Hz", "cascode zero"),
    ("r_a", "ohm", "resistance at node A"),
    ("c_a", "F", "capacitance at node A"),
    ("c_gsh", "F", "capacitance at GSH"),
    ("c_gpr", "F", "capacitance at GPR"),
    ("gm_o", "S", "output pair transconductance"),
    ("gm_f", "S", "replica transconductance folded into S"),
    ("f_f", "Hz", "fold pole"),
    ("gm_x", "S", "replica transconductance into X"),
    ("v_sat", "V", "limit of the pair paths, v_sat tanh(v / v_sat)"),
    ("c_in", "F", "input capacitance to VSS"),
    ("c_gs", "F", "input device gate-source capacitance"),
    ("c_ga", "F", "input capacitance to node A"),
    ("r_f", "ohm", "RF"),
    ("c_f", "F", "bypass across RF"),
    ("r_d1", "ohm", "RD1"),
    ("c_d1", "F", "lead capacitor across RD1"),
    ("r_d2", "ohm", "RD2"),
    ("r_o", "ohm", "RO"),
    ("c_o", "F", "output capacitance"),
    ("e_n", "V/rtHz", "input noise voltage at 1.2 GHz"),
    ("i_n", "A/rtHz", "input noise current at 1.2 GHz"),
]
MODEL_FIGURES = ["s21_model_db", "s21_transistor_db", "s21_err_db", "loop_phase_err_deg", "s11_db", "nf_model_db", "iip3_dbm", "iip3_transistor_dbm", "iip3_err_db"]

CAP_SPACING = 3.0
DEVICE_KINDS = ("sg13_lv_nmos", "sg13_lv_pmos", "rppd", "rsil", "rhigh", "cap_cmim")


def specs():
    limits = tomllib.loads((ROOT / "signoff" / "lna.limits.toml").read_text())
    own = tomllib.loads((ROOT / "signoff" / "lna.toml").read_text())
    return OrderedDict((spec["name"], spec) for spec in limits["spec"] + own.get("spec", []))


def limit_text(spec):
    parts = [f"at least {spec['min']:g}" if "min" in spec else "", f"at most {spec['max']:g}" if "max" in spec else ""]
    return ", ".join(part for part in parts if part) or "none"


def worst(spec, values):
    """The value nearest its limit, or past it the furthest, and where."""
    def distance(value):
        low, high = spec.get("min"), spec.get("max")
        gaps = []
        if low is not None:
            gaps.append(value - low)
        if high is not None:
            gaps.append(high - value)
        return min(gaps) if gaps else 0.0
    if "min" not in spec and "max" not in spec:
        where, value = next(iter(values.items()))
        return where, value
    return min(values.items(), key=lambda item: distance(item[1]))


def holds(spec, value):
    return ("min" not in spec or value >= spec["min"]) and ("max" not in spec or value <= spec["max"])


def source(spec):
    figure = spec["figure"]
    if figure.startswith("model."):
        return "model against the extracted core" if spec["name"] == "model_agreement" else "model"
    if figure.endswith(".area_um2"):
        return "drawn layout"
    if spec.get("cell") in ("lna_bias", "lna_det"):
        return "schematic block"
    return "extracted core"


def rows_table(values_path):
    values = OrderedDict()
    with open(values_path) as handle:
        for row in csv.DictReader(handle):
            values.setdefault(row["row"], OrderedDict())[row["where"]] = float(row["value"])
    body = [["Row", "Limit", "Worst", "Unit", "At", "Source", "Status"]]
    for name, spec in specs().items():
        found = values.get(name)
        if not found:
            body.append([name, limit_text(spec), "not measured", spec.get("unit", ""), "", source(spec), "open"])
            continue
        where, value = worst(spec, found)
        if "sample" in where:
            where = f"{where.split(' sample')[0]}, {len(found)} samples"
        if "min" not in spec and "max" not in spec:
            status = "measured"
        else:
            status = "met" if holds(spec, value) else "missed"
        if spec.get("stretch"):
            status += " (stretch)"
        body.append([name, limit_text(spec), f"{value:.4g}", spec.get("unit", ""), where, source(spec), status])
    return body


def port_table(run):
    body = [["Corner", "S22 greatest (dB)", "S12 greatest (dB)", "Reverse isolation least (dB)"]]
    for corner in CORNERS:
        net = sparams.load_network(run / "spec" / "sp" / corner / "sp.dat")
        mask = band_mask(net.f, *BAND)
        s22 = sparams.db(net.s[mask, 1, 1]).max()
        s12 = sparams.db(net.s[mask, 0, 1]).max()
        body.append([corner, f"{s22:.1f}", f"{s12:.1f}", f"{-s12:.1f}"])
    return body


def loop_table(run):
    body = [["Corner", "At 0.4 GHz", "At 1.2 GHz", "At 1.7 GHz", "Phase margin (deg)"]]
    for corner in CORNERS:
        figures = printed(run / "spec" / "loop" / corner / "post.log")
        body.append([corner] + [f"{figures[name]:.2f}" for name in ("loop_gain_0g4", "loop_gain_1g2", "loop_gain_1g7")]
                    + [f"{figures['pm_deg']:.1f}"])
    return body


def startup_table(run):
    body = [["Corner", "Supply current settled within 2 % (us after the ramp starts)"]]
    for corner in CORNERS:
        time, vectors = read_wrdata(run / "spec" / "startup" / corner / "startup.dat", ["idd"])
        settled = supply.settle_time(time, vectors["idd"], 4.5e-6, 5e-6)
        body.append([corner, f"{settled * 1e6:.2f}"])
    return body


PACKAGE_NOMINAL = {"l_signal": "1n", "l_supply": "1n", "l_ground": "1n", "c_pad": "80f"}
PACKAGE_CASES = [
    ("nominal", {}),
    ("signal wires 0.7 nH", {"l_signal": "0.7n"}),
    ("signal wires 1.3 nH", {"l_signal": "1.3n"}),
    ("supply wires 0.7 nH", {"l_supply": "0.7n"}),
    ("supply wires 1.3 nH", {"l_supply": "1.3n"}),
    ("ground wires 0.7 nH", {"l_ground": "0.7n"}),
    ("ground wires 1.3 nH", {"l_ground": "1.3n"}),
    ("pads 60 fF", {"c_pad": "60f"}),
    ("pads 120 fF", {"c_pad": "120f"}),
    ("every wire 0.7 nH, pads 60 fF", {"l_signal": "0.7n", "l_supply": "0.7n", "l_ground": "0.7n", "c_pad": "60f"}),
    ("every wire 1.3 nH, pads 120 fF", {"l_signal": "1.3n", "l_supply": "1.3n", "l_ground": "1.3n", "c_pad": "120f"}),
]


def package_runs():
    """Runs a corner of the mu_package row, one for each combination of its deck parameters."""
    return math.prod(len(levels) for levels in specs()["mu_package"]["at"].values())


def run_folder(corner, settings):
    """signoff's folder for a run at a corner with deck parameters, keys in order."""
    return corner + "".join(f"_{key}_{settings[key]}" for key in sorted(settings))


def stability(post):
    figures = printed(post)
    return (figures["mu_min"], figures["mu_min_ghz"]), (figures["mu_prime_min"], figures["mu_prime_min_ghz"])


def factor_text(value):
    return f"{value[0]:.3f} at {value[1]:.2f}"


def package_tables(run):
    """mu and mu' least, with frequency, for each spread case and the least of all runs, per corner."""
    sp = run / "spec" / "sp"
    runs = package_runs()
    least = {}
    for corner in CORNERS:
        folders = sorted(sp.glob(run_folder(corner, {}) + "_c_pad_*"))
        if len(folders) != runs:
            raise ValueError(f"{sp}: {len(folders)} package runs at {corner}, expected {runs}")
        factors = [stability(folder / "post.log") for folder in folders]
        least[corner] = [min(pair[index] for pair in factors) for index in (0, 1)]
    cases = {(label, corner): stability(sp / run_folder(corner, {**PACKAGE_NOMINAL, **change}) / "post.log")
             for label, change in PACKAGE_CASES for corner in CORNERS}
    tables = []
    for index in (0, 1):
        body = [["Case"] + [f"{corner} (GHz)" for corner in CORNERS]]
        for label, _ in PACKAGE_CASES:
            body.append([label] + [factor_text(cases[label, corner][index]) for corner in CORNERS])
        body.append([f"least of the {runs} runs"] + [factor_text(least[corner][index]) for corner in CORNERS])
        tables.append(body)
    return tables


def test_mode_table(run):
    body = [["Corner", "mu least", "at (GHz)", "mu' least", "at (GHz)"]]
    for corner in CORNERS:
        mu, mu_prime = stability(run / "spec" / "sp" / run_folder(corner, {"test_high": "1"}) / "post.log")
        body.append([corner, f"{mu[0]:.3f}", f"{mu[1]:.2f}", f"{mu_prime[0]:.3f}", f"{mu_prime[1]:.2f}"])
    return body


def detector_table(detector):
    corners = ["typical", "slow", "fast"]
    levels = {corner: detector_levels(detector / "spec" / "det_transfer" / corner / "post.log") for corner in corners}
    power = levels["typical"][0]
    for corner in corners:
        if not np.array_equal(levels[corner][0], power):
            raise ValueError(f"the detector run at {corner} has other input levels")
    body = [["Input (dBm)"] + [f"DET {corner} (mV)" for corner in corners]]
    for k, level in enumerate(power):
        body.append([f"{level:.0f}"] + [f"{levels[corner][1][k]:.1f}" for corner in corners])
    return body


def model_tables(run):
    figures = {corner: printed(run / "spec" / "model" / corner / "command.log") for corner in CORNERS}
    agreement = [["Corner"] + MODEL_FIGURES]
    for corner in CORNERS:
        agreement.append([corner] + [f"{figures[corner][name]:.3f}" if name in figures[corner] else "not printed" for name in MODEL_FIGURES])
    parameters = [["Parameter", "Typical", "Unit", "Meaning"]]
    for name, unit, meaning in MODEL_PARAMETERS:
        parameters.append([name, f"{figures['typical'][name]:.4g}", unit, meaning])
    return agreement, parameters


def branch_table(branches):
    figures = printed(branches / "spec" / "branches" / "typical" / "run.log")
    names = [
        ("input_stage_ma", "input stage, M1 through RA and M9 (VDD)"),
        ("bleed_ma", "level-shifter bleed, M13 (VDD)"),
        ("references_ma", "bleed and M12 reference diodes (VDD)"),
        ("fold_source_ma", "fold source M10, replica half and fold excess (VDD)"),
        ("shunt_source_ma", "shunt source M12 into X (VDD)"),
        ("bias_and_detector_ma", "lna_bias and lna_det, the rest of VDD"),
        ("output_tail_ma", "output tail M7, from OUT and VDDO"),
        ("replica_tail_ma", "replica tail M8, from M10 and M12"),
        ("vdd_ma", "VDD pin"),
        ("vddo_ma", "VDDO pin"),
        ("out_ma", "OUT, through the board's bias tee"),
    ]
    body = [["Branch", "Current (mA)"]]
    body += [[label, f"{figures[name]:.3f}"] for name, label in names]
    body.append(["power, all three supplies (mW)", f"{figures['total_mw']:.2f}"])
    return body


def device_area(path):
    """Capacitor area with a 3 um spacing ring, and the summed area of the other kit devices, in um2."""
    capacitors = others = 0.0
    for line in Path(path).read_text().splitlines():
        fields = line.split(";")[0].split()
        kinds = [field for field in fields if field in DEVICE_KINDS]
        if not fields or not fields[0].upper().startswith("X") or not kinds:
            continue
        sizes = dict(field.split("=", 1) for field in fields if "=" in field)
        width = float(sizes["w"].rstrip("u"))
        length = float(sizes["l"].rstrip("u"))
        if kinds[0] == "cap_cmim":
            capacitors += (width + CAP_SPACING) * (length + CAP_SPACING)
        elif kinds[0] in ("rppd", "rsil", "rhigh"):
            others += width * length
        else:
            others += width * (length + 0.6)
    return capacitors, others


def area_table(core_area):
    """The drawn core, and the other blocks estimated with the core's packing."""
    core_capacitors, core_others = device_area(ROOT / "circuits" / "lna_core.spice")
    factor = (core_area - core_capacitors) / core_others
    body = [["Block", "Capacitors (um2)", "Other devices (um2)", "Area (um2)", "Source"]]
    body.append(["lna_core", f"{core_capacitors:,.0f}", f"{core_others:,.0f}", f"{core_area:,.0f}", "drawn bounding box"])
    total = core_area
    for block in ("lna_bias", "lna_det", "lna_decap"):
        capacitors, others = device_area(ROOT / "circuits" / f"{block}.spice")
        area = capacitors + others * factor
        total += area
        body.append([block, f"{capacitors:,.0f}", f"{others:,.0f}", f"{area:,.0f}", "estimate"])
    body.append(["lna_top without pads", "", "", f"{total:,.0f}", "sum"])
    return body, factor


def main(run, branches, detector, command, branches_command, detector_command):
    run, branches, detector = Path(run), Path(branches), Path(detector)
    values = {}
    with open(run / "spec" / "values.csv") as handle:
        for row in csv.DictReader(handle):
            values.setdefault(row["row"], {})[row["where"]] = float(row["value"])
    core_area = next(iter(values["core_area"].values()))

    report = json.loads((run / "report.json").read_text())
    made = datetime.fromtimestamp((run / "report.json").stat().st_mtime, timezone.utc).strftime("%Y-%m-%d")
    agreement, parameters = model_tables(run)
    text = [
        "..",
        f"   Generated by doc/datasheet.py from ``{command}``,",
        f"   ``{branches_command}`` and ``{detector_command}``. Do not edit.",
        "",
        "Every row",
        "---------",
        "",
        f"Each row's worst figure over the corners of ``{command}`` (signoff",
        f"{report['version']}, run on {made}, verdict {report['verdict']}), with the corner that gave it. The transistor rows ran on lna_core as drawn and extracted with",
        "lna_bias, lna_det and lna_decap as schematics; the model rows ran the Verilog-A",
        "model fitted at the same corner.",
        "",
    ]
    text += table(rows_table(run / "spec" / "values.csv"))
    text += ["", "Detector transfer", "-----------------", "",
             "DET at the meter with TEST high against the available power of a 1.2 GHz tone,",
             f"each level held 450 ns, from ``{detector_command}``.", ""]
    text += table(detector_table(detector))
    text += ["", "Output match and reverse isolation", "----------------------------------", "",
             "Greatest S22 and S12 from 0.4 to 1.7 GHz on the extracted core, from the same run's sp bench.", ""]
    text += table(port_table(run))
    mu_table, mu_prime_table = package_tables(run)
    text += ["", "Package tolerance", "-----------------", "",
             "Least mu from 0.1 to 10 GHz and its frequency, TEST low, with one wire group",
             "(signal IN OUT TEST DET, supply VDD VDDO, ground VSS) or the pads moved at a time",
             f"and all together, from the same run's mu_package row, which takes all {package_runs()}",
             "combinations of 0.7, 1 and 1.3 nH a group and 60, 80 and 120 fF a pad.", ""]
    text += table(mu_table)
    text += ["", "Least mu' (the same factor seen from the output) over the same runs:", ""]
    text += table(mu_prime_table)
    text += ["", "Test mode", "---------", "",
             "Least mu and mu' from 0.1 to 10 GHz with TEST high and the nominal package, from",
             "the same run's mu_test row.", ""]
    text += table(test_mode_table(run))
    text += ["", "Loop gain", "---------", "",
             "Magnitude of the return ratio at node G, which both loops pass, from the same",
             "run's loop bench.", ""]
    text += table(loop_table(run))
    text += ["", "Start-up", "--------", "",
             "Time for the supply current to settle within 2 % of its final value after a",
             "1 us supply ramp from zero, from the same run's startup bench.", ""]
    text += table(startup_table(run))
    text += ["", "Current by branch", "-----------------", "",
             f"DC currents at typical on the schematic, from ``{branches_command}``.", ""]
    text += table(branch_table(branches))
    areas, factor = area_table(core_area)
    text += ["", "Area", "----", "",
             "lna_core is drawn. The other blocks are estimated from their schematics: each",
             "MIM capacitor with a 3 um ring, and the other devices at the packing of the",
             f"drawn core, whose area less its capacitors is {factor:.1f} times its other devices.", ""]
    text += table(areas)
    text += ["", "Model", "-----", "",
             "The model bench's figures at every corner, from the same run.", ""]
    text += table(agreement)
    text += ["", "Fitted parameters at typical:", ""]
    text += table(parameters)
    print("\n".join(text))


if __name__ == "__main__":
    if len(sys.argv) != 7:
        sys.exit("usage: python3 doc/datasheet.py RUN BRANCHES_RUN DETECTOR_RUN COMMAND BRANCHES_COMMAND DETECTOR_COMMAND")
    main(*sys.argv[1:])
