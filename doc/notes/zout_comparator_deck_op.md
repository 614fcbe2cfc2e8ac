# Comparator bisection loses its operating point on some seeds

## What failed

The zout runs at tt (rextdev +1%) and ss (rextdev -1%) stopped at seed06 and seed08. In the comparator deck that benches/calibration_tables.py builds from the cal_comparator bench, one transient of the bisection could not find its initial operating point: dynamic gmin stepping, true gmin stepping and source stepping all failed, with "timestep too small; initial timepoint: trouble with node inp". The generator treats any ngspice error as a failed table, and the zout bench stops with it, as it must. Runs: build/zout/tt/spec/zout/tt_rextdev_0.01/seed06 and build/zout/ss/spec/zout/ss_rextdev_-0.01/seed08, schematic.

The log still holds all five offsets of both seeds (for example 71.5 mV at the mid tap for the tt seed), but the generator writes stdout before stderr, so the log does not show which bisection point failed.

## Cause

Not found yet. The failing point is the initial operating point of a transient, with the comparator inputs fed from behavioural sources through 13k and 0.5 pF, so every step of the bisection starts from a fresh DC solution of the comparator with its strobe low.

## Fix

This belongs to the comparator deck of the table generator. A starting point that does not depend on the bisection step (a `.nodeset` from the first strobe, or `uic` with the reset state given by `.ic`) would avoid a fresh DC solution at every step. Until then, seed06 at tt and seed08 at ss cannot complete, and neither can any run of the zout bench that reaches them.
