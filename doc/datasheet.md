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
schematics), the schematic, or the model. The runs are listed in section 15; the sign-off's
figures are all from run U, the last CI run.

## 1. Description

The macro is an NMOS cross-coupled LC oscillator at 1.2 V. Its main features are these, with
the figures of run U on the extracted layout (section 5):

- a 2.4 GHz band covered at every corner by eight bank codes over a tuning voltage of 0 to
  1.08 V, with adjacent codes overlapping;
- start-up from power-down in at most 46.6 ns at any corner (the limit is 300 ns), helped by a
  one-shot that bypasses the tail's bias filter for about 72 ns after enable;
- a tail current that follows the bank code, which holds the loop gain and the swing nearly
  flat across the band;
- a differential source-follower buffer for a mixer's LO port of 200 fF per side;
- a power-down current of at most 0.23 uA with VTUNE at 1.08 V, with every current path cut
  by stacked footers; at lower VTUNE the varactors' gate leakage adds to it (section 7);
- a coil from the project's own spiral sizer, a core drawn by hand in a script, each half of
  its matched groups the mirror image of the other, and signed off extracted, an event-free
  Verilog-A model, and a small SystemVerilog controller, vco_ctrl.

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
 B2 B1 B0 -> vco_bank|         |  5 fixed + 2 fine MIM units, 7 switched units (1:2:4)
            vco_pair +--X------+  NMOS cross-coupled pair              TP/TN --> vco_buf --> OUTP/OUTN
                        | TAIL                                          (source followers)  (mixer)
 IBIAS ---> vco_tail ---+  mirror 1:16 + 1 unit a bank unit, RC-filtered gate, bypass, boost --NBIAS--> vco_buf
 EN ------> vco_oneshot --BOOST--> vco_tail   (~72 ns pulse after EN rises; re-armed when EN falls)

 clk rst_n en_req band_wr band[2:0] --> vco_ctrl --> en, b[2:0], ready
   en, b[2:0] to EN, B2..B0, sense kept; the benches drive each through a kit inverter fed the complement
