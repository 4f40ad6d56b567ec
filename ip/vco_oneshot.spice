*==============================================================================
* vco_oneshot.spice         Start-up one-shot, RC delay, re-armed on EN low
*==============================================================================

.subckt vco_oneshot EN BOOST VDD VSS

*------------------------------------------------------------------- EN buffer
XI1P   ENB   EN    VDD   VDD   sg13_lv_pmos  w=1u    l=0.13u          ; 2x for mobility
XI1N   ENB   EN    VSS   VSS   sg13_lv_nmos  w=0.5u  l=0.13u          ; minimum
XI2P   A     ENB   VDD   VDD   sg13_lv_pmos  w=1u    l=0.13u          ; drives the RC
XI2N   A     ENB   VSS   VSS   sg13_lv_nmos  w=0.5u  l=0.13u

*------------------------------------------------------------------- RC delay
XR     A     X     VSS   rppd                w=0.5u  l=56.6u b=3      ; 116 kOhm, +-10% over corners
XC     X     VSS   cap_cmim                  w=25.8u l=25.8u          ; 1.0 pF: 72 ns to VM at tt
XRST   X     ENB   VSS   VSS   sg13_lv_nmos  w=2u    l=0.13u          ; reset: 1 pF to 5% in 1 ns

*------------------------------------------------------------------- threshold inverter
XR3P   XB    X     VDD   VDD   sg13_lv_pmos  w=1u    l=0.5u           ; long: slow input, less crowbar
XR3N   XB    X     VSS   VSS   sg13_lv_nmos  w=0.5u  l=0.5u

*------------------------------------------------------------------- BOOST = EN AND XB
XN1P   BB    EN    VDD   VDD   sg13_lv_pmos  w=1u    l=0.13u
XN2P   BB    XB    VDD   VDD   sg13_lv_pmos  w=1u    l=0.13u
XN1N   BB    EN    NS    VSS   sg13_lv_nmos  w=1u    l=0.13u          ; 2x for the stack
XN2N   NS    XB    VSS   VSS   sg13_lv_nmos  w=1u    l=0.13u
XI5P   BOOST BB    VDD   VDD   sg13_lv_pmos  w=2u    l=0.13u          ; drives 10 um of footers
XI5N   BOOST BB    VSS   VSS   sg13_lv_nmos  w=1u    l=0.13u

* rppd, not rhigh: its sheet moves +-10% over the res corners against rhigh's +-25%.

.ends vco_oneshot
