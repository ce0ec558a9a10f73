"""Parameters of model/lna.va from the model bench's block simulations."""
import argparse
import math
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import tone  # noqa: E402
from measure.wrdata import read_wrdata  # noqa: E402

# passive networks of lna_core and lna_decap, by instance name, as the model sees them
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
    "r_vo": ["XRVO"],
    "c_vo": ["XCVO"],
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
QUANTITIES = ("i_in", "i_out", "i_vddo", "i_gpr", "v_s", "v_x", "v_a", "v_gsh")
NODES = ("in", "s", "x", "a", "gsh", "gpr", "out", "vg1")

# each open-loop run holds IN, GPR and OUT at known AC voltages and drives the
# node it is named after, with a unit voltage or, at GSH, a unit current
HELD = ("in", "gpr", "out")

FIT_BAND = (0.2e9, 3e9)

# the band leaves VG1's conductance open, which sets X at the two-tone beat
# (20 MHz), so it is fitted again below the band with the rest held
LOW_BAND = (1e7, 2e8)
LOW_BAND_FITTED = ("g_g1",)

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


def cascode_response(parameters, s):
    """Drain current at node a per unit of the input device's current, through the cascode's poles and zero."""
    p = parameters
    return (1 + s / (2 * math.pi * p["fz"])) / ((1 + s / (2 * math.pi * p["f2"])) * (1 + s / (2 * math.pi * p["f3"])))


def fold_response(parameters, s):
    return 1 / (1 + s / (2 * math.pi * parameters["f_f"]))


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

    pole2 = cascode_response(p, s)
    pole_f = fold_response(p, s)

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


def fit_low_band(frequency, runs, parameters, band=LOW_BAND, names=LOW_BAND_FITTED):
    """The parameters in names fitted again over the low band, every other one held."""
    mask = (frequency >= band[0]) & (frequency <= band[1])
    if mask.sum() < 8:
        raise ValueError("fewer than 8 frequencies inside the low band")
    start = np.log([FITTED[name] for name in names])
    scales = {(run, q): np.sqrt(np.mean(np.abs(runs[run][q][mask]) ** 2)) / WEIGHT.get(q, 1.0) for run in MATCHED for q in MATCHED[run]}

    def residual(x):
        model = open_loop(dict(parameters, **{name: float(math.exp(value)) for name, value in zip(names, x)}), frequency[mask])
        parts = []
        for run, quantities in MATCHED.items():
            for q in quantities:
                error = (model[run][q] - runs[run][q][mask]) / scales[(run, q)]
                parts += [error.real, error.imag]
        return np.concatenate(parts)

    bounds = (start - math.log(PARAMETER_RANGE), start + math.log(PARAMETER_RANGE))
    result = least_squares(residual, start, method="trf", bounds=bounds)
    if result.status < 0:
        raise RuntimeError(f"low-band fit failed: {result.message}")
    return dict(parameters, **{name: float(math.exp(value)) for name, value in zip(names, result.x)})


def vddo_gain(runs, frequency, at=1.2e9):
    """Current drawn from VDDO per volt at GPR, the in-phase part at one frequency of the run driven by a unit voltage at GPR."""
    return float(np.interp(at, frequency, runs["gpr"]["i_vddo"].real))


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


# second- and third-order terms
# Each nonlinear element is c2 y^2 + c2w y w + c2ww w^2 + c3 y^3 + c3w y^2 w of
# its control y and the control's derivative w, scaled to volts at
# DERIVATIVE_HZ. The terms are fitted to two-tone block runs with the loop open
# through a Volterra solution of the model's own network at every product.

TONES = (1.2e9, 1.22e9)
DERIVATIVE_HZ = 1.2e9
NONLINEAR = ("m1", "a", "gd", "out", "vddo", "fold", "shunt")
TERMS = ("c2", "c2w", "c2ww", "c3", "c3w")
INPUT_STAGE = ("m1", "a", "gd")
PAIR_PATHS = ("out", "vddo", "fold", "shunt")

# each product as multiples of the two tones
FIRST = {"f1": (1, 0), "f2": (0, 1)}
SECOND = {"difference": (-1, 1), "sum": (1, 1), "harmonic1": (2, 0), "harmonic2": (0, 2)}
THIRD = {"lower3": (2, -1), "upper3": (-1, 2)}
COMPONENTS = ((1, 0), (0, 1), (-1, 0), (0, -1))

# vectors of the tone runs, the quantities each fit matches, and the window:
# the last two periods of the 20 MHz beat
TONE_QUANTITIES = ("i_out", "i_vddo", "i_in", "v_in", "v_gpr", "v_s", "v_x", "v_a", "v_gsh")
INPUT_MATCHED = ("v_s", "v_a", "v_gsh", "i_in")
PAIR_MATCHED = ("i_out", "i_vddo", "i_in", "v_s", "v_x")
TONE_WINDOW = 100e-9

