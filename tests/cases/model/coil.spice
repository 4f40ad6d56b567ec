* A vco_coil in the sizer's form, with round values: 4 nH, 4 ohm, tc1 1e-3, tc2 1e-5
.subckt vco_coil TP TN CT SUB
L1     TP    tp_r  2n           $ Ls/2
R1     tp_r  CT    2 tc1=1e-3 tc2=1e-5 $ Rs/2
R2     CT    tn_r  2 tc1=1e-3 tc2=1e-5 $ Rs/2
L2     tn_r  TN    2n           $ Ls/2
CS     TP    TN    8f           $ underpass
COX1   TP    tp_ox 60f
RSI1   tp_ox SUB   3k
CSI1   tp_ox SUB   20f
COX2   TN    tn_ox 60f
RSI2   tn_ox SUB   3k
CSI2   tn_ox SUB   20f
.ends vco_coil
