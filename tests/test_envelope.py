# ==============================================================================
# test_envelope.py           envelope.py on known waveforms
# ==============================================================================
# 2.4 GHz carrier, uneven 10 ps +-40% grid, settling in closed form:
#   rising:         Af (1 - exp(-(t - t0) / tau))      t0 + tau ln 10
#   falling:        Af (1 + 0.3 exp(-(t - tb) / tau))  tb + tau ln 3
#   never settling: Af (1 + 0.2 sin(2 pi t / 50 ns))
#   no start:       1 mV exp(-t / 1.2 ns)
# Each through the functions and main(), in wrdata format, TP and TN both ways; then the
# same files with a value that is not finite, cut short, or with a final value that drifts.
import importlib.util
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "benches", "measure", "envelope.py")
_spec = importlib.util.spec_from_file_location("envelope", SCRIPT)
envelope = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(envelope)

F = 2.4e9
AF = 0.5  # final differential peak, V
TAU = 4e-9
VDD = 1.2


def grid(t_end, seed=1):
    """An uneven time grid: 10 ps steps +-40%, fixed seed."""
    rng = np.random.default_rng(seed)
    n = int(t_end / 10e-12) + 10
    steps = 10e-12 * (1 + 0.4 * rng.uniform(-1, 1, n))
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return t[t <= t_end]


def rising(t, t0=20e-9):
    a = AF * (1 - np.exp(-np.clip(t - t0, 0, None) / TAU))
    return np.maximum(a, 1e-4)


def falling(t, tb=70e-9):
    # up to 1.3 Af by tb (boosted), then down to Af
    up = 1.3 * AF * (1 - np.exp(-np.clip(t - 10e-9, 0, None) / TAU))
    down = AF * (1 + 0.3 * np.exp(-np.clip(t - tb, 0, None) / TAU))
    return np.maximum(np.where(t < tb, up, down), 1e-4)


def squegging(t):
    return AF * (1 + 0.2 * np.sin(2 * np.pi * t / 50e-9))


def decaying(t):
    return 1e-3 * np.exp(-t / 1.2e-9) + 1e-6


def carrier(t, amp, phase=0.3, df=0.0, t_df=0.0):
    # df: a frequency step at t_df, phase continuous
    return amp * np.sin(2 * np.pi * (F * t + df * np.clip(t - t_df, 0, None)) + phase)


def t_settle_of(t, vd, final=AF, t0=0.0, t1=None):
    te, env = envelope.envelope(t, vd)
    return envelope.settle(te, env, final, t0, t[-1] if t1 is None else t1)


def test_envelope_follows_a_known_amplitude():
    t = grid(100e-9)
    te, env = envelope.envelope(t, carrier(t, rising(t)))
    ref = rising(te)
    late = te > 40e-9
    assert np.max(np.abs(env[late] / ref[late] - 1)) < 2e-3


def test_rising_from_below():
    t = grid(200e-9)
    ts, why = t_settle_of(t, carrier(t, rising(t)))
    assert why is None
    assert ts == pytest.approx(20e-9 + TAU * np.log(10), abs=0.3e-9)


def test_falling_from_above():
    t = grid(200e-9)
    ts, why = t_settle_of(t, carrier(t, falling(t)))
    assert why is None
    assert ts == pytest.approx(70e-9 + TAU * np.log(3), abs=0.3e-9)


@pytest.mark.parametrize("amp", [rising, falling])
def test_tp_tn_swapped(amp):
    t = grid(200e-9)
    vd = carrier(t, amp(t))
    a, _ = t_settle_of(t, vd)
    b, _ = t_settle_of(t, -vd)
    assert a == pytest.approx(b, abs=0.05e-9)


def test_differential_offset_does_not_ripple_the_envelope():
    t = grid(100e-9)
    te, env = envelope.envelope(t, carrier(t, rising(t)) + 5e-3)
    late = te > 60e-9
    assert np.max(np.abs(env[late] / rising(te[late]) - 1)) < 2e-3


def test_never_settles_is_not_a_number():
    t = grid(300e-9)
    ts, why = t_settle_of(t, carrier(t, squegging(t)))
    assert ts is None
    assert why.startswith("not settled")


def test_no_start_is_not_a_number():
    t = grid(100e-9)
    ts, why = t_settle_of(t, carrier(t, decaying(t)))
    assert ts is None
    assert why.startswith("no start") or why.startswith("no oscillation")


def test_band_entered_too_late_to_show_it_stays():
    t = grid(60e-9)
    ts, why = t_settle_of(t, carrier(t, rising(t, t0=20e-9)), t1=t[-1])
    # settles at 29.2 ns, 31 ns before the end: just shown; 10 ns later it would not be
    assert why is None
    t = grid(50e-9)
    ts, why = t_settle_of(t, carrier(t, rising(t, t0=20e-9)))
    assert ts is None and why.startswith("not settled")


