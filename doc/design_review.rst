==========================
rufwakevco review table
==========================

The design review's findings, each with its failing case, its severity, the fix or the
reason for none, and the test or run that covers it with its result. The first review covers
the plan (R1 to R12) and the second review its cases 1 to 3. The review of run A covers F1
to F6, the review of the work orders D1 to D5, the review of the drawn core and the
whole circuit G1 to G9 (section 7), and the review of the redrawn core J1 to J13 with the
review of the work orders K10 to K13 (section 8). Severity is read from the failing case: high where a row
of the specification or the chip's safety would be missed or wrongly passed, medium where a
figure or margin would be wrong or unproven, and low for presentation, hygiene or a small
figure. G1 to G9, J1 to J13 and K10 to K12 keep the severities their reviews gave them.

1. Runs
=======

Each figure names the run that made it.

- **Run A**: ``signoff run signoff/rufwakevco.toml`` on commit f1a244e. The circuits of the
  first cut were schematics at tt, slow and fast, and the core carried an 80 fF per side
  wire-load estimate.
- **Run B**: ``.ci/run`` on a clean clone of commit 5312221, 2026-12-25. It took 1094 s on 8
  cores. ``signoff/rufwakevco.toml`` ended SIGNOFF OPEN in 1075 s, with every miss a listed,
  unbuilt item. ``signoff/vco_core.toml`` ended SIGNOFF PASS in 47 s. Every row ran on the
  extracted vco_core at the five locked corners. The coil, one-shot and buffer are
  schematics.
- **Run C**: ``.ci/run`` on a clean clone of commit 1989cae, 2026-12-25. It took 1955 s on 8
  cores, over the 30 minutes of the budget (section 6). Both configurations ended SIGNOFF
  PASS: ``signoff/rufwakevco.toml`` in 1931 s with the model, logic, flow and system benches
  and the three planted faults of the macro, ``signoff/vco_core.toml`` in 94 s. Every figure
  of the circuits in the README's tables equalled run B's.
- **Run D**: ``.ci/run`` on a clean clone of commit 010120c, 2026-12-25, with the project rows
  reordered (section 6). It took 1101 s on 8 cores. Both configurations ended SIGNOFF PASS,
  ``signoff/rufwakevco.toml`` in 1085 s and ``signoff/vco_core.toml`` in 44 s, with nothing
  pending, the four planted faults caught with run C's figures, and every figure of the
  README's tables equal to run C's.
- **Run X**: ``make crossings`` on the circuits and benches of commit 5312221, extracted
  core. It covered run A's six corner crossings (section 5).
- **Run L**: ``.ci/run`` on a clean clone of commit dd1c611, 2026-12-25, with an empty HOME,
  on the core redrawn for its wiring loss (section 7). It took 1201 s on 8 cores, which run W
  shared for its first 20 minutes, and 124 core-minutes of CPU time. Both configurations ended SIGNOFF PASS,
  ``signoff/rufwakevco.toml`` in 1173 s and ``signoff/vco_core.toml`` in 46 s. The four planted
  faults were caught and 187 tests passed. signoff/pending held only the four rows on the
  specification owner's files.
- **Run N**: ``.ci/run`` on a clean clone of commit 2136e9d, 2026-12-25, with an empty HOME,
  alone on the machine; since run L only docs and one test helper had changed. It took 1015 s
  and 124 core-minutes. Both configurations ended SIGNOFF PASS (``signoff/rufwakevco.toml``
  986 s, ``signoff/vco_core.toml`` 39 s), 187 tests passed, and every row's worst figure
  equalled run L's as the README prints it.
- **Run W**: ``make rc-loss`` on the work tree of commit 3dc58d4, whose layout is that of
  commit ae5e9d7 and of run L. It extracted the core with parasitics "c" and "rc" and ran
  loopgain at slow and 85 C and tune at slow_cmin and fast_cmax on each, both with KLU
  (doc/design.md, 4.3).
- **Scratch**: ``signoff sim`` runs while designing, on the working tree named in each row.
  Their folders were not kept.

What kind models leaves to the project (kit-notes) was read off run B's folders:

- every deck opens with its corner's process, supply, temperature and res/cap/hbt libraries;
- each run's cells.spice holds the merged extraction of vco_core
  (build/extracted/vco_core.merged.spice, 64 MOS instances with m for 289 fingers) and the
  ip/ files of the other blocks;
- the start-up and noise figures that the Python scripts print come from files that the same
  run's deck wrote.

2. Design review of the plan (R1 to R12)
========================================

