# Word-clock port budgets read as zero

## What failed

In the first routed runs, every input and output of the word clock carried an external delay of 0 ps, although the SDC gave them 20% of the word period. The flow's own SDC after synthesis showed the delays as `set_input_delay 0.0000` with `-reference_pin [get_ports {wclk_o}]`, so the word_i paths looked 200 ps better than they are.

## Cause

The SDC took the word period with `get_property [get_clocks wclk] period`. A generated clock has no period until the timing graph is built, and when the flow reads the SDC that property is 0, without a warning.

## Fix

The SDC now sets the ck2 period in `clk_period` and writes the word period as twice that, and the generated clock's own period is still what the flow bench reports. With the budgets in place, the word_i paths to word_q are the worst of the block at slow (see Word capture of ser16to8 misses setup at slow in the routed block).
