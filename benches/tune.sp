rufwakevco tune: oscillation frequency over the 8 bank codes at VTUNE 0 and 1.08 V
* Rows coverage_low, coverage_high, coverage_overlap; design review R1, R7, R10.
* Each of the 16 points starts from the enabled operating point (EN high from t = 0: the bias
* and the tail's filter are settled, and the one-shot's delay node is high, so BOOST is low)
* and gets the tank's amplitude from a 20 ps differential charge kick at t = 0 (IKICK, 0.6 pC:
* ~0.55 V differential peak on ~1.1 pF, near the final amplitude). A .ic on TP/TN would not
* do: the coil shorts TP to TN at DC, so the held operating point drives ~75 mA through the
* coil's resistance and the tank starts with ten times its final energy.
* After 30 ns of settling, the frequency is 20 periods over the time between the 1st and
* 21st rising zero crossing of V(TP)-V(TN) (linear interpolation between time points, 4 ps
* apart: under 0.01% error at 2.4 GHz).
* R1: an AC run of the macro with the oscillator at its operating point (no kick, small
* signal) finds the tank's resonance at code 0, VTUNE 1.08 V and at code 7, VTUNE 0; the
* tank capacitance is 1 / ((2 pi f)^2 L) with the coil's 4.0 nH.
* Prints: f_low_ghz, f_high_ghz, overlap_min_mhz and overlap_min_code (the lower code of the
* pair), each code's range (lo_ghz_codeK at VTUNE 0, hi_ghz_codeK at 1.08 V, kvco_mhz_v_codeK),
* c_fixed_ff, c_max_ff, f_res_lo_ghz, f_res_hi_ghz, tune_points (16 when all measured), and
* over the 16 settled points the largest and smallest differential peak (amp_max_mv,
* amp_min_mv) and the largest voltage across the varactor's thin oxide, max(V(TP), V(TN)) -
* V(VTUNE) (peak_var_oxide_v, design review R5: its worst is code 0 at VTUNE 0, which the
* start-up bench does not run; the boost's few per cent come on top there, in startup.sp).
.include $ROOT/ip/vco_core.spice
.include $ROOT/ip/rufwakevco.spice

.param vt=0 b0v=0 b1v=0 b2v=0
VDD vdd 0 {vdd}
VEN en 0 {vdd}
VB0 b0 0 {b0v*vdd}
VB1 b1 0 {b1v*vdd}
VB2 b2 0 {b2v*vdd}
VVT vtune 0 {vt}
* the receiver's 50 uA reference, on with EN (EN is high throughout)
IIB vdd ibias 50u
XDUT vdd 0 en b2 b1 b0 vtune ibias outp outn rufwakevco
* mixer model: 200 fF per side to VSS (architecture)
CLP outp 0 200f
CLN outn 0 200f
* amplitude kick: 0.6 pC from TN into TP at t = 0, then open; AC source for the R1 run
IKICK xdut.tn xdut.tp dc 0 ac 1 pwl(0 0 5p 30m 20p 30m 25p 0)
.save v(xdut.tp) v(xdut.tn) v(vtune)

.control
set num_threads=1
* --- R1: small-signal resonance at both ends of the range (coil 4.0 nH differential)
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

* --- 16 transient points
let flo = vector(8)
let fhi = vector(8)
let npts = 0
let amp_max = 0
let amp_min = 1e30
let ox_max = 0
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
    tran 4p 40n 0 4p
    let vd = v(xdut.tp) - v(xdut.tn)
    meas tran ta when vd=0 rise=1 td=30n
    meas tran tb when vd=0 rise=21 td=30n
    let f = 20 / (tb - ta)
    set fval = "$&f"
    * settled differential peak, and the varactor's oxide: the gate on VTUNE, the channel on TP/TN
    meas tran vdpp pp vd from=30n to=40n
    let ox = v(xdut.tp) - v(vtune)
    meas tran oxp max ox from=30n to=40n
    let ox = v(xdut.tn) - v(vtune)
    meas tran oxn max ox from=30n to=40n
    let apk = vdpp / 2 * 1e3
    let oxm = oxp
    if oxn > oxm
      let oxm = oxn
    end
    set apk_s = "$&apk"
    set oxm_s = "$&oxm"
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

* --- figures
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
echo "f_low_ghz = $&f_low_ghz"
echo "f_high_ghz = $&f_high_ghz"
echo "overlap_min_mhz = $&overlap_min_mhz"
echo "overlap_min_code = $&overlap_min_code"
.endc
.end
