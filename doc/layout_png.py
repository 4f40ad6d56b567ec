#!/usr/bin/env python3
# ==============================================================================
# layout_png.py              Layout plot of vco_core for doc/img
# ==============================================================================
# Run by $PYTHON_EXE (KLayout's module): $PYTHON_EXE doc/layout_png.py

import os
import sys

import klayout.lay as lay

# ------------------------------------------------------------------- paths
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.path.join(ROOT, "build/layout/vco_core.gds")
LYP = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
PNG = os.path.join(ROOT, "doc/img/layout.png")
SIZE = (560, 700)                  # pixels, about the core's aspect

if not os.path.exists(GDS):
    sys.exit(f"layout_png: no {GDS}: run make layout first")
view = lay.LayoutView()
view.load_layout(GDS, True)
view.load_layer_props(LYP)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.max_hier()
view.zoom_fit()
view.save_image(PNG, *SIZE)
print(f"wrote {PNG}")
