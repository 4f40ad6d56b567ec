#!/usr/bin/env python3
# ==============================================================================
# rc_hot.py                  Wire and gate resistance at a bench's temperature
# ==============================================================================
# rc_hot.py kit KIT_OUT --temp T --sheets typ|max
#   a shadow of $PDK_ROOT whose Magic extraction style () holds each layer's sheet and cut
#   resistance at T, rounded up to whole milliohms (Magic takes integers); every other file
#   is a link.
# rc_hot.py netlist IN OUT --temp T --sheets typ|max --gate-ends 1|2
#   the merged rc extraction made with that shadow, each pair finger's gate resistance in
#   series with its gate: rsh W / (3 L) contacted at one end, a quarter of that at both.
#   The node "tail", which loopgain.sp reads to bias its replica pair, becomes the mean of the
#   pair's source terminals (1 MOhm from each); the rc extraction puts it at the tail mirror's
#   drain, millivolts of wiring below the pair's sources, which would overstate the replica's gm.
# Magic's reduction of the rc network is not linear in the sheet values: a style at x100
# moved Rp by 0.9%, one at x1.2 by 0.2% against the same netlist's resistors x1.2.
import argparse
import math
import os
import re
import sys

# ------------------------------------------------------------------- process specification
T0 = 27.0                          # C, 2.13
SHEET = {                          # mOhm/sq, min / typical / max (2.13); TC1 ppm/K
    "metal1": (85, 110, 135, 3400),
    "metal2": (73, 88, 103, 3500),
    "metal3": (73, 88, 103, 3500),
    "metal4": (73, 88, 103, 3500),
    "metal5": (73, 88, 103, 3500),
    "metal6": (15, 18, 21, 3700),      # TopMetal1
    "metal7": (7.5, 11, 14.5, 3800),   # TopMetal2
}
CUT = {                            # mOhm a cut (2.14); TC1 of the metal above (2.14 gives none)
    "alldiffcont": (8000, 17000, 22000, 3400),
    "pc": (8000, 15000, 20000, 3400),
    "via1": (5000, 9000, 20000, 3500),
    "via2": (5000, 9000, 20000, 3500),
    "via3": (5000, 9000, 20000, 3500),
    "via4": (5000, 9000, 20000, 3500),
    "via5": (1000, 2200, 4000, 3700),
    "via6": (500, 1100, 2200, 3800),
}
POLY = (6.2, 7.0, 7.8, 3100)       # salicided GatPoly, ohm/sq (2.7)
COLUMN = {"min": 0, "typ": 1, "max": 2}
PROBE = "tail"                     # loopgain.sp biases its replica pair at v(xcore.tail)
EXTRACT_TECH = "ihp-sg13g2-extract.tech"


def factor(tc, temp):
    return 1.0 + tc * 1e-6 * (temp - T0)


# ------------------------------------------------------------------- shadow kit
def shadow_kit(out, temp, sheets):
    root = os.environ["PDK_ROOT"]
    src = os.path.join(root, "ihp-sg13g2")
    col = COLUMN[sheets]
    magic = os.path.join(out, "ihp-sg13g2", "libs.tech", "magic")
    for rel, keep in (("", "ihp-sg13g2"), ("ihp-sg13g2", "libs.tech"),
                      ("ihp-sg13g2/libs.tech", "magic"), ("ihp-sg13g2/libs.tech/magic", EXTRACT_TECH)):
        os.makedirs(os.path.join(out, rel), exist_ok=True)
        for e in os.listdir(os.path.join(root, rel)):
            if e != keep:
                os.symlink(os.path.join(root, rel, e), os.path.join(out, rel, e))
    text = open(os.path.join(src, "libs.tech", "magic", EXTRACT_TECH)).read()
    head, sep, rest = text.partition("variants (),(lvs)")
    if not sep:
        raise SystemExit("rc_hot: no 'variants (),(lvs)' block in the kit's extraction tech")
    block, sep2, tail = rest.partition("variants (hrhc),(hrlc)")
    if not sep2:
        raise SystemExit("rc_hot: no 'variants (hrhc),(hrlc)' block after the typical one")
    done = set()

    def metal(m):
        name = m.group(2)
        v = SHEET[name]
        done.add(name)
        return f"{m.group(1)}{math.ceil(v[col] * factor(v[3], temp) - 1e-9)}"

    def cut(m):
        name = m.group(2)
        v = CUT[name]
        done.add(name)
        return f"{m.group(1)}{math.ceil(v[col] * factor(v[3], temp) - 1e-9)}"

    block = re.sub(r"(resist \(allm\d\)/(metal\d)\s+)\d+", metal, block)
    block = re.sub(r"(contact (alldiffcont|pc|via\d)\s+)\d+", cut, block)
    missing = (set(SHEET) | set(CUT)) - done
    if missing:
        raise SystemExit(f"rc_hot: the typical block lacks {sorted(missing)}")
    with open(os.path.join(magic, EXTRACT_TECH), "w") as f:
        f.write(head + sep + block + sep2 + tail)
    print(f"rc_hot: {out}: {sheets} sheets at {temp:g} C")


