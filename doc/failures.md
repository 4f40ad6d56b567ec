# Design failures

Each failure met while designing rufwakevco: what failed, its cause, its fix.

## 1. Sizer (sizer/)

1. **MADS alone missed the optimum by far.** After 143 evaluations, MADS reached Q 5.4 of 9.2
   on GADISI case C, and 11.9 of 13.6 on the design octagon. Cause: the +-2.5% inductance
   band is a thin shell in (n, w, d_in). Under the extreme barrier most polls across it were
   infeasible, so the mesh shrank before the search moved along the band. Fix: MADS polls d_in
   as its place inside the band. Eq. 1 solved for d_in gives the band's ends in closed form.
   MADS then reaches the relaxed optimum by itself: 13.546 on the design octagon.
2. **The grid phase found no feasible grid coil for the design case.** Cause: it scanned
   +-0.2 um of d_in around the d_in of the exact 4.0 nH target, but the optimum sits where the
   band's low edge meets d_out = 300 um, several um away. Fix: centre the scan on the n-held
   SLSQP optimum, then descend over the 8 grid neighbours while Q improves.
3. **SLSQP spent 265 evaluations on the square, and its gradients were wrong.** Cause: the
   kit PCell's smallest inner diameter truncates to 0.01 um, which makes a staircase, so the
   finite-difference gradients were zero or huge. Fix: the smooth form, a few 0.01 um
   conservative. Now 11 evaluations.
4. **The optimum sat on the -2% edge, and the AC check read -2.004%.** Cause: max Q pushes L to
   the band's low edge, and Im(Z)/omega at 10 MHz reads `Ls - C Rs^2`, 0.02% below Ls. Fix: the
   search keeps 0.1% inside the tolerance (`target.guard`). The check now reads -1.90%.
5. **The search missed enumeration by 2.7%** (2.5 nH, 2.4 GHz, d_out 400 um, 0.25 um grid; 44
   of 45 variants were within 0.3%). Cause: the PCell's smallest inner diameter steps from
   its 2-turn formula to its 3-or-more formula at n = 2, which stopped SLSQP at n = 2.000 with
   the wrong w. Fix: interpolate linearly in n between integer turns; this is exact at
   integers. All 45 variants are now within 0.22%; the failing one stays in the tests
   (tests/cases/sizer/coarse_grid_variants.toml).
6. **Case C's grid coil stopped one 0.25 um step short.** It ended at d_in 175.25, Q 9.196,
   against 176.25, Q 9.213. Cause: the 3 x 3 scan around the n-held optimum, which sits at
   d_in = 5 w, did not reach the d_out edge. Fix: the grid-neighbour descent (as in 2).
7. **Pruning a turn count dropped case C's n = 4.5.** Cause: SLSQP ended with its constraints
   1e-9 over, which counted as infeasible and gave a bound of -inf. Fix: a bound only from a
   point within 1e-6, and a turn count without a bound is never pruned.
8. **Enumeration of the design grid would have taken about 25 min.** That is 1.44e9 coils at
   1 us each. Fix: examine every grid coil by its eq. 1 inductance and d_out, and run the full
   pi-model only on those (0.4%); it is exact because the others are infeasible. Now 20 s.
9. **The bad-input tests took 29 s.** Cause: 32 subprocesses, each importing scipy. Fix: call
   main() in process, and run the three inputs the issue names as processes too, for the exit
   status. Now under 5 s.

## 2. Blocks and benches (ip/, benches/)

10. **The tank swung too far, and the varactor's thin oxide reached the kit's limit.** With
    the plan's 1.5 mA tail and a 92 um pair, the tank's differential peak was 0.94 V at code 0,
    VTUNE 1.08 V and 0.88 V at code 0, VTUNE 0, against a budget of 0.5 V: 1.64 V across the
    varactor's oxide at tt and 1.77 V at fast, where the kit allows 1.65 V (scratch runs of the
    macro at tt and fast, 40 ns from a charge kick). Cause: the tank's Rp is 600 to 900 ohm
    differential (benches/loopgain.sp), not the plan's 540 ohm, since the coil's Q is held at 12
    and the bank's switches lose little; and the worst point, code 0 at VTUNE 0, is in neither
    the start-up nor the buffer bench. Fix: a 0.9 mA tail (18 units) and a 240 um pair at
    gm/ID 21, so the loop gain stays at 2.65 or more at every corner; the boost leg down to one
    unit (+5.6%); 3 fixed MIM units removed for the pair's larger gates. tune.sp now prints
    the largest oxide voltage over its 16 settled points, held at 1.65 V by a goal. Peak at
    fast: 1.60 V (tune), 1.56 V over the start-up run.
