* vco_pair: the NMOS cross-coupled pair of rufwakevco, the tank's negative conductance.
* XM1's drain is on TP and its gate on TN; XM2 the other way round. Sources on TAIL (the tail
* mirror's drain), bodies on VSS.
* Ports: TP TN (tank; DC at VDD through the coil's centre tap), TAIL, VSS.
* Budget (architecture, typical): L = 0.13 um; small-signal loop gain (gm/2) Rp >= 2.5 at
* every corner; the tank's differential peak <= 0.66 V at the fast corner, boost included,
* so that the varactor's thin oxide (gate at VTUNE = 0, channel at VDD + half the peak) stays
* under the kit's 1.65 V.
* Why 0.9 mA and not the plan's 1.5 mA: the tank's Rp came out at 600 to 900 ohm
* differential (benches/loopgain.sp), not 540, so 1.5 mA drove 0.88 V differential peak at
* code 0, VTUNE 0 and 1.64 V on the varactor's oxide at tt (docs/failures.md). The tail is
* 0.9 mA (vco_tail), 0.45 mA per device, and the pair is sized for gm at that current:
* nmos L 0.13 um table (python3 gmid/lookup.py nmos 0.13 --gm-id 21 --id 0.45e-3): VGS 0.40 V,
* 1.89 uA/um, gm/gds 18.5, Cgg 1.37 fF/um: W = 240 um, gm = 9.5 mS per device. Loop gain
* 2.83 at tt, 2.68 at fast, 2.65 at slow (code 7, VTUNE 0: the lowest Rp; README, run A). gm/ID 21 is the
* trade: gm/ID 19 (192 um) gives 2.57 at fast, too near 2.5; gm/ID 22 (295 um) gains 4% of gm
* for 75 fF more gate capacitance per side. 40 fingers of 6 um: even, so the drains are
* shared (less junction on the tank) and the pair splits into the common-centroid halves of
* the layout.
.subckt vco_pair TP TN TAIL VSS
XM1 TP TN TAIL VSS sg13_lv_nmos w=240u l=0.13u ng=40 ; TP side: nmos L 0.13 gm/ID 21 at 0.45 mA, 40 fingers of 6 um
XM2 TN TP TAIL VSS sg13_lv_nmos w=240u l=0.13u ng=40 ; TN side: as XM1, a separate instance (own mismatch draw)
.ends vco_pair
