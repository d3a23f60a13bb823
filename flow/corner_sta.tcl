foreach lib $::env(COUNTER_LIBS) {
  read_liberty $lib
}
read_db $::env(COUNTER_ODB)
read_sdc $::env(COUNTER_SDC)
set_propagated_clock [all_clocks]

# parasitics at this corner's rules
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(COUNTER_RULES)
write_spef $::env(COUNTER_SPEF)
read_spef $::env(COUNTER_SPEF)

# reports
set report $::env(COUNTER_REPORT)
report_checks -path_delay max -group_path_count 5 -format full_clock_expanded \
  -fields {slew cap fanout} -digits 3 > $report
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded \
  -fields {slew cap fanout} -digits 3 >> $report
report_check_types -max_slew -max_capacitance -violators >> $report

# figures
puts "constraints_clean [check_setup -verbose]"
puts "setup_slack [format %.4f [sta::worst_slack -max]]"
puts "hold_slack [format %.4f [sta::worst_slack -min]]"
puts "slew_violations [sta::max_slew_violation_count]"
puts "cap_violations [sta::max_capacitance_violation_count]"
puts "registers [llength [all_registers]]"
