# Boost cell with a shared gate chain

## What failed

The boost switch gates must stay on for at least 56 ps (0.9 UI) on every mismatch seed at ss (doc/notes/boost_on_time_seeds.md). We tried to replace each bit's four-stage chain (gate, force, buffer, drive) with one chain shared by all bits, ending in one gated stage a bit. No version of it reached the schematic, so every figure below comes from edited boost_cell netlists in design decks outside signoff, on commit 19a63dd, and none is a schematic figure.

## Topology tried

push_front drives three inverters (push_chain_a, push_chain_b, push_pulse), and each bit ends in a NAND2 of push_pulse and b_k that drives push_switch_gateK. pull_front1 drives three inverters to pull_pulse, and each bit ends in a NOR2 of pull_pulse and pull_disableK, a static inverse of b_k. A cleared bit holds its switch off through the enable device of its last stage. The shared inverters are built of 8 parallel unit instances a device. Every front device of n fins is split into n 1-fin instances, so the nominal circuit of those is unchanged, and each 1-fin front device becomes a stack of two positions of 2 (or 3) parallel 1-fin instances. Each bit's last stage is one instance a device, sized 2^k times a unit (push 4 lvt up, 6 + 6 rvt down in series; pull 6 + 6 lvt up in series, 2 lvt down).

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

## Seeds on v3a

Reduced deck at ss, the shortest pulse of each bit over both cells (build/design/micro/v3a):

| Seed | Push, bits 0 to 4 (ps) | Pull, bits 0 to 4 (ps) |
|---|---|---|
| nominal | 60.5 60.7 60.8 60.8 60.9 | 56.9 56.8 56.7 56.7 56.7 |
| seed02 | 56.2 56.3 58.5 59.1 59.1 | 55.8 55.3 54.2 54.1 54.9 |
| seed03 | 58.7 58.3 58.8 61.0 58.9 | 54.4 54.4 54.9 55.7 53.7 |
| seed04 | 55.7 59.5 62.6 61.2 57.5 | 55.0 56.7 57.2 56.2 56.3 |

The spread between bits is still up to 7 ps within a seed. On seed04 the push of bit 0 on the P pad's cell turns on 3.9 ps late and loses 5 ps, and its turn-on NMOS (push_drive0_down_a) has drawn -41 mV. Bit 4 of the same cell loses 3.8 ps with +50 mV on its turn-off PMOS. With the draws of the last stages set to zero, seed02 reads 58.2 to 58.9 ps on the push of every bit, while the fronts or the shared chain set to zero move it by 0.5 ps at most (build/design/micro/v3a_trace/seed02). One last-stage device moves its bit by about 0.9 ps for 15 mV, and more for a weak draw, so a single instance a device cannot hold 56 ps over the seeds.

## Open

The last stage of each bit should be built of about four parallel unit instances on its pulse-gated devices (the enable devices can stay single), with bit 0 sized above its share, which halves its sigma. The pull side needs about 1 ps earlier turn-on (push_chain_c of the pull side) before the alignment and the push-to-pull gap at ss can be read. Neither has been run, the change is not in the schematic, and no CPU ratio against the cell of main has been measured.
