rufwakevco phase noise: a Leeson estimate from .noise at mid-tune (code 4, VTUNE 0.54 V)
*==============================================================================
* noise.sp                  Phase-noise estimate inputs (Leeson)
*==============================================================================
.include $ROOT/ip/rufwakevco.spice

*------------------------------------------------------------------- supply, reference
VDD    vdd   0     {vdd}
IREF   vdd   ibias dc 50u

*------------------------------------------------------------------- drivers
VENB   enb   0     dc 0                                                 ; enabled
XDEN   en    enb   vdd   0     sg13g2_inv_1                             ; standard-cell output
VB2B   b2b   0     0                                                    ; code 4
VB1B   b1b   0     {vdd}
VB0B   b0b   0     {vdd}
XDB2   b2    b2b   vdd   0     sg13g2_inv_1
XDB1   b1    b1b   vdd   0     sg13g2_inv_1
XDB0   b0    b0b   vdd   0     sg13g2_inv_1
VVT    vtsrc 0     0.54                                                 ; mid-tune
RLF    vtsrc vtune 10k                                                  ; loop filter output
CLF    vtune 0     10p

*------------------------------------------------------------------- macro, load
XDUT   vdd   0     en    b2    b1    b0    vtune ibias outp  outn  rufwakevco
CLP    outp  0     200f                                                 ; mixer LO port
CLN    outn  0     200f
IAC    xdut.tp xdut.tn dc 0 ac 1 pulse(0 100u 10p 10p 10p 80p 1)        ; probe; 10 fC seed

* The three analyses run passive tank, noise, transient: a transient's save list would
* starve .noise of its contributions.

.control
set num_threads=1
let vsup = @vdd[dc]
*------------------------------------------------------------------- passive tank: Rp, Q
alter VENB dc=$&vsup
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
*------------------------------------------------------------------- noise at resonance
alter VENB dc=0
alter IREF dc=50u
set sqrnoise
noise v(xdut.tp,xdut.tn) IAC lin 1 $&fres $&fres 1
setplot noise1
print all > noise_contrib.txt
*------------------------------------------------------------------- settled oscillation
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
