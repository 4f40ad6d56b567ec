# ==============================================================================
# search.py                  MADS, SLSQP, then the grid
# ==============================================================================
# Source: "Multi-level Approach for Integrated Spiral Inductor Optimization", section 3.1
# and Figure 3. Search details: doc/sizer.md, 3.
from dataclasses import dataclass

import numpy as np
from scipy.optimize import minimize

from . import model
from .mads import Mads, halton
from .problem import Evaluator, evaluate, violation

START_POINTS = 8          # deterministic start points per side count
MADS_BUDGET = 150         # evaluations per side count for the global phase, at most
MADS_MIN_POLL = 1.0 / 128  # poll size (unit box) at which MADS hands over to SLSQP
FEASIBLE = 1e-18          # violation counted as zero (rounding at the band's edges)


@dataclass
class Result:
    best: dict                 # the chosen coil's evaluation (None when nothing is feasible)
    evaluations: int
    phases: dict               # evaluations by phase
    relaxed: dict | None       # best of the continuous relaxation (SLSQP)
    closest: dict | None       # least infeasible coil evaluated (for the error when none is feasible)


class Scaling:
    """Maps (n, w, d_in) to the unit box and back, from the problem's bounds."""

    def __init__(self, problem):
        self.low = np.array([problem.n_min, problem.w_min, problem.d_in_min])
        self.high = np.array([problem.n_max, problem.w_max, problem.d_in_max])
        self.span = self.high - self.low          # 0 for a fixed variable (e.g. turns_min == turns_max)

    def to_coil(self, x):
        return self.low + np.asarray(x) * self.span

    def to_unit(self, coil):
        offset = np.asarray(coil, dtype=float) - self.low
        return np.divide(offset, self.span, out=np.zeros_like(offset), where=self.span > 0)


class BandCoordinates:
    """MADS's coordinates: n and w from the box, d_in as its place in the inductance band.

    For given (n, w, sides) the modified Wheeler formula (eq. 1) gives in
    closed form the inner diameters at the two ends of the inductance band,
    L_target (1 -+ tolerance); the third coordinate u in [0, 1] places d_in
    between them. The search variables are still n, w and d_in; only d_in's
    range follows (n, w), so MADS polls inside the band instead of across it.
    d_in outside its bounds is a constraint violation (bound_violation).
    """

    def __init__(self, problem, sides):
        self.problem = problem
        self.sides = sides
        self.scaling = Scaling(problem)
        tol = problem.tolerance - problem.guard
        self.l_low = problem.l_target * (1.0 - tol)
        self.l_high = problem.l_target * (1.0 + tol)

    def band(self, n, w):
        p = self.problem
        return (model.wheeler_inner_diameter(self.l_low, n, w, p.spacing, self.sides),
                model.wheeler_inner_diameter(self.l_high, n, w, p.spacing, self.sides))

    def to_coil(self, x):
        n, w, _ = self.scaling.to_coil([x[0], x[1], 0.0])
        d_low, d_high = self.band(n, w)
        return np.array([n, w, d_low + x[2] * (d_high - d_low)])

    def to_unit(self, coil):
        n, w, d_in = coil
        x = self.scaling.to_unit([n, w, 0.0])
        d_low, d_high = self.band(n, w)
        x[2] = (d_in - d_low) / (d_high - d_low)
        return x

    def bound_violation(self, d_in):
        p = self.problem
        span = p.d_in_max - p.d_in_min
        return (max(0.0, p.d_in_min - d_in) / span) ** 2 + (max(0.0, d_in - p.d_in_max) / span) ** 2


def objective(r):
    """Minimised: -Q; infeasible points still get a finite value for SLSQP."""
    return -r["q"]


