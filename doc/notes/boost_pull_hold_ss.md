# Short pull boost at ss

## What failed

The ss lane of the committed design (`signoff sim signoff/toggletx.toml lane --corner ss --at wirescale=1`, schematic) reads boost_on_min_ps = 55.1 ps, under the 56 ps (0.9 UI) that the boost must stay on at every corner. boost_tb at ss with the passives at 0.85 (`signoff sim signoff/toggletx.toml boost_tb --corner ss --at rscale=0.85 --at cscale=0.85`) lands the boost 3.2 ps after the data crossing, over its 3 ps.

## Cause

We read the bit-4 switch gates from the saved waveforms of an ss lane run on main that reads the same 55.1 ps. The fourteen shortest pulses (55.3 to 58.1 ps at VDD/2) are all pulls on alternating bits, and nine of them are on the P cell. There the pull gate rises about 80 ps after its toggle (tn), and the next toggle (tp), 62 ps later, ends it about 73.5 ps after that. In boost_tb at ss the same two delays are 75.6 and 71.1 ps, so the pull reads 58.0 ps there, and the lane's real toggles leave about 2.7 ps less.

The turn-on of the pull is slow because pull_front0 falls only when pull_hold has risen. In boost_tb at ss pull_delay falls 7.1 ps after the toggle and pull_hold rises 11.4 ps later through its 3 + 3 rvt stack. The push side already has an lvt delay and a 5 + 5 lvt hold for the same reason. The pull also lands 2.5 ps late at ss, next to the push at 2.6 ps, which is why both are near 3 ps with the low passives.

## Fix

Npull_delay_down and Npull_hold_up_b are now lvt (2 and 3 fins as before). The pull then turns on 2.6 ps earlier at ss and about 1.2 ps earlier at ff, and ends about 2 ps later at ss, so the pull on alternating bits grows from 58.0 to 62.8 ps in boost_tb at ss. Npull_hold_up_a, which the push toggle turns off to clear the hold, stays rvt: an lvt there (variant A) let go later still. For the low passives, Npush_front_down_b, the hold input of push_front, has 4 fins instead of 3, which brings the push in about 1 ps earlier at every corner.

## Design runs

The variants ran as copies of the boost_tb deck with the netlist edited, in ngspice without signoff, with the switch gates and fronts saved. The baseline is boost_tb at ss on commit 6d90bfd (the same figures as main). Alignment is the boost current at half its peak against the data crossing, rising edge, push and pull. On-times are the bit-4 switch gates at VDD/2 over both cells.

| Variant | Change | Corner | Push / pull alignment (ps) | Alternating push (ps) | Alternating pull (ps) | Runs (ps) | boost_gap_min_ps |
|---|---|---|---|---|---|---|---|
| baseline | | ss | 2.53 / 2.48 | 56.0 to 56.3 | 58.0 to 59.1 | 65.3 to 72.2 | 4.6 |
| A | lvt pull_delay_down and both pull_hold_up | ss | 2.54 / -0.60 | 56.2 | 63.7 to 65.2 | 65.3 to 77.5 | 1.9 |
| A | | ff | -0.08 / -1.35 | 58.9 to 59.3 | 66.4 | 61.8 to 69.4 | -3.2 |
| C | lvt pull_delay_down and pull_hold_up_b | ss | 2.53 / -0.05 | 56.2 | 62.8 to 64.3 | 65.3 to 76.7 | 2.2 |
| D | C, and lvt push_buffer pull-ups | ss, passives 0.85 | -0.28 / 0.62 | 66.0 to 71.6 | 65.9 to 67.4 | 75.8 to 83.0 | -5.1 |
| E (kept) | C, and 4 fins on push_front_down_b | ss, passives 0.85 | 1.38 / 0.62 | 65.3 to 70.8 | 65.6 to 67.2 | 75.2 to 83.0 | -4.3 |
| E (kept) | | ff | -1.14 / -1.16 | 60.8 to 61.1 | 66.4 | 63.9 to 69.2 | -4.5 |

D moved the push 3.5 ps earlier at ss with the low passives and lengthened it by the same amount in runs, more than the crossing needs, so we took E.

The cost of E is at ff. The pull on alternating bits reads 66.4 ps there and the push 61 ps, and a pull now overlaps the next push of its cell by 4.5 ps instead of 2.8 ps. The runs were above the 60 ps of the plan at ff before this change (64.4 to 70.9 ps of boost current in boost_tb, and 61.5 to 73.7 ps of switch gate in the ff lane of the committed design), so the ff limit of about 60 ps was not met before and is not met now.

## Results

boost_tb on the schematic of commit ceef73b (unit sources and the changes above), one `signoff sim signoff/toggletx.toml boost_tb --corner C` run at each corner and at the two passive crossings (`--at rscale=X --at cscale=X`). The figures before are those of the cell before, from doc/boost_codes.md and doc/crossed_corners.md. The switch-gate on-times are new figures of the bench (gate_on_min_ps, gate_on_max_ps, gate_alt_min_ps), so at ss the figure before comes from the design baseline above, and at the other corners there is none.

