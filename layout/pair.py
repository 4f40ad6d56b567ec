# ==============================================================================
# pair.py                    Cross-coupled NMOS pair
# ==============================================================================
# Drawn along x with TP above and TN below, then turned a quarter so that TP lies left of the
# axis and TN right of it. Each gate's finger is contacted at one end: 3 um fingers keep its
# resistance a quarter of a 6 um finger's (design review J2).

import math

import kit

# ------------------------------------------------------------------- devices
MAIN = dict(w="576u", l="0.13u", ng=192)    # XM1 + XM2: 96 two-finger units, 3 um fingers
DUMMY = dict(w="6u", l="0.13u", ng=2)       # one at each end, every terminal on VSS
kit.need("nmos", **MAIN)
kit.need("nmos", **DUMMY)

# A: XM1 (drain TP, gate TN), B: XM2. The pattern turned end for end is its complement:
# the pair is its own image under a half turn, TP for TN.
PATTERN = "ABBABAAB" * 12

# ------------------------------------------------------------------- x, along the Activ
W = 103.74                         # ring to ring
X_DL = 1.10                        # left dummy Activ: ring 0.5 + 0.6
X_M = 2.76                         # main Activ: dummy 1.32 + 0.34, poly two pitches apart
X_DR = 101.32                      # right dummy Activ: main 98.22 + 0.34
PITCH = 0.51                       # the PCell's strip pitch
S0 = 0.15                          # first strip's centre from its Activ's edge
G0 = 0.34                          # first gate's left edge

# ------------------------------------------------------------------- y, across
ACT = (0.0, 3.0)                   # Activ: 3 um fingers
TN_PLATE = (-4.6, -0.20)           # Metal2 to Metal5 below the Activ: gate pads, B's drains
TP_PLATE = (3.20, 7.60)            # the half-turn image of TN_PLATE about y = 1.5
TN_TOP = (-4.6, 0.50)              # TopMetal1 of the plates: TM2.b apart, as TopMetal2
TP_TOP = (2.50, 7.60)
TN_TM2 = (-4.5, 0.50)              # TopMetal2: TM2.b apart, 5.0 wide at most (TM2.bR)
TP_TM2 = (2.50, 7.50)
TAIL = (0.05, 2.95)                # Metal3 bus over the whole Activ, Mn.e from each plate
VIAS = (0.05, 2.95)                # Via1 along every strip
RING = (-5.10, 8.10)               # substrate-tie ring, outer edges, 0.5 wide
STRIP_W = 0.21                     # Metal1 under Via1: V1.a + 2 V1.c
M2_W = 0.24                        # Metal2 strips and stubs

# ------------------------------------------------------------------- gate contacts
BAR_NEAR = 0.15                    # first poly bar from the Activ: Cnt.e holds
BAR_H = 0.41                       # one contact row a bar
ROWS = 5                           # bars a unit: 10 contacts
ROW_PITCH = 0.34                   # Cnt.a + Cnt.b
PAD = (0.70, 1.52)                 # Metal1 pad under 2 x 4 Via1
PAD_EDGE = 0.225                   # pad's near edge from the Activ: M1.e to the strips
VIA_PITCH = 0.41                   # V1.a + V1.b


def _gate(cell, x0, x1, down, via=True):
    """A unit's two gates from x0 to x1 contacted below (down) or above the Activ; returns the pad."""
    s, edge = (-1, ACT[0]) if down else (1, ACT[1])
    for k in range(ROWS):
        a = edge + s * (BAR_NEAR + k * ROW_PITCH)
        kit.poly_contact(cell, x0, min(a, a + s * BAR_H), x1, max(a, a + s * BAR_H))
    xc = (x0 + x1) / 2
    near, far = edge + s * PAD_EDGE, edge + s * (PAD_EDGE + PAD[1])
    pad = kit.rect(cell, "Metal1", xc - PAD[0] / 2, min(near, far), xc + PAD[0] / 2, max(near, far))
    if via:
        yc = (near + far) / 2
        for dx in (-VIA_PITCH / 2, VIA_PITCH / 2):
            for k in range(4):
                kit.cut(cell, "Via1", xc + dx, yc + (k - 1.5) * VIA_PITCH)
    return pad


