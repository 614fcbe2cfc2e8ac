# Calibrated output impedance

The zout bench (benches/zout.py) checks the impedance that the calibration really leaves in the driver. For every mismatch seed it builds the calibration tables from transistor runs of the calibration cells, lets the RTL search them in Icarus, and sets tx_driver to whatever codes the logic ends with. The output resistance of each pad is then taken from two operating points of the driver on the same netlist.

## How one seed runs

The bench runs ten seeds, seed01 to seed10 (the names of benches/mismatch.py), the same ones at every corner. For each seed it:

1. sets delvtrand on every transistor of the cell netlist, drawn from the seed with the sigma of sigvt,
2. writes the seed's calibration tables with benches/calibration_tables.py on that netlist, with rext·(1 + rextdev) on the reference pin,
3. runs one calibration of tx_digital on those tables (the `--codes` mode of the logic bench), with its mid trim and its time-outs,
4. sets pcode and ncode of tx_driver to the driver codes that the logic left and measures both pads in both data states.

Steps 2 and 4 use one netlist, so the replica, the comparator and the driver come from the same die. A seed whose calibration expires is measured all the same, at the codes the driver kept (64/64 after reset), and is never skipped.

## Measurement

tx_driver is held with S_P high (txp high, txn low) and then with S_P low, through 100 ohm sources. Each pad drives 50 ohm into a far-end source at VDD/2, where a terminated receiver would hold it, so the pad sits at its own data level (about 0.45 V high and 0.25 V low at tt). A two-point `.dc` sweep moves the far end to VDD/2 - 10 mV and VDD/2 + 10 mV, and the output resistance is

    Z = -(V2 - V1) / (I2 - I1)

with V the pad voltage and I the current out of the pad into its load. Raising the far end lifts the pad and lowers that current, so a slope of the other sign, two equal points or a pad on the wrong side of VDD/2 stops the bench with an error. Note that Z is the small-signal resistance at the pad level, while the replica is compared at VDD/2.

As a check of the method, the nominal netlist at tt with the codes of the driver sweep (83/81) reads 50.07 ohm high and 50.20 ohm low, where driver_tb's current pulse gives 50.1 and 50.2 ohm (run build/zout/try, schematic).

Without a starting guess the predriver chains need dynamic gmin stepping, about 4 s for each operating point. The bench keeps the first seed's solution of each state and gives it to the later seeds as `.nodeset`, which brings an operating point down to about 0.2 s. The start values only seed Newton, so they cannot change the answer.

## Printout

| Figure | Meaning |
|---|---|
| zout_ohm | one value for each seed, pad and state (40 in all), each judged by output_impedance (45 to 55 ohm) |
| zout_worst_ohm | the value furthest from 50 ohm, whose seed, pad and state are on the line before it |
| mismatch_seeds | seeds measured, judged by output_impedance_seeds (at least 8) |
| cpu_s | CPU seconds of the run, with every ngspice and Icarus child |

Each seed also gets one line with its driver codes, mid trim, comparator offset at the mid tap and the residual after the trim, whether the calibration reached ready, and any expired steps.

The bench exits non-zero when an ngspice run fails or stops early, when a table or a figure is missing, or when the logic run fails.

## Mismatch as the seeds apply it

benches/mismatch.py draws one offset for each device of a subcircuit definition, and every instance shares the draws of its definition. Every sst_segment in a seed, the driver legs of both pads and the replica legs alike, therefore carries the same two offsets, and txp and txn read the same impedance. The seeds exercise the comparator offset and its trim and a common shift of all legs, but not a mismatch between the replica and the driver. The budget's 1% for the replica-to-driver ratio is not tested by this bench.

## Results

