#!/usr/bin/env python3
# ==============================================================================
# crossings.py               Table of the corner crossings (make crossings)
# ==============================================================================
# crossings.py FOLDER: one signoff sim folder a crossing, each with spec/values.csv.
import csv
import os
import sys

# ------------------------------------------------------------------- columns
ROWS = ["coverage_low", "coverage_high", "coverage_overlap", "loop_gain",
        "oxide_varactor_tuned", "oxide_switch_vgd", "startup", "buffer_swing", "powerdown"]


def main(argv):
    if len(argv) != 1 or not os.path.isdir(argv[0]):
        print("usage: crossings.py FOLDER", file=sys.stderr)
        return 2
    folder = argv[0]
    names = sorted(n for n in os.listdir(folder) if os.path.isdir(os.path.join(folder, n)))
    if not names:
        print(f"crossings: no run folders in {folder}", file=sys.stderr)
        return 1
    missing = 0
    print("| crossing | " + " | ".join(ROWS) + " | netlist |")
    print("|---" * (len(ROWS) + 2) + "|")
    for name in names:
        path = os.path.join(folder, name, "spec", "values.csv")
        if not os.path.exists(path):
            print(f"| {name} | no values.csv |")
            missing += 1
            continue
        with open(path) as f:
            rows = list(csv.DictReader(f))
        got, netlist = {}, set()
        for r in rows:
            if r["row"] in ROWS and r["row"] not in got:
                got[r["row"]] = r["value"]
                netlist.add(r["netlist"])
        cells = []
        for k in ROWS:
            if k in got:
                cells.append(got[k])
            else:
                cells.append("not measured")
                missing += 1
        print(f"| {name} | " + " | ".join(cells) + f" | {', '.join(sorted(netlist))} |")
    return 1 if missing else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
