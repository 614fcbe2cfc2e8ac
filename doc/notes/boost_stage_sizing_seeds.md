# Boost on-time on the seeds by stage sizing

## What failed

Every boost switch gate must stay on for at least 56 ps (0.9 UI) at ss, on the nominal netlist and on each of the model's eight seeds. On main (commit 19a63dd) boost_tb at ss reads the small bits short already on the nominal netlist and 48.9 ps at worst on the seeds (`BOOST_TB_SEED_WORKERS=4 signoff sim signoff/toggletx.toml boost_tb --corner ss --out build/i15/base`, schematic):

| | Bit 0 (ps) | Bit 1 (ps) | Bit 2 (ps) | Bit 3 (ps) | Bit 4 (ps) |
|---|---|---|---|---|---|
| nominal netlist | 55.1 | 57.6 | 58.9 | 59.5 | 59.8 |
| worst of the eight seeds | 48.9 | 49.7 | 49.0 | 51.4 | 51.1 |

The causes are traced in the note on the boost on-time on the seeds. Every bit net carries the same wire load while bit k's stages are 2^k copies of bit 0's, and the gate, force, buffer and front devices are single instances with one draw each. Here we kept the topology of the cell and tried to win the margin by sizing and by unit instances alone.

## What we tried

The small bits' gate, force and buffer stages were sized for their real load. With stages of 2, 3, 5, 8 and 16 units for bits 0 to 4, a unit of bits 0 to 2 drives about the load that a unit of bit 4 drives, wire included. The drive stages, switches and sources were left as they are. Every timing device of these stages became parallel instances with their own draws: one instance a unit for bits 0 to 2, and four instances of 2 and 4 units for bits 3 and 4 to hold the CPU time down. The static devices that only see the enable (push_gate_up_b, push_force_up_b, pull_force_up_b) stay single, because their draws only move leakage.

In the fronts, every device of more than one fin became the same number of 1-fin instances on the same nodes, so the nominal netlist of the fronts is unchanged. The 1-fin devices (push_hold_down_a and _b, pull_hold_down_a and _b, pull_front0_down_a and the sram clear pull_front1_down_b) cannot be split that way. We built some of them as parallel branches of two 1-fin devices in series, with the middle node shared and given its own wire load. Two branches of two in series turned out weaker than one fin, and three branches stronger.

Moving the push turn-on devices of the bit stages to lvt (variant v2) and v1 with the sram clear also built of pairs (v3a) were netlisted but not run, because the alignment, the gap and the ff bound were already at their limits with the variants below.

## Design runs

The variants ran as copies of the seed deck of boost_tb (the deck that benches/boost_tb_seeds.py writes for its post step), built from the ss and ff runs of main above with the boost_cell netlist replaced, in ngspice without signoff. Each boost_cell netlist was netlisted by `make build` from an edited schematic on commit 19a63dd, and the runs are in build/exp/NAME. Each figure is the shortest or longest switch-gate pulse of a bit at VDD/2 over both cells and both switches, as the post step reads them.

| Variant | Change | Instances a cell | ss nominal, shortest by bit 0 to 4 (ps) | ss nominal, longest (ps) | ff nominal, longest (ps) |
|---|---|---|---|---|---|
| main | | 218 | 55.1, 57.6, 58.9, 59.5, 59.8 | 75.6 | 69.2 |
| v1 | stages 2, 3, 5, 8 and 16 units, unit instances, fronts of 1-fin instances | 481 | 61.3, 61.0, 60.8, 60.2, 60.6 | 77.0 | 69.4 |
| v1c | v1, the five 1-fin rvt front devices as two 1-fin pairs in series | 496 | 62.1, 61.9, 61.7, 60.5, 60.8 | 79.9 | |
| v4 | v1, pull force of bits 0 to 2 of 1-fin instances, the clears as two pairs in series, push_hold_down_b, pull_hold_down_b and pull_front0_down_a as three pairs in series | 535 | 60.1, 60.1, 59.7, 58.5, 58.8 | 81.3 | 71.4 |
| v5 | v4 with push_hold_down_b, pull_hold_down_b and pull_front0_down_a back to one fin | 520 | 60.8, 60.5, 60.3, 60.2, 60.3 | 77.8 | 69.9 |
| v6_4 | v5, pull_front0_down_a as three pairs and pull_hold_down_b as four pairs in series | 533 | 62.5, 62.1, 61.7, 60.5, 60.8 | 79.2 | 70.6 |
| v6_5 | v6_4 with five pairs for pull_hold_down_b | 534 | 62.4, 62.1, 61.7, 60.4, 60.7 | 78.1 | 70.2 |

The runs are v1_ss and v1_ff, v1c_ss, v4_ss and v4_ff, v5_ss and v5_ff, v6_4_ss and v6_4_ff, and v6_5_ss and v6_5_ff.

