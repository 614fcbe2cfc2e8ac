# Comparator strobes on a coarser step

## What failed

Each strobe of the tables' comparator deck is a transient of 1.5 ns on a 5 ps step ceiling, and nearly every time point sits at that ceiling (320 points a strobe at ss), so we tried a coarser ceiling to make the deck cheaper. At ss on the nominal netlist a 20 ps ceiling read the same offset and step at VDD/2 in 0.44 of the CPU time, but 50 ps and 100 ps lost 8 and 22 of the 30 transients with "Timestep too small ... trouble with node inp". On the three-level deck at ff, a 10 ps ceiling lost 2 of 68 transients on the nominal netlist and 1 on seed02, and Gear integration on the same ceiling lost 7, 4, 2 and 1 on the nominal netlist and seeds 01, 02 and 06. Where no transient was lost, the offsets still moved by one 0.23 mV cell on some levels (seed01 at tt, high tap).

Runs: build/i21/exp and build/i21/cmp (ngspice by hand on the generator's comparator deck with only the ceiling changed), schematic, cells of commit cab54c3.

## Cause

The step collapses during the regeneration of the latch, and once before the strobe at ff, always at the input node behind the 13k source. We did not find out more. The failures depend on the input, as in the design note *Comparator deck lost at ff on one seed of the boost bench*, so a deck that happens to pass at one corner proves little.

## Fix

The strobes keep the bench's 5 ps ceiling. The deck instead simulates less of each strobe: the strobe rises at 50 ps instead of 200 ps and the run ends at 1.2 ns, 0.11 ns after the falling edge, and codes 30 and 34 are bisected in a window around the zero code's flip (the design note *Calibration tables without shared runs*). On the twelve netlists above the shorter strobe read every offset and step as the old deck did.
