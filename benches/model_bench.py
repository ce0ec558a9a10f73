"""The model bench: block runs of the core at the corner, the fit of model/lna.va, and the model against the transistors."""
import os
import re
import subprocess
import sys
from pathlib import Path

# one thread for the fit's linear algebra, as for each ngspice run
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
os.environ.setdefault("OMP_NUM_THREADS", "1")

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

import mismatch  # noqa: E402
from measure import noise, sparams, tone  # noqa: E402
from measure.wrdata import read_wrdata  # noqa: E402
from model import fit  # noqa: E402

TONES = fit.TONES
TONE_DBM = -40.0
TONE_WINDOW = (300e-9, 400e-9)

# the transistors' two-tone deck runs 200 ns; its last 100 ns hold two beat periods
TRANSISTOR_SPAN = 100e-9


def body(deck):
    """A deck without its title line, with project paths made absolute."""
    lines = (ROOT / "benches" / deck).read_text().splitlines()[1:]
    return re.sub(r"^\.include (circuits|benches)/", rf".include {ROOT}/\1/", "\n".join(lines), flags=re.M) + "\n"


def simulate(folder, title, text, osdi=()):
    folder.mkdir(parents=True, exist_ok=True)
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    libraries = [kit / name for name in mismatch.OSDI] + [Path(path).resolve() for path in osdi]
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\n" + "".join(f"osdi {path}\n" for path in libraries))
    (folder / "run.sp").write_text(f"{title}\n{text}")
    with open(folder / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT, timeout=900)
    output = (folder / "run.log").read_text()
    if result.returncode != 0 or re.search(r"^\s*error", output, flags=re.M | re.I):
        raise RuntimeError(f"ngspice failed in {folder}")
    return output


def compile_model(folder):
    folder.mkdir(parents=True, exist_ok=True)
    target = folder / "lna_model.osdi"
    with open(folder / "openvaf.log", "w") as log:
        result = subprocess.run(["openvaf", str(ROOT / "model" / "lna.va"), "-o", str(target)], stdout=log, stderr=subprocess.STDOUT, timeout=300)
    if result.returncode != 0 or not target.exists():
        raise RuntimeError("OpenVAF did not compile model/lna.va")
    return target


def operating_level(log, name):
    match = re.search(rf"^{name} = ([-+0-9.eE]+)\s*$", log, flags=re.M)
    if not match:
        raise ValueError(f"the open-loop run printed no {name}")
    return float(match.group(1))


def block_runs(folder, header, netlist):
    """The AC, DC and noise block runs; returns the closed loop's levels at GPR and IN."""
    cells = f"{header}\n.include {netlist}\n"
    log = simulate(folder / "open", "model open-loop run", cells + body("model_open.spice"))
    levels = {name: operating_level(log, name) for name in ("g_op", "in_op")}
    simulate(folder / "pair", "model pair run", cells + f".param g_op={levels['g_op']:.6f}\n" + body("model_pair.spice"))
    simulate(folder / "noise", "model noise run", cells + body("model_noise.spice"))
    schematic = "".join((ROOT / "circuits" / name).read_text() for name in ("lna_core.spice", "lna_decap.spice"))
    simulate(folder / "passives", "model passives run", f"{header}\n" + fit.passive_deck(schematic))
    return levels


def tone_block_runs(folder, header, netlist, levels):
    """Two tones at IN with GPR held and at GPR with IN held, the loop open at G."""
    cells = f"{header}\n.include {netlist}\n"
    held = f".param g_op={levels['g_op']:.6f} in_op={levels['in_op']:.6f}\n"
    simulate(folder / "input_tone", "model input tone run", cells + held + body("model_input_tone.spice"))
    simulate(folder / "pair_tone", "model pair tone run", cells + held + body("model_pair_tone.spice"))


