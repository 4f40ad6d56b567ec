# ==============================================================================
# test_mirror.py             The mirror check on the drawn core
# ==============================================================================
# layout/mirror.py on make layout's vco_core: clean as drawn; a shape added on one side of
# the axis is a difference.
import os
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.path.join(ROOT, "build", "layout", "vco_core.gds")
PLANT = os.path.join(ROOT, "tests", "cases", "mirror", "plant.py")
PYTHON_EXE = os.environ.get("PYTHON_EXE", "")


def mirror(path):
    return subprocess.run([PYTHON_EXE, os.path.join(ROOT, "layout", "mirror.py"), path],
                          capture_output=True, text=True)


@pytest.fixture(scope="module")
def drawn():
    assert PYTHON_EXE, "PYTHON_EXE is not set: the check needs KLayout's Python"
    assert os.path.exists(GDS), "no build/layout/vco_core.gds: run make layout"
    return GDS


def test_drawn_core_is_clean(drawn):
    r = mirror(drawn)
    assert r.returncode == 0, r.stdout + r.stderr
    assert "mirror: 0 differences" in r.stdout


@pytest.mark.parametrize("layer, box", [
    (10, (30.0, 200.0, 30.3, 201.0)),      # Metal2 beside the bank, TP's side only
    (134, (70.0, 270.0, 72.0, 272.0)),     # TopMetal2 over the bank, TN's side only
    (8, (53.0, 70.0, 53.3, 70.5)),         # Metal1 over the pair, TP's side only
])
def test_one_sided_shape_is_found(drawn, tmp_path, layer, box):
    out = tmp_path / "planted.gds"
    subprocess.run([PYTHON_EXE, PLANT, drawn, str(out), str(layer), *map(str, box)], check=True)
    r = mirror(str(out))
    assert r.returncode == 1, r.stdout
    assert "mirror: 0 differences" not in r.stdout
