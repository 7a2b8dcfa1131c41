# ONE CORNER, ROUTED PARASITICS
read_db $::env(FLOW_ODB)
read_liberty $::env(FLOW_LIBERTY)
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(FLOW_SPEF)

# DERATES
foreach kind {-cell_delay -net_delay} {
  set_timing_derate -early $kind 0.95
  set_timing_derate -late $kind 1.05
}
set sta_recovery_removal_checks_enabled 1

# REPORT
puts "corner = $::env(FLOW_CORNER)"
puts "liberty = $::env(FLOW_LIBERTY)"
puts "== units"
report_units
puts "== check"
check_setup -verbose
puts "== setup"
report_checks -path_delay max -digits 4
report_worst_slack -max -digits 4
puts "== hold"
report_checks -path_delay min -digits 4
report_worst_slack -min -digits 4
puts "== end"
