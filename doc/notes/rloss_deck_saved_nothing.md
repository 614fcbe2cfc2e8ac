# Return-loss deck kept no data

## What failed

The first runs of the rloss deck (`signoff sim signoff/toggletx.toml rloss --corner tt`) ended with "no data saved for A.C. Small signal analysis; analysis not run", after a warning that ngspice could not parse 'vd' (later 'vm'). The operating point had converged. With .nodeset values on the bias lines added as a guess, it no longer converged and fell through to the transient operating point.

## Cause

The measures read vdb() and then vm() of the reflection node. ngspice saves what a .meas line names, but it cannot save vdb() or vm() as vectors, so it dropped them, and with no .save line in the deck nothing was left to keep. The .nodeset values did not fit the bias branch with cal_en low and made the operating point harder.

## Fix

The deck saves the reflection node and both pads explicitly and has no .nodeset. The operating point then converges by dynamic gmin stepping in about a minute, and the measures read 9.79 dB of return loss at 8 GHz at tt. The same deck without the two boost cells reads 12.9 dB, so the switch drains of the boost cells are most of what the stretch goal misses.
