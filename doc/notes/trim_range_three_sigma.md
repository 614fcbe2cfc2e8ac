# The comparator trim does not reach +3 sigma at 4 mV a step

## What failed

cmp_trim is five bits with its zero at 16, so it reaches 15 steps above zero and 16 below. At the plan's 4 mV a step the largest positive offset it can cancel is 60 mV, while 3 sigma of the 21 mV rms offset is 63 mV. With an offset of +63 mV every decision at trim 31 still says the offset is positive (by 3 mV), the search never turns and the mid trim step times out. The sequencer then stops in the error state and the driver is never enabled, for a residual that would have cost under 2% of impedance.

## Cause

The trim range is symmetric about 15.5 codes, not about the zero at 16, and 15 steps of 4 mV fall short of 3 sigma.

## Fix

The trim step of cal_comparator must be at least 4.2 mV at every input level (mid, high and low), or the trim must gain a bit. The hand-written tables of the logic bench use 4.3 to 4.9 mV and pass the +3 and -3 sigma cases at every corner. The logic keeps treating a trim pinned at its end as an expired step, because it cannot tell a 3 mV residual from a 30 mV one.