def size(problem, log=print):
    """Run the search; returns a Result.

    MADS and SLSQP run for each side count, then the grid phase for the side
    counts in order of their relaxed Q.
    """
    evaluator = Evaluator(problem)
    scaling = Scaling(problem)
    phases = {"mads": 0, "slsqp": 0, "grid": 0}
    relaxed_best, best, relaxed = None, None, []

    for sides in problem.sides:
        band = BandCoordinates(problem, sides)

        def band_fun(x, band=band, sides=sides):
            n, w, d_in = band.to_coil(x)
            r = evaluator(n, w, d_in, sides)
            h = float(violation(r["g"])) + band.bound_violation(d_in)
            return objective(r), (h if h > FEASIBLE else 0.0)

        before = evaluator.count
        mads = Mads(band_fun, 3, min_poll=MADS_MIN_POLL, max_evals=MADS_BUDGET)
        x_band, (f_mads, h_mads) = mads.run(start_points(START_POINTS))
        coil_mads = band.to_coil(x_band)
        phases["mads"] += evaluator.count - before
        log(f"  sides {sides}: MADS {evaluator.count - before} evaluations, Q {-f_mads:.3f}, "
            f"violation {h_mads:.2e}, final poll {mads.final_poll:.2e}")

        before = evaluator.count
        x_mads = np.clip(scaling.to_unit(coil_mads), 0.0, 1.0)
        x_rel = refine(evaluator, scaling, sides, x_mads)
        r_rel = evaluator(*scaling.to_coil(x_rel), sides)
        r_mads = evaluator(*scaling.to_coil(x_mads), sides)
        if violation(r_rel["g"]) > FEASIBLE and violation(r_mads["g"]) <= violation(r_rel["g"]):
            x_rel, r_rel = x_mads, r_mads
        phases["slsqp"] += evaluator.count - before
        log(f"  sides {sides}: SLSQP {evaluator.count - before} evaluations, relaxed n {r_rel['n']:.3f}, "
            f"w {r_rel['w'] * 1e6:.3f} um, d_in {r_rel['d_in'] * 1e6:.3f} um, Q {r_rel['q']:.3f}")
        if violation(r_rel["g"]) <= FEASIBLE and (relaxed_best is None or r_rel["q"] > relaxed_best["q"]):
            relaxed_best = r_rel
        bound = r_rel["q"] if np.all(r_rel["g"] <= 1e-6) else np.inf
        relaxed.append((bound, sides, band, scaling.to_coil(x_rel)))

    # grid phase, the most promising side count first; one whose relaxed Q is no
    # better than the best grid coil so far is skipped (its grid can't beat it)
    for bound, sides, band, coil_rel in sorted(relaxed, key=lambda t: -t[0]):
        if best is not None and bound <= best["q"]:
            log(f"  sides {sides}: grid skipped, relaxed Q {bound:.3f} <= {best['q']:.3f}")
            continue
        before = evaluator.count
        candidate = grid_neighbour(problem, evaluator, scaling, band, sides, coil_rel)
        phases["grid"] += evaluator.count - before
        if candidate is None:
            log(f"  sides {sides}: grid {evaluator.count - before} evaluations, no feasible grid coil")
        else:
            log(f"  sides {sides}: grid {evaluator.count - before} evaluations, n {candidate['n']:g}, "
                f"w {candidate['w'] * 1e6:.2f} um, d_in {candidate['d_in'] * 1e6:.2f} um, Q {candidate['q']:.3f}")
            if best is None or candidate["q"] > best["q"]:
                best = candidate
    closest = min(evaluator.results(), key=lambda r: float(violation(r["g"])))
    return Result(best=best, evaluations=evaluator.count, phases=phases, relaxed=relaxed_best, closest=closest)


def start_points(count):
    """Deterministic start points: the first `count` Halton points of the unit box.

    In band coordinates every start point already has the target inductance
    (the multi-level study samples the design space deterministically for
    MADS's start, its section 3.1).
    """
    return [halton(k, 3) for k in range(1, count + 1)]


def refine(evaluator, scaling, sides, x0, hold_n=False):
    """SLSQP on the continuous relaxation from x0 (unit box); n held at x0's if hold_n.

    Maximises Q subject to g <= 0 (problem.constraints) and the bounds;
    gradients by scipy's finite differences, each difference point counted
    as an evaluation.
    """
    x0 = np.asarray(x0, dtype=float)
    free = [1, 2] if hold_n else [0, 1, 2]

    def full(y):
        x = x0.copy()
        x[free] = y
        return x

    def run(y):
        return evaluator(*scaling.to_coil(full(y)), sides)

    q_scale = max(abs(run(x0[free])["q"]), 1.0)
    result = minimize(lambda y: objective(run(y)) / q_scale, x0[free], method="SLSQP",
                      bounds=[(0.0, 1.0)] * len(free),
                      constraints=[{"type": "ineq", "fun": lambda y: -run(y)["g"]}],
                      options={"maxiter": 40, "ftol": 1e-7})
    return full(np.clip(result.x, 0.0, 1.0))


def feasible(r):
    return bool(np.all(r["g"] <= 1e-12))


