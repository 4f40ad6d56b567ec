# rufwakevco

rufwakevco is a duty-cycled 2.4 GHz LC VCO hard macro on IHP SG13G2 (sg13_lv devices, 1.2 V)
for the LO of a low-power receiver. It is an NMOS cross-coupled pair on a 3.9 nH octagonal
TopMetal2 coil, tuned by an inversion-mode PMOS varactor pair and a 3-bit MIM bank, fed by a
tail mirror with a filtered gate, and started by an RC one-shot that bypasses the filter (and
adds a small boost current) for about 70 ns after enable, so the tank reaches its full, settled
amplitude in well under 300 ns and the receiver can sleep between packets. A differential
source-follower buffer drives the mixer's LO port. The coil comes from the project's own
spiral sizer (sizer/); every block is a hand-written SPICE subcircuit in ip/, sized from gm/ID
tables (gmid/).

```
                         VDD
                          |  CT (centre tap)
                  +-------+-------+
                  |   vco_coil    |  pi-model written by the sizer, outside the drawn core
                  +--+---------+--+
                 TP  |         |  TN
   VTUNE --> vco_var |         |  PMOS varactors: gate on VTUNE; channel and n-well on the tank
 B2 B1 B0 -> vco_bank|         |  14 fixed MIM units + 7 switched units (1:2:4)
            vco_pair +--X------+  NMOS cross-coupled pair              TP/TN --> vco_buf --> OUTP/OUTN
                        | TAIL                                          (source followers)  (mixer)
 IBIAS ---> vco_tail ---+  mirror 1:18, RC-filtered gate, bypass and boost leg, EN footers --NBIAS--> vco_buf
 EN ------> vco_oneshot --BOOST--> vco_tail   (~70 ns pulse after EN rises; re-armed when EN falls)
```
vco_core = pair + tail + var + bank (to be drawn and extracted); rufwakevco = vco_core +
vco_coil + vco_oneshot + vco_buf.

## Results

The run column names the run: **run A** is `signoff run signoff/rufwakevco.toml` on commit f1a244e,
2026-12-25 (verdict SIGNOFF OPEN: every miss is a listed, not-yet-built item). Every block is
a schematic of transistors and the kit's passives; the core carries an 80 fF per side
wire-load estimate until it is drawn ("met on the schematic"). Corners: tt (1.2 V, 27 C), slow
(ss, 1.08 V, -40 C, wcs), fast (ff, 1.32 V, 85 C, bcs).

| row | limit | tt | slow | fast | status | run |
|---|---|---|---|---|---|---|
| coverage_low: lowest frequency, 8 codes, VTUNE 0 to 1.08 V | <= 2.35 GHz | 2.247 | 2.186 | 2.304 | met on the schematic | A |
| coverage_high: highest frequency | >= 2.45 GHz | 2.582 | 2.546 | 2.586 | met on the schematic | A |
| coverage_overlap: least overlap of adjacent codes | >= 0 MHz | 71.9 | 65.5 | 44.8 | met on the schematic | A |
| startup: EN to envelope within +-10%, worse end code, worst of 3 EN edges | <= 300 ns | 25.2 | 39.3 | 22.1 | met on the schematic | A |
| startup_mismatch: 8 fixed-seed samples at tt | <= 300 ns | 24.2 to 25.7 | | | met on the schematic | A |
| buffer_swing: differential output into 200 fF per side | >= 300 mVpp | 676 | 531 | 709 | met on the schematic | A |
| power: after the one-shot, higher end code (tt only) | <= 7.2 mW | 3.24 | | | met on the schematic | A |
| powerdown: EN low, IBIAS 0 | <= 2 uA | 0.0032 | 0.00006 | 0.191 | met on the schematic | A |
| model: model against transistors, mid-tune | <= 0.5 % | | | | not built yet (pending) | none |
| logic_bench, logic_reset, flow_routing, flow_slack_slow, flow_slack_fast | 0, 0, 0, >= 0, >= 0 | | | | not built yet (pending) | none |
| phase_noise (stretch): Leeson ESTIMATE from .noise, mid-tune | <= -110 dBc/Hz | -117.7 | -116.5 | -116.9 | met on the schematic | A |
| startup_fast (stretch, tt only) | <= 150 ns | 25.2 | | | met on the schematic | A |

The project's own rows (design-review findings and second-review cases, doc/review.md):

| row | limit | tt | slow | fast | status | run |
|---|---|---|---|---|---|---|
| loop_gain: (gm/2) Rp of the core, lower end code (R12) | >= 2.5 | 2.83 | 2.65 | 2.68 | met on the schematic | A |
| oxide_varactor_tuned: varactor oxide, 16 settled points (R5) | <= 1.65 V | 1.49 | 1.32 | 1.60 | met on the schematic | A |
| oxide_varactor_startup: over the start-up run, boost included (R5) | <= 1.65 V | 1.43 | 1.26 | 1.56 | met on the schematic | A |
| oxide_pair_vgs / oxide_pair_vgd: the pair over start-up (R5) | <= 1.65 V | 0.66 / 0.64 | 0.67 / 0.56 | 0.63 / 0.62 | met on the schematic | A |
| startup_reenable: after 62.5 ns of EN low, IBIAS left on (second review 1, 2) | <= 300 ns | 24.5 | 39.0 | 21.2 | met on the schematic | A |
| startup_short_low: after 31 ns of EN low (R11) | <= 300 ns | 24.7 | 39.0 | 21.5 | met on the schematic | A |

