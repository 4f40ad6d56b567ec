# ==============================================================================
# mads.py                    Mesh-adaptive direct search, numpy only
# ==============================================================================
# Source: "Multi-level Approach for Integrated Spiral Inductor Optimization", section 3.1;
# OrthoMADS poll bases (Halton vector per mesh level). Search details: doc/sizer.md, 3.
import numpy as np

PRIMES = (2, 3, 5, 7, 11, 13)


def halton(index, dim):
    """Point `index` (>= 1) of the Halton sequence in [0, 1)^dim."""
    point = np.zeros(dim)
    for k in range(dim):
        base, f, i, x = PRIMES[k], 1.0, index, 0.0
        while i > 0:
            f /= base
            x += f * (i % base)
            i //= base
        point[k] = x
    return point


def orthogonal_directions(level, dim, offset=7):
    """2 dim integer poll directions, an orthogonal basis and its negative.

    q is the Halton vector of index level + offset, scaled so that |q| is
    about 2^(level/2) and rounded; H = |q|^2 I - 2 q q^T has orthogonal
    columns of length |q|^2, so a step Dm H_j is about Dp long.
    """
    v = 2.0 * halton(level + offset, dim) - 1.0
    v /= np.linalg.norm(v)
    q = np.round(v * 2.0 ** (level / 2.0))
    if not np.any(q):
        q[np.argmax(np.abs(v))] = 1.0
    h = (q @ q) * np.eye(dim) - 2.0 * np.outer(q, q)
    return np.hstack([h, -h]).T


def better(a, b):
    """True when result a = (f, h) beats b."""
    if b is None:
        return True
    fa, ha = a
    fb, hb = b
    if hb > 0.0 or ha > 0.0:
        return ha < hb
    return fa < fb


class Mads:
    """One MADS run; `fun(x) -> (f, h)` on x in [0, 1]^dim."""

    def __init__(self, fun, dim, initial_poll=0.25, min_poll=1e-3, max_evals=400):
        self.fun = fun
        self.dim = dim
        self.initial_poll = initial_poll
        self.min_poll = min_poll
        self.max_evals = max_evals
        self.evals = 0
        self.history = []

    def call(self, x):
        self.evals += 1
        value = self.fun(x)
        self.history.append((x.copy(), value))
        return value

    def run(self, starts):
        """Minimise from the best of `starts` (points in the unit box)."""
        best_x, best = None, None
        for x in starts:
            x = np.clip(np.asarray(x, dtype=float), 0.0, 1.0)
            value = self.call(x)
            if better(value, best):
                best_x, best = x, value
        level, last_direction = 0, None
        while self.evals < self.max_evals:
            mesh = self.initial_poll * 4.0 ** -level
            poll = self.initial_poll * 2.0 ** -level
            if poll < self.min_poll:
                break
            directions = orthogonal_directions(level, self.dim)
            if last_direction is not None:
                order = np.argsort(-(directions @ last_direction))
                directions = directions[order]
            success = False
            for d in directions:
                trial = best_x + mesh * d
                if np.any(trial < 0.0) or np.any(trial > 1.0):
                    continue
                value = self.call(trial)
                if better(value, best):
                    best_x, best, success = trial, value, True
                    last_direction = d / np.linalg.norm(d)
                    # speculative search: keep going the same way, twice as far
                    step = 2.0 * mesh * d
                    while self.evals < self.max_evals:
                        trial = best_x + step
                        if np.any(trial < 0.0) or np.any(trial > 1.0):
                            break
                        value = self.call(trial)
                        if not better(value, best):
                            break
                        best_x, best = trial, value
                    break
                if self.evals >= self.max_evals:
                    break
            level = max(level - 1, 0) if success else level + 1
        self.final_poll = self.initial_poll * 2.0 ** -level
        return best_x, best
