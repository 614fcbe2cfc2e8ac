# Comparator deck loses its operating point on seed03 at ff

## What failed

The trial of the boost bench with every seed on its own tables (`signoff sim signoff/toggletx.toml boost --corner ff -j 1`, schematic, bench code of commit 1a910f5) stopped in the calibration tables of seed03. One transient of the comparator bisection could not find its operating point: gmin stepping and source stepping failed, with a singular matrix reported at xdut.trim_b1, and ngspice ended with "Transient op failed, timestep too small". 

## Cause

Not traced. The runs share one set of start values, made on whichever run reached the comparator deck first, so seed03 started from the operating point of another netlist. The same kind of failure on other seeds is described in doc/notes/zout_comparator_deck_op.md.

## Fix

Every run of the boost bench now makes its start values on its own netlist: the tables of a run get a fresh set of starts, found by an operating point of that run's seeded cells before its codes and comparator decks. The bench also prints every run that finished before it fails on one that broke or expired, so a lost operating point no longer hides the other runs. In the boost bench at ff with every run on its own starts (build/boost/ff of the bcal worktree, schematic) all four runs, seed03 included, made their tables and calibrated.
