# Boost on-time at ff

## What failed

The bit-4 switch gates of the boost cell must stay on at least 56 ps (0.9 UI) at every corner and should let go by about 60 ps at ff. On the cell of commit 4f15ca9, boost_tb reads 59.8 to 75.6 ps at ss and 60.5 to 69.2 ps at ff (runs build/boost_on/runs/ss and ff, schematic). At ff the pull on alternating bits stays on 66.3 ps, and it overlaps the next push of its cell by 4.2 ps (5.0 ps at tt).

| Corner (run) | Toggle (ps) | Push, runs | Pull, runs | Push, alternating | Pull, alternating | boost_gap_min_ps |
|---|---|---|---|---|---|---|
| tt (tt) | 41.5 | 68.5 to 68.6 | 74.4 to 74.6 | 62.0 to 63.1 | 67.1 to 67.3 | -5.0 |
| ss (ss) | 34.3 | 69.1 to 69.2 | 75.4 to 75.6 | 59.8 to 65.1 | 62.6 to 64.1 | 0.3 |
| ff (ff) | 41.6 | 63.7 | 69.0 to 69.2 | 60.5 to 60.8 | 66.3 | -4.2 |

On-times in this note are switch-gate widths at VDD/2 in ps, as gate_on_min_ps and gate_on_max_ps read them, over both cells.

## Why

On a run the gate stays on for the toggle plus the stretch, which is the delay from the end of the toggle through push_delay (pull_delay), the hold and the front, less the compression of the bit stages. The toggle is narrower at ss than at ff, so the stretch must grow toward ss by more than the toggle shrinks. In boost_tb the stretch (gate minus toggle) is 34.8 ps at ss against 22.1 ps at ff on the push side, a ratio of 1.57, and 41.2 against 27.5 ps on the pull side (1.50). A run then meets both ends if the stretch is at most 18.4 ps at ff and at least 21.7 ps at ss, which needs a ratio of only 1.2, so the runs of boost_tb were long at ff because the stretch was sized long, not because of its ratio.

The lane is harder. Its toggles are 33.7 to 41.5 ps at ss and 48.1 to 49.8 ps at ff (doc/notes/lane_cost.md), against the 34 and 41 ps stand-ins of boost_tb. A lane run then needs a stretch of at least 22.3 ps at ss and at most 10.2 ps at ff, a ratio of 2.2. We ran the push front alone (delay, hold and front, with the load of the 31 NAND inputs) in a stage deck at the three corners, outside signoff with the kit models (build/boost_on/design/micro). The stretch to push_front rises 1.69 times from ff to ss as drawn, and 1.70 to 1.75 times with the weak pull-up of push_delay built of rvt, lvt, slvt or sram stacks. A current-starved pull-up, its current mirrored from a diode-connected PMOS and a resistor, is flatter (1.48 to 1.57 for 20 to 40 kohm and rvt, lvt, slvt or sram mirrors). Its current follows VDD minus VGS over R, and that changes less between the corners than the drive of a gate, because the resistor only moves by 1.15 against 0.85 and VGS of the diode tracks the threshold of the mirror. The delay stage is also only a third of the stretch, and the NOR2 hold and the front set the rest near 1.7. No stage we tried reaches 2.2, so the lane bound at ff cannot be met by sizing the stretch alone.

Alternating bits are ended by the opposite toggle, through the hold (push_hold_down_a, pull_hold_down_a) and, on the pull side, through the sram clear of pull_front1. The opposite toggle also cuts off the PMOS stack of the hold, so it speeds up a stretch already under way. At ss a shorter stretch therefore shortens the alternating bits one for one: attempt 2 took 15.9 ps off the pull on runs at ss and 15.6 to 17.1 ps off the pull on alternating bits. A clear that ends the pull earlier at ff ends it earlier still at ss, because every device is slower there. The stage deck reads the pull_front1 clear at 56 ps (ff) and 94 ps (ss) with 1 sram fin, 44 and 67 ps with 1 rvt fin, and 34 and 47 ps with 1 slvt fin.

## Attempts

The attempts ran as copies of the boost_tb deck of runs ss and ff with the boost_cell netlist edited, in ngspice without signoff (build/boost_on/design, schematic). Two ff copies of attempt 2b found no operating point, so the ff copies of attempt 3 start from that of run ff, set as .nodeset. Attempt 1 is the lvt pull hold in doc/notes/boost_pull_hold_ss.md, which is the cell of commit 4f15ca9, and its rows come from runs ss and ff.

