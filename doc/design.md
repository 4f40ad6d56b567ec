# rufwakevco design notes

This page gives the reasoning behind the sizes in ip/. Each device line carries only a short
reason. Figures name the run that made them. "Scratch" means a deck run while designing that
was not kept.

## 1. Tank

### 1.1 Coil

The coil is the sizer's octagon: 3 turns, w 13.99 um, d_in 207.66 um, TopMetal2, 3.92 nH
differential. Its series R is held at or above the value that gives Q 12 at 2.4 GHz over -40
to 85 C, so the coil's Q is 11.2 to 12.0 (doc/sizer.md). With a fixed series R, the tank's
parallel resistance is Rp = L / (C Rs). Rp therefore falls as the capacitance grows:
loopgain.sp at slow and 85 C printed 695 ohm at code 0 and 525 ohm at code 7, both at
VTUNE 0 (run B of doc/design_review.rst, extracted core).

### 1.2 Capacitance and the tuning range

The tank's frequency follows its capacitance, which is set mostly by MIM. MIM capacitance
moves by about +-10% over the cap corners. Coverage is therefore hardest with the passives
against the devices:
- fast_cmax (ff, 1.32 V, 85 C, MIM wcs) is the highest top corner;
- slow_cmin (ss, 1.08 V, -40 C, MIM bcs) is the lowest bottom corner.

The range was widened (design review F1, D4). The targets were at least 90 MHz of total
slack on the schematic, with the 80 fF per side wire-load estimate in place. Three changes
made the room:
- **Bank unit.** The MIM grew from 7 um to 7.6 um square: 87.9 fF per side, 43.9 fF
  differential. This is the kit's 1.5 fF/um^2 plus 40 aF/um (process specification, section
  2.12).
- **Varactor.** It grew from 50 um to 60 um per side.
- **Fixed units.** They went from 14 units of 7 um to 10 units of 7.6 um, plus 4 fine units.
  A fine unit is 3.6 um square: 20 fF per side, 10 fF differential.

