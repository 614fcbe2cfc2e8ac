# Calibrated output impedance

The zout bench (benches/zout.py) checks the impedance that the calibration really leaves in the driver. For every mismatch seed it builds the calibration tables from transistor runs of the calibration cells, lets the RTL search them in Icarus, and sets tx_driver to whatever codes the logic ends with. The output resistance of each pad is then taken from two operating points of the driver on the same seeded netlist.

## How one seed runs

The bench runs ten seeds, seed01 to seed10 (the names of benches/mismatch.py), the same ones at every corner. Its netlist holds the listed cells and the driver level (spice/driver.sp), so every leg and predriver of tx_driver, every leg of the replica and the comparator draw their own offsets. For each seed it:

1. sets delvtrand on every transistor of that netlist, drawn from the seed with the sigma of sigvt,
2. writes the seed's calibration tables with benches/calibration_tables.py on that netlist, with rext·(1 + rextdev) on the reference pin,
3. runs one calibration of tx_digital on those tables (the `--codes` mode of the logic bench), with its mid trim, its time-outs and its boost steps,
4. sets pcode and ncode of tx_driver to the driver codes that the logic left and measures both pads in both data states.

Steps 2 and 4 use one netlist, so the replica, the comparator and the driver come from the same die, and the seeds test the ratio of replica to driver as well as txp against txn. A seed whose calibration expires is measured all the same, at the codes the driver kept (64/64 after reset), and is never skipped.

## What the tables of a seed hold

The impedance depends on the replica tables, the taps and the comparator at the mid tap, and those are simulated for every seed: the code sweep of the replica (which also reads the taps) and a bisection of the comparator at VDD/2 for its offset and trim step in 20 strobes (the calibration document, *Calibration tables*).

The boost part is not simulated. The push and pull nodes and the comparator's offset and step at the peak taps come from the committed nominal tables of the corner's process (tests/cases/calibration_tables_tt.json, _ss.json or _ff.json), and every seed's table names that file under `boost_from`. The logic only needs them to run the high trim, bcal_p, low trim and bcal_n steps through to ready. The driver takes pcode and ncode when their own steps lock, before any boost step starts, and no later step moves them, so the boost part cannot change a figure of this bench. If a boost step expired on a borrowed table, the seed line would say so and the impedance would still be that of the found codes. The bias sweep would add about 25 CPU s a seed.

The replica and comparator decks start from the node voltages of an operating point of the first seed, given as `.nodeset`. This saves about a thousand Newton iterations in each replica deck and keeps the comparator's operating points from ending in NaN, which stopped the earlier runs. The bisection also never lands on an input difference of exactly zero, where one seed's operating point failed even from the start values (doc/notes/zout_comparator_deck_op.md). The two decks of a seed run side by side, each in a CPU slot of its own.

The driver decks start from the solutions of the seeds before. A solution at other codes leaves the predriver chains of every changed bit on the wrong rails, and such a start took dynamic gmin stepping as if there were none (3 to 5 CPU s a deck). So the nets of each bit, told by the last number in their names (xdriver.gpp3, xdriver.xdtxp3.mid), take the values of the same net of the nearest bit that held the same pair of pcode and ncode bits, in the latest seed that had one. Seed01 at tt (84/81) already holds all four pairs, and every later seed then converged without gmin stepping in about 0.15 CPU s a deck. The start values only seed Newton, so they cannot change the answer: a start composed this way read the pads within 1e-11 V of a run without it.

## Three runs a corner

Every corner runs at rext·(1 − 0.01), rext and rext·(1 + 0.01), and signoff starts the three runs at once. Each run simulates the tables of its ten seeds itself, although the replica and comparator decks hold no rext (both replica copies hold their pins at VDD/2, and rext enters only the codes that the logic then picks from the tables). A run alone and the same run inside a whole signoff run therefore measure the same thing. Before commit 5949cb3 the three runs took these decks from one another, which the design review found to break the rule that every run simulates what it measures (R21). The decks were made cheaper instead (design note *Calibration tables without shared runs*).

## Measurement

tx_driver is held with S_P high (txp high, txn low) and then with S_P low, through 100 ohm sources. Each pad drives 50 ohm into a far-end source at VDD/2, where a terminated receiver would hold it, so the pad sits at its own data level (about 0.45 V high and 0.25 V low at tt). A two-point `.dc` sweep moves the far end to VDD/2 - 10 mV and VDD/2 + 10 mV, and the output resistance is

    Z = -(V2 - V1) / (I2 - I1)

with V the pad voltage and I the current out of the pad into its load. Raising the far end lifts the pad and lowers that current, so a slope of the other sign, two equal points or a pad on the wrong side of VDD/2 stops the bench with an error. Note that Z is the small-signal resistance at the pad level, while the replica is compared at VDD/2.

