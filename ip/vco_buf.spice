* vco_buf: the LO output buffer of rufwakevco. Two NMOS source followers, gates on the tank
* (TP -> OUTP, TN -> OUTN), drains on VDD, each pulled down by a 0.8 mA sink that mirrors the
* tail's NBIAS: 16 mirror units of sg13_lv_nmos W 2.5 um, L 0.2 um (50 uA each, the shared
* interface's unit), each unit with its own EN footer finger below it (stacked: with EN low and NBIAS
* held low, every path from OUTP/OUTN to VSS is two off devices in series).
* Ports: TP TN (tank, DC at VDD through the coil's centre tap), OUTP OUTN (to the mixer's LO
* port, 200 fF per side to VSS), NBIAS (the tail mirror's gate), EN, VDD, VSS.
* Budget (architecture, typical): 0.8 mA per side: the falling edge is driven by the sink
* alone, so I >= w C V = 2 pi 2.4 GHz x 240 fF x 0.19 V = 0.69 mA (200 fF load plus ~40 fF of
* the follower's source and the sink's drains); 0.75 Vpp differential expected (follower gain
* ~0.75 of the tank's ~1 Vpp differential); power-down: no unstacked off device.
.subckt vco_buf TP TN OUTP OUTN NBIAS EN VDD VSS
* --- followers: nmos L 0.13 um table at gm/ID 10 (VGS 0.58 V, 24.4 uA/um): W = 0.8 mA /
* 24.4 uA/um = 33 um, 32 um in 8 fingers. gm = 8 mS against w C = 3.6 mS at 240 fF: gain
* 8 / |8 x 1.2 + j 3.6| = 0.78 with body effect (gmb ~ 0.2 gm). gm/ID 10 rather than 14: half
* the gate width (and the tank load, Cgd ~ 12 fF per side) for 2% more gain at gm/ID 14.
XFP VDD TP OUTP VSS sg13_lv_nmos w=32u l=0.13u ng=8 ; TP follower: nmos L 0.13 gm/ID 10 at 0.8 mA
XFN VDD TN OUTN VSS sg13_lv_nmos w=32u l=0.13u ng=8 ; TN follower: as XFP, a separate instance
* --- sinks: per side, the interface's 16 mirror units drawn as one 16-finger device (each
* finger one unit: nmos L 0.2 um table at gm/ID 10, 19.9 uA/um x 2.5 um = 50 uA) over a
* 16-finger EN footer (each finger the unit's own footer: nmos L 0.13 um, 5 um, Ron ~ 120
* ohm at VGS 1.2 V from 600 ohm um (a DC run of a 20 um switch at VDS 10 mV, tt: 31.3 ohm; the deck was not kept), 6 mV at 50 uA). A unit's finger
* and its footer's finger carry the unit's 50 uA, so each unit still has its own footer;
* one instance of 16 fingers (not 16 instances, nor m = 16) keeps one mismatch draw of the
* whole 40 um area, as drawn, and halves the macro's transient run time (17 s to 9 s per tune
* point, timed while designing; the decks were not kept).
XSMP OUTP NBIAS FP VSS sg13_lv_nmos w=40u l=0.2u ng=16 ; OUTP sink: 16 mirror units (2.5 um / 0.2 um fingers), 0.8 mA at NBIAS
XSFP FP EN VSS VSS sg13_lv_nmos w=80u l=0.13u ng=16 ; OUTP footer: 16 x 5 um fingers, 6 mV at 0.8 mA; off, it stacks below the off sink
XSMN OUTN NBIAS FN VSS sg13_lv_nmos w=40u l=0.2u ng=16 ; OUTN sink: as XSMP, a separate instance
XSFN FN EN VSS VSS sg13_lv_nmos w=80u l=0.13u ng=16 ; OUTN footer: as XSFP
.ends vco_buf
