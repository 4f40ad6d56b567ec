#!/usr/bin/env python3
# ==============================================================================
# check.py                   vco_ctrl's rules on a co-simulated run
# ==============================================================================
# Imported by run.py. Reads the controller's pins (ngspice eprvcd) and OUTP - OUTN (wrdata),
# and holds every edge and every output change to vco_ctrl's rules (doc/datasheet.md, 3.2).
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))),
                                "measure"))
import envelope  # noqa: E402

T = 31.25e-9  # 32 MHz
READY_CYCLES = 10
LOW_CYCLES = 2
TOL = 3e-9  # d_cosim answers 1 ns after its input; inputs move at least 4.7 ns from an edge
PRE = 0.5e-9  # an input is sampled this long before the edge
BAND = envelope.BAND  # +-10% of the final value
END_GUARD = 2e-9  # the envelope's last half periods before EN falls are not judged

INPUTS = ("clk", "rst_n", "en_req", "band_wr", "band2", "band1", "band0")
OUTPUTS = ("en", "b2", "b1", "b0", "ready")


class CheckError(Exception):
    pass


# ------------------------------------------------------------------ waveforms
def read_vcd(path):
    """{name: (times in s, values)} of one-bit signals; x and z read as None."""
    if not os.path.exists(path):
        raise CheckError(f"missing {path}")
    text = open(path).read()
    m = re.search(r"\$timescale\s+(\d+)\s*(s|ms|us|ns|ps|fs)\s+\$end", text)
    if not m:
        raise CheckError(f"{path}: no timescale")
    unit = int(m.group(1)) * {"s": 1, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12,
                              "fs": 1e-15}[m.group(2)]
    ids = dict(re.findall(r"\$var\s+\w+\s+1\s+(\S+)\s+(\S+)\s+\$end", text))
    body = text.split("$enddefinitions", 1)
    if len(body) != 2 or not ids:
        raise CheckError(f"{path}: no signals")
    waves = {n: ([], []) for n in ids.values()}
    t = 0.0
    for tok in body[1].split():
        if tok.startswith("#"):
            t = int(tok[1:]) * unit
        elif tok[0] in "01xzXZ" and tok[1:] in ids:
            ts, vs = waves[ids[tok[1:]]]
            v = int(tok[0]) if tok[0] in "01" else None
            if ts and ts[-1] == t:
                vs[-1] = v
            else:
                ts.append(t)
                vs.append(v)
        elif not tok.startswith("$"):
            raise CheckError(f"{path}: unparsed token {tok!r}")
    missing = [n for n in INPUTS + OUTPUTS if n not in waves or not waves[n][0]]
    if missing:
        raise CheckError(f"{path}: no values for {missing}")
    return {n: (np.array(ts), vs) for n, (ts, vs) in waves.items()}


class Signals:
    def __init__(self, waves):
        self.w = waves

    def at(self, name, t):
        ts, vs = self.w[name]
        k = int(np.searchsorted(ts, t, side="right")) - 1
        return vs[k] if k >= 0 else None

    def bus(self, names, t):
        bits = [self.at(n, t) for n in names]
        if any(v is None for v in bits):
            return None
        return sum(v << (len(bits) - 1 - k) for k, v in enumerate(bits))

    def changes(self, name, value=None):
        ts, vs = self.w[name]
        out = []
        for k in range(1, len(ts)):
            if vs[k] != vs[k - 1] and (value is None or vs[k] == value):
                out.append(float(ts[k]))
        return np.array(out)


def read_vd(path):
    d = envelope.read_wrdata(path)
    if "time" not in d or len(d) != 2:
        raise CheckError(f"{path}: expected time and one vector, found {sorted(d)}")
    name = [k for k in d if k != "time"][0]
    return d["time"], d[name]


def final_value(path, t_last):
    """Mean envelope of the model's run over its last t_last seconds: (V, drift %)."""
    t, vd = read_vd(path)
    te, env = envelope.envelope(t, vd)
    end = t[-1]
    last = (te >= end - t_last)
    before = (te >= end - 2 * t_last) & ~last
    if not last.any() or not before.any():
        raise CheckError(f"{path}: no oscillation to give a final value")
    final = float(env[last].mean())
    return final, (final / float(env[before].mean()) - 1) * 100


# ------------------------------------------------------------------ rules
class Score:
    def __init__(self):
        self.checks = 0
        self.failures = []

    def expect(self, ok, t, what):
        self.checks += 1
        if not ok:
            self.failures.append(f"{t * 1e9:.2f} ns: {what}")


