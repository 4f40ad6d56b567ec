*==============================================================================
* vco_core.spice            Drawn core: pair, tail, varactor, bank
*==============================================================================

.subckt vco_core TP TN VTUNE B2 B1 B0 IBIAS EN BOOST NBIAS VDD VSS

*------------------------------------------------------------------- blocks
XPAIR  TP    TN    TAIL  VSS   vco_pair
XTAIL  IBIAS EN    BOOST B2    B1    B0    TAIL  NBIAS VDD   VSS   vco_tail
XVAR   TP    TN    VTUNE vco_var
XBANK  TP    TN    B2    B1    B0    VDD   VSS   vco_bank

.ends vco_core
