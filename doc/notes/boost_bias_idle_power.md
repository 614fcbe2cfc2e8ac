# Powering down the idle boost bias branch

## What it cost

boost_bias has two branches a side, and the one that is not live biases the replicas in zcal_replica through rep_veqp and rep_veqn. It is needed only in the bcal_p and bcal_n steps, yet it stayed powered all the time. After a calibration both branches of a side hold the live code, so the idle branch drew as much as the live one. In boost_bias_tb the live branch draws 841 uA at tt at the bench codes 15/13, and by the DAC steps the idle branch at the logic's tt codes 12/12 drew about 0.75 mA (0.52 mW at 0.7 V), more than the whole 0.2 mW replica line of the energy budget.

## Change

A branch is now powered while it is live or cal_en is high. The power switches are the branch's own replica switches, Nrep_push_switch (93-fin slvt PMOS) and Nrep_pull_switch (62-fin slvt NMOS), whose gates used to be tied to vss and vdd. Two NOR gates and two inverters drive them:

| Net | Logic | Drives |
|---|---|---|
| off_a | NOR(swap_b, cal_en) | push switch of branch a |
| on_a | not off_a | pull switch of branch a |
| off_b | NOR(bias_swap, cal_en) | push switch of branch b |
| on_b | not off_b | pull switch of branch b |

A live branch's switch gates sit on the same rails as before, so the live branch itself is unchanged. When a branch goes off, its push switch opens and the DAC pulls vp to vss, and its pull switch opens and vn rises to vdd, which leaves the source and the sink without a path. We chose these switches over a foot under the DAC (or a head over the pull DAC) because a series device would carry the branch current, up to about 1.1 mA at ff at the bench codes, and its on-resistance would move veqp and veqn.

The NOR pull-ups are two 8-fin devices in series, so the switch gate rises about as fast as it falls. The 4-fin pull-downs and the inverter's 4-fin pull-up hold the live switch gates on their rails against the pad kick that reaches them through the switches' 93 and 62 fins. The swap select inverter now also drives one NOR input, 56 fins in all on its 4 fins.

cal_en is high from the start of a calibration, through the 256 word clocks of power-up and all seven steps. The sequencer used to drop it on the same clock edge as it toggled bias_swap, and with the power lines that edge would race. If cal_en fell first at boost_bias, the branch going live would be unpowered for the skew between the two lines, and its node falls at about 0.4 mV/ps with the DAC current on 1 pF. tx_cal_seq now holds cal_en through the driver-enable state, one word clock after the swap, so the branch going live is never unpowered and the one going idle stays on until its transmission gates have left veqp and veqn. The restart case of the logic bench checks that cal_en is high in the word clocks on both sides of the swap. With the old sequencer that case fails (run build/replica_power/runs/logic_without_hold).

tx_datapath takes cal_en as its last port, and tx_analog passes its own cal_en port to it. The lane, boost_tb, the boost bench deck and the bias operating point of the model tie cal_en low, as in mission mode, and the bias sweep of the calibration tables ties it high.

## Results

boost_bias_tb now drops cal_en 1 ns after the swap, as the sequencer does, and raises it again at 24 ns. It has boost_bias on a supply of its own and reads each branch's current from the node voltages across its resistors, which carry all of the branch's current at DC. The old cell's rows come from the bench as it stood before, which is the same up to the fall of cal_en, on the cell with both branches always powered (runs build/replica_power/runs/main_bb_tt, _ss and _ff). Every figure is from a schematic simulation.

| Figure | tt | ss | ff |
|---|---|---|---|
| veqp before the swap, new and old cell (V) | 0.3400659, 0.3400659 | 0.3342589, 0.3342589 | 0.3647338, 0.3647344 |
| veqn before the swap, new and old cell (V) | 0.3539431, 0.3539431 | 0.3362237, 0.3362237 | 0.3582409, 0.3582402 |
| Largest veqp and veqn excursion at the swap, new cell (mV) | 3.29, 2.89 | 3.81, 3.13 | 3.15, 2.99 |
| The same, old cell (mV) | 3.28, 2.88 | 3.80, 3.11 | 3.14, 2.97 |
| veqp and veqn with the idle branch off, against both powered (uV) | -12, +15 | -93, +209 | -6, +5 |
| boost_bias supply, both branches powered (uA) | 1287 | 1005 | 1690 |
| boost_bias supply with cal_en low (uA) | 841 | 656 | 1108 |
| Idle branch at the search codes 6/6, powered (uA) | 446 | 353 | 582 |
| Idle branch with cal_en low (uA) | 0.57 | 4.30 | 0.22 |
| Live branch at 15/13 (uA) | 841 | 652 | 1108 |
| rep_veqp and rep_veqn 2 ns after cal_en rises, from their final values (mV) | -1.04, +1.21 | -10.8, +12.0 | -0.04, +0.04 |
| The same 5 ns after (mV) | -0.0002, +0.0002 | -0.065, +0.079 | -0.00001, +0.0000002 |
| Wall time (s) | 152 | 198 | 206 |

