#!/usr/bin/env python3
# ==============================================================================
# envelope.py                Start-up figures from the tank envelope
# ==============================================================================
# Run as a post script of startup.sp and startup_reenable.sp: envelope.py [DIR]
# (DIR: $SIGNOFF_DIR). An edge that never starts or never settles, a final value that
# drifts, and a waveform cut short or holding a value that is not finite print no
# t_settle_ns and exit 1, so the rows fail for a missing figure.
import math
import os
import sys

import numpy as np

BAND = 0.10  # the specification's +-10% band around the final value
HOLD_NS = 30.0  # least time the envelope must be seen inside the band after t_settle
FINAL_NS = 40.0  # the last part of the final-value run that gives the final value
FINAL_DRIFT_PCT = 1.0  # most drift between that part's two halves: past it, not final
DRIFT_NS = 20.0  # the part of a window's end that gives its end value (drift)
STEP_NS = 10.0  # BOOST's steps: the 10 ns before its fall against 10 to 20 ns after it
BIAS_ERR_NS = (5.0, 15.0)  # NBIAS's error: its mean over BOOST's fall +5 to +15 ns (J7)
START_SHARE = 0.5  # an edge that never reaches this share of the final value has not started
FALL_SHARE = 0.9  # a window ends where EN has fallen to this share: the tail turns off before 50%
MIN_FINAL_V = 0.05  # a final value below this (V, differential peak) is no oscillation
CODES = (0, 7)
STARTUP_COLUMNS = ("time", "tp", "tn", "en", "boost", "nbias", "vtune", "tail", "il")
FINAL_COLUMNS = ("time", "tp", "tn", "nbias", "ibias")


class BenchError(Exception):
    """A waveform file that is missing or cannot be read."""


def read_wrdata(path, need_end=False):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by name. Every
    value must be finite and time must not run back. With need_end the file must close with
    the deck's '# end T' line and its time must reach T: a file cut short fails."""
    if not os.path.exists(path):
        raise BenchError(f"missing waveform file {path}")
    with open(path) as f:
        lines = f.read().splitlines()
    if not lines:
        raise BenchError(f"{path}: empty")
    names = lines[0].split()
    end = None
    if need_end:
        last = lines[-1].split()
        if len(last) != 3 or last[:2] != ["#", "end"]:
            raise BenchError(f"{path}: cut short, no '# end' line after the data")
        try:
            end = float(last[2])
        except ValueError as e:
            raise BenchError(f"{path}: unreadable '# end' line: {lines[-1]!r}") from e
    try:
        data = np.loadtxt(lines[1:], comments="#", ndmin=2)
    except ValueError as e:
        raise BenchError(f"unreadable waveform file {path}: {e}") from e
    if data.shape[0] < 3 or data.shape[1] != len(names):
        raise BenchError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns, "
                         f"header names {len(names)}")
    bad = ~np.isfinite(data)
    if bad.any():
        row, col = (int(k) for k in np.argwhere(bad)[0])
        raise BenchError(f"{path}: {int(bad.sum())} values not finite, the first in column "
                         f"{names[col]} of data row {row + 1}")
    if names[0] == "time":
        t = data[:, 0]
        back = np.nonzero(np.diff(t) < 0)[0]
        if len(back):
            raise BenchError(f"{path}: time runs back after {t[back[0]]:.6g} s")
        if end is not None and abs(t[-1] - end) > 1e-6 * end:
            raise BenchError(f"{path}: cut short, the data end at {t[-1]:.6g} s of {end:.6g} s")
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
        if a + 1 < i < b and t[i - 1] < t[i] < t[i + 1]:  # neighbours: same half period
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


def time_mean(t, x, t0, t1):
    """Time average of x over the samples in [t0, t1], or None."""
    m = (t >= t0) & (t <= t1)
    tt, xx = t[m], x[m]
    if len(tt) < 2 or tt[-1] <= tt[0]:
        return None
    return float(np.sum(0.5 * (xx[1:] + xx[:-1]) * np.diff(tt)) / (tt[-1] - tt[0]))


def frequency(t, v, t0, t1):
    """Mean frequency of v over [t0, t1] from its rising zero crossings, or None."""
    z = crossings(t, v, 0.0, True)
    z = z[(z >= t0) & (z <= t1)]
    if len(z) < 3:
        return None
    return (len(z) - 1) / (z[-1] - z[0])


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


