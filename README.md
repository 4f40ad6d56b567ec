# rufwakevco

rufwakevco is a duty-cycled 2.4 GHz LC VCO hard macro on IHP SG13G2 (sg13_lv devices, 1.2 V)
for the LO of a low-power receiver. An NMOS cross-coupled pair drives a 3.9 nH octagonal
TopMetal2 coil, tuned by an inversion-mode PMOS varactor pair and a 3-bit MIM bank. A tail
mirror with a filtered gate feeds the pair; it gains one unit for each bank unit switched in.
An RC one-shot bypasses the filter for about 70 ns after enable, so the tank reaches its full,
settled amplitude in well under 300 ns and the receiver can sleep between packets. A
differential source-follower buffer drives the mixer's LO port. The coil comes from the
project's own spiral sizer (sizer/). Every block is a hand-written SPICE subcircuit in ip/,
sized from gm/ID tables (gmid/). The core (pair, tail, varactors, bank) is drawn by a script
(layout/), checked by DRC and LVS, and simulated extracted.

```
                         VDD
                          |  CT (centre tap)
                  +-------+-------+
                  |   vco_coil    |  pi-model written by the sizer, outside the drawn core
                  +--+---------+--+
                 TP  |         |  TN
   VTUNE --> vco_var |         |  PMOS varactors: gate on VTUNE; channel and n-well on the tank
 B2 B1 B0 -> vco_bank|         |  9 fixed + 3 fine MIM units, 7 switched units (1:2:4)
            vco_pair +--X------+  NMOS cross-coupled pair              TP/TN --> vco_buf --> OUTP/OUTN
                        | TAIL                                          (source followers)  (mixer)
 IBIAS ---> vco_tail ---+  mirror 1:16 + 1 unit a bank unit, RC-filtered gate, bypass, boost --NBIAS--> vco_buf
 EN ------> vco_oneshot --BOOST--> vco_tail   (~70 ns pulse after EN rises; re-armed when EN falls)
```
vco_core = pair + tail + var + bank, the drawn and extracted cell. rufwakevco = vco_core +
vco_coil + vco_oneshot + vco_buf, with each varactor's n-well junction beside the core.

![vco_core as drawn, 111.7 um x 174.6 um](doc/img/layout.png)

*vco_core as drawn by `make layout`, plotted by `$PYTHON_EXE doc/layout_png.py`: the pair
at the top under the TP/TN exits, the bank with the varactors on the TP/TN axis, and the tail
at the bottom. DRC clean, LVS match, run B.*

## Results

The run column names the run. **Run B** is `.ci/run` on a clean clone of commit 5312221
(2026-12-25): `signoff run` on both configurations, 1094 s in all on 8 cores. Every row of the
macro runs on the extracted vco_core, which is Magic's capacitance extraction with equal
fingers merged (`make extract`). The coil, one-shot and buffer are schematics: they are not
drawn, which is why signoff words each row "met on the schematic". **Run A** (commit
f1a244e) was the schematic at three corners, before the core was drawn. The five corners are
the lock's:
- tt: 1.2 V, 27 C;
- slow: ss, 1.08 V, -40 C, passives wcs;
- fast: ff, 1.32 V, 85 C, passives bcs;
- slow_cmin: ss, 1.08 V, -40 C, passives bcs;
- fast_cmax: ff, 1.32 V, 85 C, passives wcs.

The specification's rows:

| row | limit | tt | slow | fast | slow_cmin | fast_cmax | status | run |
|---|---|---|---|---|---|---|---|---|
| coverage_low: lowest frequency, 8 codes, VTUNE 0 to 1.08 V (GHz) | <= 2.35 | 2.229 | 2.179 | 2.274 | 2.305 | 2.158 | met, extracted core | B |
| coverage_high: highest frequency (GHz) | >= 2.45 | 2.602 | 2.567 | 2.599 | 2.685 | 2.495 | met, extracted core | B |
| coverage_overlap: least overlap of adjacent codes (MHz) | >= 0 | 70.0 | 72.9 | 43.1 | 92.0 | 33.3 | met, extracted core | B |
| startup: EN to envelope within +-10%, worse end code (ns) | <= 300 | 25.5 | 48.0 | 20.8 | 41.9 | 24.3 | met, extracted core | B |
| startup_mismatch: 8 fixed-seed samples at tt (ns) | <= 300 | 23.9 to 25.7 | | | | | met, extracted core | B |
| buffer_swing: differential, 200 fF per side (mVpp) | >= 300 | 877 | 706 | 836 | 819 | 790 | met, extracted core | B |
| power: after the one-shot, higher end code (mW) | <= 7.2 | 3.60 | | | | | met, extracted core | B |
| powerdown: EN low, IBIAS 0 (uA) | <= 2 | 0.0035 | 0.00007 | 0.212 | 0.00007 | 0.212 | met, extracted core | B |
| model: model against transistors, mid-tune (%) | <= 0.5 | | | | | | not built yet (pending) | none |
| logic_bench, logic_reset, flow_routing, flow_slack_slow, flow_slack_fast | 0, 0, 0, >= 0, >= 0 | | | | | | not built yet (pending) | none |
| phase_noise (stretch): Leeson ESTIMATE from .noise, mid-tune (dBc/Hz) | <= -110 | -118.6 | -117.7 | -117.6 | -118.3 | -117.5 | met, extracted core | B |
| startup_fast (stretch, tt only) (ns) | <= 150 | 25.5 | | | | | met, extracted core | B |

