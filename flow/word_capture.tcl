# Worst word path from the word clock into ser16to8's word_q flops, for setup and hold
set word_flops [get_cells *word_q*]
if {![llength $word_flops]} {
  error "no word_q flops to time the word capture on"
}
foreach {check delay} {setup max hold min} {
  puts "word capture $check"
  report_checks -from [get_clocks wclk] -to $word_flops -path_delay $delay -format full -digits 3
}
