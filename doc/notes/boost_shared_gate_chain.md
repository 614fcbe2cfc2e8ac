# Boost cell with a shared gate chain

## What failed

The boost switch gates must stay on for at least 56 ps (0.9 UI) on every mismatch seed at ss (note Boost on-time under 0.9 UI on the seeds at ss). Each bit of the cell of main repeats four single-instance stages (gate, force, buffer, drive) between the shared front and its switch gate, and on the seeds those take the bits down to 48.9 ps. We replaced them with one chain per side shared by all bits, ending in one gated stage a bit. The shared chain holds every bit at 56 ps over the seeds at ss, but the version that does (v5b) lands the boost early and overlaps the pulses of a cell more than main does, so it is not kept.

## Topology tried

push_front drives three inverters (push_chain_a, push_chain_b, push_pulse), and each bit ends in a NAND2 of push_pulse and b_k that drives push_switch_gateK. pull_front1 drives three inverters to pull_pulse, and each bit ends in a NOR2 of pull_pulse and pull_disableK, a 1-fin static inverse of b_k. A cleared bit holds its switch off through the 1-fin enable device of its last stage. The shared inverters are built of 8 to 15 parallel unit instances a device. Every front device of n fins is split into n 1-fin instances, so the nominal circuit of those is unchanged, and each 1-fin front device becomes a stack of two positions of 2 (or 3) parallel 1-fin instances. Each bit's last stage is one instance a device, sized 2^k times a unit (push 4 lvt up, 6 + 6 rvt down in series, pull 6 + 6 lvt up in series, 2 lvt down), and from v5a on bit 0 has the devices of bit 1. Each bit keeps 10 devices besides its two switches, in place of 24, but the unit fronts and chains add more than that, so the cell has 324 to 328 devices against 218.

## Decks

Two design decks were used, both built from the boost_tb run of main at each corner (build/i15/base, base_tt and base_ff under /work/main) by tools in build/design of this worktree:

- the seed deck of boost_tb_seeds with the edited cell (build/design/runs), which reads the switch gates as the post step does, and at ff the whole deck, because the seed deck at ff finds no operating point on the cell of main either;
- a reduced deck without the driver and bias, with VEQP and VEQN fixed at their operating points and each pad on 50 ohm (build/design/micro). It runs in 41 s against 170 s. Push widths agree with the seed deck within 0.5 ps, but pull widths read 2.5 to 4.4 ps short, so it was used for differences against main only.

## Attempts

On-times are switch-gate widths at VDD/2 in ps. "Runs" is the first push pulse, "alternating" the bit-21 push of the P pad's cell, reduced deck at ss unless marked.

| Attempt | Change | Push on (ps) | Push runs / alternating | Pull on (ps) | Pull runs / alternating |
|---|---|---|---|---|---|
| main | cell of main | 631.1 | 69.7 / 59.7 | 630.4 | 72.7 / 58.6 |
| v1 | shared chain as merged bit-4 stages, 2 x 2 stacks for 1-fin fronts | 624.9 | 80.6 / 70.2 | 630.7 | 75.7 / 59.3 |
| v2b | v1, push_chain_c pull-up 24 fins | 634.6 | 70.1 / 58.5 | 630.7 | 75.7 / 58.9 |
| v2a | v2b with 3 x 2 stacks | 636.3 | 64.4 / 54.3 | 628.3 | 76.9 / 59.1 |
| v3a | v2b, push_chain_c pull-up 32 fins, 3 x 2 stacks on push_hold_down_a and pull_hold_down_b | 630.1 | 75.8 / 60.9 | 631.7 | 71.1 / 56.7 |

v1 in the seed deck (build/design/runs/v1) already brings the bits together: at ss every bit reads within 0.2 ps of bit 4 on the nominal netlist (63.9 to 64.0 ps against 55.1 to 59.8 ps on main), because no bit net but the switch gate is left with its own wire load. Its push turned on 7 ps early and stayed on 11 ps too long, and at ff its push runs read 70.5 to 70.8 ps against 63.7 on main, so it was not kept. v3a is the closest to main at ss and at ff (reduced deck at ff, push on 597.5 against 598.1, pull on 599.5 against 598.3, largest gate 68.3 ps against 67.0 ps).

The figures below are the shortest switch-gate pulse of any bit over both cells at ss and the longest at ff and tt, reduced deck (build/design/micro/NAME).

