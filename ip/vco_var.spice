*==============================================================================
* vco_var.spice             Inversion-mode PMOS varactor pair
*==============================================================================

.subckt vco_var TP TN VTUNE

*------------------------------------------------------------------- varactors
XVP    TP    VTUNE TP    TP    sg13_lv_pmos  w=60u   l=0.5u  ng=24    ; 4.4 fF/um of step, 2.5 um fingers
XVN    TN    VTUNE TN    TN    sg13_lv_pmos  w=60u   l=0.5u  ng=24    ; mirrored about the axis

* Each side's n-well sits on its tank node. Its junction to the substrate is the kit's
* ddnwpsub, instantiated beside the core in rufwakevco.spice: Magic extracts no well
* junction, so a device here would be one that LVS cannot find in the layout.

.ends vco_var
