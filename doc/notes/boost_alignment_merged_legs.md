# Boost late on the faster main path, and cut short by narrow toggles

## What failed

With the driver legs that share one mid net a group, the data crosses about 5 ps earlier, and boost_tb put the boost step 6.3 ps (tt), 11.5 ps (ss) and 3.7 ps (ff) after the data crossing, against the 3 ps budget. The lane at ss (`signoff sim signoff/toggletx.toml lane --corner ss --at wirescale=1`, schematic, rerun here on the cells before this change) read a shortest bit-4 switch on-time of 38.6 ps, with 0 errors, 78.6 mV and 0.747 UI.

## Cause

There are two causes.

The main path got faster and the boost path did not, and the boost path also scales worse toward ss. From the toggle at the cell input to the bit-4 push switch gate it took 59.3 ps at tt, 85.8 ps at ss and 46.7 ps at ff (1.45 and 0.79 times tt), while the data crossing came 56.1, 74.8 and 44.6 ps after the toggle (1.33 and 0.80 times tt). The rvt NAND2 and inverter stages of each bit chain lose the most at ss, 1.4 to 1.65 times their tt delay, so a plain resize would fix tt and leave ss late.

The 38.6 ps pulse in the lane follows the narrowest toggle of the run, a tp of 33.2 ps at 6.64 ns, and the next two shortest (44.0 and 44.2 ps) follow the two tp pulses of 34.6 ps. There the push hold did not rise in time, so push_front went back up with the toggle and the boost lasted the toggle plus a few ps. In boost_tb the stand-in toggle of 34 ps was still caught, and the push on-time in a run fell to 50.3 ps with a 31 ps toggle and to 38.3 ps with 28 ps, so a lane toggle acts on the hold like a bench toggle some 5 ps narrower.

## Fix

The pull bit chains are lvt throughout, so the pull turn-on moved from 6.4, 11.2 and 3.6 ps late to 0.6, 2.6 and -0.2 ps. On the push side the hold now takes push_front down together with the toggle and keeps it there:

| Device | Before | After | Why |
|---|---|---|---|
| push_delay_down | 2 fins rvt | 2 fins lvt | falls early inside the narrowest toggle |
| push_hold_up_a, push_hold_up_b | 3 + 3 fins rvt | 5 + 5 fins lvt | hold high within a 28 ps toggle at ss |
| push_front_down_b | 2 fins | 3 fins | the hold pulls push_front down and keeps it low |
| push turn-off devices (gate pull-down, force pull-up, buffer pull-down, drive pull-up) | rvt | lvt | |
| push_buffer down, push_drive up | rvt | rvt | the push lets go about when the next pull turns on |
| pull_front1_down_b | 1 fin rvt | 1 fin sram | the pull gives up later at ss on alternating bits |

The lvt hold arrives early at every corner, and it scales with the corner less than the rvt front, so the push turn-on devices stay rvt to keep the push from landing early at tt and ff.

## Design runs

The variants were design runs of the boost bench's deck with the bit-4 switch gates and the pad currents saved, codes 0 and 31 only and an alternating tail (not kept as a bench), at the boost_tb driver codes and bcal 15/13, with the stand-in toggles at 41 ps (tt, ff) and 34 ps (ss) unless a width is given. Alignment is the pad boost current at half its peak against the code-0 data crossing, and on-time is the bit-4 switch gate at VDD/2, as the lane reads it.

| Variant | Push align tt / ss / ff (ps) | Pull align tt / ss / ff (ps) | Push on-time at ss, run / alternating (ps) | Push run on-time at ss, 28 ps toggle (ps) |
|---|---|---|---|---|
| before | 3.9 / 11.7 / 2.3 | 6.4 / 11.2 / 3.6 | 54.4 / 49.3 | |
| 1: every bit stage lvt | -2.6 / 1.4 / -1.8 | 0.6 / 2.6 / -0.2 | 54.8 / 49.2 | |
| 2: as 1, turn-off devices back on rvt | -1.6 at ss | 0.8 at ss | 71.2 / 67.3 | |
| 3: as 1, push_buffer down and push_drive up rvt, sram clears | -3.1 / 0.8 / -2.2 | 0.6 / 2.6 / -0.2 | 60.0 / 55.9 | 38.3 |
| 4: as 3, lvt hold set path at 3 + 3 fins | -5.3 / -4.7 / -3.6 | | 69.0 / 65.0 | 52.0 |
| 5: as 4, push_gate and push_force turn-on devices rvt | -1.1 / 2.5 / -0.9 | | 59.5 / 55.0 | 42.1 |
| 6: as 5, hold at 5 + 5 fins, push_front_down_b 3 fins | -4.8 at ss | | 77.3 / 71.7 | 66.8 |
| 7: as 6, every push turn-on device rvt, push hold clear back on rvt | -0.1 / 1.8 / -0.6 | 0.6 / 2.6 / -0.2 | 70.2 / 61.8 | 59.6 |
| 8: as 7, push_buffer down and push_drive up lvt (kept) | 2.7 at ss | 2.6 at ss | 65.0 / 55.7 | 54.3 |

Variant 2 overlaps push and pull on alternating bits (67 to 72 ps at ss against a 62.5 ps UI), and so does variant 6. Variant 7 in the lane at ss (`signoff sim signoff/toggletx.toml lane --corner ss --at wirescale=1`, schematic, 775 CPU s) had no short boost left (53.2 to 86.1 ps), but the push now stayed on 74 ps in the median and up to 86 ps, and the eye fell from 78.6 to 77.1 mV (0.749 UI, 0 errors). A push that outlasts the UI in a run raises the bit after the run, so variant 8 lets the push go about 6 ps earlier again. With the hold of variant 4 and only 1 fin on push_front_down_b, push_front did not stay low at all (11 ps with a 28 ps toggle). The signed-off figures of the kept variant are those of boost_tb in doc/boost_codes.md.
