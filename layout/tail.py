# ==============================================================================
# tail.py                    Tail mirror, bias filter and control group
# ==============================================================================
# Floorplan (um, origin lower left, 77.04 x 34.0), bottom up:
#   filter resistor (left) | VDD rail, PMOS row, gate gap, NMOS row (right) | tie row
#   Metal3 channel | mirror row: footers, gap tracks, units, NBIAS line | TAIL bus | ROOM
# The filter capacitor stands on the left, over the resistor. The mirror row is drawn
# as its left half and that half's mirror image about the diode column (X_AXIS).

import math

import gdstk

import kit

# ------------------------------------------------------------------- devices
UNIT = dict(w="2.5u", l="0.2u", ng=1)      # mirror unit: diode, tail, code, boost
FOOTER = dict(w="5u", l="0.13u", ng=2)     # its footer: VSS, drain, VSS
RES = dict(w="0.5u", l="38u", b=7)         # XRF: the PCell's l, 8 legs
CAP = dict(w="25.8u", l="25.8u")           # XCF
P1 = dict(w="1u", l="0.13u", ng=1)         # inverter pull-ups
N05 = dict(w="0.5u", l="0.13u", ng=1)      # inverter pull-downs
N1 = dict(w="1u", l="0.13u", ng=1)         # XHLD
N2U = dict(w="2u", l="0.13u", ng=1)        # XSNK
PLONG = dict(w="0.3u", l="2u", ng=1)       # XB1P, slow rise
NAND = dict(w="2u", l="0.13u", ng=2)       # P: two in parallel; N: two in series
BYPASS = dict(w="10u", l="0.13u", ng=4)    # XBYP, XBYN
for _kind, _size in [("nmos", UNIT), ("nmos", FOOTER), ("rhigh", RES), ("cmim", CAP),
                     ("pmos", P1), ("nmos", N05), ("nmos", N1), ("nmos", N2U), ("pmos", PLONG),
                     ("pmos", NAND), ("nmos", NAND), ("pmos", BYPASS), ("nmos", BYPASS)]:
    kit.need(_kind, **_size)

# PCell frames: Activ from (0, 0); l = 0.13 strips at 0.15 + 0.51 k, gates at 0.34 + 0.51 k;
# the unit's (l = 0.2) strips at 0.15 and 0.73, gate 0.34 to 0.54.

# ------------------------------------------------------------------- frame (um)
W, H = 77.04, 34.0                 # ring 0.6 beyond the last footer; the capacitor's height
RING = 0.5                         # substrate-tie ring
ROOM = (28.0, 21.5, 76.0, 33.1)    # empty: regulated leg, band units; a row mirrored about TAIL
BAND_X = 65.57                     # empty: the band's NAND and inverter, its BAND pin at 65.72
# Lines into the room: Metal2 and Metal3 are free over the capacitor, Metal5 over the mirror.

# y, bottom up
RAIL = (1.0, 2.0)                  # VDD rail with its n-taps: NBL.a; NWell 0.24 below, NW.f to the ring
P_TOP = 4.83                       # PMOS Activ tops: XBYP's 2.5 over pSD.i + pSD.d1 from the rail
Y_C = 5.23                         # gate contacts, row C: Cnt.e and M1.b over the PMOS
Y_M = 5.71                         # row M and the links between gates: M1.b under the NMOS
N_BOT = 6.04                       # NMOS Activ bottoms; NW.c + NW.d over the PMOS
PTAP = (8.87, 9.37)                # tie row: pSD.j over XBYN (top 8.54)
T_NB, T_IB, T_EN, T_EB2, T_EB1, T_BE0 = 9.15, 9.66, 10.17, 10.68, 11.19, 11.70   # channel, 0.51: Mn.b
# Footer lines from T_EN up, EN lowest: a drop from below to EN ends under every other
# net's footer drop; drops to the higher lines sit 0.54 or more from the footer drops.
Y_F = 12.3                         # footer Activ bottoms
Y_FP = 11.945                      # footer gate pads: Cnt.e under the footers, over the channel
Y_U = 16.6                         # unit Activ: 1.8 over the footers for three gap tracks
Y_GP = 16.245                      # gate pads in the gap, on the IBIAS track
Y_FT, Y_FC2 = 15.735, 15.225       # tail and B2 footer nodes, Metal3
Y_NB = 19.455                      # NBIAS line over the units
BUS = (19.9, 21.1)                 # TAIL, Metal3: 0.6 mA a side at 2 mA/um
Y_VSS = (12.3, 14.8)               # VSS, Metal4 over the footers: 1.2 mA at 2 mA/um