11. **The phase-noise estimate counted no noise from the coil's series R, the tank's main
    loss.** The noise factor came out at 42 and the estimate at -107 dBc/Hz. Cause: the
    sizer wrote R/2 as an expression of `temper`, and ngspice turns such a resistor into a
    behavioural source, which makes no thermal noise in .noise (checked on a two-resistor
    deck: the expression resistor has no onoise entry). The start-up bench's seed current,
    sized from the same .noise, was too small for the same reason. Fix: the sizer writes a
    plain resistor with tc1 and tc2, the lowest quadratic on or above the Q-cap bound from -40
    to 85 C (exact at 27 and 85 C; Q 11.2 at -40 C instead of 12, which is pessimistic);
    tests/test_sizer_netlist.py checks its noise and its Q at every 15 C.
12. **The power bench took 3 min 39 s at one corner.** Cause: two 300 ns transients from
    power-down at 5 ps steps, about 1.75 ms of CPU per time point with the 46 PSP devices.
    Fix: each code starts from the enabled operating point (BOOST low: the state after the
    one-shot) with a 0.6 pC charge kick and runs 40 ns: 35 s.
13. **An initial condition on the tank drove 75 mA through the coil.** A .ic of the settled
    amplitude on TP and TN, used to start tune.sp near its final state, is held through the
    operating point, and the coil shorts TP to TN at DC, so the tank started with ten times
    its final energy. Fix: a 20 ps differential charge kick (IKICK) at t = 0 in tune, buffer
    and power; start-up keeps the specification's 1 mV differential .ic, applied at the
    instant EN rises from power-down, where no current flows.
14. **The buffer bench printed negative rise times** (-359 ps at code 7, tt). Cause: both
    crossings of a .meas trig/targ pair were sought from 32 ns, so when an edge was already
    past 20% at 32 ns, the 80% crossing came before the 20% one. Fix: each edge's second
    crossing is sought after its first.

## 3. Corners and the drawn core

15. **The tuning range had too little room at the corners with the passives against the
    devices.** Run A's circuits were rerun on the schematic at the new corners. At fast_cmax
    the highest frequency was 2.466 GHz, 17 MHz above 2.45. At slow_cmin the lowest was
    2.326 GHz, 24 MHz under 2.35. Cause: the MIM's +-10% moves both ends of the range
    together, and the range had been centred at tt, slow and fast only. Fix: a larger bank
    unit (7.6 um, 43.9 fF differential), a 60 um varactor, and 10 fixed units plus 4 fine
    units of 10 fF in place of 14 fixed units. The schematic then printed 2.497 GHz at
    fast_cmax and 2.295 GHz at slow_cmin, 102 MHz of slack in all (doc/design.md, 1.2).
16. **Loop gain fell under 2.5 at the hot corners.** Run A's circuits gave 2.25 at slow and
    85 C, code 7. Cause: Rp = L / (C Rs) falls by 28% from code 0 to code 7, and gm/ID falls
    when hot. A larger tail everywhere would raise fast and cold's swing, and so the
    varactor's oxide, past 1.65 V. Fix: tail units that follow the bank code: 4 on B2, 1 on
    B1, 1 on B0 (attempts in doc/design.md, section 3). Slow and 85 C now gives 2.66.
17. **The oxide deck's switch probes printed nothing.** ngspice read `$u.mp` as the variable
    `u.mp`. Fix: `{$u}.mp`.
18. **The re-enable bench's rows found no edge 3.** The bench starts at the enabled operating
    point, so envelope.py counts the first rising edge of EN, after the 62.5 ns pulse, as
    edge 1. Fix: the rows startup_reenable and startup_short_low read edges 1 and 2.
19. **The extracted core ran 70 MHz lower than the schematic with its wire-load estimate.**
    Extracted tune at fast_cmax (signoff sim, working tree of commit c146156 before its
    trim) gave f_high 2.427 GHz, 23 MHz under 2.45. Cause: the tank capacitance grew by 66
    fF against the schematic with the estimate. TP and TN carry 111.7 fF of wiring each,
    not 80 fF, and the extracted devices carry their drawn junction areas, which the
    schematic's devices do not (kit-notes: junction areas default to zero). Fix: the trim
    the fine units were drawn for, 10 to 9 fixed units and 4 to 3 fine units. The
    clean-clone run of c146156 then gave 2.488 GHz at fast_cmax and 2.305 GHz at slow_cmin.
