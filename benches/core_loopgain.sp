rufwakevco core loop gain: the drawn core alone on its coil, end codes
*==============================================================================
* core_loopgain.sp          Loop gain of vco_core alone, end codes
*==============================================================================
.include $ROOT/ip/vco_coil.spice
.include $ROOT/ip/vco_pair.spice

*------------------------------------------------------------------- parameters
.param vt=1.08 bv=0 vtk=1.2 vtl=0.3

*------------------------------------------------------------------- supply, reference
VDD    vdd   0     {vdd}
IREF   vdd   ibias 50u

*------------------------------------------------------------------- drivers
VENB   enb   0     0                                                    ; enabled
XDEN   en    enb   vdd   0     sg13g2_inv_1                             ; standard-cell output
VBB    bb    0     {vdd*(1-bv)}
XDB2   b2    bb    vdd   0     sg13g2_inv_1
XDB1   b1    bb    vdd   0     sg13g2_inv_1
XDB0   b0    bb    vdd   0     sg13g2_inv_1
VVT    vtune 0     {vt}
VBST   boost 0     0                                                    ; after the one-shot

*------------------------------------------------------------------- core, coil, wells
XCORE  tp    tn    vtune b2    b1    b0    ibias en    boost nbias vdd   0     vco_core
XCOIL  tp    tn    vdd   0     vco_coil
XWP    tp    0     ddnwpsub  w=24.7u  l=3.12u
XWN    tn    0     ddnwpsub  w=24.7u  l=3.12u
IAC    tn    tp    dc 0 ac 1                                            ; 1 A across the tank

*------------------------------------------------------------------- replica pair
XREP   rtp   rtn   rtail 0     vco_pair
VRP    rtp   0     dc {vtk} ac 0.5
VRN    rtn   0     dc {vtk} ac 0.5 180
VRT    rtail 0     dc {vtl}

* The buffer and one-shot are left out: this is the core's own figure, as drawn.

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
  let vtkv = (v(tp) + v(tn)) / 2
  let vtlv = v(xcore.tail)
  set vtk_s = "$&vtkv"
  set vtl_s = "$&vtlv"
  destroy all
  alterparam vtk = $vtk_s
  alterparam vtl = $vtl_s
  reset
  ac lin 1201 1.5e9 4.5e9
  let zt = v(tp) - v(tn)
  let zi = imag(zt)
  meas ac f0 when zi=0 cross=1
  let yt = 1 / zt
  let yp = (i(vrn) - i(vrp)) / 2
  let ytr = real(yt)
  let ypr = real(yp)
  meas ac gtot find ytr at=f0
  meas ac gpair find ypr at=f0
  let rp = 1 / (gtot - gpair)
  let lg = -gpair * rp
  let f0g = f0 / 1e9
  echo "f0_ghz_code$c = $&f0g"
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
