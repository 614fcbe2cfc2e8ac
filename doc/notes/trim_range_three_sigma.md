# The comparator trim does not reach 3 sigma of offset

## What failed

cmp_trim is five bits with its zero at 16, so it reaches 15 steps above zero and 16 below. The comparator's offset is 21 mV rms, so the trim must cancel 63 mV either way. At the plan's 4 mV a step it reaches +60 mV, and the cal_comparator schematic trims 3.28 mV a step at VDD/2, which reaches only +49 and -52 mV. Beyond that range every decision says the same thing, the search never turns, and the mid trim step times out. The sequencer then stops in the error state and the driver is never enabled.

On the tables that benches/calibration_tables.py writes from the schematic, with every offset set to +63 mV and again to -63 mV, the logic bench ends with the mid trim expired after 200 strobes at tt, ss and ff. The same tables with their nominal offsets calibrate at every corner.

## Cause

The trim range is set by the unit capacitor C0 of the trim DAC, and 15 steps of under 4.2 mV fall short of 63 mV.

## Fix

The trim step must be at least 4.2 mV at every input level, which at VDD/2 means a C0 about 1.3 times the present 0.6 fF (the peak taps already trim 5.3 mV and more a step). On the hand-written typical table, with 4.3 mV a step, the logic calibrates out +63 and -63 mV (a unit test of benches/logic.py). On the cells' own tables the six +3 and -3 sigma cases of the logic bench fail. The logic keeps treating a trim pinned at its end as an expired step, because it cannot tell a 3 mV residual from a 30 mV one.
