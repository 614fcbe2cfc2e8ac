# Planted faults

Every fault of the project is a slip that a designer could plausibly make, kept as a patch in tests/faults/ and listed as a `[[fault]]` in signoff/toggletx.toml. signoff applies the patch to a copy of the project, remakes what the patch touches, and reruns the one row named in `fails` at every corner of that row. The fault is caught when that row, met on the clean design, is missed on the copy. The patches are never applied to the design, and their first lines say so.

| Fault | Patch | Remade by | Caught by |
|---|---|---|---|
| override_replica_codes | tests/faults/override_replica_codes.patch | nothing (the logic bench compiles the RTL itself) | logic_failures, logic bench at tt |
| latch_pass_gate_nmos | tests/faults/latch_pass_gate_nmos.patch | `make cells` | latch_crossing_skew, toggle_gen_tb at tt, ss and ff |
| toggle_push_rvt | tests/faults/toggle_push_rvt.patch | `make cells` | model_eye_width, model bench at ss |
| word_clock_without_tree | tests/faults/word_clock_without_tree.patch | nothing (the flow bench runs the whole flow) | flow_slew_slow, flow bench |

In a clean clone, `signoff run signoff/toggletx.toml --only faults -j 2` planted the first two faults and found both caught, in 340 s of wall time and 536 CPU s with the clean run of both rows. The third was run as two model benches, clean and patched, as given in its section.

We aim the circuit faults at short block benches where we can, because a fault reruns its row at every corner of that row and a lane row would cost three lane runs. The fault that must move a row of the model reruns the model bench at ss, its only corner, which adds 12.5 minutes to a CI run after the spec group (whole run of commit a0c171b, 19 minutes in the CI run of commit b62fd5a), with its slice decks side by side. The layout fault reruns the flow beside it (9.7 minutes in the same run).

## Override without the replica codes

With CTRL.override set, the sequencer skips the pcode and ncode steps and the driver runs on ZCODE as written. The boost steps that follow still set the push and pull currents against the peak taps of the pad replica, and the impedance of that replica comes from rep_pcode and rep_ncode. This is why tx_cal_seq copies ZCODE into both replica codes when the mid trim locks.

The patch drops those two assignments. It is an easy slip, because the override branch still looks complete: both impedance steps are marked done, the state goes on to the high trim, and pcode_o and ncode_o still follow ZCODE, so the driver itself is right. Only the replica is wrong. It keeps whatever codes it last held (64/64 after reset), and the boost loop then trims the bias on an impedance that the driver does not have. The design review of the architecture (finding R8) worked this case at ss, where the loop sets about 0.65 of the right current and full code reaches 4.1 dB with no flag.

The override_then_boost case of the logic bench catches it. The case writes ZCODE 97/101 on the slow table, sets the override and checks that every strobe of the boost steps runs with the replica at 97/101. On the patched copy the first strobe of the high trim already sees the replica at 64/64.

| Run | Tests | Failures | logic_failures (at most 0) |
|---|---|---|---|
| clean | 22 | 0 | met |
| patched | 22 | 1 (override_then_boost) | missed |

Both runs are `signoff sim signoff/toggletx.toml logic --corner tt` in a clone at commit 6fcf3a7, without and with the patch (RTL in Icarus on the hand-written tables, about 25 CPU s each).

Since commit 50c6e28 the logic bench runs on the tables of the calibration cells, and there the clean bench already misses logic_failures. Six of its 22 tests fail: the corner_calibration cases with every comparator offset at +3 or -3 sigma, at tt, ss and ff, where the mid trim times out (STATUS 0x1002). On that bench (commit 6d2b82e) the patch adds override_then_boost as a seventh failure, but the fault counts as caught only once the clean bench passes again.

## NMOS-only pass gate in sr_latch

sr_latch drives both outputs from each toggle in one stage. On a set, T_P pulls S_P up through an inverter and a 12-fin PMOS, and it pulls S_N down through an always-on pass gate and a 12-fin NMOS. The pass gate does no switching. It is there only to delay the pull-down by as much as the inverter delays the pull-up, so that S_P and S_N cross together. A reset is the mirror image, with T_N.

The patch builds each of the two pass gates from its NMOS alone. A designer who sees a device that is always on and only adds delay can easily draw it as a single pass transistor. An NMOS passes a weak high, though, so the pull-down gate now rises slowly and stops a threshold below vdd. The output that must fall falls late: on a set S_N lags S_P, and on a reset S_P lags S_N.

The specification has no row of its own on this skew, and the lane, which prints it, is far too long to rerun for a fault. We therefore hold it in the project row latch_crossing_skew to the 3 ps that the architecture's timing budget allows for S_P/S_N skew. The row reads latch_skew_max_ps of toggle_gen_tb, where the real toggle_gen drives the real latch with the boost cells and predriver inputs as loads, and the figure is the largest crossing skew of S_P against S_N over the eight toggles, of either sign. It runs at tt, ss and ff. Note that the eye budget of the same section gives the latch only 2 ps at the worst mismatch seed, which a nominal bench cannot show.

| Corner | Clean | Patched | Limit |
|---|---|---|---|
| tt | 0.11 ps | 17.8 ps | at most 3 ps |
| ss | 0.37 ps | 22.8 ps | at most 3 ps |
| ff | 0.32 ps | 11.3 ps | at most 3 ps |