.. list-table::
   :header-rows: 1
   :widths: 5 7 28 20 20 20

   * - id
     - severity
     - finding and failing case
     - fix, or why none
     - test or run
     - result
   * - R1
     - high
     - No block held the tank's fixed capacitance: 3.0 nH with about 0.45 pF of parasitics
       oscillates at 3.0 to 4.6 GHz, and coverage_low misses by about 0.6 GHz
     - coil 4.0 nH; 9 fixed and 3 fine MIM units in ip/vco_bank.spice, trimmed on the
       extracted core
     - tune.sp: an AC run at code 0, VTUNE 1.08 V and code 7, VTUNE 0 prints the tank
       capacitance on 4.0 nH (c_fixed_ff, c_max_ff), then the 16 settled points
     - run B: 949 to 1314 fF at tt; coverage met at five corners, 45 MHz to spare at each
       end
   * - R2
     - high
     - Power-down counted the reference and untamed leakage: IBIAS from VDD alone is 50 uA
       against 2 uA; about 375 um of NMOS held off only by VGS = 0 leaks 4 to 6 uA at ff,
       85 C
     - stacked EN footers, the reference off with EN
     - powerdown.sp: IBIAS 0, EN low, B = 111; a copy of the blocks prints each path
       (pd_*_na) beside the total
     - run B: 0.212 uA at fast (limit 2). Buffer 90.7, pair 68.9, tail 27.7, one-shot 23.7,
       bank 12.8 nA
   * - R3
     - high
     - The one-shot ended before the filtered tail gate had charged: 3 to 8 pF of bias node
       charged by 50 uA takes 33 to 90 ns against an 80 ns pulse (65 ns at fast), and the
       envelope stays outside 10% for microseconds
     - 1.3 pF bias node, bypass gate
     - startup.sp: the filtered gate's error at BOOST fall, the envelope's drift at the end
     - run B: gate error -3.2 to -0.7 mV at BOOST fall; envelope 2.5 to 5.4% under its final
       value at 300 ns, inside the band
   * - R4
     - high
     - The start-up bench would time the solver: the 1 mV seed decays to about 1e-12 V in
       the 20 to 30 ns before loop gain exists, below the solver's tolerance, so start-up
       comes from round-off or not at all
     - none in the design; in the bench, the 1 mV .ic plus a fixed-seed trrandom tank noise
       current sized from .noise
     - startup.sp: the seed amplitude when loop gain passes 1; ``make startup-reltol``
     - run B: seed 19 to 51 uV. The reltol record (2026-12-25, circuits of run A): t_settle
       25.170 ns at 1e-4 and 25.171 ns at 1e-6. It was not rerun on the drawn core
   * - R5
     - high
     - The boost overstressed thin oxide: +3 mA gives 1.56 V differential peak, and the
       varactor's oxide sees about 2 V against the kit's 1.65 V
     - tail and swing sized for the oxide (doc/design.md, 3)
     - oxide rows: startup.sp over the start-up run, tune.sp over 16 points, oxide.sp at
       fast and cold
     - run B: varactor 1.615 V (start-up, fast), 1.609 V (tuned, fast), 1.614 V (fast and
       cold), at most 1.625 V over 8 mismatch samples; pair VGS at most 0.68 V
   * - R6
     - medium
     - The buffer was slew-limited: 0.75 mA into 240 fF allows about 0.21 V per side, with
       slow falling edges, against a claimed 1.1 Vpp
     - 0.8 mA sinks
     - buffer.sp: rise and fall times of V(OUTP), their ratio
     - run B: fall/rise 1.18 to 1.35; swing at least 706 mVpp
   * - R7
     - high
     - The varactor window moves with VDD: at fast (1.32 V), VTUNE = 1.08 V leaves VSG =
       0.24 V; the step is 47 to 60 fF against a 47 fF LSB, and adjacent codes overlap by 0
       to 13 fF
     - 60 um varactor, overlap held at every corner
     - tune.sp prints each code's range at every corner; ``make pushing``
     - run B: least overlap 33.3 MHz (fast_cmax, codes 6 and 7). Pushing was recorded on run
       A's circuits (+10 to +12.5 MHz/V at VTUNE 0, -67 to -112 MHz/V at 1.08 V); it was not
       rerun
   * - R8
     - high
     - The model's 0.5% was spent before its systematic terms: C errors of 1.0% of C use the
       whole 0.5% in frequency; the coil's series R pulls -0.35% and the harmonics about
       -0.15%
     - the coil's series R and the pair's harmonics are terms of model/rufwakevco.va's
       equations, not fitted into the capacitance
     - model bench (benches/model/run.py): the model's parameters from block simulations of
       the same netlists; model and extracted transistors at tt, VTUNE 0.54 V, codes 3 and
       4, with each term's pull printed
     - run C: model error 0.055% (limit 0.5%); pull of the series R -0.300 and -0.308%, of
       the harmonics -0.147 and -0.146%
   * - R9
     - medium
     - The start-up budget did not add up: its parts summed to 250 ns, its typical said
       130 ns and its margin implied 230 ns; growth is about 4 ns, not 20
     - none in the design; the plan's budget was rewritten (bias at most 40 ns inside a
       70 ns one-shot, growth 5 ns, settling 10 ns)
     - startup.sp prints t_settle beside BOOST's fall
     - run B: t_settle 25.5 / 48.0 / 20.8 ns with BOOST falling at 72.2 / 93.4 / 57.7 ns at
       tt / slow / fast
   * - R10
     - medium
     - CI would pass 30 minutes: tune waiting through start-up at 48 points, with faults
       rerunning it at every corner, takes about 35 to 40 minutes
     - section 6
     - the Makefile prints each configuration's wall time
     - run B: 1075 s and 47 s, side by side; 1094 s in all
   * - R11
     - high
     - A short EN-low pulse left the one-shot unarmed: EN low for 31 ns (one 32 MHz cycle)
       is shorter than a 50 ns re-arm, so no BOOST, and start-up through the 1 us filter
       takes microseconds
     - reset switch in ip/vco_oneshot.spice
     - startup_reenable.sp: EN low for 31 ns before the second measured edge
     - run B: startup_short_low 20.3 to 47.6 ns at the five corners
   * - R12
     - high
     - Loop gain was budgeted at the wrong corner, and the coil's Q cap had no temperature:
       hot and fast is weakest (coil Q about 9.8 at 85 C, lower gm/ID); at -40 C the coil's
       Q would reach about 16, above the cap of 12
     - tail units that follow the code; coil R = max(R giving Q 12, the sizer's R with
       TopMetal2's 3.8e-3/K), written as a quadratic in temperature (doc/sizer.md, 2, item
       11)
     - loopgain.sp: every code at VTUNE 0 and code 0 at 1.08 V; core_loopgain.sp on the
       drawn core alone; tests/test_sizer_netlist.py: the coil's Q at most 12 at every 15 C
       from -40 to 85 C
     - run B: loop gain at least 2.73 at the five corners and 2.595 at slow and hot; the
       core alone at least 2.72. The coil's Q 11.17 to 12.00 from -40 to 85 C (doc/sizer.md,
       4.1); the sizer's tests passed in run D (doc/datasheet.md, 9)