Neither run reached its tenth seed. Both stopped when the comparator deck of the table generator lost its operating point at one bisection point (tt at seed06, ss at seed08, "timestep too small" on node inp), so the bench exited non-zero after the seeds below. Runs: build/zout/tt (`signoff sim signoff/toggletx.toml zout --corner tt --at rextdev=0.01`) and build/zout/ss (the same at ss with rextdev -0.01), schematic netlists, with cal_comparator as first committed (mid trim step 3.3 to 3.75 mV). They were made before sst_segment joined the bench's cell list, which adds only a second copy of its definition (dropped by the bench) and no device. txn reads exactly what txp reads in the same state, for the reason given above, so one pair of columns serves both pads.

| Run | Seed | pcode / ncode | Mid trim | Mid offset (mV) | Residual (mV) | Calibration | High (ohm) | Low (ohm) |
|---|---|---|---|---|---|---|---|---|
| tt, rextdev +1% | seed01 | 64 / 64 | 16 | 105.2 | 105.2 | mid trim expired | 64.72 | 63.90 |
| | seed02 | 83 / 81 | 26 | 35.4 | -1.5 | ready | 50.03 | 50.18 |
| | seed03 | 64 / 64 | 16 | -72.9 | -72.9 | mid trim expired | 64.56 | 63.88 |
| | seed04 | 83 / 81 | 24 | 21.8 | -1.2 | ready | 50.15 | 50.28 |
| | seed05 | 82 / 82 | 11 | -15.2 | 0.9 | ready | 50.41 | 49.92 |
| ss, rextdev -1% | seed01 | 64 / 64 | 16 | 62.1 | 62.1 | mid trim expired | 76.21 | 74.63 |
| | seed02 | 99 / 96 | 19 | 11.5 | -0.5 | ready | 49.38 | 49.36 |
| | seed03 | 97 / 96 | 4 | -44.3 | 2.8 | ready | 50.19 | 49.62 |
| | seed04 | 100 / 97 | 24 | 27.9 | -0.7 | ready | 49.07 | 49.01 |
| | seed05 | 97 / 97 | 8 | -29.8 | 3.0 | ready | 50.12 | 49.32 |
| | seed06 | 64 / 64 | 16 | 79.0 | 79.0 | mid trim expired | 76.01 | 74.67 |
| | seed07 | 98 / 96 | 5 | -45.7 | 0.7 | ready | 49.71 | 49.43 |

Every seed that calibrates reads 49.0 to 50.4 ohm, well inside 45 to 55 ohm. Against its own replica the driver is close as well: 16 times the pad impedance is within 0.5% (high state) and 0.7% (low state) of the replica set at the found code, which covers the replica ratio and the step from the VDD/2 point to the pad levels. The code step at the found code is 1.2% at tt and 1.0% at ss.

The row fails on every seed whose offset lies outside the trim, because the sequencer stops in the error state and the driver keeps the reset codes 64/64. That gives 64.7 ohm at tt and 76.2 ohm at ss. Five of the twelve seeds measured so far end that way, and the cause is in doc/notes/zout_comparator_offset.md.

## Run cost

Almost all of the time goes into the calibration tables of each seed. A seed took 30 to 42 s in the replica deck, about 110 s in the comparator bisection and 180 to 300 s in the boost replica deck, against about 3 s for the Icarus run and 12 s for the driver (under 1 s once the start values exist). That is about 7 minutes and 420 CPU s a seed, so about 70 minutes and 4,200 CPU s for a run of ten seeds on one core. The bench is therefore set to 150 minutes. The plan counted 10 to 15 s a seed, and most of the difference is the boost replica deck, which the impedance does not use but the tables must contain for the logic to run through.

## Out of the configuration for now

The runs above were made with a `zout` entry in signoff/toggletx.toml (command `python3 benches/zout.py`, the cells predriver, sst_segment, zcal_replica, cal_comparator, ref_divider and boost_bias, 150 minutes). The entry has since been taken out of the configuration, because no run finishes its ten seeds and each run would hold CI for over an hour, so the rows output_impedance and output_impedance_seeds stand on the pending list with the figures above. The bench's own tests (tests/test_zout.py) still run in CI. To run it again, put the entry back and call `signoff sim signoff/toggletx.toml zout --corner tt --at rextdev=0.01`.
