# Calibration tables without shared runs

Up to commit cab54c3 the runs of one signoff run took calibration-table decks from one another: the three zout runs of a corner shared their seeds' replica and comparator decks, the lane, energy, model and boost benches shared the nominal tables of a corner, and seed01 to seed03 were shared between the boost and zout benches. A bench run alone then simulated more than the same bench inside a whole run, and a row rested on another run's simulation, which the design review found to break the rule that every run simulates what it measures (R21). The sharing is gone, and every run simulates each deck it reads. The decks were made cheaper instead, so that CI does not grow.

## Where the time goes

Nearly all of a deck's time is the evaluation of the BSIM-CMG devices at each Newton iteration, 93% of a comparator strobe at ss. ngspice evaluates every OSDI device at every iteration, so a deck costs about what its time points cost. We measured the decks of commit cab54c3 one by one at ss on the nominal netlist (build/i21/exp, ngspice by hand with `rusage all`).

| Deck | Time points | What set them |
|---|---|---|
| replica, 8 windows of 400 ps | 728 | the 5 ps step ceiling, needed because the trapezoidal rule rang in the current of the forcing sources |
| bias, 32 codes of 4 ns | 966, and 1,410 Newton iterations for the operating point at code 0 | the 200 ps ceiling and the edges of the code bits |
| comparator, one strobe of 1.5 ns | 320, none rejected | the 5 ps ceiling |

The operating point of a strobe took 9 ms against 0.58 s for its transient, because it starts from start values, so running several strobes in one transient would have saved little. It would also have had to wait for each new input level to settle through the 13k and 0.5 pF of the bench's source impedance, a time constant of 6.5 ns.

## What changed

| Change | Effect |
|---|---|
| Replica deck on Gear integration with a 50 ps ceiling and KLU | reads the tables within 0.0006% of operating points of the replica from code 60 up, where the trapezoidal deck was 0.043% off, in under a third of the time points |
| Replica groups come on one by one and stay on, so each window starts with one edge instead of two | 164 time points instead of 223 at ff, the tables unchanged within 0.0025% from code 60 up |
| Bias deck on KLU and Gear integration | 901 Newton iterations for its operating point instead of 1,410 at ss, nodes within 0.021 mV |
| Comparator strobe from 50 ps, read at 1.2 ns, on the bench's 5 ps step | 260 time points a strobe instead of 320, decisions unchanged |
| Codes 30 and 34 bisected in windows around the place two nominal steps from the zero code's flip, with the whole window again if a flip lands on an edge | 64 strobes for the three levels instead of 90, 20 for the mid tap alone instead of 30 |
| zout: each driver deck starts from the seeds before, with the nets of every changed code bit taken from a bit that held the same pair of pcode and ncode bits | 0.15 CPU s a driver deck instead of 2 to 5 s of gmin stepping, pads within 1e-11 V |
| zout: the replica and comparator decks of a seed run side by side | with the rest, the three zout runs at tt end in 0.36 of their wall time |

The calibration document (*Calibration tables*) and the zout document (*What the tables of a seed hold*) describe the decks as they are now. These were tried and not kept:

- A coarser step for the comparator lost transients at ff (design note *Comparator strobes on a coarser step*).
- Replica windows of 300, 250 and 200 ps instead of 400 ps saved no CPU time, because the time points gather after the edges, and read the tables up to 0.044% off the operating points at tt.
- Code sources that rise as a tanh instead of a ramp, which set no breakpoints, lost the replica transient with "timestep too small" at a net of the step decoder (xup.en_b) at tt and ff.
- A bias deck on Gear integration with a 500 ps ceiling moved the nodes at code 1 by up to 0.09 mV.
- `.option optran` for the bias deck's operating point changed nothing, since ngspice still took dynamic gmin stepping first.

## Side by side

The table generator of commit cab54c3 ran beside that of commit aeb0917, each pair started together and all ten pairs at once on this 8-core machine, with `python3 benches/calibration_tables.py --corner C --seed S --workers 2 --out ...` (and `--corner ss --temp 0 --name sscold`) in a clone of each commit (build/i21/old and build/i21/new), schematic. Each ngspice run went through a wrapper that logged its CPU time. The figures are CPU seconds, old / new.

| Netlist | Replica start values | Replica | Comparator | Bias | Whole run | Ratio |
|---|---|---|---|---|---|---|
| ss nominal | 4.2 / 2.9 | 10.1 / 2.7 | 32.8 / 18.7 | 31.3 / 22.6 | 78.9 / 47.4 | 0.60 |
| ss seed01 | 3.9 / 2.1 | 10.3 / 2.9 | 32.5 / 20.4 | 30.9 / 25.0 | 78.7 / 51.4 | 0.65 |
| ss seed02 | 4.0 / 3.9 | 10.6 / 3.5 | 31.5 / 18.6 | 28.8 / 22.2 | 75.4 / 49.2 | 0.65 |
| ff nominal | 5.6 / 4.1 | 10.2 / 3.8 | 37.3 / 23.6 | 33.0 / 24.5 | 86.7 / 56.6 | 0.65 |
| ff seed01 | 4.1 / 3.8 | 10.3 / 4.2 | 83.7 / 25.9 | 32.7 / 27.5 | 131.8 / 62.4 | 0.47 |
| ff seed02 | 5.6 / 3.1 | 10.5 / 4.1 | 37.8 / 24.4 | 65.7 / 27.7 | 120.6 / 60.3 | 0.50 |
| tt nominal | 4.4 / 3.0 | 10.3 / 3.0 | 35.2 / 21.8 | 32.4 / 24.8 | 83.1 / 53.5 | 0.64 |
| tt seed01 | 5.2 / 2.8 | 13.5 / 2.9 | 38.3 / 23.0 | 35.0 / 26.9 | 93.0 / 56.7 | 0.61 |
| tt seed02 | 5.3 / 4.1 | 10.8 / 3.4 | 41.0 / 24.6 | 32.8 / 24.1 | 90.9 / 57.0 | 0.63 |
| ss, 0 °C, nominal | 5.4 / 3.3 | 10.2 / 3.8 | 36.1 / 24.0 | 35.0 / 29.3 | 87.5 / 61.3 | 0.70 |
| All ten | 47.5 / 33.2 | 106.8 / 34.2 | 406.2 / 224.8 | 357.6 / 254.7 | 926.7 / 555.7 | 0.60 |

