* vco_bank: the tank's capacitor array of rufwakevco: fixed capacitance and a 3-bit switched
* bank, all from one unit cap_cmim (7 um x 7 um, 74.6 fF: 1.5 fF/um^2 area plus 40 aF/um
* perimeter, the kit's process specification, section 2.12 "MIM Capacitor").
* A unit is 37.3 fF differential: unit MIM from TP, a middle node, unit MIM to TN.
* Fixed units (XF*): the middle node on VSS (the differential value is the same as with a
* floating middle, which is a virtual ground, and the node has a DC path); 14 units, 0.522 pF
* differential (the architecture's ~17 less the 3 that the pair's wider gates replace: tune.sp
* at the three corners centres the range), trimmed after extraction.
* Switched units (XS*): 1 (B0), 2 (B1), 4 (B2) units, each its own instance (m shares one
* mismatch draw). In each, an NMOS switch joins the two MIM bottom plates; its gate is on B
* and both its terminals are biased to B-bar through rhigh resistors, so an on switch has
* VGS = VDD at 0 V and an off one VGS = -VDD with its junctions reverse biased by VDD (least
* off-state capacitance). No static current: the resistors carry only junction leakage.
* B-bar comes from the bank's own inverters (XI*), one per bit.
* Ports: TP TN (tank), B2 B1 B0 (CMOS levels, 0 / VDD, from the receiver), VDD, VSS.
* Budget (architecture, typical): 7 switched units of 37 fF differential, LSB <= 0.6 of the
* varactor's smallest step over corners; unit Q >= 30 at 2.4 GHz.
.subckt vco_bank TP TN B2 B1 B0 VDD VSS
* --- B-bar inverters: minimum devices; they drive only resistor ends (no speed needed);
* the off device of each is 0.5 um (NMOS) or 1 um (PMOS) of unstacked off width.
XI0N B0N B0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ; B0 inverter pull-down: minimum practical, load is only resistors
XI0P B0N B0 VDD VDD sg13_lv_pmos w=1u l=0.13u ; B0 inverter pull-up: 2x for the PMOS's lower mobility
XI1N B1N B1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ; B1 inverter pull-down
XI1P B1N B1 VDD VDD sg13_lv_pmos w=1u l=0.13u ; B1 inverter pull-up
XI2N B2N B2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ; B2 inverter pull-down
XI2P B2N B2 VDD VDD sg13_lv_pmos w=1u l=0.13u ; B2 inverter pull-up
* --- switched units, one vco_bank_unit each
XS0A TP TN B0 B0N VSS vco_bank_unit ; bit 0: 1 unit
XS1A TP TN B1 B1N VSS vco_bank_unit ; bit 1: unit 1 of 2
XS1B TP TN B1 B1N VSS vco_bank_unit ; bit 1: unit 2 of 2
XS2A TP TN B2 B2N VSS vco_bank_unit ; bit 2: unit 1 of 4
XS2B TP TN B2 B2N VSS vco_bank_unit ; bit 2: unit 2 of 4
XS2C TP TN B2 B2N VSS vco_bank_unit ; bit 2: unit 3 of 4
XS2D TP TN B2 B2N VSS vco_bank_unit ; bit 2: unit 4 of 4
* --- fixed units: unit MIM from each tank side to VSS (bottom plate on VSS)
XF01P TP VSS cap_cmim w=7u l=7u ; fixed unit 1, TP half: the unit MIM, 74.6 fF
XF01N TN VSS cap_cmim w=7u l=7u ; fixed unit 1, TN half: the unit MIM, 74.6 fF
XF02P TP VSS cap_cmim w=7u l=7u ; fixed unit 2, TP half: the unit MIM, 74.6 fF
XF02N TN VSS cap_cmim w=7u l=7u ; fixed unit 2, TN half: the unit MIM, 74.6 fF
XF03P TP VSS cap_cmim w=7u l=7u ; fixed unit 3, TP half: the unit MIM, 74.6 fF
XF03N TN VSS cap_cmim w=7u l=7u ; fixed unit 3, TN half: the unit MIM, 74.6 fF
XF04P TP VSS cap_cmim w=7u l=7u ; fixed unit 4, TP half: the unit MIM, 74.6 fF
XF04N TN VSS cap_cmim w=7u l=7u ; fixed unit 4, TN half: the unit MIM, 74.6 fF
XF05P TP VSS cap_cmim w=7u l=7u ; fixed unit 5, TP half: the unit MIM, 74.6 fF
XF05N TN VSS cap_cmim w=7u l=7u ; fixed unit 5, TN half: the unit MIM, 74.6 fF
XF06P TP VSS cap_cmim w=7u l=7u ; fixed unit 6, TP half: the unit MIM, 74.6 fF
XF06N TN VSS cap_cmim w=7u l=7u ; fixed unit 6, TN half: the unit MIM, 74.6 fF
XF07P TP VSS cap_cmim w=7u l=7u ; fixed unit 7, TP half: the unit MIM, 74.6 fF
XF07N TN VSS cap_cmim w=7u l=7u ; fixed unit 7, TN half: the unit MIM, 74.6 fF
XF08P TP VSS cap_cmim w=7u l=7u ; fixed unit 8, TP half: the unit MIM, 74.6 fF
XF08N TN VSS cap_cmim w=7u l=7u ; fixed unit 8, TN half: the unit MIM, 74.6 fF
XF09P TP VSS cap_cmim w=7u l=7u ; fixed unit 9, TP half: the unit MIM, 74.6 fF
XF09N TN VSS cap_cmim w=7u l=7u ; fixed unit 9, TN half: the unit MIM, 74.6 fF
XF10P TP VSS cap_cmim w=7u l=7u ; fixed unit 10, TP half: the unit MIM, 74.6 fF
XF10N TN VSS cap_cmim w=7u l=7u ; fixed unit 10, TN half: the unit MIM, 74.6 fF
XF11P TP VSS cap_cmim w=7u l=7u ; fixed unit 11, TP half: the unit MIM, 74.6 fF
XF11N TN VSS cap_cmim w=7u l=7u ; fixed unit 11, TN half: the unit MIM, 74.6 fF
XF12P TP VSS cap_cmim w=7u l=7u ; fixed unit 12, TP half: the unit MIM, 74.6 fF
XF12N TN VSS cap_cmim w=7u l=7u ; fixed unit 12, TN half: the unit MIM, 74.6 fF
XF13P TP VSS cap_cmim w=7u l=7u ; fixed unit 13, TP half: the unit MIM, 74.6 fF
XF13N TN VSS cap_cmim w=7u l=7u ; fixed unit 13, TN half: the unit MIM, 74.6 fF
XF14P TP VSS cap_cmim w=7u l=7u ; fixed unit 14, TP half: the unit MIM, 74.6 fF
XF14N TN VSS cap_cmim w=7u l=7u ; fixed unit 14, TN half: the unit MIM, 74.6 fF
.ends vco_bank

* vco_bank_unit: one switched unit, 37.3 fF differential when on, ~5 fF when off.
* Ports: TP TN (tank), B (switch gate), BN (B-bar, the bias of the switch's terminals), VSS.
.subckt vco_bank_unit TP TN B BN VSS
XCP TP MP cap_cmim w=7u l=7u ; unit MIM, TP side: 74.6 fF (37.3 fF differential in series with XCN)
XCN TN MN cap_cmim w=7u l=7u ; unit MIM, TN side
XSW MP B MN VSS sg13_lv_nmos w=20u l=0.13u ng=4 ; switch: Ron = 600 ohm um / 20 um = 30 ohm at VGS 1.2 V (tt: 31.3 ohm from a DC run of this device at VDS 10 mV; the deck was not kept), unit Q = 1/(w Ron C) = 60 with 37.3 fF; 4 fingers share drains to halve the junction
XRP MP BN VSS rhigh w=0.5u l=68u ; bias of MP: 200 kOhm (1360 ohm/sq x 147 sq): 7 per side load the tank's 270 ohm per side by < 1%
XRN MN BN VSS rhigh w=0.5u l=68u ; bias of MN: 200 kOhm, as XRP
.ends vco_bank_unit