| Corner | boost_code0_db | boost_full_db (rise / fall) | boost_align_ps, before | Push / pull alignment (ps) | Switch gate on (ps), alternating bits | Switch gate on (ps), all | boost_on_min_ps / boost_on_max_ps, before | boost_gap_min_ps, before |
|---|---|---|---|---|---|---|---|---|
| tt | -0.15 | 7.62 / 7.61 | -1.1, 0.7 | -0.7 / -1.1 | 62.1 to 67.7 | 62.1 to 74.9 | 51.9 / 77.8, 56.7 / 75.5 | -5.4, -3.4 |
| ss | -0.18 | 6.76 / 6.75 | 0.6, 2.6 | 0.6 / -0.1 | 59.9 to 65.2 | 59.9 to 75.9 | 56.0 / 78.8, 55.1 / 74.5 | -0.2, 4.6 |
| ff | -0.17 | 8.32 / 8.32 | -1.2, -0.1 | -1.1 / -1.2 | 60.6 to 66.5 | 60.6 to 69.4 | 52.6 / 72.4, 57.9 / 70.9 | -4.5, -2.8 |
| ss, passives 0.85 | -0.20 | 7.58 / 7.57 | 1.4, 3.2 | 1.4 / 0.6 | 65.0 to 70.5 | 65.0 to 82.2 | 54.5 / 85.5, 55.6 / 82.3 | -4.3, 0.2 |
| ff, passives 1.15 | -0.14 | 7.40 / 7.40 | -1.8, -0.8 | -1.8 / -1.6 | 56.3 to 59.7 | 56.3 to 63.0 | 3.4 / 65.9, 4.2 / 64.2 | 2.2, 4.0 |

The boost now lands within 1.8 ps of the data crossing at every corner and at both crossings, and the switch gates stay on at least 59.9 ps at the corners and 56.3 ps at ff with the passives at 1.15, where the toggles are 34.6 ps. boost_on_min_ps, which reads the current of one cell (push minus pull), drops at tt and ff to 51.9 and 52.6 ps. There the pull of the cell still flows when its next push starts, and the sum crosses half its peak early, while the push gate itself is on for 62.3 and 60.7 ps. Full code rises by 0.03 to 0.05 dB at tt and ss.

The overlap of a pull with the next push of its cell grows from 3.4 to 5.4 ps at tt and from 2.8 to 4.5 ps at ff, and the alternating bits at ff now read 60.6 to 66.5 ps of switch gate. The runs at ff were above 60 ps before, so the ff bound of about 60 ps stays missed. This is the first attempt at that bound recorded here. A pull hold that starts earlier at ss only, without the later end at tt and ff, would need a device whose speed follows the corner more than lvt does, and we have not found one in the design runs.

## Lane at ss

One `signoff sim signoff/toggletx.toml lane --corner ss --at wirescale=1 -j 1` run on commit ceef73b, schematic, about 22 minutes of wall time on a machine shared with other runs. The run before is the ss lane on main.

| Figure | Before | Now |
|---|---|---|
| bit_errors | 0 | 0 |
| eye_height_mv | 133.5 | 137.6 |
| eye_width_ui | 0.802 | 0.822 |
| boost_on_min_ps / boost_on_max_ps | 55.1 / 79.3 | 62.7 / 83.6 |
| pad_transition_ratio_db | 4.59 | 4.56 |
| model_error_pct | 5.87 | 1.84 |
| cpu_s (transistor lane) | 656 | 693 |
| model_cpu_s | 466 | 599 |

The shortest on-time in the lane is now 62.7 ps, above the 56 ps it needs, and the eye grows by 4.1 mV and 0.020 UI. The longest on-time grows by 4.3 ps, a run. The lane's CPU time is 5.6% above the run before. Each boost cell holds 218 transistors instead of 166, 104 more in the lane's 2,790 (3.7%), and the cost of a lane run follows its transistor count. The model part took 29% more, on a machine that ran up to eight ngspice jobs at once, and we have not separated the load of the machine from the cell in either figure.

## Short windows at ff with the passives at 1.15

boost_tb at ff with the passives at 1.15 still reads two current windows of 4.8 ps (the first run of the P pad) and 3.4 ps (its second alternating bit), as it read 4.2 and 4.8 ps before, while both switch gates are on for 57.6 and 56.3 ps. We traced them in a design copy of the deck with the pad currents saved (the netlist of commit ceef73b). The peak that sets the half-peak level is 8.30 mA, and it is the kick of the turn-off, when the push switch gate rises and its gate-drain charge goes into the pad. The plateau is only 5.8 to 6.2 mA. Right after the turn-on the current overshoots to 5.4 mA and then dips to 4.0 mA (3.8 mA at bit 21) before it climbs to the plateau, and that dip passes under the 4.15 mA half-peak, so the window closes a few ps after it opens. The boost current is on for the whole gate pulse, so these two windows are a flaw of the current figure at this crossing, not of the cell. The gate figures of the bench do not have it. We have not changed the current measurement.
