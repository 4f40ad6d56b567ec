# ==============================================================================
# pair.py                    Cross-coupled NMOS pair group
# ==============================================================================

import kit

# ------------------------------------------------------------------- devices
MAIN = dict(w="480u", l="0.13u", ng=80)     # XM1 and XM2, 2-finger units on one diffusion
DUMMY = dict(w="12u", l="0.13u", ng=2)      # one at each end, all terminals on VSS
kit.need("nmos", **MAIN)
kit.need("nmos", **DUMMY)

# A: XM1 (drain TP, gate TN); B: XM2. Centroids equal, and the pattern turned
# end for end is its own complement, so TP and TN match under a 180-degree turn.
PATTERN = "ABBABAAB" * 5

# ------------------------------------------------------------------- floorplan
RING = 0.5                         # substrate-tie ring width
RING_GAP = 0.6                     # ring to dummy Activ
DUMMY_GAP = 0.34                   # dummy to main Activ: poly two pitches apart
STRAP = 2.0                        # TP/TN TopMetal1 straps, over TM1.a
BUS = 1.5                          # TP/TN Metal2 buses
BUS_GAP = 0.6                      # bus to Activ (gate stubs between)
RING_BUS_GAP = 0.5                 # bus to ring
TAIL_W = 2.0                       # TAIL Metal3 exit
TAIL_Y0, TAIL_Y1 = 2.1, 3.9        # TAIL Metal3 bus across the middle of the Activ
DRAIN_VIA = 1.6                    # drain strips strapped at their bus end only: less TAIL coupling

# ------------------------------------------------------------------- gate contacts
BAR_NEAR = 0.15                    # poly bar edge from Activ: Cnt.e and M1.e hold
BAR_H = 0.41                       # poly bar height
STRIP_W = 0.21                     # Metal1 strip under Via1 (V1.a + 2 V1.c), only there
M2_W = 0.24                        # Metal2 verticals and pads
V_END = kit.V_END                  # V1.c1, Vn.c1


def _gate(cell, g0, g1, y_active, down, via=True):
    """Contact a unit's two gates below (down) or above the Activ; returns via centre."""
    if down:
        y0, y1 = y_active - BAR_NEAR - BAR_H, y_active - BAR_NEAR
    else:
        y0, y1 = y_active + BAR_NEAR, y_active + BAR_NEAR + BAR_H
    m1 = kit.poly_contact(cell, g0[0], y0, g1[2], y1)
    xc, yc = (g0[0] + g1[2]) / 2, (m1[1] + m1[3]) / 2
    if via:
        kit.rect(cell, "Via1", xc - kit.V_W / 2, yc - kit.V_W / 2, xc + kit.V_W / 2, yc + kit.V_W / 2)
    return xc, yc, m1