The fine units set the trim step after extraction. One whole unit moved f_high at fast_cmax
by 49 MHz on the extracted core (scratch, while trimming), which is too coarse. The first
drawn core needed 9 fixed units and 3 fine units (doc/failures.md, 19). The core redrawn for
its wiring loss (section 4) had a larger pair and more metal on TP and TN, and needed 6 fixed
units and 3 fine units. The core drawn plain (section 4.1) puts the pair on 3 um fingers
with wider plates, which added about 45 fF differential, and needs 5 fixed units and 3 fine
units: scratch tune runs on its extraction (commit f0bd15c's layout with 5 fixed units) gave
f_high 2.516 GHz at fast_cmax and f_low 2.293 GHz at slow_cmin, 66 and 57 MHz inside the
band, and a least overlap of 33.4 MHz. The trim changes the count of fixed units in
vco_bank.spice and in layout/bank.py (N_FIXED) and the fine units placed (FINE_SLOTS); it
does not change the drawing.

### 1.3 Varactor

The varactor is an inversion-mode PMOS pair: the gate on VTUNE, and the source, drain and
n-well on the tank node. An AC run of one sg13_lv_pmos at 2.4 GHz, S = D = B at 1.2 V, tt
(scratch) gave these figures for W 20 um, L 0.5 um:
- 123 fF inverted;
- 36 fF depleted;
- a step of 4.4 fF per um of width.

The choice of L:
- L = 0.5 um, because the step per um rises with L: the overlap and fringe are fixed per
  um, and the step grows 2.6x from L 0.2 to 0.5 um.
- The channel's resistance keeps Q = 12 / (w Rsq L^2 Cox) at about 25 at VTUNE 0.

The fingers are 2.5 um wide, which keeps the gate poly's Q above 100.

Each side's n-well sits on its tank node, so its junction to the substrate loads the tank.
That junction is the kit's ddnwpsub diode (the SG13G2 ngspice diode library), placed in
rufwakevco.spice beside the core. Magic extracts no well junction, so a diode inside vco_var
would be a device that LVS cannot find in the layout (design review F5). Its w and l are the
drawn well's outline.

### 1.4 Bank

Each switched unit is built as follows:
- a MIM from TP to a middle node, and a MIM from TN to a middle node;
- an NMOS switch (20 um, 5 fingers of 4 um) joining the two middle nodes. An odd finger
  count gives the middle nodes three strips each, alike, and makes the switch its own image
  under a half turn, TP's node for TN's;
- 200 kOhm rhigh resistors biasing both middle nodes to B-bar. Each side of the axis has its
  own three B-bar inverters, driving its own resistors, so the bank's halves are mirror
  images (design review J3).

In the two states:
- **On:** VGS = VDD and Ron = 31.3 ohm at tt. That ohm figure is from a DC run at VDS 10 mV;
  the deck was not kept. It gives a unit Q of 1/(w Ron C) = 52.
- **Off:** the junctions are reverse biased by VDD, which gives the least off capacitance.

The resistors carry only junction leakage, and 7 per side load the tank's Rp by under 1%.

The off switch's gate sits at 0 V while its terminals ride at VDD plus the coupled tank
swing. oxide.sp measures that stress (design review F3): 1.58 V at fast and -40 C.

## 2. Active devices

### 2.1 Pair

The pair is sized for gm at 0.45 mA per device. The nmos L 0.13 um table, from `python3
gmid/lookup.py nmos 0.13 --gm-id 21 --id 0.45e-3`, gives:
- VGS 0.40 V;
- 1.89 uA/um;
- gm/gds 18.5;
- Cgg 1.37 fF/um.

That makes W = 240 um and gm = 9.5 mS per device.

gm/ID 21 was the first trade:
- gm/ID 19 (192 um) leaves too little loop gain at fast.
- gm/ID 22 (295 um) gains 4% of gm for 75 fF more gate capacitance per side.

The pair is now 288 um a device, at gm/ID 22. The loop gain at slow and hot must hold 2.5
with the wiring's resistance too (section 4), and the larger pair's capacitance only replaces
fixed MIM (section 1.2). In scratch loopgain runs at slow and 85 C on the extraction, gm at
code 0 rose from 7.57 to 7.89 mS (+4%).

The pair has 96 units of two 3 um fingers a device (ng 96). An even count lets the fingers
share drains, and the layout interleaves the two devices common-centroid. The fingers are 3
um, not 6, because a finger contacted at one end has a gate resistance of about 7 W / (3 L)
ohm (salicided poly, 7 ohm/sq, process specification 2.7): halving W quarters it, from
2.2 to 0.56 ohm a side at 27 C (design review J2). Contacting both ends would need TN's gate
line beside TP's plate, across the axis; the shorter fingers need no such line.

### 2.2 Tail

The tail uses one mirror unit everywhere: nmos W 2.5 um, L 0.2 um at gm/ID 10, which is 50 uA
at 0.50 V. Every unit has its own EN footer (5 um, 0.13 um, 6 mV), so the diode, tail and
buffer units see the same source drop.

The tail's parts:
- **Base tail:** 16 units, 0.8 mA.
- **Code units:** 4 on B2, 2 on B1 and 1 on B0, one for each bank unit, each over a footer
  driven by EN AND Bx (design review F2).
- **Boost leg:** one unit while BOOST is high, +5.6%.
- **Filter:** rhigh 1.0 MOhm with a 1.0 pF MIM, a 1 us corner. The bias node, with the 57
  gates on it, is about 1.3 pF, so 50 uA brings it up in under 40 ns.
- **Bypass:** a transmission gate across the filter R while BOOST is high. Its NMOS alone is
  off at slow (a 0.62 V node at VDD 1.08 V), so the PMOS carries it there.

Why the tail follows the code: Rp falls about as 1/C (section 1.1), so a fixed tail leaves
code 7 with the least loop gain and code 0 with the largest swing. A tail that grows with the
bank's capacitance holds the loop gain at code 7 without raising code 0's swing. Section 3
gives the attempts.

### 2.3 Buffer

The buffer is a pair of NMOS source followers of 32 um at gm/ID 10, 0.8 mA each. Each sink is
16 mirror units on NBIAS. The falling edge is driven by the sink alone, so I >= w C V =
2 pi 2.4 GHz x 240 fF x 0.19 V = 0.69 mA. The 240 fF is the 200 fF load plus about 40 fF of
the follower's source and the sink's drains. gm = 8 mS against w C = 3.6 mS gives a gain of
0.78 with the body effect.

### 2.4 One-shot

BOOST = EN AND NOT(delayed EN). The delay is an RC node: rppd 116 kOhm and a 1.0 pF MIM, 72.2
ns to the threshold inverter's VM at tt (run B). The node is discharged within about 1 ns when EN
falls, which re-arms the one-shot (design review R11). The resistor is rppd rather than rhigh.
rhigh's +-25% and -2300 ppm/K would spread 70 ns to 41 to 111 ns with the MIM's +-10%.

## 3. Loop gain against oxide (design review F2, F3)

The loop gain must be at least 2.5 at every corner and at slow and hot. The oxide limit (the
kit's |VGS| <= 1.65 V, process specification 2.1 and 2.2) binds at fast and cold, where the
swing is largest. Attempts 1 and 2 were scratch runs on the schematic (loopgain.sp at slow and
85 C, tune.sp at fast and -40 C). Attempt 3's figures come from run B of
doc/design_review.rst, on the extracted core (loop_gain_slow_hot, oxide_varactor_fast_cold,
oxide_varactor_mismatch):

| attempt | tail units by code | least loop gain, slow 85 C | varactor oxide, fast -40 C |
|---|---|---|---|
| run A design | 18 at every code | 2.25 (code 7) | 1.612 V (code 0) |
| 1 | 18, +3 on B2, +1 on B1 | 2.50 (code 7) | not run |
| 2 | 18, +4 on B2, +1 on B1, +1 on B0 | 2.66 (code 7) | 1.623 V (code 5) |
| 3 | 16, +4 on B2, +2 on B1, +1 on B0 | 2.595 (code 7) | 1.614 V; at most 1.625 V over 8 mismatch samples |

Attempt 2 failed on the extracted core. One of its mismatch samples put 1.655 V on the
varactor (doc/failures.md, 20). Attempt 3 is the design: one tail unit for each bank unit
switched in. Rp falls about as 1/C, and the bank's units are most of the capacitance that a
code adds, so a tail that grows in the same steps holds the swing and the loop gain nearly
flat.

## 4. Tank wiring (design review G1)

### 4.1 Where the tank's current flows

At 2.4 GHz a series resistance r behind a capacitance C loads the tank like a parallel
resistance X^2/r, with X = 1/(w C) (kit notes). The architecture's budget lets all the wiring
together cost Rp at most 5% at every code (step 4). The first drawn core lost about a third of
Rp. Two paths caused most of that loss:
- the whole pair reached each TopMetal1 strap through one 2 x 2 um via stack, at one end of a
  1.5 um Metal2 bus;
- the varactors' VTUNE gates met across the axis on a 0.29 um Metal2 line.

The core is now drawn so that the largest currents flow on the shortest, widest paths:
- **Bank.** The bank sits directly under the coil's TopMetal2 exits. Each side has a
  TopMetal2 rail, 11.8 um wide, over its TopMetal1 spine and the switched column. It has a
  TopMetal2 sheet over each row of MIMs, and TopVia2 on every MIM plate and strap under them.
- **Varactor.** Each varactor's channel strip carries Metal3 to TopMetal2 along its whole
  length. Its VTUNE gate line is on two contact and via rows, and it joins the other side's
  on a Metal4 and Metal5 bar 4.95 um tall.
- **Pair.** The pair is turned so that its TP and TN buses run along the rail below the bank.
  Each bus is a plate of every metal from Metal2 to TopMetal2, with full via arrays along its
  whole length. Each plate covers the drain vias and the gate pads of its side. Each drain
  strip has nine Via1. Each unit's gates have ten contacts and eight Via1.
- **Switched units.** Their Metal5-to-Metal2 stacks are 2 x 3 um, with 24 cuts a level, and
  they have three Via1 a strip end.
- **VSS.** Two Metal5 bars cross the axis at the dummy rows and carry the fixed units' return
  current from TP's side to TN's.

TP and TN remain mirror images.

### 4.2 Each path's resistance

The table gives each path on one side. Its resistance comes from the cut counts in the
drawn GDS (`make layout`) and Magic's IHP values: Via1 to Via4 9 ohm a cut, TopVia1 2.2,
TopVia2 1.1, a diffusion contact 17 and a poly contact 15; Metal2 to Metal5 88 mOhm/sq,
TopMetal1 18 and TopMetal2 11. The equivalent parallel loss is X^2/r at 2.4 GHz for the
capacitance behind the path. Its share is that of the tank's Rp, about 700 ohm at code 0 (slow,
85 C). One side's loss counts twice in the differential Rp.

| path | what it is made of | r (ohm) | C behind it | X^2/r | share of Rp |
|---|---|---|---|---|---|
| coil exit to a fixed MIM, one side | TopMetal2 exit 4 um (0.033); rail 11.8 um with spine 2.5 um in parallel, 44 um to the middle row (0.036); row sheet 7.4 um (0.02); 9 TopVia2 a plate, six plates (0.02) | 0.11 | fixed MIM, 6 + 3 fine, 590 fF | 115 kOhm a side | 0.3% |
| fixed MIMs' return, TP side to TN side | Metal5 mesh to the dummy rows (about 0.4); two Metal5 bars 8.8 x 15.8 um across the axis (0.08) | 0.5 | the fixed MIMs in series, 295 fF | 100 kOhm | 0.7% |
| rail to the varactor's channel, one side | rail to the varactor (0.036); 12 TopVia2, 60 TopVia1, 220 Via4, 220 Via3, 147 Via2, 147 Via1, 200 contacts | 0.45 | varactor, 150 to 370 fF | 70 to 430 kOhm a side | 0.1 to 0.5% |
| VTUNE, one varactor's gates to the other's | 122 poly contacts and 100 each of Via1 to Via3 a side; Metal4 and Metal5 bar 4.95 um tall over 37 um (0.33) | 1.1 | the varactors in series, 75 to 185 fF | 120 to 710 kOhm | 0.1 to 0.6% |
| bank to the pair's drains, one side | join (0.005); plate of six metals 4.3 x 54.8 um fed from one end (0.022); 1026 cuts a level of Via2 to Via4, 256 TopVia1, 54 TopVia2 (0.05); 9 Via1 and 17 contacts a strip, 24 strips (0.08) | 0.16 | pair drains, about 250 fF | 440 kOhm a side | 0.1% |
| bank to the pair's gates, one side | as above to the plate (0.07); 10 poly contacts and 8 Via1 a unit, 24 units (0.11) | 0.18 | pair gates, about 400 fF | 150 kOhm a side | 0.2% |
| a switched unit's middle nodes | stacks of 24 cuts a level, three levels, each side (2.2); 3 Via1 a strip end on 3 and 2 strips (2.5); Metal2 (0.3) | 5, in series with the switch's 31 | one unit on, 44 fF | 450 kOhm a unit | 0.8% at code 7 |

A loss on one side counts twice in the differential Rp; a path across the axis counts once.
The estimate adds to about 1.5 to 2.5% at code 0. Magic's rc extraction finds more. Its mesh
also holds each plate's spreading resistance, and it puts all of a varactor's fingers on one
node. The recorded run, not this table, is the figure that counts (section 4.3).

### 4.3 The recorded run

`make rc-loss` extracts two copies of the core, one with parasitics "c" (the sign-off) and one
with "rc". It runs loopgain at slow and 85 C and tune at slow_cmin and fast_cmax on both, and
writes build/records/rc-loss.txt. Both copies solve with KLU, since neither bench has a .noise.
Run W is `make rc-loss` on the work tree of commit 3dc58d4, whose layout is that of commit
ae5e9d7 (doc/design_review.rst, G1). It gave these figures:

| figure (slow, 85 C unless named) | c | rc | rc against c |
|---|---|---|---|
| Rp, code 0 at VTUNE 0 (ohm) | 706.1 | 673.0 | -4.68% |
| Rp, code 7 at VTUNE 0 (ohm) | 530.1 | 507.8 | -4.22% |
| Rp, code 0 at VTUNE 1.08 V (ohm) | 787.6 | 757.8 | -3.79% |
| least loop gain, 9 points (code 7) | 2.756 | 2.655 | -3.65% |
| f0, code 0 at VTUNE 1.08 V (GHz) | 2.553 | 2.549 | -0.13% |
| f_low at slow_cmin (GHz) | 2.296 | 2.296 | 0.00% |
| f_high at fast_cmax (GHz) | 2.509 | 2.515 | +0.21% |
| least overlap at fast_cmax (MHz) | 32.7 | 35.0 | |

The wiring costs Rp 3.8% to 4.7% over the nine points, against the 5% budget, and the worst is
code 0 at VTUNE 0. The loop gain with the wiring stays at 2.655 or more, above the 2.5 the
review asked for. Every coverage margin stays 20 MHz or more on both extractions: coverage_low
53.5 and 53.7 MHz, coverage_high 59.3 and 64.5 MHz, overlap 32.7 and 35.0 MHz.

Scratch runs apportioned what is left, on the layout just before its last change (the gates'
five contact rows and the VTUNE line's second row). Each run moved one group of terminals onto
the port, or kept one net's wire resistors and shorted the rest. At code 0, slow and 85 C, the
rc extraction's Rp was 672.2 ohm against 706.8 ohm on the c extraction. Moving the pair's gates
onto the port gave 687.3 ohm, its drains 684.1, the MIMs 682.9 and the varactors 681.9. VTUNE's
resistors alone gave 699.2 ohm. No single path dominates any more.
