# Design failures

Each failure met while designing rufwakevco: what failed, its cause, its fix.

## Sizer (sizer/)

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
