# ==============================================================================
# bank.py                    Tank MIM bank and varactors
# ==============================================================================
# x from the TP/TN axis, y from the bank's lower edge. The TN half (x > 0) is drawn once and
# placed again as its mirror image for TP, cuts included; only the switches, on the axis, are
# drawn whole.

import math

import kit

# ------------------------------------------------------------------- trim counts
N_FIXED = 5                        # unit MIMs a side, trimmed after extraction

# ------------------------------------------------------------------- devices
UNIT = dict(w="7.6u", l="7.6u")                 # cap_cmim, switched, fixed and dummy units
FINE = dict(w="3.6u", l="3.6u")                 # cap_cmim, fine trim
SWITCH = dict(w="20u", l="0.13u", ng=5)         # XSW: odd count, MP and MN strips alike
BIAS = dict(w="0.5u", l="68u", b=0)             # XRP, XRN
VARACTOR = dict(w="60u", l="0.5u", ng=24)       # XVN (XVP its image)
INV_N = dict(w="0.5u", l="0.13u", ng=1)         # XI0N.. a side
INV_P = dict(w="1u", l="0.13u", ng=1)
for _kind, _p in (("cmim", UNIT), ("cmim", FINE), ("nmos", SWITCH), ("rhigh", BIAS),
                  ("pmos", VARACTOR), ("nmos", INV_N), ("pmos", INV_P)):
    kit.need(_kind, **_p)

# ------------------------------------------------------------------- array
# Slot (r, c): col 0 the switched units, cols 1 and 2 fixed and fine, col 3 and rows -1 and 8
# dummies (both plates VSS). Row 7 is the band group's place (step 6): its bottom plates only.
ROWS = 7                           # one switched unit a row
BAND_ROW = 7
ROW_BIT = ["B2", "B1", "B2", "B0", "B2", "B1", "B2"]   # each bit centred on row 3
FINE_SLOTS = {(2, 1): (0, 1), (4, 1): ()}             # 2 fine MIMs a side, trimmed: quadrants ll lr ul ur
FIXED = [(3, 1), (3, 2), (2, 2), (4, 2), (1, 1), (5, 1)]
X0 = 8.5                           # axis to col 0's MIM
PITCH = 9.4                        # 7.6 MIM, MIM.c rims, Mn.f
MIM = 7.6
RIM = 0.6                          # the PCell's Metal5 margin
Y_ROW0 = 20.4                      # row 0's MIM; row -1 at 11.0
FINE_PITCH = 4.2                   # 3.6 + MIM.b
BRIDGE = 3.0                       # Metal5 between VSS plates
OUTER = 44.3                       # col 3's outer MIM edge
HALF = 47.8                        # outer bar 3.0, ring 0.5
HEIGHT = 105.5                     # row 8's bar 104.5, ring gap 0.5, ring 0.5

# ------------------------------------------------------------------- TP / TN metal
SPINE = (4.3, 6.8)                 # TopMetal1 spine, TM1.b from col 0's plate
STRAP_Y = 1.7                      # row strap centre above its MIM's edge, 2 um tall
STRAP_END = 34.88                  # col 2's plate, 0.02 inside
RAIL = (4.3, 16.1)                 # TopMetal2 over the spine and col 0
SHEET = 7.4                        # TopMetal2 over a row: PITCH less TM2.b

# ------------------------------------------------------------------- channel
SW_HALF = 2.0                      # switch fingers across the axis, 4 um
GATE_POLY = (2.16, 2.46)           # gate bar at each end: Cnt.e from the Activ
GATE_M1 = (2.205, 2.415)
JUMP = 1.85                        # gate jumper above the row's centre, Mn.e clear of the stubs
STUBS = (1.70, 1.29, 0.88)         # Via1 on each strip's end, a third of 9 ohm
STUB_M2 = (0.735, 1.845)
EXIT_W = 0.6                       # MP/MN exits, Metal2
STACK = (5.9, 7.9)                 # exit up to col 0's Metal5: 2 x 3 um, 24 cuts a level
B_LINE = {"B0": 0.9, "B1": 1.4, "B2": 1.9}        # Metal3, up to the gate jumpers
BN_LINE = {"B0": 2.85, "B1": 3.35, "B2": 3.85}    # Metal1, up to the resistors' BN bars
BAND_LINES = (2.4, 4.35)           # BAND (Metal3) and its complement (Metal1), step 6
TIE = (4.9, 5.4)                   # substrate ties, LU.b to the switches
RES_X = 9.3                        # row 0's resistor centre, then 1.4 a row (SalBlock + Sal.b)
RES_Y = 18.4                       # resistor body's lower end

