#!/usr/bin/env python3
# ==============================================================================
# envelope.py                Start-up figures from the tank envelope
# ==============================================================================
# Run as a post script of startup.sp and startup_reenable.sp: envelope.py [DIR]
# (DIR: $SIGNOFF_DIR). An edge that never starts or never settles prints no figure
# and exits 1, so its rows fail for a missing figure.
import os
import sys

import numpy as np

BAND = 0.10  # the specification's +-10% band around the final value
HOLD_NS = 30.0  # least time the envelope must be seen inside the band after t_settle
FINAL_NS = 40.0  # the last part of the final-value run that gives the final value
DRIFT_NS = 20.0  # the part of a window's end that gives its end value (drift)
START_SHARE = 0.5  # an edge that never reaches this share of the final value has not started
FALL_SHARE = 0.9  # a window ends where EN has fallen to this share: the tail turns off before 50%
MIN_FINAL_V = 0.05  # a final value below this (V, differential peak) is no oscillation
CODES = (0, 7)


class BenchError(Exception):
    """A waveform file that is missing or cannot be read."""


def read_wrdata(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by name."""
    if not os.path.exists(path):
        raise BenchError(f"missing waveform file {path}")
    with open(path) as f:
        names = f.readline().split()
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as e:
        raise BenchError(f"unreadable waveform file {path}: {e}") from e
    if data.shape[0] < 3 or data.shape[1] != len(names):
        raise BenchError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns, "
                         f"header names {len(names)}")
    return {n: data[:, k] for k, n in enumerate(names)}


def half_period_peaks(t, v):
    """Time and |v| of the peak of each complete half period of v (between zero crossings)."""
    pos = v >= 0
    cross = np.nonzero(pos[1:] != pos[:-1])[0]  # v changes sign between cross[k] and cross[k]+1
    tp, ap = [], []
    av = np.abs(v)
    for a, b in zip(cross[:-1], cross[1:]):
        seg = slice(a + 1, b + 1)
        i = a + 1 + int(np.argmax(av[seg]))
        if a + 1 < i < b:  # refine with the neighbours, which lie in the same half period
            x = t[i - 1:i + 2] - t[i]
            y = av[i - 1:i + 2]
            c2, c1, c0 = np.polyfit(x, y, 2)
            if c2 < 0:
                xv = -c1 / (2 * c2)
                if x[0] <= xv <= x[2]:
                    tp.append(t[i] + xv)
                    ap.append(c0 - c1 * c1 / (4 * c2))
                    continue
        tp.append(t[i])
        ap.append(av[i])
    return np.array(tp), np.array(ap)


def envelope(t, v):
    """Envelope of v: the mean of adjacent half-period peaks, at the mean of their times."""
    tp, ap = half_period_peaks(t, v)
    if len(tp) < 2:
        return np.array([]), np.array([])
    return 0.5 * (tp[1:] + tp[:-1]), 0.5 * (ap[1:] + ap[:-1])


def crossings(t, x, level, rising):
    """Interpolated times at which x crosses level, upwards (rising) or downwards."""
    above = x >= level
    if rising:
        k = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        k = np.nonzero(above[:-1] & ~above[1:])[0]
    return t[k] + (level - x[k]) * (t[k + 1] - t[k]) / (x[k + 1] - x[k])


def interp_at(t, x, t0):
    return float(np.interp(t0, t, x))


def settle(te, env, final, t0, t1, band=BAND, hold=HOLD_NS * 1e-9):
    """Settling of one edge: (t_settle in s after t0, None) or (None, reason)."""
    m = (te >= t0) & (te <= t1)
    tt, ee = te[m], env[m]
    if len(tt) < 2:
        return None, "no oscillation in the window"
    if ee.max() < START_SHARE * final:
        return None, (f"no start: the envelope peaks at {ee.max() * 1e3:.3g} mV, "
                      f"below {START_SHARE:.0%} of the final {final * 1e3:.4g} mV")
    out = np.abs(ee / final - 1) > band
    if out[-1]:
        return None, (f"not settled: the envelope is {ee[-1] / final - 1:+.1%} off the final "
                      f"value at the window's end ({tt[-1] * 1e9:.1f} ns)")
    if not out.any():
        ts = tt[0]
    else:
        k = int(np.nonzero(out)[0][-1])
        lim = final * (1 + band) if ee[k] > final else final * (1 - band)
        ts = tt[k] + (lim - ee[k]) * (tt[k + 1] - tt[k]) / (ee[k + 1] - ee[k])
    if t1 - ts < hold:
        return None, (f"not settled: it enters the band {(t1 - ts) * 1e9:.1f} ns before the "
                      f"window ends, less than the {hold * 1e9:.0f} ns needed to show it stays")
    return ts - t0, None


def seed_amplitude(te, env, final, t0, t1):
    """Smallest envelope after the edge and before it reaches 10% of the final value: the
    tank's signal when the loop gain passes 1 (the envelope stops decaying there). Median of
    9 half periods, so one noisy half period does not set it. (amplitude V, time s) or None."""
    m = (te >= t0) & (te <= t1)
    tt, ee = te[m], env[m]
    up = np.nonzero(ee >= 0.1 * final)[0]
    if len(up) == 0 or up[0] < 1:
        return None
    tt, ee = tt[:up[0]], ee[:up[0]]
    if len(ee) >= 9:
        w = np.lib.stride_tricks.sliding_window_view(ee, 9)
        med = np.median(w, axis=1)
        k = int(np.argmin(med))
        return float(med[k]), float(tt[k + 4])
    k = int(np.argmin(ee))
    return float(ee[k]), float(tt[k])


def analyse_code(folder, code, out, failures):
    """Figures of one bank code; returns the t_settle values (s) of its edges."""
    su = read_wrdata(os.path.join(folder, f"startup_code{code}.txt"))
    fin = read_wrdata(os.path.join(folder, f"final_code{code}.txt"))
    for need, d, name in ((("time", "tp", "tn", "en", "boost", "nbias", "vtune", "tail"), su,
                           "startup"), (("time", "tp", "tn", "nbias"), fin, "final")):
        missing = [n for n in need if n not in d]
        if missing:
            raise BenchError(f"{name}_code{code}.txt lacks columns {missing}")
    c = f"c{code}"

    # final value, from the run started at the enabled operating point
    tf, ef = envelope(fin["time"], fin["tp"] - fin["tn"])
    if len(tf) == 0:
        failures.append(f"code {code}: no start: the final-value run does not oscillate")
        return []
    t_end = fin["time"][-1]
    sel = tf >= t_end - FINAL_NS * 1e-9
    final = float(ef[sel].mean()) if sel.any() else 0.0
    if final < MIN_FINAL_V:
        failures.append(f"code {code}: no start: the final-value run's envelope is "
                        f"{final * 1e3:.3g} mV")
        return []
    prev = (tf >= t_end - 2 * FINAL_NS * 1e-9) & ~sel
    out.append((f"final_{c}_mv", final * 1e3))
    if prev.any():
        out.append((f"final_drift_{c}_pct", (final / ef[prev].mean() - 1) * 100))
    nbias_final = float(np.mean(fin["nbias"][fin["time"] >= t_end - FINAL_NS * 1e-9]))

    # start-up run: edges of EN
    t = su["time"]
    vd = su["tp"] - su["tn"]
    te, env = envelope(t, vd)
    half = 0.5 * su["en"].max()
    rises = crossings(t, su["en"], half, True)
    falls = crossings(t, su["en"], FALL_SHARE * su["en"].max(), False)   # window ends as EN starts to fall
    bfalls = crossings(t, su["boost"], 0.5 * su["boost"].max(), False) \
        if su["boost"].max() > half else np.array([])
    if len(rises) == 0 and su["en"][0] >= half:
        rises = np.array([t[0]])
    if len(rises) == 0:
        failures.append(f"code {code}: EN never rises in the start-up run")
        return []
    settles = []
    for n, t0 in enumerate(rises, start=1):
        later = falls[falls > t0]
        t1 = float(later[0]) if len(later) else float(t[-1])
        e = f"{c}_e{n}"
        out.append((f"t_edge_{e}_ns", t0 * 1e9))
        ts, why = settle(te, env, final, t0, t1)
        bf = bfalls[(bfalls > t0) & (bfalls <= t1)]
        if len(bf):
            out.append((f"t_boost_fall_{e}_ns", (bf[0] - t0) * 1e9))
            out.append((f"nbias_err_boost_{e}_mv",
                        (interp_at(t, su["nbias"], bf[0]) - nbias_final) * 1e3))
        else:
            failures.append(f"code {code} edge {n}: BOOST does not fall inside the window")
        sa = seed_amplitude(te, env, final, t0, t1)
        if sa is not None:
            out.append((f"seed_{e}_uv", sa[0] * 1e6))
            out.append((f"t_loop_gain_1_{e}_ns", (sa[1] - t0) * 1e9))
        if ts is None:
            failures.append(f"code {code} edge {n} (EN rises at {t0 * 1e9:.1f} ns): {why}")
        else:
            out.append((f"t_settle_{e}_ns", ts * 1e9))
            settles.append(ts)
        m = (te >= t0) & (te <= t1)
        if m.any():
            out.append((f"env_peak_{e}_pct", (env[m].max() / final - 1) * 100))
        # drift: the window's end against the final value, and against 100 ns earlier
        m_end = m & (te >= t1 - DRIFT_NS * 1e-9)
        m_before = m & (te >= t1 - 100e-9 - DRIFT_NS * 1e-9) & (te < t1 - 100e-9)
        if m_end.any():
            out.append((f"drift_end_{e}_pct", (env[m_end].mean() / final - 1) * 100))
            if m_before.any():
                out.append((f"drift_100ns_{e}_pct",
                            (env[m_end].mean() / env[m_before].mean() - 1) * 100))

    # peak thin-oxide voltages over the whole start-up run (design-review R5)
    out.append((f"peak_vtp_vtune_{c}_v", float(np.max(su["tp"] - su["vtune"]))))
    out.append((f"peak_vtn_vtune_{c}_v", float(np.max(su["tn"] - su["vtune"]))))
    vgs = np.maximum(np.abs(su["tn"] - su["tail"]), np.abs(su["tp"] - su["tail"]))
    out.append((f"peak_pair_vgs_{c}_v", float(np.max(vgs))))
    out.append((f"peak_pair_vgd_{c}_v", float(np.max(np.abs(vd)))))
    return settles


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR", ".")
    out, failures, settles = [], [], []
    try:
        for code in CODES:
            settles += analyse_code(folder, code, out, failures)
    except BenchError as e:
        failures.append(str(e))
    for name, value in out:
        print(f"{name} = {value:.6g}")
    worst = {}
    # each EN edge's worse code: edge 1 from power-down, 2 after 62.5 ns low, 3 after 31 ns low
    for n in range(1, 10):
        vals = [v for k, v in out if k.startswith("t_settle_c") and k.endswith(f"_e{n}_ns")]
        if len(vals) == len(CODES):
            worst[f"t_settle_e{n}_ns"] = max(vals)
    for prefix in ("peak_vtp_vtune", "peak_vtn_vtune", "peak_pair_vgs", "peak_pair_vgd"):
        vals = [v for n, v in out if n.startswith(prefix + "_c")]
        if vals:
            worst[prefix + "_v"] = max(vals)
    for name, value in worst.items():
        print(f"{name} = {value:.6g}")
    if failures:
        for f in failures:
            print(f"startup FAILED: {f}")
        print("t_settle_ns: not measured (see the FAILED lines)")
        return 1
    print(f"t_settle_ns = {max(settles) * 1e9:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
