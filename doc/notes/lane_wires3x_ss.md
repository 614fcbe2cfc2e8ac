# Lane at ss with three times the wire load

## What failed

In the margin scan (`make margins` on commit 08598ee, schematic) the lane at ss with wirescale 3 stopped: the model's pulse deck found 8 of 105 bits wrong at the pad, and the bench exits before it prints the lane's figures. Read afterwards with the lane's own measurement code, the lane deck of that run (build/margins/3) shows 65 of 128 bits wrong at the receiver and a closed eye.

## Cause

The 8:4 handoff runs out of setup time. Its worst setup falls from 22.4 ps at wirescale 1 to 17.0 ps at 1.5 and 11.7 ps at 2, and the same reading of the 3x run gives 1.0 ps, while the hold grows (39.8 ps). The extra wire load slows the mux outputs q0 to q3 more than the quadrature clocks of the RZ flops that take them, so the data arrives too late for some phases.

## Fix

None. The specification holds the margin at twice the estimated wire load, where the lane keeps 123.7 mV and 0.71 UI at ss with 11.7 ps of setup. A layout with more than twice the estimated wire on the q nets would need the ck4 phases delayed against ck2, or a stronger mux output stage.
