# rufwakevco datasheet

rufwakevco is a duty-cycled 2.4 GHz LC VCO hard macro on IHP SG13G2, for the local
oscillator of a low-power receiver. It reaches its full, settled amplitude within 300 ns of
enable, so that the receiver can sleep between packets. This datasheet gives its pins, its
figures at the five sign-off corners, its curves, the coil, the layout, the behavioural
model and the controller. The reasoning behind each size is in doc/design.md, the design
reviews and their tests in doc/design_review.rst, and the failures met while designing in
doc/failures.md.

Every figure names the run that made it and what it was simulated on: the extracted layout
(Magic's capacitance extraction of the drawn core, with the coil, one-shot and buffer as
schematics), the schematic, or the model. The runs are listed in section 15.

## 1. Description

The macro is an NMOS cross-coupled LC oscillator at 1.2 V. Its main features are:

- a 2.4 GHz band covered at every corner by eight bank codes over a tuning voltage of 0 to
  1.08 V, with adjacent codes overlapping;
- start-up from power-down in at most 48 ns at any corner (the limit is 300 ns), helped by a
  one-shot that bypasses the tail's bias filter for about 70 ns after enable;
- a tail current that follows the bank code, which holds the loop gain and the swing nearly
  flat across the band;
- a differential source-follower buffer for a mixer's LO port of 200 fF per side;
- a power-down current of at most 0.21 uA, with every current path cut by stacked footers;
- a coil from the project's own spiral sizer, a core drawn by a script and signed off
  extracted, an event-free Verilog-A model, and a small SystemVerilog controller, vco_ctrl.

## 2. Block diagram

The macro has seven blocks. The drawn core, vco_core, holds the pair, the tail, the varactors
and the bank; the coil, the one-shot and the buffer sit beside it in the macro, rufwakevco.

```
                         VDD
                          |  CT (centre tap)
                  +-------+-------+
                  |   vco_coil    |  3.92 nH octagon on TopMetal2, from the sizer
                  +--+---------+--+
                 TP  |         |  TN
   VTUNE --> vco_var |         |  PMOS varactors: gate on VTUNE; channel and n-well on the tank
 B2 B1 B0 -> vco_bank|         |  9 fixed + 3 fine MIM units, 7 switched units (1:2:4)
            vco_pair +--X------+  NMOS cross-coupled pair              TP/TN --> vco_buf --> OUTP/OUTN
                        | TAIL                                          (source followers)  (mixer)
 IBIAS ---> vco_tail ---+  mirror 1:16 + 1 unit a bank unit, RC-filtered gate, bypass, boost --NBIAS--> vco_buf
 EN ------> vco_oneshot --BOOST--> vco_tail   (~70 ns pulse after EN rises; re-armed when EN falls)

 clk rst_n en_req band_wr band[2:0] --> vco_ctrl --> en, b[2:0] (to EN, B2..B0 through inverters), ready
```

## 3. Pins

### 3.1 The macro

The macro's pins follow the subcircuit line of ip/rufwakevco.spice and the model's port list.
The ranges are those over which the figures of section 5 hold.

| pin | direction | range | notes |
|---|---|---|---|
| VDD | supply | 1.08 to 1.32 V | the tank's common mode, through the coil's centre tap |
| VSS | ground | 0 V | also the substrate |
| EN | input, CMOS | 0 / VDD | high: run. Low: power-down, every current path cut by stacked footers. A low of 31 ns or more re-arms the one-shot; vco_ctrl keeps EN low for at least 2 cycles (62.5 ns). The benches drive it through a kit inverter (sg13g2_inv_1) |
| B2 B1 B0 | input, CMOS | 0 / VDD | bank code; code 0 is the highest band, and each step is about 30 to 45 MHz lower. Each bank unit switched in also adds one 50 uA unit to the tail. The benches drive each bit through a kit inverter |
| VTUNE | input, analog | 0 to 1.08 V | no DC current; the frequency rises with VTUNE, 59 to 147 MHz/V over codes and corners (section 6). Drive it from a loop filter with at least 10 pF to VSS at the pin (section 6.3) |
| IBIAS | input, current | 50 uA into the pin | from the receiver's bias generator, drawn from VDD; settled no later than EN rises. While EN is low the macro sinks it to VSS and holds every bias node at 0 V, with IBIAS on or off |
| OUTP, OUTN | output | DC about 0.4 to 0.73 V | LO outputs into the mixer's port, 200 fF per side |

