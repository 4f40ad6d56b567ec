# ==============================================================================
# test_envelope.py           envelope.py on known waveforms
# ==============================================================================
# 2.4 GHz carrier, uneven 10 ps +-40% grid, settling in closed form:
#   rising:         Af (1 - exp(-(t - t0) / tau))      t0 + tau ln 10
#   falling:        Af (1 + 0.3 exp(-(t - tb) / tau))  tb + tau ln 3
#   never settling: Af (1 + 0.2 sin(2 pi t / 50 ns))
#   no start:       1 mV exp(-t / 1.2 ns)
# Each through the functions and main(), in wrdata format, TP and TN both ways.
import importlib.util
import os

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
_spec = importlib.util.spec_from_file_location(
    "envelope", os.path.join(ROOT, "benches", "measure", "envelope.py"))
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


def carrier(t, amp, phase=0.3):
    return amp * np.sin(2 * np.pi * F * t + phase)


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

def write_run(folder, code, amp_startup, amp_final, swap=False, t_end=300e-9):
    t = grid(t_end, seed=code + 1)
    vd = carrier(t, amp_startup(t))
    if swap:
        vd = -vd
    en = np.clip(t / 100e-12, 0, 1) * VDD
    boost = np.where((t > 0.2e-9) & (t < 70e-9), VDD, 0.0)
    nbias = 0.5 * (1 - np.exp(-t / 10e-9))
    cols = {"time": t, "tp": VDD + vd / 2, "tn": VDD - vd / 2, "en": en, "boost": boost,
            "nbias": nbias, "vtune": np.full_like(t, 1.08 if code == 0 else 0.0),
            "tail": np.full_like(t, 0.7)}
    save(os.path.join(folder, f"startup_code{code}.txt"), cols)
    tf = grid(100e-9, seed=code + 11)
    vf = carrier(tf, amp_final(tf))
    save(os.path.join(folder, f"final_code{code}.txt"),
         {"time": tf, "tp": VDD + vf / 2, "tn": VDD - vf / 2, "nbias": np.full_like(tf, 0.5)})


def save(path, cols):
    names = list(cols)
    np.savetxt(path, np.column_stack([cols[n] for n in names]), fmt="%.8e",
               header=" ".join(names), comments=" ")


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
    assert fig["env_peak_c7_e1_pct"] == pytest.approx(30, abs=0.5)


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
