# ==============================================================================
# tail.py                    Tail mirror, bias filter and control group
# ==============================================================================

import itertools
import math

import kit

# ------------------------------------------------------------------- devices
UNIT = dict(w="2.5u", l="0.2u", ng=1)      # every mirror unit: diode, tail, code, boost
FOOTER = dict(w="5u", l="0.13u", ng=2)     # its footer: VSS, drain, VSS
RES = dict(w="0.5u", l="38u", b=7)         # XRF: the PCell's l, 8 legs
CAP = dict(w="25.8u", l="25.8u")           # XCF
kit.need("nmos", **UNIT)
kit.need("nmos", **FOOTER)
kit.need("rhigh", **RES)
kit.need("cmim", **CAP)

# Mirror row, one column a unit over its footer: X dummy, D diode, T tail (XTM),
# 2 1 0 code units, B boost. T, 2 and 1 mirror about D; 0 beside it; B faces a dummy.
PATTERN = "X1TT2TTTT2TTBXD0XTT2TTTT2TT1X"
SHARED = {"T": "FT", "2": "FC2"}           # sources joined on gap tracks
FOOT_GATE = {"D": "EN", "T": "EN", "2": "EB2", "1": "EB1", "0": "EB0", "B": "BOOST"}
MIRROR_NETS = ["EN", "EB2", "EB1", "EB0", "BOOST"]   # top tracks of the channel

# Logic row, left to right: name, kind, size, strip nets (- internal), gates as
# (net, fingers, lane, level). A lane is a strip index; one past the last is outside.
P1 = dict(w="1u", l="0.13u", ng=1)
N05 = dict(w="0.5u", l="0.13u", ng=1)
P2 = dict(w="2u", l="0.13u", ng=2)         # NAND pull-ups, parallel
N2 = dict(w="2u", l="0.13u", ng=2)         # NAND pull-downs, in series
BYPASS = dict(w="10u", l="0.13u", ng=4)
LOGIC = [
    ("XBYP", "pmos", BYPASS, "IBIAS NBIAS IBIAS NBIAS IBIAS", [("BDB", (0, 1, 2, 3), 5, 1)]),
    ("XB3P", "pmos", P1, "BDB VDD", [("BD", (0,), 1, 1)]),
    ("XB2P", "pmos", P1, "BD VDD", [("BB1", (0,), 1, 1)]),
    ("XB1P", "pmos", dict(w="0.3u", l="2u", ng=1), "BB1 VDD", [("BOOST", (0,), 1, 1)]),
    ("XB1N", "nmos", N05, "BB1 VSS", [("BOOST", (0,), 1, 1)]),
    ("XB2N", "nmos", N05, "BD VSS", [("BB1", (0,), 1, 1)]),
    ("XB3N", "nmos", N05, "BDB VSS", [("BD", (0,), 1, 1)]),
    ("XBYN", "nmos", BYPASS, "IBIAS NBIAS IBIAS NBIAS IBIAS", [("BD", (0, 1, 2, 3), 5, 1)]),
    ("XHLD", "nmos", dict(w="1u", l="0.13u", ng=1), "NBIAS VSS", [("ENB", (0,), 1, 1)]),
    ("XSNK", "nmos", dict(w="2u", l="0.13u", ng=1), "IBIAS VSS", [("ENB", (0,), 1, 1)]),
    ("XIEN", "nmos", N05, "ENB VSS", [("EN", (0,), 1, 1)]),
    ("XIEP", "pmos", P1, "ENB VDD", [("EN", (0,), 1, 1)]),
    ("XA0P", "pmos", P2, "VDD EB0N VDD", [("EN", (0,), 0, 1), ("B0", (1,), 2, 1)]),
    ("XI0P", "pmos", P1, "EB0 VDD", [("EB0N", (0,), 1, 1)]),
    ("XI0N", "nmos", N05, "EB0 VSS", [("EB0N", (0,), 1, 1)]),
    ("XA0N", "nmos", N2, "VSS - EB0N", [("B0", (0,), 0, 1), ("EN", (1,), 1, 2)]),
    ("XA1N", "nmos", N2, "VSS - EB1N", [("B1", (0,), 0, 1), ("EN", (1,), 1, 2)]),
    ("XI1N", "nmos", N05, "EB1 VSS", [("EB1N", (0,), 1, 1)]),
    ("XI1P", "pmos", P1, "EB1 VDD", [("EB1N", (0,), 1, 1)]),
    ("XA1P", "pmos", P2, "VDD EB1N VDD", [("EN", (0,), 0, 1), ("B1", (1,), 2, 1)]),
    ("XA2P", "pmos", P2, "VDD EB2N VDD", [("EN", (0,), 0, 1), ("B2", (1,), 2, 1)]),
    ("XI2P", "pmos", P1, "EB2 VDD", [("EB2N", (0,), 1, 1)]),
    ("XI2N", "nmos", N05, "EB2 VSS", [("EB2N", (0,), 1, 1)]),
    ("XA2N", "nmos", N2, "VSS - EB2N", [("B2", (0,), 0, 1), ("EN", (1,), 1, 2)]),
]
for _n, _kind, _size, _s, _g in LOGIC:
    kit.need(_kind, **_size)
