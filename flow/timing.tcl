read_liberty $::env(CORNER_LIB)
read_db $::env(RESULTS_DIR)/6_final.odb
read_spef $::env(RESULTS_DIR)/6_final.spef

set ::clock_tree_built 1
source $::env(SAR_CAL_SDC)

# PATHS
report_checks -path_delay max -format full_clock_expanded -fields {slew cap input_pins} -digits 3 > $::env(PATH_REPORT)
report_checks -path_delay min -format full_clock_expanded -fields {slew cap input_pins} -digits 3 >> $::env(PATH_REPORT)

# SLACK
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

# ANTENNAS
if {$::env(CHECK_ANTENNAS)} {
  check_antennas -report_file $::env(ANTENNA_REPORT)
}
