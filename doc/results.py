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


def worst_at_corner(spec, found, corner):
    """The worst of a row's values over its deck parameters at one corner, with their count."""
    cases = [value for where, value in found.items() if where.split(" ")[0] == corner]
    if not cases:
        return ""
    value = min(cases) if "min" in spec else max(cases)
    if len(cases) == 1:
        return f"{value:.4g}"
    return f"{value:.4g} (least of {len(cases)})" if "min" in spec else f"{value:.4g} (greatest of {len(cases)})"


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
        elif "at" in spec and "corners" not in spec:
            cells = [worst_at_corner(spec, found, corner) for corner in CORNERS]
        elif not any(corner in found for corner in CORNERS):
            cells = [""] * (len(CORNERS) - 1) + [", ".join(f"{v:.4g} ({k})" for k, v in found.items())]
        else:
            cells = [f"{found[c]:.4g}" if c in found else "" for c in CORNERS]
        print(f"| {name} | {limit_text(spec)} | {spec.get('unit', '')} | " + " | ".join(cells) + " |")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else ROOT / "build" / "signoff" / "lna" / "spec" / "values.csv")