3. Second review of the plan
============================

.. list-table::
   :header-rows: 1
   :widths: 5 7 28 20 20 20

   * - case
     - severity
     - finding and failing case
     - fix, or why none
     - test or run
     - result
   * - 1
     - medium
     - IBIAS must be settled when EN rises: the plan let its generator wake with EN and the
       benches stepped both together, so no enable with IBIAS already on was run
     - the pins (doc/datasheet.md, 3): IBIAS settled no later than EN rises; the macro sinks
       it while EN is low
     - startup_reenable.sp enables again with IBIAS left on, sunk by the macro while EN is
       low
     - run B: startup_reenable 20.6 to 47.6 ns
   * - 2
     - high
     - No bench enabled the VCO a second time, so a one-shot that fails to re-arm would pass
       the start-up row
     - none in the design (R11's reset switch re-arms it); the re-enable bench added, with
       rows startup_reenable and startup_short_low
     - startup_reenable.sp: after a settled enable, EN low for 62.5 ns, then for 31 ns
     - run B: rows startup_reenable and startup_short_low met at five corners
   * - 3
     - medium
     - The rule for b lets the band follow the bus during sleep: under the plan's rule (b
       changes only while en is low or on band_wr), b takes band without band_wr whenever en
       is low
     - rtl/vco_ctrl.sv loads b only at an edge with band_wr high
     - the logic bench's directed sequence (tests/cases/logic/directed.txt) moves band
       without band_wr with en low and with en high; fault vco_ctrl_band_without_wr
       (tests/faults/)
     - run C: logic_bench 0 failures in 1765 checks; under the fault 20 failures, caught

4. Review of run A (F1 to F6) and of the work orders (D1 to D5)
===============================================================

.. list-table::
   :header-rows: 1
   :widths: 5 7 28 20 20 20

   * - id
     - severity
     - finding and failing case
     - fix, or why none
     - test or run
     - result
   * - F1
     - high
     - Coverage is thinnest with the passives opposite the devices: ff 1.32 V 85 C wcs
       f_high 2.466 GHz (17 MHz to spare); ss 1.08 V -40 C bcs f_low 2.326 GHz (24 MHz);
       extraction lowers every frequency
     - corners slow_cmin and fast_cmax in the lock; the tuning range widened with fine trim
       units
     - tune.sp at slow_cmin and fast_cmax, extracted; ``make crossings``
     - run B: f_low 2.305 GHz at slow_cmin and f_high 2.495 GHz at fast_cmax, 45 MHz to
       spare at each end. On the schematic with the wire-load estimate (scratch, the tree
       committed as 49d16c1): 47 and 54 MHz
   * - F2
     - medium
     - Loop gain under its 2.5 budget at hot corners: ss 1.08 V 85 C 2.25; ff 1.32 V 85 C
       wcs 2.37; ff 1.08 V 85 C 2.49 (code 7, lowest Rp); a uniform tail increase raises the
       fast-cold swing into the oxide limit
     - one tail unit for each bank unit switched in, so code 0's swing does not rise
       (doc/design.md, 2.2 and 3)
     - rows loop_gain (five corners) and loop_gain_slow_hot
     - run B: 2.73 at fast_cmax, 2.595 at slow and hot. Three attempts are in doc/design.md,
       section 3
   * - F3
     - high
     - Least oxide margin unmeasured where it is least, and the bank switches unmeasured: ff
       1.32 V -40 C varactor 1.612 V of 1.65 V; off bank switch with its gate at 0 V and its
       terminals at VDD plus the coupled swing
     - rows oxide_switch_*, oxide_varactor_fast_cold, oxide_varactor_mismatch
     - benches/oxide.sp with vco_core at its top level, run with and without --schematic
     - run B: off switch 1.534 V and varactor 1.614 V at fast and cold; 8 samples at most
       1.625 V. The switch rows measure the B0 unit: the extracted netlist names only its
       inner nodes
   * - F4
     - medium
     - Ideal drive at the macro's inputs: EN and B from ideal 100 ps sources, VTUNE from an
       ideal source, while the varactor couples the tank's common mode into a real loop
       filter's node
     - every bench drives EN and B through sg13g2_inv_1 and VTUNE through 10 kOhm with 10 pF
       shunt
     - tune.sp prints vtune_ripple_mvpp; the start-up rows
     - run B: ripple at most 3.4 mVpp (fast); start-up met with the kit inverter's edges
   * - F5
     - medium
     - n-well junction as a local copy of the kit's diode model: no corners, and LVS meets a
       device that the layout does not draw
     - the kit's ddnwpsub in rufwakevco.spice, beside the core, with the drawn wells' size
       (24.7 um x 3.12 um)
     - LVS of vco_core
     - run B: LVS match (113 devices, 12 ports)
   * - F6
     - low
     - Review table in the wrong place: the check names doc/design_review.rst; the project
       kept docs/review.md
     - doc/ as the one documentation folder; this file, in reStructuredText
     - this file, doc/design_review.rst
     - done
   * - D1
     - medium
     - CI would pass 30 minutes: 23 to 31 start-up runs of about 6 min, and an extracted
       core with one device a finger, 2 to 3 times slower
     - one-edge startup.sp; the re-enable edges in startup_reenable.sp at the five corners
       without samples; the oxide deck for samples at fast and cold; configurations side by
       side (section 6)
     - the CI log's wall time per configuration (section 6)
     - run B: 1094 s
   * - D2
     - medium
     - A footer fault that power-down cannot see: a buffer sink's footer tied to VDD leaves
       one off 40 um sink, about 0.65 uA at fast, under the 2 uA limit
     - fault oneshot_rc_from_vdd (tests/faults/): the one-shot's RC fed from VDD, aimed at
       the powerdown row
     - the powerdown row under the fault at every corner
     - run B: caught at every corner
   * - D3
     - medium
     - A model fault that spec:model cannot catch: the model's parameters come from the same
       faulted blocks, so model and transistors move together
     - fault bank_b2_on_b1 (tests/faults/): B2's four units wired to B1 and its complement;
       row model_overlap (model.overlap_min_mhz at least 0, tt)
     - the fault applied to a copy and extracted again; rows model_overlap and model
     - run C: caught, model_overlap -126.3 MHz; spec:model under the fault 0.196%, met, as
       the finding says: the model follows the slipped netlist
   * - D4
     - high
     - Whole fixed units cannot trim the coverage window: one 37 fF unit moves f_high at
       fast_cmax about 46 MHz and f_low at slow_cmin about 35 MHz, against 41 MHz of total
       slack
     - 3 fine units of 10 fF differential in vco_bank and layout/bank.py (N_FINE)
     - the trim on the extracted core; tune.sp at slow_cmin and fast_cmax (F1)
     - trimmed from 10 + 4 to 9 + 3 units on the extracted core (doc/failures.md, 19)
   * - D5
     - high
     - Deep probes void benches once the core is extracted: the extracted core is flat, so a
       probe two levels inside vco_core under XDUT finds no vector and the run is void
     - benches/oxide.sp instantiates vco_core at its top level
     - benches/oxide.sp on the extracted core and with --schematic
     - run B: its probes resolved on the extracted core. The same deck ran with --schematic
       on the tree of commit c146156 (scratch, the tail before attempt 3): switch 1.588 /
       1.586 V, varactor 1.631 V at fast and cold

