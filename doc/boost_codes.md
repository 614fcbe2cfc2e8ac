# Boost cell, bias and fixed bcal codes

Each pad has one boost_cell, which switches a push current from a PMOS source or a pull current from an NMOS sink onto the pad for the transition bit. The same toggles that set the SR latch drive it. On the P pad tpush is tp and tpull is tn, and on the N pad they are swapped, so a rising edge pushes the P pad up and pulls the N pad down. The cell has 31 binary-weighted units in five bits (b0 to b4), and every bit has its own gating and taper. Each unit is a push source of 128 rvt fins in series with a 48-fin slvt switch, and a pull sink of 96 rvt fins in series with a 32-fin slvt switch. The sources sit at the rails and the switches at the pad.

At full code the transition bit must reach 2.24a (7 dB) with a = 100 mV, so the boost adds 1.24a across the 25 ohm of driver and receiver in parallel. That is about 5 mA per pad. In the bench it takes 6 mA at tt, because the main path alone leaves the transition bit low at the UI centre (see Known limits). At the transition peak (0.57 V on a rising P pad) the push source and switch have only about 0.13 V between them, so the sources are very wide and run at low overdrive, and the switches drop about 40 mV. Even so a unit delivers only about 70% of what it carries in saturation.

## Gating and delay

The boost current must reach the pad together with the data edge. The main path from a toggle to the pad crossing is long, about 60 ps at tt: the SR latch, four predriver stages (NAND2, NAND2 and two inverters), the leg and the pad. We therefore build the boost path from the same gates, so that it follows the main path over the corners instead of a fixed delay.

The two sides copy the two routes through the latch. A rising P pad is set through sn, which the latch pulls down in one stage, and then through a pull-up predriver whose code drives both its enable and its force input. The push side does the same: one front stage (push_front), then for every bit NAND2(push_front, b), NAND2(push_gate, b) and two inverters into the switch gate. A falling N pad is set through sp, which takes two stages in the latch, and then through a pull-down predriver with its force input tied off. The pull side has two front stages (pull_front0, pull_front1), then for every bit NAND2(pull_front1, b), a NAND2 with its second input tied high, and two inverters. A cleared bit holds the push switch gate high and the pull switch gate low.

### On-time

In the lane a toggle is only 34 to 47 ps wide, because it ends faster than it starts, and the toggle itself must stay that narrow to keep a gap at the latch. The boost current should still flow for about a UI. The front stages therefore turn on with the toggle and turn off late:

- push_delay is an inverter of tpush with a weak pull-up (two 2-fin devices in series), so it rises late after the toggle ends.
- push_hold = NOR2(push_delay, tpull) is high from shortly after the toggle starts until push_delay has risen.
- push_front = NOR2(tpush, push_hold) is pulled low by the toggle, on time, and held low by push_hold for the stretch.

The pull side has the same pull_delay and pull_hold = NOR2(pull_delay, tpush), with pull_front0 = NOR2(tpull, pull_hold). The opposite toggle clears each hold, and pull_front1 = NOR2(pull_front0, tpush) also has a clear input, because the pull path is one stage longer than the push path. On alternating bits the boost of one side is therefore cut when the other side turns on, and only a run keeps it on for the toggle plus the stretch. The bit stages behind the fronts are unchanged.

| Net | Pull-down | Pull-up | Note |
|---|---|---|---|
| push_delay | 2 fins | 2 + 2 fins in series | rise sets the stretch |
| push_hold | 1 fin on push_delay, 1 fin on tpull | 3 + 3 fins in series | must rise within the toggle at ss |
| push_front | 2 fins on tpush, 2 on push_hold | 6 + 6 fins in series | toggle input sets the turn-on |
| pull_delay | 2 fins | 2 + 2 fins in series | rise sets the stretch |
| pull_hold | 1 fin on pull_delay, 1 fin on tpush | 3 + 3 fins in series | |
| pull_front0 | 1 fin on tpull, 2 on pull_hold | 4 + 4 fins in series | 1 fin: slow fall, stands for the latch path to sp |
| pull_front1 | 3 fins on pull_front0, 1 fin on tpush | 8 + 8 fins in series | tpush ends the pull boost |

The bit stages are one fin a unit at the NAND2 inputs, and the last inverter drives the switch at a fan-out of 6 to 8, as the last predriver stage drives its legs. We trimmed the alignment on a few weak stages: the rise of push_buffer (1 fin a unit) and the rise of pull_drive (3 fins a unit).

