# ==============================================================================
# test_leeson.py             Leeson estimate on tests/cases/leeson
# ==============================================================================
# The case's figure against Leeson's formula worked from its own inputs, to 0.05 dB, and F
# term by term from its netlist (run.sp, cells.spice: a macro cut down to one bank unit, the
# core flat as extracted); the same core written as the schematic's blocks gives the same
# terms. Then the case with a value that is not finite, cut short, or a device the netlist
# does not hold, each of which must fail.
import math
import os
import shutil
import subprocess
import sys

import pytest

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


def run(folder):
    env = dict(os.environ, SIGNOFF_TEMP="27")
    r = subprocess.run([sys.executable, SCRIPT, str(folder)], capture_output=True, text=True, env=env)
    return r, dict(line.split(" = ") for line in r.stdout.strip().splitlines() if " = " in line)


def case_copy(tmp_path):
    os.makedirs(tmp_path, exist_ok=True)
    for f in os.listdir(CASE):
        shutil.copy(os.path.join(CASE, f), tmp_path)
    return tmp_path


# the case's contributions by group (noise_contrib.txt, V^2/Hz): the tank's losses are the
# coil's resistors 2 x 2.5e-18 and 1e-19, the varactor 2e-19, the bank's switch 1e-19 and its
# bias resistor 1e-20; the pair 2 x 5e-18; the tail's mirror 3e-19 and filter 1e-20; the
# others the bank's inverter 1e-21, the buffer 4e-20 and the bench's loop filter 1e-21
TANK, PAIR, TAIL, OTHERS = 5.41e-18, 1.0e-17, 3.1e-19, 4.2e-20


def test_case_figure_to_0p05_db(tmp_path):
    r, vals = run(case_copy(tmp_path))
    assert r.returncode == 0, r.stderr
    # the case's inputs: 0.5 V peak, Rp 540 ohm, Q 9, f0 2.4 GHz (leeson_in.txt)
    amp, rp, q, f0 = 0.5, 540.0, 9.0, 2.4e9
    f = (TANK + PAIR + TAIL + OTHERS) / TANK
    p_sig = amp * amp / (2 * rp)
    want = 10 * math.log10(2 * f * 1.380649e-23 * (27 + 273.15) / p_sig * (f0 / (2 * q * 1e6)) ** 2)
    assert -118 < want < -116
    assert abs(float(vals["pn_noise_factor"]) - f) < 1e-3
    assert abs(float(vals["pn_1mhz_dbc"]) - want) <= 0.05


def test_f_term_by_term(tmp_path):
    r, vals = run(case_copy(tmp_path))
    assert r.returncode == 0, r.stderr
    for key, part in (("pn_f_pair", PAIR), ("pn_f_tail", TAIL), ("pn_f_others", OTHERS)):
        assert float(vals[key]) == pytest.approx(part / TANK, rel=1e-3), key


SCHEMATIC_CORE = """* vco_core, as the schematic's blocks
.subckt vco_core TP TN VTUNE B0 IBIAS EN NBIAS VDD VSS
XPAIR TP TN TAIL VSS vco_pair
XTAIL IBIAS EN NBIAS TAIL VSS vco_tail
XVAR TP TN VTUNE vco_var
XBANK TP TN B0 VDD VSS vco_bank
.ends vco_core
.subckt vco_tail IBIAS EN NBIAS TAIL VSS
XTM TAIL NBIAS FT VSS sg13_lv_nmos w=40u l=0.2u ng=16
XTF FT EN VSS VSS sg13_lv_nmos w=80u l=0.13u ng=16
XRF IBIAS NBIAS VSS rhigh w=0.5u l=38u b=7
XCF NBIAS VSS cap_cmim w=25.8u l=25.8u
.ends vco_tail
.subckt vco_var TP TN VTUNE
XVP TP VTUNE TP TP sg13_lv_pmos w=60u l=0.5u ng=24
XVN TN VTUNE TN TN sg13_lv_pmos w=60u l=0.5u ng=24
.ends vco_var
.subckt vco_bank TP TN B0 VDD VSS
XI0N B0N B0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XI0P B0N B0 VDD VDD sg13_lv_pmos w=1u l=0.13u
XS0A TP TN B0 B0N VSS vco_bank_unit
XF01P TP VSS cap_cmim w=7.6u l=7.6u
.ends vco_bank
.subckt vco_bank_unit TP TN B BN VSS
XCP TP MP cap_cmim w=7.6u l=7.6u
XCN TN MN cap_cmim w=7.6u l=7.6u
XSW MP B MN VSS sg13_lv_nmos w=20u l=0.13u ng=4
XRP MP BN VSS rhigh w=0.5u l=68u
XRN MN BN VSS rhigh w=0.5u l=68u
.ends vco_bank_unit
"""
RENAME = {"xcore.x0.": "xcore.xpair.xm2.", "xcore.x1.": "xcore.xpair.xm1.",
          "xcore.x2.": "xcore.xvar.xvp.", "xcore.x6.": "xcore.xbank.xs0a.xsw.",
          "xcore.x7.": "xcore.xbank.xs0a.xrp.", "xcore.x11.": "xcore.xtail.xtm.",
          "xcore.x13.": "xcore.xtail.xrf.", "xcore.x9.": "xcore.xbank.xi0n."}


