#!/usr/bin/env python3
# ==============================================================================
# leeson.py                  Leeson phase-noise estimate from .noise
# ==============================================================================
# Run as the post script of noise.sp: leeson.py [DIR]. The figure is an ESTIMATE. Input that
# is missing, not finite or cut short, or a device that the netlist does not place, exits 1
# with no figure.
import math
import os
import re
import sys

K_BOLTZMANN = 1.380649e-23
OFFSET_HZ = 1e6
INPUTS = ("amp_v", "f0_hz", "rp_ohm", "q_tank")  # noise.sp's order
SUM_TOL = 1e-6  # the devices' contributions against onoise_spectrum, relative
MACRO, CORE, COIL = "rufwakevco", "vco_core", "vco_coil"
TANK_NETS = ("tp", "tn")  # the macro's tank nodes
RESISTORS = ("rhigh", "rppd", "rsil")  # the kit's resistor cells
GROUPS = ("tank", "pair", "tail", "others")


def fail(msg):
    print(f"leeson: {msg}", file=sys.stderr)
    sys.exit(1)


# ------------------------------------------------------------------- inputs
def read_inputs(folder):
    path = os.path.join(folder, "leeson_in.txt")
    if not os.path.exists(path):
        fail(f"missing {path}")
    vals = {}
    for line in open(path):
        parts = line.split()
        if not parts:
            continue
        if len(parts) != 2 or parts[0] not in INPUTS:
            fail(f"unparsed line in {path}: {line.strip()!r}")
        if parts[0] in vals:
            fail(f"{parts[0]} twice in {path}")
        try:
            vals[parts[0]] = float(parts[1])
        except ValueError:
            fail(f"unparsed value in {path}: {line.strip()!r}")
    for key in INPUTS:
        if key not in vals:
            fail(f"{key} missing in {path}: cut short")
        if not math.isfinite(vals[key]) or vals[key] <= 0:
            fail(f"{key} = {vals[key]} in {path} is not finite and positive")
    return vals


def read_contributions(folder):
    """noise_contrib.txt, every line 'name = value', finite, whole."""
    path = os.path.join(folder, "noise_contrib.txt")
    if not os.path.exists(path):
        fail(f"missing {path}")
    text = open(path).read()
    if not text.endswith("\n"):
        fail(f"{path} is cut short (no newline at its end)")
    contrib = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        m = re.match(r"^\s*(\S.*?)\s*=\s*(\S+)\s*$", line)
        if not m:
            fail(f"unparsed line in {path}: {line.strip()!r}")
        try:
            v = float(m.group(2))
        except ValueError:
            fail(f"unparsed value in {path}: {line.strip()!r}")
        if not math.isfinite(v):
            fail(f"{m.group(1)} = {m.group(2)} in {path} is not finite")
        contrib[m.group(1).lower()] = v
    if "onoise_spectrum" not in contrib:
        fail(f"no onoise_spectrum in {path}: cut short")
    total = sum(contrib[n] for n in devices(contrib))
    if abs(total - contrib["onoise_spectrum"]) > SUM_TOL * contrib["onoise_spectrum"]:
        fail(f"{path}: the devices add up to {total:.6g}, onoise_spectrum is "
             f"{contrib['onoise_spectrum']:.6g}: a contribution is missing")
    return contrib


def devices(contrib):
    """Each device's own contribution: onoise_ names that are not a sub-term of another."""
    names = {n for n in contrib if n.startswith("onoise_")} - {"onoise_spectrum", "onoise_total"}
    own = set(names)
    for n in names:
        cut = n.rfind("_")
        while cut > len("onoise_"):
            if n[:cut] in names:
                own.discard(n)
                break
            cut = n.rfind("_", 0, cut)
    return sorted(own)


# ------------------------------------------------------------------- netlist
NODES = {"r": 2, "c": 2, "l": 2, "d": 2, "v": 2, "i": 2, "b": 2, "e": 4, "g": 4, "f": 2, "h": 2,
         "m": 4, "q": 3, "j": 3, "k": 0, "a": 0}


def read_netlist(folder):
    """run.sp and the files it includes from its folder: subcircuits and the top level."""
    subckts, top, seen = {}, [], set()

    def read(path):
        if path in seen:
            fail(f"{path} included twice")
        seen.add(path)
        if not os.path.exists(path):
            fail(f"missing {path}")
        cur, skip = None, False
        for raw in open(path):
            line = raw.split(";")[0].strip()
            if not line or line.startswith("*"):
                continue
            low = line.lower()
            if low.startswith(".control"):
                skip = True
            elif low.startswith(".endc"):
                skip = False
            if skip or low.startswith(".endc"):
                continue
            words = low.split()
            if words[0] == ".include":
                inc = words[1].strip("'\"")
                if not os.path.isabs(inc):
                    read(os.path.join(os.path.dirname(path), inc))
            elif words[0] == ".subckt":
                cur = words[1]
                subckts[cur] = ([w for w in words[2:] if "=" not in w], [])
            elif words[0] == ".ends":
                cur = None
            elif words[0].startswith(".") or words[0].startswith("+"):
                continue
            else:
                inst = element(words)
                (subckts[cur][1] if cur else top).append(inst)

    read(os.path.join(folder, "run.sp"))
    return subckts, top


