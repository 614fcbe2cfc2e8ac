# Driver codes for 50 ohm

Each pad of tx_driver has 127 units of pull-up and pull-down legs in seven binary groups, enabled by pcode[6:0] and ncode[6:0]. A unit is 14 half-slices. Eight half-slices follow the data, three are held high while pcode[g] is set and three are held low while ncode[g] is set. Every group of half-slices of one kind is one sst_segment, so a group has one PMOS, one NMOS, one mid net and one resistor of 51.5k/N (times rscale) for its N half-slices. The transistors are slvt with 1 fin a half-slice, and the device of a held group that is never on has a single fin. The resistor carries 89% of a pull-up half-slice at tt and 86% at ss.

We merged the half-slices of a group onto one mid net because the mid net of a disabled group follows the pad through its resistor. At code 83 the old legs (2 rvt fins a device and one mid net a half-slice) held 180 fF there, which kept the pad 1.3 dB short of its level at the UI centre. The history is in doc/notes/main_path_settling.md.

We call the pull-up impedance the resistance of all 14 half-slices of every enabled unit pulling up, taken as (VDD - Vpad)/I with the pad at VDD/2, which is what the replica calibration compares against rext. The pull-down impedance is the same with the pull-down legs and Vpad/I. When pcode and ncode both sit at their 50 ohm values, the pad sees 50 ohm in the high and the low state, since 11 half-slices pull one way and 3 the other.

## Method

`python3 benches/driver_codes.py --write` runs ngspice on the kit models of each corner in signoff/toggletx.limits.toml, with the built cell netlists and spice/driver.sp. It regenerates the tables below.

The pull-up is measured with S_P high and ncode at zero, which leaves 11 half-slices of every enabled unit pulling txp up and nothing pulling it down. txp is held at VDD/2 by a source and the current is scaled by 11/14. The pull-down is measured on txn in the same state with pcode at zero. Because the pad sits on a source, the groups do not interact, so each group is simulated alone and the current of any code is the sum of its groups. The slvt legs leak enough at ss (100 °C) that every deck also carries the off current of the disabled groups, so the script takes the code-0 current off each group and adds it back once. The script checks that sum against a direct operating point at codes 85 and 127 and fails beyond 0.1%.

The chosen code is the one whose impedance is nearest 50 ohm, which is where the up/down search of the calibration loop settles. The step is the change of impedance from the code below, relative to the chosen value.

Note that the decks carry `.option rshunt=1e9`. Without it the operating point fails at some codes and at ff at every code (see doc/notes/op_convergence.md).

## Results

<!-- sweep begin -->
| Corner | pcode | Pull-up (ohm) | Step (%) | ncode | Pull-down (ohm) | Step (%) | Code 127 up / down (ohm) |
|---|---|---|---|---|---|---|---|
| tt | 83 | 50.1 | 1.22 | 81 | 49.8 | 1.25 | 32.7 / 31.8 |
| ss | 99 | 49.8 | 1.02 | 94 | 50.2 | 1.08 | 38.9 / 37.1 |
| ff | 70 | 49.9 | 1.45 | 68 | 50.2 | 1.49 | 27.5 / 26.9 |

Resistance against code at tt:

| Code | Pull-up (ohm) | Pull-down (ohm) |
|---|---|---|
| 64 | 64.9 | 63.1 |
| 68 | 61.1 | 59.4 |
| 72 | 57.7 | 56.1 |
| 76 | 54.7 | 53.1 |
| 80 | 51.9 | 50.4 |
| 84 | 49.5 | 48.0 |
| 88 | 47.2 | 45.9 |
| 92 | 45.2 | 43.9 |
| 96 | 43.3 | 42.0 |
<!-- sweep end -->

## Driver at the chosen codes

driver_tb drives tx_driver from a stand-in of the sr_latch output stage (5-fin inverters) with a 24-bit PRBS7 segment at 16 Gb/s, into cpad and 50 ohm per pad to a common node held by 10 pF. Edges are 20% to 80% of the nominal levels, and the delay runs from the sp crossing at VDD/2 to the txp crossing of the common node. The impedance comes from a 400 uA pulse between the pads while the data is idle low. Run with `signoff sim signoff/toggletx.toml driver_tb --corner tt` (and ss, ff), schematic netlists.

| Corner | Codes p / n | Amplitude (mV) | Rise / fall (ps) | Delay rise / fall (ps) | Zout low / high (ohm) |
|---|---|---|---|---|---|
| tt | 83 / 81 | 100.1 | 7.9 / 8.3 | 44.4 / 46.8 | 50.0 / 50.1 |
| ss | 98 / 95 | 95.1 | 10.6 / 9.8 | 58.9 / 63.0 | 49.9 / 50.3 |
| ff | 70 / 69 | 105.4 | 7.5 / 7.5 | 35.2 / 36.9 | 49.6 / 49.9 |

The amplitude follows VDD/7, as expected for alpha = 4/7. The benches still select the codes of the earlier legs at ss and ff (98/95 and 70/69). The sweep now picks 99/94 and 70/68, and each code the benches use is at most one step from those and within 1% of 50 ohm in the sweep.

## Settling at the UI centre

The pre-emphasis row at boost code 0 reads the transition bit half a UI after the data crossing against the fourth bit of its run, so the main path must be settled by then. The table gives the code-0 copy of boost_tb with the same codes, and the full-code copy at bcal 15/13 for reference. The figures come from `signoff sim signoff/toggletx.toml boost_tb --corner tt` (and ss, ff), schematic netlists. boost_align_ps is the boost step minus the data crossing.

| Corner | boost_code0_db | boost_full_db | main_delay_ps | boost_align_ps |
|---|---|---|---|---|
| tt | -0.16 | 7.47 | 62.1 | 6.3 |
| ss | -0.18 | 6.37 | 82.1 | 11.5 |
| ff | -0.18 | 8.25 | 49.8 | 3.7 |

Code 0 is within the specification's ±0.25 dB at every corner. The legs before this change read -1.32 dB at tt, and the crossing came 5 ps later, so the boost path, which was trimmed against the old crossing, now lands late (doc/notes/main_path_settling.md).

## Use in the lane

Until the calibration logic exists, the lane drives the tt codes as fixed values at every corner. With the tt codes the impedance moves by the ratio of the codes, about 18% high at ss and 16% low at ff. driver_tb selects the code pair of the corner it runs at, so its figures show the driver as it will be after calibration.