### 3.2 The controller

vco_ctrl (rtl/vco_ctrl.sv) is a synthesisable SystemVerilog block clocked by the receiver's
32 MHz reference. Its outputs are registers, so EN and the bank code never glitch.

| port | direction | width | meaning |
|---|---|---|---|
| clk | input | 1 | 32 MHz reference |
| rst_n | input | 1 | reset, active low, asserted asynchronously |
| en_req | input | 1 | the receiver asks for the LO |
| band_wr | input | 1 | load band into b at this clock edge |
| band | input | 3 | bank code to load |
| en | output | 1 | to the macro's EN |
| b | output | 3 | to the macro's B2 B1 B0 |
| ready | output | 1 | the LO is settled |

Its rules are these:
- en follows en_req at a clock edge, but once en has fallen it stays low for at least 2
  cycles (62.5 ns), and after a reset for at least 2 whole cycles from the first edge. This
  re-arms the one-shot (design review R11).
- ready rises 10 cycles (312.5 ns) after en rises, and falls with en. The macro settles in at
  most 48 ns (section 7), so ready leaves a margin of 264 ns or more.
- b loads band only at a clock edge with band_wr high, whether en is high or low, and holds
  otherwise (second review, case 3).
- Reset clears en, ready and b.

## 4. Operating conditions

The macro is specified over a supply of 1.08 to 1.32 V and a temperature of -40 to 85 C. The
sign-off runs it at the five locked corners of the following table. Slow and hot (the slow
corner at 85 C) and fast and cold (the fast corner at -40 C) are run as project rows.

| corner | MOS | VDD | temperature | resistors, capacitors, HBT |
|---|---|---|---|---|
| tt | tt | 1.2 V | 27 C | typical |
| slow | ss | 1.08 V | -40 C | wcs |
| fast | ff | 1.32 V | 85 C | bcs |
| slow_cmin | ss | 1.08 V | -40 C | bcs: least capacitance |
| fast_cmax | ff | 1.32 V | 85 C | wcs: most capacitance |

## 5. Performance

RESULTS_PLACEHOLDER

## 6. Tuning

### 6.1 Bank codes and tuning curves

TUNING_PLACEHOLDER

### 6.2 Supply pushing

