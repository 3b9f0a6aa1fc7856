read_db $::env(RESULTS_DIR)/6_final.odb
define_corners slow fast
read_liberty -corner slow $::env(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $::env(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
read_sdc [file join [file dirname [info script]] rx_ctrl.sdc]
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]

# unconstrained ports or endpoints would make the slacks meaningless
check_setup -verbose > $::env(REPORTS_DIR)/check_setup.rpt

foreach corner {slow fast} {
  report_checks -path_delay min_max -corner $corner -format full_clock_expanded
  puts [format "setup_slack_%s_ns = %.4f" $corner [sta::worst_slack -max -corner $corner]]
  puts [format "hold_slack_%s_ns = %.4f" $corner [sta::worst_slack -min -corner $corner]]
}
