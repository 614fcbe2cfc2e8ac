# cal_comparator trim step at the three tap levels

## What failed

The first cal_comparator trimmed 3.22 to 3.28 mV a code at VDD/2, so cmp_trim reached about +49 and -52 mV against a 3 sigma offset of 63 mV. The logic bench then timed out in the mid trim step on the ±3 sigma cases at tt, ss and ff (see trim_range_three_sigma.md). The peak taps trimmed 5.3 to 7.7 mV a code, and the low tap spread by 1.35 between ff and ss.

## Cause

A trim capacitor shifts the crossing time of its integrating node, which the input pair sees as an offset of about ΔC/C times its I/gm. Two things were behind it.

- The trim capacitors were already most of each node (16 C0 a side plus a 4 fF integration cap), so a larger C0 barely moved the step. Doubling C0 on the NMOS stage alone raised the mid step from 3.28 to only 3.98 mV (tt, build/trim/x/c0n12_tt).
- Each level is decided by one stage. With the other stage's trim removed, the NMOS stage alone gives 3.28 mV at VDD/2 and 5.27 mV at the high tap, and the PMOS stage alone 6.62 mV at the low tap and 0.18 mV at VDD/2 (tt, build/trim/x/nonly_tt and ponly_tt). The mid and high steps therefore share one C0, and their ratio is set by the NMOS pair's overdrive, which is 0.35 V at VDD/2 and 0.57 V at the high tap with the clocked switch as tail.

## Fix

Each stage now has its own trim unit (c0n and c0p), and the fixed capacitance beside it was chosen for the step we want.

| Device | Before | After | Reason |
|---|---|---|---|
| C0 of the NMOS stage (c0n) | 0.6 fF | 0.7 fF | with Cint_dn at 0.5 fF, puts the mid step at 4.5 to 5.4 mV |
| Cint_dn_p, Cint_dn_n | 4 fF | 0.5 fF | the trim capacitors must be most of the node |
| C0 of the PMOS stage (c0p) | 0.6 fF | 0.29 fF | low-tap step near 4.7 mV |
| Cint_dp_p, Cint_dp_n | 4 fF | 7.7 fF | keeps the PMOS node near its old total of 13.6 fF |
| Np_tail | 4 fins | 8 fins | low-tap step spread over corners falls from 1.35 to 1.09 |

The slowest decision below, 176 ps at the low tap at ss, is far inside the strobe's eight word clocks. For comparison, in direct runs of the bench circuit at tt with the input 4 mV either side of zero, the first cell took up to 114, 72 and 181 ps at VDD/2, the high tap and the low tap (build/trim/x/base_tt).

## Results

From cal_comparator_tb on the schematic, runs build/trim/tt, build/trim/ss and build/trim/ff. A repeat at tt (build/trim/tt_cpu) gave the same figures in 69 CPU s. The decision time is from the strobe edge until the latch outputs are half a supply apart, at trim 16 with the input 4 mV past the threshold, worse of the two signs.

| Figure | tt | ss | ff |
|---|---|---|---|
| Trim step at VDD/2 (mV) | 4.69 | 5.39 | 4.51 |
| Trim step at the high tap (mV) | 7.68 | 7.97 | 7.62 |
| Trim step at the low tap (mV) | 4.51 | 4.98 | 4.57 |
| Offset at VDD/2, trim 16 (mV) | 2.58 | 5.39 | 2.58 |
| Offset at the high tap (mV) | 4.45 | 5.39 | 3.98 |
| Offset at the low tap (mV) | 3.52 | 4.92 | 3.52 |
| Offset at 0.85 VDD (mV) | 4.45 | 6.80 | 4.45 |
| Offset at 0.15 VDD (mV) | 3.52 | 4.92 | 3.52 |
| Decision time at VDD/2 (ps) | 83 | 124 | 58 |
| Decision time at the high tap (ps) | 46 | 68 | 35 |
| Decision time at the low tap (ps) | 114 | 176 | 76 |

Every level reaches ±3 sigma. The tightest case is the low tap at tt, where 63 mV plus the 3.5 mV nominal offset needs 14.8 of the 15 codes above 16. At VDD/2 it is ff, with 14.5 codes. The decision at 0.15 and 0.85 VDD still holds at ss (0.665 V).

The calibration tables at tt, ss and ff were regenerated with this cell by benches/calibration_tables.py (build/trim/tables_tt, tables_ss and tables_ff). Only the comparator keys changed. On those tables the logic bench passes all 22 tests, including the +3 and -3 sigma cases at every corner (build/trim/logic).

## Still open

The high-tap step is 7.6 to 8.0 mV and the mid step at ss is 5.4 mV, above the 5 mV we aimed for. A step of 8 mV leaves up to 4 mV of residual offset at the high tap after the trim, and 5.4 mV at VDD/2 leaves 2.7 mV, which is 1.5% of impedance at 1.75 mV per percent against the 1.1% of the impedance budget.

The high step cannot be lowered with capacitors alone, because it shares c0n with the mid step. We tried to flatten the NMOS stage's step over level (figures are the mid and high steps, from the direct ngspice runs of the same bench circuit under build/trim/x):

| Change to the NMOS stage | Trim capacitors | tt | ss | ff |
|---|---|---|---|---|
| slvt input pair | new | 5.98 / 8.67 | 6.86 / 8.96 | 5.74 / 8.67 |
| slvt pair and a 2-fin tail | new | 4.75 / 6.09 | 6.15 / 6.97 | 4.45 / 5.92 |
| 2-fin tails on both stages | old | 2.81 / 3.87 | 3.52 / 3.98 | not run |
| 2-fin tail with its gate at 0.6 VDD from a divider on cmp_clk | old | 1.58 / 1.76 | 3.11 / 2.70 | not run |

"New" is c0n 0.7 fF with no Cint_dn, c0p 0.3 fF with 7.7 fF and the 8-fin PMOS tail. "Old" is the first cell's 0.6 fF and 4 fF.

A current-limited tail flattens the step over level but opens a spread of 1.3 to 2 between corners, because at ss the PMOS stage starts to share the mid decision. A trim that holds 4.2 to 5 mV everywhere needs a tail current that is fixed over corners, or a trim that does not scale with the pair's I/gm.
