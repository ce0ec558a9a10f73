"""Draw the datasheet curves from the bench data of a signoff run and of `make detector`."""
import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.ticker import MultipleLocator  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import noise, sparams  # noqa: E402
from measure.wrdata import read_wrdata  # noqa: E402

CORNERS = ["typical", "slow", "slow_cold", "fast", "fast_hot"]
DETECTOR_CORNERS = ["typical", "slow", "fast"]
LEVEL = re.compile(r"det_([mp])(\d+)dbm_mv")


def curves(run, out):
    figure, (gain, match, noise_axis) = plt.subplots(1, 3, figsize=(12, 3.6))
    for corner in CORNERS:
        net = sparams.load_network(run / "sp" / corner / "sp.dat")
        frequency = net.f / 1e9
        gain.plot(frequency, sparams.db(net.s[:, 1, 0]), label=corner)
        match.plot(frequency, sparams.db(net.s[:, 0, 0]), label=corner)
        scale, vectors = read_wrdata(run / "noise" / corner / "noise.dat", ["inoise_full"])
        noise_axis.plot(scale / 1e9, noise.noise_figure_db(vectors["inoise_full"]), label=corner)

    for axis, title, unit in [(gain, "S21", "dB"), (match, "S11", "dB"), (noise_axis, "noise figure", "dB")]:
        axis.set_title(title)
        axis.set_xlabel("frequency (GHz)")
        axis.set_ylabel(unit)
        axis.axvspan(0.4, 1.7, color="0.92")
        axis.grid(True, alpha=0.4)
    gain.set_xscale("log")
    match.set_xscale("log")
    gain.set_ylim(-5, 20)
    match.set_ylim(-30, 0)
    noise_axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out, dpi=80)
    plt.close(figure)


def loop_curves(run, out):
    figure, (magnitude, phase) = plt.subplots(1, 2, figsize=(9, 3.6))
    for corner in CORNERS:
        frequency, vectors = read_wrdata(run / "loop" / corner / "loop.dat", ["loop_gain"])
        loop_gain = vectors["loop_gain"]
        if not np.iscomplexobj(loop_gain):
            raise ValueError(f"{run / 'loop' / corner / 'loop.dat'}: loop_gain is real, expected real and imaginary columns")
        magnitude.plot(frequency / 1e9, sparams.db(loop_gain), label=corner)
        phase.plot(frequency / 1e9, np.degrees(np.unwrap(np.angle(loop_gain))), label=corner)

    magnitude.axhline(0, color="0.3", linewidth=0.8)
    phase.axhline(-180, color="0.3", linewidth=0.8)
    for axis, title, unit in [(magnitude, "loop gain", "dB"), (phase, "loop phase", "deg")]:
        axis.set_title(title)
        axis.set_xlabel("frequency (GHz)")
        axis.set_ylabel(unit)
        axis.set_xscale("log")
        axis.axvspan(0.4, 1.7, color="0.92")
        axis.grid(True, alpha=0.4)
    phase.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out, dpi=80)
    plt.close(figure)


def detector_levels(path):
    """Input power (dBm) and DET (mV) of each level printed by the det_transfer bench's post script."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ValueError(f"{path}: cannot read ({error})") from error

    power, level = [], []
    for line in text.splitlines():
        name, _, value = line.partition("=")
        match = LEVEL.fullmatch(name.strip())
        if match is None:
            continue
        sign, magnitude = match.groups()
        power.append(-int(magnitude) if sign == "m" else int(magnitude))
        try:
            level.append(float(value))
        except ValueError:
            raise ValueError(f"{path}: '{line}' holds no number") from None
    if len(power) < 2:
        raise ValueError(f"{path}: fewer than 2 detector levels")
    if not np.all(np.isfinite(level)):
        raise ValueError(f"{path}: a detector level is not finite")
    order = np.argsort(power)
    power = np.array(power, dtype=float)[order]
    if np.any(np.diff(power) == 0):
        raise ValueError(f"{path}: an input level appears twice")
    return power, np.array(level)[order]


def detector_curves(run, out):
    figure, axis = plt.subplots(figsize=(5, 3.6))
    for corner in DETECTOR_CORNERS:
        power, level = detector_levels(run / "det_transfer" / corner / "post.log")
        axis.plot(power, level, marker="o", markersize=3, label=corner)
    axis.axvspan(-33, -27, color="0.92")
    axis.set_title("detector transfer at 1.2 GHz, TEST high")
    axis.set_xlabel("available input power (dBm)")
    axis.xaxis.set_major_locator(MultipleLocator(4))
    axis.set_ylabel("DET (mV)")
    axis.grid(True, alpha=0.4)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out, dpi=80)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="datasheet curves into doc/")
    parser.add_argument("--spec", type=Path, default=ROOT / "build" / "signoff" / "lna" / "spec", help="bench folders of a signoff run")
    parser.add_argument("--detector", type=Path, default=ROOT / "build" / "detector" / "spec", help="bench folders of make detector")
    parser.add_argument("--out", type=Path, default=ROOT / "doc", help="folder for the pictures")
    arguments = parser.parse_args(argv)

    curves(arguments.spec, arguments.out / "lna_curves.png")
    loop_curves(arguments.spec, arguments.out / "lna_loop.png")
    detector_curves(arguments.detector, arguments.out / "lna_detector.png")


if __name__ == "__main__":
    main()
