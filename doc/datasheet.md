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

The macro is an NMOS cross-coupled LC oscillator at 1.2 V. Its main features are these, with
the figures of run C on the extracted layout (section 5):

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
The ranges are those over which the figures of section 5 hold. The figures in the notes are
run C's on the extracted layout, except the local tuning gain (run M, model) and the output's
DC level (run P).

| pin | direction | range | notes |
|---|---|---|---|
| VDD | supply | 1.08 to 1.32 V | the tank's common mode, through the coil's centre tap |
| VSS | ground | 0 V | also the substrate |
| EN | input, CMOS | 0 / VDD | high: run. Low: power-down, every current path cut by stacked footers. A low of 31 ns or more re-arms the one-shot; vco_ctrl keeps EN low for at least 2 cycles (62.5 ns). The benches drive it through a kit inverter (sg13g2_inv_1) |
| B2 B1 B0 | input, CMOS | 0 / VDD | bank code; code 0 is the highest band, and each step is about 30 to 45 MHz lower. Each bank unit switched in also adds one 50 uA unit to the tail. The benches drive each bit through a kit inverter |
| VTUNE | input, analog | 0 to 1.08 V | no DC current; the frequency rises with VTUNE: a mean gain of 59 to 147 MHz/V over a code's range, locally up to about 320 MHz/V near 0.8 V (section 6.1). Drive it from a loop filter with at least 10 pF to VSS at the pin (section 6.3) |
| IBIAS | input, current | 50 uA into the pin | from the receiver's bias generator, drawn from VDD; settled no later than EN rises. While EN is low the macro sinks it to VSS and holds every bias node at 0 V, with IBIAS on or off |
| OUTP, OUTN | output | DC 0.38 to 0.73 V | LO outputs into the mixer's port, 200 fF per side |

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
  most 48 ns (run C, section 5), so ready leaves a margin of 264 ns or more.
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

The following table gives the specification's rows at the five corners (run C, extracted
layout; the figures of run B on the same circuits were equal). Each figure is the worse of
the bench's cases, as the row's text says; an empty cell is a corner where the
specification does not judge the row.

| row | limit | tt | slow | fast | slow_cmin | fast_cmax |
|---|---|---|---|---|---|---|
| coverage_low: lowest frequency, 8 codes, VTUNE 0 to 1.08 V (GHz) | <= 2.35 | 2.229 | 2.179 | 2.274 | 2.305 | 2.158 |
| coverage_high: highest frequency (GHz) | >= 2.45 | 2.602 | 2.567 | 2.599 | 2.685 | 2.495 |
| coverage_overlap: least overlap of adjacent codes (MHz) | >= 0 | 70.0 | 72.9 | 43.1 | 92.0 | 33.3 |
| startup: EN to envelope within +-10%, worse end code (ns) | <= 300 | 25.5 | 48.0 | 20.8 | 41.9 | 24.3 |
| buffer_swing: differential, 200 fF per side (mVpp) | >= 300 | 877 | 706 | 836 | 819 | 790 |
| power: after the one-shot, higher end code (mW) | <= 7.2 | 3.60 | | | | |
| powerdown: EN low, IBIAS 0 (uA) | <= 2 | 0.0035 | 0.00007 | 0.212 | 0.00007 | 0.212 |
| phase_noise (stretch): Leeson ESTIMATE, mid-tune (dBc/Hz) | <= -110 | -118.6 | -117.7 | -117.6 | -118.3 | -117.5 |
| startup_fast (stretch) (ns) | <= 150 | 25.5 | | | | |

The rows of the model, the logic and the flow are judged once: the model's error is 0.055% at
tt (limit 0.5%, section 11); the logic bench finds 0 failures in 1765 checks and the reset
test 0 cycles with an unknown output (section 12); and the flow routes vco_ctrl with no
violation and a worst slack of 0.308 ns at slow and 0.120 ns at fast (section 12), all in
run C.

