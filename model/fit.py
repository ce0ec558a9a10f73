"""Parameters of model/lna.va from the model bench's block simulations."""
import argparse
import math
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.wrdata import read_wrdata  # noqa: E402

# passive networks of lna_core, by instance name, as the model sees them
PASSIVES = {
    "r_f": ["XRF"],
    "c_f": ["XCRF1", "XCRF2", "XCRF3", "XCRF4"],
    "r_d1": ["XRD1A", "XRD1B", "XRD1C", "XRD1D"],
    "c_d1": ["XCD1"],
    "r_d2": ["XRD2A", "XRD2B", "XRD2C", "XRD2D", "XRD2E"],
    "r_ls": ["XRLS"],
    "c_ls": ["XCLS"],
    "r_o": ["XRO"],
    "r_sn": ["XRSN"],
    "c_sn": ["XCSN"],
    "c_g1": ["XCG1A", "XCG1B"],
    "c_isn": ["XCISN"],
    "r_isn": ["XRISN"],
}

# fitted from the open-loop runs, with starting values
FITTED = {
    "c_in": 0.3e-12,
    "g_in": 1e-4,
    "c_gs": 0.5e-12,
    "c_ga": 0.01e-12,
    "gm1": 0.07,
    "gmb1": 0.01,
    "f2": 5e9,
    "f3": 8e9,
    "fz": 3e9,
    "c_s": 1e-12,
    "r_a": 1e3,
    "c_a": 0.3e-12,
    "c_gsh": 0.05e-12,
    "g_gsh": 1e-4,
    "c_gpr": 0.2e-12,
    "gm_o": 0.015,
    "c_o": 0.3e-12,
    "g_o": 1e-4,
    "gm_f": 0.008,
    "f_f": 3e9,
    "gm_x": 0.008,
    "g_x": 1e-4,
    "c_x": 0.3e-12,
    "g_g1": 1e-3,
}

RUNS = ("in", "gpr", "out", "gsh")
QUANTITIES = ("i_in", "i_out", "i_gpr", "v_s", "v_x", "v_a", "v_gsh")
NODES = ("in", "s", "x", "a", "gsh", "gpr", "out", "vg1")

# each open-loop run holds IN, GPR and OUT at known AC voltages and drives the
# node it is named after, with a unit voltage or, at GSH, a unit current
HELD = ("in", "gpr", "out")

FIT_BAND = (0.2e9, 3e9)

LINEAR_V_SAT = 10.0

# each fitted parameter stays within this factor of its starting value, and a
# trial point whose nodal matrix is singular (a node left floating) is refused
PARAMETER_RANGE = 1e4
SINGULAR_RESIDUAL = 1e6

# small, so the resistors' voltage coefficients do not enter
TEST_VOLTS = 0.01


def passive_deck(schematic_text):
    """Deck lines, after the title and header, that measure each passive network of the schematic on its own."""
    lines = {}
    for line in schematic_text.splitlines():
        fields = line.split(";")[0].split()
        if fields:
            lines[fields[0].upper()] = fields
    body = []
    for name, instances in PASSIVES.items():
        for instance in instances:
            fields = lines.get(instance)
            if fields is None:
                raise ValueError(f"instance {instance} of {name} is not in the schematic")
            kind = fields[4] if fields[4] in ("rppd", "rsil", "rhigh") else fields[3]
            if kind in ("rppd", "rsil", "rhigh"):
                body.append(" ".join([f"{fields[0]}_{name}", f"p_{name}", "0", "0"] + fields[4:]))
            elif kind == "cap_cmim":
                body.append(" ".join([f"{fields[0]}_{name}", f"p_{name}", "0"] + fields[3:]))
            else:
                raise ValueError(f"{instance} is neither a kit resistor nor a MIM capacitor")
        body.append(f"v_{name} p_{name} 0 dc {TEST_VOLTS} ac 1")
    names = " ".join(f"i_{name}" for name in PASSIVES)
    currents = "\n".join(f"let i_{name} = i(v_{name})" for name in PASSIVES)
    body += [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "op",
        currents,
        f"wrdata passives_dc.dat {names}",
        "ac lin 2 1e6 2e6",
        currents,
        f"wrdata passives_ac.dat {names}",
        ".endc",
        ".end",
    ]
    return "\n".join(body) + "\n"


