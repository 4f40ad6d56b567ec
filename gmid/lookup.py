#!/usr/bin/env python3
# ==============================================================================
# lookup.py                  One point of the gm/ID tables
# ==============================================================================
# python3 gmid/lookup.py nmos 0.13 --gm-id 14 [--id 0.75e-3]
import argparse
import os
import sys

import numpy as np


def load(dev, l_um, folder="build/gmid"):
    path = os.path.join(folder, f"{dev}_L{l_um:.2f}.csv")
    if not os.path.exists(path):
        sys.exit(f"gmid: no table {path}: run `make gmid` first")
    t = np.genfromtxt(path, delimiter=",", names=True, skip_header=1)
    return t


def at_gm_id(t, gm_id):
    """Values at a gm/ID, on the side of the curve where gm/ID falls as VGS rises."""
    g = t["gm_id_per_v"]
    k = int(np.argmax(g))
    side = {name: t[name][k:] for name in t.dtype.names}
    g = side["gm_id_per_v"]
    if not (g.min() <= gm_id <= g.max()):
        sys.exit(f"gmid: gm/ID {gm_id} outside {g.min():.2f} to {g.max():.2f}")
    order = np.argsort(g)
    return {name: float(np.interp(gm_id, g[order], side[name][order])) for name in side}


def main(argv=None):
    ap = argparse.ArgumentParser()
    ap.add_argument("dev", choices=["nmos", "pmos"])
    ap.add_argument("l_um", type=float)
    ap.add_argument("--gm-id", type=float, required=True)
    ap.add_argument("--id", type=float, help="drain current in A")
    ap.add_argument("--dir", default="build/gmid")
    a = ap.parse_args(argv)
    p = at_gm_id(load(a.dev, a.l_um, a.dir), a.gm_id)
    print(f"{a.dev} L={a.l_um} um gm/ID={a.gm_id}: VGS={p['vgs_v']:.3f} V "
          f"ID/W={p['id_w_a_per_um'] * 1e6:.2f} uA/um gm/gds={p['gm_gds']:.1f} "
          f"fT={p['ft_ghz']:.1f} GHz Cgg/W={p['cgg_w_ff_per_um']:.2f} fF/um")
    if a.id:
        print(f"W for ID={a.id:.3g} A: {a.id / p['id_w_a_per_um']:.2f} um")


if __name__ == "__main__":
    main()