# ------------------------------------------------------------------- bottom
BUNDLE = {"B0": 1.15, "B1": 1.75, "B2": 2.35, "B0N": 2.95, "B1N": 3.55, "B2N": 4.15, "VTUNE": 4.75}
PIN_X = {"B0": 42.3, "B1": 43.3, "B2": 44.3, "VTUNE": 45.3, "VDD": 46.3}   # Metal3 to the edge
INV_X = {"B2": 33.2, "B1": 35.6, "B0": 38.0}      # inverter Activ, left edge
INV_Y = (5.8, 7.2)                 # NMOS and PMOS Activ: NW.d, gate contact between
VDD_Y = (9.0, 9.5)                 # VDD Metal1 over the inverters' n-tap
VAR_X, VAR_Y = 7.7, 6.2            # varactor Activ
VAR_TM1_TOP = 8.36                 # varactor's TopMetal1: TM1.b below the dummy row's tabs
VT_JUMP = 28.595                   # VTUNE Metal2 up into the gate line, flush with its end (M2.b)
VT_BAR = (1.0, 5.95)               # VTUNE Metal4 and Metal5, varactor to varactor


def _slot(r, c):
    x, y = X0 + c * PITCH, Y_ROW0 + r * PITCH
    return (x, y, x + MIM, y + MIM)


def _kind(r, c):
    if r == BAND_ROW and c < 3:
        return "E"                                        # Metal5 alone until step 6
    if r < 0 or r > BAND_ROW or c == 3:
        return "D"
    if c == 0:
        return "S"
    return "T" if (r, c) in FINE_SLOTS else "F"


def _ntap(cell, x0, y0, x1, y1):
    """An n-well tie; the caller draws the well."""
    return kit.ptap(cell, x0, y0, x1, y1, implant=None)


