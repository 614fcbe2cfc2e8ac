# Timing of the routed tx_digital at one corner, and its power when POWER_REPORT is set
foreach lib $::env(CORNER_LIB_FILES) {
  read_liberty $lib
}
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(RESULTS_DIR)/6_final.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]

# Corner, units and clocks
puts "corner $::env(CORNER_NAME)"
foreach lib [get_libs *] {
  puts "library [get_name $lib]"
}
report_units
report_clock_properties

# Slack
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3
report_checks -path_delay max -group_path_count 1 -format end
report_checks -path_delay min -group_path_count 1 -format end

source [file join [file dirname [info script]] word_capture.tcl]

# Slew, capacitance and fanout
# A check with no violator prints nothing, so each list is fenced and closed by its count.
foreach check {max_slew max_capacitance max_fanout} {
  puts "violators $check"
  report_check_types -$check -violators -digits 3 -no_line_splits
  puts "violator count $check [sta::${check}_violation_count]"
}

# Constraints as read, for the derate
write_sdc -no_timestamp $::env(CORNER_SDC)

check_antennas

# Power
# In traffic the data input carries random words and toggles on half the word-clock
# cycles. Reset, the register port, the comparator and the loopback word are still, and
# OpenSTA propagates the activity of every inner net from these. A PRBS check adds random
# words on loopback_i. The activity can only be set once the timing graph exists, so
# this comes after the timing reports.
if { [info exists ::env(POWER_REPORT)] } {
  set_power_activity -input -activity 0
  set_power_activity -input_ports [get_ports {word_i[*]}] -activity 0.5 -duty 0.5 -clock [get_clocks wclk]
  puts "power traffic"
  report_power -digits 4

  set_power_activity -input_ports [get_ports {loopback_i[*]}] -activity 0.5 -duty 0.5 -clock [get_clocks wclk]
  puts "power prbs_check"
  report_power -digits 4
}
