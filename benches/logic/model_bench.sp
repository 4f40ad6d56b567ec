rufwakevco logic: vco_ctrl in d_cosim driving the macro's model
*==============================================================================
* model_bench.sp            vco_ctrl around the model, one stimulus
*==============================================================================
* Run by run.py in its folder, beside stim.txt, run.inc (tstop), vco_ctrl.vvp and
* rufwakevco.osdi.
.include run.inc

.param vdd=1.2

*------------------------------------------------------------------- stimulus, controller
ASTIM  [clk rst_n en_req band_wr band2 band1 band0] stim
.model stim d_source input_file="stim.txt"
ACTRL  [clk rst_n en_req band_wr band2 band1 band0] [en b2 b1 b0 ready] ctrl
.model ctrl d_cosim simulation="ivlng" sim_args=["vco_ctrl.vvp"]

*------------------------------------------------------------------- bridges
ADAC   [en b2 b1 b0] [ena b2a b1a b0a] dac
.model dac dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p

*------------------------------------------------------------------- supply, reference
VDD    vdd   0     {vdd}
GIB    vdd   ibias ena   0     {50u/vdd}                                ; 50 uA with EN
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
tran 20p $&tstop 0 20p
eprvcd clk rst_n en_req band_wr band2 band1 band0 en b2 b1 b0 ready > cosim.vcd
let vd = v(outp) - v(outn)
wrdata vd.txt vd
.endc
.end