The project's own rows hold the design reviews' findings (doc/design_review.rst). Slow and hot
is the slow corner at 85 C; fast and cold is the fast corner at -40 C.

| row | limit | tt | slow | fast | slow_cmin | fast_cmax | other | run |
|---|---|---|---|---|---|---|---|---|
| loop_gain, least of 9 points (R12, F2) | >= 2.5 | 3.21 | 3.02 | 2.95 | 3.35 | 2.73 | slow and hot: 2.595 | B |
| oxide_varactor_tuned, 16 settled points (V) | <= 1.65 | 1.485 | 1.305 | 1.609 | 1.347 | 1.575 | | B |
| oxide_varactor, codes 0 and 5, VTUNE 0 (V) | <= 1.65 | | | | | | fast and cold: 1.614; 8 samples: at most 1.625 | B |
| oxide_switch_vgd / vgs, off B0 switch (V) | <= 1.65 | 1.411 / 1.415 | 1.257 / 1.260 | 1.521 / 1.525 | 1.269 / 1.273 | 1.515 / 1.518 | fast and cold: 1.530 / 1.534 | B |
| oxide_varactor_startup (V) | <= 1.65 | 1.488 | 1.308 | 1.615 | 1.346 | 1.583 | | B |
| oxide_pair_vgs / vgd (V) | <= 1.65 | 0.65 / 0.62 | 0.67 / 0.55 | 0.62 / 0.60 | 0.68 / 0.60 | 0.58 / 0.55 | | B |
| startup_mismatch_slow: 4 samples at slow (ns) | <= 300 | | 46.8 to 49.2 | | | | | B |
| startup_reenable: after 62.5 ns of EN low (ns) | <= 300 | 24.7 | 47.6 | 20.6 | 41.5 | 23.7 | | B |
| startup_short_low: after 31 ns of EN low (ns) | <= 300 | 24.4 | 47.6 | 20.3 | 41.4 | 23.7 | | B |
| core_loop_gain: vco_core alone on its coil (signoff/vco_core.toml) | >= 2.5 | 3.19 | 2.97 | 3.04 | 3.32 | 2.72 | | B |

