# ==============================================================================
# test_sizer_search.py       Search against enumeration, coarse grid
# ==============================================================================
# Within 2% of enumeration's best Q; counts printed with pytest -s.
import dataclasses
import tomllib
from pathlib import Path

import numpy as np
import pytest

from sizer.case import read_case
from sizer.search import enumerate_grid, size

CASES = Path(__file__).parent / "cases" / "sizer"


@pytest.mark.parametrize("case", ["coarse_grid.toml", "gadisi_case_c.toml"])
def test_search_lands_within_2_percent_of_enumeration(case):
    problem, _, _, _ = read_case(CASES / case)
    result = size(problem, log=lambda line: None)
    count, _, best = enumerate_grid(problem)
    assert best is not None and result.best is not None
    print(f"{case}: search {result.evaluations} evaluations, Q {result.best['q']:.4f}; "
          f"enumeration {count} evaluations, Q {best['q']:.4f}")
    assert np.all(result.best["g"] <= 1e-12)
    assert result.best["q"] >= 0.98 * best["q"]
    assert result.best["q"] <= best["q"] + 1e-9          # the search's coil is on the same grid
    assert result.evaluations < count / 100


def test_search_coil_is_on_the_grid_and_lattice():
    problem, _, _, _ = read_case(CASES / "coarse_grid.toml")
    r = size(problem, log=lambda line: None).best
    grid = problem.grid
    assert abs(r["w"] / grid - round(r["w"] / grid)) < 1e-6
    assert abs(r["d_in"] / grid - round(r["d_in"] / grid)) < 1e-6
    assert r["n"] == round(r["n"]) and r["sides"] in (4, 8)


def load_variants():
    return tomllib.loads((CASES / "coarse_grid_variants.toml").read_text())["variant"]


@pytest.mark.parametrize("variant", load_variants(),
                         ids=lambda v: f"{v['inductance_nh']}nH-{v['frequency_ghz']}GHz-{v['d_out_max_um']}um")
def test_search_within_2_percent_on_variants(variant):
    problem, _, _, _ = read_case(CASES / "coarse_grid.toml")
    problem = dataclasses.replace(problem, l_target=variant["inductance_nh"] * 1e-9,
                                  frequency=variant["frequency_ghz"] * 1e9,
                                  d_out_max=variant["d_out_max_um"] * 1e-6)
    result = size(problem, log=lambda line: None)
    count, _, best = enumerate_grid(problem)
    assert best is not None and result.best is not None
    print(f"{variant}: search {result.evaluations} evaluations, Q {result.best['q']:.4f}; "
          f"enumeration {count} evaluations, Q {best['q']:.4f}")
    assert result.best["q"] >= 0.98 * best["q"]
