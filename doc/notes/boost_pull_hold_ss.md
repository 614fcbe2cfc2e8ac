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
