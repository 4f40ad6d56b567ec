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

The pair has 48 units of two 3 um fingers a device (ng 96). An even count lets the fingers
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
kit's |VGS| <= 1.65 V, process specification 2.1 and 2.2) binds at the fast process and
1.32 V, where the swing is largest: more at -40 C than at 85 C, and more still near 27 C,
where the coil's series R is least (the datasheet's section 13). Attempts 1 and 2 were
scratch runs on the schematic (loopgain.sp at slow and 85 C, tune.sp at fast and -40 C).
Attempt 3's figures come from run B of doc/design_review.rst, on the extracted core
(loop_gain_slow_hot, oxide_varactor_fast_cold, oxide_varactor_mismatch):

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

## 4. Tank wiring (design review G1, J1, J2, J6)

### 4.1 The core as drawn

The core is drawn by a short script for each group (layout/): literal coordinates, each with
its reason, and no placer, router or track assigner (design review J4). From the bottom:
the substrate-tie ring, the VDD bus (Metal5), the tail, the pair, and the bank with the
varactors under the coil's TopMetal2 exits. Every group is centred on the TP/TN axis.

- **Bank** (layout/bank.py). TN's half is drawn once and placed again as its mirror image for
  TP, via cuts included (J3). Each half has its own three B-bar inverters, its own B and BN
  lines in the channel (B on Metal3, BN on Metal1) and its own pin drops; B, VTUNE and VDD
  are joined across the axis. Only the seven switches are drawn on the axis, each one cell
  that is its own image under a half turn (an odd finger count). The MIMs sit in rows 0 to
  6, with dummy rows below and above; row 7 holds bottom plates only, the band group's place
  (step 6), and the channel keeps an x for its lines (BAND_LINES).
- **Pair** (layout/pair.py). 48 units a device, ABBABAAB twelve times, on one diffusion of 3
  um fingers with a dummy at each end: the pattern turned end for end is its complement, so
  the pair is its own image under a half turn. Its TP and TN plates, Metal2 to TopMetal2
  with full via arrays, run its whole length beside the diffusion; the TAIL bus (Metal3, 2.9
  um) covers the diffusion between them. Its substrate ring ties to the core's ring on both
  sides.
- **Tail** (layout/tail.py). The mirror row is drawn as one half and its image about the
  diode column; the logic is two rows at the bottom right. Its ROOM, 48 x 11.6 um above the
  TAIL bus, is left for the regulated leg and the band's code units (steps 5 and 6), the tail
  growing in height.
- **Mirror check** (`make mirror`, layout/mirror.py): the core XORed with its image about the
  axis on every layer, and the pair and each switch with their own half turn. The script
  names its exceptions: the tail and the pins below it (single-ended), the pair's TAIL exit,
  the PCells' pin annotations, and a 5 nm step of the grid in the PCells' contact rows.
  Anything else prints and fails the build; a shape drawn on one side only is caught.

### 4.2 Each path's resistance

At 2.4 GHz a series resistance r behind a capacitance C loads the tank like a parallel
resistance X^2/r, with X = 1/(w C) (kit notes). One side's loss counts twice in the
differential Rp; a path across the axis counts once. The values below are Magic's IHP values
at 27 C (Via1 to Via4 9 ohm a cut, TopVia1 2.2, TopVia2 1.1, contact 17, poly contact 15;
Metal2 to Metal5 88 mOhm/sq, TopMetal1 18, TopMetal2 11) and salicided poly's 7 ohm/sq; at
85 C each rises 20 to 22% (section 4.3). Share of Rp at about 700 ohm (code 0, slow, 85 C).

