# bcal_p search expires on seed01 at tt

## What failed

With every seed calibrated on its own tables, the boost bench at tt (`signoff sim signoff/toggletx.toml boost --corner tt -j 1`, schematic) stops because the bcal_p step of seed01 expires. On the tables of seed01 the push replica node reads 0.6005 V at bcal_p 0 and 0.6277 V at bcal_p 31, while the high tap is 0.5738 V. Every code is above the target, so the search walks down to the end of the range and times out (255 strobes, ready low). The nominal netlist reads 0.5471 V at code 0 and locks at bcal_p 7, and seed02 and seed03 lock at 8 and 12.

## Cause

The push node is set by the push source of zcal_replica (248 fins) against the replica source of the boost_bias branch that mirrors it. Seed01 draws +24.3 mV on the first and -16.5 mV on the second, so the mirror is off by about 41 mV, about two sigma of their difference. That moves the push node by 53 mV at code 0, twice the 26 mV between codes 0 and 7. The mismatch model gives every device the same 15 mV sigma whatever its fins, so a 248-fin source varies as much as a 1-fin switch, and the offset is larger than the kit's area scaling would give.

## Fix

Not built. The bcal_p target already sits low in the DAC at tt (code 7 of 31). A larger base resistor, which lowers the current at code 0, would both centre the target and leave room for a mirror offset of this size (see doc/notes/boost_bias_range_corners.md). The bench now measures every run that calibrated, prints the codes of each, and then fails on the expired run, because a die in the error state has no live bias to measure.
