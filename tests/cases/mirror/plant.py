# ==============================================================================
# plant.py                   One shape added to a copy of vco_core
# ==============================================================================
# $PYTHON_EXE plant.py IN OUT LAYER X0 Y0 X1 Y1: IN with one box (um) on LAYER/0 in vco_core.
import sys

import klayout.db as db

src, dst, layer = sys.argv[1], sys.argv[2], int(sys.argv[3])
x0, y0, x1, y1 = map(float, sys.argv[4:8])
ly = db.Layout()
ly.read(src)
ly.cell("vco_core").shapes(ly.layer(layer, 0)).insert(db.DBox(x0, y0, x1, y1))
ly.write(dst)
