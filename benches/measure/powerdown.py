#!/usr/bin/env python3
# ==============================================================================
# powerdown.py               Highest node inside the macro, IBIAS left on
# ==============================================================================
# Run as the post script of powerdown.sp: powerdown.py [DIR]. Reads pd_ibias_on.txt (every
# node voltage of case 2, wrdata) and the macro's instance line in run.sp; prints the highest
# voltage of the macro's pins and inner nodes over the run. Data that is missing, not finite or
# cut short exits 1 with no figure.
import math
import os
import re
import sys

MACRO = "rufwakevco"
DATA = "pd_ibias_on.txt"
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


class DataError(Exception):
    pass


def macro_nets(path):
    """The macro's instance name and the nets on its pins, from run.sp."""
    if not os.path.exists(path):
        raise DataError(f"missing {path}")
    found = []
    for line in open(path):
        words = line.split(";")[0].lower().split()
        if words and words[0].startswith("x") and words[-1] == MACRO:
            found.append((words[0], words[1:-1]))
    if len(found) != 1:
        raise DataError(f"{path}: {len(found)} instances of {MACRO}, expected one")
    return found[0]


def read_nodes(path):
    """wrdata columns (time first) and the stop time its '# end' line gives."""
    if not os.path.exists(path):
        raise DataError(f"missing {path}")
    lines = open(path).read().splitlines()
    if not lines:
        raise DataError(f"{path} is empty")
    names = lines[0].split()
    if not names or names[0] != "time":
        raise DataError(f"{path}: no header with time first")
    rows, stop = [], None
    for k, line in enumerate(lines[1:], start=2):
        if line.startswith("# end"):
            m = re.match(r"^# end\s+([0-9.]+(?:e[-+]?\d+)?)([fpnum]?)s?\s*$", line, re.I)
            if not m:
                raise DataError(f"{path}, line {k}: unparsed end line {line!r}")
            stop = float(m.group(1)) * SCALE[m.group(2).lower()]
            continue
        parts = line.split()
        if len(parts) != len(names):
            raise DataError(f"{path}, line {k}: {len(parts)} values for {len(names)} columns: cut short")
        try:
            row = [float(x) for x in parts]
        except ValueError:
            raise DataError(f"{path}, line {k}: unparsed value") from None
        bad = [names[i] for i, v in enumerate(row) if not math.isfinite(v)]
        if bad:
            raise DataError(f"{path}, line {k}: {bad[0]} is not finite")
        rows.append(row)
    if stop is None:
        raise DataError(f"{path}: no '# end' line: cut short")
    if not rows or rows[-1][0] < stop * (1 - 1e-6):
        raise DataError(f"{path} ends before the run's stop at {stop:g} s: cut short")
    return names, rows


def highest(names, rows, inst, pins):
    """The highest voltage over the run of the macro's pins and of the nodes inside it."""
    inner = [i for i, n in enumerate(names) if n.lower().startswith(inst + ".")]
    ends = [i for i, n in enumerate(names) if n.lower() in pins]
    if not inner:
        raise DataError(f"no node inside {inst} in the data")
    missing = sorted(set(pins) - {names[i].lower() for i in ends} - {"0"})
    if missing:
        raise DataError(f"the macro's pins {missing} are not in the data")
    best = max(((max(r[i] for r in rows), names[i]) for i in inner + ends), key=lambda x: x[0])
    return best, len(inner) + len(ends)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR", ".")
    try:
        inst, pins = macro_nets(os.path.join(folder, "run.sp"))
        names, rows = read_nodes(os.path.join(folder, DATA))
        (vmax, node), count = highest(names, rows, inst, pins)
    except (DataError, OSError) as e:
        print(f"powerdown: {e}", file=sys.stderr)
        return 1
    print(f"highest node with IBIAS on: {node} of {count}")
    print(f"pd_ibias_on_vmax_v = {vmax:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
