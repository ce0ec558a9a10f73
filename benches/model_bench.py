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

TONES = (1.2e9, 1.22e9)
TONE_DBM = -30.0
TONE_WINDOW = (300e-9, 400e-9)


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


def operating_gate(log):
    match = re.search(r"^g_op = ([-+0-9.eE]+)\s*$", log, flags=re.M)
    if not match:
        raise ValueError("the open-loop run printed no g_op")
    return float(match.group(1))


def block_runs(folder, header, netlist):
    cells = f"{header}\n.include {netlist}\n"
    log = simulate(folder / "open", "model open-loop run", cells + body("model_open.spice"))
    gate = operating_gate(log)
    simulate(folder / "pair", "model pair run", cells + f".param g_op={gate:.6f}\n" + body("model_pair.spice"))
    simulate(folder / "noise", "model noise run", cells + body("model_noise.spice"))
    schematic = (ROOT / "circuits" / "lna_core.spice").read_text()
    simulate(folder / "passives", "model passives run", f"{header}\n" + fit.passive_deck(schematic))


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
    default = ".param tone_dbm=-30 second_tone=1\n"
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
    block_runs(folder, header, netlist)
    parameters, rms, loop = fit.fit_folder(folder)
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
    print(f"s21_model_db = {model_s21:.6f}")
    print(f"s21_transistor_db = {transistor_s21:.6f}")
    print(f"s21_err_db = {abs(model_s21 - transistor_s21):.6f}")
    print(f"s11_db = {sparams.at_frequency_db(network, 1.2e9, (0, 0)):.6f}")
    print(f"nf_model_db = {model_nf(folder / 'model' / 'nf', header, card, osdi):.6f}")

    # a pair held at one side (a bias fault) has no cubic term to give IP3
    if parameters["v_sat"] == fit.LINEAR_V_SAT:
        print("model: the pair does not compress, so no two-tone run is made", file=sys.stderr)
        print("pair_linear = 1")
        return
    time, out = model_tone(folder / "model" / "tone", header, card, osdi, TONE_DBM)
    print(f"iip3_dbm = {tone.iip3_dbm(time, out, TONE_DBM, TONES[0], TONES[1], *TONE_WINDOW):.6f}")


if __name__ == "__main__":
    main()
