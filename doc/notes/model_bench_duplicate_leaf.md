# sst_segment defined twice in the model bench's netlist

## What failed

The first slice deck of the model bench at ss stopped in ngspice with "Mismatch: 2 formal but 0 actual params" and "Undefined parameter [units]" on every driver leg. The same deck had run with the lane's cell list.

## Cause

The model bench listed every leaf, sst_segment and zcal_replica included. signoff writes a listed parent with its children, so $SIGNOFF_NETLIST carried sst_segment once under its own name and again inside the section of zcal_replica. ngspice ignores the second definition with a warning, but the subcircuit's own `.param units` and `.param leg_fins` lines then lose their defaults, and every instance fails. The calibration tables generator, which includes $SIGNOFF_NETLIST whole, stopped on the same error.

## Fix

The model bench's cell list leaves sst_segment out and takes it through zcal_replica. The slice decks also no longer include $SIGNOFF_NETLIST whole: benches/characterise.py reads its definitions, keeps each name once (two copies that differ stop the bench) and writes only the leaves that serializer, tx_driver, calibration and tx_analog reach.
