==========================
rufwakevco review table
==========================

The design review's findings, with the test or run that covers each in this project. The
first review covers the plan (R1 to R12) and the second review its cases 1 to 3. The review
of run A covers F1 to F6, and the review of the work orders D1 to D5. Each row says what
shows the finding, where, and the result.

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
   :widths: 5 20 30 20 25

   * - id
     - finding
     - what shows it, where
     - fix in the design
     - result
   * - R1
     - no block held the tank's fixed capacitance
     - tune.sp: an AC run at code 0, VTUNE 1.08 V and code 7, VTUNE 0 prints the tank
       capacitance on 4.0 nH (c_fixed_ff, c_max_ff), then the 16 settled points
     - 9 fixed and 3 fine MIM units in ip/vco_bank.spice, trimmed on the extracted core
     - run B: 949 to 1314 fF at tt; coverage met at five corners, 45 MHz to spare at each end
   * - R2
     - power-down counted the reference and untamed leakage
     - powerdown.sp: IBIAS 0, EN low, B = 111; a copy of the blocks prints each path
       (pd_*_na) beside the total
     - stacked EN footers, the reference off with EN
     - run B: 0.212 uA at fast (limit 2). Buffer 90.7, pair 68.9, tail 27.7, one-shot 23.7,
       bank 12.8 nA
   * - R3
     - the one-shot ended before the filtered tail gate had charged
     - startup.sp: the filtered gate's error at BOOST fall, the envelope's drift at the end
     - 1.3 pF bias node, bypass gate
     - run B: gate error -3.2 to -0.7 mV at BOOST fall; envelope 2.5 to 5.4% under its final
       value at 300 ns, inside the band
   * - R4
     - the start-up bench would time the solver
     - startup.sp: 1 mV .ic plus a fixed-seed trrandom tank noise current sized from .noise;
       seed amplitude when loop gain passes 1; ``make startup-reltol``
     - none needed
     - run B: seed 19 to 51 uV. The reltol record (2026-12-25, circuits of run A): t_settle
       25.170 ns at 1e-4 and 25.171 ns at 1e-6. It was not rerun on the drawn core
   * - R5
     - the boost overstressed thin oxide
     - oxide rows: startup.sp over the start-up run, tune.sp over 16 points, oxide.sp at fast
       and cold
     - tail and swing sized for the oxide (doc/design.md, 3)
     - run B: varactor 1.615 V (start-up, fast), 1.609 V (tuned, fast), 1.614 V (fast and
       cold), at most 1.625 V over 8 mismatch samples; pair VGS at most 0.68 V
   * - R6
     - the buffer was slew-limited
     - buffer.sp: rise and fall times of V(OUTP), their ratio
     - 0.8 mA sinks
     - run B: fall/rise 1.18 to 1.35; swing at least 706 mVpp
   * - R7
     - the varactor window moves with VDD
     - tune.sp prints each code's range at every corner; ``make pushing``
     - 60 um varactor, overlap held at every corner
     - run B: least overlap 33.3 MHz (fast_cmax, codes 6 and 7). Pushing was recorded on run
       A's circuits (+10 to +12.5 MHz/V at VTUNE 0, -67 to -112 MHz/V at 1.08 V); it was not
       rerun
   * - R8
     - the model's 0.5% was spent before its systematic terms
     - model bench (benches/model/run.py): the model's parameters from block simulations of
       the same netlists; model and extracted transistors at tt, VTUNE 0.54 V, codes 3 and
       4, with each term's pull printed
     - the coil's series R and the pair's harmonics are terms of model/rufwakevco.va's
       equations, not fitted into the capacitance
     - run C: model error 0.055% (limit 0.5%); pull of the series R -0.300 and -0.308%,
       of the harmonics -0.147 and -0.146%
   * - R9
     - the start-up budget did not add up
     - startup.sp prints t_settle beside BOOST's fall
     - none needed
     - run B: t_settle 25.5 / 48.0 / 20.8 ns with BOOST falling at 72.2 / 93.4 / 57.7 ns at
       tt / slow / fast
   * - R10
     - CI would pass 30 minutes
     - the Makefile prints each configuration's wall time
     - section 6
     - run B: 1075 s and 47 s, side by side; 1094 s in all
   * - R11
     - a short EN-low pulse left the one-shot unarmed
     - startup_reenable.sp: EN low for 31 ns before the second measured edge
     - reset switch in ip/vco_oneshot.spice
     - run B: startup_short_low 20.3 to 47.6 ns at the five corners
   * - R12
     - loop gain budgeted at the wrong corner; the coil's Q cap had no temperature
     - loopgain.sp: every code at VTUNE 0 and code 0 at 1.08 V; core_loopgain.sp on the drawn
       core alone
     - tail units that follow the code
     - run B: loop gain at least 2.73 at the five corners and 2.595 at slow and hot; the core
       alone at least 2.72

