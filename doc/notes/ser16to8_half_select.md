# Half-word select too slow at the slow corner

## What failed

In the first synthesised netlist the ss bench returned order_errors = 3. Three bits of each high half-word (for example d2, d5 and d6 of 0xE41B) kept the low-half value for one more ck2 cycle and switched 650 ps to 1.65 ns after the falling edge instead of about 150 ps. The tt and ff runs were clean.

## Cause

The mux in front of the falling-edge flops selected the half with wclk_q, which also drives wclk_o (16 core flops in word_launch) and the 16 capture enables. The select path from the rising ck2 edge runs through the flop, two buffers and an inverter on that net before it reaches the mux, and it has only half a ck2 cycle. At ss the word clock alone lags ck2 by 234 ps, so the select arrived after the falling edge for the bits behind the slowest buffer branch.

## Fix

The RTL keeps a second toggle register (high_q) that always equals wclk_q and drives only the eight selects. Synthesis keeps both registers because their feedback nets differ.