SUPPLY = {"pmos": "VDD", "nmos": "VSS"}
RIGHT_PINS = ["EN", "BOOST", "B0", "B1", "B2"]      # bottom edge, right of the logic

# ------------------------------------------------------------------- rules and sizes
RING = 0.5                         # substrate-tie ring width
RING_GAP = 0.6                     # ring to the devices inside
PITCH = 1.6                        # mirror column pitch: footer Activ 1.32 + 0.28
GAP = 1.8                          # unit Activ to footer Activ: three gap tracks
BAR_NEAR = 0.15                    # poly bar from Activ: Gat.d, and Cnt.e with the contact centred
BAR_H = 0.41                       # poly bar height
POLY_PAD = kit.CNT_W / 2 + kit.CNT_GAT_ENC   # Cnt.d around a lone contact
PAD = kit.V_W + 2 * kit.V_END      # Metal1/Metal2 under a lone Via1: V1.c1, Mn.c1
PAD_W = 0.32                       # a lone pad's Metal1 width: M1.d with PAD
LAND = 0.5                         # Metal2 landing length beside a via stack: Mn.d with PAD
LEVEL = PAD + kit.M1_S_WIDE + 0.01  # second pad row: M1.e to the first
STRIP_W = 0.21                     # Metal1 on a strip under Via1: V1.a + 2 V1.c
STUB_W = 0.24                      # Metal2 stubs
LANE = 0.51                        # stub pitch: the strip pitch, over STUB_W + Mn.b
TRACK_W = 0.3                      # Metal3 tracks, not wide (Mn.e)
TRACK_PITCH = TRACK_W + kit.MN_S   # Mn.b
TRACK_GAP = 0.6                    # two nets end to end on one track
SPINE_W = 0.3                      # IBIAS and NBIAS Metal2 spines
SPINE_PITCH = 1.0                  # apart: little coupling across the filter
PIN_W = 0.3                        # bottom pins, Metal2
PIN_PITCH = 0.6                    # PIN_W + Mn.b, with margin
VDD_PIN = 1.0                      # room for the top's via stack to Metal5
ACT_GAP = 0.3                      # logic Activ to Activ, same type: Act.b
WELL_GAP = 0.65                    # PMOS to NMOS Activ: NW.c + NW.d
NW_ENC = 0.31                      # NW.c
NTAP_ENC = 0.24                    # NW.e
PSD_ENC = 0.18                     # pSD.c, P+ Activ in NWell
PSD_GATE = 0.30                    # pSD.i, PFET gate ends; pSD.j, NFET gate to a tie
PSD_NTAP = 0.03                    # pSD.d1, to the n-tap
NW_TIE = 0.24                      # NW.f, well to a substrate tie
M1_GAP = kit.M1_S_WIDE             # M1.e
POLY_GAP = 0.21                    # Gat.b, with margin
RAIL_H = 1.0                       # VDD rail with the n-taps: NBL.a width
PTAP_H = 0.5                       # substrate-tie row under the channel
RES_GAP = 0.64                     # resistor's implants to the rail's well
J_M1 = 1.0                         # mA/um, Metal1 at 105 C (process spec 2.15)
J_MN = 2.0                         # mA/um, Metal2 to Metal5
I_TAIL = 1.2                       # mA through TAIL and back through VSS
TAIL_BUS = 1.2                     # each half carries I_TAIL / 2: 0.3 um at J_MN
TAIL_W = kit.TAIL_TRACK            # exit to the pair, over I_TAIL / J_MN
VSS_PIN = 2.0                      # side pins at the VSS bus: the top's 2 um Metal1 wires
SHIFT = 0.05                       # logic offset step
CAP_GAP = 0.6                      # MIM plate (Metal5) to the NBIAS via island: Mn.f
TM1_TAB = kit.TM1_W                # top plate tab, TM1.a
V_END = kit.V_END
assert TAIL_BUS >= I_TAIL / 2 / J_MN and TAIL_W >= I_TAIL / J_MN


