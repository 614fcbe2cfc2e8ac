###############################################################################
# Created by write_sdc
###############################################################################
current_design tx_digital
###############################################################################
# Timing Constraints
###############################################################################
create_clock -name ck2 -period 500.0000 [get_ports {ck2_i}]
set_propagated_clock [get_clocks {ck2}]
create_generated_clock -name wclk -source [get_ports {ck2_i}] -divide_by 2 [get_pins {_2283_/Y}]
set_propagated_clock [get_clocks {wclk}]
set_input_delay 0.0000 -clock [get_clocks {wclk}] -min -add_delay -reference_pin [get_ports {wclk_o}] [get_ports {cmp_out_i}]
set_input_delay 200.0000 -clock [get_clocks {wclk}] -max -add_delay -reference_pin [get_ports {wclk_o}] [get_ports {cmp_out_i}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
###############################################################################
# Design Rules
###############################################################################
set_max_fanout 32.0000 [current_design]