20. **The varactor's oxide passed 1.65 V in one mismatch sample.** The clean-clone CI run of
    commit c146156 gave 1.6554 V at fast and -40 C, sample 3, code 5, with a nominal 1.636 V.
    Cause: the code units over-compensated. Code 5 had 23 tail units against the 21 that
    hold its swing at code 0's, and the single diode unit's mismatch moves the whole tail
    by a few per cent. Fix: one tail unit for each bank unit switched in (16 base units; 4
    on B2, 2 on B1, 1 on B0), which makes the swing and the loop gain nearly flat over the
    codes. A signoff sim run of the oxide and loopgain benches on the tree of commit
    e74e75f (extracted; it started before that commit cut the oxide deck to codes 0 and 5)
    gave 1.633 V in the worst of 8 samples and a loop gain of 2.595 at slow and hot.
21. **The re-enable bench found no settled edge at slow.** In the same CI run, the envelope
    was 16.7% under its final value at the end of the first window. Cause: the window ended
    at EN's 50% crossing, but the kit inverter's slow falling edge has begun to turn the
    tail off before it. The envelope was at -5% until then. Fix: a window ends where EN
    has fallen to 90%.
22. **CI took 2732 s for the macro's configuration, against a 30 minute aim.** This was the
    same CI run. Cause: the extracted core has one PSP instance a finger (289 MOS against
    about 50 in the schematic), and the decks kept schematic-era steps and windows: start-up
    at 10 ps, tune settling 30 ns, and the oxide deck at three codes. Fix:
    - start-up decks at a 20 ps step (scratch, schematic at tt: t_settle +1.4 to +1.8%,
      final value +0.03%, oxide unchanged);
    - tune settling 20 ns (scratch, tt: every code's range within 10 kHz);
    - the oxide deck at codes 0 and 5;
    - the longest benches listed first.
23. **Extracted benches ran 9 to 12 times slower than on the schematic.** Cause: Magic's
    netlist has one PSP instance a finger, 289 MOS in all. Merging each set of equal
    fingers into one instance with ng lost 146 fF on TP. Given its junction areas
    from outside, the kit's model does not scale them for ng. Fix: layout/merge.py merges
    equal fingers with m and each finger's mean junctions. TP's capacitance at 2.4 GHz is
    then equal to the unmerged netlist's to seven digits (1.769788 pF, a scratch AC deck at
    tt). The tune bench at tt printed the same figures, in 285 s against 860 s. The merged
    fingers of a device share one mismatch draw, as the schematic's device does.

## 4. Model, controller and flow

24. **The stock flow stopped at its power grid on vco_ctrl.** At a core utilisation of 30%
    the flow stopped with PDN-0185, "Insufficient width (52.92 um) to add straps on layer
    TopMetal2". Cause: the platform's stock grid places TopMetal rings and straps at a 13.6
    um offset, which needs a wider core than a block of 938 um^2 fills at 30%. Fix: a core
    utilisation of 25% (flow/config.mk), a core about 58.8 um wide.

25. **The system bench wrote no waveform.** wrdata stopped with "Option 'singlescale' not
    possible: vectors tp and clk have different lengths". Cause: the controller's digital
    clock node was named clk, the name of the analog vector that `let clk = v(clka)` made.
    Fix: the digital nodes of benches/system.sp carry a _d suffix; with it, wrdata wrote
    every column at tt.

26. **CI took 1955 s in run C, over its 30 minutes.** The same start-up, re-enable and tune
    decks on the same circuits took about 1.7 times as long a run as in run B. Cause: the
    machine ran slower during run C (a scratch start-up run at tt later that day took 186 s a
    run, as in run B), and signoff queues the project rows after the locked ones, so the five
    re-enable runs and the five system runs, the longest, started last and made the tail.
    A 20 ps step, KLU and dropping the extracted coupling capacitors saved nothing usable
    (doc/design_review.rst, 6). Fix: the project rows list the longest runs first
    (signoff/rufwakevco.toml). Run D, on the next commit, took 1101 s.

