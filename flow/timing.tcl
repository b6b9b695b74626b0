# Timing of the routed controller at one Liberty corner, run once for each corner

set results $::env(CONTROLLER_RESULTS)
set reports $::env(CONTROLLER_REPORTS)
set corner $::env(CONTROLLER_CORNER)

read_liberty $::env(CONTROLLER_LIB)
read_db $results/6_final.odb

# parasitics
# The platform has one extraction corner and no max or min RC rules, so its values are scaled
# by CONTROLLER_RC_FACTOR, an assumed spread of 11% either way.
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RCX_RULES)
set factor $::env(CONTROLLER_RC_FACTOR)
adjust_rc -res_factor $factor -cc_factor $factor -gndc_factor $factor
write_spef $reports/$corner.spef
read_spef $reports/$corner.spef

read_sdc $::env(CONTROLLER_SDC)
set_propagated_clock [all_clocks]
set_cmd_units -time ns -capacitance pF
set sta_recovery_removal_checks_enabled 1

# reports
check_setup -verbose > $reports/$corner.check_setup.rpt
report_checks -path_delay max -group_path_count 5 -fields {slew cap fanout} \
  -format full_clock_expanded > $reports/$corner.setup.rpt
report_checks -path_delay min -group_path_count 5 -fields {slew cap fanout} \
  -format full_clock_expanded > $reports/$corner.hold.rpt
report_check_types -max_slew -max_capacitance -max_fanout -violators > $reports/$corner.electrical.rpt

puts [format "timing %s setup_slack_ns %.4f" $corner [sta::worst_slack -max]]
puts [format "timing %s hold_slack_ns %.4f" $corner [sta::worst_slack -min]]