| path, one side | made of | r (ohm) | C behind it | share of Rp |
|---|---|---|---|---|
| coil exit down the rail to the pair's join | TopMetal2 exit 4 um (0.02); rail 11.8 um with spine 2.5 um in parallel, 97 um (0.080); join 18.7 um, TopMetal2 15.1 um with TopMetal1 5.8 um (0.011) | 0.11 | pair and varactor, about 0.9 pF | 0.6% |
| the pair's plate, along its length | TopMetal2 5.0 um, TopMetal1 5.1 um, Metal2 to Metal5 4.4 um, 103.7 um, fed from one end (0.118, a third of it for the spread load) | 0.04 | pair, about 0.65 pF | 0.1% |
| plate to the pair's drains | 8 contacts and 7 Via1 a strip, 48 strips | 0.07 | drains, about 250 fF | 0.1% |
| plate to the pair's gates | 10 poly contacts and 8 Via1 a unit, 48 units | 0.05 | gates, about 400 fF | 0.2% |
| the pair's gate resistance (J2) | 7 ohm/sq x 3 um / (3 x 0.13 um) a finger, contacted at one end, 96 fingers | 0.56 | gates, about 400 fF | 0.7% |
| coil exit to a fixed MIM | rail (0.036); row sheet 7.4 um (0.02); 9 TopVia2 a plate (0.02) | 0.08 | fixed MIM, 5 + 3 fine, about 500 fF | 0.3% |
| fixed MIMs' return, TP's side to TN's | Metal5 mesh to the dummy rows (about 0.4); two Metal5 bars 8.8 x 15.8 um across the axis (0.08) | 0.5 | the fixed MIMs in series, about 250 fF | 0.6% |
| rail to the varactor's channel | 12 TopVia2, 60 TopVia1, 220 of each of Via4 to Via1, 200 contacts | 0.45 | varactor, 150 to 370 fF | 0.1 to 0.5% |
| VTUNE, one varactor's gates to the other's | 122 poly contacts and 100 each of Via1 to Via3 a side; Metal4 and Metal5 bar 4.95 um tall, 57 um | 1.1 | the varactors in series, 75 to 185 fF | 0.1 to 0.6% |

The table adds to about 3% at code 0 at 27 C. Magic's rc extraction finds about three times
more (section 4.3): its mesh holds each plate's spreading and each contact row's crowding,
which the table leaves out. The recorded run, not this table, is the figure that counts.

### 4.3 The recorded run

`make rc-loss` (benches/rc_loss.sh) extracts four copies of the core through signoff:

- **c**, the sign-off's capacitance extraction;
- **typ85**, with wire resistance: typical sheets and cuts at 85 C;
- **typm40**, the same at -40 C, for slow_cmin;
- **max85**, the process specification's maximum sheets and cuts at 85 C.

The rc copies extract through a shadow of the kit whose Magic extraction style holds each
layer's sheet and cut resistance at the bench's temperature, from the process
specification's TC1 (2.13: 3400 ppm/K for Metal1, 3500 for Metal2 to Metal5, 3700 for
TopMetal1, 3800 for TopMetal2; T0 = 27 C), rounded up to whole milliohms
(benches/measure/rc_hot.py). Section 2.14 gives no TC1 for the cuts: each takes the TC1 of
the metal above it. Magic extracts no gate resistance, so each pair finger gets rsh W / (3 L)
in series with its gate, from 7.0 ohm/sq (typical) or 7.8 (maximum) at TC1 3100 ppm/K
(2.7). The rc copies also bias loopgain.sp's replica pair at the mean of the pair's source
terminals: their node "tail" otherwise lies at the tail mirror's drain, below the TAIL
wiring's drop, and the replica's gm would read high (doc/failures.md, 35).

Each copy runs loopgain at slow and 85 C (c, typ85, max85) and tune at slow_cmin (c, typm40)
and fast_cmax (c, typ85), with KLU. Three runs were recorded:

- **Run H**, the layout of commit 7cecfb8 (before this redraw), in a worktree of it with this
  script: Rp at code 0 706.1 ohm (c), 629.1 (typ85, -10.9%) and 609.0 (max85); least loop
  gain 2.756 (c), 2.519 (typ85), 2.467 (max85). Its gates are 6 um fingers contacted at one
  end (2.65 ohm a side at 85 C).
