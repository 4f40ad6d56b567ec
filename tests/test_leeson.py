# ==============================================================================
# test_leeson.py             Leeson estimate on tests/cases/leeson
# ==============================================================================
import math
import os
import shutil
import subprocess
import sys

HERE = os.path.dirname(__file__)
ROOT = os.path.dirname(HERE)
SCRIPT = os.path.join(ROOT, "benches", "measure", "leeson.py")
CASE = os.path.join(HERE, "cases", "leeson")

sys.path.insert(0, os.path.dirname(SCRIPT))
import leeson  # noqa: E402


def test_formula_by_hand():
    # 0.5 V peak across 540 ohm: P = 0.231 mW; F = 3; Q = 9; 1 MHz from 2.4 GHz at 27 C
    p = 0.5 ** 2 / (2 * 540)
    by_hand = 10 * math.log10(2 * 3 * 1.380649e-23 * 300.15 / p * (2.4e9 / (2 * 9 * 1e6)) ** 2)
    assert abs(leeson.leeson(0.5, 540, 9, 2.4e9, 3, 27) - by_hand) < 1e-9
    assert -118 < by_hand < -116


def test_case_noise_factor_counts_resistors_only(tmp_path):
    for f in os.listdir(CASE):
        shutil.copy(os.path.join(CASE, f), tmp_path)
    r = subprocess.run([sys.executable, SCRIPT, str(tmp_path)], capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    vals = dict(line.split(" = ") for line in r.stdout.strip().splitlines())
    # passive part: the coil's resistor (5e-18) and the poly resistor (1e-20), not the sub-terms
    assert abs(float(vals["pn_noise_factor"]) - 1.501e-17 / 5.01e-18) < 1e-3
    assert float(vals["pn_1mhz_dbc"]) < -100


def test_missing_input_fails(tmp_path):
    shutil.copy(os.path.join(CASE, "leeson_in.txt"), tmp_path)
    r = subprocess.run([sys.executable, SCRIPT, str(tmp_path)], capture_output=True, text=True)
    assert r.returncode == 1
    assert "noise_contrib.txt" in r.stderr


def test_unparsed_line_fails(tmp_path):
    shutil.copy(os.path.join(CASE, "noise_contrib.txt"), tmp_path)
    with open(tmp_path / "leeson_in.txt", "w") as f:
        f.write("amp_v 0.5\nf0_hz two\n")
    r = subprocess.run([sys.executable, SCRIPT, str(tmp_path)], capture_output=True, text=True)
    assert r.returncode == 1
    assert "unparsed" in r.stderr
