# Review table

Each finding of the plan's design review (R1 to R12) and each case of the second review of the
plan, with the test or run that shows it in this project, where that lives, and its result.
Unless a row says otherwise, the figures come from **run A**: `signoff run
signoff/rufwakevco.toml` on commit f1a244e (2026-12-25), all blocks as schematics, the
core with its 80 fF per side wire-load estimate; tt, slow and fast as the locked corners define
them. The second review asked for its cases in doc/design_review.rst; they are here, beside
the first review's findings, so that the project keeps one review table (the one the design
review names).

What kind models leaves to the project (kit-notes), read off run A's folders
(build/signoff/rufwakevco/spec/): every bench's deck at each corner opens with that corner's
process, supply, temperature and res/cap/hbt libraries (power at tt alone, as its row says);
the blocks in each run's cells.spice are the ip/ files, with 48 sg13_lv device lines (the bank unit's switch, one of them, is used 7 times); the start-up
and noise figures that the Python scripts print come from the waveform and noise files that
the same run's deck wrote. The clean-clone CI run of commit 8644cd2 printed the same
values.csv as run A, line for line.

## Design review (R1 to R12)

| id | finding | what shows it | where | result |
|---|---|---|---|---|
| R1 | no block held the tank's fixed capacitance | AC run of the macro at its operating point: small-signal resonance at code 0, VTUNE 1.08 V and at code 7, VTUNE 0, printed as tank capacitance on 4.0 nH (c_fixed_ff, c_max_ff); and the 16 tune points | benches/tune.sp (AC part first, then the transients); 14 fixed MIM units in ip/vco_bank.spice | c_fixed_ff 963 / 1018 / 946 fF and c_max_ff 1289 / 1367 / 1219 fF at tt / slow / fast (target 0.95 and 1.29 pF); oscillation 2.247 to 2.582 GHz at tt; coverage met at all three corners (README) |
| R2 | power-down counted the reference and untamed leakage | powerdown.sp: IBIAS 0 A, EN low, B = 111; a second copy of the blocks, each on its own 0 V sense source, prints each path's share (pd_*_na) beside the total (pd_copy_ua equals idd_ua) | benches/powerdown.sp; stacked EN footers in ip/vco_tail.spice, ip/vco_buf.spice | idd 0.0032 / 0.00006 / 0.19 uA at tt / slow / fast (limit 2 uA). At fast: buffer 90.7, pair 54.6, one-shot 23.7, bank 12.8, tail 8.7, varactor 0.14 nA |
| R3 | the one-shot ended before the filtered tail gate had charged | startup.sp: the filtered gate's error against its settled value when BOOST falls (nbias_err_boost_*), and the envelope's drift at the end of each EN window against the final value and over its last 100 ns | benches/startup.sp, benches/measure/envelope.py; bias node 1.3 pF and bypass in ip/vco_tail.spice | gate error at BOOST fall within -2.8 to +0.3 mV at every corner and edge; envelope at the window's end 2.3 to 3.4% under the final value (the 1 us filter's residue, inside the +-10% band), moving at most 0.35% over the last 100 ns |
| R4 | the start-up bench would time the solver | startup.sp: 1 mV .ic plus a fixed-seed trrandom tank noise current sized from a .noise run of the passive tank in the same deck; the seed amplitude when loop gain passes 1 (seed_*_uv); "no start" fails the run (t_settle_ns not printed, exit 1; tests/test_envelope.py); rerun at reltol 1e-6 | benches/startup.sp; `make startup-reltol` (recorded, not in CI) | seed 16 to 96 uV at loop gain 1, 6.7 to 9.7 ns after EN (far above the solver's tolerance). reltol rerun (`make startup-reltol`, 2026-12-25, circuits and bench as in run A): t_settle 25.170 ns at 1e-4 and 25.171 ns at 1e-6 (+0.005%); edges 2 and 3 move by -0.5%; 6 min of run time at 1e-4 against 18 min at 1e-6 |
| R5 | the boost overstressed thin oxide | startup.sp: peak V(TP) - V(VTUNE), V(TN) - V(VTUNE), the pair's peak VGS and VGD over the start-up run, boost included; tune.sp: the varactor's peak over the 16 settled points, whose worst (code 0, VTUNE 0) start-up does not run. Held by the project's rows oxide_* at 1.65 V | benches/startup.sp, benches/tune.sp; signoff/rufwakevco.toml | varactor 1.43 / 1.26 / 1.56 V over start-up and 1.49 / 1.32 / 1.60 V settled, at tt / slow / fast; pair VGS at most 0.67 V, VGD at most 0.64 V. Met after a redesign (doc/failures.md, 10): the first cut reached 1.64 V at tt |
| R6 | the buffer was slew-limited | buffer.sp: 20 to 80% rise and fall times of V(OUTP) and their ratio, peak slew each way | benches/buffer.sp; 0.8 mA sinks in ip/vco_buf.spice | fall/rise 1.29 / 1.27 / 1.21 at tt / slow / fast (the larger code); swing 676 / 531 / 709 mVpp (limit 300) |
| R7 | the varactor window moves with VDD | tune.sp prints each code's range (lo_ghz_codeK, hi_ghz_codeK, kvco_mhz_v_codeK) at every corner, fast included; `make pushing` runs tune at tt at 1.08, 1.2 and 1.32 V | benches/tune.sp; benches/measure/pushing.py (recorded, not in CI) | least overlap 71.9 / 65.5 / 44.8 MHz at tt / slow / fast, between codes 6 and 7; Kvco at fast 66 to 78 MHz/V. Pushing (`make pushing`, 2026-12-25, on the circuits and tune bench of commit 30c0723, which run A's are): at VTUNE 0 +10 to +12.5 MHz/V, at VTUNE 1.08 V -67 to -112 MHz/V (the varactor's window moves with VDD, as R7 says), over 1.08 to 1.32 V |
| R8 | the model's 0.5% was spent before its systematic terms | model bench: 1/(2 pi sqrt(L C_eff)) beside the transistor frequency | not built yet (signoff/pending, rufwakevco:spec:model) | open |
| R9 | the start-up budget did not add up | startup.sp prints t_settle beside the time BOOST falls, per code and edge | benches/startup.sp, benches/measure/envelope.py | t_settle 25.2 / 39.3 / 22.1 ns with BOOST falling at 71.8 / 92.5 / 57.5 ns, at tt / slow / fast: settled before the boost ends at every corner |
| R10 | CI would pass 30 minutes | the Makefile's signoff target prints each configuration's wall time in the CI log | Makefile (`make signoff`, called by `make test`) | run A: 618 s for signoff/rufwakevco.toml on 8 cores |
| R11 | a short EN-low pulse left the one-shot unarmed | startup.sp: EN low for 31 ns before the third measured edge; its settling time is the project's row startup_short_low | benches/startup.sp; reset switch XRST in ip/vco_oneshot.spice | t_settle after the 31 ns pulse 24.7 / 39.0 / 21.5 ns at tt / slow / fast (edge 3) |
| R12 | loop gain budgeted at the wrong corner; the coil's Q cap had no temperature | loopgain.sp: Y_tot of the macro and Y_pair of a replica pair at the same bias, loop gain = -Re Y_pair / Re(Y_tot - Y_pair) at the resonance, both end codes, every corner (the project's row loop_gain, at least 2.5); the coil's R over temperature in tests/test_sizer_netlist.py | benches/loopgain.sp; ip/vco_coil.spice | loop gain 2.83 / 2.65 / 2.68 at tt / slow / fast (code 7, VTUNE 0; Rp 620 / 542 / 614 ohm, the slow corner's lowest because the coil's quadratic R gives Q 11.2 at -40 C); coil Q 12.00 at 27 C, 11.2 at -40 and 85 C, never above 12 from -40 to 85 C |

