rufwakevco buffer: differential LO swing into the mixer model at both end codes
* Row buffer_swing: vout_mvpp, the lower of bank code 0 at VTUNE 1.08 V and code 7 at VTUNE 0.
* Design review R6: the edge asymmetry of V(OUTP) (the falling edge is the sink's 0.8 mA
* slewing the load; the rising edge is the follower's gm).
* Each code starts from the enabled operating point (EN high from t = 0: bias settled, BOOST
* low) with a 20 ps differential charge kick at t = 0 (0.6 pC, ~0.55 V differential peak,
* near the final amplitude; a .ic on TP/TN would drive ~75 mA through the coil, see
* benches/tune.sp). After 30 ns of settling, the swing is measured over 10 ns (24 periods).
* Prints per code K: vout_mvpp_codeK (peak-to-peak of V(OUTP)-V(OUTN)), vtank_mvpp_codeK
* (of V(TP)-V(TN)), gain_codeK (their ratio), vout_dc_v_codeK (mean of V(OUTP)),
* rise_ps_codeK and fall_ps_codeK (20% to 80% of V(OUTP)'s swing, first edges after 32 ns),
* slew_up_v_ns_codeK and slew_dn_v_ns_codeK (peak dV/dt of V(OUTP) each way), edge_ratio_codeK
* (fall over rise time); then vout_mvpp, the lower code's, and edge_ratio, the larger.
.include $ROOT/ip/vco_core.spice
.include $ROOT/ip/rufwakevco.spice

.param vt=1.08 bv=0
VDD vdd 0 {vdd}
VEN en 0 {vdd}
VB0 b0 0 {bv*vdd}
VB1 b1 0 {bv*vdd}
VB2 b2 0 {bv*vdd}
VVT vtune 0 {vt}
* the receiver's 50 uA reference, on with EN (EN is high throughout)
IIB vdd ibias 50u
XDUT vdd 0 en b2 b1 b0 vtune ibias outp outn rufwakevco
* mixer model: 200 fF per side to VSS (architecture)
CLP outp 0 200f
CLN outn 0 200f
* amplitude kick: 0.6 pC from TN into TP at t = 0, then open
IKICK xdut.tn xdut.tp pwl(0 0 5p 30m 20p 30m 25p 0)
.save v(xdut.tp) v(xdut.tn) v(outp) v(outn)

.control
set num_threads=1
let vmin = 1e30
let emax = 0
foreach c 0 7
  if $c eq 0
    alterparam vt = 1.08
    alterparam bv = 0
  else
    alterparam vt = 0
    alterparam bv = 1
  end
  reset
  tran 4p 40n 0 4p
  let vo = v(outp) - v(outn)
  let vk = v(xdut.tp) - v(xdut.tn)
  meas tran vopp pp vo from=30n to=40n
  meas tran vkpp pp vk from=30n to=40n
  meas tran vodc avg v(outp) from=30n to=40n
  meas tran vhi max v(outp) from=30n to=40n
  meas tran vlo min v(outp) from=30n to=40n
  let l20 = vlo + 0.2 * (vhi - vlo)
  let l80 = vlo + 0.8 * (vhi - vlo)
  set l20 = "$&l20"
  set l80 = "$&l80"
  * each edge's 80% (or 20%) crossing is sought after its own start, so an edge already under
  * way at 32 ns is skipped rather than timed backwards
  meas tran tr20 when v(outp)=$l20 rise=1 td=32n
  set tr20_s = "$&tr20"
  meas tran tr80 when v(outp)=$l80 rise=1 td=$tr20_s
  meas tran tf80 when v(outp)=$l80 fall=1 td=32n
  set tf80_s = "$&tf80"
  meas tran tf20 when v(outp)=$l20 fall=1 td=$tf80_s
  let trise = tr80 - tr20
  let tfall = tf20 - tf80
  let dv = deriv(v(outp))
  meas tran sup max dv from=30n to=40n
  meas tran sdn min dv from=30n to=40n
  let vout_mvpp = vopp * 1e3
  let vtank_mvpp = vkpp * 1e3
  let gain = vopp / vkpp
  let rise_ps = trise * 1e12
  let fall_ps = tfall * 1e12
  let edge_ratio = tfall / trise
  let slew_up = sup / 1e9
  let slew_dn = -sdn / 1e9
  echo "vout_mvpp_code$c = $&vout_mvpp"
  echo "vtank_mvpp_code$c = $&vtank_mvpp"
  echo "gain_code$c = $&gain"
  echo "vout_dc_v_code$c = $&vodc"
  echo "rise_ps_code$c = $&rise_ps"
  echo "fall_ps_code$c = $&fall_ps"
  echo "slew_up_v_ns_code$c = $&slew_up"
  echo "slew_dn_v_ns_code$c = $&slew_dn"
  echo "edge_ratio_code$c = $&edge_ratio"
  set vpp = "$&vout_mvpp"
  set er = "$&edge_ratio"
  destroy all
  if $vpp < vmin
    let vmin = $vpp
  end
  if $er > emax
    let emax = $er
  end
end
echo "vout_mvpp = $&vmin"
echo "edge_ratio = $&emax"
.endc
.end
