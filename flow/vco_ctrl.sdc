# ==============================================================================
# vco_ctrl.sdc               Clock, ports and derate of vco_ctrl
# ==============================================================================
# Read by the flow, and again with ::clock_tree_built set once the tree exists.

# ------------------------------------------------------------------- clock
create_clock -name clk -period 31.25 [get_ports clk]             ;# 32 MHz reference
set_clock_uncertainty -setup 0.20 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# ------------------------------------------------------------------- derate
set_timing_derate -early 0.95                                   ;# 5%, cells and nets
set_timing_derate -late 1.05

# ------------------------------------------------------------------- drive, load
set inputs [get_ports {rst_n en_req band_wr band[*]}]
set outputs [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports clk]
set_driving_cell -lib_cell sg13g2_dfrbp_1 -from_pin CLK -pin Q $inputs ;# the receiver's registers
set_load 0.010 $outputs                                          ;# inv_1 gate, 40 um of wire

# ------------------------------------------------------------------- port budgets
# Counted from the mean clock arrival at the registers once the tree is built: the
# receiver's registers, and its reset synchroniser for rst_n, sit on the same clock.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set_input_delay  {*}$outside -max 3.0  $inputs                  ;# clock to Q, wire, margin
set_input_delay  {*}$outside -min 0.1  $inputs                  ;# fastest clock to Q
set_output_delay {*}$outside -max 10.0 $outputs                 ;# inverters ahead of the macro, settling
set_output_delay {*}$outside -min 0.0  $outputs                 ;# no register captures them
