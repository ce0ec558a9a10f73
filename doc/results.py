"""Print the README's results table from the last signoff run's values."""
import csv
import sys
import tomllib
from collections import OrderedDict
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ["typical", "slow", "slow_cold", "fast", "fast_hot"]


def limit_text(spec):
    parts = []
    if "min" in spec:
        parts.append(f"at least {spec['min']:g}")
    if "max" in spec:
        parts.append(f"at most {spec['max']:g}")
    return ", ".join(parts) or "no limit"


def main(values_path):
    limits = tomllib.loads((ROOT / "signoff" / "lna.limits.toml").read_text())
    own = tomllib.loads((ROOT / "signoff" / "lna.toml").read_text())
    specs = OrderedDict((s["name"], s) for s in limits["spec"] + own.get("spec", []))

    values = OrderedDict()
    samples = []
    with open(values_path) as handle:
        for row in csv.DictReader(handle):
            if "sample" in row["where"]:
                samples.append(float(row["value"]))
            else:
                values.setdefault(row["row"], {})[row["where"]] = float(row["value"])
    if not values:
        raise ValueError(f"{values_path} holds no value")

    print("| Row | Limit | Unit | " + " | ".join(CORNERS) + " |")
    print("|---|---|---|" + "---|" * len(CORNERS))
    for name, spec in specs.items():
        found = values.get(name, {})
        if name == "s21_mismatch" and samples:
            cells = ["", f"{min(samples):.2f} to {max(samples):.2f} ({len(samples)} samples)"] + [""] * (len(CORNERS) - 2)
        elif not found:
            cells = ["not measured"] + [""] * (len(CORNERS) - 1)
        elif not any(corner in found for corner in CORNERS):
            cells = [""] * (len(CORNERS) - 1) + [", ".join(f"{v:.4g} ({k})" for k, v in found.items())]
        else:
            cells = [f"{found[c]:.4g}" if c in found else "" for c in CORNERS]
        print(f"| {name} | {limit_text(spec)} | {spec.get('unit', '')} | " + " | ".join(cells) + " |")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else ROOT / "build" / "signoff" / "lna" / "spec" / "values.csv")