def transistor_iip3(folder, header, netlist):
    """IIP3 of the extracted core on the two-tone deck at TONE_DBM a tone, over its last two beat periods."""
    deck = body("two_tone.spice")
    match = re.search(r"^\.param emf_peak=([0-9.]+)m\s*$", deck, flags=re.M)
    if not match:
        raise ValueError("the two-tone deck sets no emf_peak in mV")
    if abs(float(match.group(1)) * 1e-3 / tone.emf_amplitude(TONE_DBM) - 1) > 1e-4:
        raise ValueError(f"the two-tone deck's emf_peak is not {TONE_DBM} dBm a tone")
    simulate(folder, "transistor two-tone run", f"{header}\n.include {netlist}\n{deck}")
    time, vectors = read_wrdata(folder / "two_tone.dat", ["out"])
    return tone.iip3_dbm(time, vectors["out"], TONE_DBM, TONES[0], TONES[1], time[-1] - TRANSISTOR_SPAN, time[-1])


def model_run(folder, title, deck, card, osdi):
    """One run of the compiled model with its card beside the deck."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "model_card.spice").write_text(card)
    simulate(folder, title, deck, [osdi])


def model_sp(folder, header, card, osdi):
    model_run(folder, "model sp run", f"{header}\n" + body("model_sp.spice"), card, osdi)
    return sparams.load_network(folder / "model_sp_1g2.dat")


def model_nf(folder, header, card, osdi, at=1.2e9):
    model_run(folder, "model noise-figure run", f"{header}\n" + body("model_nf.spice"), card, osdi)
    frequency, vectors = read_wrdata(folder / "model_nf.dat", ["inoise"])
    return float(np.interp(at, frequency, noise.noise_figure_db(vectors["inoise"])))


def model_tone(folder, header, card, osdi, tone_dbm, second_tone=1):
    """The model's output with one or two tones of tone_dbm each."""
    deck = body("model_tone.spice")
    default = ".param tone_dbm=-40 second_tone=1\n"
    if default not in deck:
        raise ValueError("the tone deck has no default tone parameters to replace")
    deck = deck.replace(default, f".param tone_dbm={tone_dbm} second_tone={second_tone}\n")
    model_run(folder, "model tone run", f"{header}\n{deck}", card, osdi)
    time, vectors = read_wrdata(folder / "tone.dat", ["out"])
    return time, vectors["out"]


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()

    osdi = compile_model(folder / "model")
    levels = block_runs(folder, header, netlist)
    parameters, rms, loop = fit.fit_folder(folder)

    compresses = fit.pair_compresses(parameters)
    if compresses:
        tone_block_runs(folder, header, netlist, levels)
    terms, term_rms = fit.nonlinear_terms(folder, parameters)
    parameters.update(terms)
    card = fit.model_card(parameters)
    (folder / "model" / "model_card.spice").write_text(card)

    network = model_sp(folder / "model" / "sp", header, card, osdi)
    model_s21 = sparams.at_frequency_db(network, 1.2e9)
    transistor_s21 = mismatch.s21_db(folder / "transistors", header, netlist)

    for key, value in sorted(parameters.items()):
        print(f"{key} = {value:.6g}")
    for key, value in loop.items():
        print(f"{key} = {value:.6f}")
    print(f"fit_rms = {rms:.6f}")
    for key, value in term_rms.items():
        print(f"{key} = {value:.6f}")
    print(f"s21_model_db = {model_s21:.6f}")
    print(f"s21_transistor_db = {transistor_s21:.6f}")
    print(f"s21_err_db = {abs(model_s21 - transistor_s21):.6f}")
    print(f"s11_db = {sparams.at_frequency_db(network, 1.2e9, (0, 0)):.6f}")
    print(f"nf_model_db = {model_nf(folder / 'model' / 'nf', header, card, osdi):.6f}")

    if not compresses:
        print("model: the pair does not compress, so no two-tone run is made", file=sys.stderr)
        print("pair_linear = 1")
        return
    time, out = model_tone(folder / "model" / "tone", header, card, osdi, TONE_DBM)
    model_iip3 = tone.iip3_dbm(time, out, TONE_DBM, TONES[0], TONES[1], *TONE_WINDOW)
    transistor = transistor_iip3(folder / "two_tone", header, netlist)
    print(f"iip3_dbm = {model_iip3:.6f}")
    print(f"iip3_transistor_dbm = {transistor:.6f}")
    print(f"iip3_err_db = {abs(model_iip3 - transistor):.6f}")


if __name__ == "__main__":
    main()
