#!/usr/bin/env python3
# ==============================================================================
# rc_loss.py                 Table of the c and hot rc extractions
# ==============================================================================
# rc_loss.py RUNS: RUNS/{c,typ85,typm40,max85}/{bench}-{corner}/spec/{bench}/*/run.log, as rc_loss.sh
# leaves them.
import glob
import math
import os
import re
import sys

# ------------------------------------------------------------------- budgets
LOOP_GAIN_MIN = 2.5                # issue: the loop gain at slow and hot, maximum sheets
RP_LOSS_MAX = 4.6                  # % of Rp at every code, 85 C, typical sheets (band group: 0.4)
MARGIN_MHZ = 20.0                  # every coverage figure, each extraction
BAND = (2.35, 2.45)                # coverage_low, coverage_high (GHz)
HOT = {"slow_cmin": "typm40", "fast_cmax": "typ85"}   # the rc copy at each tune corner's temperature
RUNS = [("c", "loopgain", "slow"), ("typ85", "loopgain", "slow"), ("max85", "loopgain", "slow"),
        ("c", "tune", "slow_cmin"), ("typm40", "tune", "slow_cmin"),
        ("c", "tune", "fast_cmax"), ("typ85", "tune", "fast_cmax")]
LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


def figures(folder, bench, corner):
    logs = glob.glob(os.path.join(folder, f"{bench}-{corner}", "spec", bench, "*", "run.log"))
    if len(logs) != 1:
        raise ValueError(f"{bench} at {corner} in {folder}: {len(logs)} run logs")
    out = {}
    with open(logs[0]) as f:
        for line in f:
            m = LINE.match(line)
            if m:
                try:
                    v = float(m.group(2))
                except ValueError:
                    continue
                if not math.isfinite(v):
                    raise ValueError(f"{logs[0]}: {m.group(1)} = {m.group(2)}")
                out[m.group(1)] = v
    if not out:
        raise ValueError(f"{logs[0]}: no figures")
    return out


def main(argv):
    if len(argv) != 1:
        print("usage: rc_loss.py RUNS", file=sys.stderr)
        return 2
    got = {}
    try:
        for p, bench, corner in RUNS:
            got[p, bench, corner] = figures(os.path.join(argv[0], p), bench, corner)
    except (ValueError, OSError) as e:
        print(f"rc-loss: {e}")
        return 1
    rows, misses = [], []

    def cell(p, key, bench, corner):
        v = got[p, bench, corner].get(key)
        if v is None:
            misses.append(f"{p} {bench} {corner}: {key} not printed")
        return v

    def row(label, key, bench, corner, hot, mx=None, fmt="{:.4g}"):
        c, h = cell("c", key, bench, corner), cell(hot, key, bench, corner)
        x = cell(mx, key, bench, corner) if mx else None
        r = [label, fmt.format(c) if c is not None else "-", fmt.format(h) if h is not None else "-", "", "", ""]
        if c is not None and h is not None:
            r[3] = f"{(h / c - 1) * 100:+.2f}%"
        if mx and x is not None:
            r[4] = fmt.format(x)
            r[5] = f"{(x / c - 1) * 100:+.2f}%" if c is not None else ""
        rows.append(r)
        return c, h, x

    # loop gain and Rp at slow, 85 C: each code at VTUNE 0, code 0 at 1.08 V (index 8)
    for k in range(9):
        code = f"code {k % 8}" + (", 1.08 V" if k == 8 else "")
        row(f"slow 85 C {code}: f0 (GHz)", f"f0_ghz_code{k}", "loopgain", "slow", "typ85", "max85")
        c, h, _ = row(f"slow 85 C {code}: Rp (ohm)", f"rp_ohm_code{k}", "loopgain", "slow", "typ85", "max85")
        if c is not None and h is not None and (1 - h / c) * 100 > RP_LOSS_MAX:
            misses.append(f"{code}: the wiring costs Rp {(1 - h / c) * 100:.2f}%, over {RP_LOSS_MAX}% (typical, 85 C)")
        row(f"slow 85 C {code}: loop gain", f"loop_gain_code{k}", "loopgain", "slow", "typ85", "max85")
    _, _, lg = row("slow 85 C: least loop gain", "loop_gain", "loopgain", "slow", "typ85", "max85")
    if lg is not None and lg < LOOP_GAIN_MIN:
        misses.append(f"loop gain {lg:.4g} with maximum sheets, under {LOOP_GAIN_MIN}")
    for corner, hot in HOT.items():
        for k in range(8):
            row(f"{corner} code {k}: lowest (GHz)", f"lo_ghz_code{k}", "tune", corner, hot)
            row(f"{corner} code {k}: highest (GHz)", f"hi_ghz_code{k}", "tune", corner, hot)
        lo = row(f"{corner}: f_low (GHz)", "f_low_ghz", "tune", corner, hot)
        hi = row(f"{corner}: f_high (GHz)", "f_high_ghz", "tune", corner, hot)
        ov = row(f"{corner}: least overlap (MHz)", "overlap_min_mhz", "tune", corner, hot)
        for p, k in (("c", 0), (hot, 1)):
            if None in (lo[k], hi[k], ov[k]):
                continue
            for name, m in (("coverage_low", (BAND[0] - lo[k]) * 1e3),
                            ("coverage_high", (hi[k] - BAND[1]) * 1e3), ("coverage_overlap", ov[k])):
                rows.append([f"{corner} {p}: {name} margin (MHz)", f"{m:.1f}", "", "", "", ""])
                if m < MARGIN_MHZ:
                    misses.append(f"{corner} {p}: {name} margin {m:.1f} MHz under {MARGIN_MHZ:.0f}")
    print("| figure | c | rc hot, typical | against c | rc hot, maximum | against c |")
    print("|---|---|---|---|---|---|")
    for r in rows:
        print("| " + " | ".join(r) + " |")
    for m in misses:
        print(f"rc-loss MISSED: {m}")
    print(f"rc-loss: {len(misses)} misses")
    return 1 if any("not printed" in m for m in misses) else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
