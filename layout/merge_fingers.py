import re
import sys

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
SIDES = ("ad", "as", "pd", "ps")
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkg])?$", re.IGNORECASE)


def value(text, number):
    match = NUMBER.match(text)
    if not match:
        raise ValueError(f"line {number}: '{text}' is not a number")
    return float(match.group(1)) * SUFFIX.get((match.group(2) or "").lower(), 1.0)


def device(line, number):
    fields = line.split()
    nodes = [f for f in fields[1:] if "=" not in f]
    params = [f for f in fields[1:] if "=" in f]
    if fields[1:len(nodes) + 1] != nodes or len(nodes) < 2:
        raise ValueError(f"line {number}: cannot read '{line}'")
    named = {}
    for param in params:
        key, _, text = param.partition("=")
        if not key or not text:
            raise ValueError(f"line {number}: cannot read '{param}'")
        named[key.lower()] = text
    return fields[0], nodes, named


def merge(lines):
    """Merge identical finger devices of each MOS; return the netlist, MOS count before and after.

    Fingers are identical when they share model, gate, bulk and every
    parameter, with the same net, junction area and perimeter on each side in
    either orientation. Each group is written as its first finger's line with
    m set to the group's count, which keeps every finger's own gate fringe.
    """
    out, groups = [], {}
    before = 0
    for number, raw in enumerate(lines, 1):
        line = raw.strip()
        if not line or line.startswith("*") or line.lower().startswith((".subckt", ".ends", ".end")):
            out.append(line)
            continue
        if line[0] not in "XxCcRr":
            raise ValueError(f"line {number}: unexpected element '{line}'")
        name, nodes, params = device(line, number)
        if line[0] in "Xx" and nodes[-1] in MOS_MODELS:
            if len(nodes) != 5 or not all(k in params for k in SIDES + ("w", "l")):
                raise ValueError(f"line {number}: MOS without four nodes, w, l, ad, as, pd and ps")
            if "m" in params:
                raise ValueError(f"line {number}: finger device already carries m")
            drain, gate, source, bulk, model = nodes
            before += 1
            sides = sorted([(drain, value(params["ad"], number), value(params["pd"], number)),
                            (source, value(params["as"], number), value(params["ps"], number))])
            rest = tuple(sorted((k, value(v, number) if NUMBER.match(v) else v)
                                for k, v in params.items() if k not in SIDES))
            key = (model, gate, bulk, tuple(sides), rest)
            if key not in groups:
                groups[key] = {"line": line, "count": 0}
                out.append(key)
            groups[key]["count"] += 1
            continue
        out.append(line)

    text = []
    for item in out:
        if isinstance(item, tuple):
            text.append(f"{groups[item]['line']} m={groups[item]['count']}")
        else:
            text.append(item)
    return text, before, len(groups)


def main(source, target):
    with open(source) as handle:
        lines = handle.read().splitlines()
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise SystemExit(f"{source}: no subcircuit")
    text, before, after = merge(lines)
    note = f"* MOS finger devices merged: {before} before, {after} after"
    at = next(i for i, line in enumerate(text) if line.lower().startswith(".subckt"))
    text.insert(at, note)
    with open(target, "w") as handle:
        handle.write("\n".join(text) + "\n")
    print(note[2:])


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: merge_fingers.py EXTRACTED MERGED")
    main(sys.argv[1], sys.argv[2])
