import re
import sys

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
SUM = ("w", "ad", "as", "pd", "ps")
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkg])?$", re.IGNORECASE)


def value(text, number):
    match = NUMBER.match(text)
    if not match:
        raise ValueError(f"line {number}: '{text}' is not a number")
    return float(match.group(1)) * SUFFIX.get((match.group(2) or "").lower(), 1.0)


def spice(number):
    for suffix, scale in (("u", 1e-6), ("p", 1e-12)):
        if scale * 1e-3 <= abs(number) < scale * 1e3:
            return f"{number / scale:.6g}{suffix}"
    return f"{number:.6g}"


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
    """Merge the finger devices of each MOS; return the netlist, MOS count before and after."""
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
            if len(nodes) != 5 or not all(k in params for k in SUM + ("l",)):
                raise ValueError(f"line {number}: MOS without four nodes, w, l, ad, as, pd and ps")
            drain, gate, source, bulk, model = nodes
            before += 1
            rest = tuple(sorted((k, v) for k, v in params.items() if k not in SUM + ("l", "ng")))
            key = (model, gate, frozenset((drain, source)), bulk, value(params["l"], number), rest)
            if key not in groups:
                groups[key] = {"name": name, "drain": drain, "source": source, "gate": gate, "bulk": bulk,
                               "model": model, "l": params["l"], "rest": rest, "ng": 0, "w": 0.0,
                               "pd": 0.0, "ps": 0.0, "area": {}, "same": [0.0, 0.0]}
                out.append(key)
            group = groups[key]
            group["ng"] += int(value(params.get("ng", "1"), number))
            group["w"] += value(params["w"], number)
            ad, as_ = value(params["ad"], number), value(params["as"], number)
            pd, ps = value(params["pd"], number), value(params["ps"], number)
            if drain == source:
                group["same"][0] += ad
                group["same"][1] += as_
                group["pd"] += pd
                group["ps"] += ps
            else:
                group["area"][drain] = group["area"].get(drain, 0.0) + ad
                group["area"][source] = group["area"].get(source, 0.0) + as_
                group["pd" if drain == group["drain"] else "ps"] += pd
                group["ps" if drain == group["drain"] else "pd"] += ps
            continue
        out.append(line)

    text = []
    for item in out:
        if not isinstance(item, tuple):
            text.append(item)
            continue
        group = groups[item]
        if group["drain"] == group["source"]:
            ad, as_ = group["same"]
        else:
            ad, as_ = group["area"][group["drain"]], group["area"][group["source"]]
        params = [f"w={spice(group['w'])}", f"l={group['l']}", f"ng={group['ng']}", f"ad={spice(ad)}",
                  f"as={spice(as_)}", f"pd={spice(group['pd'])}", f"ps={spice(group['ps'])}"]
        params += [f"{k}={v}" for k, v in group["rest"]]
        text.append(" ".join([group["name"], group["drain"], group["gate"], group["source"], group["bulk"],
                              group["model"]] + params))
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
