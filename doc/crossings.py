"""Write doc/crossings.rst from the values of `make crossings`."""
import csv
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIGS = ["signoff/lna.limits.toml", "signoff/lna.toml", "crossings/crossings.toml"]

# the crossings as crossings/crossings.toml defines them, in its order
CROSSINGS = tomllib.loads((ROOT / "crossings" / "crossings.toml").read_text())["corner"]
CORNERS = [corner["name"] for corner in CROSSINGS]

# schematic margins held before the core is drawn, tighter than the specification
TARGETS = {"nf": ("max", 4.2), "s21_flatness": ("max", 1.2), "s11": ("max", -9.5)}


def specs():
    rows = {}
    for name in CONFIGS:
        for spec in tomllib.loads((ROOT / name).read_text()).get("spec", []):
            rows[spec["name"]] = spec
    return rows


def holds(value, low=None, high=None):
    return (low is None or value >= low) and (high is None or value <= high)


def limit_text(low, high):
    parts = [f"at least {low:g}" if low is not None else "", f"at most {high:g}" if high is not None else ""]
    return ", ".join(part for part in parts if part) or "none"


def read_values(path):
    values = {}
    with open(path) as handle:
        for row in csv.DictReader(handle):
            corner = row["where"]
            if corner not in CORNERS:
                continue
            values.setdefault(row["row"], {})[corner] = float(row["value"])
    if not values:
        raise ValueError(f"{path} holds no value at {', '.join(CORNERS)}")
    return values


def table(rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for index, cells in enumerate(rows):
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {cell}" for cell in cells[1:]]
    return lines


def cells(found, low, high, label, misses):
    """One cell a corner, marking and listing each figure outside its bounds."""
    row = []
    for corner in CORNERS:
        value = found.get(corner)
        if value is None:
            row.append("not run")
            continue
        mark = "" if holds(value, low, high) else " (missed)"
        if mark:
            misses.append(f"{label} at {corner}: {value:.4g}")
        row.append(f"{value:.4g}{mark}")
    return row


def main(path, command):
    values = read_values(path)
    rows = specs()
    missing = [name for name in values if name not in rows]
    if missing:
        raise ValueError(f"no specification row for {', '.join(missing)}")

    body = [["Row", "Limit"] + CORNERS]
    misses = []
    for name, spec in rows.items():
        # rows bound to named corners (power at typical, mismatch at slow) do not apply here
        if name not in values or spec.get("stretch") or "corners" in spec:
            continue
        low, high = spec.get("min"), spec.get("max")
        body.append([name, limit_text(low, high)] + cells(values[name], low, high, name, misses))

    targets = [["Row", "Target"] + CORNERS]
    for name, (kind, bound) in TARGETS.items():
        low, high = (None, bound) if kind == "max" else (bound, None)
        targets.append([name, limit_text(low, high)] + cells(values.get(name, {}), low, high, f"{name} margin", misses))

    text = [
        "Crossings",
        "=========",
        "",
        "The crossings named below are run outside CI. Other crossings of the",
        "specification's ranges, such as tt MOS with wcs or bcs passives, are not run.",
        "Each bench of the command below runs once at every crossing named, on the",
        "extracted core with the bias, detector and decoupling blocks as schematics,",
        "and each figure is held to its row.",
        "",
    ]
    text += table([["Corner", "Process", "Supply", "Temperature", "Passives"]] +
                  [[c["name"], c["process"], f"{c['vdd']:g} V", f"{c['temp']:g} C", c["res"]] for c in CROSSINGS])
    text += ["", f"The figures below come from ``{command}``, written by doc/crossings.py.", ""]
    text += table(body)
    text += ["", "Design margins", "--------------", "",
             "The schematic was held to these margins before the core was drawn, so that",
             "extraction would not use up the limits. They are shown here on the extracted",
             "core.", ""]
    text += table(targets)
    text += ["", "Misses", "------", ""]
    text += [f"- {miss}" for miss in misses] or ["Every row holds at every crossing."]
    print("\n".join(text))


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: crossings.py VALUES_CSV COMMAND")
    main(sys.argv[1], sys.argv[2])