The supply moves the frequency mostly through the varactor, whose channel sits at VDD
through the coil's centre tap: its window is set by VDD - VTUNE. The following figures are
from the tune bench at tt at 1.08, 1.2 and 1.32 V (`make pushing`'s run on commit 1b6857d,
whose circuits are run B's, extracted layout), as the slope between the two outer supplies.

| bank code | pushing at VTUNE 0 (MHz/V) | pushing at VTUNE 1.08 V (MHz/V) |
|---|---|---|
| 0 | +15.8 | -116.8 |
| 1 | +13.6 | -113.9 |
| 2 | +11.5 | -110.9 |
| 3 | +9.7 | -108.3 |
| 4 | +7.9 | -105.9 |
| 5 | +6.3 | -103.7 |
| 6 | +4.8 | -101.5 |
| 7 | +3.5 | -99.4 |

At the top of the tuning range 10 mV on VDD moves the LO by up to 1.2 MHz, about as much as
10 mV on VTUNE does, so VDD needs the same care as VTUNE: a quiet regulator, and a loop
bandwidth that tracks what the regulator leaves.

### 6.3 Recommended loop filter at VTUNE

The benches drive VTUNE through 10 kOhm in series and 10 pF to VSS at the pin, and that is the
recommended last section of the loop filter. The varactors couple the tank's common mode into
the pin: behind this section the ripple on VTUNE stays at or under 3.4 mVpp at every corner
(run B, tune bench, extracted layout), and a bare high-impedance node would carry more. The
pin draws no DC current.

The rest of the filter is the integrator's. As an example, not simulated here, a charge pump
of 100 uA with the classic second-order filter (R in series with C1, C2 in shunt) gives a
200 kHz loop with 60 degrees of phase margin at N = 75 (2.4 GHz from 32 MHz) and a mid-band
Kvco of 100 MHz/V, with R = 10 kOhm, C1 = 290 pF and C2 = 23 pF. The 10 kOhm and 10 pF section
adds a pole at 1.6 MHz, which costs 7 degrees at 200 kHz. Over the bank codes and corners Kvco
spans 59 to 147 MHz/V, so the loop's bandwidth moves by 0.6 to 1.5 times; a charge-pump
current scaled by code keeps it nearer constant.

## 7. Start-up and power-down

The macro starts from power-down when EN rises, with IBIAS already settled. The one-shot
raises BOOST for a fixed time, which bypasses the tail's 1 us bias filter and adds one tail
unit; the bias node charges within the pulse, and the tank grows from its noise and the 1 mV
seed in a few nanoseconds. The start-up time is the time from EN rising to the differential
envelope staying within +-10% of its final value, the worse of code 0 at VTUNE 1.08 V and
code 7 at VTUNE 0.

The following table gives the start-up figures at the five corners (run B, start-up and
re-enable benches, extracted layout). The bias error is the filtered gate's distance from its
final value as BOOST falls (design review R3).

| figure | tt | slow | fast | slow_cmin | fast_cmax |
|---|---|---|---|---|---|
| start-up, worse end code (ns) | 25.5 | 48.0 | 20.8 | 41.9 | 24.3 |
| start-up after 62.5 ns of EN low (ns) | 24.7 | 47.6 | 20.6 | 41.5 | 23.7 |
| start-up after 31 ns of EN low (ns) | 24.4 | 47.6 | 20.3 | 41.4 | 23.7 |
| BOOST width (ns) | 72.2 | 93.4 | 57.7 | 64.2 | 84.7 |
| bias error at BOOST fall, code 0 (mV) | -3.2 | -2.0 | -1.6 | -2.7 | -0.9 |

Over 8 fixed-seed mismatch samples at tt the start-up time was 23.9 to 25.7 ns, and over 4
samples at slow 46.8 to 49.2 ns (run B). The controller raises ready 312.5 ns after EN, so
its margin over the slowest of these is 263 ns.

![Start-up at tt, code 7, VTUNE 0](img/startup.png)

*Start-up from power-down at tt, code 7, VTUNE 0: the tank's differential voltage, its
envelope, EN and BOOST. Run B's start-up bench, extracted layout, drawn by `python3
doc/plots.py`.*

With EN low the supply current is at most 0.212 uA, at the fast corner (85 C, 1.32 V); at tt
it is 3.5 nA (run B, powerdown bench, extracted layout, IBIAS off, code 7, VTUNE 1.08 V). At
the fast corner the buffer's sinks carry 91 nA of it, the pair 69 nA, the tail 28 nA, the
one-shot 24 nA and the bank 13 nA.

Enabled, the supply power after the one-shot is 3.14 mW at code 0 and 3.60 mW at code 7 at tt,
reference current included (run B, power bench, extracted layout).

## 8. Phase noise

The phase noise at 1 MHz offset is a Leeson estimate, not a phase-noise simulation. The
noise bench runs .noise across the enabled tank at its resonance, mid-tune (code 4, VTUNE
0.54 V), with the devices at their operating point. benches/measure/leeson.py takes the noise
factor F as the whole noise over that of the tank's resistors, and puts F, the tank's Q, its
parallel resistance and the settled amplitude into Leeson's formula. The following table gives the estimate at the five corners (run B, noise
bench, extracted layout).

| figure | tt | slow | fast | slow_cmin | fast_cmax |
|---|---|---|---|---|---|
| phase noise at 1 MHz, ESTIMATE (dBc/Hz) | -118.6 | -117.7 | -117.6 | -118.3 | -117.5 |
| noise factor F | 3.96 | 4.14 | 3.70 | 4.48 | 3.46 |

The estimate is taken at the operating point, with no flicker corner and none of the noise
that the pair's switching moves between frequencies, so a real oscillator will be worse near
the carrier; against the stretch row's -110 dBc/Hz it leaves 7.5 dB for that.

## 9. Coil

The coil is an octagon on TopMetal2 (3 um thick, 11 mOhm/sq), sized by the project's
sizer (sizer/, doc/sizer.md) for the highest Q at 2.4 GHz with 4.0 nH differential +-2% and an
outer diameter of at most 300 um. The sizer uses the modified Wheeler formula with Mohan's
coefficients for L, and the pi-model with Yue's substrate terms for Q, and searches by a
mesh-adaptive direct search, then SLSQP, then the kit's grid. Its result is in the following
table (`make coil`, commit 0553f49).

| item | value |
|---|---|
| geometry | octagon, 3 turns, w 13.99 um, d_in 207.66 um, s 2.10 um, d_out 300.00 um |
| inductance | 3.925 nH differential (L_eff 3.980 nH at 2.4 GHz) |
| Q at 2.4 GHz | 13.5 with the sizer's R; held at 12.0 at 27 C by the specification's cap, 11.2 at -40 and 85 C |
| pi-model | Rs 3.99 ohm (4.53 ohm with the cap), Cs 7.6 fF, Cox 59.2 fF, Rsi 2833 ohm, Csi 18.6 fF per port |
| self-resonance | about 21 GHz |

The specification's acceptance cases hold, each checked by the project's tests
(tests/test_sizer_*.py, run by CI):

| case | result | limit |
|---|---|---|
| GADISI study, square coil (w 11 um, d_in 149.5 um, 4.5 turns) | 7.001 nH, Q 3.904 | 7.00 nH, Q 3.90, each within 3% |
| GADISI study, octagonal coil (w 34.75 um, d_in 176.25 um, 4.5 turns) | 7.170 nH, Q 9.213 | 7.17 nH, Q 9.19, each within 3% |
| search on a coarse grid against exhaustive enumeration | Q equal to enumeration's best on six cases | within 2% |
| a negative width, a missing frequency, an unreachable inductance | each named on one line, exit status 2, nothing written | rejected |

The study's Table 1 gives no conductor thickness; the calibration assumes 1.20 um for both of
its coils, fitted on the square coil, so the octagonal coil is the check. On the design case
the search used 362 model evaluations, where exhaustive enumeration examined 1.4e9 grid coils
and reached the same Q (`make sizer-bench`, commit 0553f49).

## 10. Layout

vco_core is drawn by layout/vco_core.py with the kit's PCells and measures 111.7 um x
174.6 um, 19,500 um^2. The pair sits at the top under the TP/TN exits, common-centroid with
dummies; the bank with the varactors lies on the TP/TN axis, each bit's units centred on it;
the tail mirror, interdigitated, and its control sit at the bottom. KLayout's DRC finds zero
errors and netgen's LVS matches the schematic (signoff/vco_core.toml, SIGNOFF PASS in run B).
Magic's capacitance-only extraction puts 111.8 fF of wiring on each of TP and TN, 7.0 fF of it
between them.

![vco_core as drawn](img/layout.png)

*vco_core as drawn by `make layout`, plotted by `$PYTHON_EXE doc/layout_png.py`, run B's
commit.*

The coil (about 300 um across), the one-shot, the buffer and the varactors' n-well junctions
are placed beside the core in the macro and are not drawn here. The macro's benches simulate
the extracted core with equal fingers merged (layout/merge.py), which matches the unmerged
extraction's TP capacitance to seven digits (doc/failures.md, 23).

## 11. Behavioural model

MODEL_PLACEHOLDER

## 12. Controller implementation

vco_ctrl goes through the kit's stock OpenROAD flow (flow/run.sh, platform ihp-sg13g2) from
its SystemVerilog, with a 31.25 ns clock, the slow (1.08 V, 125 C) and fast (1.32 V, -40 C)
Liberty of the kit's standard cells as the flow's two corners, and a 5% derate on cells and
nets. The inputs are budgeted as coming from the receiver's registers on the same clock, and
the outputs as driving the macro's inverters. After routing the script times the design at
each corner alone, with the flow's parasitics. The following table gives its figures (`make
flow` on commit c42ad10; the flow bench prints the same figures in CI).

| figure | value |
|---|---|
| detailed-routing violations | 0 |
| worst slack at slow: setup / hold | 20.53 ns / 0.308 ns |
| worst slack at fast: setup / hold | 20.84 ns / 0.120 ns |
| cells (fill not counted) | 66, 1058 um^2, with 11 flip-flops |
| die | 96.3 um x 96.3 um, mostly the stock power rings |

![vco_ctrl as routed](img/vco_ctrl_layout.png)

*vco_ctrl as routed by the stock flow, plotted by `$PYTHON_EXE flow/layout_png.py` from `make
flow`'s 6_final.gds on commit c42ad10.*

The flow runs at a core utilisation of 25%, because the platform's stock power grid cannot
place its TopMetal2 straps on a narrower core (doc/failures.md). A scratch run of the
flow's own KLayout rule deck (`make drc` in the flow) on the routed layout marked 15 density
and fill rules, which the chip's fill must meet, and no width, spacing or enclosure rule.

## 13. What changed for this kit

Three things in the design follow from this kit rather than from the architecture alone.

**1.2 V headroom and the 1.65 V oxide limit.** The kit's thin-oxide (sg13_lv) devices run at
1.2 V and take |VGS| of at most 1.65 V (its process specification, 2.1 and 2.2). The
oscillator is therefore an NMOS-only cross-coupled pair with the coil's centre tap on VDD,
which leaves the tank's common mode at VDD and the whole supply for the swing, with one tail
device and its footer under it. The swing is capped by the oxide, not by the supply: the
varactor's gate can sit at VTUNE = 0 while its channel swings to VDD plus half the
differential amplitude, so at the fast corner (1.32 V) the differential peak must stay under
about 0.66 V, boost included. The tail current is sized to this, and it grows with the bank
code only as fast as the tank's parallel resistance falls. The largest oxide voltages are
1.615 V on the varactor during start-up at fast, and 1.625 V over 8 mismatch samples at fast
and cold (run B). An amplitude-regulation loop, the specification's later work, would widen
this margin.

**Thick top metal for the coil.** The coil is drawn on TopMetal2, the kit's 3 um top metal at
11 mOhm/sq, which gives Q 13.5 at 2.4 GHz for 3.9 nH in a 300 um outline (section 9). The
specification caps the coil's Q at 12, so the netlist's series R is raised to that bound and
follows TopMetal2's temperature coefficient of 3.8e-3/K above it.

**A PMOS varactor in place of the kit's varicap.** The kit's varicap, sg13_hv_svaricap, is a
thick-oxide device, and its C-V window lies outside a 1.08 V control range. With its gates on
a tank node at 1.2 V and its well on VTUNE, its largest finger set (10 fingers, 78 um^2 of
gate) moved from 229 fF to 241 fF over VTUNE 0 to 1.08 V, 5%, at tt. One side of vco_var, an
inversion-mode sg13_lv_pmos of 60 um x 0.5 um with its channel and n-well on the tank and its
gate on VTUNE, moved from 369 fF to 106 fF over the same range (`make varicap`, commit
07001fc, AC at 2.4 GHz, 27 C). The thin-oxide device's n-well junction to the
substrate is not in its MOS model, so the macro carries it as the kit's ddnwpsub diode with
the drawn well's size.

## 14. Limitations

The macro has the following limitations. Each reason is beside the device it concerns, and in
doc/design.md and doc/failures.md.

- The design departs from the architecture's first budgets: the tail is 0.8 mA plus one
  50 uA unit for each bank unit, not 1.5 mA; the pair is 240 um wide at gm/ID 21; the boost
  leg adds 6%; and the bank has 9 fixed and 3 fine MIM units. vco_tail has three more ports
  than the architecture's table, B2, B1 and B0.
- The least margins are the varactor's thin oxide, 25 mV at fast and cold over 8 mismatch
  samples (1.625 V against 1.65 V); the loop gain at slow and hot, 2.595 against 2.5; and the
  coverage, 45 MHz at both ends of the band (run B). The amplitude-regulation loop of later
  work would widen the first two.
- The oxide rows of the bank's switches measure the B0 unit only. The units of one bit are
  alike, so the extracted netlist names none of their inner nodes (benches/oxide.sp).
- Magic extracts no well junction, so each varactor's n-well junction is the kit's ddnwpsub,
  placed beside the core in ip/rufwakevco.spice with the drawn well's size.
- The coil's series R is a quadratic in temperature on or above the Q-12 bound: at -40 C its
  Q is 11.2, pessimistic by 7%.
- The coil, the one-shot and the buffer are schematics: they are not drawn, so every figure of
  the macro is on the extracted core with those three blocks as schematics.
- The phase noise is a Leeson estimate, not a phase-noise simulation (section 8).
- While EN is low, the IBIAS sink (2 um) drops about 15 mV at 50 uA; that drop was not
  simulated on its own.
- The bank code must not change while ready is high: vco_ctrl loads b whenever band_wr is
  high, and a new code during start-up or in lock moves the frequency by one bank step.

## 15. Runs and sign-off

RUNS_PLACEHOLDER
