# ==============================================================================
# config.mk                  vco_ctrl in the stock flow, ihp-sg13g2
# ==============================================================================
VCO_FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
VCO_ROOT     := $(abspath $(VCO_FLOW_DIR)/..)
VCO_LIB      := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

# ------------------------------------------------------------------- design
export DESIGN_NAME        = vco_ctrl
export DESIGN_NICKNAME    = vco_ctrl
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(VCO_ROOT)/rtl/vco_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(VCO_FLOW_DIR)/vco_ctrl.sdc
export VCO_CTRL_SDC       = $(VCO_FLOW_DIR)/vco_ctrl.sdc

# ------------------------------------------------------------------- corners
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(VCO_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(VCO_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES  = $(VCO_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export LIB_FILES      = $(TYP_LIB_FILES)

# ------------------------------------------------------------------- floorplan
# the stock grid's TopMetal straps fail on a core 52.9 um wide (PDN-0185)
export CORE_UTILIZATION = 25
export MAKE_TRACKS      = $(VCO_FLOW_DIR)/tracks.tcl

# ------------------------------------------------------------------- timing repair
# hold repaired to 100 ps, on the tree in POST_CTS_TCL
export HOLD_SLACK_MARGIN      = 0.10
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(VCO_FLOW_DIR)/post_cts.tcl

# ------------------------------------------------------------------- clock tree
# Liberty's fanout limit of 8, at the leaves and at the root
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ------------------------------------------------------------------- route, fill
export FASTROUTE_TCL = $(VCO_FLOW_DIR)/fastroute.tcl
# no decap cells
export FILL_CELLS    = sg13g2_fill_1 sg13g2_fill_2