![Each bank code's range over VTUNE 0 to 1.08 V at the three corners](doc/img/tuning.png)

*Tuning ranges per bank code at slow, tt and fast, against the 2.35 to 2.45 GHz band: run A's
tune bench, drawn by `python3 doc/plots.py`.*

![Start-up at tt, code 7, VTUNE 0](doc/img/startup.png)

*Start-up from power-down at tt, code 7, VTUNE 0 (the slower end code): the tank's differential
voltage, its envelope, EN and BOOST. Run A's start-up bench, first EN edge, drawn by
`python3 doc/plots.py`.*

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
| EN | input, CMOS | 0 / VDD | high: run. Low: power-down, every current path cut by stacked footers. A low of 31 ns or more re-arms the one-shot; the controller keeps EN low at least 62.5 ns |
| B2 B1 B0 | input, CMOS | 0 / VDD | bank code; code 0 is the highest band, each step about 30 to 40 MHz lower. Change it while EN is low |
| VTUNE | input, analog | 0 to 1.08 V | no DC current; the frequency rises with VTUNE (66 to 118 MHz/V over codes and corners) |
| IBIAS | input, current | 50 uA into the pin | from the receiver's bias generator, drawn from VDD. It must be settled no later than EN rises (a later arrival lets BOOST end before the bias node charges). While EN is low the macro sinks it to VSS through a 2 um switch (about 15 mV at 50 uA by its on-resistance; not simulated on its own) and holds every bias node at 0 V, with IBIAS on or off |
| OUTP, OUTN | output | DC about 0.6 V | LO outputs into the mixer's port, 200 fF per side; at least 531 mVpp differential at any corner |

## Key parameters (run A, tt unless named)

| parameter | value |
|---|---|
| coil | octagon, 3 turns, w 13.99 um, d_in 207.66 um, d_out 300 um, TopMetal2; 3.92 nH, Q 12.0 at 2.4 GHz, 27 C (11.2 at -40 and 85 C) |
| tank capacitance | 0.96 pF (code 0, VTUNE 1.08 V) to 1.29 pF (code 7, VTUNE 0), from the AC run of tune.sp |
| tail current | 0.9 mA (18 mirror units from 50 uA); boost +50 uA while BOOST is high |
| buffer | 0.8 mA per follower, gain 0.72 to 0.77 |
| tank amplitude | 0.44 to 0.63 V differential peak over the 16 tuning points |
| BOOST width | 71.8 ns (57.5 fast, 92.5 slow) |
| supply power | 3.24 mW, reference included |

## Status of each view

| view | status |
|---|---|
| schematic | every block first-cut, hand-written, in ip/; all rows simulated on it |
| layout | not drawn (next step; signoff/pending, vco_core) |
| extraction | not done; the rows that the specification sets on the extracted core (coverage, start-up) run on the schematic with the routing budget as a wire-load estimate |
| model | not built (third step; signoff/pending) |
| logic | not built (third step; signoff/pending). vco_ctrl's band rule (second review, case 3): b loads band only on a clock edge with band_wr high, whether en is high or low, and holds otherwise |

## Known issues

- The design departs from the architecture's first budgets, each with its reason beside the
  device and in doc/failures.md: tail 0.9 mA (not 1.5), pair 240 um at gm/ID 21, boost leg
  +5.6%, 14 fixed MIM units (not 17); vco_var has a fourth port, VSS, for its n-well junctions.
- The varactor's thin oxide sees 1.60 V at the fast corner, 50 mV under the kit's 1.65 V; the
  amplitude-regulation loop of later work would widen that.
- The least margins are coverage at fast: the lowest frequency 46 MHz under its limit and an
  overlap of 45 MHz between codes 6 and 7. Extraction will add capacitance; the fixed MIM units
  are to be trimmed then.
- The coil's series R is a quadratic in temperature on or above the Q-12 bound: at -40 C its Q
  is 11.2, pessimistic by 7%.
- The phase noise is a Leeson estimate, not a phase-noise simulation.
- Not built yet, each listed in signoff/pending: the layout and extraction of vco_core, the
  model, the logic and its flow, and the four planted faults.

Every miss is listed in signoff/pending; CI prints it.

## Commands

`signoff` (on PATH; `signoff help`) is a tool this project needs: it runs the benches at every
corner and judges each figure against the locked limits in signoff/rufwakevco.limits.toml.
Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed
is on the pending list.

- `make`: builds the gm/ID tables (build/gmid/), sizes the coil (ip/vco_coil.spice) and runs
  `signoff run` on every configuration in signoff/, printing each one's wall time.
- `make test`: the same, then prints signoff/pending and runs the project's tests (pytest).
  `.ci/run` calls it, after installing what it needs into build/venv.
- `make sizer-bench`: the sizer's search against exhaustive enumeration.
- `make startup-reltol` (design review R4) and `make pushing` (R7): recorded runs, too long
  for CI; their results are in doc/review.md.
- While designing: `signoff sim signoff/rufwakevco.toml BENCH --corner tt --samples 0`.

Layout of the repository: ip/ (blocks), benches/ and benches/measure/ (decks and their
measurements), sizer/ (coil sizer), gmid/ (gm/ID sweeps), signoff/ (configuration, lock copy,
pending list), tests/ (pytest; inputs in tests/cases/, outside files in tests/fixtures/),
doc/ (sizer, review table, design failures).
