# ==============================================================================
# cli.py                     Sizer command line
# ==============================================================================
# python3 -m sizer --case CASE.toml [--out FILE.spice] [--analyse] [--enumerate]
# A bad input: one line on stderr naming it, exit status 2, nothing written.
import argparse
import os
import shlex
import sys

from .case import InputError, read_case
from .netlist import coil_netlist, differential_q, resistance_for_q, series_r_at, write_atomic
from .problem import Evaluator
from .search import enumerate_grid, size


class OneLineParser(argparse.ArgumentParser):
    def error(self, message):
        raise InputError("command line", message)


def parse(argv):
    parser = OneLineParser(prog="python3 -m sizer", description="Size the tank coil and write its netlist.")
    parser.add_argument("--case", required=True, help="case file (TOML)")
    parser.add_argument("--out", help="netlist to write (e.g. ip/vco_coil.spice)")
    parser.add_argument("--analyse", action="store_true", help="evaluate the case's [coil] instead of sizing")
    parser.add_argument("--enumerate", action="store_true", help="also enumerate the whole grid exhaustively")
    return parser.parse_args(argv)


def describe(problem, r, label):
    tech = problem.tech
    shape = {4: "square", 8: "octagon"}[int(r["sides"])]
    print(f"{label}: {shape}, n {r['n']:g}, w {r['w'] * 1e6:.2f} um, d_in {r['d_in'] * 1e6:.2f} um, "
          f"s {problem.spacing * 1e6:.2f} um, d_out {r['d_out'] * 1e6:.2f} um")
    print(f"  L {r['ls'] * 1e9:.4f} nH (target {problem.l_target * 1e9:g} nH +-{problem.tolerance * 100:g}%), "
          f"L_eff {r['l_eff'] * 1e9:.4f} nH, Q {r['q']:.3f} at {problem.frequency / 1e9:g} GHz, "
          f"{tech.tnom_c:g} C ({problem.drive})")
    print(f"  Rs {r['rs']:.4f} ohm, Cs {r['cs'] * 1e15:.3f} fF, per port: Cox {r['cox'] * 1e15:.3f} fF, "
          f"Rsi {r['rsi']:.1f} ohm, Csi {r['csi'] * 1e15:.3f} fF; conductor length {r['length'] * 1e6:.1f} um")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        return run(argv)
    except InputError as e:
        print(f"sizer: {e.name}: {e.message}", file=sys.stderr)
        return 2


def run(argv):
    args = parse(argv)
    if args.out:
        folder = os.path.dirname(os.path.abspath(args.out))
        if not os.path.isdir(folder):
            raise InputError("--out", f"folder {folder} does not exist")
    problem, coil, _, _ = read_case(args.case)
    tech = problem.tech
    print(f"case {args.case}: {problem.name}")
    for key, note in tech.notes.items():
        print(f"  {key}: {note}")

    if args.analyse:
        if coil is None:
            raise InputError("coil", "missing (--analyse evaluates the case's [coil])")
        evaluator = Evaluator(problem)
        best = evaluator(*coil)
        describe(problem, best, "coil")
        print(f"evaluations: {evaluator.count}")
    else:
        result = size(problem)
        if result.best is None:
            closest = result.closest
            raise InputError("target.inductance_nh",
                             f"{problem.l_target * 1e9:g} nH +-{problem.tolerance * 100:g}% is unreachable within "
                             f"the case's bounds and limits (closest coil found: {closest['ls'] * 1e9:.3g} nH)")
        best = result.best
        print(f"evaluations: {result.evaluations} (MADS {result.phases['mads']}, SLSQP {result.phases['slsqp']}, "
              f"grid {result.phases['grid']})")
        if result.relaxed is not None:
            print(f"continuous relaxation: n {result.relaxed['n']:.3f}, Q {result.relaxed['q']:.3f}")
        describe(problem, best, "coil")
    if args.enumerate:
        count, computed, best_enum = enumerate_grid(problem)
        q_enum = best_enum["q"] if best_enum else float("nan")
        print(f"enumeration: {count} grid coils examined (Q computed for the {computed} whose inductance "
              f"and d_out are feasible), best Q {q_enum:.3f}")
        if best_enum:
            describe(problem, best_enum, "enumeration's coil")

    if problem.q_cap:
        r_cap = resistance_for_q(problem, best, problem.q_cap)
        print(f"Q cap {problem.q_cap:g}: Rs giving it {r_cap:.4f} ohm; netlist Q at -40/27/85 C: " + ", ".join(
            f"{differential_q(problem, best, series_r_at(problem, best, t)):.3f}"
            for t in (-40.0, 27.0, 85.0)))
    if args.out:
        command = "python3 -m sizer " + " ".join(shlex.quote(a) for a in argv)
        write_atomic(args.out, coil_netlist(problem, best, command))
        print(f"wrote {args.out}")
    return 0