# x
X_NB, X_IB = 28.42, 29.42          # NBIAS and IBIAS risers: the capacitor's tab 0.6 past its plate
X_COL0 = 30.48                     # footer of column 0; 1.6 pitch: footer 1.32 + Act.b
X_AXIS = 52.88                     # column 14, the diode: the mirror axis
HALF = "X1TT2TTTT2TTX"             # columns 0 to 12; 13 B, 14 D, 15 0; 16 to 28 mirrored
X_IBP, X_NBP = 41.6, 42.6          # IBIAS and NBIAS pins, beside the resistor's terminals
TAIL_X = W / 2                     # TAIL exit, 2 um: the pin centred on the width

STRIP = 0.21                       # Metal1 on a strip under Via1: V1.a + 2 V1.c
STUB = 0.24                        # Metal2 stubs
PAD = 0.29                         # Metal1 and Metal2 under a lone via: V1.a + 2 V1.c1
TRACK = 0.3                        # Metal3 tracks


# ------------------------------------------------------------------- drawing
def ref(cell, pc, x, y, rotation=0):
    cell.add(gdstk.Reference(pc, (x, y), rotation=rotation))


def via(cell, layer, x, y):
    kit.rect(cell, layer, x - kit.V_W / 2, y - kit.V_W / 2, x + kit.V_W / 2, y + kit.V_W / 2)


def strip_via(cell, x, y0, y1):
    """Metal1 widened on a source/drain strip, a Via1 column along it."""
    kit.rect(cell, "Metal1", x - STRIP / 2, y0, x + STRIP / 2, y1)
    kit.via_column(cell, "Via1", x, y0, y1)


def stub(cell, x, y0, y1, w=STUB):
    kit.rect(cell, "Metal2", x - w / 2, y0, x + w / 2, y1)


def drop(cell, x, y_from, y_track, w=STUB):
    """Metal2 from a Via1 at y_from up to a channel track, Via2 there."""
    stub(cell, x, y_from - PAD / 2, y_track + TRACK / 2, w)
    via(cell, "Via2", x, y_track)