3. Second review of the plan
============================

.. list-table::
   :header-rows: 1
   :widths: 5 30 35 30

   * - case
     - finding
     - what shows it, where
     - result
   * - 1
     - IBIAS must be settled when EN rises
     - README (interface); startup_reenable.sp enables again with IBIAS left on, sunk by the
       macro while EN is low
     - run B: startup_reenable 20.6 to 47.6 ns
   * - 2
     - no bench enabled the VCO a second time
     - startup_reenable.sp: after a settled enable, EN low for 62.5 ns, then for 31 ns
     - run B: rows startup_reenable and startup_short_low met at five corners
   * - 3
     - the rule for b lets the band follow the bus during sleep
     - rtl/vco_ctrl.sv loads b only at an edge with band_wr high; the logic bench's directed
       sequence (tests/cases/logic/directed.txt) moves band without band_wr with en low and
       with en high; fault vco_ctrl_band_without_wr (tests/faults/)
     - run C: logic_bench 0 failures in 1765 checks; under the fault 20 failures, caught

4. Review of run A (F1 to F6) and of the work orders (D1 to D5)
===============================================================

.. list-table::
   :header-rows: 1
   :widths: 5 25 35 35

   * - id
     - finding
     - what shows it, where
     - result
   * - F1
     - coverage thinnest with the passives against the devices
     - tune.sp at slow_cmin and fast_cmax, extracted; ``make crossings``
     - run B: f_low 2.305 GHz at slow_cmin and f_high 2.495 GHz at fast_cmax, 45 MHz to spare
       at each end. On the schematic with the wire-load estimate (scratch, the tree committed as
       49d16c1): 47 and 54 MHz
   * - F2
     - loop gain under 2.5 at hot corners
     - rows loop_gain (five corners) and loop_gain_slow_hot
     - run B: 2.73 at fast_cmax, 2.595 at slow and hot. Three attempts are in doc/design.md,
       section 3
   * - F3
     - least oxide margin unmeasured where it is least; bank switches unmeasured
     - benches/oxide.sp with vco_core at its top level, run with and without --schematic;
       rows oxide_switch_*, oxide_varactor_fast_cold, oxide_varactor_mismatch
     - run B: off switch 1.534 V and varactor 1.614 V at fast and cold; 8 samples at most
       1.625 V. The switch rows measure the B0 unit: the extracted netlist names only its
       inner nodes
   * - F4
     - ideal drive at the macro's inputs
     - every bench drives EN and B through sg13g2_inv_1 and VTUNE through 10 kOhm with 10 pF
       shunt; tune.sp prints vtune_ripple_mvpp
     - run B: ripple at most 3.4 mVpp (fast); start-up met with the kit inverter's edges
   * - F5
     - n-well junction as a local copy of the kit's diode model
     - the kit's ddnwpsub in rufwakevco.spice, beside the core, with the drawn wells' size
       (24.7 um x 3.12 um); LVS of vco_core
     - run B: LVS match (113 devices, 12 ports)
   * - F6
     - review table in the wrong place
     - this file, doc/design_review.rst; docs/ became doc/
     - done
   * - D1
     - CI would pass 30 minutes
     - section 6; one-edge startup.sp, the re-enable edges in startup_reenable.sp at the five
       corners without samples; the oxide deck for samples at fast and cold
     - run B: 1094 s
   * - D2
     - a footer fault that power-down cannot see
     - fault oneshot_rc_from_vdd (tests/faults/), aimed at the powerdown row
     - run B: caught at every corner
   * - D3
     - a model fault that spec:model cannot catch
     - fault bank_b2_on_b1 (tests/faults/): B2's four units wired to B1 and its complement,
       applied to a copy and extracted again; row model_overlap (model.overlap_min_mhz at
       least 0, tt)
     - run C: caught, model_overlap -126.3 MHz; spec:model under the fault 0.196%, met, as
       the finding says: the model follows the slipped netlist
   * - D4
     - whole fixed units cannot trim the coverage window
     - 3 fine units of 10 fF differential in vco_bank and layout/bank.py (N_FINE)
     - trimmed from 10 + 4 to 9 + 3 units on the extracted core (doc/failures.md, 19)
   * - D5
     - deep probes void benches once the core is extracted
     - benches/oxide.sp instantiates vco_core at its top level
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
