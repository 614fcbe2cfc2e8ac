# tx_digital constraints, in ps and fF
current_design tx_digital

# Clocks
# A generated clock has no period until the timing graph is built, so the word period
# is written out for the port budgets.
set clk_period 500
set word_period [expr {2 * $clk_period}]
create_clock -name ck2 -period $clk_period [get_ports ck2_i]

# The word clock is made on the gate that ser16to8 puts after its divider flop. Inverters
# between that gate and wclk_o are passed over, because the flow clones clock inverters at
# their loads and a clock on a deleted pin is lost, and a generated clock on the divider
# flop's own output crashes the tree builder. Each inverter passed flips the clock, hence
# -invert on an odd count. The netlist is searched only when the flow first reads this
# file, and later steps carry the pin by name.
set word_clock_pin [get_pins -of_objects [get_nets wclk_o] -filter "direction == output"]
set inverters 0
while {[get_property [get_cells -of_objects $word_clock_pin] is_inverter]} {
  set inverter_input [get_pins -of_objects [get_cells -of_objects $word_clock_pin] -filter "direction == input"]
  set word_clock_pin [get_pins -of_objects [get_nets -of_objects $inverter_input] -filter "direction == output"]
  incr inverters
}
if {[llength [get_pins -of_objects [get_cells -of_objects $word_clock_pin] -filter "is_register_clock"]]} {
  error "the word clock is driven straight from the divider flop, with no gate to define it on"
}
set polarity [expr {$inverters % 2 ? "-invert" : ""}]
create_generated_clock -name wclk -source [get_ports ck2_i] -divide_by 2 {*}$polarity $word_clock_pin

# On-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Port groups
set word_inputs [get_ports {word_i[*] loopback_i[*] reg_addr_i[*] reg_we_i reg_wdata_i[*] cmp_out_i}]
set word_outputs [get_ports {reg_rdata_o[*] cal_en_o cal_step_o[*] rep_pcode_o[*] rep_ncode_o[*]
  rep_bcal_p_o[*] rep_bcal_n_o[*] bias_swap_o cmp_clk_o cmp_trim_o[*] cmp_range_o pcode_o[*] ncode_o[*]
  swing_o[*] boost_o[*] bcal_p_o[*] bcal_n_o[*]}]

set port_driver [get_name [lindex [get_lib_cells */BUFx2_ASAP7_75t_*] 0]]
set_driving_cell -lib_cell $port_driver [all_inputs -no_clocks]
set_load 2.0 [all_outputs]

# Word-clock ports
# The core and the calibration cells run on wclk as it leaves the block, so these ports
# count from wclk_o. Outside logic takes 20% of the word period on either side.
set word_budget [expr {0.2 * $word_period}]
set_input_delay -clock wclk -reference_pin [get_ports wclk_o] -max $word_budget $word_inputs
set_input_delay -clock wclk -reference_pin [get_ports wclk_o] -min 0 $word_inputs
set_output_delay -clock wclk -reference_pin [get_ports wclk_o] -max $word_budget $word_outputs
set_output_delay -clock wclk -reference_pin [get_ports wclk_o] -min 0 $word_outputs

# Half-words to the 8:4 mux
# The mux latches close on the falling edge of ck2 that launches the next half-word. They
# get 20% of the ck2 period for setup, and d_o must not move within 50 ps after that edge.
set_output_delay -clock ck2 -clock_fall -max [expr {0.2 * $clk_period}] [get_ports {d_o[*]}]
set_output_delay -clock ck2 -clock_fall -min -50 [get_ports {d_o[*]}]

# Reset
set_input_delay -clock ck2 -max [expr {0.2 * $clk_period}] [get_ports rst_ni]
set_input_delay -clock ck2 -min 0 [get_ports rst_ni]

# wclk stays low in reset and first rises a full ck2 cycle after rst_ni does, so reset
# release is timed on the ck2 flops only.
set_false_path -from [get_ports rst_ni] -to [get_clocks wclk]

# Word capture
# ser16to8 takes each word on the ck2 edge after the word-clock edge that launched it, so the
# paths from wclk into its word_q flops are ordinary single-cycle paths and carry no
# exception. A capture a full word clock late would take -setup -end 2 with -hold -end 1,
# because -hold without -end counts on wclk and checks hold 500 ps before the launch.

# Fanout
# The kit's Liberty sets no fanout limit, and without one the repair leaves any fanout and
# the fanout check has nothing to report. 32 of the kit's inputs (0.4 to 0.9 fF each) and
# their wire across this block stay inside the 46 fF its x1 drivers are characterised to.
set_max_fanout 32 [current_design]
