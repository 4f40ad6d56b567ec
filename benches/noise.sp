rufwakevco phase noise: a Leeson estimate from .noise at mid-tune (code 4, VTUNE 0.54 V)
* Stretch row phase_noise: pn_1mhz_dbc, an ESTIMATE (Leeson's formula, not a phase-noise
* simulation), computed by benches/measure/leeson.py from what this deck writes:
*  1. a transient from the enabled operating point (EN high, bias settled, BOOST low) with a
*     1 mV differential seed: the settled differential amplitude and the frequency f0;
*  2. .noise at that operating point at the tank's resonance, output V(TP,TN): every device's
*     contribution; the noise factor F is the total over the part from the passive losses;
*  3. .ac of the passive tank (EN low): its parallel resistance Rp and loaded Q.
* They run in the order 3, 2, 1 (a save list for the transient would starve .noise).
.include $ROOT/ip/vco_core.spice
.include $ROOT/ip/rufwakevco.spice

VDD vdd 0 {vdd}
VEN en 0 {vdd}
IREF vdd ibias dc 50u
VTUNE vtune 0 0.54
VB2 b2 0 {vdd}
VB1 b1 0 0
VB0 b0 0 0
XDUT vdd 0 en b2 b1 b0 vtune ibias outp outn rufwakevco
CLP outp 0 200f
CLN outn 0 200f
* differential test current for .noise and .ac; in the transient, a 10 fC kick that seeds
* the symmetric oscillator (it starts only from an asymmetry)
IAC xdut.tp xdut.tn dc 0 ac 1 pulse(0 100u 10p 10p 10p 80p 1)

.control
set num_threads=1
let vsup = @vdd[dc]
* 3. the passive tank (EN low, IBIAS 0): Rp at resonance, loaded Q from the -3 dB points
alter VEN dc=0
alter IREF dc=0
ac lin 801 1.5e9 3.5e9
let zm = mag(v(xdut.tp) - v(xdut.tn))
meas ac rp max zm
let zc = rp / sqrt(2)
meas ac flo when zm=zc rise=1
meas ac fhi when zm=zc fall=1
let fres = sqrt(flo * fhi)
let qt = fres / (fhi - flo)
* plain variables outlive the plot of their analysis
set rp_s = "$&rp"
set qt_s = "$&qt"
set fres_s = "$&fres"
* 2. noise at the enabled operating point, at the tank's resonance
alter VEN dc=$&vsup
alter IREF dc=50u
set sqrnoise
noise v(xdut.tp,xdut.tn) IAC lin 1 $&fres $&fres 1
setplot noise1
print all > noise_contrib.txt
* 1. the settled oscillation from the enabled operating point
save xdut.tp xdut.tn
tran 2p 100n 0 5p
let vd = v(xdut.tp) - v(xdut.tn)
meas tran vmax max vd from=80n to=100n
meas tran vmin min vd from=80n to=100n
meas tran t1 when vd=0 rise=2 from=80n
meas tran t21 when vd=0 rise=22 from=80n
let amp = (vmax - vmin) / 2
let f0 = 20 / (t21 - t1)
let f0g = f0 / 1e9
echo "amp_v $&amp" > leeson_in.txt
echo "f0_hz $&f0" >> leeson_in.txt
echo "rp_ohm $rp_s" >> leeson_in.txt
echo "q_tank $qt_s" >> leeson_in.txt
echo "fres_hz $fres_s" >> leeson_in.txt
echo "pn_amp_v = $&amp"
echo "pn_f0_ghz = $&f0g"
echo "pn_rp_ohm = $rp_s"
echo "pn_q_tank = $qt_s"
.endc
.end