Mismatch is simulated with the kit's fixed-seed samples. Over 8 samples at tt the start-up
time was 23.9 to 25.7 ns, and over 4 samples at slow 46.8 to 49.2 ns; over 8 samples at fast
and cold the varactor's oxide reached at most 1.625 V against its 1.65 V (run C).

The project's own rows hold the design reviews' findings (doc/design_review.rst). The
following table gives them at the five corners (run C, extracted layout). Slow and hot is the
slow corner at 85 C; fast and cold is the fast corner at -40 C.

| row | limit | tt | slow | fast | slow_cmin | fast_cmax | other |
|---|---|---|---|---|---|---|---|
| loop_gain, least of 9 points (R12, F2) | >= 2.5 | 3.21 | 3.02 | 2.95 | 3.35 | 2.73 | slow and hot: 2.595 |
| oxide_varactor_tuned, 16 settled points (V) | <= 1.65 | 1.485 | 1.305 | 1.609 | 1.347 | 1.575 | |
| oxide_varactor, codes 0 and 5, VTUNE 0 (V) | <= 1.65 | | | | | | fast and cold: 1.614; 8 samples: at most 1.625 |
| oxide_switch_vgd / vgs, off B0 switch (V) | <= 1.65 | 1.411 / 1.415 | 1.257 / 1.260 | 1.521 / 1.525 | 1.269 / 1.273 | 1.515 / 1.518 | fast and cold: 1.530 / 1.534 |
| oxide_varactor_startup (V) | <= 1.65 | 1.488 | 1.308 | 1.615 | 1.346 | 1.583 | |
| oxide_pair_vgs / vgd (V) | <= 1.65 | 0.65 / 0.62 | 0.67 / 0.55 | 0.62 / 0.60 | 0.68 / 0.60 | 0.58 / 0.55 | |
| startup_reenable: after 62.5 ns of EN low (ns) | <= 300 | 24.7 | 47.6 | 20.6 | 41.5 | 23.7 | |
| startup_short_low: after 31 ns of EN low (ns) | <= 300 | 24.4 | 47.6 | 20.3 | 41.4 | 23.7 | |
| core_loop_gain: vco_core alone on its coil | >= 2.5 | 3.19 | 2.97 | 3.04 | 3.32 | 2.72 | |
| model_overlap: the model's least overlap (D3) (MHz) | >= 0 | 68.9 | | | | | |

The whole circuit was run with its logic. In the system bench (benches/system.sp), vco_ctrl
in d_cosim drives the extracted macro through kit inverters: after reset it writes code 5,
raises en_req, and the bench checks b, EN's delay after reset, the tank's frequency inside
code 5's range, and its settling before ready, with VTUNE at 0.81 V behind the 10 kOhm and
10 pF section. The following table gives its figures at the five corners (run S); the times
are from EN rising, except EN's own, which is from the reset's release.

| figure | tt | slow | fast | slow_cmin | fast_cmax |
|---|---|---|---|---|---|
| failures, of 14 checks (row system_wakeup, limit 0) | 0 | 0 | 0 | 0 | 0 |
| EN after the reset's release (ns) | 66.5 | 66.9 | 66.3 | 66.9 | 66.3 |
| settled (ns) | 23.2 | 46.0 | 20.1 | 38.4 | 22.9 |
| ready (ns) | 311.5 | 311.2 | 311.8 | 311.2 | 311.8 |
| frequency (GHz) | 2.349 | 2.342 | 2.353 | 2.475 | 2.237 |
| code 5's range, tune bench (GHz) | 2.290 to 2.397 | 2.241 to 2.353 | 2.332 to 2.409 | 2.362 to 2.490 | 2.221 to 2.290 |
| settled amplitude, differential peak (mV) | 581 | 488 | 565 | 569 | 507 |

The following table gives the macro's main parameters (run B, extracted layout, tt unless
named).

