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
| Codes 30 and 34 bisected in windows around the place two nominal steps from the zero code's flip, with the whole window again if a flip lands on an edge | 62 strobes for the three levels instead of 90, 20 for the mid tap alone instead of 30 |
| zout: each driver deck starts from the seeds before, with the nets of every changed code bit taken from a bit that held the same pair of pcode and ncode bits | 0.15 CPU s a driver deck instead of 2 to 5 s of gmin stepping, pads within 1e-11 V |
| zout: the replica and comparator decks of a seed run side by side | a zout run takes about a third of its wall time |

The calibration document (*Calibration tables*) and the zout document (*What the tables of a seed hold*) describe the decks as they are now. These were tried and not kept:

- A coarser step for the comparator lost transients at ff (design note *Comparator strobes on a coarser step*).
- Replica windows of 300, 250 and 200 ps instead of 400 ps saved no CPU time, because the time points gather after the edges, and read the tables up to 0.044% off the operating points at tt.
- Code sources that rise as a tanh instead of a ramp, which set no breakpoints, lost the replica transient with "timestep too small" at a net of the step decoder (xup.en_b) at tt and ff.
- A bias deck on Gear integration with a 500 ps ceiling moved the nodes at code 1 by up to 0.09 mV.
- `.option optran` for the bias deck's operating point changed nothing, since ngspice still took dynamic gmin stepping first.

## Side by side

The table generator of commit cab54c3 ran beside that of commit 7ea521f, each pair started together and all ten pairs at once on this 8-core machine, with `python3 benches/calibration_tables.py --corner C --seed S --workers 2 --out ...` (and `--corner ss --temp 0 --name sscold`) in a clone of each commit (build/i21/old and build/i21/new), schematic. Each ngspice run went through a wrapper that logged its CPU time. The figures are CPU seconds, old / new.

| Netlist | Replica start values | Replica | Comparator | Bias | Whole run | Ratio |
|---|---|---|---|---|---|---|
| ss nominal | 4.8 / 3.3 | 10.8 / 2.9 | 30.5 / 17.9 | 27.8 / 22.9 | 74.8 / 48.0 | 0.64 |
| ss seed01 | 4.1 / 2.3 | 13.7 / 3.1 | 33.5 / 19.1 | 31.4 / 24.8 | 83.8 / 50.5 | 0.60 |
| ss seed02 | 4.2 / 2.7 | 9.7 / 3.1 | 37.6 / 17.2 | 33.8 / 20.7 | 86.2 / 45.1 | 0.52 |
| ff nominal | 4.8 / 6.7 | 11.0 / 5.7 | 37.4 / 21.3 | 33.2 / 23.3 | 87.2 / 57.8 | 0.66 |
| ff seed01 | 7.5 / 3.1 | 13.1 / 4.5 | 91.1 / 25.3 | 30.5 / 27.6 | 143.1 / 61.8 | 0.43 |
| ff seed02 | 5.3 / 3.3 | 10.5 / 4.1 | 37.3 / 23.3 | 62.4 / 25.6 | 116.7 / 57.7 | 0.49 |
| tt nominal | 7.4 / 3.3 | 12.7 / 4.1 | 36.9 / 22.4 | 31.0 / 28.1 | 88.9 / 58.8 | 0.66 |
| tt seed01 | 7.5 / 4.5 | 12.8 / 5.1 | 33.7 / 20.0 | 39.5 / 25.9 | 94.7 / 56.5 | 0.60 |
| tt seed02 | 6.7 / 7.8 | 9.5 / 4.5 | 43.5 / 24.9 | 36.3 / 26.6 | 97.0 / 64.9 | 0.67 |
| ss, 0 °C, nominal | 9.6 / 4.2 | 10.6 / 3.4 | 38.0 / 23.2 | 32.9 / 25.6 | 92.2 / 57.7 | 0.63 |
| All ten | 61.8 / 41.2 | 114.4 / 40.5 | 419.4 / 214.7 | 358.8 / 251.0 | 964.6 / 558.9 | 0.58 |