def contact(cell, x, y, g0, g1, bar=0.41):
    """A poly bar over the gates g0..g1 at y, one contact at x (Cnt.d), Metal1 0.32 x 0.29
    (M1.d); the mirror's bars 0.41 high, the logic's 0.30."""
    kit.rect(cell, "GatPoly", min(g0, x - 0.15), y - bar / 2, max(g1, x + 0.15), y + bar / 2)
    kit.rect(cell, "Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    return kit.rect(cell, "Metal1", x - 0.16, y - PAD / 2, x + 0.16, y + PAD / 2)


def inverter(cell, pc_p, pc_n, x, y_in):
    """PMOS (1 um) over NMOS (0.5 um), one gate across the gap, input pad on the left at y_in,
    output joined on the right; sources to the rail and the tie row."""
    ref(cell, pc_p, x, P_TOP - 1.0)
    ref(cell, pc_n, x, N_BOT)
    kit.rect(cell, "GatPoly", x + 0.34, P_TOP, x + 0.47, N_BOT)
    contact(cell, x + 0.15, y_in, x + 0.34, x + 0.47, 0.3)
    kit.rect(cell, "Metal1", x + 0.58, P_TOP - 0.05, x + 0.74, N_BOT + 0.05)
    supplies(cell, [x + 0.15], P_TOP - 1.0, [x + 0.15], N_BOT + 0.5)


def supplies(cell, xs_p, y_p, xs_n, y_n):
    """PMOS sources down to the VDD rail, NMOS sources up to the tie row (PCell strips 0.16)."""
    for x in xs_p:
        kit.rect(cell, "Metal1", x - 0.08, RAIL[1] - 0.05, x + 0.08, y_p + 0.05)
    for x in xs_n:
        kit.rect(cell, "Metal1", x - 0.08, y_n - 0.05, x + 0.08, PTAP[0] + 0.05)


def pin_line(cell, x, y_to):
    """A bottom pin on Metal2 straight up from y = 0 to a Via1 at y_to."""
    stub(cell, x, 0, y_to + PAD / 2, 0.3)
    via(cell, "Via1", x, y_to)


# ------------------------------------------------------------------- mirror column
def footer(cell, foot, xc, dummy):
    """Footer at centre xc: gate pad below it (a dummy's on VSS), VSS strips down to the
    tie row and up to the Metal4 bus."""
    ref(cell, foot, xc - 0.66, Y_F)
    fp = contact(cell, xc, Y_FP, xc - 0.32, xc + 0.32)
    for xv in (xc - 0.51, xc + 0.51):
        kit.rect(cell, "Metal1", xv - 0.08, PTAP[1] - 0.1, xv + 0.08, Y_F + 0.05)
        kit.rect(cell, "Metal1", xv - STRIP / 2, Y_F, xv + STRIP / 2, Y_F + 2.5)
        for metal, v in (("Metal2", "Via1"), ("Metal3", "Via2"), ("Metal4", "Via3")):
            kit.rect(cell, metal, xv - STUB / 2, Y_F, xv + STUB / 2, Y_F + 2.5)
            kit.via_column(cell, v, xv, Y_F, Y_F + 2.5)
    if dummy:                                             # gate and drain on VSS
        kit.rect(cell, "Metal1", xc - 0.59, fp[1], xc + 0.59, fp[3])
        kit.rect(cell, "Metal1", xc - 0.13, fp[3] - 0.05, xc + 0.13, Y_F)
    else:
        via(cell, "Via1", xc, Y_FP)


def column(cell, unit, foot, xc, role, s=1):
    """A mirror column at footer centre xc, unit source over the footer's drain (s = -1,
    B0's unit right of the axis: drain on the left). Roles: X dummy, T tail, 2 1 0 code
    units (gates on NBIAS), B boost (gate on IBIAS)."""
    xd, xg = xc + s * 0.58, xc + s * 0.29                 # unit drain, gate centre
    ref(cell, unit, xc - (0.15 if s > 0 else 0.73), Y_U)
    footer(cell, foot, xc, role == "X")
    strip_via(cell, xc, Y_U, Y_U + 2.5)                   # source down to the footer's drain
    strip_via(cell, xc, Y_F, Y_F + 2.5)
    stub(cell, xc, Y_F + 0.05, Y_U + 2.5)
    if role in "T2":                                      # shared footer nodes
        via(cell, "Via2", xc, Y_FT if role == "T" else Y_FC2)
    if role != "X":                                       # drain up to TAIL
        strip_via(cell, xd, Y_U, Y_U + 2.5)
        stub(cell, xd, Y_U, BUS[1])
        kit.via_column(cell, "Via2", xd, BUS[0], BUS[1])
    if role in "T210":                                    # gate on the NBIAS line
        contact(cell, xg, Y_NB, xg - 0.1, xg + 0.1)
        return
    pad = contact(cell, xd, Y_GP, xc + 0.19, xd)          # gate pad in the gap, at the drain
    if role == "B":                                       # on the IBIAS gap track; Mn.d
        kit.via_stack(cell, "Metal1", "Metal3", xd - PAD / 2, Y_GP - PAD / 2, xd + PAD / 2,
                      Y_GP + PAD / 2)
        stub(cell, xd + 0.105, Y_GP - PAD / 2, Y_GP + PAD / 2, 0.5)
    else:                                                 # dummy: gate to source
        kit.rect(cell, "Metal1", xc - STRIP / 2, pad[1], pad[2], Y_U)


FOOT_TRACK = {"T": T_EN, "D": T_EN, "2": T_EB2, "1": T_EB1, "B": T_BE0, "0": T_BE0}


def footer_drop(cell, xc, role):
    """Footer gate pad down to its channel track."""
    stub(cell, xc, FOOT_TRACK[role] - TRACK / 2, Y_FP + PAD / 2, 0.3)     # Mn.d on the top track
    via(cell, "Via2", xc, FOOT_TRACK[role])


# ------------------------------------------------------------------- build
def build():
    unit, foot = kit.pcell("nmos", **UNIT), kit.pcell("nmos", **FOOTER)
    p1, n05, n1, n2u = kit.pcell("pmos", **P1), kit.pcell("nmos", **N05), kit.pcell("nmos", **N1), \
        kit.pcell("nmos", **N2U)
    plong, pnand, nnand = kit.pcell("pmos", **PLONG), kit.pcell("pmos", **NAND), kit.pcell("nmos", **NAND)
    pbyp, nbyp = kit.pcell("pmos", **BYPASS), kit.pcell("nmos", **BYPASS)
    for pc, xs in ((unit, [0.15, 0.73]), (foot, [0.15, 0.66, 1.17]), (pbyp, [0.15, 0.66, 1.17, 1.68, 2.19])):
        assert [round((b[0] + b[2]) / 2, 3) for b in kit.mos_geometry(pc).strips] == xs   # the frames
    cell = gdstk.Cell("vco_tail_core")
    xcol = [X_COL0 + 1.6 * k for k in range(29)]

    # ------------------------------------------------------------- mirror: left half, its image
    half = gdstk.Cell("vco_tail_half")
    for k, role in enumerate(HALF):
        column(half, unit, foot, xcol[k], role)
    cell.add(gdstk.Reference(half, (0, 0)))
    cell.add(gdstk.Reference(half, (2 * X_AXIS, 0), rotation=math.pi, x_reflection=True))
    for k, role in enumerate(HALF):                       # footer drops, both halves
        if role != "X":
            footer_drop(cell, xcol[k], role)
            footer_drop(cell, xcol[28 - k], role)
    column(cell, unit, foot, xcol[13], "B")               # boost, left of the axis
    column(cell, unit, foot, xcol[15], "0", s=-1)         # B0's unit, right: its image
    footer_drop(cell, xcol[13], "B")
    footer_drop(cell, xcol[15], "0")
    # diode on the axis, its unit centred: 0.43 to both neighbours (Act.b)
    ref(cell, unit, X_AXIS - 0.44, Y_U)
    footer(cell, foot, X_AXIS, False)
    footer_drop(cell, X_AXIS, "D")
    xs, xd = X_AXIS - 0.29, X_AXIS + 0.29                 # unit source and drain
    kit.rect(cell, "Metal1", X_AXIS - 0.105, Y_F + 2.45, X_AXIS + 0.105, 15.41)   # footer drain,
    kit.rect(cell, "Metal1", xs - 0.105, 15.2, X_AXIS + 0.105, 15.41)            # a jog at FC2,
    kit.rect(cell, "Metal1", xs - 0.105, 15.2, xs + 0.105, Y_U + 0.05)          # unit source
    contact(cell, xd, Y_GP, X_AXIS - 0.1, xd)             # gate pad at the drain
    kit.rect(cell, "Metal1", xd - 0.105, Y_GP, xd + 0.105, Y_U + 0.05)          # drain to gate
    kit.via_stack(cell, "Metal1", "Metal3", xd - PAD / 2, Y_GP - PAD / 2, xd + PAD / 2, Y_GP + PAD / 2)
    stub(cell, xd + 0.105, Y_GP - PAD / 2, Y_GP + PAD / 2, 0.5)                 # Mn.d

    # lines along the row
    def m3(x0, x1, y, h=TRACK):
        kit.rect(cell, "Metal3", x0 - h / 2, y - h / 2, x1 + h / 2, y + h / 2)

    m3(xcol[2], xcol[26], Y_FT)                           # tail footers' node FT
    m3(xcol[4], xcol[24], Y_FC2)                          # B2 footers' node FC2
    m3(X_IB, xd, Y_GP)                                    # IBIAS: riser, boost gate, diode
    kit.rect(cell, "Metal1", X_NB - PAD / 2, Y_NB - PAD / 2, xcol[27] - 0.29 + PAD / 2,
             Y_NB + PAD / 2)                              # NBIAS: riser to column 27's gate
    kit.rect(cell, "Metal3", xcol[1] + 0.28, BUS[0], xcol[27] - 0.28, BUS[1])   # TAIL, drains 1 to 27
    kit.rect(cell, "Metal3", TAIL_X - 1.0, BUS[0], TAIL_X + 1.0, H)              # exit through the room
    kit.rect(cell, "Metal4", 0.05, Y_VSS[0], W - 0.05, Y_VSS[1])
    kit.via_stack(cell, "Metal1", "Metal4", W - RING + 0.05, Y_VSS[0], W - 0.05, Y_VSS[1])

    # ------------------------------------------------------------- channel, Metal3
    m3(X_NB, 54.33, T_NB)                                 # NBIAS: riser, XHLD, XBYP/N
    m3(X_IB, 54.84, T_IB)                                 # IBIAS: riser, XSNK, XBYP/N
    m3(xcol[2], xcol[26], T_EN)                           # EN: footers, inverter, NANDs
    m3(xcol[4], xcol[24], T_EB2)
    m3(xcol[1], xcol[27], T_EB1)
    m3(47.25, xcol[13], T_BE0)                            # BOOST: pin, boost footer
    m3(xcol[15], 58.23, T_BE0)                            # EB0: its inverter, B0's footer

    # ------------------------------------------------------------- logic
    # EN inverter (43.13): the EN pin straight up through its gate into column 8's drop
    inverter(cell, p1, n05, 43.13, Y_C)
    pin_line(cell, 43.28, Y_C)
    stub(cell, 43.28, Y_C, T_EN + TRACK / 2, 0.3)
    kit.rect(cell, "Metal1", 43.71, Y_M - 0.08, 45.81, Y_M + 0.08)   # ENB to the hold gates
    # hold (44.4 XSNK on IBIAS, 45.5 XHLD on NBIAS), gates on ENB
    for x, pc, h, net_y in ((44.4, n2u, 2.0, T_IB), (45.5, n1, 1.0, T_NB)):
        ref(cell, pc, x, N_BOT)
        kit.rect(cell, "GatPoly", x + 0.34, Y_M, x + 0.47, N_BOT)
        contact(cell, x + 0.15, Y_M, x + 0.34, x + 0.47, 0.3)
        strip_via(cell, x + 0.66, N_BOT, N_BOT + h)
        drop(cell, x + 0.66, N_BOT + PAD / 2, net_y)
        supplies(cell, [], 0, [x + 0.15], N_BOT + h)
    # bypass timing: XB1 (47.1, long PMOS), XB2 (50.05), XB3 (51.15); BOOST pin through XB1's gate
    ref(cell, plong, 47.1, P_TOP - 0.3)
    ref(cell, n05, 47.1, N_BOT)
    kit.rect(cell, "GatPoly", 47.44, P_TOP, 47.57, N_BOT)
    contact(cell, 47.25, Y_C, 47.44, 47.57, 0.3)
    supplies(cell, [47.25], P_TOP - 0.3, [47.25], N_BOT + 0.5)
    pin_line(cell, 47.25, Y_C)
    drop(cell, 47.25, Y_C, T_BE0, 0.3)                    # BOOST in a window: 0.77 from footer drops
    kit.rect(cell, "Metal1", 49.55, P_TOP - 0.05, 49.71, Y_M + 0.08)   # BB1: XB1P's drain
    kit.rect(cell, "Metal1", 47.68, Y_M - 0.08, 47.84, N_BOT + 0.05)   # and XB1N's
    kit.rect(cell, "Metal1", 47.68, Y_M - 0.08, 50.36, Y_M + 0.08)     # to XB2
    inverter(cell, p1, n05, 50.05, Y_M)
    kit.rect(cell, "Metal1", 50.605, 5.595, 50.815, 5.885)             # BD: Via1 up to Metal2
    via(cell, "Via1", 50.71, 5.74)
    kit.rect(cell, "Metal1", 50.63, Y_C - 0.08, 51.46, Y_C + 0.08)     # BD to XB3
    inverter(cell, p1, n05, 51.15, Y_C)
    kit.rect(cell, "Metal1", 51.73, 5.05, 52.49, 5.21)                 # BDB to XBYP's bar
    kit.rect(cell, "Metal2", 50.565, 5.62, 52.475, 5.86)               # BD over XB3 to XBYN's bar
    # bypass (52.65): XBYP under XBYN, strips joined; bars out to the left, BDB low, BD high
    ref(cell, pbyp, 52.65, P_TOP - 2.5)
    ref(cell, nbyp, 52.65, N_BOT)
    for y in (5.13, 5.74):
        kit.rect(cell, "GatPoly", 52.18, y - 0.15, 54.65, y + 0.15)
        kit.rect(cell, "Cont", 52.25, y - 0.08, 52.41, y + 0.08)
        kit.rect(cell, "Metal1", 52.17, y - PAD / 2, 52.49, y + PAD / 2)
    via(cell, "Via1", 52.33, 5.74)
    for k in range(5):                                    # IBIAS NBIAS IBIAS NBIAS IBIAS
        x = 52.80 + 0.51 * k
        kit.rect(cell, "Metal1", x - 0.08, P_TOP - 0.05, x + 0.08, N_BOT + 0.05)
        strip_via(cell, x, N_BOT, N_BOT + 2.5)
        drop(cell, x, N_BOT + PAD / 2, T_NB if k % 2 else T_IB)
    # code bits (55.97 B0, 59.17 B1, 62.37 B2): NAND(EN, Bk) then an inverter; pitch 3.2, so
    # each EN drop sits 0.54 and each EBk drop 0.55 from the nearest footer drop
    for x, track in ((55.97, T_BE0), (59.17, T_EB1), (62.37, T_EB2)):
        ref(cell, pnand, x, P_TOP - 1.0)
        ref(cell, nnand, x, N_BOT)
        kit.rect(cell, "GatPoly", x + 0.34, P_TOP, x + 0.47, N_BOT)    # Bk
        kit.rect(cell, "GatPoly", x + 0.85, P_TOP, x + 0.98, N_BOT)    # EN
        contact(cell, x + 0.15, Y_C, x + 0.34, x + 0.47, 0.3)    # Bk pad left, EN pad right
        contact(cell, x + 1.17, Y_C, x + 0.85, x + 0.98, 0.3)
        pin_line(cell, x + 0.15, Y_C)
        via(cell, "Via1", x + 1.17, Y_C)
        drop(cell, x + 1.17, Y_C, T_EN)
        kit.rect(cell, "Metal1", x + 0.58, P_TOP - 0.05, x + 0.74, Y_M + 0.08)   # EBkN
        kit.rect(cell, "Metal1", x + 0.58, Y_M - 0.08, x + 1.91, Y_M + 0.08)
        kit.rect(cell, "Metal1", x + 1.09, Y_M - 0.08, x + 1.25, N_BOT + 0.05)
        supplies(cell, [x + 0.15, x + 1.17], P_TOP - 1.0, [x + 0.15], N_BOT + 1.0)
        inverter(cell, p1, n05, x + 1.6, Y_M)
        strip_via(cell, x + 2.26, N_BOT, N_BOT + 0.5)
        drop(cell, x + 2.26, N_BOT + PAD / 2, track)
    # wells: one NWell over the PMOS row and the rail, one pSD over the PMOS
    kit.rect(cell, "NWell", 42.82, RAIL[0] - 0.24, 71.44, P_TOP + 0.31)
    kit.rect(cell, "pSD", 42.95, 2.03, 64.96, P_TOP + 0.30)
    tap = (43.06, RAIL[0], 71.2, RAIL[1])
    kit.rect(cell, "Activ", *tap)
    kit.cuts(cell, "Cont", tap, kit.CNT_W, kit.CNT_S, kit.CNT_S_ARRAY, kit.CNT_ACT_ENC)
    kit.rect(cell, "Metal1", *tap)
    stub(cell, 70.5, 0, RAIL[1], 1.0)                     # VDD pin: room for the top's via stack
    kit.cuts(cell, "Via1", (70.0, RAIL[0], 71.0, RAIL[1]), kit.V_W, kit.V_S, kit.V_S_ARRAY,
             kit.V_END)

    # ------------------------------------------------------------- filter
    # resistor turned a quarter: body 1.28 to 41.15 by 1.1 to 6.76, terminals at the right end
    ref(cell, kit.pcell("rhigh", **RES), 40.5, 1.3, rotation=math.pi / 2)
    kit.rect(cell, "Metal1", 40.65, 1.32, 41.76, 1.78)    # lower terminal: IBIAS
    via(cell, "Via1", X_IBP, 1.55)
    kit.rect(cell, "Metal1", 40.69, 6.08, 42.76, 6.54)    # upper terminal: NBIAS
    via(cell, "Via1", X_NBP, 6.31)
    drop(cell, X_IBP, PAD / 2, T_IB, 0.3)                 # pins up to the channel
    drop(cell, X_NBP, PAD / 2, T_NB, 0.3)
    stub(cell, X_NB, T_NB - TRACK / 2, Y_NB + PAD / 2, 0.3)   # risers: NBIAS line, IBIAS gap track
    via(cell, "Via2", X_NB, T_NB)
    via(cell, "Via1", X_NB, Y_NB)
    stub(cell, X_IB, T_IB - TRACK / 2, Y_GP + TRACK / 2, 0.3)
    via(cell, "Via2", X_IB, T_IB)
    via(cell, "Via2", X_IB, Y_GP)
    # capacitor, top left: plate 0 to 27.0 by 6.9 to 33.9; top plate to NBIAS by a TopMetal1 tab
    ref(cell, kit.pcell("cmim", **CAP), 0.6, 7.5)
    kit.rect(cell, "TopMetal1", 24.46, T_NB - 0.82, X_NB + 0.82, T_NB + 0.82)
    kit.via_stack(cell, "Metal5", "TopMetal1", X_NB - 0.82, T_NB - 0.82, X_NB + 0.82, T_NB + 0.82)
    kit.via_stack(cell, "Metal3", "Metal5", X_NB - 0.3, T_NB - 0.15, X_NB + 0.3, T_NB + 0.15)
    kit.via_stack(cell, "Metal1", "Metal5", 0.05, 7.4, RING - 0.05, 33.4)   # bottom plate to the ring

    # ------------------------------------------------------------- ties, group
    kit.ptap_ring(cell, 0, 0, W, H, RING)
    kit.ptap(cell, RING, PTAP[0], W - RING, PTAP[1])
    g = kit.Group(cell, (0.0, 0.0, W, H))
    g.add_pin("TAIL", "Metal3", (TAIL_X - 1.0, H - 2.0, TAIL_X + 1.0, H))
    for name, x in (("IBIAS", X_IBP), ("NBIAS", X_NBP), ("EN", 43.28), ("BOOST", 47.25),
                    ("B0", 56.12), ("B1", 59.32), ("B2", 62.52)):
        g.add_pin(name, "Metal2", (x - 0.15, 0, x + 0.15, RING))
    g.add_pin("VDD", "Metal2", (70.0, 0, 71.0, RING))
    for x0 in (0, W - RING):                              # side columns of the ring, at the Metal4 bus
        g.add_pin("VSS", "Metal1", (x0, 12.55, x0 + RING, 14.55))
    return g


# ------------------------------------------------------------------- alone, for checks
if __name__ == "__main__":
    kit.write_alone(build, "vco_tail")