def _box(x, y, w, h=None):
    h = w if h is None else h
    return (x - w / 2, y - h / 2, x + w / 2, y + h / 2)


def _via(cell, via, x, y):
    kit.rect(cell, via, *_box(x, y, kit.V_W))


def _contact(cell, x, y, bx0, bx1):
    """A poly bar over bx0..bx1 centred on y, one contact at x, Metal1 over it."""
    h = BAR_H / 2
    kit.rect(cell, "GatPoly", min(bx0, x - POLY_PAD), y - h, max(bx1, x + POLY_PAD), y + h)
    kit.rect(cell, "Cont", *_box(x, y, kit.CNT_W))
    return kit.rect(cell, "Metal1", *_box(x, y, PAD_W, PAD))


def _strip_via(cell, x, y0, y1):
    """Metal1 widened on a source/drain strip, a Via1 column along it."""
    kit.rect(cell, "Metal1", x - STRIP_W / 2, y0, x + STRIP_W / 2, y1)
    kit.via_column(cell, "Via1", x, y0, y1)


# ------------------------------------------------------------------- channel
class Channel:
    """Metal3 tracks, Metal2 stubs from above (top) or below (bottom)."""

    def __init__(self):
        self.stubs = []            # (net, x, side, y_end, width)
        self.spans = {}            # net: [x, ...] on its track without a stub

    def stub(self, net, x, side, y_end, width=STUB_W):
        self.stubs.append((net, x, side, y_end, width))

    def touch(self, net, x):
        self.spans.setdefault(net, []).append(x)

    def _xs(self, net):
        return [s[1] for s in self.stubs if s[0] == net] + self.spans.get(net, [])

    def assign(self):
        """Mirror nets on top in an order with no stub crossing another; the rest by left edge."""
        nets = sorted({s[0] for s in self.stubs} | set(self.spans))
        rest = sorted((n for n in nets if n not in MIRROR_NETS), key=lambda n: min(self._xs(n)))
        rows = []                                       # below the mirror nets
        for n in rest:
            lo, hi = min(self._xs(n)), max(self._xs(n))
            for row in rows:
                if all(lo > r_hi + TRACK_GAP or hi < r_lo - TRACK_GAP for r_lo, r_hi, _ in row):
                    row.append((lo, hi, n))
                    break
            else:
                rows.append([(lo, hi, n)])
        top = [n for n in MIRROR_NETS if n in nets]
        for order in itertools.permutations(top):
            track = {n: i for i, n in enumerate(order)}
            for i, row in enumerate(rows):
                for _, _, n in row:
                    track[n] = len(order) + i
            if not self._crossings(track):
                self.track = track
                self.n = len(order) + len(rows)
                return
        raise ValueError("channel: every order of the mirror nets crosses a stub")

    def _crossings(self, track):
        out = []
        for a, b in itertools.combinations(self.stubs, 2):
            if a[2] == b[2] or abs(a[1] - b[1]) >= (a[4] + b[4]) / 2 + kit.MN_S:
                continue
            t, u = (a, b) if a[2] == "top" else (b, a)
            if a[0] != b[0] and track[t[0]] >= track[u[0]]:   # the top stub reaches past the bottom one
                out.append((t, u))
        return out

    def y(self, net):
        return self.y0 + TRACK_W / 2 + (self.n - 1 - self.track[net]) * TRACK_PITCH

    @property
    def top(self):
        return self.y0 + self.n * TRACK_PITCH - kit.MN_S

    def draw(self, cell, y_pads):
        """Tracks and stubs; a top stub without an end runs up to y_pads."""
        for net in self.track:
            xs = self._xs(net)
            yc = self.y(net)
            kit.rect(cell, "Metal3", min(xs) - TRACK_W / 2, yc - TRACK_W / 2,
                     max(xs) + TRACK_W / 2, yc + TRACK_W / 2)
        vias = []
        for net, x, side, y_end, w in self.stubs:
            yc = self.y(net)
            if side == "top":
                y1 = y_pads if y_end is None else y_end
                kit.rect(cell, "Metal2", x - w / 2, yc - TRACK_W / 2, x + w / 2, y1)
            else:
                kit.rect(cell, "Metal2", x - w / 2, y_end, x + w / 2, yc + TRACK_W / 2)
            near = [v for v in vias if v[0] == net and abs(v[1] - x) < LANE - 1e-6]
            if near:                                    # one net from both sides: bridged, one via
                xv = near[0][1]
                kit.rect(cell, "Metal2", min(x, xv) - w / 2, yc - TRACK_W / 2,
                         max(x, xv) + w / 2, yc + TRACK_W / 2)
                continue
            vias.append((net, x))
            _via(cell, "Via2", x, yc)


