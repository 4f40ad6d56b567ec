# ==============================================================================
# problem.py                 Sizing problem and one coil's evaluation
# ==============================================================================
from dataclasses import dataclass, field

import numpy as np

from . import model


@dataclass
class Technology:
    """Conductor, oxide and substrate, in SI units."""
    name: str
    kit: str | None              # "ihp-sg13g2" applies the kit's rules, None for a study
    sigma: float                 # conductor conductivity, S/m
    thickness: float             # conductor thickness, m
    eps_ox: float                # oxide permittivity, F/m
    t_ox: float                  # conductor to substrate, m
    t_ox_underpass: float        # conductor to underpass, m (Cs)
    csub: float                  # substrate capacitance per area, F/m^2
    gsub: float                  # substrate conductance per area, S/m^2
    tc1: float = 0.0             # conductor resistance temperature coefficient, 1/K
    tnom_c: float = 27.0         # temperature of sigma, C
    notes: dict = field(default_factory=dict)   # derivations, for the report


@dataclass
class Problem:
    """Target, constraints and the search's bounds and grid (SI units)."""
    name: str
    tech: Technology
    l_target: float              # H
    tolerance: float             # relative, e.g. 0.02
    frequency: float             # Hz
    drive: str                   # "differential" or "single-ended"
    sides: tuple                 # side counts searched, from {4, 8}
    n_min: float
    n_max: float
    turn_step: float             # 1.0: integer turns (from n_min); the study's half turns: 1.0 from 1.5
    w_min: float
    w_max: float
    d_in_min: float
    d_in_max: float
    spacing: float
    grid: float                  # w and d_in grid, m
    d_out_max: float = np.inf
    heuristics: bool = True      # GADISI eq. 4: 0.2 < d_in/d_out < 0.8, d_in > 5 w
    q_cap: float | None = None   # netlist only (design review R12)
    guard: float = 0.0           # the search keeps this far (relative) inside the tolerance

    @property
    def omega(self):
        return 2.0 * np.pi * self.frequency

    def turns_lattice(self):
        """Allowed turn counts: n_min, n_min + step, ... up to n_max."""
        count = int(np.floor((self.n_max - self.n_min) / self.turn_step + 1e-9)) + 1
        return self.n_min + self.turn_step * np.arange(count)

    def grid_values(self, low, high):
        """Grid points of `grid` between low and high (inclusive)."""
        first = np.ceil(low / self.grid - 1e-9)
        last = np.floor(high / self.grid + 1e-9)
        return np.arange(first, last + 1) * self.grid


def evaluate(problem, n, w, d_in, sides):
    """One model evaluation of coil(s) (n, w, d_in, sides); arrays broadcast.

    Returns a dict of the geometry, the pi-model elements (per port where
    Yue and Wong give them per port), Q at the problem's frequency for its
    drive, and the constraint values g (feasible where every g <= 0).
    """
    tech = problem.tech
    omega = problem.omega
    s = problem.spacing
    n, w, d_in, sides = np.broadcast_arrays(*(np.asarray(v, dtype=float) for v in (n, w, d_in, sides)))
    d_out = model.outer_diameter(n, w, s, d_in)
    ls = model.wheeler_inductance(n, d_in, d_out, sides)
    length = model.conductor_length(n, d_in, d_out, sides)
    rs = model.series_resistance(length, w, tech.thickness, tech.sigma, omega)
    cs = model.series_capacitance(n, w, tech.eps_ox, tech.t_ox_underpass)
    cox = model.oxide_capacitance(length, w, tech.eps_ox, tech.t_ox)
    csi = model.substrate_capacitance(length, w, tech.csub)
    rsi = model.substrate_resistance(length, w, tech.gsub)
    if problem.drive == "differential":
        shunt = model.differential_shunt(cox, csi, rsi)
    else:
        shunt = (cox, csi, rsi)
    rp, cp = model.shunt_parallel_equivalent(omega, *shunt)
    q = model.quality_factor(omega, ls, rs, cs, rp, cp)
    z = model.port_impedance(omega, ls, rs, cs, *shunt)
    result = dict(n=n, w=w, d_in=d_in, sides=sides, d_out=d_out, ls=ls, length=length,
                  rs=rs, cs=cs, cox=cox, csi=csi, rsi=rsi, q=q, l_eff=z.imag / omega)
    result["g"] = constraints(problem, result)
    return result


def constraints(problem, r):
    """Constraint values, each normalised and feasible when <= 0.

    Inductance within the tolerance less the guard band, d_out within its limit, GADISI eq. 4's
    heuristics (when on), the kit's smallest inner diameter (kit only), and
    Q > 0 (below self-resonance).
    """
    lt, tol = problem.l_target, problem.tolerance - problem.guard
    g = [(lt * (1.0 - tol) - r["ls"]) / lt,
         (r["ls"] - lt * (1.0 + tol)) / lt]
    if np.isfinite(problem.d_out_max):
        g.append((r["d_out"] - problem.d_out_max) / problem.d_out_max)
    if problem.heuristics:
        ratio = r["d_in"] / r["d_out"]
        g += [0.2 - ratio, ratio - 0.8, (5.0 * r["w"] - r["d_in"]) / (5.0 * r["w"])]
    if problem.tech.kit:
        d_min = model.kit_min_inner_diameter(r["w"] * 1e6, problem.spacing * 1e6, r["n"]) * 1e-6
        g.append((d_min - r["d_in"]) / d_min)
    g.append(-r["q"])
    return np.stack(g)


def violation(g):
    """Constraint violation h = sum of max(0, g)^2 over the constraints (axis 0)."""
    return np.sum(np.maximum(g, 0.0) ** 2, axis=0)


class Evaluator:
    """Counts model evaluations; a coil evaluated twice is counted once."""

    def __init__(self, problem):
        self.problem = problem
        self.count = 0
        self._cache = {}

    def __call__(self, n, w, d_in, sides):
        key = (round(float(n), 12), round(float(w) * 1e6, 9), round(float(d_in) * 1e6, 9), int(sides))
        if key not in self._cache:
            self.count += 1
            r = evaluate(self.problem, n, w, d_in, sides)
            self._cache[key] = {k: (float(v) if np.ndim(v) == 0 else v) for k, v in r.items()}
        return self._cache[key]

    def results(self):
        """Every coil evaluated so far."""
        return list(self._cache.values())