The sizing of v1 does what it was meant to on the nominal netlist. Bits 0 to 2 now compress their pulse less than bit 4 does, and bit 3 (8 units, 60.2 ps) still 0.4 ps more. Every bit is over 60 ps at ss. The heavier bit stages load push_front and pull_front1 by three units more, so the fronts turn off later and the longest pulse grows by 1.4 ps at ss and 0.2 ps at ff.

On the seeds v1 reads (runs build/exp/v1_ss for seed06, v1_ss_seeds for the others):

| Seed | Bit 0 (ps) | Bit 1 (ps) | Bit 2 (ps) | Bit 3 (ps) | Bit 4 (ps) |
|---|---|---|---|---|---|
| seed01 | 59.4 | 58.8 | 60.9 | 57.4 | 57.0 |
| seed02 | 51.9 | 52.3 | 53.3 | 55.1 | 57.9 |
| seed03 | 59.7 | 59.6 | 59.0 | 57.5 | 60.0 |
| seed04 | 60.4 | 60.2 | 60.1 | 59.4 | 60.3 |
| seed05 | 60.8 | 59.5 | 55.9 | 58.9 | 60.1 |
| seed06 | 61.4 | 58.4 | 60.9 | 57.1 | 57.9 |
| seed07 | 56.6 | 58.9 | 58.6 | 61.5 | 56.6 |
| seed08 | 54.9 | 55.1 | 56.4 | 57.8 | 59.3 |

The worst seed moves from 48.9 to 51.9 ps and seed06 from 48.9 to 57.1 ps. Five seeds still have a bit under 56 ps, and now they are pulls on alternating bits. On seed02 we set the draws of one group at a time to zero (`python3 benches/boost_trace.py --on-time build/exp/v1_run --seed seed02 --workers 4 --out build/exp/v1_trace02 NAME=GROUPS`, with the v1 cells and the ss deck of main in build/exp/v1_run):

| Draws set to zero | Bit 0 (ps) | Bit 1 (ps) | Bit 2 (ps) | Bit 3 (ps) | Bit 4 (ps) |
|---|---|---|---|---|---|
| none (seed02 as drawn) | 51.9 | 52.3 | 53.3 | 55.1 | 57.9 |
| every front device | 55.5 | 55.9 | 57.0 | 57.5 | 59.5 |
| the sram clear of pull_front1 | 52.4 | 52.7 | 53.8 | 55.6 | 58.3 |
| pull_hold_down_a and _b, pull_front0_down_a | 54.3 | 54.7 | 55.7 | 57.2 | 57.8 |
| pull gate, force and buffer stages | 54.5 | 55.5 | 56.2 | 54.5 | 56.9 |

The 1-fin front devices of the pull side take 2.4 ps off bit 0, and the pull bit stages, already lvt and with two to five draws on bits 0 to 2, still 2.6 to 3.2 ps. Those three 1-fin front devices are the ones that cannot be split without changing their strength.

The later variants went after them. pull_front0_down_a sets the pull turn-on of an alternating bit, whose hold has been cleared by the push toggle, so its single 1-fin rvt draw moves the start of the shortest pulls. Built as three 1-fin pairs in series (v4, v6), it is stronger than one fin. The pull then turns on earlier and the alternating pull grows by 4 to 6 ps at ss, but the pulls on runs grow too and reach 70.2 to 71.4 ps at ff, so pull_hold_down_b had to end the stretch earlier (four or five pairs in series). Two pairs in series for the clears (v5) lengthen the alternating pull by less than 1 ps and leave seed02 at 52.1 ps. On the seeds we ran, v4 reads 55.3 ps on seed02 (a push on bit 0) and 58.8 ps on seed08, against 51.9 and 54.9 ps on v1 (runs build/exp/v4_ss).

## v6_5 on the schematic

v6_5 went into the schematic (commit 104d3a9) and was run through signoff at the three corners (`BOOST_TB_SEED_WORKERS=2 signoff sim signoff/toggletx.toml boost_tb --corner ss --out build/i15s/ss`, and `--corner tt` and `--corner ff` with build/i15s/tt and ff, schematic).

| Corner | boost_align_ps, main | boost_full_db, main | gate_on_min_ps / gate_on_max_ps, main | boost_gap_min_ps, main |
|---|---|---|---|---|
| tt | -0.31, -1.20 | 6.987, 6.987 | 63.2 / 75.8, 62.0 / 74.6 | -6.6, -5.0 |
| ss | 1.28, 0.49 | 6.033, 6.026 | not read / not read, 59.8 / 75.6 | -1.55, 0.25 |
| ff | -0.77, -1.18 | 7.830, 7.837 | 61.6 / 70.1, 60.5 / 69.2 | -5.5, -4.2 |

The seed step of the ss run reads every seed at 57.4 ps or more:

| | seed01 | seed02 | seed03 | seed04 | seed05 | seed06 | seed07 | seed08 |
|---|---|---|---|---|---|---|---|---|
| gate_on_SEED_min_ps | 57.84 | 57.37 | 59.94 | 59.52 | 59.36 | 58.01 | 59.11 | 60.87 |