Runs: build/replica_power/runs/bb_tt, bb_ss and bb_ff (`signoff sim signoff/toggletx.toml boost_bias_tb --corner C`). The off rows are read 21 ns after cal_en falls. At ss the off branch's nodes are still settling then, because vp discharges through the DAC at the search code with a time constant of about 3 ns. The same deck with cal_en held low to 64 ns (run build/replica_power/runs/scratch_ss, ngspice on the bench's deck) settles by 40 ns at -97 uV on veqp and +232 uV on veqn, with about 4 uA left in the off branch.

The shift of the live lines comes from the off transmission gates. The old idle node sat within 40 mV of the live line, and now it sits near a rail, so each off gate leaks with the full line voltage across it. The largest shift, +232 uV on veqn at ss, is 0.07% of the line. When cal_en rises again, the live lines only return to their powered values, with no kick past them.

The replica lines settle within 0.1 mV in 5 ns at ss, and the first strobe of the bcal_p step comes at least 392 ns after cal_en rises (256 word clocks of power-up, 64 each for the shortest mid and high trims with the code override on, and 8 before the strobe).

## Boost bench

The boost bench ties cal_en low in its deck, as in mission mode, so the branch that is not live is off there, and it writes its tables with the search branch powered. At tt every run finds the same codes as the runs on commit 4573898 in the boost document (Boost cell, bias and fixed bcal codes, section Results on the boost cell of unit sources), and every figure agrees with that table to its last digit except seed01's code 31, 5.906 dB against 5.90 dB.

| Run | pcode/ncode | bcal_p/bcal_n | Code 0 (dB) | Code 31 (dB) | Steps | Largest step (dB) |
|---|---|---|---|---|---|---|
| nominal | 85/81 | 12/12 | -0.14 | 6.55 | 31 | 0.37 |
| seed01 | 84/82 | 10/10 | -0.14 | 5.91 | 25 | 0.58 |
| seed02 | 82/82 | 17/12 | -0.14 | 6.53 | 18 | 0.72 |
| seed03 | 83/82 | 12/13 | -0.14 | 6.77 | 31 | 0.61 |

| Row | Value | Limit | Status |
|---|---|---|---|
| boost_zero | -0.143 dB | -0.25 to 0.25 dB | met |
| boost_max | 5.906 dB (seed01) | at least 6 dB | missed, as before (5.90 dB) |
| boost_steps | 18 | at least 8 | met |
| boost_step_size | 0.725 dB | at most 1.0 dB | met |

Run: build/replica_power/runs/boost_tt (`signoff sim signoff/toggletx.toml boost --corner tt -j 1`), schematic, 1,854 CPU s.

At ss, where the off branch moves the live lines the most, the same bench finds the same codes on every run, and code 31 reads up to 0.01 dB higher than in the boost document. That is the direction in which the lower veqp and the higher veqn move both boost currents.

| Run | pcode/ncode | bcal_p/bcal_n | Code 0 (dB) | Code 31 (dB) | Steps | Largest step (dB) |
|---|---|---|---|---|---|---|
| nominal | 101/95 | 20/20 | -0.15 | 6.79 | 31 | 0.43 |
| seed01 | 100/96 | 18/15 | -0.12 | 6.29 | 29 | 0.50 |
| seed02 | 96/96 | 26/19 | -0.13 | 6.67 | 20 | 0.68 |
| seed03 | 99/96 | 18/20 | -0.13 | 6.76 | 31 | 0.57 |

boost_zero (-0.155 dB), boost_max (6.291 dB against 6.28 dB), boost_steps (20) and boost_step_size (0.676 dB against 0.67 dB) are met. Run: build/replica_power/runs/boost_ss (`signoff sim signoff/toggletx.toml boost --corner ss -j 1`), schematic, 1,571 CPU s.