![Each bank code's range over VTUNE 0 to 1.08 V at the five corners](doc/img/tuning.png)

*Tuning ranges per bank code at the five corners against the 2.35 to 2.45 GHz band, extracted
core: run B's tune bench, drawn by `python3 doc/plots.py`.*

![Start-up at tt, code 7, VTUNE 0](doc/img/startup.png)

*Start-up from power-down at tt, code 7, VTUNE 0: the tank's differential voltage, its
envelope, EN and BOOST. Run B's start-up bench, extracted core, drawn by `python3
doc/plots.py`.*

Sizer benchmark (`make sizer-bench`, 2026-12-25, commit 0553f49): the search used 362
evaluations on the design case (enumeration: 1.44e9 grid coils), 197 on the study's case-A
problem and 221 on its case-C problem (enumeration: 2.5e6 each), and reached enumeration's
best Q on all three (13.502, 11.115, 9.213). The published multi-level study needed 380 to 495
evaluations; this sizer needs fewer, mainly because it polls d_in as its place inside the
inductance band (doc/sizer.md). Study coils at its Table 1 parameters: case A 7.001 nH,
Q 3.904; case C 7.170 nH, Q 9.213 (thickness 1.20 um, fitted on case A; case C is the check).

## Signal interface

| port | direction | range | notes |
|---|---|---|---|
| VDD | supply | 1.08 to 1.32 V | the tank's common mode (coil centre tap) |
| VSS | ground | 0 V | also the substrate |
| EN | input, CMOS | 0 / VDD | high: run. Low: power-down, every current path cut by stacked footers. A low of 31 ns or more re-arms the one-shot; the controller keeps EN low at least 62.5 ns. The benches drive it through a kit inverter (sg13g2_inv_1) |
| B2 B1 B0 | input, CMOS | 0 / VDD | bank code; code 0 is the highest band, each step about 30 to 45 MHz lower. It also sets the tail current (one unit, 50 uA, for each bank unit). Change it while EN is low. The benches drive each bit through a kit inverter |
| VTUNE | input, analog | 0 to 1.08 V | no DC current; the frequency rises with VTUNE (59 to 147 MHz/V over codes and corners, run B). Drive it from a loop filter whose output has at least 10 pF to VSS at the pin: the benches use 10 kOhm in series and 10 pF shunt, and the tank's common mode leaves at most 3.4 mVpp of ripple on the pin (run B) |
| IBIAS | input, current | 50 uA into the pin | from the receiver's bias generator, drawn from VDD. It must be settled no later than EN rises. A later arrival lets BOOST end before the bias node charges. While EN is low the macro sinks it to VSS through a 2 um switch and holds every bias node at 0 V, with IBIAS on or off. The switch drops about 15 mV at 50 uA by its on-resistance; that drop was not simulated on its own |
| OUTP, OUTN | output | DC about 0.6 V | LO outputs into the mixer's port, 200 fF per side; at least 706 mVpp differential at any corner (run B) |

## Key parameters (run B, tt unless named)

| parameter | value |
|---|---|
| coil | octagon, 3 turns, w 13.99 um, d_in 207.66 um, d_out 300 um, TopMetal2; 3.92 nH, Q 12.0 at 2.4 GHz, 27 C (11.2 at -40 and 85 C) |
| tank capacitance | 0.949 pF (code 0, VTUNE 1.08 V) to 1.314 pF (code 7, VTUNE 0), from the AC run of tune.sp |
| tail current | 0.8 mA at code 0, one more 50 uA unit for each bank unit: 1.15 mA at code 7; boost +50 uA while BOOST is high |
| buffer | 0.8 mA per follower, gain 0.71 to 0.76 over corners |
| tank amplitude | 0.56 to 0.63 V differential peak over the 16 tuning points |
| BOOST width | 72.2 ns (57.7 fast, 93.4 slow) |
| supply power | 3.60 mW, reference included |
| vco_core | 111.7 um x 174.6 um = 19,500 um^2; TP and TN carry 111.8 fF of wiring each, 7.0 fF of it between them (extracted, `signoff extract`) |

## Status of each view

| view | status |
|---|---|
| schematic | every block hand-written in ip/ |
| layout | vco_core drawn by layout/vco_core.py (gdstk, the kit's PCells): DRC zero, LVS match, 19,500 um^2 (signoff/vco_core.toml, SIGNOFF PASS in run B) |
| extraction | Magic, capacitance only. Every row of the macro runs on it, with equal fingers merged by layout/merge.py (doc/failures.md, 23) |
| model | not built (issue 7; signoff/pending) |
| logic | not built (issue 7; signoff/pending). vco_ctrl's band rule (second review, case 3): b loads band only on a clock edge with band_wr high, whether en is high or low, and holds otherwise |

## Known issues

- The design departs from the architecture's first budgets. Each reason is beside the device
  and in doc/design.md and doc/failures.md:
  - the tail is 0.8 mA plus one unit for each bank unit, not 1.5 mA;
  - the pair is 240 um at gm/ID 21;
  - the boost leg is +6%;
  - the bank has 9 fixed and 3 fine MIM units.
- vco_tail has three more ports than the architecture's table: B2, B1, B0.
- The least margins:
  - the varactor's thin oxide, 25 mV at fast and cold over 8 mismatch samples (1.625 V);
  - loop gain at slow and hot, 2.595 against 2.5;
  - coverage, 45 MHz at both ends.
  The amplitude-regulation loop of later work would widen the first two.
- The oxide rows of the bank switches measure the B0 unit only. The units of one bit are
  alike, so the extracted netlist names none of their inner nodes (benches/oxide.sp).
- Each varactor's n-well junction is the kit's ddnwpsub, placed beside the core in
  rufwakevco.spice with the drawn well's size. Magic extracts no well junction.
- The coil's series R is a quadratic in temperature on or above the Q-12 bound: at -40 C its Q
  is 11.2, pessimistic by 7%.
- The phase noise is a Leeson estimate, not a phase-noise simulation.
- Not built yet, each listed in signoff/pending: the model, the logic and its flow, the
  model's circuit fault and the logic fault.

Every miss is listed in signoff/pending; CI prints it.

## Commands

`signoff` (on PATH; `signoff help`) is a tool this project needs. It runs the benches at
every corner and judges each figure against the locked limits in
signoff/rufwakevco.limits.toml. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed is on the pending list.

- `make`: builds the gm/ID tables (build/gmid/), sizes the coil (ip/vco_coil.spice), draws
  vco_core (build/layout/vco_core.gds), extracts it (build/extracted/), and runs `signoff run`
  on both configurations side by side, printing each one's wall time.
- `make test`: the same, then prints signoff/pending and runs the project's tests (pytest).
  `.ci/run` calls it, after installing what it needs into build/venv.
- `make layout`, `make extract`: the drawn core, and its merged extraction.
- `make sizer-bench`: the sizer's search against exhaustive enumeration.
- Recorded runs, too long for CI; their results are in doc/design_review.rst:
  - `make crossings` (design review F1 to F3);
  - `make startup-reltol` (R4);
  - `make pushing` (R7).
- While designing: `signoff sim signoff/rufwakevco.toml BENCH --corner tt --samples 0`.

The repository:
- ip/: the blocks;
- layout/: the drawn core;
- benches/ and benches/measure/: the decks and their measurements;
- sizer/: the coil sizer;
- gmid/: the gm/ID sweeps;
- signoff/: the configurations, the lock copy, the pending list;
- tests/: pytest, with inputs in tests/cases/, outside files in tests/fixtures/ and planted
  faults in tests/faults/;
- doc/: design notes, the review table, design failures, the sizer.
