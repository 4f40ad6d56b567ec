# rufwakevco

rufwakevco is a duty-cycled 2.4 GHz LC VCO hard macro on IHP SG13G2 (sg13_lv devices, 1.2 V)
for the LO of a low-power receiver. An NMOS cross-coupled pair drives a 3.9 nH octagonal
TopMetal2 coil, tuned by an inversion-mode PMOS varactor pair and a 3-bit MIM bank. A tail
mirror with a filtered gate feeds the pair; it gains one unit for each bank unit switched in.
An RC one-shot bypasses the filter for about 70 ns after enable, so the tank reaches its full,
settled amplitude in well under 300 ns and the receiver can sleep between packets. A
differential source-follower buffer drives the mixer's LO port. A small SystemVerilog
controller, vco_ctrl, sequences EN and the bank code from the receiver's 32 MHz clock and
raises ready when the LO has settled.

The IP comes in these views:
- schematic: every block a hand-written SPICE subcircuit in ip/, sized from gm/ID tables
  (gmid/), the coil from the project's own spiral sizer (sizer/);
- layout: the core (pair, tail, varactors, bank) drawn by hand in short scripts (layout/),
  each matched group one half and its mirror image, DRC clean, LVS matched and
  mirror-checked;
- extraction: Magic's capacitance extraction of the core, on which every row of the macro is
  simulated;
- model: model/rufwakevco.va, an event-free Verilog-A model compiled by OpenVAF, its
  parameters fitted to the same netlists;
- controller: rtl/vco_ctrl.sv, with its logic benches and its run through the kit's stock
  OpenROAD flow (flow/).

The datasheet, doc/datasheet.md, gives the pins, the figures at every corner, the tuning
curves, the start-up, the coil, the layout, the model, the controller and the limitations.

```
                         VDD
                          |  CT (centre tap)
                  +-------+-------+
                  |   vco_coil    |  pi-model written by the sizer, outside the drawn core
                  +--+---------+--+
                 TP  |         |  TN
   VTUNE --> vco_var |         |  PMOS varactors: gate on VTUNE; channel and n-well on the tank
 B2 B1 B0 -> vco_bank|         |  5 fixed + 2 fine MIM units, 7 switched units (1:2:4)
            vco_pair +--X------+  NMOS cross-coupled pair              TP/TN --> vco_buf --> OUTP/OUTN
                        | TAIL                                          (source followers)  (mixer)
 IBIAS ---> vco_tail ---+  mirror 1:16 + 1 unit a bank unit, RC-filtered gate, bypass, boost --NBIAS--> vco_buf
 EN ------> vco_oneshot --BOOST--> vco_tail   (~70 ns pulse after EN rises; re-armed when EN falls)

 clk rst_n en_req band_wr band[2:0] --> vco_ctrl --> en, b[2:0], ready
   en, b[2:0] to EN, B2..B0, sense kept; the benches drive each through a kit inverter fed the complement
```
vco_core = pair + tail + var + bank, the drawn and extracted cell. rufwakevco = vco_core +
vco_coil + vco_oneshot + vco_buf, with each varactor's n-well junction beside the core.

![vco_core as drawn, 111.6 um x 281.24 um](doc/img/layout.png)

*vco_core as drawn, the layout that run U signed off, 111.6 um x 281.24 um, plotted by
`$PYTHON_EXE doc/layout_png.py` at commit ff6c9bc with the pair, the bank, the varactors and
the tail boxed and named. From the bottom: the VDD bus, the tail with the ROOM left for the
regulated leg and the band's tail units, the pair (3 um fingers, ABBABAAB twelve times, the
TAIL bus between its plates), and the bank, TN's half and its mirror image, with the varactors
under the coil's TopMetal2 exits and row 7 left for the band group. DRC clean, LVS match, 0
differences in the mirror check but its named exceptions, in run U.*

## Results