Each figure is from `signoff sim signoff/toggletx.toml toggle_gen_tb --corner CORNER` on the schematic, in a clone of the repository without and with the patch (about 83 CPU s a run). The toggles themselves hardly move, with a toggle gap of 3.8 ps clean against 4.2 ps patched at tt.

We also tried the keepers at 4 fins in place of 1, which is the other sizing slip that comes to mind in this cell. The skew rose only from 0.11 to 0.45 ps at tt (toggle_gen_tb, schematic), so this row would not catch that slip and it is not planted.

## Rvt pull-up in one toggle leg

toggle_gen builds T_P from four identical legs, one for each phase. In each leg a NAND of two adjacent RZ flops pulls down, and one 20-fin slvt PMOS (Ntp_pushK) lifts T_P, the two boost cells and the latch. The slvt flavour is what sets the toggle's 16 ps edge at that load.

The patch draws the pull-up of phase 2 (Ntp_push2) as an rvt device. This is an easy slip to make in a cell of four copies of one leg, and nothing in the netlist flags it. At ss the higher threshold starts that toggle late. toggle_gen_tb at ss (`signoff sim signoff/toggletx.toml toggle_gen_tb --corner ss` on a copy with the patch) reads a tp2 delay of 37.3 ps against 29.5 ps for tp1 and 28.8 ps for tp3, and a tp2 width of 47.2 ps against 57 ps. Its latch skew stays at 0.38 ps, so latch_crossing_skew does not see the slip. The rising transitions of phase 2 then reach the pad about 8 ps behind the grid of the other three phases, which the model bench picks up in its phase-dependent pulses.

| Figure at ss, worst of eight seeds | Clean | Patched | Row |
|---|---|---|---|
| eye_width_1e12_ui, long channel | 0.227 UI (code 31) | 0 UI (best code 24) | model_eye_width, at least 0.22 UI, missed |
| short_eye_width_1e12_ui | 0.594 UI (code 0) | 0.083 UI (best code 16) | model_short_eye_width, at least 0.22 UI, missed |
| model_eye_height_mv, long channel at nominal timing | 155.1 mV | 64.9 mV | |

The clean column is the model bench of `make presets` on commit f207b5a (3,527 CPU s), and the patched one is `signoff sim signoff/toggletx.toml model --corner ss` on a copy of the same commit with the patch applied and the cells remade (3,860 CPU s, 42 minutes of wall time beside other simulations). Both come from the model on the schematic characterisation, with the codes that the RTL found on the corner's tables (101/95, bcal 17/12). The short channel closes below its row as well, so the slip is caught by both rows and not by a thin margin.

We first tried an rz_flop clocked from the serialiser's ck4_180 input instead of its buffered ck4_180_l, which moves that phase by one clkbuf delay. The pad then carried 57 of 105 PRBS7 bits wrong. About half the bits wrong is what a toggling serialiser does when it loses toggles, because every bit after a lost toggle is inverted, but we did not trace which toggles were lost. The model bench stops on a pad pattern that wrong, so the row was not measured at all (`signoff sim signoff/toggletx.toml model --corner ss` on a copy with that slip, commit f207b5a). A fault should move the row's figure, so that slip was not planted.

## Word clock without its own tree

The layout fault is a slip in the flow's configuration (flow/config.mk). The word clock gets its own tree only through a hook that runs before tree synthesis (PRE_CTS_TCL, flow/word_clock_tree.tcl), because tree synthesis traces only ck2 from its port and passes over the word clock's net (note Word clock without a tree in the routed block). The patch leaves that hook out. It is an easy line to drop, because the flow runs to the end without it and routes cleanly. The gate that makes the word clock, an AND2x2, then drives all 224 word-clock flops and the port buffer on one net.

The flow bench catches it in the violator rows. At slow the net's 225 pins see slews of 871 to 876 ps, where the kit's tables end at 320 ps, and the AND2x2 drives 139 fF against its 92 fF limit and 225 loads against the fanout limit of 32. The word paths into the half-word capture then miss setup at both corners, but the slack is read off tables far past their last slew, which is why the violator rows are the ones that count.

| Figure | Clean | Patched | Row |
|---|---|---|---|
| max_slew_violators_slow | 0 | 225 | flow_slew_slow, at most 0, missed |
| max_slew_violators_fast | 0 | 225 (461 to 476 ps) | flow_slew_fast, missed |
| max_capacitance_violators_slow and fast | 0 | 1 (the AND2x2) | flow_capacitance_slow and fast, missed |
| max_fanout_violators_slow and fast | 0 | 1 (the AND2x2) | flow_fanout_slow and fast, missed |
| setup_slack_slow_ns | 0.023 | -0.387 | flow_setup_slow, missed |
| setup_slack_fast_ns | 0.090 | -0.046 | flow_setup_fast, missed |
| hold_slack_slow_ns and fast | 0.041 and 0.021 | 0.037 and 0.021 | met on both |

The clean column is `signoff sim signoff/toggletx.toml flow --corner tt --out build/flow_final` on commit da79b10 (layout). The patched one is the same command in a worktree of the same commit with the patch applied (474 s of flow wall time and 832 CPU s, beside the clean flow and a lane at ss on the 8-core machine). The fault names flow_slew_slow, and every violator row misses as well. It was not yet run through signoff's own fault group.
