"""Merges the parallel fingers of Magic's extracted netlist into one device each.

python3 extract/merge.py IN.spice OUT.spice

Fingers that share every terminal and L become one device with the summed W, ng and junction
geometry, which is the kit's own multi-finger form. Dummies whose four terminals are one net are
dropped. Capacitors and every other line are kept as they are.
"""
import re
import sys

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
MOS = ("sg13_lv_nmos", "sg13_lv_pmos")


def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+?)(meg|[tgkmunpf])?", text.lower())
    if not match:
        raise ValueError(f"not a number: {text}")
    return float(match.group(1)) * SCALE.get(match.group(2) or "", 1.0)


def merge(lines):
    out, groups, order = [], {}, []
    for line in lines:
        fields = line.split()
        if len(fields) < 6 or not fields[0].upper().startswith("X") or fields[5] not in MOS:
            out.append(line)
            continue
        name, drain, gate, source, bulk, model = fields[:6]
        params = dict(field.split("=", 1) for field in fields[6:])
        if drain == gate == source == bulk:
            continue
        key = (model, gate, bulk, frozenset((drain, source)), params["l"])
        if key not in groups:
            groups[key] = {"name": name, "d": drain, "s": source, "w": 0.0, "ng": 0,
                           "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0, "l": params["l"],
                           "g": gate, "b": bulk, "model": model, "rest": params}
            order.append(key)
            out.append(key)
        group = groups[key]
        flipped = drain != group["d"]
        group["w"] += number(params["w"])
        group["ng"] += int(params.get("ng", "1"))
        for near, far in (("ad", "as"), ("pd", "ps")):
            group[near] += number(params.get(far if flipped else near, "0"))
            group[far] += number(params.get(near if flipped else far, "0"))
    text = []
    for item in out:
        if not isinstance(item, tuple):
            text.append(item)
            continue
        g = groups[item]
        extra = " ".join(f"{k}={v}" for k, v in g["rest"].items() if k not in ("w", "l", "ng", "ad", "as", "pd", "ps"))
        text.append(f"{g['name']} {g['d']} {g['g']} {g['s']} {g['b']} {g['model']} w={g['w'] * 1e6:.6g}u l={g['l']} "
                    f"ng={g['ng']} ad={g['ad']:.5g} as={g['as']:.5g} pd={g['pd']:.5g} ps={g['ps']:.5g} {extra}".rstrip() + "\n")
    return text


def main():
    source, target = sys.argv[1:3]
    with open(source) as handle:
        lines = handle.readlines()
    if any(line.startswith("+") for line in lines):
        raise SystemExit(f"{source}: continuation lines are not read")
    with open(target, "w") as handle:
        handle.write(f"* merged from {source} by extract/merge.py\n")
        handle.writelines(merge(lines))


if __name__ == "__main__":
    main()