| Input | Fins | Note |
|---|---|---|
| tpush | 27 | push_front, push_delay, pull_hold and pull_front1 |
| tpull | 15 | pull_front0, pull_delay and push_hold |
| one toggle line | 42 | tpush of one cell and tpull of the other, against 8 with the inverter fronts and 124 with the first gating |

## Bias

boost_bias holds a 1/16 replica of the full-scale source and switch on each side, diode-connected. Its current is set by a resistor DAC, a 1.3 kohm base resistor and five binary branches built on a 15 kohm unit, each with its own switch. The push DAC pulls current from veqp to vss through NMOS switches. The pull DAC feeds veqn from vdd through PMOS switches, so bcal_n is inverted in the cell. Both DACs span about 0.9 to 2.4 times the ideal replica current of 310 uA at tt. The range is this wide because the replica runs in saturation while the pad units run near triode, and at ss that gap grows.

veqp is decoupled to vdd and veqn to vss with 5 pF each (scaled by cscale).

| Port | Direction | Use |
|---|---|---|
| bcalp0..bcalp4 | in | push replica current, code 0 lowest |
| bcaln0..bcaln4 | in | pull replica current, code 0 lowest |
| veqp | out | push source gate bias, about 0.34 V at tt |
| veqn | out | pull sink gate bias, about 0.36 V at tt |

## Bench

boost_tb drives the real main path. Transistor stand-ins of the toggle_gen output stage (its NAND4 with the inputs tied) make tp and tn from NAND2 low pulses with 15 ps edges. The pulses are as narrow as the lane's toggles, 41 ps at tt and ff and 34 ps at ss (the shortest phase there), so the bench sees the boost gating as the lane does. The bits are 0000 1111 1111 0000 1111 0101, which gives a long run for the DC level, runs of four on both edges and alternating bits at the end. The toggles drive the real sr_latch, whose outputs drive tx_driver at the 50 ohm codes of the corner (doc/driver_codes.md), and the two boost_cells with boost_bias. Each pad carries cpad and 50 ohm to a common receiver node held by 10 pF. The deck holds two copies, one at boost code 0 and one at code_full (31 unless set with `--at code_full=N`).

Levels are read on the differential pad voltage half a UI after the data crossing of the code-0 copy. The measurements sit in a .control block after the run, because a .meas cannot take its time from another .meas.

| Figure | Definition |
|---|---|
| toggle_width_ps | tp at the cell input, VDD/2 to VDD/2 |
| main_rise_ps, main_delay_ps | tp at the cell input (toggle source) to the differential pad crossing, code-0 copy |
| dc_zero_v, dc_full_v | level of the eighth bit of the long run (the DC level) |
| rise_zero_v, rise4_zero_v | level of the rising transition bit and of the fourth bit of its run, likewise fall_ and _full_ |
| boost_code0_db, boost_full_db | transition bit against the fourth bit, rising edge (boost_code0_fall_db and boost_full_fall_db for the falling one) |
| push_full_db, pull_full_db | the same on the P pad alone against the receiver common node, rising and falling |
| push_delay_ps, pull_delay_ps | tp at the cell input to the boost current of the P pad (N pad) crossing half its peak |
| boost_align_ps | boost step minus data crossing, the worst of push and pull on both edges |
| on_p_run4_ps and the like | time the P pad (N pad) boost current stays above half its peak, for the toggles of bits 4, 12 and 16 (runs) and 20 and 21 (alternating) |
| boost_on_min_ps, boost_on_max_ps | shortest and longest of those ten |
| boost_gap_min_ps | from one switch gate of bit 4 letting go to the other one of the same cell turning on, bits 20 to 22 (a negative gap is an overlap) |

## Fixed codes

Until the calibration logic exists, the lane uses fixed bcal codes. We chose them at tt with benches/boost_sweep.py. It steps bcal_p on the push boost of the P pad and bcal_n on its pull boost toward 7 dB, by about 0.13 dB a code from the last run, until each code has runs on both sides of the target. The script then runs the chosen codes at every corner and rewrites the table between the results markers. It calls the registered boost_tb bench through signoff:

    python3 benches/boost_sweep.py
    python3 benches/boost_sweep.py --codes 15 13

With the stretched fronts, 15/13 still gives 7.06 dB at tt (push 7.07 dB, pull 7.00 dB), within half a code step of the target, so the codes were kept and no new search was run. The table below comes from single `signoff sim signoff/toggletx.toml boost_tb --corner tt|ss|ff` runs of the schematic at those codes and was written by hand. Those runs predate the bench's new replica readout, so the replica columns are left out.

<!-- results begin -->

bcal_p = 15, bcal_n = 13