The ratios are 0.67, 0.35, 0.51, 0.70 and 0.58 in the order of the columns. On ff seed01 the old comparator deck lost an operating point, as in the whole run of commit fa15816, and ran again with its window moved by 13 uV (43.4 CPU s of its 91.1). Without that second run the old comparator decks used 376 CPU s and the whole runs 921 CPU s, ratios of 0.57 and 0.61. The machine was shared with other users' runs, so the CPU seconds of one deck move by up to a half between repeats; three earlier repeats of the same ten pairs on earlier states of the decks gave whole-run ratios of 0.63 to 0.66.

Every figure of the tables was compared:

- The calibrated pcode and ncode at rext are the same on all ten netlists. At rext·(1 ± 0.01) five of the 40 codes differ by one, all at ff, and each pair of candidates lay within 0.051% of a tie. Operating points of the replica at all eight readings (build/i21/opcheck, ff nominal and seed01, tt nominal) pick the new code in the four cases they cover.
- The replica tables moved by up to 0.043% from code 60 up (0.15% at code 1 at tt, where the current is mostly leakage), toward the operating points.
- The taps are the same to 0.1 uV, the push and pull nodes within 0.021 mV (a hundredth of the 2 mV a code near the target at ss), and the first bcal codes whose nodes pass the peak taps are the same on all ten.
- The comparator's offsets and steps are the same at all three levels on nine netlists. On ff seed01 the old deck's second run sat on a grid moved by 13 uV: the offsets differ by 0.013 mV and the high tap's step by 0.059 mV, a quarter of a cell, which is one cell in one of the two codes. No window was missed, so every new deck took 62 strobes.

## zout and boost

The zout bench at tt, three runs each, ran side by side from the same two commits (`signoff sim signoff/toggletx.toml zout --corner tt`, commit cab54c3 beside commit a85b662, schematic). The old runs shared their table decks among themselves, the new ones simulate their own.

| Decks | Old, CPU s | New, CPU s |
|---|---|---|
| replica start values | 6.3 (1 deck) | 9.8 (3) |
| replica | 94.1 (10) | 101.1 (30) |
| comparator | 117.9 (10) | 217.5 (30) |
| driver | 120.6 (60) | 22.8 (60) |
| whole bench, three runs | 374 | 387 |
| wall time | 266 s | 95 s |

So the three runs cost 1.04 times as much as before and finish in 0.36 of the time. Every printed line is the same except seed03 (at rext and +1%) and seed06 (+1%), whose ncode is one higher, so the highest impedance at +1% reads 51.14 ohm instead of 51.28 ohm. The logic run on tables built from operating points of those seeds' replicas finds the new codes.

The boost bench at ff ran the same way (`signoff sim signoff/toggletx.toml boost --corner ff`, commit cab54c3 beside commit a85b662, schematic). Run alone, the old bench shared nothing either, since its four runs are four netlists. Its four table sets used 471 CPU s, 44.5 of them for seed01's comparator deck running again, against 279 CPU s now, and the four boost transients 493 and 492 CPU s. The bench used 970 CPU s in 267 s of wall time before and 776 CPU s in 207 s now, and all 179 of its printed figures are the same (boost_max_db 6.0970 dB, seed01's codes among them).

## Cost in a whole run

A whole run makes 18 table sets outside zout: the lanes at tt, ss, ff and ss with doubled wires, the energy bench at tt, the model bench at ss and the four boost runs at each corner. Before, it simulated 4 nominal sets for the 9 nominal uses, because the lanes, energy, model and boost benches shared them at each corner and only the doubled wires made a deck of their own, and the boost seeds' replica decks came from zout. With the mean old and new sets above (92.1 and 55.9 CPU s without the second run, replica deck 11.4 CPU s) the 18 sets cost 1,006 CPU s against 368 + 9 × 80.7 = 1,094 CPU s, plus the 43 CPU s of the comparator deck that ran again at ff in the whole run of commit 037a41c. zout grows by 13 CPU s a corner as measured at tt, about 40 CPU s for the three corners if ss and ff follow tt. The spec group then uses about 90 CPU s less than before at this machine's speed, and its zout runs end sooner. The whole run of commit 037a41c used 21,037 CPU s in all. This is an estimate from the runs above, not from a whole run, and ss and ff were measured only as table sets.
