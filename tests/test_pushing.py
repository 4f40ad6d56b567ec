# ==============================================================================
# test_pushing.py            pushing.py on tests/cases/pushing
# ==============================================================================
# Two supplies; every code +10 MHz/V at VTUNE 0, -100 MHz/V at 1.08 V.
import os
import re
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "benches", "measure", "pushing.py")
CASES = os.path.join(ROOT, "tests", "cases", "pushing")


def run(folder):
    p = subprocess.run([sys.executable, SCRIPT, folder], capture_output=True, text=True, timeout=60)
    return p.returncode, dict((k, float(v)) for k, v in re.findall(r"^(\w+) = ([-+0-9.eE]+)$", p.stdout, re.M))


def test_pushing_of_known_figures():
    rc, figs = run(CASES)
    assert rc == 0
    for code in range(8):
        assert figs[f"pushing_mhz_v_code{code}_vt0"] == pytest.approx(10, abs=0.05)
        assert figs[f"pushing_mhz_v_code{code}_vt1p08"] == pytest.approx(-100, abs=0.05)
    assert figs["pushing_max_mhz_v"] == pytest.approx(100, abs=0.05)


def test_one_supply_is_refused(tmp_path):
    shutil.copytree(os.path.join(CASES, "tt_vdd_1.08"), tmp_path / "tt_vdd_1.08")
    rc, figs = run(str(tmp_path))
    assert rc == 1 and "pushing_max_mhz_v" not in figs


def test_a_missing_figure_is_refused(tmp_path):
    shutil.copytree(CASES, tmp_path / "c")
    log = tmp_path / "c" / "tt_vdd_1.32" / "run.log"
    log.write_text("".join(l for l in log.read_text().splitlines(True) if "code5" not in l))
    rc, figs = run(str(tmp_path / "c"))
    assert rc == 1 and "pushing_max_mhz_v" not in figs
