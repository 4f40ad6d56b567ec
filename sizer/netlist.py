"""The coil's netlist: ip/vco_coil.spice, a symmetric pi-model for ngspice.

    .subckt vco_coil TP TN CT SUB
    TP - L/2 - R/2 - CT - R/2 - L/2 - TN, Cs across TP-TN, and per port
    (TP, TN) Cox to a node, then Rsi || Csi from that node to SUB.

Each series R/2 must be at least max(the value giving Q = q_cap at the design
frequency, the sizer's R scaled with the metal's temperature coefficient from
tnom) at every temperature of the specification's range (design review R12: Q
never above 12 at any temperature). It is written as a plain resistor with
ngspice's tc1 and tc2, R0 (1 + tc1 (T - tnom) + tc2 (T - tnom)^2): the lowest
such quadratic that touches the bound at tnom and at the range's hot end (a
linear program over a 1 C grid). It is not written as an expression of
`temper`: ngspice turns such a resistor into a behavioural source, which makes
no thermal noise in .noise, and the coil's series R is the tank's main loss
(doc/failures.md).
"""

import os
import tempfile

import numpy as np
from scipy.optimize import brentq, linprog

from . import model


def differential_q(problem, r, rs):
    """Q at the design frequency of the netlist's network, TP to TN, CT open."""
    omega = problem.omega
    z = model.port_impedance(omega, r["ls"], rs, r["cs"], *model.differential_shunt(r["cox"], r["csi"], r["rsi"]))
    return z.imag / z.real


def resistance_for_q(problem, r, q_target):
    """Total series R giving the differential Q = q_target; rounded up (4 digits) so Q stays <= q_target.

    When even R -> 0 leaves Q below q_target (substrate-limited), no R is needed: 0.
    """
    if differential_q(problem, r, 1e-6) <= q_target:
        return 0.0
    rs = brentq(lambda x: differential_q(problem, r, x) - q_target, 1e-6, 1e4, xtol=1e-12)
    digits = 3 - int(np.floor(np.log10(rs)))
    rounded = np.ceil(rs * 10 ** digits) / 10 ** digits
    return rounded


TEMP_RANGE_C = (-40.0, 85.0)  # the specification's temperature range


def series_r_bound(problem, r, temps):
    """Least total series R at each temperature: max(R giving Q = q_cap, the sizer's R with tc1)."""
    tech = problem.tech
    rs_t = r["rs"] * (1 + tech.tc1 * (np.asarray(temps, float) - tech.tnom_c))
    if not problem.q_cap:
        return rs_t
    return np.maximum(resistance_for_q(problem, r, problem.q_cap), rs_t)


def series_r_quadratic(problem, r):
    """(R0, tc1, tc2) of the total series R, R(T) = R0 (1 + tc1 x + tc2 x^2), x = T - tnom.

    Without a Q cap the bound is linear and is written exactly. With one, the bound is flat
    where the cap binds and rises with the metal's tc1 where it does not: the quadratic that
    stays on or above it over TEMP_RANGE_C and is least above it at tnom and at the hot end
    (weighted heavily), then over the whole range.
    """
    tech = problem.tech
    if not problem.q_cap:
        return r["rs"], tech.tc1, 0.0
    temps = np.arange(TEMP_RANGE_C[0], TEMP_RANGE_C[1] + 0.5, 1.0)
    x = temps - tech.tnom_c
    bound = series_r_bound(problem, r, temps)
    basis = np.stack([np.ones_like(x), x, x * x], axis=1)  # R = a0 + a1 x + a2 x^2
    weight = np.ones_like(x)
    weight[np.argmin(np.abs(x))] += 1e3
    weight[-1] += 1e3
    res = linprog(weight @ basis, A_ub=-basis, b_ub=-bound * (1 + 1e-9), bounds=[(None, None)] * 3,
                  method="highs")
    if not res.success:
        raise RuntimeError(f"no quadratic series R over {TEMP_RANGE_C} C: {res.message}")
    a0, a1, a2 = res.x
    return a0, a1 / a0, a2 / a0


def series_r_at(problem, r, temp_c):
    """Total series R of the netlist at temp_c."""
    r0, tc1, tc2 = series_r_quadratic(problem, r)
    x = temp_c - problem.tech.tnom_c
    return r0 * (1 + tc1 * x + tc2 * x * x)


def spice_number(value, unit=""):
    """Five significant digits with an SI suffix: 1.9603n, 59.227f."""
    suffixes = [(1e-15, "f"), (1e-12, "p"), (1e-9, "n"), (1e-6, "u"), (1e-3, "m"), (1.0, "")]
    for scale, suffix in reversed(suffixes):
        if abs(value) >= scale:
            return f"{value / scale:.5g}{suffix}"
    return f"{value / 1e-15:.5g}f"


