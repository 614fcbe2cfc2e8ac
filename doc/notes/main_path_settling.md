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

Meeting ±0.25 dB therefore takes a change in how a disabled unit sits on the pad, for example far fewer mid nets per unit or a disabled state that keeps the mid nodes driven, and then a smaller switch drain load. The next section is that change.

## Fix: one mid net a group, fewer and faster fins

Since the pad has to charge whatever sits on the disabled mid nets, we cut that capacitance at its source instead of moving the resistor. Attempts 1 and 2 were design runs of the code-0 half of boost_tb with the boost cells in place and the bench's codes (83/81, 98/95, 70/69), which give the same code-0 figure as the full bench (-1.3155 dB for both before the fix at tt). Attempt 3 and the final figures in doc/driver_codes.md come from `signoff sim` on the full bench.

| Attempt | Legs | tt (dB) | ss (dB) | ff (dB) |
|---|---|---|---|---|
| before | 2+2 rvt fins and one mid net a half-slice, 54k | -1.32 | -1.46 | -1.50 |
| 1 | half-slices of a group on one mid net, one wire load a group | -0.53 | | |
| 2 | as 1, with 1 slvt fin a half-slice, 51.5k, and 1 fin for the device of a held group that is never on | -0.155 | -0.181 | -0.175 |
| 2, boost cells removed | as 2 | -0.04 | | |
| 3 | as 2, with the last two predriver stages halved | -0.164 | -0.222 | |

The ss and ff figures before the fix are those of the design review, finding R4.

Attempt 1 is free. The sst_segment instances of driver.sp already merge the half-slices of a group into one transistor pair and one resistor, but each still carried one wire load a half-slice. Giving the group one mid net takes the wire part (92 fF at code 83) off the pad, and what is left is junction. Attempt 2 halves that junction and removes the junction of devices that never switch. One slvt fin has 6.6k (PMOS) and 5.0k (NMOS) at tt and 9.7k and 6.7k at ss, measured with 30 mV across a single device, so with 51.5k the resistor still carries 89% of a pull-up half-slice at tt and 86% at ss. By hand, using 0.035 fF of junction a fin, the disabled mid nets at code 83 now hold about 35 fF, against 180 fF before. With the mid nets nearly empty, the boost switch drains cost only 0.1 dB, down from 0.3 dB.

The data crossing now comes 5 ps earlier at tt (main_delay_ps 67.1 to 62.1 ps), and the boost lands late by as much: boost_align_ps went from 1.6 to 6.3 ps at tt, and reads 11.5 ps at ss and 3.7 ps at ff (we have no run of the old legs with the present boost cell at those corners). We first put this down to the lighter leg gates and halved the last two stages of each predriver (attempt 3), but the delay stayed at 61.8 ps and ss lost 0.04 dB, so we kept the old predriver. The earlier crossing is the pad itself, which no longer has to charge the disabled mid nets (the split above already showed 2.1 ps of it). The boost path has to be trimmed shorter by about that much to line up again.

Note that the group mid net has a single cwire like any other net. A 512 half-slice group spans far more than one leg when laid out, so its real wire load will be larger, and the layout pass should check code 0 again. With every wire load doubled (wirescale 2) boost_tb reads -0.18 dB at code 0 and 7.39 dB at full code at tt, with boost_align_ps at 7.3 ps. slvt legs leak more: an off fin with half the supply across it draws 13 nA (PMOS) and 6 nA (NMOS) at ss, against 0.3 and 0.1 nA for rvt. By hand that adds a few tens of uA to the static current at ss, and it is the reason the code sweep now subtracts the code-0 current before it adds up the groups.

We did not simulate a switch on the pad side of the leg. It would put the drain junction of every leg straight on the pad, about 125 fF a pad even with 1 fin a half-slice, which is close to cpad.
