rufwakevco tune: oscillation frequency over the 8 bank codes at VTUNE 0 and 1.08 V
*==============================================================================
* tune.sp                   Tuning range of each bank code, settled
*==============================================================================
.include $ROOT/ip/rufwakevco.spice

*------------------------------------------------------------------- parameters
.param vt=0 b0v=0 b1v=0 b2v=0

*------------------------------------------------------------------- supply, reference
VDD    vdd   0     {vdd}
IIB    vdd   ibias 50u                                                  ; on with EN

*------------------------------------------------------------------- drivers
VENB   enb   0     0                                                    ; enabled from t = 0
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
IKICK  xdut.tn xdut.tp dc 0 ac 1 pwl(0 0 5p 30m 20p 30m 25p 0)          ; 0.6 pC kick, AC probe
.save v(xdut.tp) v(xdut.tn) v(vtune) v(xdut.nbias)

*------------------------------------------------------------------- NBIAS hold
RHOLD  ibias xdut.nbias 3k                                              ; settles in ~10 ns

* A .ic on TP/TN would drive ~75 mA through the coil (it shorts TP to TN at DC), so a
* 20 ps charge kick near the final swing starts each point.
* RHOLD holds NBIAS's DC at IBIAS, the gate filter's settled state with the tank running,
* as startup.sp does for its final value (design review J8); it carries no DC current.

.control
set num_threads=1
*------------------------------------------------------------------- resonance, small signal (R1)
alterparam vt = 1.08
reset
ac lin 601 1.5e9 4.5e9
let zi = imag(v(xdut.tp) - v(xdut.tn))
meas ac fres_hi when zi=0 cross=1
set fres_hi = "$&fres_hi"
destroy all
alterparam vt = 0
alterparam b0v = 1
alterparam b1v = 1
alterparam b2v = 1
reset
ac lin 601 1.5e9 4.5e9
let zi = imag(v(xdut.tp) - v(xdut.tn))
meas ac fres_lo when zi=0 cross=1
set fres_lo = "$&fres_lo"
destroy all
let lcoil = 4.0e-9
let c_fixed_ff = 1e15 / ((2*pi*$fres_hi)^2 * lcoil)
let c_max_ff = 1e15 / ((2*pi*$fres_lo)^2 * lcoil)
let f_res_hi_ghz = $fres_hi / 1e9
let f_res_lo_ghz = $fres_lo / 1e9
echo "c_fixed_ff = $&c_fixed_ff"
echo "c_max_ff = $&c_max_ff"
echo "f_res_hi_ghz = $&f_res_hi_ghz"
echo "f_res_lo_ghz = $&f_res_lo_ghz"

*------------------------------------------------------------------- 16 settled points
let flo = vector(8)
let fhi = vector(8)
let npts = 0
let amp_max = 0
let amp_min = 1e30
let ox_max = 0
let rip_max = 0
let offmax = 0
let code = 0
while code < 8
  let b0 = code % 2
  let b1 = floor(code / 2) % 2
  let b2 = floor(code / 4) % 2
  alterparam b0v = $&b0
  alterparam b1v = $&b1
  alterparam b2v = $&b2
  let k = 0
  while k < 2
    let vtv = 1.08 * k
    alterparam vt = $&vtv
    reset
    tran 4p 30n 0 4p
    let vd = v(xdut.tp) - v(xdut.tn)
    meas tran ta when vd=0 rise=1 td=20n
    meas tran tb when vd=0 rise=21 td=20n
    let f = 20 / (tb - ta)
    set fval = "$&f"
    meas tran vdpp pp vd from=20n to=30n
    let ox = v(xdut.tp) - v(vtune)
    meas tran oxp max ox from=20n to=30n
    let ox = v(xdut.tn) - v(vtune)
    meas tran oxn max ox from=20n to=30n
    meas tran vtpp pp v(vtune) from=20n to=30n
    meas tran nbh avg v(xdut.nbias) from=20n to=30n
    let nboff = (nbh - v(xdut.nbias)[0]) * 1e3
    set off_s = "$&nboff"
    let apk = vdpp / 2 * 1e3
    let oxm = oxp
    if oxn > oxm
      let oxm = oxn
    end
    set apk_s = "$&apk"
    set oxm_s = "$&oxm"
    let rip = vtpp * 1e3
    set rip_s = "$&rip"
    echo "oxide_v_code{$&code}_vt{$&k} = $&oxm"
    echo "nbias_offset_mv_code{$&code}_vt{$&k} = $off_s"
    destroy all
    if $apk_s > amp_max
      let amp_max = $apk_s
    end
    if $apk_s < amp_min
      let amp_min = $apk_s
    end
    if $oxm_s > ox_max
      let ox_max = $oxm_s
    end
    if $rip_s > rip_max
      let rip_max = $rip_s
    end
    if abs($off_s) > abs(offmax)
      let offmax = $off_s
    end
    if k eq 0
      let flo[code] = $fval
    else
      let fhi[code] = $fval
    end
    let npts = npts + 1
    let k = k + 1
  end
  let code = code + 1
end

*------------------------------------------------------------------- figures
let f_low_ghz = 1e30
let f_high_ghz = 0
let overlap_min_mhz = 1e30
let overlap_min_code = -1
let code = 0
while code < 8
  let lo = flo[code] / 1e9
  let hi = fhi[code] / 1e9
  let kv = (fhi[code] - flo[code]) / 1e6 / 1.08
  set c = "$&code"
  echo "lo_ghz_code$c = $&lo"
  echo "hi_ghz_code$c = $&hi"
  echo "kvco_mhz_v_code$c = $&kv"
  if lo < f_low_ghz
    let f_low_ghz = lo
  end
  if hi > f_high_ghz
    let f_high_ghz = hi
  end
  if code < 7
    let nxt = code + 1
    let top = fhi[code]
    if fhi[nxt] < top
      let top = fhi[nxt]
    end
    let bot = flo[code]
    if flo[nxt] > bot
      let bot = flo[nxt]
    end
    let ov = (top - bot) / 1e6
    if ov < overlap_min_mhz
      let overlap_min_mhz = ov
      let overlap_min_code = code
    end
  end
  let code = code + 1
end
echo "tune_points = $&npts"
echo "amp_max_mv = $&amp_max"
echo "amp_min_mv = $&amp_min"
echo "peak_var_oxide_v = $&ox_max"
echo "vtune_ripple_mvpp = $&rip_max"
echo "nbias_offset_mv = $&offmax"
echo "f_low_ghz = $&f_low_ghz"
echo "f_high_ghz = $&f_high_ghz"
echo "overlap_min_mhz = $&overlap_min_mhz"
echo "overlap_min_code = $&overlap_min_code"
.endc
.end
