# mux2_latched latch setup and ck/ckb skew

## What failed

The first sizing of the hold latch used 1-fin devices in the input tri-state and in the inverter that drives the latch node. With ckb leading ck by 3 ps at the slow corner, a falling d1 was not captured even 56 ps before the falling edge of ck, which was the end of the sweep in the testbench. With ckb lagging by 3 ps the same latch needed 46 ps of setup.

## Cause

When ckb rises before ck falls, the feedback tri-state turns on while the input tri-state is still fighting it. The latch node follows latch_b through a 1-fin inverter that drives six fins of gate, so the feedback still sees the old bit and pulls latch_b back. The capture then depends on the latch node having flipped long before the edge.

## Fix

The input tri-state and the latch inverter were raised to 2 fins. At the slow corner the latch setup is now 30 ps with ckb lagging and 36 ps with ckb leading, and the hold stays at -25 ps. Each slice adds one fin of gate to ck and one to ckb, so the ck2 buffers see 28 fins instead of 24.