def boost_steps(t, vd, te, env, tb, t1):
    """Envelope step (ratio - 1) and frequency step (Hz) at BOOST's fall tb: the STEP_NS
    before it against STEP_NS to 2 STEP_NS after it, inside the window; None if no room."""
    w = STEP_NS * 1e-9
    if tb + 2 * w > t1:
        return None
    before = (te >= tb - w) & (te < tb)
    after = (te >= tb + w) & (te < tb + 2 * w)
    fb, fa = frequency(t, vd, tb - w, tb), frequency(t, vd, tb + w, tb + 2 * w)
    if not before.any() or not after.any() or fb is None or fa is None:
        return None
    return float(env[after].mean() / env[before].mean() - 1), fa - fb


def final_value(fin, code, out, failures):
    """Final value (V), NBIAS (V) and whether the value is final, or (None, None, False)."""
    c = f"c{code}"
    t = fin["time"]
    tf, ef = envelope(t, fin["tp"] - fin["tn"])
    t_end = t[-1]
    w = 0.5 * FINAL_NS * 1e-9
    first = (tf >= t_end - 2 * w) & (tf < t_end - w)
    second = tf >= t_end - w
    if not first.any() or not second.any():
        failures.append(f"code {code}: no start: the final-value run does not oscillate")
        return None, None, False
    final = float(ef[first | second].mean())
    if final < MIN_FINAL_V:
        failures.append(f"code {code}: no start: the final-value run's envelope is "
                        f"{final * 1e3:.3g} mV")
        return None, None, False
    drift = (ef[second].mean() / ef[first].mean() - 1) * 100
    out.append((f"final_{c}_mv", final * 1e3))
    out.append((f"final_drift_{c}_pct", drift))
    steady = abs(drift) <= FINAL_DRIFT_PCT
    if not steady:
        failures.append(f"code {code}: the final value is not final: it drifts {drift:+.2f}% "
                        f"between the halves of the last {FINAL_NS:.0f} ns")
    nbias = time_mean(t, fin["nbias"], t_end - 2 * w, t_end)
    offset = time_mean(t, fin["nbias"] - fin["ibias"], t_end - 2 * w, t_end)
    if nbias is None or offset is None:
        failures.append(f"code {code}: no NBIAS samples in the final-value run's last "
                        f"{FINAL_NS:.0f} ns")
        return None, None, False
    out.append((f"final_nbias_offset_{c}_mv", offset * 1e3))
    return final, nbias, steady


def analyse_code(folder, code, out, failures):
    """Figures of one bank code: ({edge number: t_settle in s} of its settled edges, edges)."""
    su = read_wrdata(os.path.join(folder, f"startup_code{code}.txt"), need_end=True)
    fin = read_wrdata(os.path.join(folder, f"final_code{code}.txt"), need_end=True)
    for need, d, name in ((STARTUP_COLUMNS, su, "startup"), (FINAL_COLUMNS, fin, "final")):
        missing = [n for n in need if n not in d]
        if missing:
            raise BenchError(f"{name}_code{code}.txt lacks columns {missing}")
    c = f"c{code}"

    # final value: the run started at the enabled operating point, NBIAS held at its DC
    final, nbias_final, steady = final_value(fin, code, out, failures)
    if final is None:
        return {}, 0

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
        return {}, 0
    settles = {}
    for n, t0 in enumerate(rises, start=1):
        later = falls[falls > t0]
        t1 = float(later[0]) if len(later) else float(t[-1])
        e = f"{c}_e{n}"
        out.append((f"t_edge_{e}_ns", t0 * 1e9))
        out.append((f"seed_en50_{e}_mv", interp_at(t, vd, t0) * 1e3))
        out.append((f"coil_en50_{e}_ua", interp_at(t, su["il"], t0) * 1e6))
        ts, why = settle(te, env, final, t0, t1)
        bf = bfalls[(bfalls > t0) & (bfalls <= t1)]
        if len(bf):
            out.append((f"t_boost_fall_{e}_ns", (bf[0] - t0) * 1e9))
            err = time_mean(t, su["nbias"], bf[0] + BIAS_ERR_NS[0] * 1e-9,
                            bf[0] + BIAS_ERR_NS[1] * 1e-9) \
                if bf[0] + BIAS_ERR_NS[1] * 1e-9 <= t1 else None
            if err is not None:
                out.append((f"nbias_err_boost_{e}_mv", (err - nbias_final) * 1e3))
            steps = boost_steps(t, vd, te, env, bf[0], t1)
            if steps is not None:
                out.append((f"amp_step_boost_{e}_pct", steps[0] * 100))
                out.append((f"freq_step_boost_{e}_mhz", steps[1] / 1e6))
        else:
            failures.append(f"code {code} edge {n}: BOOST does not fall inside the window")
        sa = seed_amplitude(te, env, final, t0, t1)
        if sa is not None:
            out.append((f"seed_{e}_uv", sa[0] * 1e6))
            out.append((f"t_loop_gain_1_{e}_ns", (sa[1] - t0) * 1e9))
        if ts is None:
            failures.append(f"code {code} edge {n} (EN rises at {t0 * 1e9:.1f} ns): {why}")
        elif steady:
            out.append((f"t_settle_{e}_ns", ts * 1e9))
            settles[n] = ts
        m = (te >= t0) & (te <= t1)
        if m.any():
            out.append((f"overshoot_{e}_pct", (env[m].max() / final - 1) * 100))
        # drift: the window's end against the final value, and against 10 to 20 ns after
        # BOOST's fall, past the growth and the step (J10)
        m_end = m & (te >= t1 - DRIFT_NS * 1e-9)
        if m_end.any():
            out.append((f"drift_end_{e}_pct", (env[m_end].mean() / final - 1) * 100))
            if len(bf):
                r0, r1 = bf[0] + STEP_NS * 1e-9, bf[0] + 2 * STEP_NS * 1e-9
                m_ref = m & (te >= r0) & (te < r1)
                if m_ref.any() and r1 <= t1 - DRIFT_NS * 1e-9:
                    out.append((f"drift_after_boost_{e}_pct",
                                (env[m_end].mean() / env[m_ref].mean() - 1) * 100))

    # peak thin-oxide voltages from EN's first rise to the run's end (design-review R5); the
    # re-enable bench's settled start before it is a kick, not an edge
    k = t >= rises[0]
    out.append((f"peak_vtp_vtune_{c}_v", float(np.max((su["tp"] - su["vtune"])[k]))))
    out.append((f"peak_vtn_vtune_{c}_v", float(np.max((su["tn"] - su["vtune"])[k]))))
    vgs = np.maximum(np.abs(su["tn"] - su["tail"]), np.abs(su["tp"] - su["tail"]))
    out.append((f"peak_pair_vgs_{c}_v", float(np.max(vgs[k]))))
    out.append((f"peak_pair_vgd_{c}_v", float(np.max(np.abs(vd[k])))))
    return settles, len(rises)


