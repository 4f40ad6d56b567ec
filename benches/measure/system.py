#!/usr/bin/env python3
# ==============================================================================
# system.py                  Wake-up figures of system.sp
# ==============================================================================
# Run as the post script of system.sp: system.py [DIR] (DIR: $SIGNOFF_DIR). Prints failures
# and the wake-up's figures; exits 1, printing no failures figure, when its waveform file or
# corner is missing.
import os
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

# Code 5's range at VTUNE 0 and 1.08 V, GHz: run B's tune bench, extracted core (README,
# Results). At 0.81 V the tank must oscillate inside it (at 0.54 V, run C's fast_cmax came
# within 1 MHz of the low end).
RANGE_GHZ = {
    "tt": (2.28950, 2.39706),
    "slow": (2.24130, 2.35327),
    "fast": (2.33227, 2.40938),
    "slow_cmin": (2.36179, 2.49029),
    "fast_cmax": (2.22105, 2.29029),
}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR", ".")
    corner = os.environ.get("SIGNOFF_CORNER", "")
    if corner not in RANGE_GHZ:
        print(f"system FAILED: no frequency range for corner {corner!r}")
        return 1
    try:
        d = envelope.read_wrdata(os.path.join(folder, "system.txt"))
        missing = [n for n in ("time", "tp", "tn", "en", "b2", "b1", "b0", "ready", "clk", "rst")
                   if n not in d]
        if missing:
            raise envelope.BenchError(f"system.txt lacks columns {missing}")
    except envelope.BenchError as e:
        print(f"system FAILED: {e}")
        return 1
    t = d["time"]
    vdd = float(np.max(d["clk"]))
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
        for f in failures:
            print(f"system FAILED: {f}")
        print(f"checks = {checks}")
        print(f"failures = {len(failures)}")
        return 0
    t_en = float(en_up[0])
    if len(released) == 1:
        out.append(("t_en_after_reset_ns", (t_en - released[0]) * 1e9))
        expect(t_en - released[0] >= LOW_CYCLES * T, "EN rose less than two cycles after the reset")
    after = t >= t_en - 1e-9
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

    # envelope: settled before ready, and held after it
    vd = d["tp"] - d["tn"]
    m = t >= t_en
    te, env = envelope.envelope(t[m], vd[m])
    t_end = float(t[-1])
    last = te >= t_end - FINAL_NS * 1e-9
    final = float(env[last].mean()) if last.any() else 0.0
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
                worst = float(np.max(np.abs(env[held] / final - 1))) if held.any() else np.inf
                expect(worst <= envelope.BAND, f"after ready the envelope is "
                                               f"{worst * 100:.1f}% off its final value")
            # frequency from zero crossings once settled
            zc = envelope.crossings(t, vd, 0.0, True)
            zc = zc[zc >= t_en + ts]
            if expect(len(zc) > MIN_PERIODS, f"{len(zc) - 1} periods after settling, "
                                             f"fewer than {MIN_PERIODS}"):
                f_ghz = (len(zc) - 1) / (zc[-1] - zc[0]) / 1e9
                out.append(("f_ghz", f_ghz))
                out.append(("periods", len(zc) - 1))
                lo, hi = RANGE_GHZ[corner]
                expect(lo <= f_ghz <= hi, f"{f_ghz:.4f} GHz is outside code {CODE}'s range "
                                          f"{lo:.4f} to {hi:.4f} GHz at {corner}")

    for name, value in out:
        print(f"{name} = {value:.6g}")
    for f in failures:
        print(f"system FAILED: {f}")
    print(f"checks = {checks}")
    print(f"failures = {len(failures)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