# --- main(): the files in the deck's format -------------------------------------------------

def write_run(folder, code, amp_startup, amp_final, swap=False, t_end=300e-9, df=0.0):
    t = grid(t_end, seed=code + 1)
    vd = carrier(t, amp_startup(t), df=df, t_df=70e-9)
    if swap:
        vd = -vd
    en = np.clip(t / 100e-12, 0, 1) * VDD
    boost = np.where((t > 0.2e-9) & (t < 70e-9), VDD, 0.0)
    nbias = 0.5 * (1 - np.exp(-t / 10e-9))
    cols = {"time": t, "tp": VDD + vd / 2, "tn": VDD - vd / 2, "en": en, "boost": boost,
            "nbias": nbias, "vtune": np.full_like(t, 1.08 if code == 0 else 0.0),
            "tail": np.full_like(t, 0.7), "il": np.full_like(t, 3e-6)}
    save(os.path.join(folder, f"startup_code{code}.txt"), cols)
    tf = grid(100e-9, seed=code + 11)
    vf = carrier(tf, amp_final(tf))
    save(os.path.join(folder, f"final_code{code}.txt"),
         {"time": tf, "tp": VDD + vf / 2, "tn": VDD - vf / 2, "nbias": np.full_like(tf, 0.5),
          "ibias": np.full_like(tf, 0.4999)})


def save(path, cols):
    # as the decks write them: wrdata, then '# end' and the run's stop time
    names = list(cols)
    np.savetxt(path, np.column_stack([cols[n] for n in names]), fmt="%.8e",
               header=" ".join(names), comments=" ")
    with open(path, "a") as f:
        f.write(f"# end {cols['time'][-1]:.8e}\n")


def settled_final(t):
    return np.full_like(t, AF)


def figures(capsys):
    out = capsys.readouterr().out
    fig = {}
    for line in out.splitlines():
        if " = " in line:
            k, v = line.split(" = ")
            fig[k] = float(v)
    return fig, out


def test_main_both_orders(tmp_path, capsys):
    write_run(tmp_path, 0, rising, settled_final)
    write_run(tmp_path, 7, falling, settled_final, swap=True)
    assert envelope.main([str(tmp_path)]) == 0
    fig, _ = figures(capsys)
    assert fig["t_settle_c0_e1_ns"] == pytest.approx(20 + 4 * np.log(10), abs=0.3)
    assert fig["t_settle_c7_e1_ns"] == pytest.approx(70 + 4 * np.log(3), abs=0.3)
    assert fig["t_settle_ns"] == pytest.approx(fig["t_settle_c7_e1_ns"])
    assert fig["t_boost_fall_c0_e1_ns"] == pytest.approx(70, abs=0.1)
    assert fig["final_c0_mv"] == pytest.approx(500, rel=2e-3)
    assert abs(fig["final_drift_c0_pct"]) < 0.1
    assert fig["final_nbias_offset_c0_mv"] == pytest.approx(0.1, abs=1e-6)
    assert fig["overshoot_c7_e1_pct"] == pytest.approx(30, abs=0.5)
    assert fig["coil_en50_c0_e1_ua"] == pytest.approx(3, abs=1e-6)
    # the step across BOOST's fall at 70 ns: 10 ns before against 10 to 20 ns after
    after = 1 + 0.3 * (np.exp(-10 / 4) - np.exp(-20 / 4)) * 4 / 10
    assert fig["amp_step_boost_c7_e1_pct"] == pytest.approx((after / 1.3 - 1) * 100, abs=0.3)
    assert fig["freq_step_boost_c7_e1_mhz"] == pytest.approx(0, abs=0.05)
    # NBIAS's error: its mean over BOOST's fall +5 to +15 ns against the held 0.5 V (J7)
    err = -0.5 * (np.exp(-75 / 10) - np.exp(-85 / 10))
    assert fig["nbias_err_boost_c0_e1_mv"] == pytest.approx(err * 1e3, abs=1e-3)
    # drift: the last 20 ns against BOOST's fall +10 to +20 ns (J10), no 100 ns reference
    ref = 1 + 0.3 * 4 / 10 * (np.exp(-10 / 4) - np.exp(-20 / 4))
    assert fig["drift_after_boost_c7_e1_pct"] == pytest.approx((1 / ref - 1) * 100, abs=0.05)
    assert fig["drift_after_boost_c0_e1_pct"] == pytest.approx(0, abs=0.05)
    assert not any(k.startswith("drift_100ns") for k in fig)


