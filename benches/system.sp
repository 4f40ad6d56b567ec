rufwakevco system: vco_ctrl wakes the macro through d_cosim
*==============================================================================
* system.sp                 Controller and macro, one wake-up
*==============================================================================
.include $ROOT/ip/rufwakevco.spice

*------------------------------------------------------------------- parameters
.param tclk=31.25n gn=158n f0=2.35e9 tsn=1n                             ; f0: code 5 at 0.81 V
.param twake=405n                                                      ; then code 5's range
.param b2v=1 b1v=0 b0v=1                                               ; band 5 (101)

*------------------------------------------------------------------- supply, reference
VDD    vdd   0     {vdd}
IREF   vdd   ibias 50u                                                  ; settled before EN rises

*------------------------------------------------------------------- controller inputs
VCLK   clka  0     pulse(0 {vdd} 2n 100p 100p {tclk/2-100p} {tclk})    ; 32 MHz, edges from 2 ns
VRST   rsta  0     pwl(0 0 1n 0 1.1n {vdd})                             ; released before the first edge
VREQ   reqa  0     pwl(0 0 1n 0 1.1n {vdd})
VWR    wra   0     pwl(0 0 1n 0 1.1n {vdd} 17n {vdd} 17.1n 0)          ; one write, edge at 2 ns
VBD2   bd2a  0     {vdd*b2v}
VBD1   bd1a  0     {vdd*b1v}
VBD0   bd0a  0     {vdd*b0v}
AADC   [clka rsta reqa wra bd2a bd1a bd0a] [clk_d rst_d req_d wr_d bd2_d bd1_d bd0_d] adc
.model adc adc_bridge in_low={vdd/2} in_high={vdd/2}

*------------------------------------------------------------------- controller
ACTRL  [clk_d rst_d req_d wr_d bd2_d bd1_d bd0_d] [en_d b2_d b1_d b0_d ready_d] ctrl
.model ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/vco_ctrl.vvp"]
AIEN   en_d  enb_d dinv
AIB2   b2_d  b2b_d dinv
AIB1   b1_d  b1b_d dinv
AIB0   b0_d  b0b_d dinv
.model dinv d_inverter rise_delay=1p fall_delay=1p
ADAC   [enb_d b2b_d b1b_d b0b_d ready_d] [enb b2b b1b b0b ready] dac
.model dac dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p

*------------------------------------------------------------------- drivers
XDEN   en    enb   vdd   0     sg13g2_inv_1                             ; standard-cell edge
XDB2   b2    b2b   vdd   0     sg13g2_inv_1
XDB1   b1    b1b   vdd   0     sg13g2_inv_1
XDB0   b0    b0b   vdd   0     sg13g2_inv_1
VVT    vtsrc 0     pwl(0 0.81 {twake} 0.81 {twake+10p} 0 {twake+35n} 0 {twake+35n+10p} 1.08)
RLF    vtsrc vtune 10k                                                  ; loop filter output
CLF    vtune 0     10p

* VTUNE holds 0.81 V, code 5 mid-range at every corner, through the wake-up; then the switch
* bypasses the filter for code 5's range.
SVT    vtsrc vtune vts   0     swvt                                     ; after the wake-up: VTUNE steps in 10 ps
VVTS   vts   0     pwl(0 0 {twake} 0 {twake+10p} 1)
.model swvt sw vt=0.5 vh=0 ron=1 roff=1e12

*------------------------------------------------------------------- macro, load
XDUT   vdd   0     en    b2    b1    b0    vtune ibias outp  outn  rufwakevco
CLP    outp  0     200f                                                 ; mixer LO port
CLN    outn  0     200f

*------------------------------------------------------------------- tank seed
VRI    ri    0     dc 0 trrandom(2 {tsn} {tsn/2} 1 0)                   ; draws half a step off the deck's round-time edges
VRQ    rq    0     dc 0 trrandom(2 {tsn} {tsn/2} 1 0)
BNZ    xdut.tp xdut.tn i={gn}*(v(ri)*cos(6.283185307*{f0}*time)+v(rq)*sin(6.283185307*{f0}*time))

* d_cosim runs its Verilog once per ngspice process, so no .noise run can size the seed
* here: gn is 5 pA/rtHz over 1 ns steps, within startup.sp's 4.0 to 6.6 pA/rtHz (run B).
* With A devices in a deck, ngspice cuts trtol from 7 to 1 and the tank takes half the time
* step of the analog benches: xtrtol holds their 7.

.control
set num_threads=1
set xtrtol=7
set wr_singlescale
set wr_vecnames
save xdut.tp xdut.tn en b2 b1 b0 ready clka rsta
tran 10p 476n 0 10p
let tp = v(xdut.tp)
let tn = v(xdut.tn)
let en = v(en)
let b2 = v(b2)
let b1 = v(b1)
let b0 = v(b0)
let ready = v(ready)
let clk = v(clka)
let rst = v(rsta)
wrdata system.txt tp tn en b2 b1 b0 ready clk rst

*------------------------------------------------------------------- code 5's range, settled
* In the same transient: d_cosim cannot start its Verilog twice in one process, so a second
* analysis (tune.sp's way) would leave the controller unloaded. VTUNE 0 from 405 ns, 1.08 V
* from 440 ns; 20 periods after 20 ns at each, as tune.sp (15 ns: 20 periods down to 1.4 GHz).
let vd = v(xdut.tp) - v(xdut.tn)
meas tran tlo1 when vd=0 rise=1 td=425n
meas tran tlo21 when vd=0 rise=21 td=425n
meas tran thi1 when vd=0 rise=1 td=460n
meas tran thi21 when vd=0 rise=21 td=460n
let flo = 20 / (tlo21 - tlo1) / 1e9
let fhi = 20 / (thi21 - thi1) / 1e9
echo "lo_ghz_code5 = $&flo"
echo "hi_ghz_code5 = $&fhi"
.endc
.end
