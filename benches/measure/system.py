#!/usr/bin/env python3
# ==============================================================================
# system.py                  Wake-up figures of system.sp
# ==============================================================================
# Run as the post script of system.sp: system.py [DIR] (DIR: $SIGNOFF_DIR). Prints failures
# and the wake-up's figures, judged against code 5's range from the same run; exits 1,
# printing no failures figure, when its waveform, its deck or the range lines are missing,
# cut short or not finite.
import math
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import envelope  # noqa: E402

T = 31.25e-9  # 32 MHz
CODE = 5  # system.sp's band (b2v b1v b0v)
READY_CYCLES = 10
LOW_CYCLES = 2
READY_TOL = 2e-9  # en to the EN pin (inverter, bridge, kit inverter) and ready's bridge
FINAL_NS = 20.0  # the final value: the envelope's mean over the run's last 20 ns, after ready
MIN_PERIODS = 20
COLUMNS = ("time", "tp", "tn", "en", "b2", "b1", "b0", "ready", "clk", "rst")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


class DataError(envelope.BenchError):
    """Data that is missing, cut short or not finite: no figure is printed."""


def worst_of(values, what):
    """Largest of values; an empty or non-finite set is refused (max() skips a later NaN)."""
    v = np.asarray(values, dtype=float)
    if v.size == 0 or not np.all(np.isfinite(v)):
        raise DataError(f"{what}: no values, or one not finite")
    return float(v.max())


def deck_times(path):
    """The deck's twake (the wake-up's end) and its tran's stop, s."""
    if not os.path.exists(path):
        raise DataError(f"missing deck {path}")
    text = open(path).read()
    got = []
    for what, pat in (("twake", r"^\.param\s+twake\s*=\s*"), ("tran", r"^\s*tran\s+\S+\s+")):
        m = re.search(pat + r"([0-9.]+(?:e[-+]?\d+)?)([fpnum]?)s?\s", text, re.M | re.I)
        if not m:
            raise DataError(f"{path}: no {what} line")
        got.append(float(m.group(1)) * SCALE[m.group(2).lower()])
    if not got[0] < got[1]:
        raise DataError(f"{path}: the wake-up ends at {got[0]:g} s, after the tran's stop")
    return got[0], got[1]


def read_waveform(folder, stop):
    """system.txt: every column present and finite, time rising to the deck's stop."""
    try:
        d = envelope.read_wrdata(os.path.join(folder, "system.txt"))
    except envelope.BenchError as e:
        raise DataError(str(e)) from None
    missing = [n for n in COLUMNS if n not in d]
    if missing:
        raise DataError(f"system.txt lacks columns {missing}")
    for n in COLUMNS:
        bad = np.nonzero(~np.isfinite(d[n]))[0]
        if bad.size:
            raise DataError(f"system.txt: column {n} is not finite at data row {bad[0] + 1}")
    t = d["time"]
    if np.any(np.diff(t) < 0):
        raise DataError("system.txt: time runs backwards")
    if t[-1] < stop * (1 - 1e-6):
        raise DataError(f"system.txt ends at {t[-1] * 1e9:.3f} ns, before the deck's stop at "
                        f"{stop * 1e9:.3f} ns: cut short")
    return d


def read_range(folder):
    """Code 5's range at VTUNE 0 and 1.08 V (GHz), as system.sp printed it in this run."""
    path = os.path.join(folder, "run.log")
    if not os.path.exists(path):
        raise DataError(f"missing {path}")
    got = {}
    for line in open(path, errors="replace"):
        m = re.match(rf"^(lo|hi)_ghz_code{CODE} = (.*?)\s*$", line)
        if not m:
            continue
        if m.group(1) in got:
            raise DataError(f"run.log: {m.group(1)}_ghz_code{CODE} printed twice")
        try:
            got[m.group(1)] = float(m.group(2))
        except ValueError:
            raise DataError(f"run.log: unparsed line {line.strip()!r}") from None
    for end in ("lo", "hi"):
        if end not in got:
            raise DataError(f"run.log: no {end}_ghz_code{CODE}: the range was not measured")
        if not math.isfinite(got[end]) or got[end] <= 0:
            raise DataError(f"run.log: {end}_ghz_code{CODE} = {got[end]} is not a frequency")
    if got["lo"] >= got["hi"]:
        raise DataError(f"run.log: code {CODE}'s range {got['lo']} to {got['hi']} GHz does "
                        f"not rise with VTUNE")
    return got["lo"], got["hi"]


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR", ".")
    corner = os.environ.get("SIGNOFF_CORNER", "this corner")
    try:
        twake, stop = deck_times(os.path.join(folder, "run.sp"))
        d = read_waveform(folder, stop)
        lo, hi = read_range(folder)
        out, failures, checks = judge(d, twake, lo, hi, corner)
    except DataError as e:
        print(f"system FAILED: {e}")
        return 1
    for name, value in out:
        print(f"{name} = {value:.6g}")
    for f in failures:
        print(f"system FAILED: {f}")
    print(f"checks = {checks}")
    print(f"failures = {len(failures)}")
    return 0


