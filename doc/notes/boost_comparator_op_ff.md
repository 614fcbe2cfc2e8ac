# Comparator deck loses its operating point on seed03 at ff

## What failed

The trial of the boost bench with every seed on its own tables (`signoff sim signoff/toggletx.toml boost --corner ff -j 1`, schematic, bench code of commit 1a910f5) stopped in the calibration tables of seed03. One transient of the comparator bisection could not find its operating point: gmin stepping and source stepping failed, with a singular matrix reported at xdut.trim_b1, and ngspice ended with "Transient op failed, timestep too small". 

## Cause

Not traced. The runs share one set of start values, made on whichever run reached the comparator deck first, so seed03 started from the operating point of another netlist. The same kind of failure on other seeds is described in doc/notes/zout_comparator_deck_op.md.

## Fix

Not built. A start made on the seed's own netlist is the first thing to try. Because the bench raised on this error, the nominal and seed02 results of the same run were not printed. They were read afterwards from their pads.txt with the bench's own functions.
