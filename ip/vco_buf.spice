*==============================================================================
* vco_buf.spice             LO buffer: NMOS source followers
*==============================================================================

.subckt vco_buf TP TN OUTP OUTN NBIAS EN VDD VSS

*------------------------------------------------------------------- followers
XFP    VDD   TP    OUTP  VSS   sg13_lv_nmos  w=32u   l=0.13u ng=8     ; gm/ID 10 at 0.8 mA, gain 0.78
XFN    VDD   TN    OUTN  VSS   sg13_lv_nmos  w=32u   l=0.13u ng=8

*------------------------------------------------------------------- sinks
XSMP   OUTP  NBIAS FP    VSS   sg13_lv_nmos  w=40u   l=0.2u  ng=16    ; 16 mirror units, 0.8 mA: I >= w C V
XSFP   FP    EN    VSS   VSS   sg13_lv_nmos  w=80u   l=0.13u ng=16    ; 16 unit footers, 6 mV
XSMN   OUTN  NBIAS FN    VSS   sg13_lv_nmos  w=40u   l=0.2u  ng=16
XSFN   FN    EN    VSS   VSS   sg13_lv_nmos  w=80u   l=0.13u ng=16

* Each sink is one 16-finger device over a 16-finger footer: every unit keeps its own
* footer finger, and one mismatch draw covers the whole drawn area.

.ends vco_buf
