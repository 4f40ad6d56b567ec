# ==============================================================================
# case.py                    Case files: reading and input checks
# ==============================================================================
# A bad input raises InputError naming table.key; cli.py prints it and exits 2.
#
#     technology = "other.toml"    # or a [technology] table
#     [target]   inductance_nh, tolerance, guard, frequency_ghz, drive, d_out_max_um, q_cap
#     [search]   sides, turns_min, turns_max, turn_step, width_min_um, width_max_um,
#                d_in_min_um, d_in_max_um, spacing_um, grid_um, heuristics
#     [coil]     sides, turns, width_um, d_in_um    (optional: one coil to analyse)
#     [expect]   figures a test compares with (tests only)
import math
import tomllib
from pathlib import Path

import numpy as np

from . import kit
from .model import EPS0, substrate_per_area
from .problem import Problem, Technology


class InputError(Exception):
    """A bad input: `name` is the input (table.key), `message` what is wrong."""

    def __init__(self, name, message):
        super().__init__(f"{name}: {message}")
        self.name = name
        self.message = message


TECHNOLOGY_KEYS = {
    "name", "kit", "metal", "conductivity_s_per_m", "sheet_resistance_mohm_sq", "thickness_um",
    "tc1_per_k", "tnom_c", "eps0_f_per_m", "eps_r_oxide", "oxide_um", "oxide_stack_nm",
    "underpass_oxide_um", "csub_f_per_m2", "gsub_s_per_m2", "substrate_resistivity_ohm_cm",
    "eps_r_silicon", "substrate_depth_um",
}
TARGET_KEYS = {"inductance_nh", "tolerance", "guard", "frequency_ghz", "drive", "d_out_max_um", "q_cap"}
SEARCH_KEYS = {"sides", "turns_min", "turns_max", "turn_step", "width_min_um", "width_max_um",
               "d_in_min_um", "d_in_max_um", "spacing_um", "grid_um", "heuristics"}
COIL_KEYS = {"sides", "turns", "width_um", "d_in_um"}
TOP_KEYS = {"name", "technology", "target", "search", "coil", "expect"}


def load_toml(path, name="--case"):
    path = Path(path)
    try:
        with open(path, "rb") as f:
            return tomllib.load(f)
    except FileNotFoundError:
        raise InputError(name, f"no such file {path}") from None
    except tomllib.TOMLDecodeError as e:
        raise InputError(name, f"{path} is not valid TOML ({e})") from None


def check_keys(table, allowed, where):
    for key in table:
        if key not in allowed:
            raise InputError(f"{where}.{key}" if where else key, "unknown key")


def number(table, key, where, positive=True, default=None, required=True):
    """A float from table[key]; missing, non-numeric or non-positive is refused."""
    name = f"{where}.{key}"
    if key not in table:
        if default is not None or not required:
            return default
        raise InputError(name, "missing")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise InputError(name, f"{value!r} is not a number")
    value = float(value)
    if not math.isfinite(value):
        raise InputError(name, f"{value!r} is not a finite number")
    if positive and value <= 0.0:
        raise InputError(name, f"{value:g} must be > 0")
    return value


def read_case(path):
    """Read a case file into (Problem, coil or None, expect dict, raw dict)."""
    path = Path(path)
    raw = load_toml(path)
    check_keys(raw, TOP_KEYS, "")
    tech = read_technology(raw.get("technology"), path.parent)
    problem = read_problem(raw, tech, path.stem)
    coil = read_coil(raw["coil"], problem) if "coil" in raw else None
    return problem, coil, raw.get("expect", {}), raw


