* cells of the leeson case: a macro cut down to one bank unit

* rufwakevco
.subckt rufwakevco VDD VSS EN B0 VTUNE IBIAS OUTP OUTN
XCORE  TP    TN    VTUNE B0    IBIAS EN    NBIAS VDD   VSS   vco_core
XCOIL  TP    TN    VDD   VSS   vco_coil
XBUF   TP    TN    OUTP  OUTN  NBIAS EN    VDD   VSS   vco_buf
CWLTP  TP    VSS   3.2f
XWP    TP    VSS   ddnwpsub  w=24.7u  l=3.12u
.ends rufwakevco

* vco_core, flat
.subckt vco_core TP TN VTUNE B0 IBIAS EN NBIAS VDD VSS
X0 TN TP tail VSS sg13_lv_nmos w=6u l=0.13u m=48
X1 TP TN tail VSS sg13_lv_nmos w=6u l=0.13u m=48
X2 TP VTUNE TP TP sg13_lv_pmos w=2.5u l=0.5u m=24
X3 TN VTUNE TN TN sg13_lv_pmos w=2.5u l=0.5u m=24
X4 TP net_1 cap_cmim l=7.6u w=7.6u
X5 TN net_2 cap_cmim l=7.6u w=7.6u
X6 net_2 B0 net_1 VSS sg13_lv_nmos w=5u l=0.13u m=4
X7 net_1 xbank_b0n VSS rhigh l=68u w=0.5u b=0
X8 net_2 xbank_b0n VSS rhigh l=68u w=0.5u b=0
X9 xbank_b0n B0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u m=1
X10 xbank_b0n B0 VDD VDD sg13_lv_pmos w=1u l=0.13u m=1
X11 tail NBIAS ft VSS sg13_lv_nmos w=2.5u l=0.2u m=16
X12 VSS EN ft VSS sg13_lv_nmos w=2.5u l=0.13u m=32
X13 IBIAS NBIAS VSS rhigh l=38u w=0.5u b=7
X14 NBIAS VSS cap_cmim l=25.8u w=25.8u
X15 TP VSS cap_cmim l=7.6u w=7.6u
Cw0 TP tail 6.9e-14
Cw1 TN B0 5.4e-17
.ends vco_core

* sg13g2_inv_1
.subckt sg13g2_inv_1 Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1
.ends sg13g2_inv_1

* vco_pair
.subckt vco_pair TP TN TAIL VSS
XM1 TP TN TAIL VSS sg13_lv_nmos w=288u l=0.13u ng=48
XM2 TN TP TAIL VSS sg13_lv_nmos w=288u l=0.13u ng=48
.ends vco_pair

* vco_coil
.subckt vco_coil TP TN CT SUB
L1     TP    tp_r  1.9624n
R1     tp_r  CT    2.26504 tc1=0.000138397 tc2=1.9771e-05
R2     CT    tn_r  2.26504 tc1=0.000138397 tc2=1.9771e-05
L2     tn_r  TN    1.9624n
COX1   TP    tp_ox 59.166f
RSI1   tp_ox SUB   2832.7
.ends vco_coil

* vco_buf
.subckt vco_buf TP TN OUTP OUTN NBIAS EN VDD VSS
XFP VDD TP OUTP VSS sg13_lv_nmos w=32u l=0.13u ng=8
XSMP OUTP NBIAS FP VSS sg13_lv_nmos w=40u l=0.2u ng=16
.ends vco_buf
