# ==============================================================================
# test_sizer_model.py        Sizer model against the GADISI study
# ==============================================================================
# "GADISI - Genetic Algorithms Applied to the Automatic Design of Integrated Spiral
# Inductors", Table 3 cases A and C at its Table 1 parameters, 1.5 um, 0.8 GHz: within 3%.
# One technology file, tests/cases/sizer/gadisi_table1.toml, states the assumed thickness.
import tomllib
from pathlib import Path

import numpy as np
import pytest

from sizer import model
from sizer.case import read_case
from sizer.problem import evaluate

CASES = Path(__file__).parent / "cases" / "sizer"


@pytest.mark.parametrize("case", ["gadisi_case_a.toml", "gadisi_case_c.toml"])
def test_study_case_within_3_percent(case):
    problem, coil, expect, _ = read_case(CASES / case)
    r = evaluate(problem, *coil)
    l_nh, q = float(r["ls"]) * 1e9, float(r["q"])
    print(f"{case}: L {l_nh:.3f} nH (study {expect['inductance_nh']}), Q {q:.3f} (study {expect['q']})")
    assert float(r["d_out"]) * 1e6 == pytest.approx(expect["d_out_um"], abs=1e-6)
    assert l_nh == pytest.approx(expect["inductance_nh"], rel=0.03)
    assert q == pytest.approx(expect["q"], rel=0.03)


def test_both_study_cases_share_one_thickness():
    """The thickness is stated once: both cases name the same technology file, and no case overrides it."""
    names = set()
    for case in ("gadisi_case_a.toml", "gadisi_case_c.toml"):
        raw = tomllib.loads((CASES / case).read_text())
        assert isinstance(raw["technology"], str)
        names.add(raw["technology"])
    assert names == {"gadisi_table1.toml"}
    tech = tomllib.loads((CASES / "gadisi_table1.toml").read_text())["technology"]
    assert tech["thickness_um"] == 1.20


def test_yue_q_is_the_network_q():
    """Eqs. 6-8 (with Cs + Cp) equal Im(Z)/Re(Z) of the pi-model's network."""
    omega = 2 * np.pi * 2.4e9
    ls, rs, cs, cox, csi, rsi = 4e-9, 4.0, 8e-15, 60e-15, 19e-15, 2800.0
    for shunt in ((cox, csi, rsi), model.differential_shunt(cox, csi, rsi)):
        rp, cp = model.shunt_parallel_equivalent(omega, *shunt)
        z = model.port_impedance(omega, ls, rs, cs, *shunt)
        assert model.quality_factor(omega, ls, rs, cs, rp, cp) == pytest.approx(z.imag / z.real, rel=1e-9)


def test_wheeler_inner_diameter_inverts_eq_1():
    for sides in (4, 8):
        d_in = model.wheeler_inner_diameter(4e-9, 3.0, 14e-6, 2.1e-6, sides)
        d_out = model.outer_diameter(3.0, 14e-6, 2.1e-6, d_in)
        assert model.wheeler_inductance(3.0, d_in, d_out, sides) == pytest.approx(4e-9, rel=1e-12)


def test_substrate_relaxation_time_is_independent_of_depth():
    """Rsi Csi = rho eps_si eps0 for the slab approach, whatever the effective depth."""
    for depth in (20e-6, 100e-6, 750e-6):
        csub, gsub = model.substrate_per_area(0.5, 11.9, depth)
        rsi = model.substrate_resistance(1e-3, 10e-6, gsub)
        csi = model.substrate_capacitance(1e-3, 10e-6, csub)
        assert rsi * csi == pytest.approx(0.5 * 11.9 * model.EPS0, rel=1e-12)