# ------------------------------------------------------------------- MIM array, one half
def _array(cell, unit, fine):
    slots = [(r, c) for r in range(-1, BAND_ROW + 2) for c in range(4)]
    vss = {(r, c) for r, c in slots if _kind(r, c) != "S"}
    for r, c in slots:
        k, m = _kind(r, c), _slot(r, c)
        rim = 0.7 if k == "T" else RIM
        kit.rect(cell, "Metal5", m[0] - rim, m[1] - rim, m[2] + rim, m[3] + rim)
        if k in "SD" or (r, c) in FIXED[:N_FIXED]:
            kit.place(cell, unit, m[0], m[1])
        for q in FINE_SLOTS.get((r, c), ()):
            fx, fy = m[0] - 0.1 + (q % 2) * FINE_PITCH, m[1] - 0.1 + (q // 2) * FINE_PITCH
            kit.place(cell, fine, fx, fy)
            if q >= 2:                                    # upper pair down to the strap
                kit.rect(cell, "TopMetal1", fx + 0.8, m[1] + STRAP_Y - 1.0, fx + 2.8, fy + 2.8)
        if k == "D":                                      # top plate to its own Metal5
            xc, yc = (m[0] + m[2]) / 2, (m[1] + m[3]) / 2
            if r < 0:
                kit.rect(cell, "TopMetal1", xc - 0.85, m[1] - 1.0, xc + 0.85, m[1] + 0.5)
                kit.rect(cell, "TopVia1", xc - 0.21, m[1] - 0.58, xc + 0.21, m[1] - 0.16)
            elif r > BAND_ROW:
                kit.rect(cell, "TopMetal1", xc - 0.85, m[3] - 0.5, xc + 0.85, m[3] + 1.0)
                kit.rect(cell, "TopVia1", xc - 0.21, m[3] + 0.16, xc + 0.21, m[3] + 0.58)
            else:
                kit.rect(cell, "TopMetal1", m[2] - 0.5, yc - 0.85, m[2] + 1.0, yc + 0.85)
                kit.rect(cell, "TopVia1", m[2] + 0.16, yc - 0.21, m[2] + 0.58, yc + 0.21)
        if (r, c) in vss and (r, c + 1) in vss:           # bridges to VSS neighbours
            yc = (m[1] + m[3]) / 2
            kit.rect(cell, "Metal5", m[2], yc - BRIDGE / 2, m[2] + PITCH - MIM, yc + BRIDGE / 2)
        if (r, c) in vss and (r + 1, c) in vss:
            xc = (m[0] + m[2]) / 2
            kit.rect(cell, "Metal5", xc - BRIDGE / 2, m[3], xc + BRIDGE / 2, m[3] + PITCH - MIM)
    kit.rect(cell, "Metal5", X0 - RIM, 9.7, OUTER + 3.0, 11.0)            # row -1's bar
    kit.rect(cell, "Metal5", X0 - RIM, 103.2, OUTER + 3.0, 104.5)         # row 8's bar
    kit.rect(cell, "Metal5", OUTER, 9.7, OUTER + 3.0, 104.5)              # outer bar
    kit.via_stack(cell, "Metal1", "Metal5", OUTER + 0.8, 11.0, HALF - 0.5, 103.2)   # to the ring
    kit.rect(cell, "Metal5", 0.0, 10.4, X0 - RIM, 19.2)   # VSS across the axis at rows -1 and 8:
    kit.rect(cell, "Metal5", 0.0, 95.0, X0 - RIM, 103.8)  # the fixed units' return, TP to TN


# ------------------------------------------------------------------- TP / TN, one half
def _tank(cell):
    kit.rect(cell, "TopMetal1", SPINE[0], VAR_Y, SPINE[1], HEIGHT)
    kit.rect(cell, "TopMetal2", RAIL[0], VAR_Y, RAIL[1], HEIGHT)
    kit.cuts(cell, "TopVia2", (SPINE[0], VAR_TM1_TOP, SPINE[1], HEIGHT), 0.9, 1.06, None, 0.5)
    for r in range(ROWS):
        y = Y_ROW0 + r * PITCH
        kit.rect(cell, "TopMetal1", SPINE[0], y + STRAP_Y - 1.0, STRAP_END, y + STRAP_Y + 1.0)
        kit.rect(cell, "TopMetal2", SPINE[0], y, STRAP_END, y + SHEET)
        for c in range(3):                                # TopVia2 on every MIM plate
            if _kind(r, c) == "S" or (r, c) in FIXED[:N_FIXED]:
                m = _slot(r, c)
                kit.cuts(cell, "TopVia2", (m[0] + 0.02, m[1] + 0.02, m[2] - 0.02, m[3] - 0.02),
                         0.9, 1.06, None, 0.5)


# ------------------------------------------------------------------- varactor, one half
def _varactor(cell, pc):
    geo = kit.mos_geometry(pc)
    x1, y1 = VAR_X + 21.42, VAR_Y + 2.5                      # Activ's far corner
    kit.place(cell, pc, VAR_X, VAR_Y)
    for d in (VAR_X - 1.4, x1 + 0.4):                        # n-taps, pSD.d1 from the Activ
        _ntap(cell, d, VAR_Y, d + 1.0, y1)
        kit.via_stack(cell, "Metal1", "Metal3", d, VAR_Y, d + 1.0, y1)
    kit.rect(cell, "NWell", VAR_X - 1.64, VAR_Y - 0.31, x1 + 1.64, y1 + 0.31)
    for b in geo.strips:                                     # source and drain up to the tank
        x = VAR_X + (b[0] + b[2]) / 2
        kit.rect(cell, "Metal1", x - 0.105, VAR_Y, x + 0.105, y1)
        kit.rect(cell, "Metal2", x - 0.145, VAR_Y, x + 0.145, y1)
        kit.via_column(cell, "Via1", x, VAR_Y, y1)
        kit.via_column(cell, "Via2", x, VAR_Y, y1)
    kit.via_stack(cell, "Metal3", "Metal5", SPINE[0], VAR_Y, x1 + 1.4, y1)
    kit.via_stack(cell, "Metal5", "TopMetal1", SPINE[0], VAR_Y, x1 + 1.4, VAR_TM1_TOP)
    kit.rect(cell, "TopMetal2", SPINE[0], VAR_Y, x1 + 1.4, VAR_TM1_TOP)
    kit.cuts(cell, "TopVia2", (SPINE[0], VAR_Y, x1 + 1.4, VAR_TM1_TOP), 0.9, 1.06, None, 0.5)
    g0, g1 = VAR_X + geo.gates[0][0], VAR_X + geo.gates[-1][2]
    m1 = kit.poly_contact(cell, g0, VAR_Y - 0.56, g1, VAR_Y - 0.15)   # gate line, two rows
    kit.poly_contact(cell, g0, VAR_Y - 0.90, g1, VAR_Y - 0.49)
    kit.rect(cell, "Metal1", m1[0], VAR_Y - 1.155, m1[2], m1[3])
    kit.rect(cell, "Metal3", m1[0], VAR_Y - 1.155, m1[2], VAR_Y - 0.455)
    for x in kit.row(m1[0] + 0.05, m1[2] - 0.05, kit.V_W, kit.V_S):
        for y in (VAR_Y - 0.6, VAR_Y - 1.01):                # up to the VTUNE bar
            for via in ("Via1", "Via2", "Via3"):
                kit.cut(cell, via, x + kit.V_W / 2, y)
    kit.rect(cell, "Metal2", m1[0], VAR_Y - 1.155, m1[2], VAR_Y - 0.455)
    kit.via_stack(cell, "Metal4", "Metal5", 0.0, VT_BAR[0], g1, VT_BAR[1])


# ------------------------------------------------------------------- channel, one half
def _channel(cell, res):
    pads = kit.layer_boxes(res, "Metal1")                    # lower and upper pad
    lo, hi = RES_Y + pads[0][1], RES_Y + pads[1][3]
    top = {}                                                 # line: highest point
    for r in range(ROWS):
        bit, yc = ROW_BIT[r], Y_ROW0 + r * PITCH + MIM / 2
        xr = RES_X + 1.4 * r
        kit.place(cell, res, xr - 0.25, RES_Y)
        kit.rect(cell, "Metal2", STUB_M2[0], yc - EXIT_W / 2, xr + 0.3, yc + EXIT_W / 2)   # exit
        kit.via_stack(cell, "Metal2", "Metal5", STACK[0], yc - 1.5, STACK[1], yc + 1.5)
        kit.cut(cell, "Via1", xr, yc)
        # MP/MN on the resistor's nearer end, BN on its far end
        low = r <= 3
        kit.rect(cell, "Metal1", xr - 0.13, lo - 0.1 if low else yc - 0.3, xr + 0.13, yc + 0.3 if low else hi + 0.1)
        k = ["B2", "B1", "B0"].index(bit)
        ybn = hi + 0.6 + 0.6 * k if low else lo - 0.6 - 0.6 * k
        if low:
            kit.rect(cell, "Metal1", xr - 0.13, hi - 0.2, xr + 0.13, ybn + 0.15)
        else:
            kit.rect(cell, "Metal1", xr - 0.13, ybn - 0.15, xr + 0.13, lo + 0.2)
        kit.rect(cell, "Metal2", min(xr, BN_LINE[bit]) - 0.3, ybn - 0.15, max(xr, BN_LINE[bit]) + 0.3, ybn + 0.15)
        kit.cut(cell, "Via1", xr, ybn)
        kit.cut(cell, "Via1", BN_LINE[bit], ybn)
        top[bit + "N"] = max(top.get(bit + "N", 0.0), ybn + 0.15)
        # gate jumper, this end's gate bar to the B line
        yj = yc + JUMP
        kit.rect(cell, "Metal2", B_LINE[bit] - 0.145, yj - 0.145, GATE_M1[1] + 0.04, yj + 0.145)
        kit.cut(cell, "Via1", (GATE_M1[0] + GATE_M1[1]) / 2, yj)
        kit.cut(cell, "Via2", B_LINE[bit], yj)
        top[bit] = max(top.get(bit, 0.0), yj + 0.145)
    for bit in ("B0", "B1", "B2"):
        kit.rect(cell, "Metal3", B_LINE[bit] - 0.14, BUNDLE[bit] - 0.145, B_LINE[bit] + 0.14, top[bit])
        kit.cut(cell, "Via2", B_LINE[bit], BUNDLE[bit])
        kit.rect(cell, "Metal1", BN_LINE[bit] - 0.13, BUNDLE[bit + "N"] - 0.15, BN_LINE[bit] + 0.13, top[bit + "N"])
        kit.cut(cell, "Via1", BN_LINE[bit], BUNDLE[bit + "N"])
    kit.ptap(cell, TIE[0], 0.5, TIE[1], HEIGHT - 0.5)


# ------------------------------------------------------------------- bottom, one half
def _inverter(cell, pn, pp, x, bit):
    """B-bar inverter, Activ's left edge at x: input from the B bundle, output to its BN bundle."""
    yb, ybn, yp = BUNDLE[bit], BUNDLE[bit + "N"], INV_Y[1]
    kit.place(cell, pn, x, INV_Y[0])
    kit.place(cell, pp, x, yp)
    kit.rect(cell, "GatPoly", x + 0.34, INV_Y[0] + 0.5, x + 0.47, yp)        # gates joined
    yc = 6.75                                                                # between the Activs
    kit.rect(cell, "GatPoly", x - 0.16, yc - 0.15, x + 0.47, yc + 0.15)
    kit.cut(cell, "Cont", x - 0.01, yc)
    kit.rect(cell, "Metal1", x - 0.30, yc - 0.13, x + 0.10, yc + 0.13)      # M1.d
    kit.cut(cell, "Via1", x - 0.045, yc)
    kit.rect(cell, "Metal2", x - 0.55, yc - 0.145, x + 0.10, yc + 0.145)
    kit.cut(cell, "Via2", x - 0.405, yc)
    kit.rect(cell, "Metal3", x - 0.55, yb - 0.145, x - 0.26, yc + 0.145)
    kit.cut(cell, "Via2", x - 0.405, yb)
    xd = x + 0.66                                                            # drains joined
    kit.rect(cell, "Metal1", x + 0.58, INV_Y[0], x + 0.74, yp + 1.0)
    kit.rect(cell, "Metal1", xd - 0.145, yc - 0.13, xd + 0.145, yc + 0.13)
    kit.cut(cell, "Via1", xd, yc)
    kit.rect(cell, "Metal2", xd - 0.145, yc - 0.145, xd + 0.545, yc + 0.145)
    kit.cut(cell, "Via2", xd + 0.4, yc)
    kit.rect(cell, "Metal3", xd + 0.255, ybn - 0.145, xd + 0.545, yc + 0.145)
    kit.cut(cell, "Via2", xd + 0.4, ybn)
    kit.rect(cell, "Metal1", x + 0.07, 0.25, x + 0.23, INV_Y[0] + 0.1)      # source to the ring
    kit.rect(cell, "Metal1", x + 0.07, yp + 0.9, x + 0.23, VDD_Y[0] + 0.1)  # source to VDD


def _bottom(cell, pn, pp):
    for bit in ("B0", "B1", "B2"):
        x = INV_X[bit]
        kit.rect(cell, "Metal2", 0.0, BUNDLE[bit] - 0.15, PIN_X[bit] + 0.25, BUNDLE[bit] + 0.15)
        kit.rect(cell, "Metal2", BN_LINE[bit] - 0.145, BUNDLE[bit + "N"] - 0.15, x + 1.205,
                 BUNDLE[bit + "N"] + 0.15)
        _inverter(cell, pn, pp, x, bit)
    kit.rect(cell, "NWell", 32.89, 6.89, 39.12, VDD_Y[1] + 0.24)
    _ntap(cell, 33.2, VDD_Y[0], 38.81, VDD_Y[1])
    kit.rect(cell, "Metal1", 33.2, VDD_Y[0], PIN_X["VDD"] + 0.25, VDD_Y[1])
    kit.via_stack(cell, "Metal1", "Metal3", PIN_X["VDD"] - 0.25, VDD_Y[0], PIN_X["VDD"] + 0.25, VDD_Y[1])
    kit.rect(cell, "Metal2", VT_JUMP - 0.145, BUNDLE["VTUNE"] - 0.15, PIN_X["VTUNE"] + 0.25, BUNDLE["VTUNE"] + 0.15)
    kit.rect(cell, "Metal2", VT_JUMP - 0.145, BUNDLE["VTUNE"], VT_JUMP + 0.145, VAR_Y - 1.0)   # to the gate line
    for name, x in PIN_X.items():                            # pins: Metal3 to the lower edge
        y = VDD_Y[1] if name == "VDD" else BUNDLE[name] + 0.15
        kit.rect(cell, "Metal3", x - 0.25, 0.0, x + 0.25, y)
        if name != "VDD":
            kit.cut(cell, "Via2", x, BUNDLE[name])


# ------------------------------------------------------------------- switches, on the axis
def _switch(pc):
    """Fingers across the axis, centred on (0, 0): MP's strips end on the left, MN's on the
    right, a half turn apart."""
    cell = kit.gdstk.Cell("vco_bank_switch")
    yc = 0.0
    y0 = yc - 1.425                                          # Activ 2.85 tall
    kit.place(cell, pc, SW_HALF, y0, rotation=math.pi / 2)
    strips = [y0 + 0.15 + 0.51 * k for k in range(6)]
    for s, ys in ((-1, strips[0::2]), (1, strips[1::2])):
        for y in ys:
            kit.rect(cell, "Metal1", s * STUB_M2[0], y - 0.105, s * STUB_M2[1], y + 0.105)
            for x in STUBS:
                kit.cut(cell, "Via1", s * x, y)
        kit.rect(cell, "Metal2", s * STUB_M2[0], min(ys) - 0.145, s * STUB_M2[1], max(ys) + 0.145)
        kit.rect(cell, "GatPoly", s * GATE_POLY[0], y0 + 0.34, s * GATE_POLY[1], y0 + 2.51)
        xg = s * (GATE_POLY[0] + GATE_POLY[1]) / 2
        for y in kit.row(y0 + 0.41, y0 + 2.44, kit.CNT_W, kit.CNT_S):
            kit.rect(cell, "Cont", xg - 0.08, y, xg + 0.08, y + kit.CNT_W)
        kit.rect(cell, "Metal1", s * GATE_M1[0], y0 + 0.36, s * GATE_M1[1], y0 + 2.49)
    return cell


# ------------------------------------------------------------------- group
def build():
    unit, fine = kit.pcell("cmim", **UNIT), kit.pcell("cmim", **FINE)
    sw, res = kit.pcell("nmos", **SWITCH), kit.pcell("rhigh", **BIAS)
    var = kit.pcell("pmos", **VARACTOR)
    pn, pp = kit.pcell("nmos", **INV_N), kit.pcell("pmos", **INV_P)

    half = kit.gdstk.Cell("vco_bank_half")                   # TN's half
    _array(half, unit, fine)
    _tank(half)
    _varactor(half, var)
    _channel(half, res)
    _bottom(half, pn, pp)

    cell = kit.gdstk.Cell("vco_bank_axis")
    kit.place(cell, half, 0.0, 0.0)
    kit.place(cell, half, 0.0, 0.0, mirror=True)             # TP's half
    switch = _switch(sw)
    for r in range(ROWS):
        yc = Y_ROW0 + r * PITCH + MIM / 2
        kit.place(cell, switch, 0.0, yc)
        for s in (-1, 1):                                    # gate bar's Metal1 up to the jumper
            kit.rect(cell, "Metal1", s * GATE_M1[0], yc + 1.06, s * GATE_M1[1], yc + JUMP + 0.195)
    kit.ptap_ring(cell, -HALF, 0.0, HALF, HEIGHT, 0.5)

    group = kit.gdstk.Cell("vco_bank")
    kit.place(group, cell, HALF, 0.0)
    g = kit.Group(group, (0.0, 0.0, 2 * HALF, HEIGHT))
    for name, s in (("TP", -1), ("TN", 1)):                  # coil end (top), pair end (bottom)
        for y0, y1 in ((HEIGHT - 2.5, HEIGHT), (VAR_Y, VAR_Y + 2.5)):
            g.add_pin(name, "TopMetal1", (HALF + min(s * SPINE[0], s * SPINE[1]), y0,
                                          HALF + max(s * SPINE[0], s * SPINE[1]), y1))
            g.add_pin(name, "TopMetal2", (HALF + min(s * RAIL[0], s * RAIL[1]), y0,
                                          HALF + max(s * RAIL[0], s * RAIL[1]), y1))
    for name, x in PIN_X.items():                            # both halves
        for s in (-1, 1):
            g.add_pin(name, "Metal3", (HALF + s * x - 0.25, 0.0, HALF + s * x + 0.25, 1.0))
    g.add_pin("VSS", "Metal1", (0.0, 11.0, 0.5, 103.2))
    g.add_pin("VSS", "Metal1", (2 * HALF - 0.5, 11.0, 2 * HALF, 103.2))
    return g


# ------------------------------------------------------------------- alone, for checks
if __name__ == "__main__":
    kit.write_alone(build, "vco_bankvar")