def passive_values(frequency, currents_ac, currents_dc):
    """Resistance from the DC current at TEST_VOLTS, capacitance from the AC susceptance at the lowest frequency."""
    values = {}
    omega = 2 * math.pi * frequency[0]
    for name in PASSIVES:
        if name.startswith("r_"):
            current = -currents_dc[name]
            if not current > 0:
                raise ValueError(f"{name} draws no current at {TEST_VOLTS} V")
            values[name] = TEST_VOLTS / current
        else:
            admittance = -currents_ac[name][0]
            if not admittance.imag > 0:
                raise ValueError(f"{name} shows no capacitance")
            values[name] = admittance.imag / omega
    return values


def load_open(folder):
    frequency = None
    runs = {}
    for run in RUNS:
        scale, vectors = read_wrdata(Path(folder) / f"open_{run}.dat", list(QUANTITIES))
        if frequency is not None and (len(scale) != len(frequency) or np.any(scale != frequency)):
            raise ValueError(f"open_{run}.dat has another frequency grid")
        for name, vector in vectors.items():
            if not np.iscomplexobj(vector):
                raise ValueError(f"open_{run}.dat: {name} is real, expected an AC vector")
        frequency = scale
        runs[run] = vectors
    return frequency, runs


def admittance(parameters, frequency, joined):
    """Nodal admittance matrix of the model's equations, one per frequency.

    With joined false, G is split into GSH (level shifter side) and GPR (pair
    gates) as in the open-loop runs; the pair then answers to GPR alone.
    """
    p = parameters
    s = 2j * math.pi * np.asarray(frequency, dtype=float)
    nodes = NODES if not joined else ("in", "s", "x", "a", "g", "out", "vg1")
    index = {name: k for k, name in enumerate(nodes)}
    shift = "gsh" if not joined else "g"
    pair = "gpr" if not joined else "g"
    y = np.zeros((len(s), len(nodes), len(nodes)), dtype=complex)

    def branch(a, b, value):
        i = index[a]
        y[:, i, i] += value
        if b is not None:
            j = index[b]
            y[:, j, j] += value
            y[:, i, j] -= value
            y[:, j, i] -= value

    def source(into, control_plus, control_minus, gain):
        # gain times v(control) flows into node 'into'
        i = index[into]
        y[:, i, index[control_plus]] -= gain
        if control_minus is not None:
            y[:, i, index[control_minus]] += gain

    pole2 = (1 + s / (2 * math.pi * p["fz"])) / ((1 + s / (2 * math.pi * p["f2"])) * (1 + s / (2 * math.pi * p["f3"])))
    pole_f = 1 / (1 + s / (2 * math.pi * p["f_f"]))

    # input admittance, its snubber and the gate
    snubber_in = 1 / (p["r_isn"] + 1 / (s * p["c_isn"]))
    branch("in", None, p["g_in"] + s * p["c_in"] + snubber_in)
    branch("in", "s", s * p["c_gs"])
    branch("in", "a", s * p["c_ga"])

    # input device with its body effect: the source current at once, the
    # drain current through the cascode pole
    source("s", "in", "s", p["gm1"])
    source("s", "s", None, -p["gmb1"])
    source("a", "in", "s", -p["gm1"] * pole2)
    source("a", "s", None, p["gmb1"] * pole2)

    # node a and the level shifter
    branch("a", None, 1 / p["r_a"] + s * p["c_a"])
    branch("a", shift, 1 / p["r_ls"] + s * p["c_ls"])
    branch(shift, None, p["g_gsh"] + s * (p["c_gsh"] if not joined else p["c_gsh"] + p["c_gpr"]))
    if not joined:
        branch(pair, None, s * p["c_gpr"])

    # output pair, to VDDO through r_o, its capacitance and the snubber
    source("out", pair, None, -p["gm_o"])
    snubber = 1 / (p["r_sn"] + 1 / (s * p["c_sn"]))
    branch("out", None, 1 / p["r_o"] + p["g_o"] + s * p["c_o"] + snubber)

    # series loop: replica current folded into S
    source("s", pair, None, -p["gm_f"] * pole_f)
    branch("s", None, 1 / p["r_f"] + s * (p["c_f"] + p["c_s"]))

    # shunt loop: replica current into X, returned to IN through RD1
    source("x", pair, None, p["gm_x"])
    branch("x", None, p["g_x"] + s * p["c_x"])
    branch("x", "in", 1 / p["r_d1"] + s * p["c_d1"])

    # RD2 returns to VG1, held by its decoupling and the bias buffer
    branch("x", "vg1", 1 / p["r_d2"])
    branch("vg1", None, p["g_g1"] + s * p["c_g1"])
    return nodes, y


