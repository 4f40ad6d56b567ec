rufwakevco buffer: differential LO swing into the mixer model at both end codes
*==============================================================================
* buffer.sp                 LO buffer swing and edges, end codes
*==============================================================================
.include $ROOT/ip/rufwakevco.spice

*------------------------------------------------------------------- parameters
.param vt=1.08 bv=0

*------------------------------------------------------------------- supply, reference
VDD    vdd   0     {vdd}
IIB    vdd   ibias 50u                                                  ; on with EN

*------------------------------------------------------------------- drivers
VENB   enb   0     0                                                    ; enabled from t = 0
XDEN   en    enb   vdd   0     sg13g2_inv_1                             ; standard-cell output
VBB    bb    0     {vdd*(1-bv)}
XDB2   b2    bb    vdd   0     sg13g2_inv_1
XDB1   b1    bb    vdd   0     sg13g2_inv_1
XDB0   b0    bb    vdd   0     sg13g2_inv_1
VVT    vtsrc 0     {vt}
RLF    vtsrc vtune 10k                                                  ; loop filter output
CLF    vtune 0     10p

*------------------------------------------------------------------- macro, load
XDUT   vdd   0     en    b2    b1    b0    vtune ibias outp  outn  rufwakevco
CLP    outp  0     200f                                                 ; mixer LO port
CLN    outn  0     200f
IKICK  xdut.tn xdut.tp pwl(0 0 5p 30m 20p 30m 25p 0)                    ; 0.6 pC kick
.save v(xdut.tp) v(xdut.tn) v(outp) v(outn) v(xdut.nbias)

*------------------------------------------------------------------- NBIAS hold
RHOLD  ibias xdut.nbias 3k                                              ; settles in ~10 ns

* RHOLD holds NBIAS's DC at IBIAS, the gate filter's settled state with the tank running,
* as startup.sp does for its final value (design review J8); it carries no DC current.

.control
set num_threads=1
let vmin = 1e30
let emax = 0
let offmax = 0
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
  meas tran nbh avg v(xdut.nbias) from=30n to=40n
  let nboff = (nbh - v(xdut.nbias)[0]) * 1e3
  meas tran vhi max v(outp) from=30n to=40n
  meas tran vlo min v(outp) from=30n to=40n
  let l20 = vlo + 0.2 * (vhi - vlo)
  let l80 = vlo + 0.8 * (vhi - vlo)
  set l20 = "$&l20"
  set l80 = "$&l80"
  * each edge's second crossing after its first: an edge under way at 32 ns is skipped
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
  echo "nbias_offset_mv_code$c = $&nboff"
  set vpp = "$&vout_mvpp"
  set er = "$&edge_ratio"
  set off_s = "$&nboff"
  destroy all
  if $vpp < vmin
    let vmin = $vpp
  end
  if $er > emax
    let emax = $er
  end
  if abs($off_s) > abs(offmax)
    let offmax = $off_s
  end
end
echo "vout_mvpp = $&vmin"
echo "edge_ratio = $&emax"
echo "nbias_offset_mv = $&offmax"
.endc
.end
