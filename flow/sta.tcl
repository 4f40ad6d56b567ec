# ==============================================================================
# sta.tcl                    Routed vco_ctrl timed at one corner
# ==============================================================================
# openroad -exit flow/sta.tcl, with VCO_STA_LIBS, VCO_STA_RESULTS and VCO_STA_OUT set.

set results $::env(VCO_STA_RESULTS)

# ------------------------------------------------------------------- design, parasitics
foreach lib $::env(VCO_STA_LIBS) { read_liberty $lib }
read_db $results/6_final.odb
read_spef $results/6_final.spef
set ::clock_tree_built 1
read_sdc $::env(VCO_CTRL_SDC)
# The SDC's loads are annotated after the first SPEF: read it again so they are timed.
read_spef $results/6_final.spef

# ------------------------------------------------------------------- annotation
# A driver may lack parasitics only where nothing loads it (the tree's dummy loads).
sta::redirect_string_begin
report_parasitic_annotation -report_unannotated
set annotation [sta::redirect_string_end]
puts $annotation
if {![regexp {Found 0 partially unannotated drivers} $annotation]} {
  error "sta.tcl: partially annotated nets"
}
foreach line [split $annotation "\n"] {
  if {![regexp {^\s+(\S+)$} $line -> pin]} continue
  set net [get_nets -quiet -of_objects [get_pins $pin]]
  if {$net eq ""} continue
  set loads [get_pins -quiet -of_objects $net -filter "direction==input"]
  if {[llength $loads] || [llength [get_ports -quiet -of_objects $net]]} {
    error "sta.tcl: $pin drives a net with no parasitics"
  }
}

# ------------------------------------------------------------------- checks
check_setup -verbose
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
set setup [worst_slack -max]
set hold  [worst_slack -min]
foreach value [list $setup $hold] {
  if {![string is double -strict $value] || abs($value) > 1e6} {
    error "sta.tcl: no constrained path ($value)"
  }
}

# ------------------------------------------------------------------- cells
set block [ord::get_db_block]
set dbu [[ord::get_db_tech] getDbUnitsPerMicron]
set count 0
set area 0.0
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if {[$master isFiller]} continue
  incr count
  set area [expr {$area + double([$master getWidth]) * [$master getHeight] / $dbu / $dbu}]
}
set die [$block getDieArea]
set die_area [expr {double([$die dx]) * [$die dy] / $dbu / $dbu}]

set out [open $::env(VCO_STA_OUT) w]
puts $out [format "setup %.4f\nhold %.4f\ncells %d\narea %.1f\ndie %.1f" $setup $hold $count $area $die_area]
close $out