def grid_neighbour(problem, evaluator, scaling, band, sides, coil_rel):
    """Best feasible coil on the grid near the relaxed optimum.

    For the lattice turn counts just below and above the relaxed n: the
    relaxed coil moved to that n along the inductance band (same w, same
    place in the band), SLSQP on (w, d_in) with n held, then the grid points
    around that optimum (w and d_in one grid step either way), and from the
    best of them a discrete descent over the 8 grid neighbours until none is
    better. The best feasible coil over the turn counts wins.
    """
    lattice = problem.turns_lattice()
    n_rel = coil_rel[0]
    below = lattice[lattice <= n_rel + 1e-9]
    above = lattice[lattice >= n_rel - 1e-9]
    turns = sorted({float(below[-1]) if below.size else float(lattice[0]),
                    float(above[0]) if above.size else float(lattice[-1])})
    u_rel = band.to_unit(coil_rel)
    g = problem.grid
    refined = []
    for n in turns:
        u = u_rel.copy()
        u[0] = scaling.to_unit([n, 0.0, 0.0])[0]
        x_n = np.clip(scaling.to_unit(band.to_coil(np.clip(u, 0.0, 1.0))), 0.0, 1.0)
        x_n = refine(evaluator, scaling, sides, x_n, hold_n=True)
        r_n = evaluator(*scaling.to_coil(x_n), sides)
        # an upper bound on the grid's Q for this n, when SLSQP ended (nearly) feasible
        bound = r_n["q"] if np.all(r_n["g"] <= 1e-6) else np.inf
        refined.append((bound, n, scaling.to_coil(x_n)))
    best = None
    for q_n, n, (_, w_c, d_c) in sorted(refined, key=lambda t: -t[0]):
        if best is not None and q_n <= best["q"]:
            continue        # the grid can't beat its own continuous optimum
        found = None
        for i_w in range(int(np.floor(w_c / g)) - 1, int(np.ceil(w_c / g)) + 2):
            for i_d in range(int(np.floor(d_c / g)) - 1, int(np.ceil(d_c / g)) + 2):
                r = grid_coil(problem, evaluator, n, i_w, i_d, sides)
                if r is not None and feasible(r) and (found is None or r["q"] > found["q"]):
                    found = r
        if found is None:
            continue
        found = grid_descent(problem, evaluator, found, sides)
        if best is None or found["q"] > best["q"]:
            best = found
    return best


def grid_coil(problem, evaluator, n, i_w, i_d, sides):
    """Evaluation of the grid coil (n, i_w g, i_d g), or None outside the bounds."""
    w, d_in = i_w * problem.grid, i_d * problem.grid
    if not (problem.w_min - 1e-12 <= w <= problem.w_max + 1e-12):
        return None
    if not (problem.d_in_min - 1e-12 <= d_in <= problem.d_in_max + 1e-12):
        return None
    return evaluator(n, w, d_in, sides)


def grid_descent(problem, evaluator, r, sides):
    """Move to the best feasible of the 8 grid neighbours (w, d_in) while Q improves."""
    g = problem.grid
    while True:
        i_w, i_d = int(round(r["w"] / g)), int(round(r["d_in"] / g))
        step = None
        for dw in (-1, 0, 1):
            for dd in (-1, 0, 1):
                if dw == 0 and dd == 0:
                    continue
                t = grid_coil(problem, evaluator, r["n"], i_w + dw, i_d + dd, sides)
                if t is not None and feasible(t) and t["q"] > (step or r)["q"]:
                    step = t
        if step is None:
            return r
        r = step


def enumerate_grid(problem, sides_list=None, chunk=4_000_000):
    """Exhaustive enumeration of the problem's grid.

    Every (n, w, d_in) of the lattice and grid, for each side count, is
    examined in numpy chunks: its inductance (eq. 1) and geometry first, then
    the whole pi-model and Q for the coils those leave feasible (a coil that
    fails them is infeasible whatever its Q, so the screen is exact). Returns
    (grid coils examined, coils whose Q was computed, best evaluation).
    """
    sides_list = problem.sides if sides_list is None else sides_list
    turns = problem.turns_lattice()
    widths = problem.grid_values(problem.w_min, problem.w_max)
    d_ins = problem.grid_values(problem.d_in_min, problem.d_in_max)
    examined, computed, best = 0, 0, None
    rows = max(1, chunk // d_ins.size)
    lt, tol = problem.l_target, problem.tolerance - problem.guard
    for sides in sides_list:
        for n in turns:
            for start in range(0, widths.size, rows):
                w = widths[start:start + rows, None]
                d_in = d_ins[None, :]
                d_out = model.outer_diameter(n, w, problem.spacing, d_in)
                ls = model.wheeler_inductance(n, d_in, d_out, sides)
                examined += ls.size
                keep = (ls >= lt * (1.0 - tol)) & (ls <= lt * (1.0 + tol)) & (d_out <= problem.d_out_max)
                if not np.any(keep):
                    continue
                i_w, i_d = np.nonzero(keep)
                r = evaluate(problem, n, w[i_w, 0], d_ins[i_d], sides)
                computed += i_w.size
                feasible = np.all(r["g"] <= 1e-12, axis=0)
                if not np.any(feasible):
                    continue
                k = int(np.argmax(np.where(feasible, r["q"], -np.inf)))
                if best is None or r["q"][k] > best["q"]:
                    best = {key: (float(v[k]) if key != "g" else v[:, k]) for key, v in r.items()}
    return examined, computed, best