# a product set this far below its run's fundamental is numerical noise
PRODUCT_FLOOR = tone.PRODUCT_FLOOR


def nonlinear_names():
    return [f"{element}_{term}" for element in NONLINEAR for term in TERMS]


def linear_terms():
    """Card entries of a model with no second- or third-order terms."""
    return dict({name: 0.0 for name in nonlinear_names()}, f_w=DERIVATIVE_HZ)


def element_terms(coefficients, element):
    return {term: float(coefficients.get(f"{element}_{term}", 0.0)) for term in TERMS}


def kernel2(terms, omega_a, omega_b, omega_w):
    return terms["c2"] + terms["c2w"] * 1j * (omega_a + omega_b) / (2 * omega_w) - terms["c2ww"] * omega_a * omega_b / omega_w**2


def kernel3(terms, omega_a, omega_b, omega_c, omega_w):
    return terms["c3"] + terms["c3w"] * 1j * (omega_a + omega_b + omega_c) / (3 * omega_w)


def nonlinear_elements(parameters, joined):
    """Each element's control, as node weights, and the currents it injects per ampere, as a function of frequency.

    m1 is the input device's current, a a current from node a to ground, and
    gd a current from IN to a, which carries the cascode node's products back
    to IN through the input device's gate-drain capacitance. The output pair
    draws its OUT side from OUT and its other side from the VDDO pin, which is
    not a node of the network and whose current is the quantity i_vddo.
    """
    p = parameters
    gate = "g" if joined else "gpr"
    return {
        "m1": ({"in": 1.0, "s": -1.0}, lambda f: {"s": 1.0, "a": -cascode_response(p, 2j * math.pi * f)}),
        "a": ({"a": 1.0}, lambda f: {"a": -1.0}),
        "gd": ({"in": 1.0, "a": -1.0}, lambda f: {"in": -1.0, "a": 1.0}),
        "out": ({gate: 1.0}, lambda f: {"out": -p["gm_o"]}),
        "vddo": ({gate: 1.0}, lambda f: {"vddo": -p["gm_v"]}),
        "fold": ({gate: 1.0}, lambda f: {"s": -p["gm_f"] * fold_response(p, 2j * math.pi * f)}),
        "shunt": ({gate: 1.0}, lambda f: {"x": p["gm_x"]}),
    }


def solve_network(parameters, frequency, joined, held, voltages, currents, loads=None):
    """Node voltages, and currents fed into the held nodes, with voltages on the held nodes and currents injected.

    voltages and currents map a node to one complex value per frequency; loads
    adds a conductance from a node to ground.
    """
    nodes, y = admittance(parameters, frequency, joined)
    index = {name: k for k, name in enumerate(nodes)}
    for node, conductance in (loads or {}).items():
        y[:, index[node], index[node]] += conductance
    fixed = [index[name] for name in held]
    free = [k for k in range(len(nodes)) if k not in fixed]
    v = np.zeros((len(frequency), len(nodes)), dtype=complex)
    injected = np.zeros((len(frequency), len(nodes)), dtype=complex)
    for node, value in voltages.items():
        v[:, index[node]] = value
    for node, value in currents.items():
        injected[:, index[node]] += value
    rhs = injected[:, free] - np.einsum("fij,fj->fi", y[:, free][:, :, fixed], v[:, fixed])
    v[:, free] = np.linalg.solve(y[:, free][:, :, free], rhs[..., None])[..., 0]
    fed = np.einsum("fij,fj->fi", y, v) - injected
    result = {f"v_{name}": v[:, index[name]] for name in nodes}
    result.update({f"i_{name}": fed[:, index[name]] for name in held})
    return result