| parameter | value |
|---|---|
| coil | octagon, 3 turns, w 13.99 um, d_in 207.66 um, d_out 300 um, TopMetal2; 3.92 nH, Q 12.0 at 2.4 GHz, 27 C (11.2 at -40 and 85 C) |
| tank capacitance | 0.949 pF (code 0, VTUNE 1.08 V) to 1.314 pF (code 7, VTUNE 0), from the AC run of tune.sp |
| tail current | 0.8 mA at code 0, one more 50 uA unit for each bank unit: 1.15 mA at code 7; boost +50 uA while BOOST is high |
| buffer | 0.8 mA per follower, gain 0.71 to 0.76 over corners |
| tank amplitude | 0.56 to 0.63 V differential peak over the 16 tuning points |
| BOOST width | 72.2 ns (57.7 fast, 93.4 slow) |
| supply power | 3.60 mW, reference included |
| vco_core | 111.7 um x 174.6 um = 19,500 um^2; TP and TN carry 111.8 fF of wiring each, 7.0 fF of it between them |

## 6. Tuning

### 6.1 Bank codes and tuning curves

The bank code sets the band and VTUNE tunes within it. Code 0 (B2 B1 B0 = 000) is the
highest band, and each step of the code adds one bank unit, about 33 fF differential (run
C's model fit at tt, section 11), which moves the range 30 to 45 MHz lower (run C, following
table). The frequency rises with VTUNE, because the varactors' inversion channel empties as
their gate rises towards the tank's common mode at VDD.

The following table gives each code's range at the five corners, as the frequency at VTUNE 0
and at 1.08 V in GHz, with the mean tuning gain over the range in MHz/V (run C, tune bench,
extracted layout; each point settled with the kit inverters on EN and B and the 10 kOhm and
10 pF section on VTUNE).

| code | tt | slow | fast | slow_cmin | fast_cmax |
|---|---|---|---|---|---|
| 0 | 2.466 to 2.602 (126) | 2.426 to 2.567 (131) | 2.502 to 2.599 (90) | 2.527 to 2.685 (147) | 2.407 to 2.495 (82) |
| 1 | 2.428 to 2.557 (120) | 2.386 to 2.520 (124) | 2.465 to 2.557 (85) | 2.491 to 2.642 (140) | 2.366 to 2.450 (78) |
| 2 | 2.390 to 2.513 (114) | 2.346 to 2.474 (118) | 2.429 to 2.516 (81) | 2.455 to 2.600 (134) | 2.326 to 2.406 (74) |
| 3 | 2.354 to 2.472 (109) | 2.309 to 2.431 (113) | 2.395 to 2.479 (78) | 2.423 to 2.561 (129) | 2.289 to 2.365 (70) |
| 4 | 2.321 to 2.433 (104) | 2.274 to 2.391 (108) | 2.363 to 2.443 (74) | 2.391 to 2.525 (124) | 2.254 to 2.326 (67) |
| 5 | 2.289 to 2.397 (100) | 2.241 to 2.353 (104) | 2.332 to 2.409 (71) | 2.362 to 2.490 (119) | 2.221 to 2.290 (64) |
| 6 | 2.258 to 2.361 (95) | 2.209 to 2.316 (99) | 2.302 to 2.376 (69) | 2.332 to 2.456 (115) | 2.189 to 2.255 (61) |
| 7 | 2.229 to 2.328 (92) | 2.179 to 2.282 (96) | 2.274 to 2.345 (66) | 2.305 to 2.424 (111) | 2.158 to 2.222 (59) |

In run C adjacent codes overlap by at least 33.3 MHz (fast_cmax, codes 6 and 7), and the band of 2.35
to 2.45 GHz is covered with 45 MHz to spare at each end: the lowest frequency at slow_cmin is
2.305 GHz and the highest at fast_cmax 2.495 GHz.

