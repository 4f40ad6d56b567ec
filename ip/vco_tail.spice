* vco_tail: the tail current source of rufwakevco. An NMOS mirror (1 diode unit : 18 tail
* units) from the bench reference IBIAS, its gate RC-filtered, the filter bypassed while BOOST
* is high, a boost leg while BOOST is high, and EN footers under every mirror unit.
* Ports: IBIAS (50 uA from the receiver's generator, into this pin), EN (CMOS), BOOST (from
* vco_oneshot, high about 70 ns after EN rises), TAIL (the pair's sources), NBIAS (the
* filtered mirror gate, also the gate of the buffer's 32 sink units), VDD, VSS.
* Budget (architecture, typical): 1.5 mA from 50 uA, here 0.9 mA (vco_pair says why); gate filter ~1 MOhm with ~1 pF (1 us);
* the whole bias node (diode, mirror gates with the buffer's 32 units, filter C) <= 2 pF so
* that 50 uA brings it up in <= 40 ns; filter bypassed while BOOST is high; boost leg <= +30%,
* off before the bypass opens; EN low: stacked footers cut every current path and the gates
* are held low; every bias node defined with IBIAS = 0, and IBIAS sunk safely if it flows
* while EN is low.
* Unit: the shared interface's mirror unit, sg13_lv_nmos W 2.5 um, L 0.2 um (nmos L 0.20 table,
* gm/ID 10: 19.9 uA/um, VGS 0.50 V at VDS 0.6 V), 50 uA, over the same EN footer as the
* buffer's sink units (W 5 um, L 0.13 um: 6 mV at 50 uA), so diode, tail and buffer units see
* the same source drop and the mirror ratio holds without trimming.
* Power-down: EN low turns every footer off under a mirror unit whose gate is held at 0 V
* (stacked); the sink and the hold devices are on with no voltage across; the unstacked off
* devices are the inverters' (3.5 um in all).
.subckt vco_tail IBIAS EN BOOST TAIL NBIAS VDD VSS
* --- EN inverter: drives only the gates of XSNK and XHLD (3 um)
XIEP ENB EN VDD VDD sg13_lv_pmos w=1u l=0.13u ; EN inverter pull-up: 2x the NMOS for the PMOS's lower mobility
XIEN ENB EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ; EN inverter pull-down: minimum practical
* --- power-down: the diode node and the filtered gate held at 0 V; IBIAS sunk to VSS
XSNK IBIAS ENB VSS VSS sg13_lv_nmos w=2u l=0.13u ; IBIAS sink while EN is low: 300 ohm at VGS = VDD (600 ohm um), 15 mV at 50 uA; holds the diode node low with IBIAS = 0
XHLD NBIAS ENB VSS VSS sg13_lv_nmos w=1u l=0.13u ; filtered-gate hold while EN is low: discharges filter C and gates (1.3 pF) from 0.54 V in ~3 ns
* --- diode: one unit, drain and gate on IBIAS
XDM IBIAS IBIAS FD VSS sg13_lv_nmos w=2.5u l=0.2u ; diode: the interface's unit (nmos L 0.2 gm/ID 10) at 50 uA, 0.54 V at tt
XDF FD EN VSS VSS sg13_lv_nmos w=5u l=0.13u ; diode footer: the buffer's footer, ~120 ohm at VGS 1.2 V, 6 mV at 50 uA
* --- gate filter: R from the diode node to NBIAS, C on NBIAS
XRF IBIAS NBIAS VSS rhigh w=0.5u l=38u b=7 ; filter R: 1.0 MOhm (rhigh 1360 ohm/sq, 8 legs of 38 um): with XCF, 1 us; rhigh for its 5x sheet over rppd (area)
XCF NBIAS VSS cap_cmim w=25.8u l=25.8u ; filter C: 1.0 pF (1.5 fF/um^2): with XRF, 1 us; with the 50 mirror gates on it (18 tail, 32 buffer: 0.26 pF) the bias node is 1.3 pF
* --- bypass: a transmission gate across XRF while BD is high. The NMOS alone is off at the
* slow corner (0.62 V bias node, VGS 0.46 V at VDD 1.08 V), so the PMOS carries it there; the
* NMOS's gate falls as the PMOS's rises, cancelling most of the PMOS's overlap coupling into NBIAS.
XBYP IBIAS BDB NBIAS VDD sg13_lv_pmos w=10u l=0.13u ; bypass PMOS: ~4 kOhm at VSG 0.55 V (40 kOhm um, all corners): 5 ns with the 1.3 pF node
XBYN IBIAS BD NBIAS VSS sg13_lv_nmos w=10u l=0.13u ; bypass NMOS: 600 ohm at tt, 150 ohm at fast (6 and 1.5 kOhm um), off at slow; cancels the PMOS's overlap kick
* --- bypass timing: BD follows BOOST up at once and falls a few ns after it, so the boost leg
* (footer on BOOST) is off before the bypass opens
XB1P BB1 BOOST VDD VDD sg13_lv_pmos w=0.3u l=2u ; weak pull-up (L 2 um): BB1 rises slowly, delaying BD's fall by ~2 ns
XB1N BB1 BOOST VSS VSS sg13_lv_nmos w=0.5u l=0.13u ; fast pull-down: BD rises with BOOST
XB2P BD BB1 VDD VDD sg13_lv_pmos w=1u l=0.13u ; BD inverter pull-up
XB2N BD BB1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ; BD inverter pull-down
XB3P BDB BD VDD VDD sg13_lv_pmos w=1u l=0.13u ; BDB inverter pull-up (drives the 10 um bypass PMOS's gate)
XB3N BDB BD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ; BDB inverter pull-down
* --- tail: 18 units on NBIAS, 0.9 mA (vco_pair: the tank's Rp sets the amplitude, and the
* varactor's oxide caps it), drawn as one 18-finger device over one 18-finger footer. The kit's
* mismatch scales as 1/sqrt(m W L), so one draw for the 18 fingers has the spread of the mean
* of 18 separate units: the tail's total current (the only figure that depends on it) keeps
* its right spread, and the bench runs faster than with 18 instances.
XTM TAIL NBIAS FT VSS sg13_lv_nmos w=45u l=0.2u ng=18 ; tail mirror: 18 units of 2.5 um (the interface's unit, nmos L 0.2 gm/ID 10), 0.9 mA
XTF FT EN VSS VSS sg13_lv_nmos w=90u l=0.13u ng=18 ; tail footer: 18 unit footers (5 um each), 6 mV at 0.9 mA; off, it stacks below the off mirror
* --- boost leg: 1 unit (+5.6%) on the diode node, footer on BOOST. Small on purpose: the
* boosted amplitude stays inside the +-10% band, so BOOST's fall does not restart the settling,
* and the varactor's oxide at the fast corner stays under 1.62 V with the boost (vco_pair);
* the loop gain of 2.65 or more needs no boost to start within the budget.
XBSM TAIL IBIAS FB VSS sg13_lv_nmos w=2.5u l=0.2u ; boost mirror: 1 unit of 2.5 um on the diode node, +50 uA
XBSF FB BOOST VSS VSS sg13_lv_nmos w=5u l=0.13u ; boost footer: the unit's footer, on BOOST; off, it stacks below the boost mirror
.ends vco_tail
