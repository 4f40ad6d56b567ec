# ==============================================================================
# mirror.py                  vco_core against its mirror image
# ==============================================================================
# $PYTHON_EXE layout/mirror.py [GDS]: every layer of vco_core XORed with its mirror image about
# the TP/TN axis; the common-centroid cells XORed with their own half turn instead. Prints each
# difference; exit 1 if any is left outside the exceptions below.
import sys

import klayout.db as db

AXIS = 55.8                        # vco_core.py: every group centred on x = 55.8
GRID_SLACK = 3                     # dbu: the kit's PCells place some contact rows a grid step
                                   # (5 nm) off centre
PIN_DATATYPE = 2                   # the PCells' pin annotations, not drawn on a mask

# ------------------------------------------------------------------- exceptions
# Cells whose TP and TN parts are each other's image under a half turn, not a mirror: a
# cross-coupled, common-centroid pair, and a switch whose MP and MN strips alternate.
HALF_TURN = {
    "vco_pair_group": "the pair: ABBABAAB, its reverse its complement; TP and TN plates mirrored",
    "vco_bank_switch": "a bank switch: MP and MN strips alternate along its fingers",
}
# Regions left out of both checks, (x0, y0, x1, y1) in the core and in the pair's own frame.
SKIP = {
    "tail": ((0.0, 0.0, 111.6, 52.0),
             "the tail, single-ended, with the pins and the bank drops' ends below it"),
}
SKIP_PAIR = {
    "TAIL exit": ((5.15, 0.0, 8.05, 2.76), "the pair's TAIL bus leaves at its lower end only"),
    "TAIL exit image": ((5.15, 100.98, 8.05, 103.74), "the same, where the half turn puts it"),
}


def region(cell, li, skip=()):
    """cell's shapes on one layer, flattened, without those of the cells named in skip."""
    it = cell.begin_shapes_rec(li)
    if skip:
        it.unselect_cells([cell.layout().cell(n).cell_index() for n in skip])
    return db.Region(it).merged()


def report(what, diff, dbu):
    diff = diff.sized(-GRID_SLACK)                        # a step of the grid is no difference
    n = 0
    for poly in diff.each():
        b = poly.bbox()
        if n < 5:
            print(f"  {what}: ({b.left * dbu:.3f}, {b.bottom * dbu:.3f}) to ({b.right * dbu:.3f}, {b.top * dbu:.3f})")
        n += 1
    if n > 5:
        print(f"  {what}: {n - 5} more")
    return n


def main(argv):
    path = argv[0] if argv else "build/layout/vco_core.gds"
    ly = db.Layout()
    ly.read(path)
    top = ly.cell("vco_core")
    if top is None:
        print(f"mirror: no vco_core in {path}")
        return 1
    dbu = ly.dbu
    ax = round(AXIS / dbu)
    cells = [ly.cell(n) for n in HALF_TURN]
    if None in cells:
        print(f"mirror: {path} lacks a cell of {list(HALF_TURN)}")
        return 1
    names = [c.name for c in cells]
    skip = db.Region()
    for box, _ in SKIP.values():
        skip.insert(db.DBox(*box).to_itype(dbu))
    mirror = db.Trans(db.Trans.M90, db.Vector(2 * ax, 0))
    found = 0
    for li in ly.layer_indexes():
        info = ly.get_info(li)
        name = f"{info.layer}/{info.datatype}"
        if info.datatype == PIN_DATATYPE:
            continue
        rest = region(top, li, skip=names) - skip
        found += report(f"{name} mirror", rest ^ rest.transformed(mirror), dbu)
        for c in cells:                                   # each cell alone, against its half turn
            own = region(c, li)
            if c.name == "vco_pair_group":
                for box, _ in SKIP_PAIR.values():
                    own -= db.Region(db.DBox(*box).to_itype(dbu))
            b = c.bbox()
            turn = db.Trans(db.Trans.R180, db.Vector(b.left + b.right, b.bottom + b.top))
            found += report(f"{name} {c.name} half turn", own ^ own.transformed(turn), dbu)
    print("mirror: exceptions: " + "; ".join(
        [f"{k}: {v}" for k, v in HALF_TURN.items()] + [f"{k}: {v[1]}" for k, v in {**SKIP, **SKIP_PAIR}.items()]))
    print(f"mirror: {found} differences")
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