def build():
    main = kit.pcell("nmos", **MAIN)
    dummy = kit.pcell("nmos", **DUMMY)
    mg = kit.mos_geometry(main)
    dg = kit.mos_geometry(dummy)
    act_w = mg.active[2] - mg.active[0]
    act_h = mg.active[3] - mg.active[1]
    dum_w = dg.active[2] - dg.active[0]
    assert len(mg.gates) == 2 * len(PATTERN) and abs(act_h - 6.0) < 1e-6

    # ------------------------------------------------------------- frame
    # y: Activ at 0..6; buses, ring and straps symmetric about y = 3
    x_dl = RING + RING_GAP                        # left dummy Activ
    x_m = x_dl + dum_w + DUMMY_GAP                # main Activ
    x_dr = x_m + act_w + DUMMY_GAP                # right dummy Activ
    width = kit.snap(x_dr + dum_w + RING_GAP + RING)
    tp_bus = (act_h + BUS_GAP, act_h + BUS_GAP + BUS)
    tn_bus = (-BUS_GAP - BUS, -BUS_GAP)
    y_top = kit.snap(tp_bus[1] + RING_BUS_GAP + RING)
    y_bot = kit.snap(act_h - y_top)
    cx = width / 2

    cell = kit.gdstk.Cell("vco_pair_core")
    cell.add(kit.gdstk.Reference(main, (x_m, 0)))
    cell.add(kit.gdstk.Reference(dummy, (x_dl, 0)))
    cell.add(kit.gdstk.Reference(dummy, (x_dr, 0)))

    def sx(b, x0):
        return (b[0] + x0, b[1], b[2] + x0, b[3])

    strips = [sx(s, x_m) for s in mg.strips]
    gates = [sx(g, x_m) for g in mg.gates]

    # ------------------------------------------------------------- sources to TAIL
    for s in strips[0::2]:
        xc = (s[0] + s[2]) / 2
        kit.rect(cell, "Metal1", xc - STRIP_W / 2, TAIL_Y0, xc + STRIP_W / 2, TAIL_Y1)
        kit.rect(cell, "Metal2", xc - M2_W / 2, TAIL_Y0, xc + M2_W / 2, TAIL_Y1)
        kit.via_column(cell, "Via1", xc, TAIL_Y0, TAIL_Y1)
        kit.via_column(cell, "Via2", xc, TAIL_Y0, TAIL_Y1)
    kit.rect(cell, "Metal3", x_m, TAIL_Y0, x_m + act_w, TAIL_Y1)
    kit.rect(cell, "Metal3", cx - TAIL_W / 2, y_bot, cx + TAIL_W / 2, TAIL_Y0)     # exit
    kit.rect(cell, "Metal3", cx - TAIL_W / 2, TAIL_Y1, cx + TAIL_W / 2, tp_bus[1])  # its twin

    # ------------------------------------------------------------- drains and gates
    for u, dev in enumerate(PATTERN):
        d = strips[2 * u + 1]
        xc = (d[0] + d[2]) / 2
        g0, g1 = gates[2 * u], gates[2 * u + 1]
        if dev == "A":                                    # drain up to TP, gate down to TN
            y0 = act_h - V_END * 2 - DRAIN_VIA
            kit.rect(cell, "Metal1", xc - STRIP_W / 2, y0, xc + STRIP_W / 2, act_h)
            kit.via_column(cell, "Via1", xc, y0, act_h - V_END * 2)
            kit.rect(cell, "Metal2", xc - M2_W / 2, y0, xc + M2_W / 2, tp_bus[0])
            gx, gy, _ = _gate(cell, g0, g1, 0.0, down=True)
            kit.rect(cell, "Metal2", gx - M2_W / 2, tn_bus[1], gx + M2_W / 2, gy + kit.V_W / 2 + V_END)
        else:                                             # drain down to TN, gate up to TP
            y1 = V_END * 2 + DRAIN_VIA
            kit.rect(cell, "Metal1", xc - STRIP_W / 2, 0, xc + STRIP_W / 2, y1)
            kit.via_column(cell, "Via1", xc, V_END * 2, y1)
            kit.rect(cell, "Metal2", xc - M2_W / 2, tn_bus[1], xc + M2_W / 2, y1)
            gx, gy, _ = _gate(cell, g0, g1, act_h, down=False)
            kit.rect(cell, "Metal2", gx - M2_W / 2, gy - kit.V_W / 2 - V_END, gx + M2_W / 2, tp_bus[0])

    # ------------------------------------------------------------- TP and TN
    kit.rect(cell, "Metal2", 0, tp_bus[0], x_m + act_w, tp_bus[1])
    kit.rect(cell, "Metal2", x_m, tn_bus[0], width, tn_bus[1])
    kit.via_stack(cell, "Metal2", "TopMetal1", 0, tp_bus[1] - STRAP, STRAP, tp_bus[1])
    kit.via_stack(cell, "Metal2", "TopMetal1", width - STRAP, tn_bus[0], width, tn_bus[0] + STRAP)
    kit.rect(cell, "TopMetal1", 0, y_bot, STRAP, y_top)
    kit.rect(cell, "TopMetal1", width - STRAP, y_bot, width, y_top)

    # ------------------------------------------------------------- dummies and ties
    ring = kit.ptap_ring(cell, 0, y_bot, width, y_top, RING)
    for x0, down in ((x_dl, True), (x_dr, False)):        # left gate below, right above
        ds = [sx(s, x0) for s in dg.strips]
        dgt = [sx(g, x0) for g in dg.gates]
        y_act = 0.0 if down else act_h
        gx, gy, m1 = _gate(cell, dgt[0], dgt[-1], y_act, down, via=False)
        if down:
            kit.rect(cell, "Metal1", RING / 2, m1[1], m1[2], m1[3])
        else:
            kit.rect(cell, "Metal1", m1[0], m1[1], width - RING / 2, m1[3])
        for s in ds:
            if down:
                kit.rect(cell, "Metal1", s[0], s[3] - 0.1, s[2], y_top - RING / 2)
            else:
                kit.rect(cell, "Metal1", s[0], y_bot + RING / 2, s[2], s[1] + 0.1)

    # ------------------------------------------------------------- group, origin lower left
    shifted = kit.gdstk.Cell("vco_pair_group")
    shifted.add(kit.gdstk.Reference(cell, (0, -y_bot)))
    g = kit.Group(shifted, {}, (0.0, 0.0, width, y_top - y_bot))
    h = y_top - y_bot

    def up(b):
        return (b[0], b[1] - y_bot, b[2], b[3] - y_bot)

    g.add_pin("TP", "TopMetal1", up((0, y_top - STRAP, STRAP, y_top)))
    g.add_pin("TP", "TopMetal1", up((0, y_bot, STRAP, y_bot + STRAP)))
    g.add_pin("TN", "TopMetal1", up((width - STRAP, y_top - STRAP, width, y_top)))
    g.add_pin("TN", "TopMetal1", up((width - STRAP, y_bot, width, y_bot + STRAP)))
    g.add_pin("TAIL", "Metal3", up((cx - TAIL_W / 2, y_bot, cx + TAIL_W / 2, y_bot + TAIL_W)))
    g.add_pin("VSS", "Metal1", up(ring[2]))                  # side columns of the ring
    g.add_pin("VSS", "Metal1", up(ring[3]))
    assert abs(g.height - h) < 1e-6
    return g


# ------------------------------------------------------------------- alone, for checks
if __name__ == "__main__":
    kit.write_alone(build, "vco_pair")
