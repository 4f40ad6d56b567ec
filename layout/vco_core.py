#!/usr/bin/env python3
# ==============================================================================
# vco_core.py                Drawn VCO core: floorplan and top wiring
# ==============================================================================
# From the bottom: substrate-tie ring, VDD bus, tail, pair, bank under the coil's exits. Every
# group is centred on the TP/TN axis, x = 55.8.

import argparse

import kit
import bank
import pair
import tail

# ------------------------------------------------------------------- floorplan
W, H = 111.6, 281.24               # bank 95.6 + 2 x (gap 6 + ring 2); ring to ring
AXIS = 55.8
RING = 2.0                         # core's substrate-tie ring, VSS
VDD_BUS = (8.0, 12.0)              # Metal5, ring + gap to the bus
Y_TAIL = 18.0                      # bus + 6
Y_PAIR = 58.0                      # tail 34.0 + 6
Y_BANK = 167.74                    # pair 103.74 + 6
B_BARS = {"B2": 16.5, "B1": 15.5, "B0": 14.5}   # Metal4, bank's drops to the tail's B pins
COIL_PORT = 4.0                    # TP/TN TopMetal2 exits to the coil, over TM2.a
OVER = 4.0                         # a join's overlap on what it meets
VSS_Y = {"pair": Y_PAIR + 51.87, "bank": Y_BANK + 57.1}   # group VSS ties to the ring, mid-height


def build():
    top = kit.gdstk.Cell("vco_core")
    t = tail.build().place(top, AXIS - 38.52, Y_TAIL)
    p = pair.build().place(top, AXIS - 6.6, Y_PAIR)
    b = bank.build().place(top, AXIS - 47.8, Y_BANK)
    kit.ptap_ring(top, 0.0, 0.0, W, H, RING)

    # ------------------------------------------------------------- TP and TN
    for name, s in (("TP", -1), ("TN", 1)):
        rail = max(b.pin(name, "TopMetal2"), key=lambda r: r[3])          # coil's exits, inner edge
        x0 = rail[2] - COIL_PORT if s < 0 else rail[0]
        kit.rect(top, "TopMetal2", x0, rail[3] - OVER, x0 + COIL_PORT, H)
        kit.label(top, "TopMetal2", x0 + COIL_PORT / 2, H - RING / 2, name)
        for metal in ("TopMetal1", "TopMetal2"):                           # pair up to the bank
            a, c = p.pin(name, metal)[0], min(b.pin(name, metal), key=lambda r: r[1])
            kit.rect(top, metal, min(a[0], c[0]), a[3] - OVER, max(a[2], c[2]), c[3])

    # ------------------------------------------------------------- TAIL, pair down to the tail
    kit.rect(top, "Metal3", AXIS - 1.45, Y_TAIL + 32.0, AXIS + 1.45, Y_PAIR + 1.0)  # the pair's 2.9 um bus

    # ------------------------------------------------------------- bank pins, down both sides
    # The left drop reaches the edge as the core's pin; the right one, its image, stops at
    # the B bars below the tail.
    for name in ("B0", "B1", "B2", "VTUNE", "VDD"):
        for k, box in enumerate(sorted(b.pin(name, "Metal3"))):
            y_end = (0.0 if k == 0 else B_BARS["B0"] - 0.25) if name != "VDD" else VDD_BUS[0]
            kit.rect(top, "Metal3", box[0], y_end, box[2], box[3])
            if name == "VDD":
                kit.via_stack(top, "Metal3", "Metal5", box[0], VDD_BUS[0], box[2], VDD_BUS[1])
            elif k == 0:
                kit.label(top, "Metal3", (box[0] + box[2]) / 2, RING / 2, name)
            if name in B_BARS:
                y = B_BARS[name]
                kit.via_stack(top, "Metal3", "Metal4", box[0], y - 0.25, box[2], y + 0.25)
    for name, y in B_BARS.items():
        xs = [r[0] for r in b.pin(name, "Metal3")] + [r[2] for r in b.pin(name, "Metal3")]
        kit.rect(top, "Metal4", min(xs), y - 0.25, max(xs), y + 0.25)
        pin = t.pin(name, "Metal2")[0]
        kit.via_stack(top, "Metal2", "Metal4", pin[0], y - 0.3, pin[2], y + 0.3)

    # ------------------------------------------------------------- tail pins, down to the edge
    for name in ("IBIAS", "NBIAS", "EN", "BOOST", "B0", "B1", "B2"):
        pin = t.pin(name, "Metal2")[0]
        kit.rect(top, "Metal2", pin[0], 0.0, pin[2], pin[3])
        if name not in B_BARS:
            kit.label(top, "Metal2", (pin[0] + pin[2]) / 2, RING / 2, name)
    vdd = t.pin("VDD", "Metal2")[0]
    kit.rect(top, "Metal2", vdd[0], VDD_BUS[0], vdd[2], vdd[3])
    kit.via_stack(top, "Metal2", "Metal5", vdd[0], VDD_BUS[0], vdd[2], VDD_BUS[1])

    # ------------------------------------------------------------- VDD bus, Metal5
    kit.rect(top, "Metal5", 5.0, VDD_BUS[0], W - 5.0, VDD_BUS[1])
    kit.rect(top, "Metal5", AXIS - 2.0, 0.0, AXIS + 2.0, VDD_BUS[0])
    kit.label(top, "Metal5", AXIS, RING / 2, "VDD")

    # ------------------------------------------------------------- VSS, groups to the ring on both sides
    for g, y in ((p, VSS_Y["pair"]), (b, VSS_Y["bank"]), (t, Y_TAIL + 13.55)):
        for box in g.pin("VSS", "Metal1"):
            xc = (box[0] + box[2]) / 2
            x_ring = RING / 2 if xc < AXIS else W - RING / 2
            kit.rect(top, "Metal1", min(xc, x_ring), y - 1.0, max(xc, x_ring), y + 1.0)
    kit.label(top, "Metal1", AXIS, RING / 2, "VSS")
    return top


if __name__ == "__main__":
    ap = argparse.ArgumentParser()
    ap.add_argument("--out", default="build/layout/vco_core.gds")
    kit.write(build(), kit.ROOT / ap.parse_args().out)