| Attempt | Change | Corner | Push, runs | Pull, runs | Push, alternating | Pull, alternating | boost_align_ps | boost_gap_min_ps |
|---|---|---|---|---|---|---|---|---|
| 1 | lvt pull hold (variant E) | ss | 69.1 to 69.2 | 75.4 to 75.6 | 59.8 to 65.1 | 62.6 to 64.1 | 0.49 | 0.3 |
| 1 | | ff | 63.7 | 69.0 to 69.2 | 60.5 to 60.8 | 66.3 | -1.18 | -4.2 |
| 2 | shorter stretch: push_hold_down_b 2 fins, pull_delay pull-up 3 + 3 fins, pull_hold_down_b 2 fins, and 1 slvt fin for the sram clear of pull_front1 | ss | 58.8 to 58.9 | 59.5 to 59.7 | 54.5 to 58.9 | 46.5 to 47.0 | 1.19 | 7.3 |
| 2 | | ff | 58.1 | 62.2 to 62.3 | 57.1 to 57.3 | 56.7 to 56.9 | -0.74 | 5.3 |
| 2b | 2, with the clear as two 2-fin rvt in series and 4 fins on pull_front1_down_a | ss | 58.9 to 59.0 | 53.9 to 54.1 | 54.6 to 59.0 | 45.8 to 46.3 | 1.79 | 8.3 |
| 3a | 2 without the slvt clear, and holds that the opposite toggle no longer clears | ss | 58.7 to 58.8 | 59.4 to 59.6 | 58.9 to 64.4 | 52.8 to 53.4 | 1.14 | 2.7 |
| 3a | | ff | 57.9 to 58.0 | 62.1 to 62.2 | 58.0 to 58.1 | 58.9 to 59.1 | -0.74 | 2.9 |
| 3b | 3a, pull_front1 an inverter of pull_front0 with 5 fins to ground | ss | 58.6 to 58.8 | 50.2 to 50.5 | 58.7 to 64.1 | 50.2 to 50.5 | 2.22 | 4.6 |
| 3b | | ff | 57.8 to 57.9 | 55.6 to 55.8 | 57.7 to 57.9 | 55.6 to 55.8 | -0.74 | 5.6 |
| 3 | 3b with pull_hold_down_b back to 1 fin | ss | 58.6 to 58.8 | 59.2 to 59.4 | 59.2 to 64.5 | 60.4 to 61.3 | 1.51 | 1.2 |
| 3 | | ff | 57.8 to 57.9 | 59.6 to 59.8 | 57.9 to 58.1 | 60.2 to 60.35 | -0.74 | 1.1 |

Attempt 2 meets ff except for the pull on runs (62.3 ps), but the alternating bits at ss drop to 46.5 ps, for the reason above. Attempt 2b shows that the clear device does not set them: with a slower clear the alternating pull at ss is as short. Attempt 3 takes the opposite toggle out of the holds and out of pull_front1, so each side lets go by its own stretch on alternating bits as on runs. push_hold and pull_hold become inverters of their delay nets, keeping the pull-up stacks of the NOR2 gates with the device of the opposite toggle held on, and pull_front1 an inverter of pull_front0 with 5 fins to ground and no sram clear. push_hold_down_b has 2 fins and the pull_delay pull-up 3 + 3 fins. The pull_hold_down_b of attempt 2 was too strong once nothing else ended the pull (3b, 50.2 ps at ss), so it is back at 1 fin.

## Attempt 3 in boost_tb

Attempt 3 went into the schematic (commit e249e56) and was run through signoff, one `signoff sim signoff/toggletx.toml boost_tb --corner C -j 1` run at each corner and at the two passive crossings (runs build/boost_on/runs/kept/C, schematic). The figures before are those of the cell of commit 4f15ca9 (runs build/boost_on/runs/C).

| Corner | Toggle (ps) | Switch gate on (ps) | Before | boost_align_ps (push / pull) | boost_gap_min_ps, before | boost_full_db, before | boost_on_min_ps / boost_on_max_ps |
|---|---|---|---|---|---|---|---|
| tt | 41.5 | 60.8 to 64.1 | 62.0 to 74.6 | -0.38 / -0.10 | -2.5, -5.0 | 6.97, 6.99 | 59.8 / 66.2 |
| ss | 34.3 | 58.5 to 64.1 | 59.8 to 75.6 | 0.80 / 0.94 | 2.1, 0.3 | 6.00, 6.02 | 55.9 / 65.7 |
| ff | 41.6 | 57.7 to 59.9 | 60.5 to 69.2 | -0.86 / -0.36 | 1.7, -4.2 | 7.83, 7.84 | 60.8 / 63.3 |
| ff, passives 1.15 | 34.6 | 50.6 to 52.7 | 56.3 to 62.7 | -1.58 / -0.81 | 9.1, 2.5 | 6.89, 6.90 | 55.2 / 59.7 |
| ss, passives 0.85 | 41.5 | 65.1 to 68.8, bit 22 not read | 65.0 to 81.8 | 2.03 / 1.73 | -6.3, -4.2 | 6.75, 6.77 | 50.8 / 71.5 |

At the three corners the gates stay on 57.7 to 64.1 ps, at least 56 ps at ss on every bit and under 60 ps at ff, the boost lands within 0.94 ps of the data crossing, and full code moves by 0.02 dB at most. The crossings are worse, though. At ff with the passives at 1.15 the gates drop from 56.3 to 50.6 ps. boost_tb picks its toggle stand-in by rscale, so this crossing has the 34 ps toggles of ss with the stretch of ff, and a stretch of 16 to 18 ps at ff cannot make such a run reach 56 ps. A stretch long enough for it (21.4 ps) puts the ff corner over 60 ps, so no cell whose on-time is its toggle plus a stretch meets both. At ss with the passives at 0.85 the toggles are 41 ps, every bit now lasts its toggle plus the stretch of ss, and a pull overlaps the next push of its cell by 6.3 ps. The bit-22 gate windows of the bench then open inside the bit-20 pulse of the same gate, so the gate figures are not read there.

