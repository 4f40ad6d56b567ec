#!/usr/bin/env python3
# ==============================================================================
# layout_png.py              Layout plots for doc/img
# ==============================================================================
# Run by $PYTHON_EXE (KLayout's module):
#   $PYTHON_EXE doc/layout_png.py              vco_core, from make layout
#   $PYTHON_EXE doc/layout_png.py vco_ctrl     vco_ctrl, from make flow

import os
import sys

import klayout.db as db
import klayout.lay as lay

# ------------------------------------------------------------------- plots
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LYP = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
PLOTS = {  # name: GDS, PNG, pixels, what makes the GDS
    "vco_core": ("build/layout/vco_core.gds", "doc/img/layout.png", (420, 1000), "make layout"),
    "vco_ctrl": ("build/flow/results/ihp-sg13g2/vco_ctrl/base/6_final.gds",
                 "doc/img/vco_ctrl_layout.png", (480, 480), "make flow"),
}
MAX_BYTES = 150_000                # a small PNG for the repository
CALLOUTS = {  # plot: (cell name prefix, label); each instance of the cell gets a box
    "vco_core": [("vco_pair_group", "pair"), ("vco_bank_axis", "bank"),
                 ("pmos_w60u", "varactor"), ("vco_tail_core", "tail")],
}
ROOMS = {  # plot: (box in um, label): places left empty for the next steps
    "vco_core": [((20.32, 253.34, 91.28, 262.14), "room: band group (step 6)"),
                 ((45.28, 39.5, 93.28, 51.1), "room: regulated leg, band units")],
}
LAYERS_SHOWN = {  # plot: GDS layers drawn, the rest hidden so the call-outs read
    "vco_core": {1, 5, 8, 10, 30, 36, 67, 126, 134},   # Activ GatPoly Metal1-3 MIM Metal5 TM1 TM2
}


def boxes(layout, prefix):
    """Bounding boxes (um) of every placement, at any depth, of cells named prefix*."""
    top = layout.top_cell()
    out = []
    it = top.begin_instances_rec()
    while not it.at_end():
        cell = layout.cell(it.inst_cell().cell_index())
        if cell.name.startswith(prefix):
            out.append(((it.trans() * it.inst_trans()) * cell.bbox()).to_dtype(layout.dbu))
        it.next()
    return out


name = sys.argv[1] if len(sys.argv) > 1 else "vco_core"
if name not in PLOTS:
    sys.exit(f"layout_png: no plot named {name!r}; plots: {', '.join(PLOTS)}")
gds, png, size, maker = PLOTS[name]
gds, png = os.path.join(ROOT, gds), os.path.join(ROOT, png)
if not os.path.exists(gds):
    sys.exit(f"layout_png: no {gds}: run {maker} first")
view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(LYP)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("ruler-color", "#000000")
shown = LAYERS_SHOWN.get(name)
if shown is not None:
    it = view.begin_layers()
    while not it.at_end():
        props = it.current()
        props.visible = props.source_layer in shown and props.source_datatype == 0
        view.set_layer_properties(it, props)
        it.next()
layout = view.cellview(0).layout()
for prefix, text in CALLOUTS.get(name, []):
    found = boxes(layout, prefix)
    if not found:
        sys.exit(f"layout_png: no placement of {prefix}* in {gds}")
    for b in found:
        a = lay.Annotation()
        a.p1, a.p2 = db.DPoint(b.left, b.bottom), db.DPoint(b.right, b.top)
        a.outline = lay.Annotation.OutlineBox
        a.style = lay.Annotation.StyleLine
        a.fmt = text
        a.fmt_x = a.fmt_y = ""
        view.insert_annotation(a)
for (x0, y0, x1, y1), text in ROOMS.get(name, []):
    a = lay.Annotation()
    a.p1, a.p2 = db.DPoint(x0, y0), db.DPoint(x1, y1)
    a.outline = lay.Annotation.OutlineBox
    a.style = lay.Annotation.StyleLine
    a.fmt = text
    a.fmt_x = a.fmt_y = ""
    view.insert_annotation(a)
view.max_hier()
view.zoom_fit()
view.save_image(png, *size)
nbytes = os.path.getsize(png)
if nbytes > MAX_BYTES:
    sys.exit(f"layout_png: {png} is {nbytes} bytes, over {MAX_BYTES}")
print(f"wrote {png}, {nbytes} bytes")
