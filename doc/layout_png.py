#!/usr/bin/env python3
# ==============================================================================
# layout_png.py              Layout plots for doc/img
# ==============================================================================
# Run by $PYTHON_EXE (KLayout's module):
#   $PYTHON_EXE doc/layout_png.py              vco_core, from make layout
#   $PYTHON_EXE doc/layout_png.py vco_ctrl     vco_ctrl, from make flow

import os
import sys

import klayout.lay as lay

# ------------------------------------------------------------------- plots
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LYP = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
PLOTS = {  # name: GDS, PNG, pixels, what makes the GDS
    "vco_core": ("build/layout/vco_core.gds", "doc/img/layout.png", (560, 700), "make layout"),
    "vco_ctrl": ("build/flow/results/ihp-sg13g2/vco_ctrl/base/6_final.gds",
                 "doc/img/vco_ctrl_layout.png", (480, 480), "make flow"),
}
MAX_BYTES = 100_000                # a small PNG for the repository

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
view.max_hier()
view.zoom_fit()
view.save_image(png, *size)
nbytes = os.path.getsize(png)
if nbytes > MAX_BYTES:
    sys.exit(f"layout_png: {png} is {nbytes} bytes, over {MAX_BYTES}")
print(f"wrote {png}, {nbytes} bytes")
