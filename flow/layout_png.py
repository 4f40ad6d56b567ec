#!/usr/bin/env python3
# ==============================================================================
# layout_png.py              Routed vco_ctrl plotted for doc/img
# ==============================================================================
# Run by $PYTHON_EXE (KLayout's module) after flow/run.sh:
#   $PYTHON_EXE flow/layout_png.py [6_final.gds]

import os
import sys

import klayout.lay as lay

# ------------------------------------------------------------------- paths
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.path.join(ROOT, "build/flow/results/ihp-sg13g2/vco_ctrl/base/6_final.gds")
LYP = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
PNG = os.path.join(ROOT, "doc/img/vco_ctrl_layout.png")
SIZE = (480, 480)                  # pixels; the die is square
MAX_BYTES = 100_000

gds = sys.argv[1] if len(sys.argv) > 1 else GDS
if not os.path.exists(gds):
    sys.exit(f"layout_png: no {gds}: run bash flow/run.sh first")
view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(LYP)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.max_hier()
view.zoom_fit()
view.save_image(PNG, *SIZE)
size = os.path.getsize(PNG)
if size > MAX_BYTES:
    sys.exit(f"layout_png: {PNG} is {size} bytes, over {MAX_BYTES}")
print(f"wrote {PNG}, {size} bytes")