5. Corner crossings (run X)
===========================

``make crossings`` reran run A's six crossings with the benches tune, loopgain, oxide,
startup, buffer and powerdown. It ran on the extracted core, one crossing a folder, and
benches/measure/crossings.py tabulates them into build/records/crossings.txt. Each cell gives
run A's figure (the first circuits, schematic), then run X's. Run X also printed:

- the off B0 switch's VGD, 1.515 V at most (fast_cmax and ss 1.32 V);
- buffer swing, at least 680 mVpp (slow, hot);
- power-down current, at most 0.212 uA.

At slow_cmin and ss 1.32 V, signoff held back the power-down figure (69 and 180 pA, printed
in uA) as a possible missing prefix. The powerdown bench now carries ``as_printed``; those two
cells were not rerun.

.. list-table::
   :header-rows: 1

   * - crossing
     - f_low_ghz
     - f_high_ghz
     - overlap_min_mhz
     - loop_gain
     - peak_var_oxide_v (tuned)
     - t_settle_ns
   * - ss 1.08 V -40 C bcs (slow_cmin)
     - 2.326 / 2.305
     - 2.686 / 2.685
     - 86.3 / 92.0
     - 2.99 / 3.35
     - 1.349 / 1.347
     - 34.3 / 41.9
   * - ff 1.32 V 85 C wcs (fast_cmax)
     - 2.169 / 2.158
     - 2.466 / 2.495
     - 33.6 / 33.3
     - 2.37 / 2.73
     - 1.578 / 1.575
     - not run / 24.3
   * - ss 1.08 V 85 C wcs (slow, hot)
     - 2.189 / 2.178
     - 2.543 / 2.563
     - 61.6 / 67.9
     - 2.25 / 2.595
     - 1.318 / 1.307
     - 31.3 / 31.3
   * - ff 1.32 V -40 C bcs (fast, cold)
     - 2.303 / 2.280
     - 2.609 / 2.624
     - 64.0 / 59.2
     - 3.11 / 3.44
     - 1.612 / 1.619
     - 21.6 / 21.1
   * - ff 1.08 V 85 C bcs (fast, hot, low supply)
     - 2.302 / 2.274
     - 2.628 / 2.645
     - 81.5 / 80.7
     - 2.49 / 2.75
     - 1.342 / 1.345
     - 23.7 / 22.0
   * - ss 1.32 V -40 C wcs
     - 2.189 / 2.182
     - 2.539 / 2.561
     - 63.0 / 64.2
     - 2.85 / 3.25
     - 1.578 / 1.573
     - not run / 27.6

6. CI budget
============

The table gives CPU time by bench in runs B, C and D, from each run's deck and log times.
Run C ran the start-up, re-enable and tune decks on the same circuits as run B, and each took
about 1.7 times as long a run. A scratch run of the start-up bench at tt on run C's circuits,
later the same day on the same 8 cores, took 186 s a run (9 runs), as in run B, so the
machine ran slower during run C. signoff queues the project rows after the locked ones, so
in run C the five re-enable runs and the five system runs, the longest of the project's,
started last and made the tail. The project rows now list the longest runs first
(doc/failures.md, 26): in run D the system and re-enable runs started at 545 s and 581 s,
just after the last locked rows' runs had started, and the whole took 1101 s. Three trials
gave no lasting saving: a 20 ps step (the step is set by the error estimate, and the
run took as long), KLU (8% faster, and .noise fails under it), and the extracted netlist
without its coupling capacitors (60 ns of start-up at tt, scratch: 14.8 s against 14.0 s,
more steps rejected).