def mix_response(parameters, coefficients, drive, joined=False, held=HELD, loads=None, tones=TONES):
    """One-sided phasors of every node voltage and held current at each two-tone product, to third order.

    drive is (node, (phasor of tone 1, phasor of tone 2)): a voltage where the
    node is held, else a current into it. Phasors follow v = Re(P exp(j w t)).
    """
    node, (first, second) = drive
    elements = nonlinear_elements(parameters, joined)
    terms = {name: element_terms(coefficients, name) for name in elements}
    omega_w = 2 * math.pi * DERIVATIVE_HZ

    def frequency(mix):
        return mix[0] * tones[0] + mix[1] * tones[1]

    def solve(mixes, voltages, currents):
        supply = currents.pop("vddo", np.zeros(len(mixes), dtype=complex))
        result = solve_network(parameters, np.array([frequency(m) for m in mixes]), joined, held, voltages, currents, loads)
        result["i_vddo"] = -supply
        return {m: {q: values[k] for q, values in result.items()} for k, m in enumerate(mixes)}

    def control(response, weights):
        return sum(weight * response[f"v_{name}"] for name, weight in weights.items())

    def inject(mixes, currents_by_mix):
        currents = {}
        for k, m in enumerate(mixes):
            for name, value in currents_by_mix[m].items():
                currents.setdefault(name, np.zeros(len(mixes), dtype=complex))[k] += value
        return currents

    # first order, as two-sided components at plus and minus each tone
    halves = {(1, 0): first / 2, (0, 1): second / 2, (-1, 0): np.conj(first) / 2, (0, -1): np.conj(second) / 2}
    values = {node: np.array([halves[m] for m in COMPONENTS])}
    x1 = solve(COMPONENTS, values if node in held else {}, values if node not in held else {})
    gate = "v_g" if joined else "v_gpr"
    for m in COMPONENTS:
        x1[m]["i_vddo"] = parameters["gm_v"] * x1[m][gate]
    c1 = {m: {name: control(x1[m], weights) for name, (weights, _) in elements.items()} for m in COMPONENTS}

    # second order, from the first-order controls
    mixes2 = sorted(set(SECOND.values()) | {(1, -1)})
    currents2 = {}
    for m in mixes2:
        currents2[m] = {}
        for name, (_, injection) in elements.items():
            current = 0
            for a in COMPONENTS:
                b = (m[0] - a[0], m[1] - a[1])
                if b in c1:
                    current += kernel2(terms[name], 2 * math.pi * frequency(a), 2 * math.pi * frequency(b), omega_w) * c1[a][name] * c1[b][name]
            for target, weight in injection(frequency(m)).items():
                currents2[m][target] = currents2[m].get(target, 0) + weight * current
    x2 = solve(mixes2, {}, inject(mixes2, currents2))
    c2 = {m: {name: control(x2[m], weights) for name, (weights, _) in elements.items()} for m in mixes2}

    # third order, from three first-order controls and from a first- and a second-order one
    mixes3 = list(THIRD.values())
    currents3 = {}
    for m in mixes3:
        currents3[m] = {}
        for name, (_, injection) in elements.items():
            current = 0
            for a in COMPONENTS:
                for b in COMPONENTS:
                    c = (m[0] - a[0] - b[0], m[1] - a[1] - b[1])
                    if c in c1:
                        omegas = [2 * math.pi * frequency(k) for k in (a, b, c)]
                        current += kernel3(terms[name], *omegas, omega_w) * c1[a][name] * c1[b][name] * c1[c][name]
                n = (m[0] - a[0], m[1] - a[1])
                if n in c2:
                    current += 2 * kernel2(terms[name], 2 * math.pi * frequency(a), 2 * math.pi * frequency(n), omega_w) * c1[a][name] * c2[n][name]
            for target, weight in injection(frequency(m)).items():
                currents3[m][target] = currents3[m].get(target, 0) + weight * current
    x3 = solve(mixes3, {}, inject(mixes3, currents3))

    responses = {}
    for names, solution in ((FIRST, x1), (SECOND, x2), (THIRD, x3)):
        for product, m in names.items():
            responses[product] = {q: 2 * value for q, value in solution[m].items()}
    return responses


def closed_loop_iip3(parameters, coefficients, p_dbm, resistance=50.0):
    """Input IP3 of the closed model between ideal ports, from its third-order response at p_dbm a tone."""
    emf = math.sqrt(8 * resistance * 1e-3 * 10 ** (p_dbm / 10))
    loads = {"in": 1 / resistance, "out": 1 / resistance}
    drive = ("in", (-1j * emf / resistance, -1j * emf / resistance))
    response = mix_response(parameters, coefficients, drive, joined=True, held=(), loads=loads)
    points = []
    for tone, product in (("f1", "lower3"), ("f2", "upper3")):
        ratio = abs(response[tone]["v_out"]) / abs(response[product]["v_out"])
        points.append(p_dbm + 10 * math.log10(ratio))
    return min(points)


def load_tone_run(path):
    """Phasors of every tone-run vector at each product over the last TONE_WINDOW."""
    time, vectors = read_wrdata(path, list(TONE_QUANTITIES))
    stop = time[-1]
    return {name: tone.mix_phasors(time, vector, TONES[0], TONES[1], stop - TONE_WINDOW, stop) for name, vector in vectors.items()}