def test_schematic_blocks_give_the_same_terms(tmp_path):
    _, base = run(case_copy(tmp_path / "flat"))
    folder = case_copy(tmp_path / "blocks")
    cells = (folder / "cells.spice").read_text()
    start, end = cells.index("* vco_core, flat"), cells.index(".ends vco_core") + len(".ends vco_core")
    (folder / "cells.spice").write_text(cells[:start] + SCHEMATIC_CORE + cells[end:])
    text = (folder / "noise_contrib.txt").read_text()
    for old, new in RENAME.items():
        text = text.replace(old, new)
    (folder / "noise_contrib.txt").write_text(text)
    r, vals = run(folder)
    assert r.returncode == 0, r.stderr
    for key in ("pn_f_pair", "pn_f_tail", "pn_f_others", "pn_noise_factor", "pn_1mhz_dbc"):
        assert vals[key] == base[key], key


def test_a_device_not_in_the_netlist_fails(tmp_path):
    folder = case_copy(tmp_path)
    path = folder / "noise_contrib.txt"
    path.write_text(path.read_text().replace("onoise_rlf =", "onoise_rlf2 ="))
    r, vals = run(folder)
    assert failed(r, vals), r.stdout
    assert "rlf2" in r.stderr


def test_a_missing_netlist_fails(tmp_path):
    folder = case_copy(tmp_path)
    os.remove(folder / "cells.spice")
    r, vals = run(folder)
    assert failed(r, vals), r.stdout
    assert "cells.spice" in r.stderr


@pytest.mark.parametrize("key, db", [("amp_v", 6.0206), ("q_tank", 6.0206), ("f0_hz", -6.0206),
                                     ("rp_ohm", -3.0103)])
def test_half_an_input_moves_the_figure(tmp_path, key, db):
    # half the amplitude or Q is +6 dB, half Rp -3 dB: far outside the case's 0.05 dB
    _, base = run(case_copy(tmp_path))
    path = tmp_path / "leeson_in.txt"
    lines = path.read_text().splitlines()
    path.write_text("".join(f"{k} {float(v) / 2!r}\n" if k == key else f"{k} {v}\n"
                            for k, v in (l.split() for l in lines)))
    r, vals = run(tmp_path)
    assert r.returncode == 0, r.stderr
    assert abs(float(vals["pn_1mhz_dbc"]) - float(base["pn_1mhz_dbc"]) - db) <= 0.02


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


# ------------------------------------------------------------------- bad data
def failed(r, vals):
    return r.returncode != 0 and "pn_1mhz_dbc" not in vals and "pn_noise_factor" not in vals


@pytest.mark.parametrize("key", ["amp_v", "q_tank", "rp_ohm", "f0_hz"])
def test_nan_input_fails(tmp_path, key):
    path = case_copy(tmp_path) / "leeson_in.txt"
    path.write_text("".join(f"{l.split()[0]} nan\n" if l.split()[0] == key else l
                            for l in path.read_text().splitlines(True)))
    r, vals = run(tmp_path)
    assert failed(r, vals), r.stdout
    assert "not finite" in r.stderr


@pytest.mark.parametrize("name", ["onoise_r.xdut.xcoil.r1", "onoise_spectrum",
                                  "onoise_r.xdut.xcoil.r1_thermal"])
def test_nan_contribution_fails(tmp_path, name):
    path = case_copy(tmp_path) / "noise_contrib.txt"
    path.write_text("".join(f"{name} = nan\n" if l.split(" = ")[0] == name else l
                            for l in path.read_text().splitlines(True)))
    r, vals = run(tmp_path)
    assert failed(r, vals), r.stdout
    assert "not finite" in r.stderr


def test_inputs_cut_short_fail(tmp_path):
    path = case_copy(tmp_path) / "leeson_in.txt"
    text = path.read_text()
    path.write_text(text[:text.index("q_tank") + 4])
    r, vals = run(tmp_path)
    assert failed(r, vals), r.stdout
    assert "cut short" in r.stderr or "unparsed" in r.stderr


def test_contributions_cut_mid_line_fail(tmp_path):
    path = case_copy(tmp_path) / "noise_contrib.txt"
    text = path.read_text()
    path.write_text(text[:-4])                    # onoise_spectrum = 1.501e- ...
    r, vals = run(tmp_path)
    assert failed(r, vals), r.stdout
    assert "cut short" in r.stderr


@pytest.mark.parametrize("device", ["onoise_r.xdut.xcoil.r1", "onoise_n.xdut.xcore.x1."])
def test_contributions_short_of_a_device_fail(tmp_path, device):
    # whole lines lost: a device and its terms; the rest no longer add up to the spectrum
    path = case_copy(tmp_path) / "noise_contrib.txt"
    path.write_text("".join(l for l in path.read_text().splitlines(True) if not l.startswith(device)))
    r, vals = run(tmp_path)
    assert failed(r, vals), r.stdout
    assert "missing" in r.stderr
