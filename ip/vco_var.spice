* vco_var: the tank's tuning varactor of rufwakevco. Two inversion-mode PMOS varactors, one
* per tank side: gate on VTUNE; source, drain and n-well tied to TP (XVP) or TN (XVN). Most
* capacitance at VTUNE = 0 (channel inverted, VSG = VDD), least at VTUNE = 1.08 V (VSG 0.12 V
* at 1.2 V: depleted). Each side's n-well sits on the tank node, so its junction to the
* substrate (VSS) is a fixed load on the tank that the MOS model does not carry: DWP and DWN
* carry it.
* Ports: TP TN (tank), VTUNE (0 to 1.08 V, no DC current), VSS (substrate).
* Budget (architecture, typical): large-signal step over VTUNE 0 to 1.08 V of 100 fF
* differential at tt, >= 60 fF at the fast corner (1.32 V leaves the window partly inverted at
* 1.08 V); |VGS| <= 1.65 V on the thin oxide (the gate at 0 V sees VDD plus half the
* differential peak on the channel).
* Sizes: the small-signal C-V of one sg13_lv_pmos at 2.4 GHz, S = D = B at 1.2 V, tt
* (an AC run while designing; the deck was not kept), gives 123 fF inverted and 36 fF depleted for W 20 um, L 0.5 um:
* 4.4 fF/um of step. A per-side step of about 200 fF (100 fF differential) after averaging
* over the 0.25 V per-side swing needs W ~ 50 um. L = 0.5 um, not 0.13 or 0.2 um: the step
* per um of width rises with L (the overlap and fringe are fixed per um), 2.6x from L 0.2 to
* 0.5 um; the channel's distributed resistance keeps Q = 12 / (w Rsq L^2 Cox) ~ 25 at
* VTUNE = 0, where the varactor holds ~12% of the tank capacitance (tank Q ~ 9: < 5% loss).
* 2.5 um fingers keep the gate poly's resistance per finger small (Q of the gate > 100).
.subckt vco_var TP TN VTUNE VSS
XVP TP VTUNE TP TP sg13_lv_pmos w=50u l=0.5u ng=20 ; PMOS varactor, TP side: W from the C-V step (4.4 fF/um at L 0.5 um), 20 fingers of 2.5 um
XVN TN VTUNE TN TN sg13_lv_pmos w=50u l=0.5u ng=20 ; PMOS varactor, TN side, a separate instance (own mismatch draw), mirrored about the TP/TN axis
* n-well to substrate junction of each side's well. Well outline: the 20-finger device in two
* rows of 10 (active 9.2 um x 2.5 um each) with the n-well tie between them and the kit's
* 0.31 um n-well enclosure of P+ activ (layout rules, NW.c): about 9.9 um x 7.5 um, area
* 75 um^2, perimeter 35 um. Junction values are the kit's n-well to p-substrate diode
* (the SG13G2 ngspice diode library, subcircuit ddnwpsub: area, sidewall and corner terms at
* zero spacing): 19 fF per well at 1.2 V reverse bias, 27 fF at 0 V.
DWP VSS TP dnwsub area=75 pj=35 ; TP well, area and sidewall terms
DWN VSS TN dnwsub area=75 pj=35 ; TN well, area and sidewall terms
DWPC VSS TP dnwcorner area=1e-10 pj=14.4 ; TP well, the kit's corner term
DWNC VSS TN dnwcorner area=1e-10 pj=14.4 ; TN well, the kit's corner term
.model dnwsub d tnom=27 level=1 tlevc=0 tlev=2 is=4.052e-18 n=1.01 jsw=17.26e-18 xti=2.112
+ cj=70.13e-18 mj=0.3874 vj=0.3357 cjsw=471.3e-18 mjsw=0.2843 php=0.6372
.model dnwcorner d tnom=27 level=1 tlevc=0 tlev=2 is=1e-25 cjsw=389.8e-18 mjsw=0.3029 php=0.51
.ends vco_var