As a check of the method, the nominal netlist at tt with the codes of the driver sweep (83/81) reads 50.07 ohm high and 50.20 ohm low, where driver_tb's current pulse gives 50.1 and 50.2 ohm (run build/zout/try, schematic).

## Printout

| Figure | Meaning |
|---|---|
| zout_ohm | one value for each seed, pad and state (40 in all), each judged by output_impedance (45 to 55 ohm) |
| zout_worst_ohm | the value furthest from 50 ohm, whose seed, pad and state are on the line before it |
| mismatch_seeds | seeds measured, judged by output_impedance_seeds (at least 8) |
| cpu_s | CPU seconds of the run, with every ngspice and Icarus child |

Each seed also gets one line with its driver codes, mid trim, comparator offset at the mid tap and the residual after the trim, whether the calibration reached ready, and any expired steps.

The bench exits non-zero when an ngspice run fails or stops early, when a table or a figure is missing, or when the logic run fails.

## Results

Runs through `signoff sim signoff/toggletx.toml zout --corner C --at rextdev=D --out build/zout/NAME`, schematic netlists of the cells as committed (cal_comparator with the 8-fin holds and the resized trim, the whole-fin replica). Every run met output_impedance (45 to 55 ohm) and output_impedance_seeds (10 seeds).

| Run | Worst (ohm) | Range (ohm) | CPU (s) | Wall (s) |
|---|---|---|---|---|
| tt, rextdev +1% (build/zout/B_tt_p1) | 51.12 | 49.09 to 51.12 | 384 | 387 |
| tt, rextdev -1% (build/zout/B_tt_m1) | 48.52 | 48.52 to 50.50 | 350 | 354 |
| ss, rextdev +1% (build/zout/B_ss_p1) | 51.55 | 49.21 to 51.55 | 420 | 426 |
| ss, rextdev -1% (build/zout/B_ss_m1) | 48.25 | 48.25 to 50.49 | 310 | 314 |
| ff, rextdev +1% (build/zout/B_ff_p1) | 50.99 | 49.29 to 50.99 | 436 | 444 |
| ff, rextdev -1% (build/zout/B_ff_m1) | 48.03 | 48.03 to 50.25 | 446 | 452 |

Every seed of every run reached ready with no expired step. The comparator's mid offset reached 66.3 mV (seed06 at tt), which the trim cancels with 12 of its 15 codes. The seeds of the two runs that the row's extremes come from, with the impedance in ohm and the offsets in mV:

ss, rextdev +1% (build/zout/B_ss_p1), where the highest figure lies:

| Seed | pcode / ncode | Mid trim | Mid offset | Residual | Calibration | txp high | txp low | txn high | txn low |
|---|---|---|---|---|---|---|---|---|---|
| seed01 | 98 / 94 | 19 | 12.8 | -1.0 | ready | 50.35 | 50.27 | 50.49 | 50.30 |
| seed02 | 95 / 95 | 15 | -1.2 | 5.2 | ready | 51.49 | 50.12 | 51.55 | 50.19 |
| seed03 | 98 / 95 | 15 | -5.0 | 0.5 | ready | 50.35 | 49.91 | 50.36 | 49.87 |
| seed04 | 100 / 95 | 22 | 29.7 | -3.3 | ready | 49.56 | 49.67 | 49.56 | 49.60 |
| seed05 | 96 / 95 | 13 | -14.4 | 3.6 | ready | 51.15 | 50.04 | 51.22 | 50.08 |
| seed06 | 99 / 95 | 27 | 64.9 | -0.9 | ready | 49.95 | 49.88 | 50.10 | 49.73 |
| seed07 | 99 / 94 | 19 | 13.8 | -1.5 | ready | 49.98 | 50.15 | 50.13 | 50.30 |
| seed08 | 97 / 95 | 11 | -22.8 | 2.7 | ready | 50.74 | 49.94 | 50.78 | 50.01 |
| seed09 | 99 / 94 | 17 | 4.9 | -1.5 | ready | 49.92 | 50.20 | 49.98 | 50.19 |
| seed10 | 101 / 94 | 18 | 7.2 | -4.9 | ready | 49.35 | 50.05 | 49.21 | 49.97 |

ff, rextdev -1% (build/zout/B_ff_m1), where the lowest figure lies:

| Seed | pcode / ncode | Mid trim | Mid offset | Residual | Calibration | txp high | txp low | txn high | txn low |
|---|---|---|---|---|---|---|---|---|---|
| seed01 | 72 / 70 | 19 | 13.3 | -1.5 | ready | 48.59 | 48.81 | 48.65 | 48.81 |
| seed02 | 69 / 70 | 15 | -1.7 | 4.2 | ready | 50.21 | 49.19 | 50.25 | 49.24 |
| seed03 | 71 / 70 | 14 | -9.7 | 1.0 | ready | 49.18 | 48.97 | 49.21 | 48.96 |
| seed04 | 72 / 70 | 21 | 22.7 | -2.8 | ready | 48.63 | 48.80 | 48.63 | 48.78 |
| seed05 | 70 / 70 | 11 | -22.8 | 3.0 | ready | 49.70 | 49.07 | 49.72 | 49.08 |
| seed06 | 72 / 70 | 28 | 66.3 | -1.9 | ready | 48.66 | 48.86 | 48.68 | 48.79 |
| seed07 | 72 / 70 | 19 | 13.8 | -2.0 | ready | 48.59 | 48.77 | 48.66 | 48.86 |
| seed08 | 71 / 70 | 12 | -18.6 | 1.4 | ready | 49.13 | 48.92 | 49.19 | 48.96 |
| seed09 | 73 / 70 | 17 | 2.1 | -3.9 | ready | 48.03 | 48.67 | 48.05 | 48.64 |
| seed10 | 72 / 70 | 19 | 13.3 | -3.0 | ready | 48.68 | 48.85 | 48.60 | 48.79 |

The spread comes mostly from the mid trim. A search locks on whichever of the two straddling codes it visits last, so up to one step of offset remains (up to 5.2 mV in these runs, 3% of impedance), and pcode then lands one or two codes away. txp and txn now differ by up to 0.16 ohm in the same state, and the pull-down reads within 1.4 ohm of the pull-up.

Earlier runs on the cell with the 8-fin holds alone (mid trim step 4.98 mV at tt) met the row as well, from 48.03 to 51.23 ohm at tt and ff with rextdev +1% and at ss and ff with -1% (build/zout/tt_p1, ss_m1, ff_p1 and ff_m1). Before the comparator fix, seven of ten seeds at tt expired in the mid trim and left the driver at 64/64, 64.7 ohm at tt and 76.2 ohm at ss (doc/notes/zout_comparator_offset.md).

On the six-bit comparator (cell of commit 878a084 and its tables, commit cb84fe0) with the six-bit logic of commit aca838c, the runs at tt and ss (`signoff sim signoff/toggletx.toml zout --corner C`, build/runs/zout_tt and zout_ss) met the row at all three ends of rext, every seed ready with no expired step:

| Run | Worst (ohm) | Range (ohm) | CPU (s) |
|---|---|---|---|
| tt, rextdev +1% | 51.28 | 49.09 to 51.28 | 264 |
| tt, nominal rext | 49.01 | 49.01 to 50.65 | 181 |
| tt, rextdev -1% | 48.44 | 48.44 to 50.04 | 230 |
| ss, rextdev +1% | 51.30 | 49.47 to 51.30 | 161 |
| ss, nominal rext | 48.97 | 48.97 to 50.77 | 193 |
| ss, rextdev -1% | 48.60 | 48.60 to 50.24 | 245 |

The three runs of a corner ran side by side, in 476 s of wall time at tt and 424 s at ss. The mid trim step is 3.6 and 3.7 mV there, so no seed kept more than 3.6 mV of offset after the mid trim (seed09 and seed10 at tt), and seed06, with 63.1 mV at tt and 54.0 mV at ss, locked at code 50 and 46.

With every run simulating its own tables (commit a85b662, `signoff sim signoff/toggletx.toml zout --corner tt`, build/i21/zout_tt, schematic), the runs at tt read 49.01 to 50.52 ohm at rext, 48.44 to 50.04 ohm at -1% and 49.09 to 51.14 ohm at +1%, and all 30 seed runs reached ready with no expired step. Against the bench of commit cab54c3 run beside it, which read the ranges of the whole run of commit 037a41c, only seed03 (at rext and +1%) and seed06 (+1%) moved, to one ncode higher, because the replica tables now read the operating points to 0.001% where they were about 0.02% off before, and on those seeds that was enough to move the ncode search by one code. The same logic run on tables built from operating points of the two seeds' replicas finds the new codes (build/i21/opcheck).

## Run cost

cpu_s counts every ngspice and Icarus child. In the runs at tt of commit a85b662 (`signoff sim signoff/toggletx.toml zout --corner tt`, the three runs side by side, with the bench of commit cab54c3 running beside them, schematic), a seed took about 3.4 CPU s in the replica deck, 7.3 s in the comparator bisection, 0.4 s in the two driver decks and 1.2 s in Icarus and the bench itself. The first seed adds about 10 CPU s of operating points for the start values. The three runs used 387 CPU s together, 127 to 131 s each, in 95 s of wall time. The comparison with the shared decks of commit cab54c3 is in the design note *Calibration tables without shared runs*.

The replica deck cannot be made a `.dc` sweep: Newton does not converge at its points and every point falls back to gmin stepping, 50 s for eight points at tt against 20 s for the transient of that time (build/x/dc). The bench entry in signoff/toggletx.toml allows 90 minutes, over twice the 42.7 minutes of the slowest run in the whole run of commit 39f3953, where zout gives way to the lanes.
