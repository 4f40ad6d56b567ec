* powerdown case: the macro's instance line as powerdown.sp writes it
VDD    vdd   0     1.32
VPIN   vdd   vddm  0
IREF   vdd   ibias 50u
XDUT   vddm  0     en    b2    b1    b0    vtune ibias outp  outn  rufwakevco
XC_TAIL ibiasc en boostc b2 b1 b0 tailc nbiasc vdd_tail 0 vco_tail
.end
