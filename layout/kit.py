# ==============================================================================
# kit.py                     SG13G2 layers, rules and drawing calls
# ==============================================================================

import argparse
import json
import math
import os
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
PCELL_GDS = ROOT / "build" / "layout" / "pcells.gds"

# ------------------------------------------------------------------- layers
GRID = 0.005                       # manufacturing grid, um
LAYERS = {                         # sg13g2.map
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD": (7, 0), "pSD": (14, 0),
    "NWell": (31, 0), "MIM": (36, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0), "TopVia2": (133, 0), "TopMetal2": (134, 0),
}
LABEL_DATATYPE = 25                # METAL/PIN text
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
VIAS = ["Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"]   # VIAS[i] joins METALS[i], [i+1]

# ------------------------------------------------------------------- rules
GAT_W = 0.13                                     # Gat.a
CNT_W, CNT_S, CNT_S_ARRAY = 0.16, 0.18, 0.20     # Cnt.a, Cnt.b, Cnt.b1
CNT_ACT_ENC, CNT_GAT_ENC = 0.07, 0.07            # Cnt.c, Cnt.d
PSD_ACT_ENC = 0.03                               # pSD.c1
M1_W, M1_CNT_END = 0.16, 0.05                    # M1.a, M1.c1
MN_W = 0.20                                      # Mn.a
V_W, V_S, V_S_ARRAY, V_END = 0.19, 0.22, 0.29, 0.05   # V1.a, V1.b, V1.b1, V1.c1
# via: (width, space, space in a large array, enclosure)
VIA_RULES = {
    "Via1": (V_W, V_S, V_S_ARRAY, V_END), "Via2": (V_W, V_S, V_S_ARRAY, V_END),
    "Via3": (V_W, V_S, V_S_ARRAY, V_END), "Via4": (V_W, V_S, V_S_ARRAY, V_END),
    "TopVia1": (0.42, 0.42, 0.42, 0.42),         # TV1.a, TV1.b, TV1.d (TV1.c 0.10)
    "TopVia2": (0.90, 1.06, 1.06, 0.50),         # TV2.a, TV2.b, TV2.c, TV2.d
}
METAL_W = {"Metal1": M1_W, "Metal2": MN_W, "Metal3": MN_W, "Metal4": MN_W, "Metal5": MN_W,
           "TopMetal1": 1.64, "TopMetal2": 2.00}


# ------------------------------------------------------------------- shapes
def snap(v):
    return round(round(v / GRID) * GRID, 4)


def rect(cell, layer, x0, y0, x1, y1):
    """A rectangle on a named layer; returns its box."""
    lay, dt = LAYERS[layer]
    box = (snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))
    if box[0] == box[2] or box[1] == box[3]:
        raise ValueError(f"empty {layer} rectangle {box}")
    cell.add(gdstk.rectangle(box[:2], box[2:], layer=lay, datatype=dt))
    return box


def label(cell, metal, x, y, text):
    lay, _ = LAYERS[metal]
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=lay, texttype=LABEL_DATATYPE))


def row(lo, hi, size, space):
    """Lower edges of a centred row of cuts in lo..hi."""
    n = int(math.floor((hi - lo + space) / (size + space) + 1e-6))
    start = snap(lo + (hi - lo - n * size - (n - 1) * space) / 2)
    return [round(start + i * (size + space), 4) for i in range(n)]


def cuts(cell, layer, box, size, space, space_array=None, enc=0.0):
    """A centred array of square cuts in box less enc; returns the count."""
    x0, y0, x1, y1 = box
    xs, ys = row(x0 + enc, x1 - enc, size, space), row(y0 + enc, y1 - enc, size, space)
    if space_array and len(xs) > 3 and len(ys) > 3:
        xs, ys = row(x0 + enc, x1 - enc, size, space_array), row(y0 + enc, y1 - enc, size, space_array)
    for x in xs:
        for y in ys:
            rect(cell, layer, x, y, x + size, y + size)
    return len(xs) * len(ys)


