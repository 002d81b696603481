# One corner a session, so that no delay of the other corner is mixed in.
read_liberty $::env(LIBERTY)
read_db $::env(ODB)
read_sdc $::env(SDC)
read_spef $::env(SPEF)
set_propagated_clock [all_clocks]

# REPORTS
set fields {slew cap input_pins}
report_checks -path_delay max -format full_clock_expanded -fields $fields -digits 4 > $::env(REPORT)_setup.rpt
report_checks -path_delay min -format full_clock_expanded -fields $fields -digits 4 > $::env(REPORT)_hold.rpt
report_check_types -max_slew -max_capacitance -max_fanout -violators > $::env(REPORT)_electrical.rpt
report_parasitic_annotation
check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops -generated_clocks \
  > $::env(REPORT)_check_setup.rpt

# FIGURES
puts "setup_slack = [format %.4f [worst_slack -max]]"
puts "hold_slack = [format %.4f [worst_slack -min]]"