.. list-table::
   :header-rows: 1

   * - bench
     - runs
     - CPU, run B
     - CPU, run C
     - CPU, run D
   * - startup (5 corners, 8 samples at tt, 4 at slow)
     - 17
     - 3556 s
     - 5964 s
     - 3689 s
   * - startup_reenable
     - 5
     - 1427 s
     - 2343 s
     - 1317 s
   * - tune
     - 5
     - 1156 s
     - 2031 s
     - 1092 s
   * - system
     - 5
     -
     - 1786 s
     - 902 s
   * - oxide, noise, buffer
     -
     -
     - 1236 s
     - 665 s
   * - loopgain, power, powerdown, logic
     -
     -
     - 209 s
     - 136 s
   * - oxide, noise, buffer, loopgain, power, powerdown (run B)
     - 36
     - 826 s
     -
     -
   * - model (three simulators at once), flow (two threads)
     - 2
     -
     - 246 s
     - 151 s
   * - rufwakevco, whole
     -
     - 6965 s
     - 13,815 s
     - 7952 s
   * - wall time of rufwakevco
     -
     - 1075 s
     - 1931 s
     - 1085 s
   * - wall time of .ci/run
     -
     - 1094 s
     - 1955 s
     - 1101 s

The start-up run at slow took 192 s on the merged extraction in run B. The first clean-clone
run, of commit c146156 (one PSP instance a finger), took 480 s for it and 2732 s for the whole
configuration (doc/failures.md, 22 and 23).

Run L, on the redrawn core, with the start-up bench's extra sizing run and the system bench's
range steps, took 1201 s for the whole of ``.ci/run`` (``signoff/rufwakevco.toml`` 1173 s) and
123 minutes of user and 1.3 of system CPU time, against the budget of 30 minutes and 150
core-minutes, while run W's two rc tune runs shared the machine for its first 20 minutes. Its
per-bench times were not tabulated.

7. Review of the drawn core and the whole circuit (G1 to G9)
============================================================

Held on commit 8d6287e by reading the layout, the extracted netlists, the decks and their
waveforms, and by rerunning benches at single corners. Each result names the run that gave it.

.. list-table::
   :header-rows: 1
   :widths: 5 7 28 20 20 20

   * - id
     - severity
     - finding and failing case
     - fix, or why none
     - test or run
     - result
   * - G1
     - high
     - The tank's wiring resistance is not in the sign-off, and it is large: Magic rc
       extraction of the same core, loopgain at slow with temp 85: loop gain 2.595 (c)
       against 1.843 (rc), Rp at code 0 695 against 466 ohm, f0 2.397 against 2.366 GHz; the
       pair reaches each TopMetal1 strap through one 2 x 2 um via stack (about 4 ohm), and
       0.71 ohm to the MIM plates behind about 0.85 pF costs about another 9 kOhm of
       parallel loss
     - the bank under the coil's exits, with TopMetal2 rails, row sheets and TopVia2 on every
       MIM; the pair turned below it, each bus a plate of Metal2 to TopMetal2 with full via
       arrays, over its drain vias and gate pads; the varactors' strips stacked to TopMetal2;
       a Metal4 and Metal5 VTUNE bar and Metal5 VSS bars across the axis; the pair 288 um a
       device; fixed MIM trimmed to 6 + 3 fine (doc/design.md, 4; doc/failures.md, 31 to 34)
     - ``make rc-loss``: loopgain at slow with temp 85 and tune at slow_cmin and fast_cmax,
       c against rc
     - run W: Rp 3.8 to 4.7% under the c extraction's at every point (budget 5%); loop gain
       2.756 (c) and 2.655 (rc), at least 2.5; coverage margins 53.5 / 53.7 MHz (low), 59.3 /
       64.5 MHz (high), 32.7 / 35.0 MHz (overlap), c / rc. Run L: core_loop_gain and every
       row met on the c extraction
   * - G2
     - medium
     - The start-up bench's final value is not final: the final run starts with NBIAS at
       0.62525 V, which settles near 0.6281 V through the 1 us filter; at slow, code 0, the
       bench's final is 527.2 mV where 1.5 us runs from both sides converge to about 512 mV;
       the overshoot during BOOST is +6.7%, not the bench's +3.6%
     - the final from a state where NBIAS has settled with the tank oscillating; drift
       compared between two windows after the growth
     - startup.sp prints the final's own drift (under 1%) and the overshoot against it;
       rerun at five corners
     - run L: the final's drift at most 0.02% at every corner; slow, code 0: final 546.0 mV,
       overshoot +6.3% (doc/failures.md, 28)
   * - G3
     - medium
     - No wire loads outside the drawn core: ip/rufwakevco.spice joins the coil, the
       buffer's 32 um followers, the one-shot's BOOST and NBIAS to the core with no
       capacitance
     - estimated wire capacitance on TP/TN, OUTP/OUTN, BOOST and NBIAS, each with its length
       and the metal's fF/um, until those parts are drawn
     - coverage, buffer and start-up rows rerun with them
     - run L, with them: coverage_low 2.2965 GHz (slow_cmin), coverage_high 2.5093 GHz
       (fast_cmax), overlap 32.7 MHz, buffer 750.4 mVpp (slow), start-up 46.8 ns (slow)
   * - G4
     - low
     - The 1 mV seed is really a 12 mV ring: the .ic forces 1 mV across the coil's series R,
       so the operating point carries about 0.2 mA of coil current; on release TP-TN rings
       to 12 mV (code 0) and decays to 0.07 mV by 8 ns
     - the .ic replaced by a 20 ps charge kick that ends at EN's 50% point and leaves 1 mV
       there, sized in the same deck; no DC coil current (doc/failures.md, 29)
     - startup.sp prints the seed at EN's 50% point
     - run L: 0.983 to 0.999 mV at every corner, with 1.7 to 4.1 uA in the coil
   * - G5
     - low
     - The envelope steps after it is reported settled: slow, code 0: 546 mV during BOOST,
       500 mV 10 ns after BOOST falls (t_settle 47 ns, BOOST falls at 93 ns); the step moves
       the frequency through the varactor
     - printed as figures: the amplitude and frequency steps at BOOST's fall (the regulation
       loop of step 5 removes most of it)
     - startup.sp prints both
     - run L: the amplitude falls 5.0 to 8.1% at BOOST's fall (8.1% at slow, code 0) and the
       frequency moves -1.6 to +5.8 MHz; the regulation loop of step 5 is to remove it
   * - G6
     - medium
     - A garbled waveform still gives a passing start-up figure: envelope.py on a run with
       NaN in code 7's tp column printed t_settle_c7 = nan, then t_settle_ns = 29.16 from
       code 0 alone, and exit 0
     - non-finite data rejected when read; worsts taken with an explicit check
     - tests with NaN and with a truncated file, each of which must fail
     - tests/test_envelope.py, test_system.py, test_pushing_data.py, test_crossings.py and
       test_leeson.py: each NaN and cut-file case exits non-zero with no passing figure;
       187 tests passed in run L
   * - G7
     - low
     - The Leeson test cannot catch a factor of 2: tests/test_leeson.py asserts only pn <
       -100 on a case near -117, so half the amplitude or Q passes
     - the case's figure asserted to 0.05 dB
     - tests/test_leeson.py
     - the case's figure from Leeson's formula within 0.05 dB; halving the amplitude, Q or f0
       moves it 6.02 dB; passed in run L
   * - G8
     - low
     - Figures typed in from earlier runs: the logic bench runs the model at .va defaults
       fitted at tt; system.py holds code 5's range from run B
     - a test that compares the .va defaults with the model bench's tt parameters as
       committed; the system bench takes code 5's range from its own run
     - the tests
     - tests/test_model_record.py against model/fit_tt.txt (``make model-record``, refitted on
       the redrawn core at commit dd1c611); the system bench measures code 5's range in its
       own run: run L put the woken tank 10.3 MHz or more inside it (slow); both passed in
       run L
   * - G9
     - low
     - The layout plot is stale and unreadable: doc/img/layout.png predates the tail pattern
       of e74e75f (regenerated, 333 pixels differ); every layer at 560 x 700, no call-outs
     - regenerated at the commit its caption names, with the pair, bank, varactors and tail
       marked
     - the plot and its caption
     - doc/img/layout.png from ``make layout`` at commit a7e6ae2 (the layout of ae5e9d7),
       520 x 900 pixels, the four groups boxed and named

