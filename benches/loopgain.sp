rufwakevco loop gain: small-signal loop gain of the core at its enabled operating point
* Design review R12: the loop gain (gm/2) Rp at every corner, at both end codes (code 0 at
* VTUNE 1.08 V and code 7 at VTUNE 0); loop_gain is the lower. The architecture budgets >= 2.5.
* Method: the tank's differential admittance splits into the pair's and the rest's,
* Y_tot = Y_pair + Y_rest. An AC current across TP-TN of the macro at its operating point
* gives Y_tot; a replica vco_pair (XREP), its drains held at the macro's TP/TN operating
* voltage by sources that drive them differentially and its sources at the macro's TAIL
* voltage (a virtual ground for the differential mode), gives Y_pair. At the resonance
* f0 (Im Y_tot = 0): gm/2 = -Re Y_pair, 1/Rp = Re Y_rest = Re Y_tot - Re Y_pair, and the loop
* gain is (gm/2) Rp. It exceeds 1 exactly when Re Y_tot < 0, i.e. when the core starts.
* Prints per code K: f0_ghz_codeK, gm_ms_codeK (the pair's differential gm, as
* -2 Re Y_pair), rp_ohm_codeK (differential), loop_gain_codeK; then loop_gain.
.include $ROOT/ip/vco_core.spice
.include $ROOT/ip/rufwakevco.spice

.param vt=1.08 bv=0 vtk=1.2 vtl=0.3
VDD vdd 0 {vdd}
VEN en 0 {vdd}
* the receiver's 50 uA reference, on with EN
IREF vdd ibias 50u
VTUNE vtune 0 {vt}
VB2 b2 0 {bv*vdd}
VB1 b1 0 {bv*vdd}
VB0 b0 0 {bv*vdd}
XDUT vdd 0 en b2 b1 b0 vtune ibias outp outn rufwakevco
* mixer model: the LO port of the receiver's mixer, 200 fF per side
CLP outp 0 200f
CLN outn 0 200f
* AC probe: 1 A across the tank (0 A at DC)
IAC xdut.tn xdut.tp dc 0 ac 1
* the replica pair, biased at the macro's operating point, driven +-0.5 V differentially
XREP rtp rtn rtail 0 vco_pair
VRP rtp 0 dc {vtk} ac 0.5
VRN rtn 0 dc {vtk} ac 0.5 180
VRT rtail 0 dc {vtl}

.control
set num_threads=1
let lgmin = 1e30
foreach c 0 7
  if $c eq 0
    alterparam vt = 1.08
    alterparam bv = 0
  else
    alterparam vt = 0
    alterparam bv = 1
  end
  reset
  op
  let vtkv = (v(xdut.tp) + v(xdut.tn)) / 2
  let vtlv = v(xdut.xcore.tail)
  set vtk_s = "$&vtkv"
  set vtl_s = "$&vtlv"
  destroy all
  alterparam vtk = $vtk_s
  alterparam vtl = $vtl_s
  reset
  ac lin 1201 1.5e9 4.5e9
  let zt = v(xdut.tp) - v(xdut.tn)
  let zi = imag(zt)
  meas ac f0 when zi=0 cross=1
  let yt = 1 / zt
  * differential current into the replica's drains for a 1 V differential drive
  let yp = (i(vrn) - i(vrp)) / 2
  let ytr = real(yt)
  let ypr = real(yp)
  meas ac gtot find ytr at=f0
  meas ac gpair find ypr at=f0
  let gm_ms = -2 * gpair * 1e3
  let rp = 1 / (gtot - gpair)
  let lg = -gpair * rp
  let f0g = f0 / 1e9
  echo "f0_ghz_code$c = $&f0g"
  echo "gm_ms_code$c = $&gm_ms"
  echo "rp_ohm_code$c = $&rp"
  echo "loop_gain_code$c = $&lg"
  set lg_s = "$&lg"
  destroy all
  if $lg_s < lgmin
    let lgmin = $lg_s
  end
end
echo "loop_gain = $&lgmin"
.endc
.end
