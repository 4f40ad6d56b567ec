# ==============================================================================
# pcells.py                  IHP PCell variants as plain cells
# ==============================================================================
# Run by $PYTHON_EXE (KLayout's Python): pcells.py REQUESTS.json OUT.gds
# REQUESTS.json: [{"name": ..., "kind": "nmos", "params": {"w": "6u", ...}}, ...]

import json
import os
import sys

KLAYOUT_PY = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
sys.path[:0] = [KLAYOUT_PY, os.path.join(KLAYOUT_PY, "pycell4klayout-api/source/python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

LIBRARY = "SG13_dev"
DBU = 0.001


def main():
    src = sys.argv[1] if len(sys.argv) > 1 and sys.argv[1] != "-" else None
    out = sys.argv[2] if len(sys.argv) > 2 else "build/layout/pcells.gds"
    requests = json.load(open(src) if src else sys.stdin)

    result = db.Layout()
    result.dbu = DBU
    for req in requests:                                  # one variant at a time
        work = db.Layout()
        work.dbu = DBU
        cell = work.create_cell(req["kind"], LIBRARY, req["params"])
        if cell is None:
            sys.exit(f"pcells: no PCell {req['kind']} in {LIBRARY}")
        cell.flatten(True)
        plain = result.create_cell(req["name"])
        plain.copy_tree(cell)                             # a plain cell, no PCell proxy
        if plain.bbox().empty():
            sys.exit(f"pcells: {req['name']} came out empty")

    os.makedirs(os.path.dirname(os.path.abspath(out)), exist_ok=True)
    result.write(out)


if __name__ == "__main__":
    main()
