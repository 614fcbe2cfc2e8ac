# Half-word capture on regular-threshold cells

## What failed

On the kit's regular-threshold cells the routed block misses setup at slow by 106 ps with the half-word capture, on the path from the PRBS enable of CTRL through the word mux to word_q (flow bench on the design of commit 9cbb622 with ASAP7_USE_VT = RVT, an uncommitted change, `signoff sim signoff/toggletx.toml flow --corner tt`, layout). In the same run the PRBS7 checker's error count, a path of a full word clock, misses by 75 ps. Hold and every fast-corner row are met.

## Cause

At slow the word clock reaches its flops 390 ps after ck2 enters the block (ck2 tree 68 ps, divider 116 ps, gate 65 ps, word-clock tree 141 ps), while ck2 reaches word_q after 59 ps. Of the 500 ps that the capture leaves, 331 ps go to that lag, and the register flop, the two buffers that spread the enable to 16 bits and the word mux take 253 ps more. The tree makes the word clock's edges sharp, but it cannot make the word clock early.

## Fix

The block uses the low-threshold cells (ASAP7_USE_VT = LVT), where the word clock reaches its flops 298 ps after ck2 and the same design meets setup at slow by 23 ps (flow run of commit da79b10). The later capture would give the word paths 1 ns but costs 0.5 ns of latency, and on regular-threshold cells the checker's path would still miss.