# ------------------------------------------------------------------- logic row
class Device:
    """A logic PCell placed with its Activ top on the row line."""

    def __init__(self, name, kind, size, strips, gates):
        self.name, self.kind = name, kind
        self.cell = kit.pcell(kind, **size)
        self.g = kit.mos_geometry(self.cell)
        self.nets = strips.split()
        self.gates = gates
        assert len(self.nets) == len(self.g.strips), name
        a = self.g.active
        self.aw, self.h = a[2] - a[0], a[3] - a[1]
        self.sx = [(s[0] + s[2]) / 2 - a[0] for s in self.g.strips]
        self.gx = [(g[0] - a[0], g[2] - a[0]) for g in self.g.gates]
        lanes, m1, poly = [], [], [(0.0, self.aw)]
        for i, net in enumerate(self.nets):
            if net not in (SUPPLY[kind], "-"):
                lanes.append(self.sx[i])
                m1.append((self.sx[i] - STRIP_W / 2, self.sx[i] + STRIP_W / 2))
        for net, fingers, lane, level in gates:
            lx = self.lane(lane)
            cx = self._contact_x(fingers, lx)
            lanes.append(lx)
            m1.append((min(cx - PAD_W / 2, lx - PAD / 2), max(cx + PAD_W / 2, lx + PAD / 2)))
            poly.append((min(self.gx[fingers[0]][0], cx - POLY_PAD),
                         max(self.gx[fingers[-1]][1], cx + POLY_PAD)))
        self.lanes = (min(lanes), max(lanes))
        self.m1 = (min(b[0] for b in m1), max(b[1] for b in m1))
        self.poly = (min(b[0] for b in poly), max(b[1] for b in poly))
        pads = BAR_NEAR + BAR_H / 2 + (max(g[3] for g in gates) - 1) * LEVEL + PAD / 2
        if kind == "pmos":                                # clearances from the Activ top
            self.below = self.h + PSD_GATE + PSD_NTAP     # to the rail's n-tap
            self.above = max(pads + M1_GAP, NW_ENC + NW_TIE)   # to the substrate-tie row
        else:
            self.below = self.h + pads + M1_GAP          # to the rail, M1.e
            self.above = PSD_GATE + kit.PSD_ACT_ENC

    def lane(self, i):
        if i < len(self.sx):
            return self.sx[i]
        return self.sx[-1] + LANE * (i - len(self.sx) + 1)

    def _contact_x(self, fingers, lx):
        cs = [(self.gx[f][0] + self.gx[f][1]) / 2 for f in fingers]
        return min(cs, key=lambda c: abs(c - lx))

    def draw(self, cell, ch, x0, y_top, y_rail, y_ptap):
        a = self.g.active
        cell.add(kit.gdstk.Reference(self.cell, (kit.snap(x0 - a[0]), kit.snap(y_top - self.h - a[1]))))
        y_bot = y_top - self.h
        up = self.kind == "pmos"                          # PMOS pads above, NMOS below
        for i, net in enumerate(self.nets):
            x = x0 + self.sx[i]
            s = self.g.strips[i]
            sw = (s[2] - s[0]) / 2
            if net == "VDD":                              # down to the rail
                kit.rect(cell, "Metal1", x - sw, y_rail, x + sw, y_bot + 0.05)
            elif net == "VSS":                            # up to the substrate-tie row
                kit.rect(cell, "Metal1", x - sw, y_top - 0.05, x + sw, y_ptap)
            elif net != "-":
                ext = max(0.0, kit.M1_AREA / STRIP_W - self.h)   # M1.d, away from the pads
                kit.rect(cell, "Metal1", x - STRIP_W / 2, y_bot - (ext if up else 0),
                         x + STRIP_W / 2, y_top + (0 if up else ext))
                kit.via_column(cell, "Via1", x, y_bot, y_top)
                ch.stub(net, x, "bottom", y_bot)
        for net, fingers, lane, level in self.gates:
            lx = x0 + self.lane(lane)
            cx = x0 + self._contact_x(fingers, lx - x0)
            d = BAR_NEAR + BAR_H / 2 + (level - 1) * LEVEL
            y = y_top + d if up else y_bot - d
            for f in fingers:
                g0, g1 = x0 + self.gx[f][0], x0 + self.gx[f][1]
                if level > 1:                             # poly on to the second row
                    ye = y_top if up else y_bot
                    kit.rect(cell, "GatPoly", g0, min(ye, y), g1, max(ye, y))
            f0, f1 = x0 + self.gx[fingers[0]][0], x0 + self.gx[fingers[-1]][1]
            _contact(cell, cx, y, f0, f1)
            kit.rect(cell, "Metal1", min(cx, lx) - PAD / 2, y - PAD / 2, max(cx, lx) + PAD / 2, y + PAD / 2)
            _via(cell, "Via1", lx, y)
            ch.stub(net, lx, "bottom", y - PAD / 2)


