*==============================================================================
* vco_pair.spice            Cross-coupled NMOS pair
*==============================================================================

.subckt vco_pair TP TN TAIL VSS

*------------------------------------------------------------------- pair
XM1    TP    TN    TAIL  VSS   sg13_lv_nmos  w=240u  l=0.13u ng=40    ; gm/ID 21 at 0.45 mA, 6 um fingers
XM2    TN    TP    TAIL  VSS   sg13_lv_nmos  w=240u  l=0.13u ng=40    ; own mismatch draw

.ends vco_pair
