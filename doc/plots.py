#!/usr/bin/env python3
# ==============================================================================
# plots.py                   Datasheet plots from a signoff run
# ==============================================================================
# plots.py [RUN [CURVES]]: RUN defaults to build/signoff/rufwakevco, CURVES to make
# tuning-curves' build/records/curves/curves.csv; writes doc/img/*.png.
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches", "measure"))
import envelope  # noqa: E402

META = {"Software": "doc/plots.py (rufwakevco)"}


def figures(log):
    text = open(log).read()
    return {k: float(v) for k, v in re.findall(r"^(\w+) = ([-+0-9.eE]+)\s*$", text, re.M)}


def finish(fig, ax, xlabel, ylabel, legend_at, out):
    """Labels, legend and grid, then the PNG with this script's name in its metadata."""
    ax.set_xlabel(xlabel)
    ax.set_ylabel(ylabel)
    ax.legend(loc=legend_at, fontsize=8)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(out, metadata=META)
    plt.close(fig)


def tuning(run, out):
    fig, ax = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    for corner, colour, dx in (("slow_cmin", "tab:cyan", -0.3), ("slow", "tab:blue", -0.15), ("tt", "k", 0.0),
                               ("fast", "tab:red", 0.15), ("fast_cmax", "tab:orange", 0.3)):
        f = figures(os.path.join(run, "spec", "tune", corner, "run.log"))
        for code in range(8):
            lo, hi = f[f"lo_ghz_code{code}"], f[f"hi_ghz_code{code}"]
            ax.plot([code + dx, code + dx], [lo, hi], color=colour, lw=2,
                    label=corner if code == 0 else None)
    ax.axhspan(2.35, 2.45, color="0.85", zorder=0, label="2.35 to 2.45 GHz")
    finish(fig, ax, "bank code (B2 B1 B0)", "frequency (GHz), VTUNE 0 to 1.08 V", "upper right", out)


def curves(run, csv, out):
    d = np.genfromtxt(csv, delimiter=",", names=True, skip_header=1)  # line 1: generated-by
    tt = figures(os.path.join(run, "spec", "tune", "tt", "run.log"))
    fig, ax = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    for code in range(8):
        m = d["code"] == code
        ax.plot(d["vtune_v"][m], d["f_ghz"][m], color=plt.cm.viridis(code / 7), lw=1.2,
                label=f"code {code}")
        ax.plot([0, 1.08], [tt[f"lo_ghz_code{code}"], tt[f"hi_ghz_code{code}"]], "o",
                color=plt.cm.viridis(code / 7), ms=4, mfc="none")
    ax.axhspan(2.35, 2.45, color="0.85", zorder=0)
    finish(fig, ax, "VTUNE (V)", "frequency (GHz)", "upper left", out)


def startup(run, out):
    d = envelope.read_wrdata(os.path.join(run, "spec", "startup", "tt", "startup_code7.txt"))
    t, vd = d["time"], d["tp"] - d["tn"]
    keep = t <= 150e-9
    te, env = envelope.envelope(t[keep], vd[keep])
    fig, ax = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    ax.plot(t[keep] * 1e9, vd[keep], lw=0.3, color="0.6", label="V(TP) - V(TN)")
    ax.plot(te * 1e9, env, color="k", lw=1.2, label="envelope")
    ax.plot(t[keep] * 1e9, d["en"][keep] / 2, color="tab:blue", lw=1, label="EN / 2")
    ax.plot(t[keep] * 1e9, d["boost"][keep] / 2 - 0.8, color="tab:red", lw=1, label="BOOST / 2 - 0.8 V")
    finish(fig, ax, "time after EN rises (ns)", "V", "lower right", out)


def main(argv):
    run = argv[0] if argv else os.path.join(ROOT, "build", "signoff", "rufwakevco")
    csv = argv[1] if len(argv) > 1 else os.path.join(ROOT, "build", "records", "curves", "curves.csv")
    img = os.path.join(ROOT, "doc", "img")
    os.makedirs(img, exist_ok=True)
    tuning(run, os.path.join(img, "tuning.png"))
    startup(run, os.path.join(img, "startup.png"))
    curves(run, csv, os.path.join(img, "tuning_curves.png"))
    print(f"wrote {img}/tuning.png, startup.png and tuning_curves.png from {run} and {csv}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