![Each bank code's range over VTUNE 0 to 1.08 V at the five corners](img/tuning.png)

*Tuning ranges per bank code at the five corners against the 2.35 to 2.45 GHz band: run B's
tune bench, extracted layout, drawn by `python3 doc/plots.py`. The table above is run C's.*

The tune bench settles the transistors at the two ends of VTUNE only. The shape of each curve
between them comes from the model (section 11), whose varactor term is fitted to the
transistors at five VTUNE points on codes 3 and 4. At tt the local gain is 6 MHz/V or less
below VTUNE 0.27 V, where the varactors' channels are full, and peaks at 230 to 320 MHz/V
between VTUNE 0.72 and 0.9 V (run M's tt fit, `make tuning-curves`, model). The window
follows VDD, so at the fast corner (1.32 V) it sits about 0.12 V higher, and at the slow
corner (1.08 V) about 0.12 V lower. A synthesiser should therefore choose the code that puts
VTUNE between about 0.5 and 1.0 V at lock.

![Frequency against VTUNE at tt, every code](img/tuning_curves.png)

*Frequency against VTUNE at tt for the eight codes. The lines are the model with run M's tt
fit, 13 points a code (`make tuning-curves`); the circles are run M's tune bench on the
extracted layout at VTUNE 0 and 1.08 V. Drawn by `python3 doc/plots.py`.*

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

At the top of the tuning range 10 mV on VDD moves the LO by up to 1.2 MHz (the table above),
about as much as 10 mV on VTUNE does, so VDD needs the same care as VTUNE: a quiet regulator, and a loop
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
adds a pole at 1.6 MHz, which costs 7 degrees at 200 kHz. The gain at lock is the local one:
the mean gain over a code's range spans 59 to 147 MHz/V over codes and corners (run C), and
the local gain at tt runs from 6 MHz/V or less at the bottom of VTUNE to 230 to 320 MHz/V
near 0.8 V (the model, run M, section 6.1). A loop sized for 100 MHz/V therefore moves its bandwidth with
VTUNE at lock; choosing the code that puts VTUNE between 0.5 and 1.0 V, and scaling the
charge-pump current with the code, keep it nearer constant.

## 7. Start-up and power-down

The macro starts from power-down when EN rises, with IBIAS already settled. The one-shot
raises BOOST for a fixed time, which bypasses the tail's bias filter (1.3 us, run C's model
fit) and adds one tail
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
the carrier; against the stretch row's -110 dBc/Hz it leaves 7.5 dB for that (run B).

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
(tests/test_sizer_*.py, run by CI; all passed in run D):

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
errors and netgen's LVS matches the schematic (signoff/vco_core.toml, SIGNOFF PASS in runs B and C).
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
typical macro. The largest error of the capacitance fit at tt is 0.077% (run C).

### 11.2 The model against the transistors

The following table sets the model beside the extracted transistors at tt, VTUNE 0.54 V, on
codes 3 and 4, where the specification's model row is judged (run C, model bench; both
columns simulated in the same run, the transistors with the tune bench's drivers, kick and measurement).

| figure | code 3 | code 4 |
|---|---|---|
| frequency, model (GHz) | 2.36372 | 2.32992 |
| frequency, extracted transistors (GHz) | 2.36503 | 2.33119 |
| 1/(2 pi sqrt(L C_eff)) (GHz) | 2.37431 | 2.34055 |
| effective tank capacitance (fF) | 1144.8 | 1178.1 |
| pull of the coil's series R | -0.300% | -0.308% |
| pull of the harmonics | -0.147% | -0.146% |
| differential amplitude, model / transistors (V) | 0.5732 / 0.5726 | 0.5771 / 0.5761 |
| model error (limit 0.5%) | 0.055% | 0.055% |

The model's range at each code is given in the following table beside the tune bench's, both
at tt (run C: model bench, model; tune bench, extracted layout). The model's least overlap of
adjacent codes is 68.9 MHz, at codes 6 and 7, and its start-up time is 26.2 ns against the
start-up bench's 25.5 ns.

| code | model (GHz) | extracted transistors (GHz) |
|---|---|---|
| 0 | 2.464 to 2.599 | 2.466 to 2.602 |
| 1 | 2.426 to 2.555 | 2.428 to 2.557 |
| 2 | 2.389 to 2.511 | 2.390 to 2.513 |
| 3 | 2.354 to 2.471 | 2.354 to 2.472 |
| 4 | 2.321 to 2.432 | 2.321 to 2.433 |
| 5 | 2.289 to 2.396 | 2.289 to 2.397 |
| 6 | 2.257 to 2.359 | 2.258 to 2.361 |
| 7 | 2.228 to 2.326 | 2.229 to 2.328 |

The model's curves between the ends are in section 6.1.

### 11.3 Use and limits

Compile the model with `openvaf model/rufwakevco.va`, load it in ngspice with `pre_osdi
rufwakevco.osdi` in the control section, and instantiate it as `N1 VDD VSS EN B2 B1 B0 VTUNE
IBIAS OUTP OUTN vco` with `.model vco rufwakevco`. The default parameters are the tt fit;
another corner's parameters are in that corner's model_params.txt when the model bench runs
there.

The model has no noise, no oxide stress and no mismatch. It is fitted at one supply, so its
pushing comes only from the varactor's window, which follows VDD. Its EN seed is a charge of
2 fF times EN's step into TP, in place of the transistors' noise.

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

*vco_ctrl as routed by the stock flow, plotted by `$PYTHON_EXE doc/layout_png.py vco_ctrl`
(then flow/layout_png.py) from `make flow`'s 6_final.gds on commit c42ad10.*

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

Each figure in this datasheet names one of the following runs. The sign-off is `signoff run`
on the project's two configurations; only a last line of SIGNOFF PASS is signed off.

- **Run A**: `signoff run signoff/rufwakevco.toml` on commit f1a244e, the schematic of the
  first cut at tt, slow and fast, before the core was drawn.
- **Run B**: `.ci/run` on a clean clone of commit 5312221 (2026-12-25), every row of the macro
  on the extracted core at the five corners; the model, logic and flow were not yet built.
- **Run C**: `.ci/run` on a clean clone of commit 1989cae (2026-12-25). Both configurations
  ended SIGNOFF PASS, with nothing pending and the four planted faults caught. Every row figure
  of the circuits equalled run B's. It took 1955 s, over CI's 30 minutes; the project rows
  now start their longest runs first (doc/failures.md, 26).
- **Run D**: `.ci/run` on a clean clone of commit 010120c (2026-12-25), with that order. Both
  configurations ended SIGNOFF PASS in 1101 s, with nothing pending, the four planted faults
  caught, and every row's figure equal to run C's; its system bench repeated run S's
  figures.
- **Run S**: the system bench alone at the five corners (`signoff sim
  signoff/rufwakevco.toml system`) on the deck committed after run C, whose tuning voltage is
  0.81 V.
- **Run M**: the model bench and the tune bench alone at tt (`signoff sim ... --corner tt`)
  on the same commit as run S, for the tuning curves; the model's figures equalled run C's.
- **Run P**: the buffer bench alone at the five corners (`signoff sim
  signoff/rufwakevco.toml buffer`) on commit 1e123da, for the output's DC level.
- **Recorded runs**, too long for CI, each on the commit named where it is cited: `make coil`
  and `make sizer-bench` (section 9), `make pushing` (section 6.2), `make varicap` (section
  13), `make flow` (section 12), `make tuning-curves` (section 6.1), and `make crossings` and
  `make startup-reltol` (doc/design_review.rst).

The following table gives the state of each view.

| view | state |
|---|---|
| schematic | every block hand-written in ip/ |
| layout | vco_core drawn by layout/vco_core.py with the kit's PCells: DRC zero, LVS match, 19,500 um^2 (signoff/vco_core.toml, SIGNOFF PASS in run C); the coil, one-shot and buffer are not drawn |
| extraction | Magic, capacitance only; every row of the macro runs on it, with equal fingers merged by layout/merge.py |
| model | model/rufwakevco.va, compiled by OpenVAF; 0.055% against the extracted transistors at tt (run C) |
| controller | rtl/vco_ctrl.sv: logic bench, reset test and a seeded random run around the model, and the stock OpenROAD flow at slow and fast (run C) |