- **Run R**, the layout of commit 66417af (the plain core, run U's layout), in its work tree:

| figure (slow, 85 C) | c | rc hot, typical | against c | rc hot, maximum | against c |
|---|---|---|---|---|---|
| Rp, code 0 at VTUNE 0 (ohm) | 708.2 | 643.0 | -9.20% | 626.0 | -11.60% |
| Rp, code 7 at VTUNE 0 (ohm) | 530.7 | 486.9 | -8.24% | 472.3 | -11.01% |
| Rp, code 0 at VTUNE 1.08 V (ohm) | 790.3 | 722.4 | -8.59% | 706.2 | -10.64% |
| least loop gain, 9 points | 2.722 | 2.548 | -6.37% | 2.520 | -7.43% |
| f0, code 0 at VTUNE 1.08 V (GHz) | 2.556 | 2.550 | -0.25% | 2.548 | -0.33% |
| f_low at slow_cmin (GHz; rc at -40 C) | 2.287 | 2.287 | -0.01% | | |
| f_high at fast_cmax (GHz) | 2.512 | 2.518 | +0.23% | | |
| least overlap at fast_cmax (MHz) | 33.45 | 36.28 | | | |

- **Run AD**, the layout of commit c42542a (the core as drawn now: the pair's TopMetal2
  plates 5.0 um wide, doc/failures.md, 51), in run AC's clean clone. Its c column and both
  tune runs print run R's figures above to the digits shown. Typical sheets: Rp -8.25 to
  -9.21% at the nine points (643.0 ohm at code 0, 486.9 at code 7, 722.4 at 1.08 V), least
  loop gain 2.548; maximum sheets: -10.80 to -11.79% (624.7, 471.6 and 705.0 ohm), least
  loop gain 2.516. Its typical loopgain run, with KLU, stopped at code 5's operating point
  (a singular matrix at a B1N inverter's drain, then source stepping failed) and was killed
  after an hour; run again without KLU it took 12.8 minutes, codes 0 to 4 equal to its KLU
  run's.

The coverage margins stay 33 MHz or more on both extractions: coverage_low 63.0 and 63.1 MHz
(slow_cmin), coverage_high 62.4 and 68.3 MHz (fast_cmax), overlap 33.5 and 36.3 MHz.

The loop gain at slow and hot with maximum sheets is 2.516 (run AD; 2.520 in run R), at least
2.5 as the work order asks. The wiring costs Rp 8.2 to 9.2% at 85 C with typical sheets, over
the 4.6% budget (4.6% before the band group's 0.4%): that budget stays open in signoff/pending.
Three attempts are recorded in doc/failures.md (40): the plain core (9.1% at code 0), one
TopMetal2 sheet over the rows (9.3%), and TopMetal1 and TopMetal2 wings beside the pair (8.7%,
with 6 ohm of Rp lost to their capacitance on the c extraction). Scratch runs on the typical
85 C netlists of those layouts, each moving one group of terminals onto the port (the rest as
extracted), gave Rp at code 0 646.7 ohm (MIMs), 649.6 (varactors), 652.2 (pair drains) and
655.3 (pair gates' wiring) against 635.7 (attempt 2); and on attempt 1 (commit 6b6ffcb, one
fine MIM unit more than the final core), 644.0 with the gate resistance alone removed, 684.6
with every TP and TN wire resistor shorted and 645.4 with every other wire resistor shorted,
against 637.4. The loss is spread over the tank's paths, with the pair's connections the
largest part, and no single wire dominates.

### 4.4 Current density (design review K12)

Each narrow strip on the tank's and the tail's paths against the kit notes' limits (process
specification 2.15, DC, 11 years at 105 C: Metal1 0.36 mA flat up to 0.36 um wide, Metal2 to
Metal5 0.6 mA flat up to 0.3 um, 2 mA/um above; a contact 0.3 mA, Via1 to Via4 0.4 mA a
cut). The currents are estimates from the circuit: the tail's 1.2 mA, the pair's drain
current switching between 0 and the tail's (RMS about 0.85 mA a device), and the tank's
capacitive currents V w C at 0.3 V peak a side; RMS is held against the DC limits.

| strip | width | current (RMS) | limit | ratio |
|---|---|---|---|---|
| pair drain strip, Metal1 | 0.21 um | 0.85 mA / 48 = 18 uA | 0.36 mA | 0.05 |
| pair source strip, Metal1 | 0.21 um | 1.2 mA / 97 = 12 uA | 0.36 mA | 0.03 |
| pair source cuts, Via1 and Via2 | 7 a strip | 2 uA a cut | 0.4 mA | 0.01 |
| pair gate pad, poly contacts | 10 a unit | 1.3 mA / 48 / 10 = 3 uA | 0.3 mA | 0.01 |
| TAIL bus in the pair, Metal3 | 2.9 um | 1.2 mA | 5.8 mA | 0.21 |
| TAIL join, core, Metal3 | 2.9 um | 1.2 mA | 5.8 mA | 0.21 |
| TAIL bus in the tail, Metal3 | 1.2 um | 1.2 mA | 2.4 mA | 0.50 |
| bank switch strip, Metal1 | 0.16 um | 0.23 mA / 3 = 78 uA | 0.36 mA | 0.22 |
| bank switch stub, Via1 | 3 a strip end | 26 uA a cut | 0.4 mA | 0.07 |
| bank switch exit, Metal2 | 0.6 um | 0.23 mA | 1.2 mA | 0.19 |
| varactor strip, Metal1 | 0.21 um | 1.18 mA / 25 = 47 uA | 0.36 mA | 0.13 |
| VTUNE gate line, poly contacts | 122 a side | 10 uA a contact | 0.3 mA | 0.03 |
| tail mirror unit strip, Metal1 | 0.21 um | 50 uA | 0.36 mA | 0.14 |

No strip is within a factor of two of its limit.

## 5. CI's cost (design review K3, K9)

Run U, the final `.ci/run` of this step on a clean clone with an empty HOME on 8 cores, took
878 s of signoff and 100.7 core-minutes of CPU (user plus sys, which .ci/run prints): within
the work order's 110, which leaves 25 for the regulation loop and 15 for the band inside the
150 of CI's budget (and 9 to spare). The table gives each bench's runs in run U and in run
AE, the final clean clone (below), and their summed run time, one thread a run, from its
folders' timestamps (benches/measure/ci_cost.py: a run from its run.log.cmd to its run.log,
a command bench from its folder's first to last file, a fault whole). Its core-minutes are
its share of the runs' time times that run's CPU time, so the build, DRC, LVS, extraction and
the tests, which have no folder, are spread over the benches; run U's runs' time, 6012 s,
includes the waiting of ten runs on eight cores. Run V, the same circuits with the model's
defaults refitted, took 104.8 core-minutes while run R's rc runs shared the machine; run W,
the final commit alone on the machine, 881 s and 100.2.

| bench | runs | run U: run time (s) | share | core-minutes | run AE: run time (s) | share | core-minutes |
|---|---|---|---|---|---|---|---|
| rufwakevco: startup | 18 | 2655 | 44.2% | 44.5 | 4915 | 46.4% | 82.8 |
| rufwakevco: startup_reenable | 5 | 858 | 14.3% | 14.4 | 1425 | 13.5% | 24.0 |
| rufwakevco: tune | 5 | 837 | 13.9% | 14.0 | 1559 | 14.7% | 26.2 |
| rufwakevco: system | 5 | 468 | 7.8% | 7.8 | 763 | 7.2% | 12.8 |
| rufwakevco: oxide | 14 | 394 | 6.6% | 6.6 | 705 | 6.7% | 11.9 |
| rufwakevco: noise | 5 | 161 | 2.7% | 2.7 | 262 | 2.5% | 4.4 |
| rufwakevco: buffer | 5 | 138 | 2.3% | 2.3 | 229 | 2.2% | 3.8 |
| vco_core: core_loopgain | 5 | 108 | 1.8% | 1.8 | 175 | 1.6% | 2.9 |
| rufwakevco: flow | 1 | 71 | 1.2% | 1.2 | 106 | 1.0% | 1.8 |
| rufwakevco: fault vco_ctrl_band_without_wr | 1 | 67 | 1.1% | 1.1 | 43 | 0.4% | 0.7 |
| rufwakevco: model | 1 | 61 | 1.0% | 1.0 | 103 | 1.0% | 1.7 |
| rufwakevco: fault bank_b2_on_b1 | 1 | 51 | 0.8% | 0.8 | 86 | 0.8% | 1.4 |
| rufwakevco: loopgain | 6 | 34 | 0.6% | 0.6 | 55 | 0.5% | 0.9 |
| rufwakevco: power | 1 | 32 | 0.5% | 0.5 | 44 | 0.4% | 0.7 |
| rufwakevco: logic | 1 | 30 | 0.5% | 0.5 | 42 | 0.4% | 0.7 |
| rufwakevco: powerdown | 5 | 25 | 0.4% | 0.4 | 40 | 0.4% | 0.7 |
| rufwakevco: fault oneshot_rc_from_vdd | 1 | 16 | 0.3% | 0.3 | 30 | 0.3% | 0.5 |
| vco_core: fault pair_gate_wrong_side | 1 | 5 | 0.1% | 0.1 | 7 | 0.1% | 0.1 |
| all runs | 81 | 6012 | 100% | 100.7 | 10589 | 100% | 178.3 |

Runs Y and Z, `.ci/run` on clean clones of commits d747019 and 6f25aa8 (documents, comments and
one test changed since run W; no circuit or bench), each alone on a later host with an empty
HOME, were green at 1278 s and 152.4 core-minutes (Y, over the 150) and 1258 s and 145.8 (Z).
In run Z the runs' summed time was 8587 s against run U's 6012 s, 1.43 times, with each bench's
share within 1.1 points of run U's: the host, not the design, set the cost. Run AA, the same on
commit 55fb53b, was green at 1263 s and 148.4. On such a host the margin left for the
regulation loop and the band is 2 to 4 core-minutes, not 49. Run AB, the same on commit 70c4d9a
(the pair's TopMetal2 plates 0.1 um narrower, 0.07 fF less wiring capacitance a side), was
green at 1575 s but took 181.4 core-minutes, over the 150: its runs' summed time was 10759 s,
1.25 times run Z's, and the two benches that read no layout, logic and flow, took 1.38 and 1.40
times their run Z time. Run AC, on commit c42542a (that note), took 1578 s and 184.5
core-minutes, and run AE, on commit 46f2aaa (the core's figures in the documents), 1510 s and
178.3, the table's last columns. On this host CI runs about 30 core-minutes over its 150, with
no circuit or bench changed beyond the pair's plates; bringing it back under is open, the
start-up bench first.

What brought it from run N's 124 core-minutes (the review's clean clone of 7cecfb8: 128.7) to
100.7, without taking a corner, sample, code or window from any row (helper B's scratch runs
on 7cecfb8, CPU a run at tt before and after):

- the start-up final value starts settled, kicked to the amplitude the start-up run ends
  with, and lasts 60 ns rather than 80 (172 to 162 s);
- the re-enable run starts near its settled amplitude, with EN's first fall at 30 ns rather
  than 80 (212 to 181 s);
- the system bench keeps trtol 7 with its XSPICE devices (`set xtrtol=7`; ngspice had cut it
  to 1): 199 to 107 s.

The rows added in this step cost about 3 core-minutes: the start-up oxide row at fast and
-40 C (one start-up run) and code 7 in the oxide deck (14 runs, one more code each).