def product_scales(measured, quantities):
    """The rms of each quantity's second- and of its third-order products, which weights the fit's errors."""
    scales = {}
    for q in quantities:
        fundamental = max(abs(measured[q][name]) for name in FIRST)
        for order, names in ((2, SECOND), (3, THIRD)):
            values = np.array([measured[q][name] for name in names])
            if not np.all(np.isfinite(values)):
                raise ValueError(f"{q} holds a product that is not finite")
            scale = float(np.sqrt(np.mean(np.abs(values) ** 2)))
            if not scale > PRODUCT_FLOOR * fundamental:
                raise ValueError(f"{q} shows no order-{order} products above the numerical floor")
            scales[(q, order)] = scale
    return scales


def drive_of(measured, node):
    drive = (measured[f"v_{node}"]["f1"], measured[f"v_{node}"]["f2"])
    if not all(abs(value) > 0 for value in drive):
        raise ValueError(f"the tone run has no tone at {node.upper()}")
    return (node, drive)


def product_errors(parameters, coefficients, measured, drive, quantities, scales):
    model = mix_response(parameters, coefficients, drive)
    errors = []
    for q in quantities:
        for order, names in ((2, SECOND), (3, THIRD)):
            for name in names:
                error = (model[name][q] - measured[q][name]) / scales[(q, order)]
                errors += [error.real, error.imag]
    return np.array(errors)


def fit_input_stage(parameters, measured):
    """Terms of the input device, node a and the current from IN to a, from the run with tones at IN and GPR held."""
    drive = drive_of(measured, "in")
    scales = product_scales(measured, INPUT_MATCHED)
    names = [f"{element}_{term}" for element in INPUT_STAGE for term in TERMS]

    def residual(x):
        return product_errors(parameters, dict(zip(names, x)), measured, drive, INPUT_MATCHED, scales)

    result = least_squares(residual, np.zeros(len(names)), method="trf", x_scale="jac", max_nfev=400)
    if result.status < 0 or not np.all(np.isfinite(result.x)):
        raise RuntimeError(f"input-stage fit failed: {result.message}")
    return dict(zip(names, map(float, result.x))), float(np.sqrt(np.mean(result.fun**2)))


def fit_pair_paths(parameters, measured, input_terms):
    """Terms of the pair's OUT, VDDO, fold and shunt paths from the run with tones at GPR and IN held.

    With GPR held, each path's control is the drive alone, so the products are
    affine in the paths' terms and one linear least-squares solve fits them.
    """
    drive = drive_of(measured, "gpr")
    scales = product_scales(measured, PAIR_MATCHED)
    names = [f"{element}_{term}" for element in PAIR_PATHS for term in TERMS]
    base = product_errors(parameters, input_terms, measured, drive, PAIR_MATCHED, scales)
    columns = []
    for name in names:
        trial = dict(input_terms, **{name: 1.0})
        columns.append(product_errors(parameters, trial, measured, drive, PAIR_MATCHED, scales) - base)
    matrix = np.column_stack(columns)
    solution, *_ = np.linalg.lstsq(matrix, -base, rcond=None)
    if not np.all(np.isfinite(solution)):
        raise RuntimeError("pair-path fit gave a value that is not finite")
    residual = matrix @ solution + base
    return dict(zip(names, map(float, solution))), float(np.sqrt(np.mean(residual**2)))


def pair_compresses(parameters):
    return parameters["v_sat"] != LINEAR_V_SAT


def nonlinear_terms(folder, parameters):
    """The second- and third-order terms from the tone runs in folder, or none where the pair does not compress.

    A pair held at one side (a bias fault) does not compress, and its tone runs
    would give no products to fit, so the model is left linear.
    """
    if not pair_compresses(parameters):
        return linear_terms(), {}
    return fit_nonlinear(folder, parameters)


def fit_nonlinear(folder, parameters):
    """Every second- and third-order term from the input and pair tone runs in folder."""
    folder = Path(folder)
    input_run = load_tone_run(folder / "input_tone" / "input_tone.dat")
    pair_run = load_tone_run(folder / "pair_tone" / "pair_tone.dat")
    input_terms, input_rms = fit_input_stage(parameters, input_run)
    pair_terms, pair_rms = fit_pair_paths(parameters, pair_run, input_terms)
    terms = dict(input_terms, **pair_terms, f_w=DERIVATIVE_HZ)
    return terms, {"input_fit_rms": input_rms, "pair_fit_rms": pair_rms}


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
    parameters = fit_low_band(frequency, runs, parameters)
    parameters["gm_v"] = vddo_gain(runs, frequency)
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
    terms, term_rms = nonlinear_terms(arguments.folder, parameters)
    parameters.update(terms)
    if arguments.card:
        Path(arguments.card).write_text(model_card(parameters))
    for key, value in sorted(parameters.items()):
        print(f"{key} = {value:.6g}")
    for key, value in {**loop, "fit_rms": rms, **term_rms}.items():
        print(f"{key} = {value:.6g}")


if __name__ == "__main__":
    main()
