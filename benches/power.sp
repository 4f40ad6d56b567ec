rufwakevco power: steady-state supply power after the one-shot, VTUNE 0.54 V, both end codes
* Row power (typical corner only): p_mw, the higher of bank codes 0 and 7, reference current
* included (IBIAS is drawn from the same {vdd} supply, on with EN).
* Each code starts from the enabled operating point (EN high from t = 0: the bias and the
* tail's filter are at their DC values and the one-shot's delay node is high, so BOOST is low:
* the state after the one-shot) and gets the tank's amplitude from a 20 ps differential charge
* kick at t = 0 (IKICK, 0.6 pC, as in benches/tune.sp). The supply current is averaged over
* 30 to 40 ns, about 24 periods, once the amplitude has settled.
.include $ROOT/ip/vco_core.spice
.include $ROOT/ip/rufwakevco.spice

.param bv=0
VDD vdd 0 {vdd}
VEN en 0 {vdd}
* the receiver's bias generator: 50 uA from VDD into IBIAS, on with EN (EN is high throughout)
IREF vdd ibias 50u
VTUNE vtune 0 0.54
VB2 b2 0 {bv*vdd}
VB1 b1 0 {bv*vdd}
VB0 b0 0 {bv*vdd}
XDUT vdd 0 en b2 b1 b0 vtune ibias outp outn rufwakevco
* mixer model: the LO port of the receiver's mixer, 200 fF per side
CLP outp 0 200f
CLN outn 0 200f
* amplitude kick: 0.6 pC from TN into TP at t = 0, then open
IKICK xdut.tn xdut.tp pwl(0 0 5p 30m 20p 30m 25p 0)

.control
set num_threads=1
save vdd#branch xdut.tp xdut.tn
let pmax = 0
foreach c 0 7
  if $c eq 0
    alterparam bv = 0
  else
    alterparam bv = 1
  end
  reset
  tran 4p 40n 0 4p
  meas tran idd avg vdd#branch from=30n to=40n
  meas tran vkpp pp v(xdut.tp) from=30n to=40n
  let vsup = @vdd[dc]
  let p = -idd * vsup * 1e3
  let vtank = vkpp
  set p_s = "$&p"
  echo "p_code{$c}_mw = $&p"
  echo "vtp_pp_code{$c}_v = $&vtank"
  destroy all
  if $p_s > pmax
    let pmax = $p_s
  end
end
echo "p_mw = $&pmax"
.endc
.end