def read_technology(entry, base):
    if entry is None:
        raise InputError("technology", "missing")
    if isinstance(entry, str):
        tech_path = base / entry
        raw = load_toml(tech_path, "technology")
        if "technology" not in raw:
            raise InputError("technology", f"{tech_path} has no [technology] table")
        entry = raw["technology"]
    if not isinstance(entry, dict):
        raise InputError("technology", "must be a table or a file name")
    where = "technology"
    check_keys(entry, TECHNOLOGY_KEYS, where)
    kit_name = entry.get("kit", "none")
    if kit_name not in ("none",) + tuple(kit.KITS):
        raise InputError("technology.kit", f"{kit_name!r} is not a known kit (known: none, {', '.join(kit.KITS)})")
    notes = {}
    thickness = number(entry, "thickness_um", where) * 1e-6
    if "conductivity_s_per_m" in entry:
        sigma = number(entry, "conductivity_s_per_m", where)
        notes["sigma"] = f"{sigma:.4g} S/m (given)"
    elif "sheet_resistance_mohm_sq" in entry:
        r_sheet = number(entry, "sheet_resistance_mohm_sq", where) * 1e-3
        sigma = 1.0 / (r_sheet * thickness)
        notes["sigma"] = f"1 / (R_sheet t) = 1 / ({r_sheet * 1e3:g} mOhm x {thickness * 1e6:g} um) = {sigma:.4g} S/m"
    else:
        raise InputError("technology.conductivity_s_per_m", "missing (or give sheet_resistance_mohm_sq)")
    eps0 = number(entry, "eps0_f_per_m", where, default=EPS0)
    eps_ox = eps0 * number(entry, "eps_r_oxide", where)
    if "oxide_stack_nm" in entry:
        stack = entry["oxide_stack_nm"]
        if not isinstance(stack, dict) or not stack:
            raise InputError("technology.oxide_stack_nm", "must be a table of layer = thickness")
        t_ox = sum(number(stack, k, "technology.oxide_stack_nm") for k in stack) * 1e-9
        notes["t_ox"] = " + ".join(f"{k} {stack[k]:g}" for k in stack) + f" = {t_ox * 1e9:.0f} nm"
        if "oxide_um" in entry:
            raise InputError("technology.oxide_um", "give oxide_um or oxide_stack_nm, not both")
    else:
        t_ox = number(entry, "oxide_um", where) * 1e-6
    t_under = number(entry, "underpass_oxide_um", where) * 1e-6
    if "csub_f_per_m2" in entry or "gsub_s_per_m2" in entry:
        csub = number(entry, "csub_f_per_m2", where)
        gsub = number(entry, "gsub_s_per_m2", where)
        notes["substrate"] = f"Csub {csub:.3g} F/m^2, Gsub {gsub:.3g} S/m^2 (given)"
    else:
        rho = number(entry, "substrate_resistivity_ohm_cm", where) * 1e-2
        eps_si = number(entry, "eps_r_silicon", where)
        depth = number(entry, "substrate_depth_um", where) * 1e-6
        csub, gsub = substrate_per_area(rho, eps_si, depth)
        notes["substrate"] = (f"Csub = eps0 eps_si / d = {csub:.4g} F/m^2, Gsub = 1 / (rho d) = {gsub:.4g} S/m^2 "
                              f"(rho {rho * 100:g} Ohm cm, eps_si {eps_si:g}, d {depth * 1e6:g} um)")
    tc1 = number(entry, "tc1_per_k", where, positive=False, default=0.0)
    tnom = number(entry, "tnom_c", where, positive=False, default=27.0)
    return Technology(name=str(entry.get("name", entry.get("metal", "technology"))),
                      kit=None if kit_name == "none" else kit_name,
                      sigma=sigma, thickness=thickness, eps_ox=eps_ox, t_ox=t_ox,
                      t_ox_underpass=t_under, csub=csub, gsub=gsub, tc1=tc1, tnom_c=tnom, notes=notes)