def via_stack(cell, bottom, top, x0, y0, x1, y1):
    """Every metal from bottom to top over the box, full cut arrays between."""
    i, j = sorted((METALS.index(bottom), METALS.index(top)))
    for m in METALS[i:j + 1]:
        if min(x1 - x0, y1 - y0) < METAL_W[m] - 1e-9:
            raise ValueError(f"via stack {bottom}-{top} under {m}'s width")
        rect(cell, m, x0, y0, x1, y1)
    for v in VIAS[i:j]:
        size, space, space_array, enc = VIA_RULES[v]
        if cuts(cell, v, (x0, y0, x1, y1), size, space, space_array, enc) == 0:
            raise ValueError(f"via stack {bottom}-{top}: no {v} fits")
    return (x0, y0, x1, y1)


def via_column(cell, via, x, y0, y1):
    """One column of Via1..Via4 centred on x from y0 to y1."""
    ys = row(y0 + V_END, y1 - V_END, V_W, V_S)
    for y in ys:
        rect(cell, via, x - V_W / 2, y, x + V_W / 2, y + V_W)
    return len(ys)


def cut(cell, layer, x, y):
    """One Cont or Via1..Via4 centred on (x, y)."""
    w = CNT_W if layer == "Cont" else V_W
    rect(cell, layer, x - w / 2, y - w / 2, x + w / 2, y + w / 2)


def poly_contact(cell, x0, y0, x1, y1):
    """A GatPoly bar with a row of contacts along x, Metal1 over them; returns the Metal1 box."""
    rect(cell, "GatPoly", x0, y0, x1, y1)
    cy = (y0 + y1) / 2
    xs = row(x0 + CNT_GAT_ENC, x1 - CNT_GAT_ENC, CNT_W, CNT_S)
    for x in xs:
        rect(cell, "Cont", x, cy - CNT_W / 2, x + CNT_W, cy + CNT_W / 2)
    return rect(cell, "Metal1", xs[0] - M1_CNT_END, cy - CNT_W / 2 - M1_CNT_END,
                xs[-1] + CNT_W + M1_CNT_END, cy + CNT_W / 2 + M1_CNT_END)


def ptap(cell, x0, y0, x1, y1, implant="pSD"):
    """A substrate tie (pSD), or with implant=None an n-well tie: Activ, contacts, Metal1."""
    rect(cell, "Activ", x0, y0, x1, y1)
    if implant:
        rect(cell, implant, x0 - PSD_ACT_ENC, y0 - PSD_ACT_ENC, x1 + PSD_ACT_ENC, y1 + PSD_ACT_ENC)
    cuts(cell, "Cont", (x0, y0, x1, y1), CNT_W, CNT_S, CNT_S_ARRAY, CNT_ACT_ENC)
    return rect(cell, "Metal1", x0, y0, x1, y1)


def ptap_ring(cell, x0, y0, x1, y1, width=0.5):
    """A closed substrate-tie ring whose outer edge is the box: bottom, top, left, right."""
    return [ptap(cell, x0, y0, x1, y0 + width), ptap(cell, x0, y1 - width, x1, y1),
            ptap(cell, x0, y0 + width, x0 + width, y1 - width), ptap(cell, x1 - width, y0 + width, x1, y1 - width)]


# ------------------------------------------------------------------- PCells
_wanted = {}                       # name: (kind, params)
_cells = {}                        # name: gdstk.Cell


def pcell_name(kind, **params):
    return "_".join([kind] + [f"{k}{v}".replace(".", "p") for k, v in params.items()])


def need(kind, **params):
    """Register a variant; pcell() makes every registered one in a single KLayout run."""
    name = pcell_name(kind, **params)
    _wanted[name] = (kind, params)
    return name


