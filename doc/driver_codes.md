# Driver codes for 50 ohm

Each pad of tx_driver has 127 units of pull-up and pull-down legs in seven binary groups, enabled by pcode[6:0] and ncode[6:0]. A unit is 14 half-slices (sst_segment), each a 2-fin PMOS and a 2-fin NMOS to a mid node and a 54k resistor (times rscale) to the pad. Eight half-slices follow the data, three are held high while pcode[g] is set and three are held low while ncode[g] is set. The resistor carries 93% of a pull-up half-slice at tt and 90% at ss.

We call the pull-up impedance the resistance of all 14 half-slices of every enabled unit pulling up, taken as (VDD - Vpad)/I with the pad at VDD/2, which is what the replica calibration compares against rext. The pull-down impedance is the same with the pull-down legs and Vpad/I. When pcode and ncode both sit at their 50 ohm values, the pad sees 50 ohm in the high and the low state, since 11 half-slices pull one way and 3 the other.

## Method

`python3 benches/driver_codes.py --write` runs ngspice on the kit models of each corner in signoff/toggletx.limits.toml, with the built cell netlists and spice/driver.sp. It regenerates the tables below.

The pull-up is measured with S_P high and ncode at zero, which leaves 11 half-slices of every enabled unit pulling txp up and nothing pulling it down. txp is held at VDD/2 by a source and the current is scaled by 11/14. The pull-down is measured on txn in the same state with pcode at zero. Because the pad sits on a source, the groups do not interact, so each group is simulated alone and the current of any code is the sum of its groups. The script checks that sum against a direct operating point at codes 85 and 127 and fails beyond 0.1%.

The chosen code is the one whose impedance is nearest 50 ohm, which is where the up/down search of the calibration loop settles. The step is the change of impedance from the code below, relative to the chosen value.

Note that the decks carry `.option rshunt=1e9`. Without it the operating point fails at some codes and at ff at every code (see doc/notes/op_convergence.md).

## Results

<!-- sweep begin -->
| Corner | pcode | Pull-up (ohm) | Step (%) | ncode | Pull-down (ohm) | Step (%) | Code 127 up / down (ohm) |
|---|---|---|---|---|---|---|---|
| tt | 83 | 50.0 | 1.22 | 81 | 50.2 | 1.25 | 32.7 / 32.0 |
| ss | 98 | 49.9 | 1.03 | 95 | 49.9 | 1.05 | 38.5 / 37.3 |
| ff | 70 | 49.8 | 1.45 | 69 | 49.9 | 1.47 | 27.5 / 27.1 |

Resistance against code at tt:

| Code | Pull-up (ohm) | Pull-down (ohm) |
|---|---|---|
| 64 | 64.8 | 63.5 |
| 68 | 61.0 | 59.8 |
| 72 | 57.6 | 56.5 |
| 76 | 54.6 | 53.5 |
| 80 | 51.9 | 50.8 |
| 84 | 49.4 | 48.4 |
| 88 | 47.1 | 46.2 |
| 92 | 45.1 | 44.2 |
| 96 | 43.2 | 42.4 |
<!-- sweep end -->

## Driver at the chosen codes

driver_tb drives tx_driver from a stand-in of the sr_latch output stage (5-fin inverters) with a 24-bit PRBS7 segment at 16 Gb/s, into cpad and 50 ohm per pad to a common node held by 10 pF. Edges are 20% to 80% of the nominal levels, and the delay runs from the sp crossing at VDD/2 to the txp crossing of the common node. The impedance comes from a 400 uA pulse between the pads while the data is idle low. Run with `signoff sim signoff/toggletx.toml driver_tb --corner tt` (and ss, ff), schematic netlists.

| Corner | Codes p / n | Amplitude (mV) | Rise / fall (ps) | Delay rise / fall (ps) | Zout low / high (ohm) |
|---|---|---|---|---|---|
| tt | 83 / 81 | 99.9 | 12.0 / 12.1 | 49.3 / 51.8 | 50.2 / 50.1 |
| ss | 98 / 95 | 95.1 | 15.4 / 14.4 | 66.2 / 70.4 | 49.9 / 50.0 |
| ff | 70 / 69 | 105.1 | 13.7 / 13.7 | 38.9 / 40.6 | 49.9 / 49.9 |

The amplitude follows VDD/7, as expected for alpha = 4/7. After an edge the pad creeps its last few mV with a time constant near 30 ps, set by the mid-node capacitance of the disabled legs (doc/notes/disabled_leg_tail.md).

## Use in the lane

Until the calibration logic exists, the lane drives the tt codes as fixed values at every corner. With the tt codes the impedance moves by the ratio of the codes, about 18% high at ss and 16% low at ff. driver_tb selects the code pair of the corner it runs at, so its figures show the driver as it will be after calibration.