The ratios are 0.70, 0.32, 0.55, 0.71 and 0.60 in the order of the columns. On ff seed01 the old comparator deck lost an operating point, as in the whole run of commit fa15816, and ran again with its window moved by 13 uV (40.1 CPU s of its 83.7). Without that second run the old comparator decks used 366 CPU s and the whole runs 887 CPU s, ratios of 0.61 and 0.63. The machine was shared with other users' runs, so the CPU seconds of one deck move by up to a half between repeats. Five earlier repeats of the same ten pairs, on earlier states of the decks, gave whole-run ratios of 0.58 to 0.66.

Every figure of the tables was compared:

- The calibrated pcode and ncode at rext are the same on all ten netlists. At rext·(1 ± 0.01) five of the 40 codes differ by one, all at ff, and each pair of candidates lay within 0.051% of a tie. Operating points of the replica at all eight readings (build/i21/opcheck, ff nominal and seed01, tt nominal) pick the new code in the four cases they cover.
- The replica tables moved by up to 0.043% from code 60 up (0.15% at code 1 at tt, where the current is mostly leakage), toward the operating points.
- The taps are the same to 0.1 uV, the push and pull nodes within 0.021 mV (a hundredth of the 2 mV a code near the target at ss), and the first bcal codes whose nodes pass the peak taps are the same on all ten.
- The comparator's offsets and steps are the same at all three levels on nine netlists. On ff seed01 the old deck's second run sat on a grid moved by 13 uV: the offsets differ by 0.013 mV and the high tap's step by 0.059 mV, a quarter of a cell, which is one cell in one of the two codes. No window was missed, so every new deck took 64 strobes.

## zout and boost

The zout bench at tt, three runs each, ran side by side from the same two commits (`signoff sim signoff/toggletx.toml zout --corner tt`, commit cab54c3 beside commit a85b662, schematic). The old runs shared their table decks among themselves, the new ones simulate their own. The later commits change only the decks of the peak taps, which zout does not run.

| Decks | Old, CPU s | New, CPU s |
|---|---|---|
| replica start values | 6.3 (1 deck) | 9.8 (3) |
| replica | 94.1 (10) | 101.1 (30) |
| comparator | 117.9 (10) | 217.5 (30) |
| driver | 120.6 (60) | 22.8 (60) |
| whole bench, three runs | 374 | 387 |
| wall time | 266 s | 95 s |

So the three runs cost 1.04 times as much as before and finish in 0.36 of the time. Every printed line is the same except seed03 (at rext and +1%) and seed06 (+1%), whose ncode is one higher, so the highest impedance at +1% reads 51.14 ohm instead of 51.28 ohm. The logic run on tables built from operating points of those seeds' replicas finds the new codes.

The boost bench at ff ran the same way (`signoff sim signoff/toggletx.toml boost --corner ff`, commit cab54c3 beside commit aeb0917, schematic). Run alone, the old bench shared nothing either, since its four runs are four netlists. Its four table sets used 426 CPU s, 37.2 of them for seed01's comparator deck running again, against 261 CPU s now (0.61), and the four boost transients 434 CPU s in both. The bench used 866 CPU s in 240 s of wall time before and 700 CPU s in 187 s now, and all 179 of its printed figures are the same (boost_max_db 6.0970 dB, seed01's codes among them).

## Cost in a whole run

A whole run makes 18 table sets outside zout: the lanes at tt, ss, ff and ss with doubled wires, the energy bench at tt, the model bench at ss and the four boost runs at each corner. Before, it simulated 4 nominal sets for the 9 nominal uses, because the lanes, energy, model and boost benches shared them at each corner and only the doubled wires made a deck of their own, and the replica decks of the boost seeds came from zout. With the mean sets of the side-by-side runs above (88.7 CPU s old without the second run, with a replica deck of 10.7 CPU s, and 55.6 CPU s new), the 18 sets now cost 1,000 CPU s where 4 × 88.7 + 9 × 78.0 = 1,057 CPU s were simulated before, plus about 40 CPU s for the comparator deck that ran again at ff in the whole run of commit 037a41c. zout grows by 13 CPU s a corner as measured at tt, about 40 CPU s over the three corners if ss and ff follow tt. So the spec group should use about 60 CPU s less than before at this machine's speed, which is within the tenth by which two whole runs of the same work differ, and its zout runs end sooner. The whole run of commit 037a41c used 21,037 CPU s in all. This is an estimate from the runs above, not from a whole run, and zout was measured at tt only.
