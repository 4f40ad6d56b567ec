rufwakevco phase noise: a Leeson estimate from .noise at mid-tune (code 4, VTUNE 0.54 V)
* Stretch row phase_noise: pn_1mhz_dbc, an ESTIMATE (Leeson's formula, not a phase-noise
* simulation), computed by benches/measure/leeson.py from what this deck writes:
*  1. a transient from the enabled operating point (EN high, bias settled, BOOST low) with a
*     1 mV differential seed: the settled differential amplitude and the frequency f0;
*  2. .noise at that operating point at f0, output V(TP,TN): every device's contribution;
*     the noise factor F is the total over the part from the passive losses (resistors);
*  3. .ac of the passive tank (EN low): its parallel resistance Rp and loaded Q at f0.
.include $ROOT/ip/vco_core.spice
.include $ROOT/ip/rufwakevco.spice

VDD vdd 0 {vdd}
VEN en 0 {vdd}
IREF vdd ibias 50u
VTUNE vtune 0 0.54
VB2 b2 0 {vdd}
VB1 b1 0 0
VB0 b0 0 0
XDUT vdd 0 en b2 b1 b0 vtune ibias outp outn rufwakevco
CLP outp 0 200f
CLN outn 0 200f
* differential test current for .noise and .ac (0 A in the transient)
IAC xdut.tp xdut.tn dc 0 ac 1
.ic v(xdut.tp)={vdd+0.5m} v(xdut.tn)={vdd-0.5m}

.control
set num_threads=1
save xdut.tp xdut.tn
tran 2p 100n 0 5p
let vd = v(xdut.tp) - v(xdut.tn)
meas tran vmax max vd from=80n to=100n
meas tran vmin min vd from=80n to=100n
meas tran t1 when vd=0 rise=2 from=80n
meas tran t21 when vd=0 rise=22 from=80n
let amp = (vmax - vmin) / 2
let f0 = 20 / (t21 - t1)
echo "pn_amp_v = $&amp"
let f0g = f0 / 1e9
echo "pn_f0_ghz = $&f0g"
echo "amp_v $&amp" > leeson_in.txt
echo "f0_hz $&f0" >> leeson_in.txt
set sqrnoise
noise v(xdut.tp,xdut.tn) IAC lin 1 $&f0 $&f0 1
setplot noise1
print all > noise_contrib.txt
alter VEN dc=0
alter IREF dc=0
let fa = f0 * 0.8
let fb = f0 * 1.2
ac lin 801 $&fa $&fb
let zm = mag(v(xdut.tp) - v(xdut.tn))
meas ac rp max zm
meas ac fres when zm=rp
let zc = rp / sqrt(2)
meas ac flo when zm=zc rise=1
meas ac fhi when zm=zc fall=1
let qt = fres / (fhi - flo)
echo "rp_ohm $&rp" >> leeson_in.txt
echo "q_tank $&qt" >> leeson_in.txt
echo "fres_hz $&fres" >> leeson_in.txt
echo "pn_rp_ohm = $&rp"
echo "pn_q_tank = $&qt"
.endc
.end