| Attempt | Change | ss, shortest (ps) | tt, shortest (ps) | ff, longest (ps) |
|---|---|---|---|---|
| main | cell of main | 55.6 | 60.4 | 67.0 |
| v3b | v3a, push_chain_c pull-up 24 fins | 54.7 | | 66.0 |
| v4a | v3a with 16-draw series-parallel front devices of the same strength | 44.9 | | no operating point |
| v5a | v3a, push_chain_c pull-up 15 units of 2 fins, bit 0 as bit 1, the sram clear of pull_front1 three positions of 2 | 57.7 | | 67.6 |
| v5c | v5a with the clear as two 1-fin devices in series | 59.3 | | 67.6 |
| v5b | v5c with push_hold_down_a as two positions of 2 | 59.3 | 63.5 | 67.3 |
| v6a | v5b with the clears of v3a and the push_chain_b pull-down 8 units of 6 fins | 55.9 | 60.5 | |

The v4a fronts put four times the gate load on tpush and tpull and on the slow delay nets, which delayed the pull past the next toggle, so stacks of units were not taken further. A 1 UI pulse is ended by the opposite toggle through push_hold_down_a and pull_front1_down_b, so weakening those two lengthens the shortest pulses at ss without moving the runs that set the longest pulse at ff. v5b was therefore put into the schematic.

## Seeds on v3a

Reduced deck at ss, the shortest pulse of each bit over both cells (build/design/micro/v3a):

| Seed | Push, bits 0 to 4 (ps) | Pull, bits 0 to 4 (ps) |
|---|---|---|
| nominal | 60.5 60.7 60.8 60.8 60.9 | 56.9 56.8 56.7 56.7 56.7 |
| seed02 | 56.2 56.3 58.5 59.1 59.1 | 55.8 55.3 54.2 54.1 54.9 |
| seed03 | 58.7 58.3 58.8 61.0 58.9 | 54.4 54.4 54.9 55.7 53.7 |
| seed04 | 55.7 59.5 62.6 61.2 57.5 | 55.0 56.7 57.2 56.2 56.3 |

The spread between bits is still up to 7 ps within a seed. On seed04 the push of bit 0 on the P pad's cell turns on 3.9 ps late and loses 5 ps, and its turn-on NMOS (push_drive0_down_a) has drawn -41 mV. Bit 4 of the same cell loses 3.8 ps with +50 mV on its turn-off PMOS. With the draws of the last stages set to zero, seed02 reads 58.2 to 58.9 ps on the push of every bit, while the fronts or the shared chain set to zero move it by 0.5 ps at most (build/design/micro/v3a_trace/seed02). One last-stage device moves its bit by about 0.9 ps for 15 mV, and more for a weak draw, so a single instance a device cannot hold 56 ps over the seeds.

## v5b in boost_tb

v5b is commit 5c25e2b. It was run with `BOOST_TB_SEED_WORKERS=2 signoff sim signoff/toggletx.toml boost_tb --corner ss --out build/v5b_ss` and the same command at tt and ff (runs build/v5b_tt and build/v5b_ff, schematic). The main figures are those of runs build/i15/base, base_tt and base_ff on main.

| Corner | Figure | Main | v5b |
|---|---|---|---|
| ss | gate_on_seeds_min_ps | 48.90 | 56.97 |
| ss | boost_align_ps | 0.49 | -1.33 |
| ss | boost_full_db | 6.03 | 6.06 |
| ss | boost_gap_min_ps | 0.25 | -2.81 |
| ss | boost_on_min_ps | 56.63 | 55.68 |
| tt | boost_align_ps | -1.20 | -2.00 |
| tt | boost_full_db | 6.99 | 7.00 |
| tt | boost_gap_min_ps | -5.02 | -8.93 |
| tt | gate_on_min_ps / gate_on_max_ps | 62.02 / 74.62 | 64.80 / 73.91 |
| tt | boost_on_min_ps | 58.00 | 53.63 |
| ff | boost_align_ps | -1.18 | -1.90 |
| ff | boost_full_db | 7.84 | 7.84 |
| ff | boost_gap_min_ps | -4.23 | -7.17 |
| ff | gate_on_min_ps / gate_on_max_ps | 60.49 / 69.16 | 62.96 / 68.52 |
| ff | boost_on_min_ps | 58.54 | 54.54 |

On the seeds at ss every bit now stays on at least 56.97 ps (bit 1 of seed02):