def element(words):
    """(name, nets, cell): an X line's cell is its subcircuit, another's its first letter."""
    name = words[0]
    if name[0] == "x":
        nets = [w for w in words[1:] if "=" not in w]
        if len(nets) < 2:
            fail(f"unparsed instance {' '.join(words)!r}")
        return name, nets[:-1], nets[-1]
    n = NODES.get(name[0])
    if n is None or len(words) < n + 1:
        fail(f"unparsed element {' '.join(words)!r}")
    return name, words[1:n + 1], name[0]


def flatten(subckts, top):
    """Leaf devices: path -> (nets, cell, ancestors' cells), nets named from the top."""
    leaves = {}

    def walk(insts, prefix, netmap, cells):
        for name, nets, cell in insts:
            path = prefix + name
            glob = [n if n == "0" else netmap.get(n, prefix + n) for n in nets]
            if cell in subckts:
                ports, body = subckts[cell]
                if len(ports) != len(glob):
                    fail(f"{path}: {len(glob)} nets for {cell}'s {len(ports)} ports")
                walk(body, path + ".", dict(zip(ports, glob)), cells + (cell,))
            else:
                leaves[path] = (glob, cell, cells)

    walk(top, "", {}, ())
    return leaves


def rails(top):
    """Ground and every net a top-level voltage source ties to it."""
    out = {"0"}
    for name, nets, cell in top:
        if cell == "v" and "0" in nets:
            out |= set(nets)
    return out


def groups(leaves, top):
    """Each leaf's group: tank (its loss is in Rp), pair, tail, or others."""
    macro = [p for p, (_, _, cells) in leaves.items() if MACRO in cells]
    if not macro:
        fail(f"no {MACRO} instance in the netlist")
    root = macro[0].split(".")[0] + "."
    tank = {root + n for n in TANK_NETS}
    fixed = rails(top)
    mos = lambda cell: "nmos" in cell or "pmos" in cell
    res = lambda cell: cell == "r" or cell in RESISTORS
    # the tank's nets: TP, TN and every node a MIM capacitor joins to them
    grew = True
    while grew:
        grew = False
        for nets, cell, _ in leaves.values():
            if cell.startswith("cap_") and len(set(nets[:2]) & tank) == 1:
                other = (set(nets[:2]) - tank).pop()
                if other not in fixed:
                    tank.add(other)
                    grew = True
    out, bias = {}, set()
    for path, (nets, cell, cells) in leaves.items():
        if MACRO not in cells:
            out[path] = "others"
        elif COIL in cells:
            out[path] = "tank"
        elif mos(cell):
            d, g, s = nets[:3]
            if {d, g} == {root + "tp", root + "tn"}:
                out[path] = "pair"
            elif d in tank and s in tank:
                out[path] = "tank"                    # varactor, bank switch
        elif set(nets[:2]) & tank:
            out[path] = "tank"                        # MIM, bank bias resistor, well junction
            if res(cell):
                bias |= set(nets[:2]) - tank - fixed
    for path, (nets, cell, cells) in leaves.items():
        if path in out:
            continue
        if CORE in cells and not (mos(cell) and {nets[0], nets[2]} & bias):
            out[path] = "tail"
        else:
            out[path] = "others"                      # bank bit inverters, one-shot, buffer
    return out


def place(name, leaves):
    """The leaf a contribution belongs to: 'n.xdut.xcore.x1.nsg13_lv_nmos' -> xdut.xcore.x1."""
    dev = name[len("onoise_"):]
    if len(dev) > 2 and dev[1] == ".":
        dev = dev[2:]
    path = dev
    while path not in leaves:
        if "." not in path:
            return None
        path = path.rsplit(".", 1)[0]
    return path


def split(contrib, folder):
    """The devices' contributions added up by group."""
    subckts, top = read_netlist(folder)
    leaves = flatten(subckts, top)
    group = groups(leaves, top)
    parts = dict.fromkeys(GROUPS, 0.0)
    for name in devices(contrib):
        path = place(name, leaves)
        if path is None:
            fail(f"{name}: no device of that name in the netlist")
        parts[group[path]] += contrib[name]
    return parts


# ------------------------------------------------------------------- estimate
def leeson(amp_v, rp_ohm, q, f0_hz, noise_factor, temp_c, offset_hz=OFFSET_HZ):
    p_sig = amp_v ** 2 / (2 * rp_ohm)
    t_k = temp_c + 273.15
    return 10 * math.log10(2 * noise_factor * K_BOLTZMANN * t_k / p_sig
                           * (f0_hz / (2 * q * offset_hz)) ** 2)


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    vals = read_inputs(folder)
    contrib = read_contributions(folder)
    parts = split(contrib, folder)
    if parts["tank"] <= 0:
        fail("no noise from the tank's losses: F cannot be formed")
    f = sum(parts.values()) / parts["tank"]
    temp_c = float(os.environ.get("SIGNOFF_TEMP", "27"))
    pn = leeson(vals["amp_v"], vals["rp_ohm"], vals["q_tank"], vals["f0_hz"], f, temp_c)
    if not math.isfinite(pn):
        fail(f"the estimate is not finite (F {f}, {temp_c} C)")
    for g in GROUPS[1:]:
        print(f"pn_f_{g} = {parts[g] / parts['tank']:.4g}")
    print(f"pn_noise_factor = {f:.3f}")
    print(f"pn_1mhz_dbc = {pn:.2f}")


if __name__ == "__main__":
    main(sys.argv)