```

## 3. Pins

### 3.1 The macro

The macro's pins follow the subcircuit line of ip/rufwakevco.spice and the model's port list.
The ranges are those over which the figures of section 5 hold. The figures in the notes are
run U's on the extracted layout, except the local tuning gain, which is the model's with run
U's fit at tt (section 6.1).

| pin | direction | range | notes |
|---|---|---|---|
| VDD | supply | 1.08 to 1.32 V | the tank's common mode, through the coil's centre tap |
| VSS | ground | 0 V | also the substrate |
| EN | input, CMOS | 0 / VDD | high: run. Low: power-down, every current path cut by stacked footers. A low of 31 ns or more re-arms the one-shot; vco_ctrl keeps EN low for at least 2 cycles (62.5 ns). The benches drive it through a kit inverter (sg13g2_inv_1) |
| B2 B1 B0 | input, CMOS | 0 / VDD | bank code; code 0 is the highest band, and each step is about 26 to 48 MHz lower. Each bank unit switched in also adds one 50 uA unit to the tail. The benches drive each bit through a kit inverter |
| VTUNE | input, analog | 0 to 1.08 V | the varactors' gate leakage flows out of the pin, most at VTUNE 0 and at the fast corner (section 6.3); the frequency rises with VTUNE: a mean gain of 59 to 142 MHz/V over a code's range, locally up to about 305 MHz/V near 0.8 V (section 6.1). Drive it from a loop filter with at least 10 pF to VSS at the pin (section 6.3) |
| IBIAS | input, current | 50 uA into the pin | from the receiver's bias generator, drawn from VDD; settled no later than EN rises. It must be off while EN is low: the power-down figures hold with IBIAS at 0 A. If it is left on, the macro sinks it to VSS through a 2 um switch and holds every bias node low: the pin sits at 16.7 to 20.1 mV and no node of the macro rises above VDD, but the 50 uA flows from the supply (section 7; powerdown bench, case 2) |
| OUTP, OUTN | output | DC 0.38 to 0.73 V | LO outputs into the mixer's port, 200 fF per side (buffer bench, both end codes, five corners) |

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
  most 46.6 ns at the five corners and 48.3 ns over the slow corner's mismatch samples (run
  U, section 5), so ready leaves a margin of 264 ns or more.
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

The following table gives the specification's rows at the five corners (run U, extracted
layout, with the estimated wire loads outside the core that ip/rufwakevco.spice carries).
Each figure is the worse of the bench's cases, as the row's text says; an empty cell is a
corner where the specification does not judge the row. The benches run at trtol 7 with 10 ps
steps, which reads the frequency about 0.46% low and the amplitude 0.8% low against trtol 0.2
and 2 ps steps (tt, code 0; doc/failures.md, 48).

| row | limit | tt | slow | fast | slow_cmin | fast_cmax |
|---|---|---|---|---|---|---|
| coverage_low: lowest frequency, 8 codes, VTUNE 0 to 1.08 V (GHz) | <= 2.35 | 2.230 | 2.196 | 2.259 | 2.287 | 2.175 |
| coverage_high: highest frequency (GHz) | >= 2.45 | 2.596 | 2.583 | 2.572 | 2.651 | 2.512 |
| coverage_overlap: least overlap of adjacent codes (MHz) | >= 0 | 69.1 | 73.0 | 42.4 | 88.9 | 33.5 |
| startup: EN to envelope within +-10%, worse end code (ns) | <= 300 | 24.3 | 46.6 | 21.0 | 40.0 | 23.7 |
| buffer_swing: differential, 200 fF per side (mVpp) | >= 300 | 888 | 753 | 836 | 834 | 818 |
| power: after the one-shot, higher end code (mW) | <= 7.2 | 3.53 | | | | |
| powerdown: EN low, IBIAS 0, VTUNE 1.08 V (uA) | <= 2 | 0.0037 | 0.00014 | 0.225 | 0.00014 | 0.225 |
| phase_noise (stretch): Leeson ESTIMATE, mid-tune (dBc/Hz) | <= -110 | -119.1 | -119.3 | -117.6 | -119.8 | -117.5 |
| startup_fast (stretch) (ns) | <= 150 | 24.3 | | | | |

The rows of the model, the logic and the flow are judged once: the model's error is 0.076% at
tt (limit 0.5%, section 11); the logic bench finds 0 failures in 1765 checks and the reset
test 0 cycles with an unknown output in 401 (section 12); and the flow routes vco_ctrl with no
violation and a worst slack of 0.308 ns at slow and 0.120 ns at fast (section 12), all in
run U.

Mismatch is simulated with the kit's fixed-seed samples. Over 8 samples at tt the start-up
time was 23.4 to 24.7 ns, and over 4 samples at slow 44.5 to 48.3 ns; over 8 samples at fast
and cold (-40 C) the varactor's oxide reached at most 1.640 V against its 1.65 V (run U). That
is not its worst over the operating range: at the fast process and 1.32 V it is highest near
27 C, where over mismatch samples it exceeds 1.65 V during start-up (section 13).

The project's own rows hold the design reviews' findings (doc/design_review.rst). The
following table gives them at the five corners (run U, extracted layout). Slow and hot is the
slow corner at 85 C; fast and cold is the fast corner at -40 C.

| row | limit | tt | slow | fast | slow_cmin | fast_cmax | other |
|---|---|---|---|---|---|---|---|
| loop_gain, least of 9 points (R12, F2) | >= 2.5 | 3.32 | 3.18 | 2.99 | 3.44 | 2.85 | slow and hot: 2.722 |
| oxide_varactor_tuned, 16 settled points (V) | <= 1.65 | 1.498 | 1.324 | 1.615 | 1.357 | 1.592 | |
| oxide_varactor, codes 0, 5 and 7, VTUNE 0 (V) (F3, J5) | <= 1.65 | | | | | | fast and cold: 1.626; 8 samples: at most 1.640 |
| oxide_switch_vgd / vgs, off B0 switch (V) | <= 1.65 | 1.420 / 1.419 | 1.270 / 1.269 | 1.526 / 1.525 | 1.272 / 1.271 | 1.528 / 1.528 | fast and cold: 1.535 / 1.534 |
| oxide_varactor_startup, boost included (V) | <= 1.65 | 1.506 | 1.332 | 1.623 | 1.364 | 1.600 | fast and cold (J5): 1.634 |
| oxide_pair_vgs / vgd (V) | <= 1.65 | 0.66 / 0.65 | 0.69 / 0.59 | 0.63 / 0.61 | 0.70 / 0.62 | 0.60 / 0.58 | |
| startup_reenable: after 62.5 ns of EN low (ns) | <= 300 | 23.5 | 46.1 | 20.3 | 39.6 | 22.9 | |
| startup_short_low: after 31 ns of EN low (ns) | <= 300 | 23.4 | 46.1 | 20.2 | 39.5 | 23.6 | |
| powerdown_ibias_on_node: highest node, EN low, IBIAS left on (J12, K11) (V) | <= 1.65 | 1.20 | 1.08 | 1.32 | 1.08 | 1.32 | |
| core_loop_gain: vco_core alone on its coil | >= 2.5 | 3.32 | 3.13 | 3.12 | 3.43 | 2.85 | |
| model_overlap: the model's least overlap (D3) (MHz) | >= 0 | 67.4 | | | | | |

The whole circuit was run with its logic. In the system bench (benches/system.sp), vco_ctrl
in d_cosim drives the extracted macro's EN and B2..B0 with their sense kept, each through a
kit inverter fed the complement: after reset it writes code 5, raises en_req, and the bench
checks b, EN's delay after reset, the tank's frequency inside code 5's range, and its
settling before ready, with VTUNE at 0.81 V behind the 10 kOhm and 10 pF section. After the
wake-up, in the same transient, a switch bypasses the loop filter and VTUNE steps to 0 and
then to 1.08 V, which measures code 5's range in the bench's own run (design review G8). The
bench runs at the analog benches' trtol of 7 (xtrtol; doc/failures.md, 47). The following
table gives its figures at the five corners (run U); the times are from EN rising, except
EN's own, which is from the reset's release. VTUNE's headroom is the woken frequency's
distance to the nearer end of code 5's range: it says how far VTUNE may move within the
written code, and is not a margin of any row (design review J9).

| figure | tt | slow | fast | slow_cmin | fast_cmax |
|---|---|---|---|---|---|
| failures, of 14 checks (row system_wakeup, limit 0) | 0 | 0 | 0 | 0 | 0 |
| EN after the reset's release (ns) | 66.5 | 66.8 | 66.3 | 66.8 | 66.3 |
| settled (ns) | 22.8 | 46.1 | 19.6 | 38.5 | 22.3 |
| ready (ns) | 311.6 | 311.2 | 311.8 | 311.2 | 311.8 |
| frequency (GHz) | 2.341 | 2.347 | 2.328 | 2.440 | 2.246 |
| code 5's range, the bench's own run (GHz) | 2.279 to 2.388 | 2.246 to 2.357 | 2.308 to 2.384 | 2.329 to 2.453 | 2.228 to 2.299 |
| VTUNE's headroom within code 5 (MHz) | 46.9 | 10.1 | 20.1 | 13.2 | 17.5 |
| settled amplitude, differential peak (mV) | 614 | 532 | 582 | 594 | 543 |

The following table gives the macro's main parameters (run U, extracted layout, tt unless
named).

| parameter | value |
|---|---|
| coil | octagon, 3 turns, w 13.99 um, d_in 207.66 um, d_out 300 um, TopMetal2; 3.92 nH, Q 12.0 at 2.4 GHz, 27 C (11.2 at -40 and 85 C) |
| tank capacitance | 0.949 pF (code 0, VTUNE 1.08 V) to 1.314 pF (code 7, VTUNE 0), from the AC run of tune.sp |
| tail current | 16 mirror units of 50 uA at code 0 and one more for each bank unit, 23 at code 7, by design; the model bench's DC run reads 0.860 mA at code 0 and 1.230 mA at code 7, and the boost leg 53.2 uA while BOOST is high |
| buffer | 0.80 mA per follower (model bench), gain 0.70 to 0.76 over corners and end codes (buffer bench) |
| tank amplitude | 0.577 to 0.647 V differential peak over the 16 tuning points (tune bench) |
| BOOST width | 72.1 ns (57.6 fast, 93.3 slow), start-up bench |
| supply power | 3.53 mW, reference included |
| vco_core | 111.6 um x 281.24 um as drawn, 31,410 um^2 by the sign-off (vco_core.area_um2); 1516.5 fF of wiring, 283.79 fF of it on TP and 283.79 fF on TN to the other nets, 36.03 fF between them (section 10) |

## 6. Tuning

### 6.1 Bank codes and tuning curves

The bank code sets the band and VTUNE tunes within it. Code 0 (B2 B1 B0 = 000) is the
highest band, and each step of the code adds one bank unit, about 33 fF differential (run
U's model fit at tt, section 11), which moves the range 26 to 48 MHz lower (run U, following
table). The frequency rises with VTUNE, because the varactors' inversion channel empties as
their gate rises towards the tank's common mode at VDD.

The following table gives each code's range at the five corners, as the frequency at VTUNE 0
and at 1.08 V in GHz, with the mean tuning gain over the range in MHz/V (run U, tune bench,
extracted layout; each point settled with the kit inverters on EN and B and the 10 kOhm and
10 pF section on VTUNE).

| code | tt | slow | fast | slow_cmin | fast_cmax |
|---|---|---|---|---|---|
| 0 | 2.461 to 2.596 (125) | 2.440 to 2.583 (132) | 2.478 to 2.572 (87) | 2.498 to 2.651 (142) | 2.423 to 2.512 (83) |
| 1 | 2.423 to 2.552 (119) | 2.400 to 2.535 (125) | 2.443 to 2.533 (83) | 2.464 to 2.610 (135) | 2.382 to 2.467 (78) |
| 2 | 2.386 to 2.508 (113) | 2.360 to 2.489 (119) | 2.408 to 2.493 (79) | 2.430 to 2.570 (129) | 2.342 to 2.422 (74) |
| 3 | 2.352 to 2.468 (108) | 2.324 to 2.446 (113) | 2.375 to 2.457 (76) | 2.398 to 2.532 (124) | 2.305 to 2.381 (71) |
| 4 | 2.319 to 2.430 (103) | 2.289 to 2.406 (108) | 2.344 to 2.422 (73) | 2.369 to 2.497 (119) | 2.270 to 2.343 (67) |
| 5 | 2.289 to 2.395 (98) | 2.257 to 2.369 (103) | 2.315 to 2.390 (70) | 2.341 to 2.464 (115) | 2.237 to 2.307 (64) |
| 6 | 2.258 to 2.360 (94) | 2.225 to 2.332 (99) | 2.286 to 2.358 (67) | 2.313 to 2.432 (110) | 2.205 to 2.271 (61) |
| 7 | 2.230 to 2.327 (90) | 2.196 to 2.298 (95) | 2.259 to 2.328 (64) | 2.287 to 2.402 (106) | 2.175 to 2.238 (59) |

In run U adjacent codes overlap by at least 33.5 MHz (fast_cmax, codes 6 and 7), and the band
of 2.35 to 2.45 GHz is covered with 63.0 MHz to spare at the low end and 62.4 MHz at the
high end: the lowest frequency at slow_cmin is 2.287 GHz and the highest at fast_cmax 2.512
GHz. The benches read the frequency about 0.46% low (section 5), so the true lowest frequency
at slow_cmin lies about 10 MHz higher, inside that margin (doc/failures.md, 48).

![Each bank code's range over VTUNE 0 to 1.08 V at the five corners](img/tuning.png)

*Tuning ranges per bank code at the five corners against the 2.35 to 2.45 GHz band: run U's
tune bench, extracted layout, drawn by `doc/plots.py` from run U's folder.*

The tune bench settles the transistors at the two ends of VTUNE only. The shape of each curve
between them comes from the model (section 11), whose varactor term is fitted to the
transistors at five VTUNE points on codes 3 and 4. At tt the local gain is 7 MHz/V or less
below VTUNE 0.27 V, where the varactors' channels are full, and peaks at 224 to 305 MHz/V
between VTUNE 0.72 and 0.9 V (the model with run U's tt fit, the `make tuning-curves` script on
run U's model bench at tt). The
window follows VDD, so at the fast corner (1.32 V) it sits about 0.12 V higher, and at the
slow corner (1.08 V) about 0.12 V lower. A synthesiser should therefore choose the code that
puts VTUNE between about 0.5 and 1.0 V at lock.

![Frequency against VTUNE at tt, every code](img/tuning_curves.png)

*Frequency against VTUNE at tt for the eight codes. The lines are the model with run U's tt
fit, 13 points a code (benches/model/curves.py, `make tuning-curves`' script, on run U's model
bench folder at tt); the circles are run U's tune bench on the extracted layout at VTUNE 0 and
1.08 V. Drawn by `doc/plots.py`.*

### 6.2 Supply pushing

The supply moves the frequency mostly through the varactor, whose channel sits at VDD
through the coil's centre tap: its window is set by VDD - VTUNE. The following figures are
from the tune bench at tt at 1.08, 1.2 and 1.32 V, as the slope between the two outer
supplies. They are `make pushing`'s run on commit 1b6857d, on the first drawn core (pair 240
um, bank 9 + 3 fine units), whose circuits are gone; the varactor is the same, but the table
was not rerun on the plain core of run U.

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

At the top of the tuning range 10 mV on VDD moved the LO by up to 1.2 MHz on that core (the
table above), about as much as 10 mV on VTUNE does, so VDD needs the same care as VTUNE: a
quiet regulator, and a loop bandwidth that tracks what the regulator leaves.

### 6.3 Recommended loop filter at VTUNE

The benches drive VTUNE through 10 kOhm in series and 10 pF to VSS at the pin, and that is the
recommended last section of the loop filter. The varactors couple the tank's common mode into
the pin: behind this section the ripple on VTUNE stays at or under 2.8 mVpp at every corner
(run U, tune bench, extracted layout), and a bare high-impedance node would carry more.

The pin carries a DC current. The varactors' gates sit at VTUNE under channels that the coil
holds at VDD, and their gate leakage flows out of the pin, with EN high or low, most at VTUNE
0 and at the fast corner. A loop that holds its filter's voltage through the receiver's sleep
sees it as drift: it charges the filter towards VDD. The benches drive VTUNE from a source
and print no figure for the pin's current.

The rest of the filter is the integrator's. As an example, not simulated here, a charge pump
of 100 uA with the classic second-order filter (R in series with C1, C2 in shunt) gives a
200 kHz loop with 60 degrees of phase margin at N = 75 (2.4 GHz from 32 MHz) and a mid-band
Kvco of 100 MHz/V, with R = 10 kOhm, C1 = 290 pF and C2 = 23 pF. The 10 kOhm and 10 pF section
adds a pole at 1.6 MHz, which costs 7 degrees at 200 kHz. The gain at lock is the local one:
the mean gain over a code's range spans 59 to 142 MHz/V over codes and corners (run U), and
the local gain at tt runs from 7 MHz/V or less at the bottom of VTUNE to 224 to 305 MHz/V
near 0.8 V (the model with run U's fit, section 6.1). A loop sized for 100 MHz/V therefore
moves its bandwidth with VTUNE at lock; choosing the code that puts VTUNE between 0.5 and 1.0
V, and scaling the charge-pump current with the code, keep it nearer constant.

## 7. Start-up and power-down

The macro starts from power-down when EN rises, with IBIAS already settled. The one-shot
raises BOOST for a fixed time, which bypasses the tail's bias filter (1.32 us, run U's model
fit at tt) and adds one tail unit; the bias node charges within the pulse, and the tank grows
from its noise and a 1 mV seed in a few nanoseconds. The benches' seed is a 20 ps charge kick
across the tank that ends at EN's 50% point, sized in the same deck to leave 1 mV there, so
that no DC current flows in the coil (design review G4). The start-up time is the time from
EN rising to the differential envelope staying within +-10% of its final value, the worse of
code 0 at VTUNE 1.08 V and code 7 at VTUNE 0.

The final value comes from a separate run of 60 ns, enabled from its operating point with
NBIAS held at its settled level through 3 kOhm (RHOLD) and kick-started: its seed is a charge
that puts the tank at the amplitude the start-up run reached at its end, so that the run
starts settled. The final value is the mean envelope of its last 40 ns; the bench fails if the
two halves of those 40 ns differ by more than 1% (design review G2).

The following table gives the start-up figures at the five corners (run U, start-up and
re-enable benches, extracted layout). Where two figures share a cell they are code 0 / code
7. The bias error is the filtered gate's distance from the held NBIAS of the final-value run,
as its mean over BOOST's fall +5 to +15 ns, once the bypass has opened and its switch's kick
has come through (design review R3, J7). The steps at BOOST's fall are the envelope's and the
frequency's change across it, the 10 ns before the fall against 10 to 20 ns after it (design
review G5). The drift after BOOST is the envelope over the run's last 20 ns against its mean
over BOOST's fall +10 to +20 ns, past the growth and the step (design review J10).

| figure | tt | slow | fast | slow_cmin | fast_cmax |
|---|---|---|---|---|---|
| start-up, worse end code (ns) | 24.3 | 46.6 | 21.0 | 40.0 | 23.7 |
| start-up after 62.5 ns of EN low (ns) | 23.5 | 46.1 | 20.3 | 39.6 | 22.9 |
| start-up after 31 ns of EN low (ns) | 23.4 | 46.1 | 20.2 | 39.5 | 23.6 |
| final value, differential peak (mV) | 621 / 604 | 555 / 495 | 576 / 595 | 588 / 561 | 558 / 551 |
| final value's own drift between the halves of its last 40 ns, worse code (%) | -0.048 | -0.086 | -0.030 | -0.052 | -0.043 |
| overshoot during BOOST, worse code (%) | +3.9 | +6.5 | +3.9 | +5.6 | +4.0 |
| envelope over the run's last 20 ns of 300 against the final, worse code (%) | -1.2 | -1.7 | -1.5 | -1.9 | -1.7 |
| drift after BOOST, worse code (%) | +0.28 | +0.34 | +0.39 | +0.69 | +0.13 |
| seed at EN's 50% point (mV) | 0.993 / 0.992 | 0.989 / 0.982 | 0.997 / 0.995 | 0.984 / 0.984 | 0.998 / 0.995 |
| coil current at EN's 50% point (uA) | 3.6 / 2.5 | 3.3 / 3.8 | 2.6 / 3.2 | 3.9 / 3.2 | 2.7 / 3.3 |
| BOOST width (ns) | 72.1 | 93.3 | 57.6 | 64.2 | 84.7 |
| bias error after BOOST's fall (mV) | -2.0 / -2.1 | -1.8 / -1.7 | -3.6 / -3.6 | -2.3 / -2.3 | -3.2 / -3.2 |
| amplitude step at BOOST's fall (%) | -4.8 / -4.5 | -7.8 / -6.0 | -5.4 / -4.8 | -7.0 / -5.4 | -5.4 / -5.0 |
| frequency step at BOOST's fall (MHz) | +2.1 / +0.4 | -1.2 / -1.5 | +4.0 / +2.9 | -0.7 / -1.1 | +3.2 / +1.3 |

The envelope settles during BOOST and then steps down by 4.5 to 7.8% as BOOST falls and the
boost leg turns off; it stays inside the +-10% band, which the start-up time requires for the
rest of the window. The bias node then sits 1.7 to 3.6 mV below its held level and recovers
through the 1.32 us filter, so the envelope creeps up by 0.13 to 0.69% over the rest of the
window. The amplitude-regulation loop of the specification's later work would remove most of
the step.

Over 8 fixed-seed mismatch samples at tt the start-up time was 23.4 to 24.7 ns, and over 4
samples at slow 44.5 to 48.3 ns (run U). The controller raises ready 312.5 ns after EN, so
its margin over the slowest of these is 264 ns.

![Start-up at tt, code 7, VTUNE 0](img/startup.png)

*Start-up from power-down at tt, code 7, VTUNE 0: the tank's differential voltage, its
envelope, EN and BOOST. Run U's start-up bench, extracted layout, drawn by `doc/plots.py` from
run U's folder.*

With EN low the supply current is at most 0.225 uA, at the fast corner (85 C, 1.32 V); at tt
it is 3.7 nA (run U, powerdown bench, extracted layout, IBIAS off, code 7, VTUNE 1.08 V). The
bench's copy of the macro built from the blocks' schematics, 0.237 uA at the fast corner,
splits it: the buffer's sinks carry 91 nA, the pair 69 nA, the tail 28 nA, the bank 26 nA and
the one-shot 24 nA. The bench holds VTUNE at 1.08 V, the top of its range, where the
varactors' gates leak least. At lower VTUNE their gate leakage adds to the supply current and
leaves the macro through the VTUNE pin (section 6.3); the bench does not run VTUNE 0.

The reference current must be off while EN is low: the receiver's bias generator sleeps with
the VCO, and the power-down figures above are taken with IBIAS at 0 A. It may wake ahead of
EN, so that IBIAS has settled when EN rises (section 3.1). If IBIAS flows with EN low, the
macro sinks it to VSS through a 2 um switch that EN low holds on. The powerdown bench's second
case leaves it on at 50 uA (run U, extracted layout): the IBIAS pin sits at 16.7 mV at tt,
16.8 mV at the fast corners and 20.1 mV at the slow ones; the VDD pin draws 0.2254 uA at the
fast corner (0.2253 uA with IBIAS off); and the highest node of the macro is VDD itself at
every corner, 1.32 V at the fast corners against the kit's 1.65 V oxide limit (row
powerdown_ibias_on_node). The 50 uA then runs from the supply through the generator, 25 times
the 2 uA power-down limit, so a reference left on breaks the power-down budget, not the macro.

Enabled, the supply power after the one-shot is 3.07 mW at code 0 and 3.53 mW at code 7 at tt,
reference current included (run U, power bench, extracted layout, NBIAS held at its settled
level as in the final-value run; design review J8).

## 8. Phase noise

The phase noise at 1 MHz offset is a Leeson estimate, not a phase-noise simulation. The
noise bench (benches/noise.sp) works at mid-tune (code 4, VTUNE 0.54 V) in three steps:
- an AC run across the enabled tank, at its operating point, gives its admittance; two
  replicas of the pair at the macro's bias, driven differentially and in common mode, give
  the pair's negative conductance alone, which is taken out. What is left is the tank's loss
  with the pair's own loading kept in it: its parallel resistance Rp and its Q;
- a settled transient, NBIAS held through 3 kOhm, gives the oscillating frequency f0 and the
  amplitude, and Rp and Q are read at f0 (design review J11);
- .noise at f0 gives each device's contribution to the tank's differential noise.

benches/measure/leeson.py sorts each contribution by the device's role in the netlist: the
tank (the coil, the MIMs, the varactors, the bank's switches and bias resistors), the pair,
the tail, and the others (the bit inverters, the one-shot, the buffer, the bench). The noise
factor F is one plus the pair's, the tail's and the others' noise over the tank's, and F, Q,
Rp, f0 and the amplitude go into Leeson's formula. The following table gives the estimate at
the five corners (run U, noise bench, extracted layout).

| figure | tt | slow | fast | slow_cmin | fast_cmax |
|---|---|---|---|---|---|
| phase noise at 1 MHz, ESTIMATE (dBc/Hz) | -119.1 | -119.3 | -117.6 | -119.8 | -117.5 |
| noise factor F | 3.13 | 2.94 | 3.05 | 3.00 | 2.94 |
| of F: the pair / the others | 2.12 / 0.005 | 1.94 / 0.004 | 2.04 / 0.005 | 2.00 / 0.004 | 1.94 / 0.004 |
| of F: the tail | 6e-9 | 5e-9 | 6e-9 | 5e-9 | 6e-9 |
| tank Q, enabled | 9.08 | 9.13 | 8.14 | 9.43 | 7.99 |
| tank parallel resistance, enabled (ohm) | 520 | 518 | 473 | 554 | 449 |
| oscillating frequency (GHz) | 2.329 | 2.329 | 2.345 | 2.414 | 2.271 |
| amplitude, differential peak (V) | 0.601 | 0.520 | 0.580 | 0.578 | 0.545 |

The tail's share is nil because linear .noise cannot see the tail's noise reach the tank: at
the operating point the tail's current noise is common mode at TP and TN, and only the pair's
switching, which .noise does not model, mixes the tail's noise near 2 f0 into the sidebands.
The estimate also has no flicker corner and none of the other noise that the switching moves
between frequencies, so a real oscillator will be worse, most of all near the carrier; against
the stretch row's -110 dBc/Hz it leaves 7.5 dB for that (run U).

## 9. Coil

The coil is an octagon on TopMetal2 (3 um thick, 11 mOhm/sq), sized by the project's
sizer (sizer/, doc/sizer.md) for the highest Q at 2.4 GHz with 4.0 nH differential +-2% and an
outer diameter of at most 300 um. The sizer uses the modified Wheeler formula with Mohan's
coefficients for L, and the pi-model with Yue's substrate terms for Q, and searches by a
mesh-adaptive direct search, then SLSQP, then the kit's grid. Its result is in the following
table (`make coil`, commit 0553f49; run U's build printed the same coil).

| item | value |
|---|---|
| geometry | octagon, 3 turns, w 13.99 um, d_in 207.66 um, s 2.10 um, d_out 300.00 um |
| inductance | 3.925 nH differential (L_eff 3.980 nH at 2.4 GHz) |
| Q at 2.4 GHz | 13.5 with the sizer's R; held at 12.0 at 27 C by the specification's cap, 11.2 at -40 and 85 C |
| pi-model | Rs 3.99 ohm (4.53 ohm with the cap), Cs 7.6 fF, Cox 59.2 fF, Rsi 2833 ohm, Csi 18.6 fF per port |
| self-resonance | about 21 GHz |

The specification's acceptance cases hold, each checked by the project's tests
(tests/test_sizer_*.py, run by CI; all passed in run U):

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

The sizer's pi-model is the one view of the coil: no field solver has been run on it. Against
a field solver's fitted model of a larger three-turn octagon on this kit's TopMetal2, held out
from the sizer's calibration (design review J13), the sizer's Wheeler inductance was within 1%
and its effective inductance at 2.4 GHz 6% high. The coverage therefore carries an allowance
of -3% and +3% on the coil's inductance; 3% of inductance moves the frequency by about 1.5%,
some 36 MHz. `make crossings` runs the tune bench at the two coverage corners on copies of the
design with the pi-model's L1 and L2 scaled, and the coverage holds at all four points. The
following table gives them (run K: `make crossings` with its corner crossings left out, on
the layout of run U, tune bench, extracted layout).

| coil inductance | corner | coverage_low (GHz), <= 2.35 | coverage_high (GHz), >= 2.45 | coverage_overlap (MHz), >= 0 |
|---|---|---|---|---|
| -3% | slow_cmin | 2.3217 | 2.6914 | 90.7 |
| -3% | fast_cmax | 2.2088 | 2.5523 | 34.7 |
| +3% | slow_cmin | 2.2538 | 2.6123 | 87.1 |
| +3% | fast_cmax | 2.1417 | 2.4741 | 32.3 |

The least margins are 28.4 MHz at the low end (-3%, slow_cmin) and 24.1 MHz at the high end
(+3%, fast_cmax). The allowance does not reach an error as large as the held-out coil's 6%: at
-6% the slow_cmin point's lowest frequency was 2.3670 GHz, 17.0 MHz above the 2.35 GHz limit
(tune bench, a copy with L1 and L2 at 0.94, commit 6a85fa8, on the layout before the plain
core; not rerun on run U's layout, whose slow_cmin point sits 9 MHz lower with the nominal
coil). A field-solver check of this coil is later work.

## 10. Layout

vco_core is drawn by hand in layout/ (one short script a group: kit.py, pair.py, bank.py,
tail.py and vco_core.py) with the kit's PCells: literal coordinates, each with its reason, and
no placer, router or generator (design review J4). It measures 111.6 um x 281.24 um as drawn,
31,410 um^2 by the sign-off (vco_core.area_um2, run U). From the bottom it holds the
substrate-tie ring, the VDD bus on Metal5, the tail, the pair, and the bank with the
varactors, which sits directly under the coil's TopMetal2 exits at the top edge. Every group
is centred on the TP/TN axis, and the matched groups are drawn plain, one half and its mirror
image (doc/design.md, 4.1):
- the bank is TN's half drawn once and placed again as its mirror image for TP, via cuts
  included (design review J3). Each half has its own three B-bar inverters driving its own
  bias resistors (ip/vco_bank.spice), its own B and BN lines in the channel and its own pin
  drops; B, VTUNE and VDD join across the axis. The seven switches sit on the axis, each
  20 um in 5 fingers (ng=5), a cell that is its own image under a half turn. The fixed MIM is
  5 units and 2 fine units. Row 7 holds bottom plates only, left for the band group (step 6);
- the pair is 96 fingers of 3 um a device on one diffusion, in two-finger units laid
  ABBABAAB twelve times with a dummy at each end, so that it is its own image under a half
  turn. The 3 um fingers give each gate a quarter of a 6 um finger's resistance (design review
  J2). Its TP and TN plates, Metal2 to TopMetal2 with full via arrays, run its whole length
  beside the diffusion, and the TAIL bus on Metal3, 2.9 um wide, covers the diffusion between
  them;
- the tail is drawn by hand as one half of its mirror row and its image about the diode
  column, with its logic in two rows at the bottom right. A ROOM of 48 um x 11.6 um above the
  TAIL bus is left for the amplitude-regulation loop's leg and the band's tail units;
- a Metal4 and Metal5 VTUNE bar joins the two varactors' gates across the axis, and two
  Metal5 VSS bars cross it at the bank's dummy rows.

The mirror check, `make mirror` (layout/mirror.py, in `make test`), XORs the core with its
image about the axis on every layer, and the pair and each switch with their own half turn:
in run U's build it found 0 differences but its named exceptions (the tail and the pins below
it, which are single-ended; the pair's TAIL exit; the PCells' pin annotations; a 5 nm step of
the grid in the PCells' contact rows).

KLayout's DRC finds zero errors and netgen's LVS matches the schematic, 111 devices and 12
ports (signoff/vco_core.toml, SIGNOFF PASS in run AC). Magic's capacitance-only extraction
puts 1516.5 fF of wiring in the core (vco_core.wiring_fF, run AC). Summed from the extracted
netlist of the same layout (`make extract`), 283.79 fF of it is on TP and 283.79 fF on TN, to
the other nets, and 36.03 fF between them; the two sides' equal figures follow from the
mirrored halves (run L's core: 223.0 fF and 222.7 fF). The 3 um fingers' wider plates add
about 45 fF differential over run L's core, which the trim to 5 + 2 fine units puts back
(doc/design.md, 1.2).

![vco_core as drawn](img/layout.png)

*vco_core as drawn, the layout of runs AC and AD, plotted by `$PYTHON_EXE doc/layout_png.py`
at commit c42542a: the pair, the bank, the varactors and the tail are boxed and named, and the two
places left empty, the bank's row 7 for the band group and the tail's ROOM for the regulated
leg and the band units, are marked.*

The coil (about 300 um across), the one-shot, the buffer and the varactors' n-well junctions
are placed beside the core in the macro and are not drawn here; ip/rufwakevco.spice carries
estimated wire loads for their joins to the core (section 14). The macro's benches simulate
the extracted core with equal fingers merged (layout/merge.py; 414 fingers into 70 devices in
run U's build). On the first drawn core the merged netlist matched the unmerged extraction's
TP capacitance to seven digits (doc/failures.md, 23).

## 11. Behavioural model

model/rufwakevco.va is an event-free Verilog-A model of the macro, compiled by OpenVAF, with
the macro's ten pins in the same order. It uses no cross, timer, transition, idtmod or
absdelay, so it runs in any simulator that loads OSDI, ngspice's d_cosim benches included.
It is written as the circuit's equations:

- the coil's pi-model with the sizer's values and its series R's temperature terms;
- the tank's capacitance: a fixed part, the bank's three binary steps and the varactor's
  step, which follows VTUNE as a tanh centred at a fitted distance below VDD;
- the tank's loss, with a term for each bank bit and for the varactor;
- the pair as a saturating current, tanh of the tank voltage, fed by the tail current, which
  is a unit count set by the bank code, plus the boost leg while the one-shot is high;
- the one-shot as an RC state that EN's rise starts and EN's fall resets, and the tail's
  bias node, which charges fast while BOOST bypasses the filter and then through the filter;
- the buffer as a follower with the fitted gain and DC level, and EN gating every current.

The frequency is not a parameter. The coil's series R pulls it below 1/(2 pi sqrt(LC)), and
the pair's near-square current feeds harmonics into the tank, which pull it lower still
(design review R8); both terms come out of the equations above.

### 11.1 Parameters from the blocks

The model bench (benches/model/run.py) takes the parameters at the corner it is given from
simulations of the same netlists that the transistor benches use (extracted core, coil,
one-shot and buffer schematics). It reads the coil's values from its netlist and checks them
by an AC run, takes the tail current at every code, the boost leg, the bias node's step and
the buffer from DC and transient runs, and drives the tank at its own amplitude and
frequency (a describing-function run, two passes) to get the capacitance and loss at 16
points. A least-squares fit then gives the capacitance and loss terms. The model's default
parameters are this fit at tt, so that an integrator's simulation and the logic bench run the
typical macro. `make model-record` wrote them to model/fit_tt.txt on the work tree of commit
915211a, whose layout is run U's (cfix 928.3 fF, as run U's own fit at tt), and
tests/test_model_record.py holds the .va defaults equal to that file. The largest error
of the capacitance fit at tt is 0.143% (run U).

### 11.2 The model against the transistors

The following table sets the model beside the extracted transistors at tt, VTUNE 0.54 V, on
codes 3 and 4, where the specification's model row is judged (run U, model bench; both
columns simulated in the same run, the transistors with the tune bench's drivers, kick and
measurement).

| figure | code 3 | code 4 |
|---|---|---|
| frequency, model (GHz) | 2.36144 | 2.32819 |
| frequency, extracted transistors (GHz) | 2.36306 | 2.32995 |
| 1/(2 pi sqrt(L C_eff)) (GHz) | 2.37202 | 2.33890 |
| effective tank capacitance (fF) | 1147.1 | 1179.8 |
| pull of the coil's series R | -0.300% | -0.309% |
| pull of the harmonics | -0.146% | -0.149% |
| differential amplitude, model / transistors (V) | 0.6060 / 0.6082 | 0.6108 / 0.6123 |
| model error (limit 0.5%) | 0.068% | 0.076% |

The model's range at each code is given in the following table beside the tune bench's, both
at tt (run U: model bench, model with run U's fit; tune bench, extracted layout). The model's
least overlap of adjacent codes is 67.4 MHz, at codes 6 and 7, and its start-up time is 25.5
ns against the start-up bench's 24.3 ns.

| code | model (GHz) | extracted transistors (GHz) |
|---|---|---|
| 0 | 2.460 to 2.591 | 2.461 to 2.596 |
| 1 | 2.422 to 2.548 | 2.423 to 2.552 |
| 2 | 2.385 to 2.505 | 2.386 to 2.508 |
| 3 | 2.351 to 2.466 | 2.352 to 2.468 |
| 4 | 2.318 to 2.428 | 2.319 to 2.430 |
| 5 | 2.287 to 2.392 | 2.289 to 2.395 |
| 6 | 2.256 to 2.356 | 2.258 to 2.360 |
| 7 | 2.227 to 2.323 | 2.230 to 2.327 |

The model's curves between the ends are in section 6.1.

### 11.3 Use and limits

Compile the model with `openvaf model/rufwakevco.va`, load it in ngspice with `pre_osdi
rufwakevco.osdi` in the control section, and instantiate it as `N1 VDD VSS EN B2 B1 B0 VTUNE
IBIAS OUTP OUTN vco` with `.model vco rufwakevco`. The default parameters are the tt fit
on run U's layout (section 11.1); run U's tt fit, and any corner's, is in the model
bench's model_params.txt at that corner.

The model has no noise, no oxide stress and no mismatch. It is fitted at one supply, so its
pushing comes only from the varactor's window, which follows VDD. Its EN seed is a charge of
2 fF times EN's step into TP, in place of the transistors' noise.

## 12. Controller implementation

vco_ctrl goes through the kit's stock OpenROAD flow (flow/run.sh, platform ihp-sg13g2) from
its SystemVerilog, with a 31.25 ns clock, the slow (1.08 V, 125 C) and fast (1.32 V, -40 C)
Liberty of the kit's standard cells as the flow's two corners, and a 5% derate on cells and
nets. The inputs are budgeted as coming from the receiver's registers on the same clock, and
the outputs as driving the kit inverters ahead of the macro's pins. After routing the script
times the design at each corner alone, with the flow's parasitics. The following table gives
its figures (run U's flow bench, which runs flow/run.sh; `make flow` on commit c42ad10, with
the same rtl/vco_ctrl.sv and flow scripts, gave the same, and the flip-flop count and the
die's sides are from that run).

| figure | value |
|---|---|
| detailed-routing violations | 0 |
| worst slack at slow: setup / hold | 20.53 ns / 0.308 ns |
| worst slack at fast: setup / hold | 20.84 ns / 0.120 ns |
| cells (fill not counted) | 66, 1058 um^2, with 11 flip-flops |
| die | 96.3 um x 96.3 um, 9265 um^2, mostly the stock power rings |

![vco_ctrl as routed](img/vco_ctrl_layout.png)

*vco_ctrl as routed by the stock flow, plotted by `$PYTHON_EXE doc/layout_png.py vco_ctrl`
(then flow/layout_png.py) from `make flow`'s 6_final.gds on commit c42ad10.*

The flow runs at a core utilisation of 25%, because the platform's stock power grid cannot
place its TopMetal2 straps on a narrower core (doc/failures.md). A scratch run of the
flow's own KLayout rule deck (`make drc` in the flow) on the routed layout marked 15 density
and fill rules, which the chip's fill must meet, and no width, spacing or enclosure rule.

## 13. What changed for this kit

Four things in the design follow from this kit rather than from the architecture alone.

**1.2 V headroom and the 1.65 V oxide limit.** The kit's thin-oxide (sg13_lv) devices run at
1.2 V and take |VGS| of at most 1.65 V (its process specification, 2.1 and 2.2). The
oscillator is therefore an NMOS-only cross-coupled pair with the coil's centre tap on VDD,
which leaves the tank's common mode at VDD and the whole supply for the swing, with one tail
device and its footer under it. The swing is capped by the oxide, not by the supply: the
varactor's gate can sit at VTUNE = 0 while its channel swings to VDD plus half the
differential amplitude, so at the fast corner (1.32 V) the differential peak must stay under
about 0.66 V, boost included. The tail current is sized to this, and it grows with the bank
code only as fast as the tank's parallel resistance falls. The oxide rows run the fast
process at 85 C and -40 C, and there the largest oxide voltages on the varactor are 1.623 V
during start-up at fast (85 C), 1.634 V during start-up at fast and cold, and 1.640 V over 8
mismatch samples at fast and cold (run U). These are not the worst over the operating range.
The coil's series R is a quadratic in temperature with its least value at 27 C (the Q-12
bound, section 9), so at the fast process and 1.32 V the swing, and with it the varactor's
oxide voltage at VTUNE 0, is highest near 27 C, between the two temperatures that the rows
run. There, during start-up, it reaches the 1.65 V rating with nominal devices and exceeds it
over mismatch samples (failing; signoff/pending). An amplitude-regulation loop, the
specification's later work, would lower the swing and restore the margin.

**Wiring loss in the kit's metal stack.** At 2.4 GHz a small series resistance behind the
tank's capacitance costs a large share of its parallel resistance, and the kit's lower
metals (Metal2 to Metal5, 88 mOhm/sq) and vias (9 ohm a cut from Via1 to Via4, in Magic's
IHP values) are where it gathers. The core therefore carries the tank's current on TopMetal2
(11 mOhm/sq) and TopMetal1 as far as the devices, and drops to them through full via arrays
(section 10; doc/design.md, 4). Three sizes follow from it. The pair is 288 um a device at
gm/ID 22, where the first drawn core had 240 um at gm/ID 21, so that the loop gain at slow
and hot holds 2.5 with the wiring's resistance as well (doc/failures.md, 32). Its fingers are
3 um, 96 a device, because a finger contacted at one end carries a gate resistance of about
7 W / (3 L) ohm in salicided poly: 3 um fingers give a quarter of 6 um fingers' (design review
J2). The larger pair's gates and the plates add capacitance on TP and TN, so the fixed MIM is
trimmed from the first core's 9 + 3 fine units to 5 + 2, which puts the band back
(doc/failures.md, 33; doc/design.md, 1.2). Even so the wiring costs Rp 8.2 to 9.2% at 85 C
(run AD), over the architecture's budget (section 14).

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
  50 uA unit for each bank unit, not 1.5 mA; the pair is 288 um wide at gm/ID 22; the boost
  leg adds 6%; and the bank has 5 fixed and 2 fine MIM units. vco_tail has three more ports
  than the architecture's table, B2, B1 and B0.
- The varactor's oxide peaks near 27 C at the fast process and 1.32 V: during start-up it
  reaches 1.65 V with nominal devices and exceeds it over mismatch samples (section 13;
  signoff/pending). Its rows run at 85 C and -40 C only, where its least margins are 10 mV
  over 8 mismatch samples (1.640 V) and 16 mV during start-up (1.634 V), both at fast and cold
  (run U).
- The other least margins are the loop gain at slow and hot, 2.722 against 2.5 on the
  sign-off's extraction (run U) and 2.516 with the wiring's resistance at maximum sheets (run
  AD), and the coverage, 63.0 MHz at the low end of the band and 62.4 MHz at the high end (run
  U). The amplitude-regulation loop of later work would lower the swing, which restores the
  oxide's margin, and widen the loop gain's. The system bench's woken tank sits 10.1 MHz inside
  code 5's range at slow (run U); that is VTUNE's headroom within the written code, not a
  margin.
- The wiring's resistance costs more of the tank's Rp than the architecture's budget allows.
  The sign-off extracts capacitance only, so no row of CI sees it; the recorded rc extraction,
  `make rc-loss`, does. In run AD, on the core as drawn now, the wiring cost Rp 8.2 to 9.2% at
  85 C with typical sheets, 9.21% at code 0, against the budget of 4.6%: the budget is missed
  after three attempts (doc/failures.md, 40), and signoff/pending holds it. The loop gain at
  slow and hot still holds 2.5: 2.722 on the c extraction, 2.548 with the wiring at typical
  sheets and 2.516 at maximum sheets, all at 85 C (doc/design.md, 4.3).
- The coverage carries an allowance of -3% and +3% on the coil's inductance (section 9), not
  the 6% by which a held-out coil's field-solver model differed from the sizer's: a coil 6%
  below its model misses coverage_low at slow_cmin by 17.0 MHz (commit 6a85fa8, on the layout
  before the plain core; doc/failures.md, 44).
- The benches run at trtol 7 with 10 ps steps and read the frequency about 0.46% low and the
  amplitude 0.8% low (doc/failures.md, 48). Tighter steps would double CI's cost. At slow_cmin
  the true lowest frequency lies about 10 MHz above the printed one, inside coverage_low's
  margin.
- The joins outside the drawn core carry estimated wire loads until those parts are drawn
  (design review G3): ip/rufwakevco.spice gives each coil lead 3.2 fF, each buffer tap 2.8 fF,
  each output's route to the mixer 7.5 fF, BOOST 3.7 fF and NBIAS 4.5 fF, each a length times
  its metal's capacitance.
- The oxide rows of the bank's switches measure the B0 unit only. The units of one bit are
  alike, so the extracted netlist names none of their inner nodes (benches/oxide.sp).
- Magic extracts no well junction, so each varactor's n-well junction is the kit's ddnwpsub,
  placed beside the core in ip/rufwakevco.spice with the drawn well's size.
- The coil's series R is a quadratic in temperature on or above the Q-12 bound: at -40 C its
  Q is 11.2, pessimistic by 7%.
- The coil, the one-shot and the buffer are schematics: they are not drawn, so every figure of
  the macro is on the extracted core with those three blocks as schematics.
- The phase noise is a Leeson estimate, not a phase-noise simulation, and its linear .noise
  does not see the tail's noise reach the tank (section 8).
- The envelope steps down by up to 7.8% when BOOST falls (section 7); it stays inside the
  start-up band, and the regulation loop of later work would remove most of it.
- IBIAS must be off while EN is low. Left on, it is sunk through a 2 um switch, the pin at
  16.7 to 20.1 mV and no node above VDD (run U, powerdown bench, case 2), but its 50 uA is
  drawn from the supply, 25 times the power-down limit (section 7).
- The bank code must not change while ready is high: vco_ctrl loads b whenever band_wr is
  high, and a new code during start-up or in lock moves the frequency by one bank step.

## 15. Runs and sign-off

Each figure in this datasheet names one of the following runs. The sign-off is `signoff run`
on the project's two configurations; only a last line of SIGNOFF PASS is signed off.

- **Run U**: `.ci/run` on a clean clone of commit f9314f0 (2026-12-26), with an empty HOME,
  on the plain core. Both configurations ended SIGNOFF PASS: signoff/rufwakevco.toml in 845 s
  and signoff/vco_core.toml in 76 s, side by side, 878 s for the whole run and 100.7
  core-minutes of CPU (user plus system). Every row of the macro ran on the extracted core at
  the five corners, the mirror check found 0 differences but its named exceptions, the four
  planted faults were caught, and 214 tests passed. signoff/pending held one row, the wiring
  budget (section 14). Each bench's share of a run is in doc/design.md, 5
  (benches/measure/ci_cost.py).
- **Runs S and T**: two earlier `.ci/run`s on the same layout, which stopped with "timestep too
  small" (doc/failures.md, 50); no figure here cites them.
- **Run R**: `make rc-loss` in the work tree of commit 66417af, the plain core of run U: the core
  extracted with parasitics "c" and with wire resistance at 85 C (typical and maximum sheets)
  and at -40 C; loopgain at slow and 85 C and tune at slow_cmin and fast_cmax on each
  (doc/design.md, 4.3).
- **Run L**: `.ci/run` on a clean clone of commit dd1c611 (2026-12-25), on the core before
  the plain redraw; cited only where a figure is set beside run U's.
- **Recorded runs**, too long for CI, each on the commit named where it is cited: `make coil`
  and `make sizer-bench` (section 9), `make pushing` (section 6.2, on the first drawn core),
  `make varicap` (section 13), `make flow` (section 12), `make model-record` (section 11.1),
  benches/model/curves.py, `make tuning-curves`' script, on run U's model bench folder at tt
  (section 6.1), and `make crossings` (section 9, run K on run U's layout; the -6% point on commit 6a85fa8)
  and `make startup-reltol` (doc/design_review.rst).
- **Scratch**: a run while designing whose folder was not kept, named as such where cited
  (section 12).

The runs before run L (A to D, M, P, and the first S) were on the first cut or on the first
drawn core, whose circuits are gone; no figure here cites them, and doc/design_review.rst, 1,
lists A to D.

The following table gives the state of each view.

| view | state |
|---|---|
| schematic | every block hand-written in ip/ |
| layout | vco_core drawn by hand in layout/ with the kit's PCells, its matched groups mirrored: DRC zero, LVS match, mirror check clean, 31,410 um^2 (signoff/vco_core.toml, SIGNOFF PASS in run U); the coil, one-shot and buffer are not drawn |
| extraction | Magic, capacitance only; every row of the macro runs on it, with equal fingers merged by layout/merge.py; the wiring's resistance is measured by `make rc-loss` (run R), not by CI, and misses its budget |
| model | model/rufwakevco.va, compiled by OpenVAF; 0.076% against the extracted transistors at tt (run U) |
| controller | rtl/vco_ctrl.sv: logic bench, reset test and a seeded random run around the model, and the stock OpenROAD flow at slow and fast (run U) |
