rufwakevco power: steady-state supply power after the one-shot, VTUNE 0.54 V, both end codes
* Row power (typical corner only): p_mw, the higher of bank codes 0 and 7, reference current
* included (IBIAS is drawn from the same {vdd} supply, switched on with EN).
* EN and IBIAS step at t = 0 from power-down; the one-shot ends by 100 ns at every corner, so
* the average over 250 to 300 ns is the state after it.
.include $ROOT/ip/vco_core.spice
.include $ROOT/ip/rufwakevco.spice

VDD vdd 0 {vdd}
VEN en 0 pulse(0 {vdd} 0 100p 100p 1 2)
* the receiver's bias generator: 50 uA from VDD into IBIAS, on with EN
IREF vdd ibias pulse(0 50u 0 100p 100p 1 2)
VTUNE vtune 0 0.54
VB2 b2 0 0
VB1 b1 0 0
VB0 b0 0 0
XDUT vdd 0 en b2 b1 b0 vtune ibias outp outn rufwakevco
* mixer model: the LO port of the receiver's mixer, 200 fF per side
CLP outp 0 200f
CLN outn 0 200f
* 1 mV differential seed at the instant EN rises (a symmetric circuit starts only from it)
.ic v(xdut.tp)={vdd+0.5m} v(xdut.tn)={vdd-0.5m}

.control
set num_threads=1
save vdd#branch
tran 2p 300n 0 5p
meas tran idd0 avg vdd#branch from=250n to=300n
let vsup = @vdd[dc]
let p0 = -idd0 * vsup * 1e3
* a plain variable outlives the plot of its analysis
set p0_s = "$&p0"
alter VB2 dc=$&vsup
alter VB1 dc=$&vsup
alter VB0 dc=$&vsup
tran 2p 300n 0 5p
meas tran idd7 avg vdd#branch from=250n to=300n
let vsup = @vdd[dc]
let p7 = -idd7 * vsup * 1e3
let pmax = $p0_s
if p7 > pmax
  let pmax = p7
end
echo "p_code0_mw = $p0_s"
echo "p_code7_mw = $&p7"
echo "p_mw = $&pmax"
.endc
.end
