# Measuring the channel loss in an ngspice deck

## What failed

The first channel bench measured `vdb(lop,lon)` and then `par('-db(v(lop)-v(lon))')` in its `.meas ac` lines. ngspice 45 cannot parse a two-node `vdb` in a measurement, and `db` is not a function in `par()` expressions. Once those were replaced, the run still stopped with "no data saved for A.C. Small signal analysis". Numparam also has no `pi`, so element values written as `{r/(2*pi*f)}` failed.

## Cause

ngspice saves the vectors that a `.meas` names, but it cannot parse `vdb(...)` for that purpose ("can't parse 'vd'"). With nothing else saved the ac analysis is skipped.

## Fix

An E source in the bench copies each differential output to one node (ld, sd), the deck saves those nodes with `.save`, and the loss is the negated `vdb` of that node. The warning about 'vd' is still printed and is harmless. Inductor and capacitor values are now written as numbers.