def test_main_late_boost_fall_prints_no_bias_error_or_drift(tmp_path, capsys):
    # a window that ends 12 ns after BOOST's fall holds neither the +5 to +15 ns mean nor a
    # drift reference clear of the last 20 ns
    write_run(tmp_path, 0, rising, settled_final, t_end=82e-9)
    write_run(tmp_path, 7, rising, settled_final, t_end=82e-9)
    envelope.main([str(tmp_path)])
    fig, _ = figures(capsys)
    assert "t_boost_fall_c0_e1_ns" in fig
    assert "nbias_err_boost_c0_e1_mv" not in fig
    assert "drift_after_boost_c0_e1_pct" not in fig


def test_peaks_count_from_en_rise_not_the_settled_start(tmp_path, capsys):
    # re-enable's form: EN high from the start (a settled start with a kick), low 30 to 92.5 ns,
    # then high; a 0.3 V spike on TP at 5 ns is the kick, not an edge
    for code in (0, 7):
        t = grid(300e-9, seed=code + 1)
        env = np.where(t < 30e-9, AF, rising(t, t0=92.5e-9))
        vd = carrier(t, env)
        en = np.where((t > 30e-9) & (t < 92.5e-9), 0.0, VDD)
        tp = VDD + vd / 2 + np.where(np.abs(t - 5e-9) < 20e-12, 0.3, 0.0)
        boost = np.where((t > 92.6e-9) & (t < 160e-9), VDD, 0.0)
        save(os.path.join(tmp_path, f"startup_code{code}.txt"),
             {"time": t, "tp": tp, "tn": VDD - vd / 2, "en": en, "boost": boost,
              "nbias": np.full_like(t, 0.5), "vtune": np.zeros_like(t),
              "tail": np.full_like(t, 0.7), "il": np.zeros_like(t)})
        tf = grid(100e-9, seed=code + 11)
        vf = carrier(tf, settled_final(tf))
        save(os.path.join(tmp_path, f"final_code{code}.txt"),
             {"time": tf, "tp": VDD + vf / 2, "tn": VDD - vf / 2,
              "nbias": np.full_like(tf, 0.5), "ibias": np.full_like(tf, 0.5)})
    envelope.main([str(tmp_path)])
    fig, _ = figures(capsys)
    assert fig["t_edge_c0_e1_ns"] == pytest.approx(92.5, abs=0.1)
    assert fig["peak_vtp_vtune_v"] == pytest.approx(VDD + AF / 2, abs=0.01)
    assert fig["peak_pair_vgd_v"] == pytest.approx(AF, abs=0.01)


def test_main_never_settles_prints_no_figure(tmp_path, capsys):
    write_run(tmp_path, 0, rising, settled_final)
    write_run(tmp_path, 7, squegging, settled_final)
    assert envelope.main([str(tmp_path)]) == 1
    fig, out = figures(capsys)
    assert "t_settle_ns" not in fig
    assert "t_settle_c0_e1_ns" in fig
    assert "code 7 edge 1" in out and "not settled" in out


def test_main_no_start_prints_no_figure(tmp_path, capsys):
    write_run(tmp_path, 0, rising, settled_final)
    write_run(tmp_path, 7, decaying, decaying)
    assert envelope.main([str(tmp_path)]) == 1
    fig, out = figures(capsys)
    assert "t_settle_ns" not in fig
    assert "no start" in out


def test_main_missing_file_fails(tmp_path, capsys):
    write_run(tmp_path, 0, rising, settled_final)
    assert envelope.main([str(tmp_path)]) == 1
    fig, out = figures(capsys)
    assert "t_settle_ns" not in fig
    assert "missing waveform file" in out


def test_main_prints_the_seed_at_en_50(tmp_path, capsys):
    write_run(tmp_path, 0, rising, settled_final)
    write_run(tmp_path, 7, rising, settled_final)
    assert envelope.main([str(tmp_path)]) == 0
    fig, _ = figures(capsys)
    su = envelope.read_wrdata(os.path.join(tmp_path, "startup_code0.txt"), need_end=True)
    t0 = fig["t_edge_c0_e1_ns"] * 1e-9
    assert t0 == pytest.approx(50e-12, abs=1e-12)
    vd = np.interp(t0, su["time"], su["tp"] - su["tn"])
    assert fig["seed_en50_c0_e1_mv"] == pytest.approx(vd * 1e3, rel=1e-4)


def test_main_frequency_step_at_boost_fall(tmp_path, capsys):
    write_run(tmp_path, 0, falling, settled_final, df=5e6)
    write_run(tmp_path, 7, falling, settled_final)
    assert envelope.main([str(tmp_path)]) == 0
    fig, _ = figures(capsys)
    assert fig["freq_step_boost_c0_e1_mhz"] == pytest.approx(5, abs=0.05)


