* leeson case: noise.sp's top level as signoff writes it, the core flat as extracted
.include cells.spice
.option seed=1
.temp 27
.param vdd=1.2
VDD    vdd   0     {vdd}
IREF   vdd   ibias dc 50u
VENB   enb   0     dc 0
XDEN   en    enb   vdd   0     sg13g2_inv_1
VB0B   b0b   0     {vdd}
XDB0   b0    b0b   vdd   0     sg13g2_inv_1
VVT    vtsrc 0     0.54
RLF    vtsrc vtune 10k
CLF    vtune 0     10p
XDUT   vdd   0     en    b0    vtune ibias outp  outn  rufwakevco
IAC    xdut.tn xdut.tp dc 0 ac 1
RHOLD  ibias xdut.nbias 1e12
XRD    rdp   rdn   rdt   0     vco_pair
VRDP   rdp   0     dc 1.2 ac 0.5
VRDN   rdn   0     dc 1.2 ac 0.5 180
VRDT   rdt   0     dc 0.3
.control
op
noise v(xdut.tp,xdut.tn) IAC lin 1 2.4e9 2.4e9 1
.endc
.end