By bit, gate_on_bitK_seeds_min_ps reads 57.37, 57.62, 58.70, 57.76 and 57.84 ps for bits 0 to 4, and gate_on_seeds_min_ps 57.37 ps, against 48.90 ps on main. On the nominal netlist of the same run the bits read 62.42, 62.08, 61.67, 60.44 and 60.75 ps for bits 0 to 4 (`python3 benches/boost_trace.py --on-time build/i15s/ss/spec/boost_tb/ss --seed nominal --workers 1 --out build/i15s/ontime_ss nominal=none`). So the on-time itself is met at ss, but the other figures are not.

At ss the pull of bit 20 on the P pad's cell now lasts 64.4 ps, and the bench's window for the bit-22 pull of the same gate opens inside it, as the note on the boost on-time at ff warns for pulses over about 65 ps. The deck then reads that pulse as -58.8 ps and gives no gate_on_min_ps or gate_on_max_ps (run build/i15s/cost_new, the same deck outside signoff). The longer alternating pull also overlaps the next push of its cell, so the gap drops from 0.25 to -1.55 ps at ss, from -5.0 to -6.6 ps at tt and from -4.2 to -5.5 ps at ff. At ff the longest gate is 70.1 ps against 69.2 ps on main.

## A weaker pull_front0_down_a (v7, v8)

v6_5 had 1.4 ps of seed margin, so we tried to give part of it back at ff by building pull_front0_down_a closer to one fin in strength. In v7 it is three branches of three 1-fin devices in series, in v8 four branches of three, with everything else as in v6_5 (537 and 540 instances a cell). These ran as the design runs above (runs build/exp/v7_ss, v7_ff, v8_ss and v8_ff).

| Variant | ss nominal, shortest by bit 0 to 4 (ps) | ss nominal, longest (ps) | ss seed02, shortest by bit 0 to 4 (ps) | ff nominal, longest (ps) |
|---|---|---|---|---|
| v7 | 56.1, 56.0, 55.8, 56.0, 55.8 | 78.0 | 47.6, 47.8, 49.0, 50.4, 52.0 | 67.2 |
| v8 | 62.2, 61.8, 61.5, 60.3, 60.6 | 78.2 | 55.0, 55.2, 56.3, 57.4, 58.9 | 69.3 |

The series stack loses much more at ss than at ff. Against v6_5, v7 takes 8.6 ps off the shortest pull at ss (64.4 to 55.8 ps) but only 3.1 ps at ff (66.9 to 63.8 ps), so the ff bound is bought with the nominal margin at ss, and seed02 drops to 47.6 ps. v8 keeps the nominal netlist over 60 ps, but seed02 reads 55.0 ps, under 56 ps, while the longest gate at ff is still 69.3 ps. The whole ss deck with the cell of v8 (run build/exp/v8_deck_ss, the deck of run build/i15/base with the cell replaced, outside signoff) reads boost_align_ps 1.85, boost_gap_min_ps -0.43 and boost_on_min_ps 55.6, and again gives no gate figures. Neither went into the schematic.

## Cost

The ss deck of boost_tb with the cell of v6_5 and with the cell of main, started together on the same machine as copies of the deck of run build/i15/base in ngspice without signoff, used 488 and 336 CPU s (runs build/i15s/cost_new and build/i15s/cost_main). The cell of v6_5 holds 534 instances against 218, and the deck costs 1.45 times as much. Every lane, boost, energy and model run simulates two of these cells.

## Result

v6_5 meets the on-time at ss on every seed (57.37 ps at worst) and on the nominal netlist, with full boost within 0.01 dB of main at every corner. It was not kept, and commit ef22ee6 restores the cell of main, because the alternating pull it lengthens costs the rest. The gap is worse at every corner (-1.55 against 0.25 ps at ss), the longest gate at ff is 70.1 against 69.2 ps, the boost lands 1.28 ps late at ss, and boost_tb no longer reads its gate figures at ss. The lane and the boost bench were not run on it. v7 and v8 show that a weaker pull_front0_down_a cannot restore the ff bound without losing the seeds at ss. v1 is the sizing alone. It lifts every bit to at least 60.2 ps on the nominal netlist at ss and the worst seed from 48.9 to 51.9 ps, with the longest gate at ff 0.2 ps over main.

## Open

- With this topology the shortest alternating pull at ss and the longest pull at ff are set by the same pull_front0_down_a fall, and every stack we tried for it moves the ss end two to three times as much as the ff end. Four branches of four in series was not tried.
- The pull turn-on of an alternating bit is set by one slow 1-fin fall. Moving that delay into a stage with many unit draws, as the lvt push bit stages of v2 would do for the push, was not run on the pull side.
- The boost_tb windows of bits 20 to 22 cannot read an alternating pull over about 65 ps, which any fix that lengthens it at ss will meet.

The run folders named here were in a worktree that has since been removed, so the figures stand in this note only. Every schematic attempt can be run again from its commit.