# ------------------------------------------------------------------- netlist
def netlist(src, dst, temp, sheets, ends):
    col = COLUMN[sheets]
    rsh = POLY[col] * factor(POLY[3], temp)
    out, wires, fingers, gates, probes = [], 0, 0, [], []
    for line in open(src):
        f = line.split()
        if f and f[0].startswith("Rw"):
            wires += 1
        if f and f[0][:1] in "RrXx" and PROBE in f[1:4]:         # the bench's probe node moves
            f = [PROBE + "__exit" if v == PROBE else v for v in f]
            line = " ".join(f) + "\n"
        if len(f) > 5 and f[0][:1] in "Xx" and f[5] == "sg13_lv_nmos" \
                and f[1].split("__")[0] in ("TP", "TN") and f[2].split("__")[0] in ("TP", "TN") \
                and f[1].split("__")[0] != f[2].split("__")[0]:
            p = dict(kv.split("=", 1) for kv in f[6:])
            w = float(p["w"].rstrip("u"))
            length = float(p["l"].rstrip("u"))
            m = int(p.get("m", "1"))
            r = rsh * w / length / (3 if ends == 1 else 12) / m
            node = f"{f[2]}__rg{len(gates)}"
            gates.append(f"Rg{len(gates)} {f[2]} {node} {r:.6g}\n")
            f[2] = node
            probes.append(f"Rprobe{len(probes)} {f[3]} {PROBE} 1e6\n")
            fingers += m
            line = " ".join(f) + "\n"
        out.append(line)
    if wires == 0 or fingers == 0:
        raise SystemExit(f"rc_hot: {src}: {wires} wire resistors, {fingers} pair fingers")
    at = out.index(next(l for l in reversed(out) if l.startswith(".ends")))
    out[at:at] = gates + probes
    with open(dst, "w") as f:
        f.writelines(out)
    per_side = rsh * w / length / (3 if ends == 1 else 12) / (fingers / 2)
    print(f"rc_hot: {dst}: {wires} wire resistors; {fingers} pair fingers, gate "
          f"{rsh:.2f} ohm/sq, contacted at {ends} end(s): {per_side:.3f} ohm a side")


def main(argv):
    ap = argparse.ArgumentParser()
    ap.add_argument("what", choices=["kit", "netlist"])
    ap.add_argument("paths", nargs="+")
    ap.add_argument("--temp", type=float, required=True)
    ap.add_argument("--sheets", choices=["typ", "max"], required=True)
    ap.add_argument("--gate-ends", type=int, choices=[1, 2], default=None,
                    help="netlist: the pair's fingers contacted at one end or both (layout/pair.py)")
    a = ap.parse_args(argv)
    if a.what == "kit" and len(a.paths) == 1:
        shadow_kit(a.paths[0], a.temp, a.sheets)
    elif a.what == "netlist" and len(a.paths) == 2 and a.gate_ends:
        netlist(a.paths[0], a.paths[1], a.temp, a.sheets, a.gate_ends)
    else:
        ap.error("kit takes KIT_OUT, netlist takes IN OUT and --gate-ends")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
