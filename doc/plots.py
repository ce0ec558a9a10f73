"""Draw the datasheet curves from the last signoff run's bench data."""
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import noise, sparams  # noqa: E402
from measure.wrdata import read_wrdata  # noqa: E402

CORNERS = ["typical", "slow", "slow_cold", "fast", "fast_hot"]


def main(run=ROOT / "build" / "signoff" / "lna" / "spec", out=ROOT / "doc" / "lna_curves.png"):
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


if __name__ == "__main__":
    main()
