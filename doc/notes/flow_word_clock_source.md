# Capture enables on the word clock's divider

## What failed

The first half-word capture on the treed block missed setup at slow on the word paths into word_q, by 329 ps on regular-threshold cells and by 113 ps on low-threshold ones (flow bench on uncommitted trees between commits cab54c3 and 9cbb622, `signoff sim signoff/toggletx.toml flow --corner tt`, layout). In both runs the worst path ran from the PRBS7 generator's state through its next-word XORs and the word mux to word_q.

## Cause

ser16to8 took each word when wclk_q was high, so the 16 capture enables hung on the divider flop, the same net that feeds the gate the word clock is defined on. Synthesis gave that net a BUFx2 with 9 loads and an INVx1 with 8, and the word clock passed both before its gate. At slow on regular-threshold cells the word clock reached its flops 532 ps after ck2 entered the block (ck2 tree 68 ps, divider 100 ps, buffer and inverter 140 ps, gate 77 ps, word-clock tree 146 ps), while ck2 reached word_q after 59 ps.

## Fix

The capture enables come from a third toggle flop (take_q) that loads nothing else. With that alone the word clock reached its flops after 413 ps on regular-threshold cells and 302 ps on low-threshold ones, and the worst word path missed by 211 ps and 18.5 ps. The divider now also holds the word clock inverted (wclk_n_q). The kit's flops have only an inverted output, so the gate takes that output directly and the inverter between them is gone. That brought the word clock to 394 ps and 298 ps, and the misses to 204 ps and 10.7 ps. The rest was in front of the capture (note Next-word XORs in front of the half-word capture).
