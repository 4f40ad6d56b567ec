* vco_oneshot: the start-up one-shot of rufwakevco. BOOST = EN AND NOT(delayed EN): high for
* about 70 ns after EN rises. The delay is an RC node X charged from a buffered EN through an
* rppd resistor into a cap_cmim capacitor and read by an inverter; X is discharged by a reset
* switch as soon as EN falls, so the one-shot is re-armed within a few ns of EN falling.
* Ports: EN (CMOS), BOOST (to vco_tail), VDD, VSS.
* Budget (architecture): width >= 1.3 x the slowest bias settling: 70 ns nominal, 55 to 100 ns
* over corners; RC node reset when EN falls, re-armed within 10 ns at every corner; no static
* current (the CMOS gates' inputs sit at the rails in both steady states).
* Delay: t = R C ln(1 / (1 - VM/VDD)), VM the threshold of XR3. rppd, not rhigh: its sheet
* moves +-10% over the res corners and +170 ppm/K against rhigh's +-25% and -2300 ppm/K,
* which would spread 70 ns to 41..111 ns with the cap's +-10%.
.subckt vco_oneshot EN BOOST VDD VSS
* --- EN buffer: ENB drives the reset switch, A drives the resistor
XI1P ENB EN VDD VDD sg13_lv_pmos w=1u l=0.13u ; EN inverter pull-up: 2x the NMOS for mobility
XI1N ENB EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ; EN inverter pull-down: minimum practical
XI2P A ENB VDD VDD sg13_lv_pmos w=1u l=0.13u ; A = EN, the RC's drive: 100 kOhm load, any size serves
XI2N A ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ; A pull-down
* --- RC delay
XR A X VSS rppd w=0.5u l=56.6u b=3 ; delay R: 116 kOhm (rppd 260 ohm/sq, 4 legs of 56.6 um)
XC X VSS cap_cmim w=25.8u l=25.8u ; delay C: 1.0 pF; R C = 116 ns, 72 ns to the threshold at tt (VM 0.44 VDD)
XRST X ENB VSS VSS sg13_lv_nmos w=2u l=0.13u ; reset: ~300 ohm at VGS = VDD, X from VDD to 5% in ~1 ns with 1 pF
* --- threshold inverter: slow input (RC 99 ns), so long channels limit its crowbar current
XR3P XB X VDD VDD sg13_lv_pmos w=1u l=0.5u ; threshold inverter pull-up, L 0.5 um
XR3N XB X VSS VSS sg13_lv_nmos w=0.5u l=0.5u ; threshold inverter pull-down, L 0.5 um
* --- BOOST = EN AND XB: NAND then inverter
XN1P BB EN VDD VDD sg13_lv_pmos w=1u l=0.13u ; NAND pull-up, EN input
XN2P BB XB VDD VDD sg13_lv_pmos w=1u l=0.13u ; NAND pull-up, XB input
XN1N BB EN NS VSS sg13_lv_nmos w=1u l=0.13u ; NAND pull-down, EN input: 2x for the series stack
XN2N NS XB VSS VSS sg13_lv_nmos w=1u l=0.13u ; NAND pull-down, XB input
XI5P BOOST BB VDD VDD sg13_lv_pmos w=2u l=0.13u ; BOOST driver pull-up: drives the tail's boost footers (10 um) and its bypass chain
XI5N BOOST BB VSS VSS sg13_lv_nmos w=1u l=0.13u ; BOOST driver pull-down
.ends vco_oneshot