8. Review of the redrawn core (J1 to J13) and of the work orders (K10 to K13)
=============================================================================

Runs of this section, besides run R and run H (doc/design.md, 4.3):

- **Run R**: ``make rc-loss`` in the work tree of commit 66417af (the plain core, the layout
  of run U), typical sheets at 85 C and -40 C and maximum sheets at 85 C.
- **Run H**: the same script in a worktree of commit 7cecfb8, the layout before the redraw.
- **Runs S and T**: ``.ci/run`` on clean clones of commits 78afc86 and 6b7e4f6 with an empty
  HOME: each stopped three or four start-up and system runs with
  "timestep too small" (doc/failures.md, 50), every other row met.
- **Run U**: ``.ci/run`` on a clean clone of commit f9314f0, 2026-12-26, with an empty HOME:
  both configurations SIGNOFF PASS (``signoff/rufwakevco.toml`` in 845 s,
  ``signoff/vco_core.toml`` in 76 s), 214 tests passed, 878 s of signoff, 100.7 core-minutes
  of CPU (user plus sys); the three planted faults of the macro and the layout's caught;
  signoff/pending held the one row of the wiring budget.
- **Run V**: ``.ci/run`` on a clean clone of commit 41509e7 (run U's circuits, the model's
  defaults refitted at tt on them, docs), with an empty HOME, while run R's rc tune runs shared
  the machine: both configurations SIGNOFF PASS, 214 tests passed, 1100 s and 104.8
  core-minutes; every row's values equal to run U's.
- **Run W**: ``.ci/run`` on a clean clone of commit 31cdd66, alone on the machine, with an
  empty HOME: both configurations SIGNOFF PASS (848 s and 70 s), 881 s, 100.2 core-minutes,
  214 tests passed; every row's values equal to run U's.
- **Runs AB and AC**: ``.ci/run`` on clean clones of commits 70c4d9a and c42542a (the pair's
  TopMetal2 plates 5.0 um wide, then a note), each alone on a later host with an empty HOME:
  both configurations SIGNOFF PASS, 214 tests passed; 1575 s and 181.4 core-minutes (AB),
  1578 s and 184.5 (AC), over the 150 (doc/design.md, 5).
