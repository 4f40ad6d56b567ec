rufwakevco phase noise: a Leeson estimate from .noise at mid-tune (code 4, VTUNE 0.54 V)
*==============================================================================
* noise.sp                  Phase-noise estimate inputs (Leeson)
*==============================================================================
.include $ROOT/ip/rufwakevco.spice

*------------------------------------------------------------------- parameters
.param vtk=1.2 vtl=0.3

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
IAC    xdut.tn xdut.tp dc 0 ac 1 pulse(0 100u 10p 10p 10p 80p 1)        ; 1 A across the tank; 10 fC seed

*------------------------------------------------------------------- NBIAS hold
RHOLD  ibias xdut.nbias 1e12                                            ; 3k in the transient

*------------------------------------------------------------------- replica pairs
XRD    rdp   rdn   rdt   0     vco_pair
VRDP   rdp   0     dc {vtk} ac 0.5                                      ; +-0.5 V differential
VRDN   rdn   0     dc {vtk} ac 0.5 180
VRDT   rdt   0     dc {vtl}                                             ; the macro's TAIL
XRC    rcp   rcn   rct   0     vco_pair
VRCP   rcp   0     dc {vtk} ac 0.5                                      ; 0.5 V common mode
VRCN   rcn   0     dc {vtk} ac 0.5
VRCT   rct   0     dc {vtl}

* The enabled tank's loss is its admittance less the pair's negative conductance alone:
* G = Re Y_tot + gm/2, where the replicas at the macro's operating point give
* Re Y_dm = (g_loss - gm)/2 and Re Y_cm = (g_loss + gm)/2, so the pair's own loading
* (output and gate conductance) stays in the tank. Q = f/(2G) dIm(Y_tot)/df. Both are read at
* the oscillating frequency of the settled transient (design review J11).
* The transient holds NBIAS's DC at IBIAS through 3 kOhm, as startup.sp does for its final
* value (J8); .noise runs without it. Its save list is deleted before .noise, which would
* otherwise lose the devices' contributions.

.control
set num_threads=1
*------------------------------------------------------------------- replica bias
op
let vtkv = (v(xdut.tp) + v(xdut.tn)) / 2
let vtlv = v(xdut.xcore.tail)
set vtk_s = "$&vtkv"
set vtl_s = "$&vtlv"
destroy all
alterparam vtk = $vtk_s
alterparam vtl = $vtl_s
reset
*------------------------------------------------------------------- enabled tank
ac lin 801 1.5e9 3.5e9
let yt = 1 / (v(xdut.tp) - v(xdut.tn))
let gt = real(yt)
let bt = imag(yt)
let dbt = deriv(bt)
let gdm = real((i(vrdn) - i(vrdp)) / 2)
let gcm = real(-(i(vrcp) + i(vrcn)) / 2)
set acplot = "$curplot"
*------------------------------------------------------------------- settled oscillation
alter rhold = 3k
save xdut.tp xdut.tn xdut.nbias
tran 2p 100n 0 5p
let vd = v(xdut.tp) - v(xdut.tn)
meas tran vmax max vd from=80n to=100n
meas tran vmin min vd from=80n to=100n
meas tran t1 when vd=0 rise=2 from=80n
meas tran t21 when vd=0 rise=22 from=80n
meas tran nbh avg v(xdut.nbias) from=80n to=100n
let nboff = (nbh - v(xdut.nbias)[0]) * 1e3
let amp = (vmax - vmin) / 2
let f0 = 20 / (t21 - t1)
set f0_s = "$&f0"
set amp_s = "$&amp"
set nboff_s = "$&nboff"
*------------------------------------------------------------------- noise at f0
alter rhold = 1e12
delete all
set sqrnoise
noise v(xdut.tp,xdut.tn) IAC lin 1 $f0_s $f0_s 1
setplot noise1
print all > noise_contrib.txt
*------------------------------------------------------------------- tank at f0
setplot $acplot
meas ac gtot find gt at=$f0_s
meas ac gd find gdm at=$f0_s
meas ac gc find gcm at=$f0_s
meas ac slope find dbt at=$f0_s
let gmh = (gc - gd) / 2
let gtank = gtot + gmh
let rp = 1 / gtank
let qt = $f0_s * slope / (2 * gtank)
let rpair = 2 / (gd + gc)
let gm_ms = 2 * gmh * 1e3
let rpair_k = rpair / 1e3
let f0g = $f0_s / 1e9
echo "amp_v $amp_s" > leeson_in.txt
echo "f0_hz $f0_s" >> leeson_in.txt
echo "rp_ohm $&rp" >> leeson_in.txt
echo "q_tank $&qt" >> leeson_in.txt
echo "pn_amp_v = $amp_s"
echo "pn_f0_ghz = $&f0g"
echo "pn_rp_ohm = $&rp"
echo "pn_q_tank = $&qt"
echo "pn_gm_ms = $&gm_ms"
echo "pn_rp_pair_kohm = $&rpair_k"
echo "nbias_offset_mv = $nboff_s"
.endc
.end