def worst(name, values, count, failures):
    """Largest of exactly count values, every one finite; None and a failure otherwise."""
    vals = list(values)
    if len(vals) != count or not all(isinstance(v, (int, float)) and math.isfinite(v)
                                     for v in vals):
        failures.append(f"{name}: needs {count} finite values, has {vals}")
        return None
    return max(vals)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR", ".")
    out, failures, settles, edges = [], [], {}, {}
    try:
        for code in CODES:
            settles[code], edges[code] = analyse_code(folder, code, out, failures)
    except BenchError as e:
        failures.append(str(e))
    shown = []
    for name, value in out:
        if math.isfinite(value):
            shown.append((name, value))
        else:
            failures.append(f"{name} is not a finite number ({value})")
    for name, value in shown:
        print(f"{name} = {value:.6g}")

    # each EN edge's worse code: edge 1 from power-down, or after 62.5 ns and 31 ns low
    fig = dict(shown)
    worsts = []
    if len(edges) == len(CODES) and 0 not in edges.values():
        counts = set(edges.values())
        if len(counts) != 1:
            failures.append(f"the codes have different numbers of EN edges: {edges}")
        else:
            for n in range(1, counts.pop() + 1):
                w = worst(f"t_settle_e{n}_ns", [settles[code][n] * 1e9 for code in CODES
                                                if n in settles[code]], len(CODES), failures)
                if w is not None:
                    worsts.append((f"t_settle_e{n}_ns", w))
        for prefix in ("peak_vtp_vtune", "peak_vtn_vtune", "peak_pair_vgs", "peak_pair_vgd"):
            w = worst(prefix + "_v", [fig[k] for k in fig if k.startswith(prefix + "_c")],
                      len(CODES), failures)
            if w is not None:
                worsts.append((prefix + "_v", w))
    for name, value in worsts:
        print(f"{name} = {value:.6g}")
    if failures:
        for f in failures:
            print(f"startup FAILED: {f}")
        print("t_settle_ns: not measured (see the FAILED lines)")
        return 1
    every = [ts * 1e9 for code in CODES for ts in settles[code].values()]
    total = sum(edges.values())
    t_settle = worst("t_settle_ns", every, total, failures)
    if t_settle is None:
        print(f"startup FAILED: {failures[-1]}")
        print("t_settle_ns: not measured (see the FAILED lines)")
        return 1
    print(f"t_settle_ns = {t_settle:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