27. **The system bench's tank ran 1 MHz inside code 5's range at fast_cmax.** In run C, with
    VTUNE at 0.54 V, the tank ran at 2.22209 GHz at fast_cmax, 1 MHz above the range's low
    end of 2.22105 GHz, and the bench passed with no margin. Cause: at fast_cmax the varactor's
    window sits 0.12 V higher with VDD, so 0.54 V is near the bottom of the range there.
    Fix: VTUNE at 0.81 V (benches/system.sp); run S then put every corner 11 MHz or more
    inside the range.

28. **The start-up bench's final value was not final** (design review G2). At slow, code 0
    it gave 527.2 mV. Cause: the final-value run started at the enabled operating point, with
    NBIAS on IBIAS and no swing. As the tank grew, NBIAS's mean rose 2.8 mV above IBIAS
    within 10 ns, and only the 1 MOhm gate filter brings it back. Exponential fits to scratch
    1.5 us runs at code 0 (extracted core, working tree of commit 8d6287e) put NBIAS's
    settled mean within 0.06 mV of IBIAS, with a time constant of 1.3 us at tt and 2.1 us at
    slow, and the envelope tending to 597.0 mV at tt and 512.3 mV at slow. Fix: the final-value run ties NBIAS to
    IBIAS through 3 kOhm (RHOLD), which settles the filter's DC in about 10 ns; the final
    comes from the last 40 ns of 80, and a drift of more than 1% between their halves fails
    the bench. signoff sim at slow then gave 512.1 mV (drift -0.02%) and an overshoot during
    BOOST of +6.7%, against the bench's earlier +3.6%.

29. **A 4 ps seed kick left 0.93 mV, not 1 mV.** The kick replaces the 1 mV .ic, which held
    0.2 mA in the coil (design review G4). It ends at EN's 50% point and is sized by a trial
    kick to leave TP-TN at 1 mV there. At code 7, tt, TP-TN read 1.00 mV at the kick's end
    and 0.93 mV 7 ps later. Cause: the charge spreads into capacitance behind series
    resistance (the bank's switches, the varactor's channel). Fix: a 20 ps kick, long
    enough for the charge to spread while it lasts. signoff sim at tt and slow then gave
    0.98 to 0.99 mV at EN's 50% point, with 2 to 4 uA in the coil against the ring's 17 uA
    peak.

