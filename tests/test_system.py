# ==============================================================================
# test_system.py             system.py on a written wake-up
# ==============================================================================
# A wake-up in wrdata format: reset at 1 ns, band 5, EN at 66.5 ns, ready ten 32 MHz cycles
# later, a 2.35 GHz tank settling as Af (1 - exp(-t / 5 ns)); run.sp and run.log as
# system.sp writes them. Then the same files with a value that is not finite, cut short, or
# without code 5's range, each of which must fail with no failures figure.
import importlib.util
import math
import os
import re
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "benches", "measure", "system.py")
_spec = importlib.util.spec_from_file_location("system_post", SCRIPT)
system = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(system)

VDD = 1.2
T_EN = 66.5e-9
T_READY = T_EN + 10 * 31.25e-9
F = 2.35e9
AF = 0.58
TAU = 5e-9
TWAKE, STOP = 405e-9, 476e-9
DECK = ".param twake=405n\n.control\ntran 10p 476n 0 10p\n.endc\n.end\n"
RANGE = "lo_ghz_code5 = 2.28904\nhi_ghz_code5 = 2.39874\n"


def step(t, at, rise=100e-12):
    return VDD * np.clip((t - at) / rise, 0, 1)


def wakeup(stop=STOP):
    t = np.arange(0, stop + 1e-15, 20e-12)
    a = AF * (1 - np.exp(-np.clip(t - T_EN, 0, None) / TAU))
    vd = np.maximum(a, 1e-6) * np.sin(2 * np.pi * F * t)
    clk = np.where((t >= 2e-9) & (((t - 2e-9) % 31.25e-9) < 15.625e-9), VDD, 0.0)
    return {"time": t, "tp": VDD + vd / 2, "tn": VDD - vd / 2, "en": step(t, T_EN),
            "b2": step(t, 35e-9), "b1": np.zeros_like(t), "b0": step(t, 35e-9),
            "ready": step(t, T_READY), "clk": clk, "rst": step(t, 1e-9)}


def write(folder, d=None, deck=DECK, log=RANGE):
    d = wakeup() if d is None else d
    names = list(d)
    np.savetxt(folder / "system.txt", np.column_stack([d[n] for n in names]), fmt="%.10e",
               header=" ".join(names), comments=" ")
    if deck is not None:
        (folder / "run.sp").write_text(deck)
    if log is not None:
        (folder / "run.log").write_text("No. of Data Rows : 23301\n" + log
                                        + "Note: Simulation executed from .control section\n")
    return folder


def run(folder):
    env = dict(os.environ, SIGNOFF_CORNER="tt")
    r = subprocess.run([sys.executable, SCRIPT, str(folder)], capture_output=True, text=True,
                       env=env, timeout=120)
    figs = {k: float(v) for k, v in re.findall(r"^(\w+) = (\S+)$", r.stdout, re.M)}
    return r, figs


def refused(r, figs):
    return r.returncode != 0 and "failures" not in figs and "system FAILED" in r.stdout


# ------------------------------------------------------------------- the written wake-up
def test_wakeup_passes(tmp_path):
    r, figs = run(write(tmp_path))
    assert r.returncode == 0, r.stdout
    assert figs["failures"] == 0, r.stdout
    assert figs["t_ready_ns"] == pytest.approx(312.5, abs=0.1)
    assert figs["final_mv"] == pytest.approx(AF * 1e3, rel=0.01)
    assert figs["t_settle_ns"] == pytest.approx(TAU * math.log(10) * 1e9, abs=1.0)
    assert figs["f_ghz"] == pytest.approx(F / 1e9, rel=1e-5)
    assert figs["vtune_headroom_mhz"] == pytest.approx(min(2350 - 2289.04, 2398.74 - 2350), abs=0.1)


def test_tank_outside_its_range_is_a_failure(tmp_path):
    r, figs = run(write(tmp_path, log="lo_ghz_code5 = 2.36\nhi_ghz_code5 = 2.45\n"))
    assert r.returncode == 0
    assert figs["failures"] == 1
    assert "outside code 5's range 2.3600 to 2.4500 GHz" in r.stdout


def test_worst_of_refuses_a_later_nan():
    assert max([1.0, math.nan, 3.0]) == 3.0         # why: max() skips a NaN that is not first
    with pytest.raises(system.DataError):
        system.worst_of([1.0, math.nan, 3.0], "x")
    with pytest.raises(system.DataError):
        system.worst_of([], "x")
    assert system.worst_of([1.0, 3.0, 2.0], "x") == 3.0


# ------------------------------------------------------------------- bad data
@pytest.mark.parametrize("column, row", [("tp", 15000), ("tn", 20000), ("ready", 5000),
                                         ("time", 22000), ("en", 100)])
def test_nan_in_the_waveform_fails(tmp_path, column, row):
    d = wakeup()
    d[column] = d[column].copy()
    d[column][row] = np.nan
    r, figs = run(write(tmp_path, d))
    assert refused(r, figs), r.stdout
    assert "not finite" in r.stdout


def test_inf_in_the_waveform_fails(tmp_path):
    d = wakeup()
    d["tp"][18000] = np.inf
    r, figs = run(write(tmp_path, d))
    assert refused(r, figs), r.stdout


def test_waveform_cut_at_a_line_fails(tmp_path):
    d = {k: v[:19000] for k, v in wakeup().items()}  # ends at 380 ns
    r, figs = run(write(tmp_path, d))
    assert refused(r, figs), r.stdout
    assert "cut short" in r.stdout


def test_waveform_cut_mid_line_fails(tmp_path):
    write(tmp_path)
    path = tmp_path / "system.txt"
    text = path.read_text()
    path.write_text(text[:len(text) // 2 + 37])
    r, figs = run(tmp_path)
    assert refused(r, figs), r.stdout


@pytest.mark.parametrize("log", ["lo_ghz_code5 = 2.28904\n", "hi_ghz_code5 = 2.39874\n", "",
                                 "lo_ghz_code5 = nan\nhi_ghz_code5 = 2.39874\n",
                                 "lo_ghz_code5 = 2.28904\nhi_ghz_code5 = inf\n",
                                 "lo_ghz_code5 = 2.28904\nhi_ghz_code5 = 2.39874e\n",
                                 RANGE + "lo_ghz_code5 = 2.3\n",
                                 "lo_ghz_code5 = 2.39874\nhi_ghz_code5 = 2.28904\n"])
def test_range_missing_or_bad_fails(tmp_path, log):
    r, figs = run(write(tmp_path, log=log))
    assert refused(r, figs), r.stdout
    assert "run.log" in r.stdout


def test_no_log_fails(tmp_path):
    r, figs = run(write(tmp_path, log=None))
    assert refused(r, figs), r.stdout


@pytest.mark.parametrize("deck", [None, ".control\ntran 10p 476n 0 10p\n.endc\n",
                                  ".param twake=405n\n.end\n"])
def test_deck_without_its_times_fails(tmp_path, deck):
    r, figs = run(write(tmp_path, deck=deck))
    assert refused(r, figs), r.stdout


def test_deck_times():
    assert system.deck_times(os.path.join(ROOT, "benches", "system.sp")) == \
        pytest.approx((TWAKE, STOP))
