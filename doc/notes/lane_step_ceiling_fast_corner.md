# A step ceiling above 2 ps stops the lane at ff

## What failed

We tried to cut the lane's CPU time by raising the step ceiling of `.tran`. On the first 3 ns at tt, 4 ps ran in 162 CPU s and 3 ps in 170 s against 229 s at 2 ps, with the pad and toggle edges moved by under 1.3 ps. At ff both stopped with "Timestep too small, trouble with node ck2": 4 ps at 0.96 ns and 3 ps at 1.41 ns. The first lane's own deck, with only its ceiling raised to 3 ps, stopped the same way at 1.91 ns. 6 ps already failed at tt, on the first ck2 edge.

## Cause

Each failure comes 110 to 160 ps after the first or second ck2 edge that follows the reset release, while the word-clock divider and the word capture in ser16to8 switch. ngspice then cuts the step down to about 4e-24 s without converging, so no shorter step gets it past that state. With KLU it also warns of a singular matrix at the self-heating node of a kit transistor in ser16to8 (`n.xrtl.xn174.n30#t`, `n.xrtl.xn099.n6#t`). The ASAP7 models set `shmod = 0`, so that node is held by nothing but the 1 GΩ of `rshunt`. SPARSE fails at the same instant, so the solver is not the cause. We did not find a setting that makes the longer step safe.

With the smooth bench clocks (note on the lane's run time) the failure came earlier. On the deck of tx_datapath, 3 ps stopped at ff at 0.301 ns, and 4 ps (with the clocks running from time 0) at ff at 0.288 ns and at tt at 1.453 ns, where the pulse clocks had run through. At 4 ps at tt the instant stayed at 1.453 ns with trap, SPARSE, gmin 1e-10, vntol 1e-4, abstol 1e-9, itl4 60, rshunt 1e8 and cshunt 1e-18, and with the channel, the launch latches or the slice's share of ck2 taken away. It moved with rshunt 1e6 (2.091 ns), backward Euler (2.067 ns) and a lighter load on d[7:0] (2.451 ns). A state from which no step size converges points at the evaluation of a device at that state rather than at the step. The node names in these warnings are not reliable: in the raw file of the failing run, the internal node that ngspice names `n.xrtl.xn162.n1#t` carries the voltage of the flop's node n_6_13, which a thermal node cannot. So the self-heating nodes above are not shown to be the cause.

## Fix

The ceiling stays at 2 ps at every corner (`max_step_ps` in benches/lane.toml). At 2 ps the same deck runs through ff. A longer ceiling must be checked at ff past the first few word-clock edges before it is used.
