rufwakevco power-down: supply current with EN low, IBIAS 0, B = 111, VTUNE 1.08 V; then IBIAS left on
*==============================================================================
* powerdown.sp              Power-down current, each path apart
*==============================================================================
.include $ROOT/ip/rufwakevco.spice

*------------------------------------------------------------------- supply, reference
VDD    vdd   0     {vdd}
VPIN   vdd   vddm  0                                                    ; the macro's VDD pin
IREF   vdd   ibias 0                                                    ; sleeps with the VCO; 50u in case 2

*------------------------------------------------------------------- drivers
VDRV   vdrv  0     {vdd}                                                ; the receiver's logic supply
VENB   enb   0     {vdd}                                                ; EN low
XDEN   en    enb   vdrv  0     sg13g2_inv_1                             ; standard-cell output
VBB    bb    0     0                                                    ; B = 111
XDB2   b2    bb    vdrv  0     sg13g2_inv_1
XDB1   b1    bb    vdrv  0     sg13g2_inv_1
XDB0   b0    bb    vdrv  0     sg13g2_inv_1
VVT    vtsrc 0     1.08
RLF    vtsrc vtune 10k                                                  ; loop filter output
CLF    vtune 0     10p

*------------------------------------------------------------------- macro, load
XDUT   vddm  0     en    b2    b1    b0    vtune ibias outp  outn  rufwakevco
CLP    outp  0     200f
CLN    outn  0     200f

*------------------------------------------------------------------- path copy
* rufwakevco's and vco_core's wiring again, each block on its own 0 V sense source (R2)
VDDC vddc 0 {vdd}
IREFC vddc ibiasc 0
VS_COIL vddc ct 0
XC_COIL tp tn ct 0 vco_coil
VS_PAIRP tp tp_pair 0
VS_PAIRN tn tn_pair 0
XC_PAIR tp_pair tn_pair tailc 0 vco_pair
VS_TAIL vddc vdd_tail 0
XC_TAIL ibiasc en boostc b2 b1 b0 tailc nbiasc vdd_tail 0 vco_tail
VS_VARP tp tp_var 0
VS_VARN tn tn_var 0
XC_VAR tp_var tn_var vtune vco_var
XC_WP tp_var 0 ddnwpsub w=24.7u l=3.12u
XC_WN tn_var 0 ddnwpsub w=24.7u l=3.12u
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

* Case 2 leaves IBIAS on at 50 uA with EN low, which the datasheet forbids (design review J12,
* K11): XSNK sinks it. It prints the VDD pin's current and writes every node voltage for
* benches/measure/powerdown.py, which prints the macro's highest.

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
*------------------------------------------------------------------- case 1: IBIAS 0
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
* each path: from VDD and from the tank nodes (on VDD through the coil)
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
*------------------------------------------------------------------- case 2: IBIAS on
destroy all
alter iref dc = 50u
tran 400n 20u
meas tran ipin avg vpin#branch from=10u to=20u
meas tran vib avg v(ibias) from=10u to=20u
let pd_ibias_on_idd_ua = ipin * 1e6
let pd_ibias_on_vibias_mv = vib * 1e3
echo "pd_ibias_on_idd_ua = $&pd_ibias_on_idd_ua"
echo "pd_ibias_on_vibias_mv = $&pd_ibias_on_vibias_mv"
wrdata pd_ibias_on.txt allv
echo "# end 20u" >> pd_ibias_on.txt
.endc
.end