def _place_logic(devs, x_start):
    """Devices left to right, each as close as its lanes, Metal1, poly and wells allow."""
    xs = [x_start]
    for p, d in zip(devs, devs[1:]):
        xp = xs[-1]
        gap = ACT_GAP if p.kind == d.kind else WELL_GAP
        x = max(xp + p.aw + gap,
                xp + p.lanes[1] + LANE - d.lanes[0],
                xp + p.m1[1] + M1_GAP - d.m1[0],
                xp + p.poly[1] + POLY_GAP - d.poly[0])
        xs.append(kit.snap_up(x))
    return xs


def _row(devs, x0, xcol, x_ci, x_cn, y_l, rail, ptap):
    """Logic row, its right pins and the channel; raises ValueError if stubs cross."""
    dxs = _place_logic(devs, x0)
    x_logic = dxs[-1] + devs[-1].aw
    cell = kit.gdstk.Cell("vco_tail_core")
    ch = Channel()

    # ------------------------------------------------------------- logic
    for d, x in zip(devs, dxs):
        d.draw(cell, ch, x, y_l, rail[1], ptap[0] + 0.1)
    wells = []                                            # runs of PMOS: x0, x1, last index, tallest
    for i, (d, x) in enumerate(zip(devs, dxs)):
        if d.kind == "pmos":
            if wells and wells[-1][2] == i - 1:
                wells[-1] = (wells[-1][0], x + d.aw, i, max(wells[-1][3], d.h))
            else:
                wells.append((x, x + d.aw, i, d.h))
    for w0, w1, _, h in wells:
        kit.rect(cell, "NWell", w0 - NW_ENC, rail[0] - NTAP_ENC, w1 + NW_ENC, y_l + NW_ENC)
        kit.rect(cell, "pSD", w0 - PSD_ENC, y_l - h - PSD_GATE, w1 + PSD_ENC, y_l + PSD_GATE)
        tap = (w0 - NW_ENC + NTAP_ENC, rail[0], w1 + NW_ENC - NTAP_ENC, rail[1])
        kit.rect(cell, "Activ", *tap)
        kit.cuts(cell, "Cont", tap, kit.CNT_W, kit.CNT_S, kit.CNT_S_ARRAY, kit.CNT_ACT_ENC)

    # ------------------------------------------------------------- pins right of the logic
    lanes = {}
    x = x_logic + PIN_PITCH
    for name in RIGHT_PINS:
        if name in MIRROR_NETS:                           # between mirror columns
            while min(abs(x - c) for c in xcol) < (STUB_W + PIN_W) / 2 + kit.MN_S + 0.05:
                x = kit.snap(x + 0.05)
        lanes[name] = x
        ch.stub(name, x, "bottom", 0.0, PIN_W)
        x = kit.snap(x + PIN_PITCH)
    space = kit.wide_space("Metal2", VDD_PIN, rail[1])   # Mn.e beside the VDD drop
    x_vdd = kit.snap_up(x - PIN_PITCH + PIN_W / 2 + space + VDD_PIN / 2)
    kit.rect(cell, "Metal1", wells[0][0] - NW_ENC, rail[0], x_vdd + VDD_PIN / 2, rail[1])
    kit.rect(cell, "Metal2", x_vdd - VDD_PIN / 2, 0, x_vdd + VDD_PIN / 2, rail[1])
    kit.cuts(cell, "Via1", (x_vdd - VDD_PIN / 2, rail[0], x_vdd + VDD_PIN / 2, rail[1]),
             kit.V_W, kit.V_S, kit.V_S_ARRAY, V_END)

    # ------------------------------------------------------------- mirror footer gates, spines
    for k, role in enumerate(PATTERN):
        if role != "X":
            ch.stub(FOOT_GATE[role], xcol[k], "top", None)
    ch.touch("IBIAS", x_ci)
    ch.touch("NBIAS", x_cn)
    ch.assign()
    return cell, ch, lanes, x_vdd


