#!/usr/bin/env python3
# ==============================================================================
# pushing.py                 Frequency pushing from tune runs (R7)
# ==============================================================================
# pushing.py FOLDER: the tune bench's runs at several supplies (make pushing).
import glob
import os
import re
import sys


def read_run(folder):
    deck = open(os.path.join(folder, "run.sp")).read()
    m = re.search(r"^\.param vdd=([-+0-9.eE]+)", deck, re.M)
    if not m:
        raise ValueError(f"{folder}/run.sp: no .param vdd line")
    figs = dict((k, float(v)) for k, v in re.findall(
        r"^((?:lo|hi)_ghz_code[0-7]) = ([-+0-9.eE]+)\s*$", open(os.path.join(folder, "run.log")).read(), re.M))
    return float(m.group(1)), figs


def main(argv):
    if len(argv) != 1:
        print("usage: pushing.py FOLDER", file=sys.stderr)
        return 2
    runs = {}
    for deck in sorted(glob.glob(os.path.join(argv[0], "*", "run.sp"))):
        try:
            vdd, figs = read_run(os.path.dirname(deck))
        except (OSError, ValueError) as e:
            print(f"pushing: {e}", file=sys.stderr)
            return 1
        runs[vdd] = figs
    if len(runs) < 2:
        print(f"pushing: {len(runs)} supply runs under {argv[0]}, two or more needed", file=sys.stderr)
        return 1
    lo_v, hi_v = min(runs), max(runs)
    worst = 0.0
    for code in range(8):
        for end, name in (("lo", "vt0"), ("hi", "vt1p08")):
            key = f"{end}_ghz_code{code}"
            if key not in runs[lo_v] or key not in runs[hi_v]:
                print(f"pushing: {key} missing at {lo_v} V or {hi_v} V", file=sys.stderr)
                return 1
            p = (runs[hi_v][key] - runs[lo_v][key]) * 1e3 / (hi_v - lo_v)
            worst = max(worst, abs(p))
            print(f"pushing_mhz_v_code{code}_{name} = {p:.4g}")
    print(f"pushing_supplies_v = {lo_v:g} to {hi_v:g}")
    print(f"pushing_max_mhz_v = {worst:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