30. **Code 5's range, run as two more analyses, voided the system bench** (design review
    G8). The range runs followed the wake-up in the same deck, as tune.sp runs its points.
    Cause: d_cosim loads its Verilog again at each analysis and can't in the same process;
    it printed "mismatched XSPICE/co-simulator input counts: 7/0", and signoff voided the
    run. A B-source mux to hold EN and the band meanwhile (`v={1-rng}*v(enb)`) also held
    EN low for the whole wake-up: numparam read the braced product as a constant 1 V. Fix:
    one transient; after the wake-up (405 ns) a switch bypasses the loop filter and VTUNE
    steps to 0 and, at 440 ns, to 1.08 V, each measured over 20 periods after 20 ns. signoff
    sim at tt gave 2.28904 to 2.39871 GHz (run C's tune bench: 2.289 to 2.397), the wake-up's
    figures unchanged, in 218 s against 185 s before (476 ns simulated against 405).

31. **The first redraw still lost 13% of Rp on the rc extraction** (design review G1). Full
    Metal2-to-TopMetal2 stacks along the pair's buses and a TopMetal2 rail over the bank's
    spine took Rp at code 0, slow and 85 C, from 466 to 595 ohm against 684 ohm on the c
    extraction (scratch runs, rc copies of the working tree). Cause, from scratch runs that
    shorted one net's wire resistors at a time: VTUNE cost 4.5% on its own. The two
    varactors' gates met across the axis on a 0.29 um Metal2 line, about 18 ohm end to end,
    and their whole differential current crosses it. TP and TN cost the other 9%: the MIMs sat
    below the pair, a long way from the coil's exits, and each pair unit reached its bus
    through one gate via and a short drain via column. Fix: a Metal4 and Metal5 VTUNE bar
    between the varactors; the bank under the coil's exits with the pair below it; TopMetal2
    sheets over the MIM rows; plates over the pair's drain vias and gate pads. The loss came
    to 4.7% at code 0 (design.md, 4).

32. **With the wiring loss down, the loop gain at slow and hot still missed 2.5 on the rc
    extraction.** It read 2.42 (c: 2.53). Cause: the c extraction's 2.53 left no room for any
    loss; the loop gain had been held at 2.5 with a lossless tank. Fix: a larger pair, 288 um
    a device (gm +4% at code 0), and the trim below, which puts the band back where it was. A
    tank at a higher frequency has a higher Rp from the same coil. The scratch loopgain runs
    then read 2.76 (c) and 2.67 (rc).

33. **The larger pair and the new plates moved the band 80 MHz down.** f0 at code 0, slow and
    85 C, fell from 2.356 to 2.276 GHz. Cause: the pair's gates add about 100 fF a side, and
    the plates add their own capacitance. Fix: the fixed MIM trimmed from 9 + 3 fine units to
    6 + 3. Scratch tune runs then gave f_high 2.509 GHz at fast_cmax and f_low 2.296 GHz at
    slow_cmin, 59 and 54 MHz inside the band.

34. **DRC M2.b on the VTUNE line's second via row.** The line widened to two rows came
    0.145 um from the VTUNE bundle line beside the jumper. Fix: a Metal2 bridge joins the two
    (they are one net).

35. **The first plain pair lost Rp to an artefact of the rc bench.** With the pair on 3 um
    fingers and a 0.9 um TAIL bus between its plates, `make rc-loss` (typical sheets, 85 C)
    read Rp at code 0 525 ohm against 710 ohm on the c extraction (scratch). Scratch runs
    that shorted one net's wire resistors at a time put 17% of it on the pair's TAIL net.
    Cause: loopgain.sp biases its replica pair at v(xcore.tail), which the rc extraction puts
    at the tail mirror's drain, millivolts of TAIL wiring below the pair's sources; the
    replica ran at a higher VGS and overstated gm. Fix: the rc copy's "tail" node becomes
    the mean of the pair's source terminals (1 MOhm from each, benches/measure/rc_hot.py), and
    the TAIL bus covers the whole Activ (2.9 um, 7 + 7 cuts a source strip). Rp read 637 ohm.

36. **Magic's rc reduction is not linear in the sheet values.** A shadow kit with every
    resistance x100 (to keep the hot values' decimals) gave Rp 679.0 ohm where the kit's own
    extraction gave 673.0 ohm on the same layout. Fix: the shadow kit holds the hot values
    rounded up to whole milliohms; a style at x1.2 agreed within 0.2% with the same netlist's
    resistors x1.2.

37. **The first bank drawn as mirrored halves failed DRC and LVS.** The band row's dummies
    tied their top plates upward into row 8's dummies (TM1.b); the VTUNE riser left a notch
    under the varactor's gate line (M2.b); the gate jumpers sat 0.235 um from the switch's
    stubs (Mn.e, 0.24); each half's VDD joins the other only through the core's bus, so the
    bank alone was open on VDD. Fix: the band row holds bottom plates only until step 6, the
    riser sits flush with the gate line's end, the jumpers 1.85 um above the row's centre;
    the bank alone is labelled on both VDD pins.

38. **The pair's plates stood 1.4 um apart on TopMetal1 and TopMetal2** (TM1.b, TM2.b), once
    the 3 um Activ brought them together. Fix: their top metals stop 2.0 um apart.

39. **The faulted bank of bank_b2_on_b1 failed DRC** (M1.d, M3.d): the B2 lines that reach
    no row were stubs under the least area. Fix: the patch's stubs run 0.5 um.

40. **Three attempts left the wiring loss near 9% of Rp** (budget 4.6%, typical sheets, 85 C;
    design notes, 4.3). Attempt 1, the plain core with the gate resistance a quarter: 9.1% at
    code 0 (9.2% after the final trim, run R). Attempt 2, TopMetal2 joined into one 29.5 um
    sheet from the varactor to row 6: 9.3%. Attempt 3, TopMetal1 and TopMetal2 wings 29.5 um
    wide beside the pair: 8.7%, with 6 ohm of Rp lost on the c extraction to the wings'
    capacitance. Cause, from scratch runs that moved one group of terminals onto the port:
    the pair's drains (2.6%) and gates (3.1%), the varactors (2.2%) and the MIMs (1.7%) each
    cost some of it, with the paths shared; no wire dominates. Attempts 2 and 3 were taken
    out; the budget stays open in signoff/pending.

41. **The benches that start at the operating point read NBIAS about 3 mV high** (design
    review J8). As the tank grows, NBIAS's mean rises 2.8 to 2.9 mV, and the 1 us filter cannot
    bring it back within 30 to 40 ns. Fix: power, buffer, tune and oxide hold NBIAS at IBIAS
    through 3 kOhm (RHOLD), as the start-up final does; the held level is within 0.1 mV of the
    operating point. Power at tt fell 2.2% and the buffer's swing 2.1% (helper A, scratch).

42. **The oxide deck's copy of the macro had no wire loads.** Fix: the eight estimated wire
    capacitors of ip/rufwakevco.spice added (helper A).

43. **The Leeson estimate sorted F by device type, not by role** (design review J11). Every
    resistor counted as tank noise, the tail's filter resistor and the bench's loop-filter
    resistor included, while the varactors' and switches' channel noise counted as excess,
    and Rp came from the idle tank. Fix: Rp and Q of the enabled tank at its oscillating
    frequency; F term by term (F 4.03 to 3.14, Rp 645 to 519 ohm, Q 11.3 to 9.05 at tt; the
    estimate moved +0.02 dB; helper A).

44. **A coil 6% below its model misses coverage_low at slow_cmin by 17 MHz** (design review
    J13). The allowance the coverage holds is +-3% (`make crossings`); the held-out coil's
    6% is not covered. It stays a limitation in the datasheet (helper A, on the layout of
    7cecfb8).

45. **A timing run started a third simulation.** `signoff sim --corner tt` also ran a row
    with `at` at tt and -40 C; `--corner` replaces every row's corners, `at` rows included.
    Fix: timing on a copy of the configuration without that row (helper B).

46. **The re-enable bench's oxide peaks included its starting kick** (0.672 V against 0.641 V).
    Fix: peaks taken from EN's first rise (helper B).

47. **The system bench ran at twice the step count of the other benches.** With XSPICE
    devices in a deck, ngspice cuts trtol from 7 to 1. Fix: `set xtrtol=7` (helper B; the
    tank's frequency in that bench moved 8 to 10 MHz, within the checks' own run).

48. **At trtol 7 and 10 ps steps the benches read frequency 0.46% low and amplitude 0.8%
    low** (tt, code 0, held final: 2.5928 GHz against 2.6048 GHz at trtol 0.2 and 2 ps; helper
    B, scratch). Not mended: tightening the step doubles CI's cost. At slow_cmin the true
    lowest frequency lies about 10 MHz above the printed one, inside coverage_low's margin.

49. **Same-net shapes too close in the redrawn tail** (M2.b, V2 spacing): the NAND's EN drops
    landed 0.31 um from the footers' EN drops, and the EN pin sat on column 8's drop with an
    overlapping Via2. Fix: the code bits moved 0.23 um left, the EN pin into column 8's drop;
    the footer drops 0.3 um wide (Mn.d); the BD line started 0.025 um earlier (V1.c1)
    (helper C).

50. **Three runs of the first CI on the plain core stopped with "timestep too small"** (run S:
    the start-up at tt and at slow's first sample, 4 ns into code 7's run after code 0's; the
    system bench at fast_cmax at its first clock edge, 2 ns), always at vdd#branch. The same
    decks alone, or code 7 alone, ran through. First fix: rshunt=1e12 in the configuration's
    spice options; run S's failing decks then ran through, but run T stopped four others the
    same way (the start-up at tt's sample 7 and slow's sample 2 at 4 ns, the system bench at
    slow at 2 ns). Cause: the tank noise's trrandom draws change every 1 ns from t = 0, so a
    draw's step fell on the deck's own round-time edges (the calibration run's end at 4 ns,
    the first clock edge at 2 ns), and the step control collapsed there. Fix: the draws start
    half a step late (trrandom's delay tsn/2) in the start-up, re-enable and system decks; run
    T's three failing folders then ran through (scratch), with rshunt kept.

51. **The pair's TopMetal2 plates broke TM2.bR**: both 5.1 um wide, 2.0 um apart over a 118 um
    run with their joins to the bank, where a line wider than 5.0 um over more than 50 um needs
    5.0 um. The kit's deck, as signoff runs it, reports nothing there; the same separation
    check run with shielding off finds it (scratch). Fix: each TopMetal2 plate 5.0 um wide, its
    outer edge 0.1 um in; TopMetal1 keeps 5.1 um, since TopMetal1 has no such rule.
