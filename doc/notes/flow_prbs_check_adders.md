# PRBS7 checker missed setup at slow after synthesis

## What failed

In the first synthesis of tx_digital, the error counter of the PRBS7 checker (errors_q) missed setup at the slow corner by about 550 ps against the 1000 ps word clock, before placement, and the floorplan's timing repair could not reduce it.

## Cause

The checker adds up the 16 bit errors of a word and adds the sum to a 16-bit count in one cycle. The stock asap7 synthesis maps adders onto the kit's full- and half-adder cells (ADDER_MAP_FILE), and the bit sum then became a ripple chain of about 25 such cells, about 1.5 ns at slow. ABC does not restructure logic through those cells.

## Fix

flow/config.mk sets `ADDER_MAP_FILE` empty, so the adders reach ABC as plain logic and are balanced with the rest. The same path then read -150 ps before placement, and the resizer closes it. The RTL is unchanged.
