# Word clock lost in clock tree synthesis

## What failed

The word clock was first created on the inverter that drives wclk_o, one gate after the divider flop, as the sign-off command's notes on closing a stock flow advise. Clock tree synthesis (4_1_cts) then crashed with a segmentation fault in `Sta::checkFanoutPreamble`. With that inverter marked dont_touch, the tree builder no longer crashed, but it skipped the word clock (CTS-0105, the net "already has clock buffer"), and the single inverter drove all 224 sinks with about 960 ps of delay at the slow corner.

## Cause

Before it builds the tree, the stock cts.tcl runs `repair_clock_inverters`, which replaces a clock-tree inverter by clones next to its loads. The inverter that held the generated clock was deleted, and the clock was left on a pin that no longer existed.

## Fix

The SDC now creates wclk on the gate ahead of that inverter (a buffer that synthesis put on the divider's QN output) with `-invert`, because that point carries the inverted word clock. The inverter is cloned as intended and the tree is built from the buffer. A lone inverter on a generated clock's own pin should be avoided in any block of the stock flow.

That buffer was synthesis's own choice, and it went away when ser16to8 began to capture the word a full word clock late: the divider flop's QN then drove the inverter to wclk_o directly, the SDC found the flop's own output, and the tree builder crashed again (signal 11 in 4_1_cts). ser16to8 now sends the word clock out through an AND with rst_ni, which synthesis keeps, and the SDC walks back from wclk_o over any inverters to the first other gate and stops with an error if it reaches the flop.
