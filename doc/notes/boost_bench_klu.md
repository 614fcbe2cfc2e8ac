# Boost bench stopped at its first time step under KLU

## What failed

The first boost bench deck ran with `.option method=gear maxord=2 klu`, as the lane does. At tt, a copy of it with the pad currents saved stopped at once with "Timestep too small; initial timepoint: trouble with node tp", and ngspice still exited with code 0. The same deck had run through at ss.

## Cause

The deck solves an operating point before its transient, unlike the lane, which starts from uic. The kit notes already say that an operating point can fail under KLU.

## Fix

The bench runs without KLU. The same deck then ran through at tt in 48 CPU s, and the bench checks the log for its own end marker, so a run that stops early fails instead of printing figures.
