# Boost on-time under 0.9 UI on the seeds at ss

## What failed

The boost switch gates must stay on for at least 56 ps (0.9 UI) on every seed. boost_tb now reads every bit's switch gates over the model's eight seeds at ss in its post step (benches/boost_tb_seeds.py). The first run (`BOOST_TB_SEED_WORKERS=1 signoff sim signoff/toggletx.toml boost_tb --corner ss -j 1` on commit af6cb40, run build/runs/tb_ss, schematic, the boost cell of main) reads 48.9 ps at worst, and every seed has a bit under 56 ps:

| Seed | Bit 0 (ps) | Bit 1 (ps) | Bit 2 (ps) | Bit 3 (ps) | Bit 4 (ps) |
|---|---|---|---|---|---|
| nominal | 55.1 | 57.6 | 58.9 | 59.5 | 59.8 |
| seed01 | 54.2 | 56.2 | 58.3 | 54.6 | 55.7 |
| seed02 | 53.6 | 49.7 | 49.0 | 51.4 | 54.5 |
| seed03 | 54.6 | 59.3 | 54.2 | 58.4 | 57.3 |
| seed04 | 51.7 | 54.0 | 56.5 | 63.7 | 63.6 |
| seed05 | 55.1 | 58.1 | 54.7 | 63.2 | 60.8 |
| seed06 | 48.9 | 54.7 | 56.3 | 55.7 | 55.8 |
| seed07 | 50.3 | 52.8 | 54.9 | 56.1 | 53.6 |
| seed08 | 52.5 | 53.0 | 53.1 | 55.9 | 51.1 |

Each figure is the shortest pulse of that bit's four switch gates (push and pull of both cells) over the toggles of bits 4 to 23, timed at VDD/2. The nominal row comes from the same seed deck without draws (`python3 benches/boost_trace.py --on-time build/runs/tb_ss/spec/boost_tb/ss --seed nominal --out ontime_ss nominal=none`, commit 3d24c15), and its bit 4 equals the deck's own gate_on_min_ps (59.85 ps). The run took 1,800 CPU s, of which about 420 s are the deck and the rest the eight seed copies, one at a time here.

## Cause

The shortest pulse is nearly always a push on an alternating bit (bit 20 on the N pad's cell, bit 21 on the P pad's), which the opposite toggle ends through the hold clear. Two things take it under 56 ps.

On the nominal netlist the push side of the small bits is shorter than that of bit 4 on every pulse, by 5.4 ps for bit 0 (63.8 against 69.2 ps on a run, 55.1 against 60.0 ps on an alternating bit). Every bit's stages are 2^k copies of bit 0, but each bit net carries the same wire load, so a small bit drives more load for its size. We expect the turn-on path, whose stages are the weaker rvt devices, to lose more to it than the turn-off path, but we have not traced it device by device. The deck read bit 4 alone, so this was not seen before.

On the seeds the single-instance stages of each bit spread the bits by up to 12 ps (seed04, 51.7 ps on bit 0 against 63.7 ps on bit 3). We traced seed02 with the draws of one group at a time set to zero in the seed deck (`python3 benches/boost_trace.py --on-time build/runs/tb_ss/spec/boost_tb/ss --seed seed02 --out ontime_ss NAME=GROUPS`, commit 3d24c15):

| Draws set to zero | Bit 0 (ps) | Bit 1 (ps) | Bit 2 (ps) | Bit 3 (ps) | Bit 4 (ps) |
|---|---|---|---|---|---|
| none (seed02 as drawn) | 53.6 | 49.7 | 49.0 | 51.4 | 54.5 |
| shared fronts, delays and holds | 53.8 | 51.5 | 50.5 | 59.9 | 55.6 |
| gate, force and buffer stages of every bit | 52.8 | 53.5 | 53.6 | 51.2 | 53.3 |
| switch gate drivers (drive stage) | 53.2 | 49.7 | 49.1 | 52.6 | 54.0 |
| fronts and every bit stage | 53.8 | 56.2 | 57.3 | 58.4 | 58.6 |
| both boost cells | 53.5 | 56.1 | 57.4 | 58.2 | 58.7 |
| driver, latch, stand-ins and boost_bias | 53.9 | 51.3 | 50.4 | 53.1 | 56.0 |

On seed06, whose shortest pulse is bit 0 of the N pad's push (48.9 ps), the draws of that bit's gate, force, buffer and drive devices take 3.5 ps off it and those of the same cell's push delay, hold and front 3.1 ps (runs build/trace/ontime_ss6, 52.4 and 52.0 ps with each group at zero).

With every draw of both cells at zero, seed02 reads within 1 ps of the nominal netlist, so the loss of the seeds is in the cells. Neither the shared fronts nor the bit stages alone account for it, and the drive stage does not matter. The gate, force and buffer stages (300 instances, most of them 1 to 16 fins at low overdrive at ss) and the fronts each move a bit by up to 8 ps.

## Attempts

Three attempts were run on the schematic through boost_tb at tt, ss and ff, and none is kept, so the cell is the one of commit 19a63dd.

| Attempt | Commit | Worst seed at ss (ps) | Why it was not kept |
|---|---|---|---|
| Small bits' stages sized for their wire load, timing devices and fronts of unit instances (v6_5) | 104d3a9 | 57.37 | boost_gap_min_ps -1.55 ps at ss against 0.25, 70.1 ps at ff against 69.2, boost 1.28 ps late at ss |
| One shared gate chain a side, each bit gated in its last stage, weaker opposite-toggle cuts (v5b) | 5c25e2b | 56.97 | boost 1.3 to 2.0 ps early, gap 3 to 4 ps worse at every corner |
| The same chain with the cuts of main's strength (v6a) | 3eb5322 | 51.54 | seeds missed, every corner figure as good as main |

The notes on the stage sizing and on the shared gate chain give every variant with its runs. The shared chain with each bit's last stage of four unit instances and the weaker cuts (a design deck outside signoff, the cell netlist written by a script and run in the seed deck of run build/i15/base) reads 55.75 ps at worst (seed02, bit 1) and 59.6 to 59.8 ps on the nominal netlist. It was not put into the schematic.

## Open

The same opposite-toggle cuts set the shortest pulse at ss and the overlap of push and pull at tt and ff, so every cut that holds 56 ps on the seeds costs the gap elsewhere. A cut whose delay grows more toward ss than toward tt, or last stages and fronts whose draws average further without loading tpush and tpull, are the next steps. The row stays pending with 57.37 ps as its best figure on a cell not kept.