def test_main_final_that_drifts_fails(tmp_path, capsys):
    # 2% of Af in 20 ns: the halves of the last 40 ns, centred at 70 and 90 ns, differ by
    # 1.09 / 1.07 - 1 = 1.87%
    write_run(tmp_path, 0, rising, lambda t: AF * (1 + 0.02 * t / 20e-9))
    write_run(tmp_path, 7, rising, settled_final)
    assert envelope.main([str(tmp_path)]) == 1
    fig, out = figures(capsys)
    assert "t_settle_ns" not in fig
    assert "t_settle_e1_ns" not in fig and "t_settle_c0_e1_ns" not in fig
    assert fig["final_drift_c0_pct"] == pytest.approx((1.09 / 1.07 - 1) * 100, abs=0.02)
    assert "not final" in out


# --- bad data: each must fail, with no t_settle_ns, as main() and as the post script ------

def run_script(folder):
    r = subprocess.run([sys.executable, SCRIPT, str(folder)], capture_output=True, text=True)
    return r.returncode, r.stdout


def test_worst_refuses_a_nan_that_is_not_first():
    # Python's max([29.16, nan]) is 29.16: the worst must not come from one code alone
    failures = []
    assert max([29.16, float("nan")]) == 29.16
    assert envelope.worst("t_settle_ns", [29.16, float("nan")], 2, failures) is None
    assert envelope.worst("t_settle_ns", [29.16], 2, failures) is None
    assert len(failures) == 2
    assert envelope.worst("t_settle_ns", [29.16, 31.0], 2, []) == 31.0


@pytest.mark.parametrize("value", ["nan", "inf", "-nan"])
def test_value_not_finite_fails(tmp_path, capsys, value):
    write_run(tmp_path, 0, rising, settled_final)
    write_run(tmp_path, 7, falling, settled_final, swap=True)
    path = os.path.join(tmp_path, "startup_code7.txt")
    lines = open(path).read().splitlines(keepends=True)
    k = len(lines) // 2
    cols = lines[k].split()
    cols[1] = value  # code 7's tp, mid-run
    lines[k] = " ".join(cols) + "\n"
    open(path, "w").write("".join(lines))
    assert envelope.main([str(tmp_path)]) == 1
    fig, out = figures(capsys)
    assert "t_settle_ns" not in fig and "t_settle_e1_ns" not in fig
    assert "t_settle_c0_e1_ns" in fig  # code 0 is still shown, but gives no worst alone
    assert "not finite" in out and "column tp" in out
    rc, text = run_script(tmp_path)
    assert rc != 0 and "t_settle_ns =" not in text


@pytest.mark.parametrize("cut", ["mid_line", "line_end", "rows_lost"])
def test_truncated_file_fails(tmp_path, capsys, cut):
    write_run(tmp_path, 0, rising, settled_final)
    write_run(tmp_path, 7, falling, settled_final, swap=True)
    path = os.path.join(tmp_path, "startup_code7.txt")
    text = open(path).read()
    lines = text.splitlines(keepends=True)
    if cut == "mid_line":  # in the middle of a number, 80% through
        text = text[:int(len(text) * 0.8)]
        text = text[:text.rindex(" ") + 6]
    elif cut == "line_end":  # at a line's end, after the band is shown: no '# end' line
        text = "".join(lines[:int(len(lines) * 0.8)])
    else:  # rows lost before the '# end' line
        text = "".join(lines[:int(len(lines) * 0.8)] + lines[-1:])
    open(path, "w").write(text)
    assert envelope.main([str(tmp_path)]) == 1
    fig, out = figures(capsys)
    assert "t_settle_ns" not in fig and "t_settle_e1_ns" not in fig
    assert "cut short" in out or "unreadable" in out
    rc, stdout = run_script(tmp_path)
    assert rc != 0 and "t_settle_ns =" not in stdout


def test_truncated_final_file_fails(tmp_path, capsys):
    write_run(tmp_path, 0, rising, settled_final)
    write_run(tmp_path, 7, falling, settled_final, swap=True)
    path = os.path.join(tmp_path, "final_code0.txt")
    lines = open(path).read().splitlines(keepends=True)
    open(path, "w").write("".join(lines[:len(lines) // 2]))
    assert envelope.main([str(tmp_path)]) == 1
    fig, out = figures(capsys)
    assert "t_settle_ns" not in fig and "cut short" in out


def test_read_without_end_line_for_other_benches(tmp_path):
    # benches/logic/check.py reads the model's wrdata files, which carry no '# end' line
    t = grid(10e-9)
    path = os.path.join(tmp_path, "vd.txt")
    np.savetxt(path, np.column_stack([t, carrier(t, AF)]), fmt="%.8e", header="time vd",
               comments=" ")
    d = envelope.read_wrdata(path)
    assert sorted(d) == ["time", "vd"] and len(d["time"]) == len(t)
    with pytest.raises(envelope.BenchError, match="cut short"):
        envelope.read_wrdata(path, need_end=True)
