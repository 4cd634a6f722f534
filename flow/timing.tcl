# libraries and routed design
define_corners {*}$::env(CORNERS)
foreach corner $::env(CORNERS) {
  foreach lib $::env([string toupper $corner]_LIB_FILES) {
    read_liberty -corner $corner $lib
  }
}
read_db $::env(RESULTS_DIR)/6_final.odb

# constraints and parasitics
set ::clock_tree_built 1
read_sdc $::env(LOGIC_SDC)
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05
read_spef $::env(RESULTS_DIR)/6_final.spef
report_parasitic_annotation -report_unannotated
check_setup -verbose

# worst slack per corner
set figures [open $::env(TIMING_FIGURES) w]
foreach corner $::env(CORNERS) {
  report_checks -path_delay min_max -corner $corner -fields {slew capacitance} -digits 3 \
    > $::env(REPORTS_DIR)/timing_$corner.rpt
  puts $figures "setup_slack_${corner}_ns [sta::worst_slack -corner $corner -max]"
  puts $figures "hold_slack_${corner}_ns [sta::worst_slack -corner $corner -min]"
}
close $figures
