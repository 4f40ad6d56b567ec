*==============================================================================
* vco_bank.spice            Tank MIM bank: fixed, fine trim, 3-bit
*==============================================================================

.subckt vco_bank TP TN B2 B1 B0 VDD VSS

*------------------------------------------------------------------- B-bar inverters
* One set on each side of the axis, each driving its side's resistors: the layout's halves are
* mirror images.
XI0NP  B0NP  B0    VSS   VSS   sg13_lv_nmos  w=0.5u  l=0.13u          ; loads only resistors
XI0PP  B0NP  B0    VDD   VDD   sg13_lv_pmos  w=1u    l=0.13u
XI1NP  B1NP  B1    VSS   VSS   sg13_lv_nmos  w=0.5u  l=0.13u
XI1PP  B1NP  B1    VDD   VDD   sg13_lv_pmos  w=1u    l=0.13u
XI2NP  B2NP  B2    VSS   VSS   sg13_lv_nmos  w=0.5u  l=0.13u
XI2PP  B2NP  B2    VDD   VDD   sg13_lv_pmos  w=1u    l=0.13u
XI0NN  B0NN  B0    VSS   VSS   sg13_lv_nmos  w=0.5u  l=0.13u
XI0PN  B0NN  B0    VDD   VDD   sg13_lv_pmos  w=1u    l=0.13u
XI1NN  B1NN  B1    VSS   VSS   sg13_lv_nmos  w=0.5u  l=0.13u
XI1PN  B1NN  B1    VDD   VDD   sg13_lv_pmos  w=1u    l=0.13u
XI2NN  B2NN  B2    VSS   VSS   sg13_lv_nmos  w=0.5u  l=0.13u
XI2PN  B2NN  B2    VDD   VDD   sg13_lv_pmos  w=1u    l=0.13u

*------------------------------------------------------------------- switched units
XS0A   TP    TN    B0    B0NP  B0NN  VSS   vco_bank_unit              ; bit 0: 1 unit
XS1A   TP    TN    B1    B1NP  B1NN  VSS   vco_bank_unit              ; bit 1: 2 units
XS1B   TP    TN    B1    B1NP  B1NN  VSS   vco_bank_unit
XS2A   TP    TN    B2    B2NP  B2NN  VSS   vco_bank_unit              ; bit 2: 4 units
XS2B   TP    TN    B2    B2NP  B2NN  VSS   vco_bank_unit
XS2C   TP    TN    B2    B2NP  B2NN  VSS   vco_bank_unit
XS2D   TP    TN    B2    B2NP  B2NN  VSS   vco_bank_unit

*------------------------------------------------------------------- fixed units
XF01P  TP    VSS   cap_cmim                  w=7.6u  l=7.6u           ; trimmed after extraction
XF01N  TN    VSS   cap_cmim                  w=7.6u  l=7.6u
XF02P  TP    VSS   cap_cmim                  w=7.6u  l=7.6u
XF02N  TN    VSS   cap_cmim                  w=7.6u  l=7.6u
XF03P  TP    VSS   cap_cmim                  w=7.6u  l=7.6u
XF03N  TN    VSS   cap_cmim                  w=7.6u  l=7.6u
XF04P  TP    VSS   cap_cmim                  w=7.6u  l=7.6u
XF04N  TN    VSS   cap_cmim                  w=7.6u  l=7.6u
XF05P  TP    VSS   cap_cmim                  w=7.6u  l=7.6u
XF05N  TN    VSS   cap_cmim                  w=7.6u  l=7.6u

*------------------------------------------------------------------- fine trim units
XT01P  TP    VSS   cap_cmim                  w=3.6u  l=3.6u           ; 10 fF differential each
XT01N  TN    VSS   cap_cmim                  w=3.6u  l=3.6u
XT02P  TP    VSS   cap_cmim                  w=3.6u  l=3.6u
XT02N  TN    VSS   cap_cmim                  w=3.6u  l=3.6u

.ends vco_bank

*------------------------------------------------------------------- switched unit
.subckt vco_bank_unit TP TN B BNP BNN VSS
XCP    TP    MP    cap_cmim                  w=7.6u  l=7.6u           ; 87.9 fF, 43.9 fF differential
XCN    TN    MN    cap_cmim                  w=7.6u  l=7.6u
XSW    MP    B     MN    VSS   sg13_lv_nmos  w=20u   l=0.13u ng=5     ; 31 ohm on: unit Q 52; odd: MP, MN alike
XRP    MP    BNP   VSS   rhigh               w=0.5u  l=68u            ; 200 kOhm: < 1% of Rp
XRN    MN    BNN   VSS   rhigh               w=0.5u  l=68u
.ends vco_bank_unit
