# Boost cell, bias and fixed bcal codes

Each pad has one boost_cell, which switches a push current from a PMOS source or a pull current from an NMOS sink onto the pad for the transition bit. The same toggles that set the SR latch drive it. On the P pad tpush is tp and tpull is tn, and on the N pad they are swapped, so a rising edge pushes the P pad up and pulls the N pad down. The cell has 31 binary-weighted units in five bits (b0 to b4), and every bit has its own gating and taper. Each unit is a push source of 128 rvt fins in series with a 48-fin slvt switch, and a pull sink of 96 rvt fins in series with a 32-fin slvt switch. The sources sit at the rails and the switches at the pad.

At full code the transition bit must reach 2.24a (7 dB) with a = 100 mV, so the boost adds 1.24a across the 25 ohm of driver and receiver in parallel. That is about 5 mA per pad. In the bench it takes 6 mA at tt, because the main path alone leaves the transition bit low at the UI centre (see Known limits). At the transition peak (0.57 V on a rising P pad) the push source and switch have only about 0.13 V between them, so the sources are very wide and run at low overdrive, and the switches drop about 40 mV. Even so a unit delivers only about 70% of what it carries in saturation.

## Gating and delay

The boost current must reach the pad together with the data edge. The main path from a toggle to the pad crossing is long, about 60 ps at tt: the SR latch, four predriver stages (NAND2, NAND2 and two inverters), the leg and the pad. We therefore build the boost path from the same gates, so that it follows the main path over the corners instead of a fixed delay.

The two sides copy the two routes through the latch. A rising P pad is set through sn, which the latch pulls down in one stage, and then through a pull-up predriver whose code drives both its enable and its force input. The push side does the same: one inverter (push_front), then for every bit NAND2(push_front, b), NAND2(push_gate, b) and two inverters into the switch gate. A falling N pad is set through sp, which takes two stages in the latch, and then through a pull-down predriver with its force input tied off. The pull side has two inverters (pull_front0, pull_front1), then for every bit NAND2(pull_front1, b), a NAND2 with its second input tied high, and two inverters. A cleared bit holds the push switch gate high and the pull switch gate low.

The front inverters are shared by all bits and kept small, and the NAND2 inputs behind them are one fin a unit. The last inverter drives the switch at a fan-out of 6 to 8, as the last predriver stage drives its legs. We trimmed the alignment on a few weak stages: the rise of push_buffer (1 fin a unit), the fall of pull_front0 (1 fin) and the rise of pull_drive (3 fins a unit).

| Input | Fins | Note |
|---|---|---|
| tpush | 5 (3 p, 2 n) | push_front |
| tpull | 3 (2 p, 1 n) | pull_front0 |
| one toggle line | 8 | tpush of one cell and tpull of the other, against 124 with the earlier gating |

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

boost_tb drives the real main path. Transistor stand-ins of the toggle_gen output stage (its NAND4 with the inputs tied) make tp and tn from one-UI pulses with 15 ps edges, in the pattern 0000 1111 0101 0011, twice. The toggles drive the real sr_latch, whose outputs drive tx_driver at the 50 ohm codes of the corner (doc/driver_codes.md), and the two boost_cells with boost_bias. Each pad carries cpad and 50 ohm to a common receiver node held by 10 pF. The deck holds two copies, one at boost code 0 and one at code 31.

| Figure | Definition |
|---|---|
| main_rise_ps | tp at VDD/2 on the cell input to the differential pad crossing, code 0 copy |
| push_delay_ps, pull_delay_ps | tp at VDD/2 to the push current of the P pad (pull current of the N pad) crossing 2.5 mA, code 31 copy |
| boost_align_ps | boost step minus data crossing, the worst of push and pull on the rising and the falling edge |
| boost_code0_db, boost_full_db | differential level of the transition bit against the last bit of a run of four, half a UI after the data crossing (rising edge, boost_full_fall_db for the falling one) |
| push_full_db, pull_full_db | the same on the P pad alone against the receiver common node, rising and falling |

Note that ngspice cannot place a measurement at a time that another measurement found, so the deck holds the delay from the toggle source to the data crossing for each corner (the parameter tdata) and prints the simulated value as main_delay_ps. If the main path changes, tdata must be updated from that figure.

## Fixed codes

Until the calibration logic exists, the lane uses fixed bcal codes. We chose them at tt with benches/boost_sweep.py. It steps bcal_p on the push boost of the P pad and bcal_n on its pull boost toward 7 dB, by about 0.13 dB a code from the last run, until each code has runs on both sides of the target. The script then runs the chosen codes at every corner and rewrites the table below. It calls the registered boost_tb bench through signoff:

    python3 benches/boost_sweep.py
    python3 benches/boost_sweep.py --codes 15 13

<!-- results begin -->

bcal_p = 15, bcal_n = 13

| Corner | boost_code0_db | boost_full_db | boost_full_fall_db | push_full_db | pull_full_db | main_rise_ps | push_delay_ps | pull_delay_ps | boost_align_ps | replica_push_ua | replica_pull_ua |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | -1.30 | 7.03 | 7.00 | 7.01 | 7.00 | 60.3 | 60.7 | 60.1 | 0.5 | 533.0 | 479.6 |
| ss | -1.46 | 6.13 | 6.11 | 6.22 | 6.01 | 81.2 | 81.6 | 83.3 | 2.1 | 440.6 | 374.9 |
| ff | -1.50 | 7.78 | 7.74 | 7.67 | 7.85 | 47.7 | 48.0 | 46.3 | -1.5 | 681.3 | 629.9 |

<!-- results end -->

The boost now lands within 2.1 ps of the data crossing at every corner, and push and pull stay within 1.7 ps of each other. With the tt codes the slow corner reaches 6.1 dB and the fast corner 7.8 dB, because the replica current and the pad current per replica current both move with the corner. The fixed codes are only meant for early lanes at tt, and the calibration loop must trim bcal at each corner.

## Known limits

- At code 0 the transition bit reads 1.3 to 1.5 dB below the settled level. About 1.0 dB of it is the main path alone: with the boost cells removed the differential pad reaches only 89% of its swing half a UI after the crossing and 97% one UI after, which is the tail of the disabled legs (doc/notes/disabled_leg_tail.md). The drain capacitance of the boost switches adds the rest, and it also delays the data crossing by about 2 ps.
- The current threshold is a fixed 2.5 mA. With the codes above the current at the UI centre is 6.0 mA at tt, 4.8 mA at ss and 7.3 mA at ff, so the step reads slightly late at ss and slightly early at ff.
- The turn-off edges of push and pull are not measured yet.