- **Run AE**: the same on commit 46f2aaa (the core's figures in the documents): both
  configurations SIGNOFF PASS, 214 tests passed, 1510 s and 178.3 core-minutes, over the
  150; the cost table of doc/design.md, 5 is from it.
- **Run AD**: ``make rc-loss`` in run AC's clone of commit c42542a: its typical 85 C loopgain
  run, with KLU, stopped at code 5's operating point and was run again without KLU
  (doc/design.md, 4.3).
- **Run K**: ``make crossings`` with its six corner crossings left out (``CROSSINGS=``), on
  run U's layout: the coil's inductance at -3% and +3% at slow_cmin and fast_cmax.
- **Scratch**: single-bench runs of the helpers and of the layout work, named in each row with
  the tree they ran on.

.. list-table::
   :header-rows: 1
   :widths: 5 7 28 20 20 20

   * - id
     - severity
     - finding and failing case
     - fix, or why none
     - test or run
     - result
   * - J1
     - high
     - The wiring loss was measured with room-temperature metal at an 85 C bench: Magic's
       values are typical sheets at 27 C; every wire resistance x1.22 took Rp at code 0 from
       -4.68% to -5.68%
     - ``make rc-loss`` extracts through a shadow kit whose Magic style holds each layer's
       sheet and cut resistance at the bench's temperature from its TC1, typical and
       maximum sheets; loopgain's replica biased at the pair's mean source voltage
       (doc/failures.md, 35 and 36)
     - ``make rc-loss``: c, rc hot typical and rc hot maximum side by side
     - run H (7cecfb8): Rp at code 0 -10.9% (typical, 85 C), loop gain 2.467 with maximum
       sheets; run R (plain core): -8.2 to -9.2% at the nine points, loop gain 2.548
       (typical) and 2.520 (maximum), at least 2.5; run AD (the core as drawn now): -8.25
       to -9.21%, 2.548 and 2.516; the 4.6% budget missed after three attempts
       (doc/failures.md, 40), open in signoff/pending
   * - J2
     - medium
     - The pair's gate resistance was counted nowhere: 6 um fingers contacted at one end,
       2.2 ohm a side, about 2.7% of Rp
     - fingers of 3 um (a quarter of the resistance, 0.56 ohm a side at 27 C); both-end
       contacts would need TN's gate line beside TP's plate; the rc copies add rsh W / (3 L)
       per finger at the bench's temperature
     - ``make rc-loss``'s gate term; doc/design.md 2.1 and 4.2
     - run R: 0.662 ohm a side at 85 C (typical), 0.737 (maximum); removing it alone gave Rp
       644.0 against 637.4 ohm at code 0 (scratch, the typ85 netlist of 6b6ffcb's layout): 1.0%
   * - J3
     - medium
     - TP and TN were not mirror images in the bank: TopVia2 126 against 170 cuts, the bit
       inverters, B lines and pin drops on TP's side, both pair VSS ties to the right ring
     - TN's half of the bank drawn once and placed again as its mirror image, cuts
       included; an inverter set, B and BN lines and pin drops in each half; the switches and
       the pair, drawn as their own half-turn images; the pair's ring tied to both sides
     - ``make mirror`` (layout/mirror.py) in CI, with tests/test_mirror.py planting one-sided
       shapes; the c extraction's TP and TN capacitance
     - run U: 0 differences but the named exceptions (the tail and the pins below it, the
       pair's TAIL exit, the PCells' pin annotations, a 5 nm grid step); each planted shape
       found; the c extraction (``make extract``, run U's layout): TP 283.86 fF and
       TN 283.86 fF to the other nets, 36.03 fF between them (run L's core: 223.0 and
       222.7 fF; the core of c42542a, run AC: 283.79 fF each, 36.03 fF between)
   * - J4
     - medium
     - layout/ held a schematic writer, a placer and a track assigner (a LOGIC table, a
       Device class, Channel.assign over permutations, pins slid until they fit, ports
       dropped with collision checks), about 2,000 lines
     - the core drawn by hand: literal coordinates and track numbers with their reasons,
       kit.py keeping the constants and the few calls every group uses; the tail by helper
       C; 1,197 lines for kit, pair, bank, tail and vco_core
     - the review reads it; DRC, LVS, the mirror check
     - run U: vco_core DRC zero, LVS match, SIGNOFF PASS; the before-stop hook finds no
       placer, track assigner or netlist table
   * - J5
     - medium
     - The oxide rows skipped the worst code and the boost at fast and cold: code 7 read
       1.6254 V on CI's deck and 1.6271 V during BOOST, with no start-up row at -40 C
     - oxide.sp covers codes 0, 5 and 7 (helper A); a start-up oxide row at fast and -40 C,
       oxide_varactor_startup_fast_cold (helper B)
     - the rows oxide_varactor_fast_cold, oxide_varactor_mismatch and
       oxide_varactor_startup_fast_cold
     - run U at fast and -40 C: codes 0, 5 and 7, worst 1.626 V (oxide_varactor_fast_cold);
       8 samples 1.608 to 1.640 V (oxide_varactor_mismatch); start-up 1.634 V
       (oxide_varactor_startup_fast_cold), each under 1.65 V; the loop of step 5 is to bring
       them under 1.60 V
   * - J6
     - low
     - The path table understated the pair's paths: it left out about 90 um of rail, 0.16
       against 0.39 ohm
     - the rail from the coil's exit to the pair's join, the pair's plate and the gate
       resistance as their own rows
     - doc/design.md, 4.2
     - the table's rows; the recorded run R's Rp, not the table, is the figure that counts
   * - J7
     - low
     - The bias error at BOOST's fall was sampled before the bypass opens (-0.2 mV where
       -3.95 mV follows at fast_cmax); XBYN's comment claimed it cancels XBYP's kick
     - nbias_err_boost is the mean over BOOST's fall +5 to +15 ns; XBYN's comment says what
       it does: off at slow, its kick not cancelled (helper B)
     - startup.sp and envelope.py, with their tests
     - scratch on 7cecfb8's layout (helper B): tt -2.71 / -2.76 mV, slow -2.40 / -2.31, fast
       -4.49 / -4.50, fast_cmax -3.96 / -3.99, slow_cmin -2.88 / -2.91 (codes 0 / 7);
       run U on the plain core, codes 0 / 7: tt -2.01 / -2.07 mV, slow -1.83 / -1.73, fast
       -3.62 / -3.65, slow_cmin -2.29 / -2.29, fast_cmax -3.19 / -3.20
   * - J8
     - low
     - The benches that start at the operating point measured before NBIAS settled, about 3
       mV below its oscillating level
     - power, buffer, tune and oxide hold NBIAS at IBIAS through 3 kOhm, as the start-up
       final does, and print its offset; noise takes its operating point the same way
       (helper A; doc/failures.md, 41)
     - the benches print nbias_offset_mv
     - scratch on 7cecfb8's layout (helper A): the held level within 0.02 to 0.09 mV of the
       operating point; the unheld benches had read NBIAS 2.77 to 2.95 mV high (power at tt
       3.6146 mW unheld, 3.5345 mW held); run U: 0.01 to 0.09 mV in power, buffer, tune
       and oxide at every corner; power at tt 3.531 mW
   * - J9
     - low
     - The system bench's range margin could not fail: it compares the frequency with code
       5's range from the same run
     - renamed vtune_headroom_mhz, VTUNE's headroom within the written code; the B checks
       carry the code (helper A)
     - benches/measure/system.py and its test
     - the figure's name; no row reads it
   * - J10
     - low
     - drift_100ns meant nothing at slow: its reference window lay inside the growth (+40 to
       +56%)
     - replaced by drift_after_boost: the window's last 20 ns against BOOST's fall +10 to
       +20 ns (helper B)
     - startup_reenable.sp and envelope.py, with their tests
     - run U: drift_after_boost +0.006 to +0.155% at every corner and both re-enable edges
   * - J11
     - low
     - The Leeson estimate took Q and Rp from the idle tank (Q 11.27, Rp 645 ohm at 2.311
       GHz), and counted the varactors' and switches' channel noise as excess
     - Rp and Q of the enabled tank at its oscillating frequency, the pair's own loading
       kept in the tank; F term by term, each device sorted by role (helper A;
       doc/failures.md, 43)
     - noise.sp and leeson.py print their inputs; tests/test_leeson.py pinned to 0.05 dB
     - scratch on 7cecfb8's layout (helper A), tt: Rp 518.7 ohm, Q 9.05 at 2.3315 GHz, F
       3.142 (pair 2.137, tail 3.5e-7, the rest 0.0046), -118.84 dBc/Hz; run U at tt: Rp 519.6 ohm, Q 9.08 at 2.3285 GHz, F 3.126 (pair
       2.121, tail 6e-9, the rest 0.0047), -119.11 dBc/Hz; worst -117.51 dBc/Hz (fast_cmax)
   * - J12
     - low
     - Power-down with IBIAS left on was not covered; the datasheet allowed it
     - the datasheet requires the reference off while EN is low and says what the macro
       does if it is not; powerdown.sp's second case runs with IBIAS on (helper A)
     - powerdown.sp, case 2; the row powerdown_ibias_on_node (<= 1.65 V)
     - run U at fast: the VDD pin 0.2254 uA with IBIAS on (0.2253 uA with it off), the
       IBIAS pin at 16.76 mV, the highest node VDD itself (1.32 V); the row met at every
       corner
   * - J13
     - medium
     - The coverage had no allowance for the coil model's error: a coil 3% below the model
       left 18.7 MHz at slow_cmin
     - ``make crossings`` runs the coverage corners with the coil's inductance at -3% and +3%
       (helper A); the datasheet states the allowance and the -6% point that misses
       (doc/failures.md, 44)
     - ``make crossings``' coil table
     - run K on run U's layout: coverage holds at all four points; least margins 28.4 MHz
       (coverage_low, -3%, slow_cmin: 2.3217 GHz) and 24.1 MHz (coverage_high, +3%,
       fast_cmax: 2.4741 GHz); least overlap 32.3 MHz (+3%, fast_cmax); a -6% coil missed
       coverage_low by 17.0 MHz on 7cecfb8's layout (helper A)
   * - K10
     - medium
     - The plain core would be drawn twice and leave no reserve: 5% at 85 C left nothing
       for the band group; no place for the band's tail units
     - the loss measured hot on HEAD first (run H), the core drawn once with the gate
       resistance a quarter; the bank's row 7 and the channel's BAND lines left for the band
       group, the tail's ROOM for the regulated leg and the band units, marked in
       doc/img/layout.png
     - ``make rc-loss``; the layout plot
     - run R: 8.2 to 9.2% against the 4.6% budget, open in signoff/pending; the places left
       empty: bank row 7 (its bottom plates only), the tail's 48 x 11.6 um ROOM
   * - K11
     - medium
     - J12's first fix could not pass on an ideal reference: the benches' IBIAS is an ideal
       50 uA source
     - the datasheet requires the reference off while EN is low; one case with IBIAS on
       prints the VDD pin's current and the highest node voltage
     - powerdown.sp, case 2
     - as J12
   * - K12
     - low
     - A current-density violation that is not one: 0.21 um Metal1 at 0.27 mA is under the
       flat 0.36 mA for lines up to 0.36 um
     - each narrow strip on the tank's and tail's paths held against the kit notes' limits,
       the flat limit included
     - doc/design.md, 4.4
     - no strip within a factor of two of its limit; the highest ratio 0.50 (the tail's 1.2
       um TAIL bus at 1.2 mA)
   * - K13
     - high
     - The documents put the oxide's worst at fast and cold, VTUNE's DC current at nil, and
       one inverter on EN and B
     - reworded
     - none: documents only
     - open in signoff/pending: the oxide near 27 C
