*==============================================================================
* vco_tail.spice            Tail mirror, filter, bypass, boost, code units
*==============================================================================

.subckt vco_tail IBIAS EN BOOST B2 B1 B0 TAIL NBIAS VDD VSS

*------------------------------------------------------------------- EN inverter
XIEP   ENB   EN    VDD   VDD   sg13_lv_pmos  w=1u    l=0.13u          ; 2x for mobility
XIEN   ENB   EN    VSS   VSS   sg13_lv_nmos  w=0.5u  l=0.13u          ; minimum

*------------------------------------------------------------------- power-down hold
XSNK   IBIAS ENB   VSS   VSS   sg13_lv_nmos  w=2u    l=0.13u          ; sinks IBIAS, 15 mV at 50 uA
XHLD   NBIAS ENB   VSS   VSS   sg13_lv_nmos  w=1u    l=0.13u          ; 1.3 pF node to 0 V in 3 ns

*------------------------------------------------------------------- diode
XDM    IBIAS IBIAS FD    VSS   sg13_lv_nmos  w=2.5u  l=0.2u           ; unit, gm/ID 10 at 50 uA
XDF    FD    EN    VSS   VSS   sg13_lv_nmos  w=5u    l=0.13u          ; unit footer, 6 mV

*------------------------------------------------------------------- gate filter
XRF    IBIAS NBIAS VSS   rhigh               w=0.5u  l=38u   b=7      ; 1.0 MOhm
XCF    NBIAS VSS   cap_cmim                  w=25.8u l=25.8u          ; 1.0 pF, 1 us with XRF

*------------------------------------------------------------------- bypass
XBYP   IBIAS BDB   NBIAS VDD   sg13_lv_pmos  w=10u   l=0.13u          ; carries it at slow
XBYN   IBIAS BD    NBIAS VSS   sg13_lv_nmos  w=10u   l=0.13u          ; off at slow; kick not cancelled

*------------------------------------------------------------------- bypass timing
XB1P   BB1   BOOST VDD   VDD   sg13_lv_pmos  w=0.3u  l=2u             ; slow rise: BD falls 2 ns late
XB1N   BB1   BOOST VSS   VSS   sg13_lv_nmos  w=0.5u  l=0.13u          ; BD rises with BOOST
XB2P   BD    BB1   VDD   VDD   sg13_lv_pmos  w=1u    l=0.13u
XB2N   BD    BB1   VSS   VSS   sg13_lv_nmos  w=0.5u  l=0.13u
XB3P   BDB   BD    VDD   VDD   sg13_lv_pmos  w=1u    l=0.13u
XB3N   BDB   BD    VSS   VSS   sg13_lv_nmos  w=0.5u  l=0.13u

*------------------------------------------------------------------- tail
XTM    TAIL  NBIAS FT    VSS   sg13_lv_nmos  w=40u   l=0.2u  ng=16    ; 16 units, 0.8 mA
XTF    FT    EN    VSS   VSS   sg13_lv_nmos  w=80u   l=0.13u ng=16    ; 16 unit footers

*------------------------------------------------------------------- code units
XA2P   EB2N  EN    VDD   VDD   sg13_lv_pmos  w=1u    l=0.13u          ; NAND(EN, B2)
XA2Q   EB2N  B2    VDD   VDD   sg13_lv_pmos  w=1u    l=0.13u
XA2N   EB2N  EN    A2S   VSS   sg13_lv_nmos  w=1u    l=0.13u          ; 2x for the stack
XA2M   A2S   B2    VSS   VSS   sg13_lv_nmos  w=1u    l=0.13u
XI2P   EB2   EB2N  VDD   VDD   sg13_lv_pmos  w=1u    l=0.13u
XI2N   EB2   EB2N  VSS   VSS   sg13_lv_nmos  w=0.5u  l=0.13u
XA1P   EB1N  EN    VDD   VDD   sg13_lv_pmos  w=1u    l=0.13u          ; NAND(EN, B1)
XA1Q   EB1N  B1    VDD   VDD   sg13_lv_pmos  w=1u    l=0.13u
XA1N   EB1N  EN    A1S   VSS   sg13_lv_nmos  w=1u    l=0.13u
XA1M   A1S   B1    VSS   VSS   sg13_lv_nmos  w=1u    l=0.13u
XI1P   EB1   EB1N  VDD   VDD   sg13_lv_pmos  w=1u    l=0.13u
XI1N   EB1   EB1N  VSS   VSS   sg13_lv_nmos  w=0.5u  l=0.13u
XA0P   EB0N  EN    VDD   VDD   sg13_lv_pmos  w=1u    l=0.13u          ; NAND(EN, B0)
XA0Q   EB0N  B0    VDD   VDD   sg13_lv_pmos  w=1u    l=0.13u
XA0N   EB0N  EN    A0S   VSS   sg13_lv_nmos  w=1u    l=0.13u
XA0M   A0S   B0    VSS   VSS   sg13_lv_nmos  w=1u    l=0.13u
XI0P   EB0   EB0N  VDD   VDD   sg13_lv_pmos  w=1u    l=0.13u
XI0N   EB0   EB0N  VSS   VSS   sg13_lv_nmos  w=0.5u  l=0.13u
XTC2   TAIL  NBIAS FC2   VSS   sg13_lv_nmos  w=10u   l=0.2u  ng=4     ; 4 units on B2
XTC2F  FC2   EB2   VSS   VSS   sg13_lv_nmos  w=20u   l=0.13u ng=4
XTC1A  TAIL  NBIAS FC1A  VSS   sg13_lv_nmos  w=2.5u  l=0.2u           ; 2 units on B1
XTC1AF FC1A  EB1   VSS   VSS   sg13_lv_nmos  w=5u    l=0.13u
XTC1B  TAIL  NBIAS FC1B  VSS   sg13_lv_nmos  w=2.5u  l=0.2u
XTC1BF FC1B  EB1   VSS   VSS   sg13_lv_nmos  w=5u    l=0.13u
XTC0   TAIL  NBIAS FC0   VSS   sg13_lv_nmos  w=2.5u  l=0.2u           ; 1 unit on B0
XTC0F  FC0   EB0   VSS   VSS   sg13_lv_nmos  w=5u    l=0.13u

*------------------------------------------------------------------- boost leg
XBSM   TAIL  IBIAS FB    VSS   sg13_lv_nmos  w=2.5u  l=0.2u           ; 1 unit, +5.6%
XBSF   FB    BOOST VSS   VSS   sg13_lv_nmos  w=5u    l=0.13u

* The tank's Rp falls with its capacitance (Rp = L / (C Rs)), so the tail gains one unit for
* each bank unit switched in: loop gain and swing stay nearly flat over the codes.

.ends vco_tail