# ------------------------------------------------------------------- build
def build():
    unit, foot = kit.pcell("nmos", **UNIT), kit.pcell("nmos", **FOOTER)
    ug, fg = kit.mos_geometry(unit), kit.mos_geometry(foot)
    res, cap = kit.pcell("rhigh", **RES), kit.pcell("cmim", **CAP)
    u_s = [(s[0] + s[2]) / 2 for s in ug.strips]
    f_s = [(s[0] + s[2]) / 2 for s in fg.strips]
    drain_dx = u_s[1] - u_s[0]                            # unit drain right of its source
    u_gate = (ug.gates[0][0] - u_s[0], ug.gates[0][2] - u_s[0])
    f_gates = [(g[0] - f_s[1], g[2] - f_s[1]) for g in fg.gates]
    f_vss = [(s[0] - f_s[1], s[2] - f_s[1]) for s in (fg.strips[0], fg.strips[2])]
    u_h = ug.active[3] - ug.active[1]
    f_h = fg.active[3] - fg.active[1]
    cap_m5 = kit.layer_boxes(cap, "Metal5")[0]
    cap_tm1 = kit.layer_boxes(cap, "TopMetal1")[0]
    res_bb = res.bounding_box()

    # ------------------------------------------------------------- x frame
    x_cap = -cap_m5[0]                                    # plate's left edge on the ring
    x_cn = kit.snap_up(x_cap + cap_m5[2] + CAP_GAP + TM1_TAB / 2)   # NBIAS spine, via island
    x_ci = x_cn + SPINE_PITCH                             # IBIAS spine
    x_m = x_ci + 0.4                                      # mirror column 0, footer's left edge
    xcol = [x_m + f_s[1] + k * PITCH for k in range(len(PATTERN))]

    # ------------------------------------------------------------- y frame, bottom up
    y_res = RING + RING_GAP                               # resistor, legs along x
    res_h = res_bb[1][0] - res_bb[0][0]
    y_rail = kit.snap(y_res + res_h + RES_GAP)
    rail = (y_rail, y_rail + RAIL_H)
    devs = [Device(*row) for row in LOGIC]
    y_l = kit.snap_up(rail[1] + max(d.below for d in devs))        # logic Activ tops
    y_tie = kit.snap_up(y_l + max(d.above for d in devs))          # substrate-tie row
    ptap = (y_tie, y_tie + PTAP_H)
    y_ch = ptap[1] + 0.1

    for step in range(int(PITCH / SHIFT)):               # logic slid until no stub crosses
        try:
            x0 = x_ci + SPINE_W / 2 + LANE + step * SHIFT
            cell, ch, lanes, x_vdd = _row(devs, x0, xcol, x_ci, x_cn, y_l, rail, ptap)
            break
        except ValueError:
            continue
    else:
        raise ValueError("tail: no logic offset clears the channel")
    ch.y0 = y_ch
    y_fp = ch.top + 0.25 + PAD / 2                        # footer gate pads
    y_f = y_fp + BAR_NEAR + BAR_H / 2                     # footer Activ bottom
    y_u = y_f + f_h + GAP                                 # unit Activ bottom
    y_gp = y_u - BAR_NEAR - BAR_H / 2                     # unit gate pads in the gap, IBIAS track
    y_nb = y_u + u_h + BAR_NEAR + BAR_H / 2               # NBIAS line
    bus = (y_nb + PAD / 2 + 0.3, y_nb + PAD / 2 + 0.3 + TAIL_BUS)
    height = kit.snap_up(bus[1] + 0.4 + RING)
    h_n = max(d.h for d in devs if d.kind == "nmos")
    assert max(height - RING - y_u, y_f + f_h - ptap[1], ptap[0] - (y_l - h_n)) <= kit.LU_TIE_DIST
    assert y_l - rail[1] <= kit.LU_TIE_DIST                      # LU.a, PMOS to the n-taps
    ch.draw(cell, y_fp + PAD / 2)
    gap_y = {"IBIAS": y_gp, "FT": y_gp - TRACK_PITCH, "FC2": y_gp - 2 * TRACK_PITCH}

    # ------------------------------------------------------------- mirror
    for k, role in enumerate(PATTERN):
        xc = xcol[k]
        xd = xc + drain_dx
        cell.add(kit.gdstk.Reference(unit, (kit.snap(xc - u_s[0]), kit.snap(y_u - ug.active[1]))))
        cell.add(kit.gdstk.Reference(foot, (kit.snap(xc - f_s[1]), kit.snap(y_f - fg.active[1]))))
        # source down to the footer's drain
        _strip_via(cell, xc, y_u, y_u + u_h)
        _strip_via(cell, xc, y_f, y_f + f_h)
        kit.rect(cell, "Metal2", xc - STUB_W / 2, y_f + V_END, xc + STUB_W / 2, y_u + u_h)
        if role in SHARED:
            _via(cell, "Via2", xc, gap_y[SHARED[role]])
        # drain up to TAIL
        if role in "T210B":
            _strip_via(cell, xd, y_u, y_u + u_h)
            kit.rect(cell, "Metal2", xd - STUB_W / 2, y_u, xd + STUB_W / 2, bus[1])
            kit.via_column(cell, "Via2", xd, bus[0], bus[1])
        # unit gate: NBIAS above, or a pad in the gap
        g0, g1 = xc + u_gate[0], xc + u_gate[1]
        if role in "T210":
            _contact(cell, (g0 + g1) / 2, y_nb, g0, g1)
        else:
            pad = _contact(cell, xd, y_gp, g0, xd)
            if role == "D":                               # drain to its gate
                kit.rect(cell, "Metal1", xd - STRIP_W / 2, pad[3] - 0.05, xd + STRIP_W / 2, y_u)
            if role in "DB":
                kit.via_stack(cell, "Metal1", "Metal3", *_box(xd, y_gp, PAD))
                kit.rect(cell, "Metal2", xd - PAD / 2, y_gp - PAD / 2, xd - PAD / 2 + LAND, y_gp + PAD / 2)
            else:                                         # dummy: all on VSS
                kit.rect(cell, "Metal1", xc - STRIP_W / 2, pad[1], pad[2], y_u)
        # footer gate, footer VSS strips down to the tie row
        fp = _contact(cell, xc, y_fp, xc + f_gates[0][0], xc + f_gates[1][1])
        for v0, v1 in f_vss:
            kit.rect(cell, "Metal1", xc + v0, ptap[1] - 0.1, xc + v1, y_f + 0.05)
            xv = xc + (v0 + v1) / 2                       # up to the VSS bus
            kit.rect(cell, "Metal1", xv - STRIP_W / 2, y_f, xv + STRIP_W / 2, y_f + f_h)
            for metal, via in (("Metal2", "Via1"), ("Metal3", "Via2"), ("Metal4", "Via3")):
                kit.rect(cell, metal, xv - STUB_W / 2, y_f, xv + STUB_W / 2, y_f + f_h)
                kit.via_column(cell, via, xv, y_f, y_f + f_h)
        if role == "X":
            kit.rect(cell, "Metal1", xc + f_vss[0][0], fp[1], xc + f_vss[1][1], fp[3])
            kit.rect(cell, "Metal1", xc - kit.CNT_W / 2 - V_END, fp[3] - 0.05, xc + kit.CNT_W / 2 + V_END, y_f)
        else:
            _via(cell, "Via1", xc, y_fp)

    # gap tracks
    for net, roles in (("FT", "T"), ("FC2", "2")):
        xs = [xcol[k] for k, r in enumerate(PATTERN) if r in roles]
        kit.rect(cell, "Metal3", min(xs) - TRACK_W / 2, gap_y[net] - TRACK_W / 2,
                 max(xs) + TRACK_W / 2, gap_y[net] + TRACK_W / 2)
    x_diode = xcol[PATTERN.index("D")] + drain_dx
    kit.rect(cell, "Metal3", x_ci - SPINE_W / 2, y_gp - TRACK_W / 2, x_diode + PAD / 2, y_gp + TRACK_W / 2)

    # NBIAS line and TAIL bus
    nb = [xcol[k] + sum(u_gate) / 2 for k, r in enumerate(PATTERN) if r in "T210"]
    kit.rect(cell, "Metal1", x_cn - PAD / 2, y_nb - PAD / 2, max(nb) + PAD / 2, y_nb + PAD / 2)
    td = [xcol[k] + drain_dx for k, r in enumerate(PATTERN) if r in "T210B"]
    kit.rect(cell, "Metal3", min(td) - 0.3, bus[0], max(td) + 0.3, bus[1])

    # ------------------------------------------------------------- IBIAS and NBIAS spines
    kit.rect(cell, "Metal2", x_cn - SPINE_W / 2, 0, x_cn + SPINE_W / 2, y_nb + PAD / 2)
    _via(cell, "Via1", x_cn, y_nb)
    kit.rect(cell, "Metal2", x_ci - SPINE_W / 2, 0, x_ci + SPINE_W / 2, y_gp + TRACK_W / 2)
    _via(cell, "Via2", x_ci, y_gp)
    for net, x in (("NBIAS", x_cn), ("IBIAS", x_ci)):
        _via(cell, "Via2", x, ch.y(net))

    # ------------------------------------------------------------- filter resistor, terminals left
    xr = kit.snap(x_ci + SPINE_W / 2 + 0.5 - res_bb[0][1])   # turned clockwise: x' = y
    yr = kit.snap(y_res + res_bb[1][0])                      # y' = -x
    cell.add(kit.gdstk.Reference(res, (xr, yr), rotation=-math.pi / 2))
    terms = [(xr + b[1], yr - b[2], xr + b[3], yr - b[0]) for b in kit.layer_boxes(res, "Metal1")]
    terms.sort(key=lambda b: -b[1])
    for b, x in zip(terms, (x_ci, x_cn)):                 # upper leg IBIAS, lower NBIAS
        kit.rect(cell, "Metal1", x - PAD / 2, b[1], b[2], b[3])
        _via(cell, "Via1", x, (b[1] + b[3]) / 2)

    # ------------------------------------------------------------- filter capacitor
    y_cap = kit.snap(height / 2 - (cap_m5[1] + cap_m5[3]) / 2)
    cell.add(kit.gdstk.Reference(cap, (x_cap, y_cap)))
    yn = ch.y("NBIAS")                                    # top plate to NBIAS
    kit.rect(cell, "TopMetal1", x_cap + cap_tm1[2] - TM1_TAB, yn - TM1_TAB / 2,
             x_cn + TM1_TAB / 2, yn + TM1_TAB / 2)
    kit.via_stack(cell, "Metal5", "TopMetal1", *_box(x_cn, yn, TM1_TAB))
    kit.via_stack(cell, "Metal3", "Metal5", *_box(x_cn, yn, 0.6, TRACK_W))
    kit.via_stack(cell, "Metal1", "Metal5", 0.05, y_cap + cap_m5[1] + 0.5, RING - 0.05,
                  y_cap + cap_m5[3] - 0.5)                # bottom plate to the ring, VSS

    # ------------------------------------------------------------- ties
    x_right = xcol[-1] + max(f_s[1], ug.active[2] - u_s[0])
    width = kit.snap_up(max(x_vdd + VDD_PIN / 2, x_right) + RING_GAP + RING)
    kit.ptap_ring(cell, 0, 0, width, height, RING)
    kit.ptap(cell, RING, ptap[0], width - RING, ptap[1])
    vss = (y_f, y_f + f_h)                                # tail current's return, Metal4
    kit.rect(cell, "Metal4", 0.05, vss[0], width - 0.05, vss[1])
    kit.via_stack(cell, "Metal1", "Metal4", width - RING + 0.05, vss[0], width - 0.05, vss[1])
    assert vss[0] >= y_cap + cap_m5[1] + 0.5 and vss[1] <= y_cap + cap_m5[3] - 0.5   # on the plate's stack
    assert vss[0] - (yn + TRACK_W / 2) >= kit.wide_space("Metal4", f_h, width)     # NBIAS island
    assert I_TAIL <= J_MN * f_h and I_TAIL / 2 <= J_M1 * VSS_PIN

    # ------------------------------------------------------------- TAIL exit, group
    ax = kit.snap(width / 2)
    assert min(td) <= ax - TAIL_W / 2 and ax + TAIL_W / 2 <= max(td)
    kit.rect(cell, "Metal3", ax - TAIL_W / 2, bus[0], ax + TAIL_W / 2, height)
    g = kit.Group(cell, {}, (0.0, 0.0, width, height))
    g.add_pin("TAIL", "Metal3", (ax - TAIL_W / 2, height - TAIL_W, ax + TAIL_W / 2, height))
    for name, x in (("NBIAS", x_cn), ("IBIAS", x_ci)):
        g.add_pin(name, "Metal2", (x - SPINE_W / 2, 0, x + SPINE_W / 2, RING))
    for name, x in lanes.items():
        g.add_pin(name, "Metal2", (x - PIN_W / 2, 0, x + PIN_W / 2, RING))
    g.add_pin("VDD", "Metal2", (x_vdd - VDD_PIN / 2, 0, x_vdd + VDD_PIN / 2, RING))
    yv = (vss[0] + vss[1]) / 2                            # side columns of the ring, at the bus
    g.add_pin("VSS", "Metal1", (0, yv - VSS_PIN / 2, RING, yv + VSS_PIN / 2))
    g.add_pin("VSS", "Metal1", (width - RING, yv - VSS_PIN / 2, width, yv + VSS_PIN / 2))
    return g


# ------------------------------------------------------------------- alone, for checks
if __name__ == "__main__":
    kit.write_alone(build, "vco_tail")