def pcell(kind, **params):
    name = need(kind, **params)
    if name not in _cells:
        PCELL_GDS.parent.mkdir(parents=True, exist_ok=True)
        req = [{"name": n, "kind": k, "params": p} for n, (k, p) in sorted(_wanted.items())]
        python = os.environ.get("PYTHON_EXE")
        if not python:
            raise RuntimeError("PYTHON_EXE is not set: the kit's PCells need KLayout's Python")
        subprocess.run([python, str(ROOT / "layout" / "pcells.py"), "-", str(PCELL_GDS)],
                       input=json.dumps(req), text=True, check=True, cwd=ROOT)
        for c in gdstk.read_gds(str(PCELL_GDS), unit=1e-6).cells:
            _cells.setdefault(c.name, c)
        if name not in _cells:
            raise RuntimeError(f"pcells.gds lacks {name}")
    return _cells[name]


def layer_boxes(cell, layer):
    """Bounding boxes of a cell's shapes on one layer, sorted by x then y."""
    lay, dt = LAYERS[layer]
    out = {tuple(round(v, 4) for v in (*p.bounding_box()[0], *p.bounding_box()[1]))
           for p in cell.get_polygons(layer=lay, datatype=dt)}
    return sorted(out, key=lambda b: (b[0], b[1]))


@dataclass
class Mos:
    active: tuple                  # Activ box
    gates: list                    # GatPoly fingers, left to right
    strips: list                   # Metal1 source/drain strips, left to right


def mos_geometry(cell):
    active = max(layer_boxes(cell, "Activ"), key=lambda b: (b[2] - b[0]) * (b[3] - b[1]))
    gates = [b for b in layer_boxes(cell, "GatPoly") if b[1] < active[1] and b[3] > active[3]]
    strips = [b for b in layer_boxes(cell, "Metal1") if b[1] <= active[1] + 1e-6 and b[3] >= active[3] - 1e-6]
    return Mos(active, gates, strips)


def place(cell, child, x, y, rotation=0.0, mirror=False):
    """A reference; mirror reflects the child about its own y axis (x -> -x) before moving it."""
    if mirror:
        cell.add(gdstk.Reference(child, (snap(x), snap(y)), rotation=math.pi + rotation, x_reflection=True))
    else:
        cell.add(gdstk.Reference(child, (snap(x), snap(y)), rotation=rotation))


# ------------------------------------------------------------------- groups
@dataclass
class Group:
    """A block's cell, its box (origin lower left) and its pins: name: [(metal, box), ...]."""
    cell: gdstk.Cell
    bbox: tuple = (0.0, 0.0, 0.0, 0.0)
    pins: dict = field(default_factory=dict)

    @property
    def width(self):
        return self.bbox[2] - self.bbox[0]

    @property
    def height(self):
        return self.bbox[3] - self.bbox[1]

    def add_pin(self, name, metal, box):
        self.pins.setdefault(name, []).append((metal, tuple(snap(v) for v in box)))

    def pin(self, name, metal=None):
        return [b for m, b in self.pins[name] if metal is None or m == metal]

    def place(self, top, x, y):
        """Reference the cell into top with its lower left at (x, y); the pins moved with it."""
        top.add(gdstk.Reference(self.cell, (snap(x - self.bbox[0]), snap(y - self.bbox[1]))))
        g = Group(self.cell, (snap(x), snap(y), snap(x + self.width), snap(y + self.height)))
        for name, items in self.pins.items():
            for m, b in items:
                g.add_pin(name, m, (x + b[0] - self.bbox[0], y + b[1] - self.bbox[1],
                                    x + b[2] - self.bbox[0], y + b[3] - self.bbox[1]))
        return g


def write(top, path):
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    lib.add(top, *top.dependencies(True))
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    lib.write_gds(str(path))


def write_alone(build, name):
    """A group on its own, every pin labelled, for its own DRC and LVS: --out PATH."""
    ap = argparse.ArgumentParser()
    ap.add_argument("--out", default=f"build/layout/{name}.gds")
    args = ap.parse_args()
    top = gdstk.Cell(name)
    g = build().place(top, 0, 0)
    for pin, items in g.pins.items():
        for metal, b in items:
            label(top, metal, (b[0] + b[2]) / 2, (b[1] + b[3]) / 2, pin)
    write(top, ROOT / args.out)