| Corner | Toggle (ps) | DC level (mV) | Code 0, transition / fourth bit (mV) | boost_code0_db | Code 31, transition / fourth bit (mV) | boost_full_db (rise / fall) | push_full_db / pull_full_db | boost_align_ps | On-time, runs (ps) | On-time, alternating (ps) | boost_gap_min_ps |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 41.5 | 199.9 | 171.8 / 199.9 | -1.32 | 450.7 / 200.0 | 7.06 / 7.05 | 7.07 / 7.00 | 1.6 | 67.8 to 76.5 | 57.6 to 63.6 | -4.5 |
| ss | 34.3 | 190.2 | 160.6 / 190.2 | -1.47 | 382.0 / 190.4 | 6.05 / 6.04 | 6.03 / 6.04 | 4.2 | 60.2 to 75.5 | 53.8 to 58.6 | 7.2 |
| ff | 41.6 | 210.3 | 177.0 / 210.3 | -1.50 | 519.0 / 210.4 | 7.84 / 7.84 | 7.78 / 7.86 | -1.5 | 63.2 to 71.8 | 58.1 to 62.6 | -3.7 |

<!-- results end -->

Before the stretch, the same bench with 41 ps pulses gave -1.46 dB at full code at ss, the level of code 0. Now the boost reaches 6.0 dB at ss with the shortest toggle, and the fourth bit of a run equals the DC level at every corner, so the stretch does not leak into the next bits. In runs the push current stays on 22 to 26 ps longer than its toggle and the pull current 30 to 41 ps longer, because pull_front0 and pull_front1 add their own delay to the stretch. On alternating bits the opposite toggle ends the boost, so the on-time there stays near a UI instead of growing with the stretch.

## Crossed corners

The short bench was also run once at crossed corners, outside CI, with `signoff sim signoff/toggletx.toml boost_tb --corner C --at NAME=VALUE` on the schematic at bcal 15/13. The bench picks its driver codes and toggle width from rscale, so the ss run with rscale 0.85 used the ff driver codes and 41 ps toggles, and the ff run with rscale 1.15 the ss codes and 34 ps toggles.

| Run | Toggle (ps) | boost_code0_db | boost_full_db | push_full_db / pull_full_db | boost_align_ps | On-time (ps) | boost_gap_min_ps |
|---|---|---|---|---|---|---|---|
| ss, 0 °C | 34.0 | -1.44 | 6.00 | 6.04 / 5.94 | 3.8 | 55.3 to 73.2 | 3.1 |
| ff, 100 °C, 0.665 V | 42.1 | -1.52 | 7.49 | 7.51 / 7.46 | 1.2 | 57.7 to 77.1 | -4.9 |
| ss, rscale and cscale 0.85 | 41.4 | -1.51 | 6.82 | 6.90 / 6.73 | 4.8 | 52.1 to 83.3 | -0.6 |
| ff, rscale and cscale 1.15 | 34.6 | -1.52 | 6.87 | 6.81 / 6.89 | -2.2 | 54.8 to 64.8 | 3.4 |

At ss and 0 °C the pull boost falls to 5.94 dB and the step lands 3.8 ps late. With the low passives at ss the step is 4.8 ps late and the shortest on-time 52.1 ps, and with the high passives at ff the shortest on-time is 54.8 ps.

## Known limits

- The figures above were taken with the earlier driver legs. With those legs code 0 read 1.3 to 1.5 dB below the fourth bit at the UI centre, from the charge of the disabled legs' mid nodes and the boost switch drains. The driver now has one mid net a group and 1-fin slvt legs (doc/driver_codes.md), and boost_tb reads -0.16 dB at tt, -0.18 dB at ss and -0.18 dB at ff at code 0, and 7.47, 6.37 and 8.25 dB at full code with the same bcal 15/13 (doc/notes/main_path_settling.md). The data now crosses about 5 ps earlier, so the boost lands 6.3 ps (tt), 11.5 ps (ss) and 3.7 ps (ff) after it until the boost path is trimmed to match.
- With the earlier legs the boost landed 4.2 ps after the data crossing at ss, over the 3 ps budget, and the alternating on-time falls to 53.8 ps, under 56 ps, because the opposite toggle clears the hold 7 to 13 ps before the other switch turns on. At tt and ff the clears come within 4.5 ps of the handover, with a small overlap.
- Full code reaches 6.05 dB at ss with the tt codes, short of 6.3 dB. The calibration at each corner has to supply the rest.
- Each toggle line now carries 42 fins of boost-cell inputs instead of 8, which slows the toggle edges in the lane.
- The step sizes of codes 1 to 16 have not been measured yet (`--at code_full=N`).
