rufwakevco power-down: supply current with EN low, IBIAS 0, B = 111, VTUNE 1.08 V
* Row powerdown: idd_ua, averaged over a transient (a failed operating point can hide a
* metastable latch, so the figure never comes from .op alone). The specification sets the row
* at 85 C on the fast corner; signoff holds it at every corner.
* Design-review R2: the same blocks are wired a second time below, each fed through its own
* 0 V sense source, to print each current path's share. The copy's total is printed beside
* the macro's (pd_copy_ua): the two must agree, or the copy no longer matches the macro.
.include $ROOT/ip/vco_core.spice
.include $ROOT/ip/rufwakevco.spice

VDD vdd 0 {vdd}
VEN en 0 0
VTUNE vtune 0 1.08
VB2 b2 0 {vdd}
VB1 b1 0 {vdd}
VB0 b0 0 {vdd}
* IBIAS: the receiver's bias generator sleeps with the VCO, 0 A; the pin is left to the macro
IREF vdd ibias 0
XDUT vdd 0 en b2 b1 b0 vtune ibias outp outn rufwakevco
CLP outp 0 200f
CLN outn 0 200f

* --- the path copy: rufwakevco's and vco_core's wiring, each block on its own sense source ---
VDDC vddc 0 {vdd}
IREFC vddc ibiasc 0
VS_COIL vddc ct 0
XC_COIL tp tn ct 0 vco_coil
VS_PAIRP tp tp_pair 0
VS_PAIRN tn tn_pair 0
XC_PAIR tp_pair tn_pair tailc 0 vco_pair
VS_TAIL vddc vdd_tail 0
XC_TAIL ibiasc en boostc tailc nbiasc vdd_tail 0 vco_tail
VS_VARP tp tp_var 0
VS_VARN tn tn_var 0
XC_VAR tp_var tn_var vtune 0 vco_var
VS_BANKP tp tp_bank 0
VS_BANKN tn tn_bank 0
VS_BANK vddc vdd_bank 0
XC_BANK tp_bank tn_bank b2 b1 b0 vdd_bank 0 vco_bank
VS_OS vddc vdd_os 0
XC_OS en boostc vdd_os 0 vco_oneshot
VS_BUFP tp tp_buf 0
VS_BUFN tn tn_buf 0
VS_BUF vddc vdd_buf 0
XC_BUF tp_buf tn_buf outpc outnc nbiasc en vdd_buf 0 vco_buf
CLPC outpc 0 200f
CLNC outnc 0 200f

.control
set num_threads=1
tran 10n 20u
meas tran idd avg vdd#branch from=10u to=20u
meas tran icopy avg vddc#branch from=10u to=20u
meas tran ipairp avg vs_pairp#branch from=10u to=20u
meas tran ipairn avg vs_pairn#branch from=10u to=20u
meas tran itail avg vs_tail#branch from=10u to=20u
meas tran ivarp avg vs_varp#branch from=10u to=20u
meas tran ivarn avg vs_varn#branch from=10u to=20u
meas tran ibankp avg vs_bankp#branch from=10u to=20u
meas tran ibankn avg vs_bankn#branch from=10u to=20u
meas tran ibank avg vs_bank#branch from=10u to=20u
meas tran ios avg vs_os#branch from=10u to=20u
meas tran ibufp avg vs_bufp#branch from=10u to=20u
meas tran ibufn avg vs_bufn#branch from=10u to=20u
meas tran ibuf avg vs_buf#branch from=10u to=20u
meas tran icoil avg vs_coil#branch from=10u to=20u
let idd_ua = -idd * 1e6
let pd_copy_ua = -icopy * 1e6
* each path: the current that the block draws from VDD and from the tank nodes (on VDD
* through the coil in power-down)
let pd_pair_na = (ipairp + ipairn) * 1e9
let pd_tail_na = itail * 1e9
let pd_var_na = (ivarp + ivarn) * 1e9
let pd_bank_na = (ibankp + ibankn + ibank) * 1e9
let pd_oneshot_na = ios * 1e9
let pd_buf_na = (ibufp + ibufn + ibuf) * 1e9
let pd_coil_sub_na = (icoil - ipairp - ipairn - ivarp - ivarn - ibankp - ibankn - ibufp - ibufn) * 1e9
echo "idd_ua = $&idd_ua"
echo "pd_copy_ua = $&pd_copy_ua"
echo "pd_pair_na = $&pd_pair_na"
echo "pd_tail_na = $&pd_tail_na"
echo "pd_var_na = $&pd_var_na"
echo "pd_bank_na = $&pd_bank_na"
echo "pd_oneshot_na = $&pd_oneshot_na"
echo "pd_buf_na = $&pd_buf_na"
echo "pd_coil_sub_na = $&pd_coil_sub_na"
.endc
.end
