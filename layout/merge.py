#!/usr/bin/env python3
# ==============================================================================
# merge.py                   Extracted core: parallel fingers merged
# ==============================================================================
# merge.py IN OUT: Magic's flat netlist (signoff extract) with each MOS finger its own
# instance; OUT has one instance with m for each set of fingers on the same four nets and
# L, their mean junctions per finger. Every other element passes unchanged.
import re
import sys
from collections import OrderedDict

# ------------------------------------------------------------------- parsing
MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
UNIT = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def value(text):
    m = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not m:
        raise ValueError(f"merge: cannot read the value {text!r}")
    return float(m.group(1)) * UNIT[m.group(2)]


def merge(lines):
    out, groups = [], OrderedDict()
    for line in lines:
        f = line.split()
        if len(f) >= 6 and f[0][:1] in "Xx" and f[5] in MOS:
            d, g, s, b, model = f[1:6]
            p = dict(kv.split("=", 1) for kv in f[6:])
            if "ng" in p or "m" in p:
                raise ValueError(f"merge: a finger with ng or m: {line.strip()}")
            a, c = sorted((d, s))
            key = (model, a, g, c, b, p["w"], p["l"], p.get("pre_layout", "0"))
            flip = d != a                                  # this finger's drain is c
            e = groups.setdefault(key, {"name": f[0], "w": 0.0, "ng": 0, "ad": 0.0, "as": 0.0,
                                        "pd": 0.0, "ps": 0.0, "at": len(out)})
            e["w"] += value(p["w"])
            e["ng"] += 1
            swap = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
            for j in ("ad", "as", "pd", "ps"):
                e[j] += value(p[swap[j] if flip else j])
            if e["at"] == len(out):
                out.append(key)
        else:
            out.append(line.rstrip("\n"))
    text = []
    for item in out:
        if isinstance(item, tuple):
            model, a, g, c, b, _, l, pre = item
            e = groups[item]
            n = e["ng"]
            text.append(f"{e['name']} {a} {g} {c} {b} {model} w={e['w'] / n * 1e6:.6g}u l={l} m={n} "
                        f"ad={e['ad'] / n * 1e12:.6g}p as={e['as'] / n * 1e12:.6g}p "
                        f"pd={e['pd'] / n * 1e6:.6g}u ps={e['ps'] / n * 1e6:.6g}u pre_layout={pre}")
        else:
            text.append(item)
    return text, sum(e["ng"] for e in groups.values()), len(groups)


def main(argv):
    if len(argv) != 2:
        print("usage: merge.py IN OUT", file=sys.stderr)
        return 2
    with open(argv[0]) as f:
        text, fingers, devices = merge(f.readlines())
    if devices == 0:
        print(f"merge: no MOS finger in {argv[0]}", file=sys.stderr)
        return 1
    with open(argv[1], "w") as f:
        f.write("\n".join(text) + "\n")
    print(f"merge: {fingers} MOS fingers into {devices} devices, {argv[1]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
