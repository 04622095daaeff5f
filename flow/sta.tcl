# sta.tcl: worst setup and hold slack of the routed trim_sar at the slow and the fast corner,
# with the committed SDC (5 % derate) and the flow's extracted parasitics, clocks propagated.
# Run by flow/run.sh: openroad -exit sta.tcl, with RESULTS_DIR, TRIM_SDC, SLOW_LIB_FILES and
# FAST_LIB_FILES in the environment.  Prints setup_slack_CORNER and hold_slack_CORNER (ns).
define_corners slow fast
foreach corner {slow fast} {
  foreach lib $::env([string toupper $corner]_LIB_FILES) { read_liberty -corner $corner $lib }
}
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(TRIM_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS_DIR)/6_final.spef
report_parasitic_annotation
check_setup -verbose
foreach corner {slow fast} {
  report_checks -path_delay max -scenes $corner -format full_clock -digits 4
  report_checks -path_delay min -scenes $corner -format full_clock -digits 4
  puts [format "setup_slack_%s = %.4f" $corner [sta::worst_slack -max -corner $corner]]
  puts [format "hold_slack_%s = %.4f"  $corner [sta::worst_slack -min -corner $corner]]
}
