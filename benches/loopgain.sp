rufwakevco loop gain: small-signal loop gain of the core at its enabled operating point
*==============================================================================
* loopgain.sp               Small-signal loop gain (gm/2) Rp, every code
*==============================================================================
.include $ROOT/ip/rufwakevco.spice

*------------------------------------------------------------------- parameters
.param vt=1.08 b0v=0 b1v=0 b2v=0 vtk=1.2 vtl=0.3

*------------------------------------------------------------------- supply, reference
VDD    vdd   0     {vdd}
IREF   vdd   ibias 50u                                                  ; on with EN

*------------------------------------------------------------------- drivers
VENB   enb   0     0                                                    ; enabled
XDEN   en    enb   vdd   0     sg13g2_inv_1                             ; standard-cell output
VB2B   b2b   0     {vdd*(1-b2v)}
VB1B   b1b   0     {vdd*(1-b1v)}
VB0B   b0b   0     {vdd*(1-b0v)}
XDB2   b2    b2b   vdd   0     sg13g2_inv_1
XDB1   b1    b1b   vdd   0     sg13g2_inv_1
XDB0   b0    b0b   vdd   0     sg13g2_inv_1
VVT    vtsrc 0     {vt}
RLF    vtsrc vtune 10k                                                  ; loop filter output
CLF    vtune 0     10p

*------------------------------------------------------------------- macro, load
XDUT   vdd   0     en    b2    b1    b0    vtune ibias outp  outn  rufwakevco
CLP    outp  0     200f                                                 ; mixer LO port
CLN    outn  0     200f
IAC    xdut.tn xdut.tp dc 0 ac 1                                        ; 1 A across the tank

*------------------------------------------------------------------- replica pair
XREP   rtp   rtn   rtail 0     vco_pair
VRP    rtp   0     dc {vtk} ac 0.5                                      ; +-0.5 V differential
VRN    rtn   0     dc {vtk} ac 0.5 180
VRT    rtail 0     dc {vtl}                                             ; the macro's TAIL

* The tank's admittance splits into the pair's and the rest's. The macro gives the total,
* the replica at the same operating point gives the pair's: gm/2 = -Re Y_pair and
* 1/Rp = Re Y_tot - Re Y_pair at the resonance, where Im Y_tot = 0.

.control
set num_threads=1
let lgmin = 1e30
* every code at VTUNE 0 (its least Rp), then code 0 at 1.08 V (index 8)
foreach c 0 1 2 3 4 5 6 7 8
  let cc = $c % 8
  let b0 = cc % 2
  let b1 = floor(cc / 2) % 2
  let b2 = floor(cc / 4) % 2
  let vtv = 1.08 * floor($c / 8)
  alterparam b0v = $&b0
  alterparam b1v = $&b1
  alterparam b2v = $&b2
  alterparam vt = $&vtv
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