## Second review of the plan

| case | finding | what shows it | where | result |
|---|---|---|---|---|
| 1 | IBIAS must be settled when EN rises, but the plan let its generator wake with EN and the benches step it with EN | the datasheet (README, interface) now requires IBIAS settled no later than EN rises and states that the macro sinks it while EN is low; startup.sp's second and third edges start with IBIAS already on, sunk by the macro through XSNK while EN was low; the first edge keeps the specification's step of both at t = 0, the latest arrival allowed | README.md; benches/startup.sp; ip/vco_tail.spice | held for the plan; fixed: the project's row startup_reenable, 24.5 / 39.0 / 21.2 ns at tt / slow / fast |
| 2 | no bench enabled the VCO a second time, so a one-shot that fails to re-arm would pass | startup.sp: after a settled first enable, EN low for 62.5 ns (the controller's least) and a second enable; t_settle_ns is the worst of every edge and code | benches/startup.sp, benches/measure/envelope.py | held for the plan; fixed: rows startup (worst edge) and startup_reenable |
| 3 | the rule for b lets the band follow the bus during sleep | vco_ctrl loads b from band only on a clock edge with band_wr high, whether en is high or low, and holds it otherwise; its bench changes the bus without band_wr while en is low | rule in signoff/pending and README.md (logic) | held for the plan; not built yet (vco_ctrl is the third step): signoff/pending, vco_ctrl_band_write |
