#!/usr/bin/env python3
# ==============================================================================
# leeson.py                  Leeson phase-noise estimate from .noise
# ==============================================================================
# Run as the post script of noise.sp: leeson.py [DIR]. The figure is an ESTIMATE.
import math
import os
import re
import sys

K_BOLTZMANN = 1.380649e-23
OFFSET_HZ = 1e6


def fail(msg):
    print(f"leeson: {msg}", file=sys.stderr)
    sys.exit(1)


def read_inputs(folder):
    path = os.path.join(folder, "leeson_in.txt")
    if not os.path.exists(path):
        fail(f"missing {path}")
    vals = {}
    for line in open(path):
        parts = line.split()
        if not parts:
            continue
        if len(parts) != 2:
            fail(f"unparsed line in {path}: {line.strip()!r}")
        try:
            vals[parts[0]] = float(parts[1])
        except ValueError:
            fail(f"unparsed value in {path}: {line.strip()!r}")
    for key in ("amp_v", "f0_hz", "rp_ohm", "q_tank"):
        if key not in vals or not math.isfinite(vals[key]) or vals[key] <= 0:
            fail(f"{key} missing or not positive in {path}")
    return vals


def read_contributions(folder):
    path = os.path.join(folder, "noise_contrib.txt")
    if not os.path.exists(path):
        fail(f"missing {path}")
    contrib = {}
    pat = re.compile(r"^\s*(\S+)\s*=\s*([-+0-9.eE]+)\s*$")
    for line in open(path):
        m = pat.match(line)
        if m:
            contrib[m.group(1).lower()] = float(m.group(2))
    if "onoise_spectrum" not in contrib:
        fail(f"no onoise_spectrum in {path}")
    return contrib


def passive_part(contrib):
    """Sum of the resistors' own contributions (not their sub-terms, which repeat them)."""
    total = 0.0
    for name, value in contrib.items():
        if not name.startswith("onoise_"):
            continue
        dev = name[len("onoise_"):]
        if dev in ("spectrum", "total"):
            continue
        leaf = dev.split(".")[-1]
        is_r_elem = dev.startswith("r") and not re.search(r"_(thermal|1overf)$", dev)
        is_poly = dev.startswith("n.") and leaf.startswith("nr") and "_" not in leaf
        if is_r_elem or is_poly:
            total += value
    return total


def leeson(amp_v, rp_ohm, q, f0_hz, noise_factor, temp_c, offset_hz=OFFSET_HZ):
    p_sig = amp_v ** 2 / (2 * rp_ohm)
    t_k = temp_c + 273.15
    return 10 * math.log10(2 * noise_factor * K_BOLTZMANN * t_k / p_sig
                           * (f0_hz / (2 * q * offset_hz)) ** 2)


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    vals = read_inputs(folder)
    contrib = read_contributions(folder)
    total = contrib["onoise_spectrum"]
    passive = passive_part(contrib)
    if passive <= 0 or total <= 0:
        fail("no passive noise found: F cannot be formed")
    f = total / passive
    temp_c = float(os.environ.get("SIGNOFF_TEMP", "27"))
    pn = leeson(vals["amp_v"], vals["rp_ohm"], vals["q_tank"], vals["f0_hz"], f, temp_c)
    print(f"pn_noise_factor = {f:.3f}")
    print(f"pn_1mhz_dbc = {pn:.2f}")


if __name__ == "__main__":
    main(sys.argv)