def judge(vcd_path, vd_path, finals):
    """Every rule over one run: (Score, figures {name: value})."""
    s = Signals(read_vcd(vcd_path))
    sc = Score()
    edges = s.changes("clk", 1)
    rst_fall = s.changes("rst_n", 0)
    rst_rise = s.changes("rst_n", 1)
    t0 = 0.0 if s.at("rst_n", 0.0) == 0 else (rst_fall[0] if len(rst_fall) else None)
    if t0 is None or len(edges) < 3:
        raise CheckError("the run has no reset or no clock")
    rst_changes = np.sort(np.concatenate((rst_fall, rst_rise)))
    en_rise = s.changes("en", 1)
    en_fall = s.changes("en", 0)

    def last_before(times, t, default):
        k = int(np.searchsorted(times, t, side="left")) - 1
        return float(times[k]) if k >= 0 else default

    def outs(t):
        return s.at("en", t), s.at("ready", t), s.bus(("b2", "b1", "b0"), t)

    # per clock edge: the next state from the rules
    for e in edges[edges > t0 + TOL]:
        pre, post = e - PRE, e + TOL
        near = rst_changes[(rst_changes >= pre) & (rst_changes <= post)]
        if len(near):
            continue  # a reset moving at the edge: judged by the reset checks
        en_p, rdy_p, b_p = outs(pre)
        en_q, rdy_q, b_q = outs(post)
        if s.at("rst_n", pre) == 0:
            sc.expect((en_q, rdy_q, b_q) == (0, 0, 0), e,
                      f"in reset, en ready b are {en_q} {rdy_q} {b_q}, not 0 0 0")
            continue
        req, wr = s.at("en_req", pre), s.at("band_wr", pre)
        band = s.bus(("band2", "band1", "band0"), pre)
        if None in (en_p, rdy_p, b_p, req, wr) or (wr and band is None):
            sc.expect(False, e, f"unknown level before the edge: en {en_p} ready {rdy_p} "
                                f"b {b_p} en_req {req} band_wr {wr} band {band}")
            continue
        if en_p:
            en_x = req
        else:
            low_since = last_before(en_fall, e, t0)
            released = last_before(rst_rise, e, t0)
            edges_out_of_reset = int(np.sum((edges > released) & (edges < e)))
            en_x = int(bool(req) and e - low_since >= LOW_CYCLES * T - TOL
                       and edges_out_of_reset >= LOW_CYCLES)
        if en_p and en_x:
            rose = last_before(en_rise, e, t0)
            rdy_x = int(e - rose >= READY_CYCLES * T - TOL)
        else:
            rdy_x = 0
        b_x = band if wr else b_p
        sc.expect(en_q == en_x, e, f"en {en_q} after the edge, expected {en_x} "
                                   f"(en_req {req}, en {en_p} before)")
        sc.expect(rdy_q == rdy_x, e, f"ready {rdy_q} after the edge, expected {rdy_x}")
        sc.expect(b_q == b_x, e, f"b {b_q} after the edge, expected {b_x} "
                                 f"(band_wr {wr}, band {band})")

    # every output change follows a clock edge or a reset
    causes = np.sort(np.concatenate((edges, rst_fall)))
    for name in OUTPUTS:
        for t in s.changes(name):
            if t <= t0 + TOL:
                continue
            k = int(np.searchsorted(causes, t, side="right")) - 1
            ok = k >= 0 and t - causes[k] <= TOL and s.at(name, t) is not None
            sc.expect(ok, t, f"{name} moved to {s.at(name, t)} with no clock edge or reset "
                             f"in the {TOL * 1e9:.0f} ns before")

    # en low at least two cycles, after a reset too
    for t in en_rise[en_rise > t0]:
        low_since = last_before(en_fall, t, t0)
        sc.expect(t - low_since >= LOW_CYCLES * T - TOL, t,
                  f"en rose after {(t - low_since) * 1e9:.1f} ns low")

    # a reset clears every output at once
    for r in rst_fall[rst_fall >= t0]:
        got = outs(r + TOL)
        sc.expect(got == (0, 0, 0), r, f"reset: en ready b are {got}, not 0 0 0")

    # ready only once the envelope is within +-10% of its final value, and it stays there
    t_vd, vd = read_vd(vd_path)
    settle_ns, margin_ns, windows, skipped = [], [], 0, 0
    rdy_rise = s.changes("ready", 1)
    b_changes = np.sort(np.concatenate([s.changes(n) for n in ("b2", "b1", "b0")]))
    for tr in rdy_rise[rdy_rise > t0]:
        a = last_before(en_rise, tr, None)
        code = s.bus(("b2", "b1", "b0"), tr)
        if a is None or code is None:
            sc.expect(False, tr, "ready rose with no en rise before it")
            continue
        if np.any((b_changes > a) & (b_changes <= tr)):
            skipped += 1  # b loaded during start-up: no final value to hold it to
            continue
        stops = [x for x in np.concatenate((en_fall, b_changes, rst_fall)) if x > tr]
        z = min(stops) if stops else float(t_vd[-1])
        m = (t_vd >= a) & (t_vd <= z)
        te, env = envelope.envelope(t_vd[m], vd[m])
        final = finals[code]
        out = np.abs(env / final - 1) > BAND
        before = te <= tr
        windows += 1
        settled = bool(np.any(before)) and not out[before][-1]
        sc.expect(settled, tr, f"ready rose with the envelope outside +-10% of the final "
                               f"{final * 1e3:.1f} mV (code {code})")
        if settled:
            k_out = np.nonzero(out & before)[0]
            ts = te[k_out[-1] + 1] if len(k_out) else te[0]
            settle_ns.append((ts - a) * 1e9)
            margin_ns.append((tr - ts) * 1e9)
        after = (te > tr) & (te < z - END_GUARD)
        worst = float(np.max(np.abs(env[after] / final - 1))) if after.any() else 0.0
        sc.expect(worst <= BAND, tr, f"after ready the envelope leaves the band by "
                                     f"{worst * 100:.1f}% (code {code})")

    figs = {"edges": int(np.sum(edges > t0)), "en_rises": int(np.sum(en_rise > t0)),
            "ready_rises": int(np.sum(rdy_rise > t0)), "resets": int(np.sum(rst_fall > t0)),
            "envelope_windows": windows, "envelope_windows_skipped": skipped}
    if settle_ns:
        figs["t_settle_max_ns"] = max(settle_ns)
        figs["ready_margin_min_ns"] = min(margin_ns)
    return sc, figs
