# Main path short of its level at the UI centre

At boost code 0 the transition bit reads 1.3 dB (tt) to 1.5 dB (ss, ff) below the fourth bit of its run, half a UI after the data crossing, against ±0.25 dB for boost_zero. The suspects were the disabled-leg tail and the drain load of the boost switches. We split the two on the schematic at tt, each time on the code-0 half of boost_tb with the netlist edited by hand (design runs, not kept as benches):

| Case | Code-0 ratio (dB) | Crossing vs. full deck |
|---|---|---|
| full deck | -1.30 | |
| boost cells removed | -1.01 | 1.7 ps earlier |
| boost cells removed, no drain junction and no wire on any leg mid node | -0.01 | 4.6 ps earlier |
| boost cells removed, mid nodes emptied only in the disabled groups (2, 3 and 5 at code 83) | -0.05 | 2.1 ps earlier |
| boost cells removed, wire kept but no drain junction on the mid nodes | -0.48 | 2.8 ps earlier |
| boost cells removed, 1-fin slvt legs with the resistor split 20k at the rail and 30.5k at the pad | -0.87 | 1.7 ps earlier |

So the whole driver shortfall is the charge of the disabled mid nodes, and the boost switch drains add 0.3 dB. The pad jumps to about half the step within 5 ps of the crossing and then creeps with a time constant near 27 ps.

A disabled half-slice holds 0.29 fF on its mid node (0.14 fF of drain junction for 2+2 fins and 0.15 fF of wire). At code 83 there are 616 of them, 180 fF behind 88 ohm. What matters is that total charge, not the leg's own RC. Moving most of the resistor to the rail side shortens the leg time constant but lowers the branch resistance, so the pad has to deliver the same charge through its 25 ohm and the last case above gains only 0.4 dB (it also costs the transistor 0.1 V of gate drive). The wire alone, one cwire a half-slice, already leaves -0.48 dB.

Meeting ±0.25 dB therefore takes a change in how a disabled unit sits on the pad, for example far fewer mid nets per unit or a disabled state that keeps the mid nodes driven, and then a smaller switch drain load. We did not make that change here. The legs and the driver codes are as in doc/driver_codes.md, and boost_zero stays open.