def build():
    main, dummy = kit.pcell("nmos", **MAIN), kit.pcell("nmos", **DUMMY)
    assert kit.mos_geometry(main).active == (0.0, 0.0, 98.22, 3.0)
    cell = kit.gdstk.Cell("vco_pair_core")
    for pc, x in ((dummy, X_DL), (main, X_M), (dummy, X_DR)):
        kit.place(cell, pc, x, 0.0)

    # ------------------------------------------------------------- sources to TAIL
    for k in range(0, 2 * len(PATTERN) + 1, 2):
        x = X_M + S0 + k * PITCH
        kit.rect(cell, "Metal1", x - STRIP_W / 2, ACT[0], x + STRIP_W / 2, ACT[1])
        kit.rect(cell, "Metal2", x - M2_W / 2, TAIL[0], x + M2_W / 2, TAIL[1])
        kit.via_column(cell, "Via1", x, *VIAS)
        kit.via_column(cell, "Via2", x, *TAIL)
    kit.rect(cell, "Metal3", X_M, TAIL[0], X_M + 98.22, TAIL[1])         # bus
    kit.rect(cell, "Metal3", 0.0, TAIL[0], X_M, TAIL[1])                 # exit to the tail

    # ------------------------------------------------------------- drains and gates
    for u, dev in enumerate(PATTERN):
        x = X_M + S0 + (2 * u + 1) * PITCH
        g0, g1 = X_M + G0 + 2 * u * PITCH, X_M + G0 + (2 * u + 1) * PITCH + kit.GAT_W
        m2 = (VIAS[0], TP_PLATE[0]) if dev == "A" else (TN_PLATE[1], VIAS[1])   # A up to TP
        kit.rect(cell, "Metal1", x - STRIP_W / 2, ACT[0], x + STRIP_W / 2, ACT[1])
        kit.via_column(cell, "Via1", x, *VIAS)
        kit.rect(cell, "Metal2", x - M2_W / 2, m2[0], x + M2_W / 2, m2[1])
        _gate(cell, g0, g1, down=dev == "A")                              # A's gate to TN, below

    # ------------------------------------------------------------- TP and TN
    # Every metal from Metal2 to TopMetal2, full via arrays, the whole length; the top metals
    # stop TM2.b short of the middle.
    for lo, hi, top, tm2 in ((TN_PLATE[0], TN_PLATE[1], TN_TOP, TN_TM2),
                             (TP_PLATE[0], TP_PLATE[1], TP_TOP, TP_TM2)):
        kit.via_stack(cell, "Metal2", "Metal5", 0.0, lo, W, hi)
        kit.via_stack(cell, "Metal5", "TopMetal1", 0.0, top[0], W, top[1])
        kit.via_stack(cell, "TopMetal1", "TopMetal2", 0.0, tm2[0], W, tm2[1])

    # ------------------------------------------------------------- dummies and ring
    kit.ptap_ring(cell, 0.0, RING[0], W, RING[1], 0.5)
    left = _gate(cell, X_DL + G0, X_DL + G0 + PITCH + kit.GAT_W, down=True, via=False)
    kit.rect(cell, "Metal1", 0.25, left[1], left[2], left[3])            # gate to the ring
    right = _gate(cell, X_DR + G0, X_DR + G0 + PITCH + kit.GAT_W, down=False, via=False)
    kit.rect(cell, "Metal1", right[0], right[1], W - 0.25, right[3])
    for k in range(3):                                                   # strips to the far ring
        x = X_DL + S0 + k * PITCH
        kit.rect(cell, "Metal1", x - 0.08, ACT[1] - 0.1, x + 0.08, RING[1] - 0.25)
        x = X_DR + S0 + k * PITCH
        kit.rect(cell, "Metal1", x - 0.08, RING[0] + 0.25, x + 0.08, ACT[0] + 0.1)

    # ------------------------------------------------------------- turned a quarter
    # (x, y) -> (8.10 - y, x): TP's plate at x 0.5 to 5.9, TN's at 7.3 to 12.7, axis at 6.6.
    h = RING[1] - RING[0]
    turned = kit.gdstk.Cell("vco_pair_group")
    kit.place(turned, cell, RING[1], 0.0, rotation=math.pi / 2)
    g = kit.Group(turned, (0.0, 0.0, h, W))
    for name, top, tm2 in (("TP", TP_TOP, TP_TM2), ("TN", TN_TOP, TN_TM2)):
        for metal, (y0, y1) in (("TopMetal1", top), ("TopMetal2", tm2)):
            g.add_pin(name, metal, (RING[1] - y1, 0.0, RING[1] - y0, W))
    g.add_pin("TAIL", "Metal3", (RING[1] - TAIL[1], 0.0, RING[1] - TAIL[0], X_M))
    g.add_pin("VSS", "Metal1", (0.0, 0.0, 0.5, W))                       # both ring sides
    g.add_pin("VSS", "Metal1", (h - 0.5, 0.0, h, W))
    return g


# ------------------------------------------------------------------- alone, for checks
if __name__ == "__main__":
    kit.write_alone(build, "vco_pair")
