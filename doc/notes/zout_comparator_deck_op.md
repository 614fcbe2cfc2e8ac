# Comparator bisection loses its operating point on some seeds

## What failed

The zout runs at tt (rextdev +1%) and ss (rextdev -1%) stopped at seed06 and seed08. In the comparator deck that benches/calibration_tables.py builds from the cal_comparator bench, one transient of the bisection could not find its initial operating point: dynamic gmin stepping, true gmin stepping and source stepping all failed, with "timestep too small; initial timepoint: trouble with node inp". The generator treated the ngspice error as a failed table, and the zout bench stopped with it, as it must. Runs: build/zout/tt/spec/zout/tt_rextdev_0.01/seed06 and build/zout/ss/spec/zout/ss_rextdev_-0.01/seed08, schematic.

## Cause

The same happened with the new comparator at tt on seed01 (run build/x/z1/tt_0.01/seed01/tables, comparator.log). Every transient of the bisection starts from a fresh operating point, which Newton looks for from zero volts on every node. At one input step (diff = -7.5 mV) that search ended with NaN on every node, ngspice printed "Transient solution failed" with no data rows and went on, and the next decision was read from an empty plot. A few steps later the operating point failed outright as above. Which step fails depends on the seed, because the search is chaotic from a cold start.

## Fix

The deck now starts from start values. Before the first seed the generator computes one operating point of the comparator circuit at trim 16 and VDD/2, and every later transient gets the node voltages inside the cell as `.nodeset` lines (never a net driven by a source, which makes the matrix singular). The start values only seed Newton, so they cannot change a decision. On the same seed the bisection then ran all 27 transients without a gmin step (build/x/z1/tt_0.01/seed01/tables/c2.log).

With start values the first zout run at ff (rextdev +1%) still stopped at seed05, in the first step of the bisection at trim 12, where the input difference is exactly zero (build/zout/ff_p1, comparator.log of seed05, before the rerun). The operating point failed there from the start values as well, with the same message, while the same transient with 1 uV or 50 uV of input difference ran to its end. The window of the bisection now runs from -120 mV to +120.1 mV, so no step falls on exactly zero, and the resolution stays 0.47 mV.

A transient that still stops short of its end prints comparator_failed, and the generator also fails on "solution failed", "timestep too small" or an empty plot in the log. A lost operating point is therefore always an error of the zout bench, never a decision.
