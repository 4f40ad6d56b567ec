#!/usr/bin/env python3
# ==============================================================================
# crossings.py               Table of the corner crossings (make crossings)
# ==============================================================================
# crossings.py FOLDER: one signoff sim folder a crossing, each with spec/values.csv. A cell
# is the row's worst value in that folder; a value that is not finite, a file cut short or a
# row with no limit in the configuration exits 1. Folders named coil... (the coil's inductance
# scaled, design review J13) go to a second table: the coverage rows against their limits.
import csv
import math
import os
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
CONFIG = os.path.join(ROOT, "signoff", "rufwakevco.toml")
FIELDS = ["row", "where", "value", "unit", "netlist"]

# ------------------------------------------------------------------- columns
ROWS = ["coverage_low", "coverage_high", "coverage_overlap", "loop_gain",
        "oxide_varactor_tuned", "oxide_switch_vgd", "startup", "buffer_swing", "powerdown"]
COIL_ROWS = ["coverage_low", "coverage_high", "coverage_overlap"]
COIL = "coil"                           # folder prefix of the coil allowance's runs
TO_MHZ = {"GHz": 1e3, "MHz": 1.0}


class DataError(Exception):
    pass


def limits(path=CONFIG):
    """Each row's worst side, 'max' or 'min', its limit and unit, from the configuration and
    its includes."""
    with open(path, "rb") as f:
        cfg = tomllib.load(f)
    out = {}
    inc = cfg.get("include", [])
    for p in [inc] if isinstance(inc, str) else inc:
        out.update(limits(os.path.join(ROOT, p)))
    for s in cfg.get("spec", []):
        if "max" in s and "min" in s:
            raise DataError(f"row {s['name']} has both limits: no single worst side")
        if "max" in s or "min" in s:
            side = "max" if "max" in s else "min"
            out[s["name"]] = (side, float(s[side]), s.get("unit", ""))
    return out


def senses(path=CONFIG):
    """Each row's worst side, 'max' or 'min'."""
    return {k: v[0] for k, v in limits(path).items()}


def read_values(path):
    """Rows of a values.csv, each value finite, the file ending on a whole line."""
    text = open(path, newline="").read()
    if not text.endswith("\n"):
        raise DataError(f"{path}: cut short (no newline at its end)")
    rows = list(csv.reader(text.splitlines()))
    if not rows or rows[0] != FIELDS:
        raise DataError(f"{path}: header {rows[0] if rows else None}, expected {FIELDS}")
    got = []
    for k, r in enumerate(rows[1:], start=2):
        if len(r) != len(FIELDS):
            raise DataError(f"{path}, line {k}: {len(r)} fields, expected {len(FIELDS)}")
        r = dict(zip(FIELDS, r))
        try:
            v = float(r["value"])
        except ValueError:
            raise DataError(f"{path}, line {k}: {r['row']} = {r['value']!r} is not a number") from None
        if not math.isfinite(v):
            raise DataError(f"{path}, line {k}: {r['row']} = {r['value']} is not finite")
        got.append((r["row"], v, r["value"], r["netlist"]))
    return got


def worst(values, sense):
    """The worst of (value, text) pairs on the row's side, each compared explicitly."""
    w = values[0]
    for v in values[1:]:
        if (v[0] > w[0]) if sense == "max" else (v[0] < w[0]):
            w = v
    return w


def against(value, limit):
    """'met' or 'MISSED', and the margin to the limit in MHz for a frequency row."""
    side, bound, unit = limit
    margin = (bound - value) if side == "max" else (value - bound)
    word = "met" if margin >= 0 else "MISSED"
    if unit in TO_MHZ:
        return f"{word} by {abs(margin) * TO_MHZ[unit]:.1f} MHz"
    return f"{word} by {abs(margin):.4g} {unit}"


def print_rows(names, rows, table, cell):
    """One table row a run: cell(row, values) for each row it measured; returns the misses."""
    missing = 0
    for name in names:
        if name not in table:
            print(f"| {name} | no values.csv |")
            missing += 1
            continue
        cells, netlist = [], set()
        for k in rows:
            vals = [(v, text) for row, v, text, _ in table[name] if row == k]
            if vals:
                cells.append(cell(k, vals))
                netlist |= {n for row, _, _, n in table[name] if row == k}
            else:
                cells.append("not measured")
                missing += 1
        print(f"| {name} | " + " | ".join(cells) + f" | {', '.join(sorted(netlist))} |")
    return missing


def coil_table(names, table, limit):
    """The coil allowance's runs: each coverage row's worst against its limit. Missing cells."""
    heads = [f"{k} {'<=' if limit[k][0] == 'max' else '>='} {limit[k][1]:g} {limit[k][2]}"
             for k in COIL_ROWS]
    print()
    print("| coil allowance | " + " | ".join(heads) + " | netlist |")
    print("|---" * (len(COIL_ROWS) + 2) + "|")

    def cell(k, vals):
        w = worst(vals, limit[k][0])
        return f"{w[1]} ({against(w[0], limit[k])})"

    return print_rows(names, COIL_ROWS, table, cell)


def main(argv):
    if len(argv) != 1 or not os.path.isdir(argv[0]):
        print("usage: crossings.py FOLDER", file=sys.stderr)
        return 2
    folder = argv[0]
    every = sorted(n for n in os.listdir(folder) if os.path.isdir(os.path.join(folder, n)))
    coils = [n for n in every if n.startswith(COIL)]
    names = [n for n in every if not n.startswith(COIL)]
    if not every:
        print(f"crossings: no run folders in {folder}", file=sys.stderr)
        return 1
    try:
        limit = limits()
        side = {k: v[0] for k, v in limit.items()}
        unknown = [k for k in ROWS + COIL_ROWS if k not in side]
        if unknown:
            raise DataError(f"rows {unknown} have no limit in {CONFIG}")
        table = {}
        for name in every:
            path = os.path.join(folder, name, "spec", "values.csv")
            if os.path.exists(path):
                table[name] = read_values(path)
    except (DataError, OSError, tomllib.TOMLDecodeError, ValueError) as e:
        print(f"crossings: {e}", file=sys.stderr)
        return 1
    missing = 0
    if not names:
        print(f"crossings: no corner crossings in {folder}", file=sys.stderr)
        missing += 1
    print("| crossing | " + " | ".join(ROWS) + " | netlist |")
    print("|---" * (len(ROWS) + 2) + "|")
    missing += print_rows(names, ROWS, table, lambda k, vals: worst(vals, side[k])[1])
    if coils:
        missing += coil_table(coils, table, limit)
    return 1 if missing else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
