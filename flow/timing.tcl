# ONE CORNER, ITS OWN RC
# The routed design is extracted again with the kit's OpenRCX rules for the corner (maximum RC with the slow
# Liberty, minimum with the fast one), since the stock flow's SPEF holds nominal RC only.
read_db $::env(FLOW_ODB)
read_liberty $::env(FLOW_LIBERTY)
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
define_process_corner -ext_model_index 0 $::env(FLOW_CORNER)
extract_parasitics -ext_model_file $::env(FLOW_RC_RULES)
write_spef $::env(FLOW_SPEF)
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
puts "rc_rules = $::env(FLOW_RC_RULES)"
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
