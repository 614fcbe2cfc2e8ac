# Next-word XORs in front of the half-word capture

## What failed

With the capture enables and the divider off the word clock's source path, the routed block on low-threshold cells still missed setup at slow by 10.7 ps, on the path from the PRBS7 generator's state into word_q (flow bench on an uncommitted tree before commit 9cbb622, `signoff sim signoff/toggletx.toml flow --corner tt`, layout). The flow's repair saw the path at -40 ps and gave up on it after three resized cells and four buffers.

## Cause

tx_prbs7_gen kept only its seven state bits in flops and made the word from them with two levels of XOR. The word paths have half a word clock, from a word clock that reaches its flops about 250 ps after ck2 reaches word_q at slow, and the two XNOR2 gates took 90 ps of the rest.

## Fix

The generator holds its whole word in 16 flops and makes the next word from the last seven bits of the present one. The words it sends are the same, cycle for cycle, from reset on. The word paths now start at a flop and pass only the word mux, and the capture meets setup at slow by 31 ps (flow run of commit da79b10). It costs nine flops.