def open_loop(parameters, frequency):
    """Model responses in each open-loop run, named as the bench's vectors."""
    nodes, y = admittance(parameters, frequency, joined=False)
    index = {name: k for k, name in enumerate(nodes)}
    held = [index[name] for name in HELD]
    free = [k for k in range(len(nodes)) if k not in held]
    responses = {}
    for run in RUNS:
        v = np.zeros((len(frequency), len(nodes)), dtype=complex)
        injected = np.zeros((len(frequency), len(nodes)), dtype=complex)
        if run == "gsh":
            injected[:, index["gsh"]] = 1
        else:
            v[:, index[run]] = 1
        rhs = injected[:, free] - np.einsum("fij,fj->fi", y[:, free][:, :, held], v[:, held])
        v[:, free] = np.linalg.solve(y[:, free][:, :, free], rhs[..., None])[..., 0]
        current = np.einsum("fij,fj->fi", y, v)
        responses[run] = {
            "i_in": current[:, index["in"]],
            "i_out": current[:, index["out"]],
            "i_gpr": current[:, index["gpr"]],
            "v_s": v[:, index["s"]],
            "v_x": v[:, index["x"]],
            "v_a": v[:, index["a"]],
            "v_gsh": v[:, index["gsh"]],
        }
    return responses


def two_port(parameters, frequency):
    """Admittance matrix of the closed model at IN and OUT, every inner node free."""
    nodes, y = admittance(parameters, frequency, joined=True)
    ports = [nodes.index("in"), nodes.index("out")]
    inner = [k for k in range(len(nodes)) if k not in ports]
    y_pp = y[:, ports][:, :, ports]
    y_pi = y[:, ports][:, :, inner]
    y_ip = y[:, inner][:, :, ports]
    y_ii = y[:, inner][:, :, inner]
    return y_pp - y_pi @ np.linalg.solve(y_ii, y_ip)


# quantities the fit matches in each run; the rest are parasitic feedthrough
MATCHED = {
    "in": ("i_in", "v_s", "v_x", "v_a", "v_gsh"),
    "gpr": ("i_in", "i_out", "i_gpr", "v_s", "v_x", "v_a", "v_gsh"),
    "out": ("i_out",),
    "gsh": ("v_a", "v_gsh"),
}


# the loop closes through G, IN and OUT, so the transfers at those ports count
# more than the inner nodes, which only guide the fit towards physical values
WEIGHT = {"v_gsh": 3.0, "i_in": 3.0, "i_out": 3.0, "i_gpr": 3.0}


def fit_open_loop(frequency, runs, passives, band=FIT_BAND):
    mask = (frequency >= band[0]) & (frequency <= band[1])
    if mask.sum() < 8:
        raise ValueError("fewer than 8 frequencies inside the fit band")
    names = list(FITTED)
    start = np.log([FITTED[name] for name in names])
    scales = {(run, q): np.sqrt(np.mean(np.abs(runs[run][q][mask]) ** 2)) / WEIGHT.get(q, 1.0) for run in MATCHED for q in MATCHED[run]}
    for key, scale in scales.items():
        if not scale > 0:
            raise ValueError(f"run {key[0]}: {key[1]} is zero over the fit band")

    def unpack(x):
        parameters = dict(passives)
        parameters.update({name: float(math.exp(value)) for name, value in zip(names, x)})
        return parameters

    def residual(x):
        try:
            model = open_loop(unpack(x), frequency[mask])
        except np.linalg.LinAlgError:
            return np.full(residual.size, SINGULAR_RESIDUAL)
        parts = []
        for run, quantities in MATCHED.items():
            for q in quantities:
                error = (model[run][q] - runs[run][q][mask]) / scales[(run, q)]
                parts.append(error.real)
                parts.append(error.imag)
        return np.concatenate(parts)

    residual.size = 2 * mask.sum() * sum(len(quantities) for quantities in MATCHED.values())
    bounds = (start - math.log(PARAMETER_RANGE), start + math.log(PARAMETER_RANGE))
    result = least_squares(residual, start, method="trf", bounds=bounds, x_scale=1.0, max_nfev=4000)
    # running out of evaluations still leaves a model, whose figures are then
    # judged; any other failure leaves none
    if result.status < 0:
        raise RuntimeError(f"open-loop fit failed: {result.message}")
    parameters = unpack(result.x)
    rms = float(np.sqrt(np.mean(result.fun ** 2)))
    return parameters, rms


