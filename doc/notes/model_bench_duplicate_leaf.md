# sst_segment defined twice in the model bench's netlist

## What failed

The first slice deck of the model bench at ss stopped in ngspice with "Mismatch: 2 formal but 0 actual params" and "Undefined parameter [units]" on every driver leg. The same deck had run with the lane's cell list.

## Cause

The model bench lists every leaf, zcal_replica included, and the netlist of zcal_replica carries its own copy of sst_segment. $SIGNOFF_NETLIST therefore defines sst_segment twice. ngspice ignores the second definition with a warning, but the subcircuit's own `.param units` and `.param leg_fins` lines then lose their defaults, and every instance fails.

## Fix

The slice decks no longer include $SIGNOFF_NETLIST whole. benches/characterise.py reads its definitions, keeps each name once (two copies that differ stop the bench) and writes only the leaves that serializer, tx_driver and tx_analog reach. Any other deck that includes $SIGNOFF_NETLIST with zcal_replica in its cell list meets the same error.
