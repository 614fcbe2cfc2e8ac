# A step ceiling above 2 ps stops the lane at ff

## What failed

We tried to cut the lane's CPU time by raising the step ceiling of `.tran`. On the first 3 ns at tt, 4 ps ran in 162 CPU s and 3 ps in 170 s against 229 s at 2 ps, with the pad and toggle edges moved by under 1.3 ps. At ff both stopped with "Timestep too small, trouble with node ck2": 4 ps at 0.96 ns and 3 ps at 1.41 ns. The first lane's own deck, with only its ceiling raised to 3 ps, stopped the same way at 1.91 ns. 6 ps already failed at tt, on the first ck2 edge.

## Cause

Each failure comes 110 to 160 ps after the first or second ck2 edge that follows the reset release, while the word-clock divider and the word capture in ser16to8 switch. ngspice then cuts the step down to about 4e-24 s without converging, so no shorter step gets it past that state. With KLU it also warns of a singular matrix at the self-heating node of a kit transistor in ser16to8 (`n.xrtl.xn174.n30#t`, `n.xrtl.xn099.n6#t`). The ASAP7 models set `shmod = 0`, so that node is held by nothing but the 1 GΩ of `rshunt`. SPARSE fails at the same instant, so the solver is not the cause. We did not find a setting that makes the longer step safe.

## Fix

The ceiling stays at 2 ps at every corner (`max_step_ps` in benches/lane.toml). At 2 ps the same deck runs through ff. A longer ceiling must be checked at ff past the first few word-clock edges before it is used.
