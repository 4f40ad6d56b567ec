# ==============================================================================
# test_powerdown.py          powerdown.py on tests/cases/powerdown
# ==============================================================================
# Case 2's node voltages written for the test at fast (1.32 V): a node inside the macro,
# xdut.xcore.tail, reaches 1.40 V at 12 us; the bench's copy of the blocks (ibiasc, 1.9 V) and
# a device's model-internal node (1.8 V) are not the macro's and stay out. Then the same files
# with the IBIAS pin high, a value that is not finite, or cut short, and a run.sp without
# one macro: each of which must fail with no figure, but the pin, which is the macro's.
import os
import re
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "benches", "measure", "powerdown.py")
CASE = os.path.join(ROOT, "tests", "cases", "powerdown")


def run(folder):
    r = subprocess.run([sys.executable, SCRIPT, str(folder)], capture_output=True, text=True, timeout=60)
    return r, {k: float(v) for k, v in re.findall(r"^(\w+) = (\S+)$", r.stdout, re.M)}


def case(tmp_path):
    shutil.copytree(CASE, tmp_path / "c")
    return tmp_path / "c"


def edit(folder, name, old, new, count=1):
    path = folder / name
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, count))


def refused(r, figs):
    return r.returncode == 1 and "pd_ibias_on_vmax_v" not in figs and "powerdown:" in r.stderr


def test_highest_node_of_the_macro():
    r, figs = run(CASE)
    assert r.returncode == 0, r.stderr
    assert figs["pd_ibias_on_vmax_v"] == pytest.approx(1.40)
    assert "xdut.xcore.tail" in r.stdout


def test_a_pin_counts(tmp_path):
    folder = case(tmp_path)
    edit(folder, "pd_ibias_on.txt", "1.67000000e-02", "1.70000000e+00")    # IBIAS charged
    r, figs = run(folder)
    assert r.returncode == 0, r.stderr
    assert figs["pd_ibias_on_vmax_v"] == pytest.approx(1.70)
    assert "ibias of" in r.stdout


@pytest.mark.parametrize("bad", ["nan", "inf"])
def test_a_value_not_finite_fails(tmp_path, bad):
    folder = case(tmp_path)
    edit(folder, "pd_ibias_on.txt", "1.40000000e+00", bad)
    r, figs = run(folder)
    assert refused(r, figs), r.stdout
    assert "not finite" in r.stderr


def test_cut_mid_line_fails(tmp_path):
    folder = case(tmp_path)
    path = folder / "pd_ibias_on.txt"
    text = path.read_text()
    path.write_text(text[:text.index("1.40000000e+00") + 14] + "\n# end 20u\n")
    r, figs = run(folder)
    assert refused(r, figs), r.stdout
    assert "cut short" in r.stderr


@pytest.mark.parametrize("old, new", [("# end 20u\n", ""),          # without its end line
                                      ("# end 20u", "# end 30u")])  # ending before the stop
def test_short_file_fails(tmp_path, old, new):
    folder = case(tmp_path)
    edit(folder, "pd_ibias_on.txt", old, new)
    r, figs = run(folder)
    assert refused(r, figs), r.stdout
    assert "cut short" in r.stderr


@pytest.mark.parametrize("line", ["", "XDUT2  vddm  0     en    b2    b1    b0    vtune ibias outp  outn  rufwakevco\n"])
def test_not_one_macro_fails(tmp_path, line):
    folder = case(tmp_path)
    edit(folder, "run.sp", "XDUT   vddm  0     en    b2    b1    b0    vtune ibias outp  outn  rufwakevco\n",
         "XDUT   vddm  0     en    b2    b1    b0    vtune ibias outp  outn  rufwakevco\n" + line
         if line else "")
    r, figs = run(folder)
    assert refused(r, figs), r.stdout
    assert "instances of rufwakevco" in r.stderr


def test_a_missing_file_fails(tmp_path):
    folder = case(tmp_path)
    os.remove(folder / "pd_ibias_on.txt")
    r, figs = run(folder)
    assert refused(r, figs), r.stdout
