*==============================================================================
* vco_pair.spice            Cross-coupled NMOS pair
*==============================================================================

.subckt vco_pair TP TN TAIL VSS

*------------------------------------------------------------------- pair
XM1    TP    TN    TAIL  VSS   sg13_lv_nmos  w=288u  l=0.13u ng=96    ; gm/ID 22 at 0.45 mA, 3 um fingers: gate R
XM2    TN    TP    TAIL  VSS   sg13_lv_nmos  w=288u  l=0.13u ng=96    ; own mismatch draw

.ends vco_pair