def coil_netlist(problem, r, command):
    """Text of vco_coil.spice for the evaluated coil r (problem.evaluate's dict)."""
    tech = problem.tech
    f_ghz = problem.frequency / 1e9
    half_l = r["ls"] / 2.0
    half_r = r["rs"] / 2.0
    shape = {4: "square", 8: "octagonal"}[int(r["sides"])]
    r0, tc1, tc2 = series_r_quadratic(problem, r)
    r_expr = f"{r0 / 2.0:.6g} tc1={tc1:.6g} tc2={tc2:.6g}"
    if problem.q_cap:
        r_cap = resistance_for_q(problem, r, problem.q_cap)
        temps = " / ".join(f"{t:g}" for t in (TEMP_RANGE_C[0], tech.tnom_c, TEMP_RANGE_C[1]))
        qs = " / ".join(f"{differential_q(problem, r, series_r_at(problem, r, t)):.2f}"
                        for t in (TEMP_RANGE_C[0], tech.tnom_c, TEMP_RANGE_C[1]))
        r_note = (f"max(Q {problem.q_cap:g} at {f_ghz:g} GHz, Rs x (1 + {tech.tc1:g}/K dT)) as a "
                  f"quadratic in T: Q {qs} at {temps} C")
    else:
        r_note = f"the sizer's Rs/2 at {tech.tnom_c:g} C x (1 + {tech.tc1:g}/K (T - {tech.tnom_c:g} C))"
    q_model = r["q"]
    q_note = (f"Q {problem.q_cap:g} cap" if problem.q_cap else "sizer's R") + \
        f", {tech.tc1:g}/K"
    lines = [
        f"* Generated by `{command}`; do not edit by hand (the sizer, sizer/, writes it; doc/sizer.md).",
        "*" + "=" * 78,
        f"* {'vco_coil.spice':<25} Tank coil pi-model, from the sizer",
        "*" + "=" * 78,
        f"* {shape}, {r['n']:g} turns, w {r['w'] * 1e6:.2f} um, d_in {r['d_in'] * 1e6:.2f} um, "
        f"s {problem.spacing * 1e6:.2f} um, d_out {r['d_out'] * 1e6:.2f} um",
        f"* {f_ghz:g} GHz, {tech.tnom_c:g} C: Ls {r['ls'] * 1e9:.4f} nH, Rs {r['rs']:.4f} ohm, "
        f"Q {q_model:.3f}, L_eff {r['l_eff'] * 1e9:.4f} nH",
        f"* R/2: {r_note}",
        "",
        ".subckt vco_coil TP TN CT SUB",
        "",
        "*" + "-" * 67 + " series branch",
        f"L1     TP    tp_r  {spice_number(half_l):<12} $ Ls/2, modified Wheeler (Mohan)",
        f"R1     tp_r  CT    {r_expr} $ Rs/2, {q_note}",
        f"R2     CT    tn_r  {r_expr} $ Rs/2",
        f"L2     tn_r  TN    {spice_number(half_l):<12} $ Ls/2",
        f"CS     TP    TN    {spice_number(r['cs']):<12} $ underpass overlap, n w^2 eps / t",
        "",
        "*" + "-" * 67 + " substrate (Yue and Wong)",
        f"COX1   TP    tp_ox {spice_number(r['cox']):<12} $ l w eps / (2 t_ox)",
        f"RSI1   tp_ox SUB   {spice_number(r['rsi']):<12} $ 2 / (l w Gsub)",
        f"CSI1   tp_ox SUB   {spice_number(r['csi']):<12} $ l w Csub / 2",
        f"COX2   TN    tn_ox {spice_number(r['cox']):<12} $ as COX1",
        f"RSI2   tn_ox SUB   {spice_number(r['rsi']):<12} $ as RSI1",
        f"CSI2   tn_ox SUB   {spice_number(r['csi']):<12} $ as CSI1",
        "",
        ".ends vco_coil",
    ]
    return "\n".join(lines) + "\n"


def write_atomic(path, text):
    """Write text to path through a temporary file in the same folder."""
    folder = os.path.dirname(os.path.abspath(path))
    fd, tmp = tempfile.mkstemp(dir=folder, prefix=".vco_coil.", suffix=".tmp")
    try:
        with os.fdopen(fd, "w") as f:
            f.write(text)
        os.chmod(tmp, 0o644)  # mkstemp makes it private; a netlist is an ordinary file
        os.replace(tmp, path)
    except BaseException:
        if os.path.exists(tmp):
            os.unlink(tmp)
        raise
