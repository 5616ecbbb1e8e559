# Routed timing of midlos_seq at one corner

# Load the routed design with this corner's Liberty only
read_db $::env(MIDLOS_ODB)
foreach lib $::env(MIDLOS_LIBS) {
  read_liberty $lib
}
read_sdc $::env(MIDLOS_SDC)
set_propagated_clock [all_clocks]

# Extract and scale to the corner
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(MIDLOS_RULES)
adjust_rc -res_factor $::env(MIDLOS_RES_SCALE) -cc_factor $::env(MIDLOS_CC_SCALE) \
  -gndc_factor $::env(MIDLOS_GNDC_SCALE)
write_spef $::env(MIDLOS_SPEF)
read_spef $::env(MIDLOS_SPEF)

# Write the worst paths and slacks
sta::redirect_file_begin $::env(MIDLOS_REPORT)
puts "corner $::env(MIDLOS_CORNER), resistance x$::env(MIDLOS_RES_SCALE),\
  coupling x$::env(MIDLOS_CC_SCALE), ground capacitance x$::env(MIDLOS_GNDC_SCALE)"
foreach delay {max min} {
  report_checks -path_delay $delay -group_path_count 5 -endpoint_path_count 1 -fields {slew cap} -digits 4
}
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "end of report"
sta::redirect_file_end