def judge(d, twake, lo, hi, corner):
    t = d["time"]
    vdd = worst_of(d["clk"], "clk")
    half = 0.5 * vdd
    out, failures = [], []
    checks = 0

    def expect(ok, what):
        nonlocal checks
        checks += 1
        if not ok:
            failures.append(what)
        return ok

    # enable and band from the controller
    released = envelope.crossings(t, d["rst"], half, True)
    en_up = envelope.crossings(t, d["en"], half, True)
    en_down = envelope.crossings(t, d["en"], half, False)
    rdy_up = envelope.crossings(t, d["ready"], half, True)
    expect(len(released) == 1, f"reset released {len(released)} times, expected once")
    if not expect(len(en_up) == 1 and len(en_down) == 0,
                  f"EN rose {len(en_up)} and fell {len(en_down)} times, expected one rise"):
        return out, failures, checks
    t_en = float(en_up[0])
    if len(released) == 1:
        out.append(("t_en_after_reset_ns", (t_en - released[0]) * 1e9))
        expect(t_en - released[0] >= LOW_CYCLES * T, "EN rose less than two cycles after the reset")
    after = (t >= t_en - 1e-9) & (t <= twake)                # the wake-up; the range steps follow
    for bit, name in ((2, "b2"), (1, "b1"), (0, "b0")):
        want = (CODE >> bit) & 1
        v = d[name][after]
        ok = np.all(v > 0.9 * vdd) if want else np.all(v < 0.1 * vdd)
        expect(bool(ok), f"{name.upper()} is not {want} from EN's rise on "
                         f"({np.min(v):.3f} to {np.max(v):.3f} V)")

    # ready, ten cycles after EN
    if expect(len(rdy_up) == 1, f"ready rose {len(rdy_up)} times, expected once"):
        t_rdy = float(rdy_up[0])
        out.append(("t_ready_ns", (t_rdy - t_en) * 1e9))
        expect(abs(t_rdy - t_en - READY_CYCLES * T) <= READY_TOL,
               f"ready rose {(t_rdy - t_en) * 1e9:.2f} ns after EN, expected "
               f"{READY_CYCLES * T * 1e9:.1f} ns")
    else:
        t_rdy = None

    # envelope: settled before ready, and held after it, up to the wake-up's end
    vd = d["tp"] - d["tn"]
    m = (t >= t_en) & (t <= twake)
    te, env = envelope.envelope(t[m], vd[m])
    t_end = twake
    last = te >= t_end - FINAL_NS * 1e-9
    final = float(env[last].mean()) if last.any() else 0.0
    if not math.isfinite(final):
        raise DataError("the final envelope is not finite")
    if t_rdy is not None and t_rdy >= t_end - FINAL_NS * 1e-9:
        expect(False, "the run ends less than 20 ns after ready")
    elif expect(final >= envelope.MIN_FINAL_V, f"no start: final envelope {final * 1e3:.3g} mV"):
        out.append(("final_mv", final * 1e3))
        ts, why = envelope.settle(te, env, final, t_en, t_end)
        if expect(ts is not None, f"envelope: {why}"):
            out.append(("t_settle_ns", ts * 1e9))
            if t_rdy is not None:
                expect(t_en + ts < t_rdy, f"ready rose {(t_rdy - t_en) * 1e9:.1f} ns after EN, "
                                          f"before the envelope settled ({ts * 1e9:.1f} ns)")
                held = te >= t_rdy
                worst = worst_of(np.abs(env[held] / final - 1), "the envelope after ready") \
                    if held.any() else math.inf
                expect(worst <= envelope.BAND, f"after ready the envelope is "
                                               f"{worst * 100:.1f}% off its final value")
            # frequency from zero crossings once settled, inside code 5's range of this run
            zc = envelope.crossings(t, vd, 0.0, True)
            zc = zc[(zc >= t_en + ts) & (zc <= twake)]
            if expect(len(zc) > MIN_PERIODS, f"{len(zc) - 1} periods after settling, "
                                             f"fewer than {MIN_PERIODS}"):
                f_ghz = (len(zc) - 1) / (zc[-1] - zc[0]) / 1e9
                out.append(("f_ghz", f_ghz))
                out.append(("periods", len(zc) - 1))
                # VTUNE's headroom within the written code: the woken frequency to the nearer
                # end of that code's range; the B checks above carry the code (review J9)
                out.append(("vtune_headroom_mhz", min(f_ghz - lo, hi - f_ghz) * 1e3))
                expect(lo <= f_ghz <= hi, f"{f_ghz:.4f} GHz is outside code {CODE}'s range "
                                          f"{lo:.4f} to {hi:.4f} GHz at {corner}")
    return out, failures, checks


if __name__ == "__main__":
    sys.exit(main())
