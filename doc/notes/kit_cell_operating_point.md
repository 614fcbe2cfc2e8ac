# Operating point of the kit cells does not converge

## What failed

With the supply on from the start, the operating point of the ser16to8 bench failed. Dynamic gmin stepping, true gmin stepping and source stepping all gave up after about 9 minutes, and ngspice aborted the transient. Every kit cell converged on its own, and so did a pair of flops.

## Cause

The block holds 26 kit flip-flops and 16 more in word_launch, each a pair of cross-coupled loops with hundreds of parasitic nodes. Starting Newton from zero with vdd applied does not find a consistent state for all of them, and stepping does not rescue it.

## Fix

The bench ramps vdd from 0 V to its corner value over the first 200 ps, while reset is asserted. The operating point is then taken at vdd = 0, where it is trivial, and the flops settle during the ramp. The first ck2 edge comes at 600 ps. A lane deck that includes these cells will need the same ramp or an equivalent start-up.

The driver benches solved a similar failure with `.option rshunt=1e9` (see Operating point of the driver). We have not tried it on this bench.