| Seed | seed01 | seed02 | seed03 | seed04 | seed05 | seed06 | seed07 | seed08 |
|---|---|---|---|---|---|---|---|---|
| gate_on_SEED_min_ps | 59.05 | 56.97 | 58.06 | 58.22 | 59.70 | 63.17 | 58.89 | 60.85 |

By bit the worst seeds read 58.03, 56.97, 59.05, 59.70 and 59.27 ps for bits 0 to 4. On the nominal netlist at ss the bits read 61.17, 62.72, 62.80, 62.84 and 62.86 ps (`python3 benches/boost_trace.py --on-time build/v5b_ss/spec/boost_tb/ss --seed nominal --out build/v5b_trace nominal=none`), so bit 0 is within 1.7 ps of bit 4 where main had it 4.7 ps short. The last stages still spread the bits of a seed by up to 6 ps, as the trace of v3a found, but the later cuts give them the margin.

The boost_tb ss deck took 285.6 CPU s with v5b and 286.5 CPU s with the cell of main, run side by side as plain ngspice copies of the decks of runs build/v5b_ss and build/i15/base started together (build/design/cost), a ratio of 1.00. The bit stages that were removed are offset by the unit devices of the fronts and chains, and the rest of the deck sets its time.

v5b is not kept. The boost lands early, with boost_align_ps at -1.33, -2.00 and -1.90 ps at ss, tt and ff, and the push lands 0.6 to 0.9 ps ahead of the pull at every corner where main had them within 0.5 ps. boost_gap_min_ps is 3 to 4 ps worse at every corner, because the later cuts lengthen the 1 UI pulses at tt and ff as well as at ss (gate_on_min_ps 64.80 against 62.02 ps at tt). boost_on_min_ps falls at every corner, to 53.63 ps at tt. The lane and the boost bench were not run on it.

## v6a in boost_tb

v6a (commit 3eb5322) puts back the clears of v3a and slows the push_chain_b fall to move the push later. It was run as v5b (runs build/v6a_ss, build/v6a_tt and build/v6a_ff, schematic).

| Corner | boost_align_ps | boost_full_db | boost_gap_min_ps | gate_on_min_ps / gate_on_max_ps | boost_on_min_ps |
|---|---|---|---|---|---|
| ss | -0.52 | 6.04 | 2.83 | 57.45 / 74.33 | 56.55 |
| tt | -1.04 | 6.99 | -4.78 | 61.06 / 73.98 | 58.71 |
| ff | -1.18 | 7.83 | -4.05 | 60.65 / 68.60 | 59.45 |

Every figure of the three corners is as good as main or better, and the longest gate at ff is 0.56 ps shorter. On the nominal netlist at ss the bits read 57.59, 57.21, 57.35, 57.42 and 57.45 ps (`python3 benches/boost_trace.py --on-time build/v6a_ss/spec/boost_tb/ss --seed nominal --out build/v6a_trace nominal=none`). The seeds fail, though. Only seed06 holds 56 ps, and gate_on_seeds_min_ps is 51.54 ps (push of bit 1 on seed02) against 56.97 ps on v5b:

| Seed | seed01 | seed02 | seed03 | seed04 | seed05 | seed06 | seed07 | seed08 |
|---|---|---|---|---|---|---|---|---|
| gate_on_SEED_min_ps | 53.76 | 51.54 | 54.71 | 53.47 | 54.30 | 59.17 | 55.34 | 55.17 |

## Why neither is kept

Both cuts set the 1 UI pulse at every corner. From v6a to v5b they gain 5.5 ps on the worst bit of seed02 at ss and lose 4.1 ps of boost_gap_min_ps at tt, so a cut between the two that keeps 56 ps on the seeds would still leave the gap at tt about 3 ps worse than on main. With one chain per side the shared chain and the fronts are no longer what spreads the seeds, and the single-instance last stages of each bit still move a bit by up to 6 ps within a seed. Building the pulse-gated devices of each bit's last stage of about four parallel units, as the trace of v3a suggests, would take that spread down and let the cuts of v6a stand. In the reduced deck (build/design/micro/v7), v6a with every pulse-gated last-stage device as 4 parallel units reads the push of seed02 at 53.2 to 55.4 ps against 51.5 to 55.0 ps in run build/v6a_ss, so the bits of a seed come within 2.2 ps of each other but the seed as a whole is still 3 ps short, and that part comes from the fronts and the shared chain. It was not put into the schematic. The cell of main is restored by reverting commits 3eb5322 and 5c25e2b.

The run folders named here were in a worktree that has since been removed, so the figures stand in this note only. Both schematic attempts can be run again from their commits.
