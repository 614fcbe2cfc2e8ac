# Planted faults

Every fault of the project is a slip that a designer could plausibly make, kept as a patch in tests/faults/ and listed as a `[[fault]]` in signoff/toggletx.toml. signoff applies the patch to a copy of the project, remakes what the patch touches, and reruns the one row named in `fails` at every corner of that row. The fault is caught when that row, met on the clean design, is missed on the copy. The patches are never applied to the design, and their first lines say so.

| Fault | Patch | Remade by | Caught by |
|---|---|---|---|
| override_replica_codes | tests/faults/override_replica_codes.patch | nothing (the logic bench compiles the RTL itself) | logic_failures, logic bench at tt |
| latch_pass_gate_nmos | tests/faults/latch_pass_gate_nmos.patch | `make cells` | latch_crossing_skew, toggle_gen_tb at tt, ss and ff |

In a clean clone, `signoff run signoff/toggletx.toml --only faults -j 2` planted both faults and found both caught, in 340 s of wall time and 536 CPU s with the clean run of both rows.

We aim the circuit faults at short block benches, because a fault reruns its row at every corner of that row and a lane row would cost three lane runs.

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

## Faults not planted yet

The specification asks for four faults. The fourth belongs to the layout and comes with the flow.

The third is a circuit slip that must move a row of the model, and it is not planted because the clean design already misses the row it was meant for. The `model` bench at ss (`signoff sim signoff/toggletx.toml model --corner ss` at commit f51808f, transistor characterisation over eight seeds, 3,265 CPU s and 41 minutes of wall time) gives these figures:

| Row | Clean figure | Limit |
|---|---|---|
| model_eye_width | 0 UI, missed | at least 0.22 UI |
| model_short_eye_width | 0.315 UI at the worst seed, met | at least 0.22 UI |

The long-channel eye at ss is closed before any slip, as in the lane, so no fault can turn model_eye_width from met to missed. Until that eye opens, model_short_eye_width is the row a model fault can aim at. To see what such a slip must do, we moved the edge of phase 1 earlier in the nominal parameter file of that run and reran the model alone. The short-channel eye at 1e-12 then narrows from 0.545 UI to 0.364, 0.25 and 0.144 UI for 6, 10 and 15 ps, so a slip must move one phase by about 10 ps on top of the seeds' own offsets. One candidate is an rz_flop clocked from the ck4 port instead of its local buffered net (ck4_90 in place of ck4_90_l in spice/serializer.sp), which moves that phase by up to one clkbuf delay (14.7 ps at ss). It has not been run, because one model run at ss takes 41 minutes.