def read_problem(raw, tech, default_name):
    target = raw.get("target")
    if not isinstance(target, dict):
        raise InputError("target", "missing")
    check_keys(target, TARGET_KEYS, "target")
    search = raw.get("search")
    if not isinstance(search, dict):
        raise InputError("search", "missing")
    check_keys(search, SEARCH_KEYS, "search")
    rules = kit.KITS.get(tech.kit)

    l_target = number(target, "inductance_nh", "target") * 1e-9
    tolerance = number(target, "tolerance", "target")
    if tolerance >= 0.5:
        raise InputError("target.tolerance", f"{tolerance:g} is relative and must be below 0.5")
    guard = number(target, "guard", "target", positive=False, default=0.0)
    if guard < 0.0 or guard >= tolerance:
        raise InputError("target.guard", f"{guard:g} must be >= 0 and below target.tolerance {tolerance:g}")
    frequency = number(target, "frequency_ghz", "target") * 1e9
    drive = target.get("drive", "differential")
    if drive not in ("differential", "single-ended"):
        raise InputError("target.drive", f"{drive!r} must be 'differential' or 'single-ended'")
    d_out_max = number(target, "d_out_max_um", "target", required=False)
    d_out_max = np.inf if d_out_max is None else d_out_max * 1e-6
    q_cap = number(target, "q_cap", "target", required=False)

    sides = search.get("sides")
    if sides is None:
        raise InputError("search.sides", "missing")
    if not isinstance(sides, list) or not sides:
        raise InputError("search.sides", f"{sides!r} must be a list such as [4, 8]")
    for s in sides:
        if isinstance(s, bool) or s not in (4, 8):
            raise InputError("search.sides", f"{s!r}: side counts are 4 or 8")
    n_min = number(search, "turns_min", "search")
    n_max = number(search, "turns_max", "search")
    step = number(search, "turn_step", "search", default=1.0)
    if n_max < n_min:
        raise InputError("search.turns_max", f"{n_max:g} is below search.turns_min {n_min:g}")
    w_min = number(search, "width_min_um", "search")
    w_max = number(search, "width_max_um", "search")
    if w_max < w_min:
        raise InputError("search.width_max_um", f"{w_max:g} is below search.width_min_um {w_min:g}")
    d_min = number(search, "d_in_min_um", "search")
    d_max = number(search, "d_in_max_um", "search")
    if d_max < d_min:
        raise InputError("search.d_in_max_um", f"{d_max:g} is below search.d_in_min_um {d_min:g}")
    spacing = number(search, "spacing_um", "search")
    grid = number(search, "grid_um", "search")
    heuristics = search.get("heuristics", True)
    if not isinstance(heuristics, bool):
        raise InputError("search.heuristics", f"{heuristics!r} must be true or false")
    if rules:
        rules.check_turns(n_min, "search.turns_min")
        rules.check_turns(n_max, "search.turns_max")
        if step != 1.0:
            raise InputError("search.turn_step", f"{step:g}: the kit's symmetric coil takes integer turns (step 1)")
        rules.check_width(w_min, "search.width_min_um")
        rules.check_spacing(spacing, "search.spacing_um")
        rules.check_grid(grid, "search.grid_um")
    # the smallest coil must fit inside d_out_max
    if np.isfinite(d_out_max):
        smallest = d_min + 2 * n_min * w_min + 2 * (n_min - 1) * spacing
        if smallest * 1e-6 > d_out_max:
            raise InputError("search.d_in_min_um",
                             f"{d_min:g} um leaves no room inside target.d_out_max_um {d_out_max * 1e6:g} um "
                             f"(smallest coil's d_out {smallest:g} um)")
    return Problem(name=str(raw.get("name", default_name)), tech=tech, l_target=l_target,
                   tolerance=tolerance, frequency=frequency, drive=drive, sides=tuple(int(s) for s in sides),
                   n_min=n_min, n_max=n_max, turn_step=step, w_min=w_min * 1e-6, w_max=w_max * 1e-6,
                   d_in_min=d_min * 1e-6, d_in_max=d_max * 1e-6, spacing=spacing * 1e-6, grid=grid * 1e-6,
                   d_out_max=d_out_max, heuristics=heuristics, q_cap=q_cap, guard=guard)


def read_coil(entry, problem):
    """A fixed coil to analyse: (n, w, d_in, sides) in SI units."""
    where = "coil"
    if not isinstance(entry, dict):
        raise InputError("coil", "must be a table")
    check_keys(entry, COIL_KEYS, where)
    sides = entry.get("sides")
    if sides is None:
        raise InputError("coil.sides", "missing")
    if isinstance(sides, bool) or sides not in (4, 8):
        raise InputError("coil.sides", f"{sides!r}: side counts are 4 or 8")
    n = number(entry, "turns", where)
    w = number(entry, "width_um", where)
    d_in = number(entry, "d_in_um", where)
    rules = kit.KITS.get(problem.tech.kit)
    if rules:
        rules.check_turns(n, "coil.turns")
        rules.check_width(w, "coil.width_um")
        rules.check_grid_value(w, "coil.width_um")
        rules.check_grid_value(d_in, "coil.d_in_um")
    d_out = d_in + 2 * n * w + 2 * (n - 1) * problem.spacing * 1e6
    if d_out * 1e-6 > problem.d_out_max * (1 + 1e-12):
        raise InputError("coil.d_in_um", f"{d_in:g} um is too large: d_out {d_out:g} um exceeds "
                         f"target.d_out_max_um {problem.d_out_max * 1e6:g} um")
    return (n, w * 1e-6, d_in * 1e-6, int(sides))