**Run U** is `.ci/run` on a clean clone of commit f9314f0 (2026-12-26), with an empty HOME:
`signoff run` on both configurations, each ending SIGNOFF PASS, signoff/rufwakevco.toml in
845 s and signoff/vco_core.toml in 76 s, side by side, 878 s for the whole run and 100.7
core-minutes of CPU (user plus system); 214 tests passed. Runs V and W, clean clones of the
commits after it (the model's defaults refitted at tt on the same layout, a measurement
script tidied, docs), gave every row the same value. Every row of the macro runs on the
extracted vco_core, Magic's capacitance extraction with equal fingers merged (`make
extract`), with the estimated wire loads outside the core that ip/rufwakevco.spice carries;
the coil, one-shot and buffer are schematics, which is why signoff words each row "met on the
schematic". The corners are the lock's: tt (1.2 V, 27 C), slow (ss, 1.08 V, -40 C, passives
wcs), fast (ff, 1.32 V, 85 C, passives bcs), slow_cmin (ss, 1.08 V, -40 C, passives bcs) and
fast_cmax (ff, 1.32 V, 85 C, passives wcs). Runs S and T, two earlier CI runs on the same
layout, stopped with "timestep too small" (doc/failures.md, 50); the runs before them were on
earlier cores, and no figure here cites them. Each bench's share of a run's time is in
doc/design.md, 5 (benches/measure/ci_cost.py).

The following table gives each row of the specification with its worst figure over the
corners where it is judged. The datasheet's section 5 gives every corner.

| row | limit | worst figure | where | status | run |
|---|---|---|---|---|---|
| coverage_low: lowest frequency, 8 codes, VTUNE 0 to 1.08 V (GHz) | <= 2.35 | 2.287 | slow_cmin | met, extracted core | U |
| coverage_high: highest frequency (GHz) | >= 2.45 | 2.512 | fast_cmax | met, extracted core | U |
| coverage_overlap: least overlap of adjacent codes (MHz) | >= 0 | 33.5 | fast_cmax | met, extracted core | U |
| startup: EN to envelope within +-10%, worse end code (ns) | <= 300 | 46.6 | slow | met, extracted core | U |
| startup_mismatch: 8 fixed-seed samples (ns) | <= 300 | 24.7 | tt, sample 8 | met, extracted core | U |
| buffer_swing: differential, 200 fF per side (mVpp) | >= 300 | 753 | slow | met, extracted core | U |
| power: after the one-shot, higher end code (mW) | <= 7.2 | 3.53 | tt | met, extracted core | U |
| powerdown: EN low, IBIAS 0, VTUNE 1.08 V (uA) | <= 2 | 0.225 | fast, fast_cmax | met, extracted core | U |
| model: model against transistors, VTUNE 0.54 V, codes 3 and 4 (%) | <= 0.5 | 0.076 | tt | met, model against extracted core | U |
| logic_bench: failed checks around the model (count) | 0 | 0 of 1765 | tt | met, RTL with the model | U |
| logic_reset: cycles with an unknown output after reset (count) | 0 | 0 of 401 | tt | met, RTL | U |
| flow_routing: violations after routing (count) | 0 | 0 | slow and fast | met, stock flow | U |
| flow_slack_slow: worst setup or hold slack, 5% derate (ns) | >= 0 | 0.308 (hold) | slow | met, stock flow | U |
| flow_slack_fast (ns) | >= 0 | 0.120 (hold) | fast | met, stock flow | U |
| phase_noise (stretch): Leeson ESTIMATE from .noise, mid-tune (dBc/Hz) | <= -110 | -117.5 | fast_cmax | met, extracted core | U |
| startup_fast (stretch) (ns) | <= 150 | 24.3 | tt | met, extracted core | U |

The project's own rows hold the design reviews' findings (doc/design_review.rst). Slow and
hot is the slow corner at 85 C; fast and cold is the fast corner at -40 C. The oxide rows run
at 85 C and -40 C; the varactor's oxide peaks near 27 C at the fast process and 1.32 V, where
it exceeds 1.65 V during start-up over mismatch samples (the datasheet's section 13).

| row | limit | worst figure | where | run |
|---|---|---|---|---|
| loop_gain, least of 9 points (R12, F2) | >= 2.5 | 2.722 | slow and hot | U |
| oxide_varactor_tuned, 16 settled points (V) | <= 1.65 | 1.615 | fast | U |
| oxide_varactor, codes 0, 5 and 7, VTUNE 0 (V) | <= 1.65 | 1.640 | fast and cold, 8 samples (sample 3) | U |
| oxide_switch_vgd / vgs, off B0 switch (V) | <= 1.65 | 1.535 / 1.534 | fast and cold | U |
| oxide_varactor_startup, boost included (V) | <= 1.65 | 1.634 | fast and cold (J5) | U |
| oxide_pair_vgs / vgd (V) | <= 1.65 | 0.70 / 0.65 | slow_cmin / tt | U |
| startup_mismatch_slow: 4 samples (ns) | <= 300 | 48.3 | slow, sample 1 | U |
| startup_reenable: after 62.5 ns of EN low (ns) | <= 300 | 46.1 | slow | U |
| startup_short_low: after 31 ns of EN low (ns) | <= 300 | 46.1 | slow | U |
| powerdown_ibias_on_node: highest node, EN low, IBIAS left on (J12, K11) (V) | <= 1.65 | 1.32 (VDD) | fast, fast_cmax | U |
| model_overlap: the model's least overlap of adjacent codes (D3) (MHz) | >= 0 | 67.4 | tt | U |
| system_wakeup: vco_ctrl wakes the extracted macro (count) | 0 | 0 | every corner | U |
| core_loop_gain: vco_core alone on its coil (signoff/vco_core.toml) | >= 2.5 | 2.85 | fast_cmax | U |

The sign-off's extraction has no wire resistance. The recorded rc extraction, `make rc-loss`,
measures it outside CI with the metal's sheet and cut resistance at the bench's temperature,
typical and maximum, and the pair's gate resistance (design review J1, J2). In run AD, `make
rc-loss` on a clean clone of commit c42542a (the core as drawn now), the wiring cost Rp 8.2
to 9.2% at 85 C with typical sheets, 9.21% at code 0, against the architecture's budget of
4.6%: missed after three attempts (doc/failures.md, 40), it is a row of signoff/pending. The
least loop gain at slow and 85 C reads 2.722 on the c extraction, 2.548 with the wiring at
typical sheets and 2.516 at maximum sheets, at least 2.5 on all three (doc/design.md, 4.3).

Four planted faults, each a patch applied to a copy, are caught in run U: a one-shot resistor
returned to VDD (by powerdown, 12.67 uA at fast), vco_ctrl loading band without band_wr (by
logic_bench, 20 failures), B2's units wired to B1 (by model_overlap, -123.9 MHz, while the
model bench still reads 0.186%), and a pair gate wired to the wrong side (by LVS).
signoff/pending holds two rows, neither a row of signoff: `budget:wiring_loss`, the wiring
budget above, which the sign-off's capacitance-only extraction cannot see; and
`review:oxide_varactor_27c`, the varactor's oxide near 27 C above, which no row runs.

![Each bank code's range over VTUNE 0 to 1.08 V at the five corners](doc/img/tuning.png)

*Tuning ranges per bank code at the five corners against the 2.35 to 2.45 GHz band, extracted
core: run U's tune bench, drawn by `doc/plots.py` from run U's folder.*

## Sign-off and commands

`signoff` (on PATH; `signoff help`) is a tool this project needs. It runs the benches at
every corner and judges each figure against the locked limits in
signoff/rufwakevco.limits.toml. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed is on the pending list.

- `make`: builds the gm/ID tables (build/gmid/), sizes the coil (ip/vco_coil.spice), draws
  vco_core (build/layout/vco_core.gds), extracts it (build/extracted/), compiles vco_ctrl
  for the system bench (build/rtl/), and runs `signoff run` on both configurations side by
  side, printing each one's wall time.
- `make test`: the same with the mirror check, then prints signoff/pending and runs the
  project's tests (pytest). `.ci/run` calls it, after installing what it needs into
  build/venv, and prints its wall time and its CPU time in core-minutes.
- `make layout`, `make extract`: the drawn core, and its merged extraction.
- `make mirror`: the mirror check (design review J3), in `make test`: the drawn core XORed
  with its image about the TP/TN axis on every layer, and the pair and each bank switch with
  their own half turn; any difference but the named exceptions (layout/mirror.py) fails.
- `make flow`: vco_ctrl through the stock OpenROAD flow into build/flow, with its layout plot.
- `make sizer-bench`: the sizer's search against exhaustive enumeration.
- Recorded runs, too long for CI; their results are in doc/design_review.rst and the
  datasheet:
  - `make crossings` (design review F1 to F3; J13: the coil's inductance at -3% and +3% at
    slow_cmin and fast_cmax);
  - `make startup-reltol` (R4);
  - `make pushing` (R7);
  - `make varicap` (the kit's varicap beside the PMOS varactor);
  - `make tuning-curves` (the model's curves from the last model bench at tt);
  - `make rc-loss` (G1, J1, J2: loopgain at slow and 85 C and tune at slow_cmin and
    fast_cmax on the core extracted four ways, printed in columns: c, the sign-off's
    extraction; rc hot typical, wire resistance at typical sheets and 85 C (-40 C for
    slow_cmin); rc hot maximum, at the maximum sheets and 85 C; with the pair's gate
    resistance in both rc columns);
  - `make model-record` (G8: the model bench at tt into model/fit_tt.txt).
- While designing: `signoff sim signoff/rufwakevco.toml BENCH --corner tt --samples 0`.

The repository:
- ip/: the blocks;
- layout/: the drawn core;
- model/: the Verilog-A model;
- rtl/: vco_ctrl;
- flow/: vco_ctrl's flow script and its configuration;
- benches/: the decks, with benches/measure/ (their measurements), benches/model/ (the model
  bench) and benches/logic/ (the logic benches);
- sizer/: the coil sizer;
- gmid/: the gm/ID sweeps;
- signoff/: the configurations, the lock copy, the pending list;
- tests/: pytest, with inputs in tests/cases/, outside files in tests/fixtures/ and planted
  faults in tests/faults/;
- doc/: the datasheet, design notes, the review table, design failures, the sizer.
