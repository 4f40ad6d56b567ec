rufwakevco logic: the model's final envelope at each bank code
*==============================================================================
* model_final.sp            Model from power-down, 8 codes
*==============================================================================
* Run by run.py in its folder, beside rufwakevco.osdi.

.param vdd=1.2 b2v=0 b1v=0 b0v=0

*------------------------------------------------------------------- supply, reference
VDD    vdd   0     {vdd}
VEN    ena   0     pwl(0 0 5n 0 5.1n {vdd})                            ; EN rises at 5 ns
GIB    vdd   ibias ena   0     {50u/vdd}                                ; 50 uA with EN
VB2    b2a   0     {vdd*b2v}
VB1    b1a   0     {vdd*b1v}
VB0    b0a   0     {vdd*b0v}
VVT    vtsrc 0     0.54                                                 ; mid-tune, as spec:model
RLF    vtsrc vtune 10k                                                  ; loop filter output
CLF    vtune 0     10p

*------------------------------------------------------------------- model, load
NDUT   vdd   0     ena   b2a   b1a   b0a   vtune ibias outp  outn  vcomodel
.model vcomodel rufwakevco
CLP    outp  0     200f                                                 ; mixer LO port
CLN    outn  0     200f

.control
pre_osdi rufwakevco.osdi
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach c 0 1 2 3 4 5 6 7
  let b0 = $c % 2
  let b1 = floor($c / 2) % 2
  let b2 = floor($c / 4) % 2
  alterparam b0v = $&b0
  alterparam b1v = $&b1
  alterparam b2v = $&b2
  reset
  tran 20p 800n 0 20p
  let vd = v(outp) - v(outn)
  wrdata final_code{$c}.txt vd
  destroy all
end
.endc
.end
