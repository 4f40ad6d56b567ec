# ==============================================================================
# bench.py                   Search against exhaustive enumeration
# ==============================================================================
# python3 -m sizer.bench [CASE.toml ...] (make sizer-bench); default: the design case and
# the GADISI study's cases A and C.
# Reference: "Multi-level Approach for Integrated Spiral Inductor Optimization", Table 2.
import sys

from .case import InputError, read_case
from .search import enumerate_grid, size

DEFAULT_CASES = ("sizer/design_case.toml", "tests/cases/sizer/gadisi_case_a.toml",
                 "tests/cases/sizer/gadisi_case_c.toml")


def bench(paths):
    rows = []
    for path in paths:
        problem, _, _, _ = read_case(path)
        result = size(problem, log=lambda line: None)
        examined, computed, best = enumerate_grid(problem)
        r = result.best
        rows.append((path, problem, result, r, examined, computed, best))
        print(f"{path}: {problem.name}")
        print(f"  search:      {result.evaluations} evaluations (MADS {result.phases['mads']}, "
              f"SLSQP {result.phases['slsqp']}, grid {result.phases['grid']}), Q {r['q']:.4f}: "
              f"{coil_text(r)}")
        print(f"  enumeration: {examined} grid coils (Q computed for {computed}), Q {best['q']:.4f}: "
              f"{coil_text(best)}")
        print(f"  search Q / enumeration Q = {r['q'] / best['q']:.5f}; "
              f"enumeration examined {examined / result.evaluations:.0f} x the search's evaluations")
    print()
    print("| case | search evaluations (MADS + SLSQP + grid) | search Q | enumeration grid coils "
          "(Q computed) | enumeration Q |")
    print("|---|---|---|---|---|")
    for path, problem, result, r, examined, computed, best in rows:
        p = result.phases
        print(f"| {problem.name} | {result.evaluations} ({p['mads']} + {p['slsqp']} + {p['grid']}) | "
              f"{r['q']:.3f} | {examined} ({computed}) | {best['q']:.3f} |")
    print("published (Nieuwoudt and Massoud, Table 2): MADS + SQP 380 to 495 evaluations; "
          "enumeration 13548 to 15323481")


def coil_text(r):
    shape = {4: "square", 8: "octagon"}[int(r["sides"])]
    return (f"{shape} n {r['n']:g}, w {r['w'] * 1e6:.2f} um, d_in {r['d_in'] * 1e6:.2f} um, "
            f"d_out {r['d_out'] * 1e6:.2f} um, L {r['ls'] * 1e9:.4f} nH")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    argv = list(argv) or list(DEFAULT_CASES)
    try:
        bench(argv)
    except InputError as e:
        print(f"sizer.bench: {e.name}: {e.message}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