The lane has the same problem. Its toggles at ff are 48 to 50 ps, and from those we expect attempt 3 to hold the gates 64 to 68 ps at ff, over the bound by the 6 to 8 ps that the toggles add, with the alternating bits no longer cut at a UI. We did not keep attempt 3 (commit 5f6c764 restores the cell of commit 4f15ca9). Its 57.7 to 59.9 ps at ff (run build/boost_on/runs/kept/ff) is the best figure of the three attempts, but it is met in boost_tb only by letting every bit follow its toggle, which the wider toggles of the lane and of the crossings then undo.

## Lane at ss on attempt 3

One `signoff sim signoff/toggletx.toml lane --corner ss --at wirescale=1 -j 1` run on the schematic of commit e249e56 (run build/boost_on/runs/kept/lane_ss), about 21 minutes of wall time. The figures before are those of the ss lane in doc/notes/boost_pull_hold_ss.md, on commit ceef73b, whose bias differs from this one.

| Figure | Before | Attempt 3 |
|---|---|---|
| bit_errors | 0 | 0 |
| eye_height_mv | 137.6 | 143.8 |
| eye_width_ui | 0.822 | 0.825 |
| toggle_width_min_ps, max | | 33.9, 41.6 |
| boost_on_min_ps / boost_on_max_ps | 62.7 / 83.6 | 56.0 (55.97) / 73.8 |
| pad_transition_ratio_db | 4.56 | 4.68 |
| model_error_pct | 1.84 | 2.99 |
| cpu_s (transistor lane) | 693 | 712 |

Every lane row is met, and the eye is open as before. The shortest gate in the lane is 55.97 ps, just under 56 ps, on a 33.9 ps toggle, so attempt 3 would need about 0.1 ps more stretch at ss, which the ff corner of boost_tb (59.9 ps) still leaves room for.

## Current windows at ff with the passives at 1.15

boost_tb also reads how long the boost current of each pad stays on (boost_on_min_ps, boost_on_max_ps). It took its level at half the peak current, and at ff with the passives at 1.15 the peak is the kick of the push switch turning off (8.1 mA against a plateau of 5.3 to 5.7 mA). The dip after the turn-on falls under that level, so on the cell of commit 4f15ca9 six of the ten windows read 3.4 to 6.0 ps while the gates were on 56.3 to 62.7 ps (run build/boost_on/runs/base_ff115, schematic, with the deck of commit 4f15ca9).

The level is now half the plateau, and the plateau of a window is the median current while the bit-4 switch gate of that side is on, found by bisection on the current resampled at 0.5 ps. A window whose gate edges or plateau are missing, or whose plateau has the wrong sign, gives no figure. tests/test_boost_tb_current.py runs the block on stand-in pulses with an overshoot, a dip and a kick, whose windows are known to 0.1 ps, in both orders of the two pads, and with a gate pulse missing or a current of the wrong sign. No row of signoff/toggletx.toml or of the locked limits reads a boost_tb figure.

| Corner (run) | Plateau (mA) | boost_on_min_ps / boost_on_max_ps |
|---|---|---|
| tt (tt) | 4.56 to 5.37 | 58.0 / 78.2 |
| ss (ss) | 3.31 to 4.28 | 56.6 / 79.5 |
| ff (ff) | 6.04 to 6.51 | 58.5 / 72.9 |
| ff, passives 1.15 (ff_p115) | 5.26 to 5.68 | 60.7 / 66.9, before 3.4 / 65.5 (base_ff115) |
| ss, passives 0.85 (ss_p085) | 3.51 to 4.74 | 51.5 / 85.4 |

These runs are on the cell of commit 4f15ca9. The 51.5 ps at ss with the passives at 0.85 is the alternating pull of the N pad, and it is short because the push of the same cell still flows for 4.2 ps when it starts, so the sensed current (push minus pull) rises late. Its gate is on 65.8 ps.

## Open

- The ff bound stays missed on the cell of main (60.5 to 69.2 ps in boost_tb at ff). A cell that meets it in the lane needs an on-time that does not follow the toggle width, or a stretch whose ss/ff ratio is about 2.2.
- boost_tb takes its toggle stand-in from rscale, so ff with the passives at 1.15 runs with the 34 ps toggles of ss. The calibrated lane at that crossing has toggles of 47.3 to 49.2 ps and gates on 63.6 to 76.3 ps (Serialiser blocks at crossed corners, section Calibrated lane), so the 34 ps stand-in is much narrower than the lane's toggles there.
- The gate windows of boost_tb for bits 20 to 22 start at fixed times, and a gate pulse longer than about 65 ps on bit 20 leaves bit 22 unread, as at ss with the passives at 0.85 on attempt 3.
