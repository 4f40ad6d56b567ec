*==============================================================================
* rufwakevco.spice          The macro: core, coil, one-shot, buffer
*==============================================================================

.subckt rufwakevco VDD VSS EN B2 B1 B0 VTUNE IBIAS OUTP OUTN

*------------------------------------------------------------------- blocks
XCORE  TP    TN    VTUNE B2    B1    B0    IBIAS EN    BOOST NBIAS VDD   VSS   vco_core
XCOIL  TP    TN    VDD   VSS   vco_coil                                 ; centre tap on VDD
XOS    EN    BOOST VDD   VSS   vco_oneshot
XBUF   TP    TN    OUTP  OUTN  NBIAS EN    VDD   VSS   vco_buf

*------------------------------------------------------------------- varactor wells
XWP    TP    VSS   ddnwpsub  w=24.7u  l=3.12u                            ; TP well as drawn
XWN    TN    VSS   ddnwpsub  w=24.7u  l=3.12u                            ; TN well as drawn

.ends rufwakevco