def loop_gain(responses, frequency, at=1.2e9):
    """Return ratio at the G cut with IN and OUT held, from open-loop responses.

    A unit voltage at GPR returns H at GSH; GSH then drives GPR's own input
    current through its output impedance Z, so the loop gain is -(H - Z Y).
    Responses are the bench's vectors or the model's, over the same frequencies.
    """
    returned = responses["gpr"]["v_gsh"] - responses["gsh"]["v_gsh"] * responses["gpr"]["i_gpr"]
    value = -(np.interp(at, frequency, returned.real) + 1j * np.interp(at, frequency, returned.imag))
    return complex(value)


def pair_cubic(offset, current, span=0.05):
    """Slope a1 and cubic coefficient a3 of the pair's DC transfer, fitted over +-span."""
    offset = np.asarray(offset, dtype=float)
    current = np.asarray(current, dtype=float)
    if offset.shape != current.shape or offset.size < 7:
        raise ValueError("pair sweep needs matching offset and current of at least 7 points")
    if not np.all(np.isfinite(current)):
        raise ValueError("pair sweep holds a current that is not finite")
    centre = np.interp(0.0, offset, current)
    window = np.abs(offset) <= span * (1 + 1e-9)
    if window.sum() < 7:
        raise ValueError(f"fewer than 7 sweep points within +-{span} V")
    a3, _, a1, _ = np.polyfit(offset[window], current[window] - centre, 3)
    return float(a1), float(a3)


def saturation_voltage(a1, a3):
    """v_sat of the model's saturating cubic gm (v - v^3 / (3 v_sat^2)) with the pair's a3.

    A pair whose cubic term does not compress (one side already cut off, as
    under a bias fault) cannot be written this way; it gets LINEAR_V_SAT, which
    leaves the model linear over any signal it sees.
    """
    if not a1 > 0:
        raise ValueError("the pair's current does not rise with GPR")
    if not a3 < 0:
        return LINEAR_V_SAT
    return float(math.sqrt(a1 / (3 * abs(a3))))


def noise_sources(frequency, vn, current_noise, at=1.2e9):
    """Input noise voltage and current density at one frequency."""
    vn = np.asarray(vn, dtype=float)
    current_noise = np.asarray(current_noise, dtype=float)
    if np.any(vn <= 0) or np.any(current_noise <= 0):
        raise ValueError("noise densities must be positive")
    return float(np.interp(at, frequency, vn)), float(np.interp(at, frequency, current_noise))


def model_card(parameters, name="lna_fit"):
    body = " ".join(f"{key}={value:.6g}" for key, value in sorted(parameters.items()))
    return f".model {name} lna_model {body}\n"


def fit_folder(folder):
    folder = Path(folder)
    passive_scale, passive_ac = read_wrdata(folder / "passives" / "passives_ac.dat", [f"i_{n}" for n in PASSIVES])
    _, passive_dc = read_wrdata(folder / "passives" / "passives_dc.dat", [f"i_{n}" for n in PASSIVES])
    passives = passive_values(
        passive_scale,
        {n: passive_ac[f"i_{n}"] for n in PASSIVES},
        {n: float(np.atleast_1d(passive_dc[f"i_{n}"])[0]) for n in PASSIVES},
    )
    frequency, runs = load_open(folder / "open")
    parameters, rms = fit_open_loop(frequency, runs, passives)
    model_loop = loop_gain(open_loop(parameters, frequency), frequency)
    transistor_loop = loop_gain(runs, frequency)
    loop = {
        "loop_gain_model": abs(model_loop),
        "loop_gain_transistor": abs(transistor_loop),
        "loop_phase_err_deg": math.degrees(np.angle(model_loop / transistor_loop)),
    }
    offset, pair = read_wrdata(folder / "pair" / "pair.dat", ["i_out"])
    a1, a3 = pair_cubic(offset, pair["i_out"])
    parameters["v_sat"] = saturation_voltage(a1, a3)
    noise_frequency, noise = read_wrdata(folder / "noise" / "noise.dat", ["vn", "in"])
    parameters["e_n"], parameters["i_n"] = noise_sources(noise_frequency, noise["vn"], noise["in"])
    return parameters, rms, loop


def main(argv=None):
    parser = argparse.ArgumentParser(description="fit model/lna.va to the model bench's block runs")
    parser.add_argument("folder")
    parser.add_argument("--card", help="write the .model card here")
    arguments = parser.parse_args(argv)
    parameters, rms, loop = fit_folder(arguments.folder)
    if arguments.card:
        Path(arguments.card).write_text(model_card(parameters))
    for key, value in sorted(parameters.items()):
        print(f"{key} = {value:.6g}")
    for key, value in loop.items():
        print(f"{key} = {value:.6g}")
    print(f"fit_rms = {rms:.6g}")


if __name__ == "__main__":
    main()
