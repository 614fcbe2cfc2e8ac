# Verification

The design is verified by `signoff run` on one configuration, signoff/toggletx.toml of kind models, which includes the locked limits and adds the cells, benches and faults. The run has two groups. The spec group holds every row of the limits at its corners, measured by the leaf block benches, the lane, model, boost, zout, energy, rloss, logic and flow benches and the channel bench. The faults group applies each of the four planted faults to a copy of the project and reruns the one row that must catch it (*Planted faults*). The rows run at tt, ss and ff, the mismatch rows on fixed seeds in the zout, boost and model benches, and three rows with every local wire load doubled (wirescale 2) at ss. Nothing analog is laid out, so every figure comes from the schematic or from the model built on it, except the flow's, which come from the routed layout of the logic. CI runs `bash .ci/run` on a clean clone, which builds everything and runs `signoff run` whole.

Every deck, the lane included, starts the boost bias nodes at their operating point, because from power-up their decoupling charges over several ns at ss (design note *Model eye a third below the lane at ss*).

## CI runs

| Commit | Wall time | CPU s | Build and unit tests | Spec group | Faults group | Result |
|---|---|---|---|---|---|---|
| 5973f71 | 6,696 s | | | 3,303 s | 3,060 s | passed |
| b62fd5a | 4,393 s (73 min) | 25,522 | about 420 s | 2,842 s, OPEN on the rows of the pending list only | 1,131 s, all three faults caught | passed |
| e333724 | 4,577 s (76 min) | | | 3,024 s, OPEN on the pending rows only | 1,158 s, all three faults caught | passed |
| a0c171b | 3,714 s (62 min) | 28,208 | 136 s | 2,825 s, OPEN on boost_max only, the flow in | 754 s, all four faults caught | passed (exit 0), not a landing |
| 0ee7bcb | 3,653 s (61 min) | | | | | passed, the CI of its landing |
| 24c1e16 | 3,531 s (59 min) | | 130 s | 2,703 s, OPEN on boost_max only | 698 s, all four faults caught | passed (exit 0), not a landing |
| facf2cc | 3,238 s (54 min) | | 134 s | 2,434 s, OPEN on boost_max only | 670 s, all four faults caught | passed (exit 0), not a landing |
| 7e275c8 | 3,095 s (52 min) | | 124 s | 2,247 s, OPEN on boost_max only | 724 s, all four faults caught | passed (exit 0), not a landing |
| fa15816 | stopped in the faults group | | | 38 of 39 items, the boost rows at ff not measured (a comparator deck lost its operating point) | not finished | failed, fixed in 1c02cfc |
| 037a41c | 2,930 s (49 min) | 21,037 | 112 s | 2,256 s, 39 of 39 items | 562 s, all four faults caught | passed (exit 0), SIGNOFF PASS |
| cab54c3 | 1,785 s (30 min), on a faster machine | | | 1,334 s, 39 of 39 items | 370 s, all four faults caught | passed (exit 0), SIGNOFF PASS |
| c62ff88 | 1,579 s (26 min), on the machine of cab54c3 | 11,376 | about 66 s | 1,151 s, 45 of 45 items | 362 s, all four faults caught | passed (exit 0), SIGNOFF PASS |
| a7df164 | 1,715 s (29 min), on the same machine | 12,149 | about 80 s | 1,257 s, 45 of 45 items | 378 s, all four faults caught | passed (exit 0), SIGNOFF PASS, figures as c62ff88 |

Each is a whole CI run on an 8-core machine, and that of b62fd5a was `bash .ci/run` on a clean clone with an empty HOME. The group times of commit 5973f71 are from the design note *CI wall time*. The submission that followed 5973f71 did not finish within the 7,200 s that CI is given. The time saved from 5973f71 to b62fd5a comes from a shorter bias-code deck in the calibration tables and from running the decks of the model, lane and boost benches side by side (design note *CI wall time*). Every lane, boost, zout and model figure of the run of b62fd5a equals that of the run of 5973f71 to the printed digit, because the circuits did not change between them. The runs of b62fd5a and e333724 did the same work and differed by 4% in wall time.

In the runs of b62fd5a and e333724 every row outside the pending list was met on the schematic: both channel rows, every PRBS row at tt, ss and ff, eye height and width at ss, latency (and the stretch row), model_agreement at tt, ss and ff, model_eye_width and model_short_eye_width at ss, model_jitter, model_noise, output_impedance and output_impedance_seeds at tt, ss and ff and both rext ends, boost_zero, boost_steps and boost_step_size at tt, ss and ff, boost_max at ss, the three rows with doubled wires at ss, energy at tt, the four logic rows and the project row latch_crossing_skew. Three faults of the specification are planted, and the faults group caught all three:

| Fault | Slip | Caught by |
|---|---|---|
| override_replica_codes | a code-override slip in the sequencer | logic_failures, logic bench |
| latch_pass_gate_nmos | an NMOS-only pass gate in sr_latch | latch_crossing_skew, toggle_gen_tb |
| toggle_push_rvt | an rvt pull-up in one leg of toggle_gen | model_eye_width, model bench at ss |

The rows that were not met are on the pending list with their reasons.

## Commits after each CI run

The commits after b62fd5a change documents, the generated plots, the zout limit and other limits' comments, one unit test and an unused parameter of the energy bench. The unit test now checks the model's worker processes on stand-in eyes in 0.1 s instead of statistical eyes. `make test` passed on a clean clone of commit 879ef39 (394 tests), and the energy bench ran at tt on commit 206e3c9 with the same figures.

After the run of e333724, the ngspice calls of the lane, slice and energy decks became one shared function, the zout limit went to 30 minutes and documents changed. On those commits `make test` passed on a clean clone (396 tests, commit 006ed27), and the lane and the energy bench at tt (commit a7b9545) read the same figures as in the CI runs. No whole CI run of them was made.

After the run of 037a41c the documents took that run's figures, and commit a6d4d70 made the boost bench and boost_tb's seed step use measure's count reader and batch runner in place of their own copies. On a clean clone of commit 6d52efd `make test` passed (508 tests), the boost bench at tt read the same figures as in the whole run (boost_max_db 6.3438 dB, 18 steps, 0.7437 dB), and boost_tb at ss read the same seed on-times as before (48.90 ps at worst, seed06), all on the schematic. The whole CI was not run again on those commits.

After the run of commit c62ff88 the README, this document, the datasheet, the review table, the pending list and a design note took that run's figures, and the eye and bathtub plots were copied from its run folder. Two commits then made the flow bench's report readers share one section reader, and the calibration tables, the comparator seed script and the trim sweep share one reader of a corner's limits row, with the levels' cmp_range stated once. Neither changed behaviour: the table generator's comparator, replica and bias decks and its standalone header came out byte for byte as before. The whole `.ci/run` of the final commit a7df164 then ran on a clean clone in the same way, exited 0 after 1,715 s with 12,149 CPU s (1,257 s of spec group, 45 of 45 items, and 378 s of faults group, all four caught), and ended in SIGNOFF PASS with every row figure equal to that of the run of c62ff88.

## Run time of each bench

The table gives the CPU seconds and wall time of each bench in the CI run of commit b62fd5a, against its limit in the configuration. signoff ran eight benches at once, and the lane, model and boost benches run several ngspice each, so up to about 20 simulations shared the 8 cores and the CPU seconds are those of a loaded machine.

| Bench | CPU s a run | Wall time a run | Limit (minutes) |
|---|---|---|---|
| lane, transistor deck | 745 (ss) to 889 (ff) | 1,071 to 1,442 s, with the pulse deck beside it | 60 |
| lane, tables and pulse deck for the model | 466 to 514 | (same run) | |
| model, ss | 4,637 | 1,609 s | 140 |
| boost, every run on its own tables | 1,483 to 1,612 a corner | 864 to 903 s | 65 |
| zout, nine runs | 450 to 552 | 571 to 750 s | 30 |
| energy, tt | 938 | 816 s | 40 |
| rloss, tt | | 106 s | |
| toggle_gen_tb (row latch_crossing_skew) | | 116 to 159 s | |
| logic | | 31 s | 5 |

The limits are at least twice the slowest run measured in this run and in the CI run of e333724, where the slowest zout run took 825 s, so the zout limit was raised from 20 to 30 minutes. A fault runs its row in a copy of the project, and the model fault reruns the model bench at ss, which took 1,130 s in the run of b62fd5a. It took 44 minutes when the model ran its decks two at a time, against the 60 minutes that signoff gives a fault run by default, so the configuration sets patience to 2, which doubles every time-out.

## Cost of the lane

The lane simulates 200 bits (12.56 ns), 128 of them compared, with one ngspice thread a corner. It waits for the measured latency instead of the 3.5 ns bound, launches words from kit latches on the word clock and runs on KLU. It leaves out the calibration level, which is idle with cal_en low (it runs tx_datapath), and takes its bench clocks from smooth sources that set no breakpoints.

| Pair, started together at tt on one machine | Lane (CPU s) | First lane (CPU s) | Ratio | Ratio a simulated bit |
|---|---|---|---|---|
| first | 606 | 1,097 | 0.55 | 0.69 (3.02 against 4.35 CPU s a bit) |
| second | 719 | 1,265 | 0.57 | 0.72 |

Both pairs are short of the one half aimed for, which stands on the pending list as lane.cpu_half (design note *Lane run time*).

## Margins with doubled wires

No analog block is drawn, so every local net carrying twice its estimated wire load (wirescale 2) stands for the layout. The lane prints these margins at every corner, at the corner's own wire load in CI and with doubled wires at ss in CI and at tt and ff once outside it. Every figure is from the schematic.

| Corner | Wire scale | Eye height (mV) | Eye width (UI) | Latency (ns) | 8:4 setup (ps) | 8:4 hold (ps) | Toggle gap (ps) | Boost on-time, min (ps) | Boost on-time, max (ps) | S_P/S_N skew (ps) | Pad transition ratio (dB) | Bit errors | Run |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1 | 141.3 | 0.854 | 1.02 | 34.3 | 20.8 | 15.1 | 63.7 | 78.9 | -1.22 | 4.16 | 0 | CI run of b62fd5a |
| tt | 2 | 138.7 | 0.833 | 1.03 | 28.1 | 24.4 | 17.1 | 64.2 | 81.9 | 1.35 | 4.10 | 0 | lane tt wirescale 2, commit 08598ee |
| ss | 1 | 140.3 | 0.827 | 0.97 | 22.4 | 27.5 | 20.6 | 62.8 | 83.6 | -1.57 | 4.67 | 0 | CI run of b62fd5a |
| ss | 2 | 123.7 | 0.707 | 0.99 | 11.7 | 33.6 | 24.5 | 51.8 | 87.8 | -1.84 | 4.47 | 0 | CI run of b62fd5a |
| ff | 1 | 148.7 | 0.869 | 1.04 | 41.1 | 16.6 | 12.4 | 63.3 | 75.8 | 1.05 | 4.07 | 0 | CI run of b62fd5a |
| ff | 2 | 143.7 | 0.856 | 1.05 | 37.5 | 18.7 | 13.6 | 63.9 | 77.3 | 1.08 | 3.90 | 0 | lane ff wirescale 2, commit 08598ee |

At ss the doubled wires cost 17 mV and 0.12 UI of eye and shorten the boost on-time of the largest bit to 51.8 ps and the 8:4 setup to 11.7 ps. The margin scan (`make margins`, with its generated table in doc/ and doc/plots/margin_scan.png) ran the lane at ss for wire scales 1, 1.5, 2 and 3 on commit 08598ee. It read 140.3, 138.1 and 123.7 mV of eye at 1, 1.5 and 2. At 3 the run stopped because its pulse deck found 8 of 105 bits wrong at the pad, as the 8:4 handoff's setup fell to 1.0 ps (design note *Lane at ss with three times the wire load*).

## Crossed corners

Every block bench was also run once, outside CI, at four crossings of the specification's ranges (ss at 0 C, ff at 100 C and 0.665 V, passives at 0.85 on ss and 1.15 on ff). So was the calibrated lane on commit 4f15ca9, which carried its 128 bits without error at each crossing with eyes of 133.2 to 147.3 mV and 0.824 to 0.865 UI. The comparator was resized after its trim step fell short at ss and 0 C, and the reference divider after its peak taps moved with the passives. Every block and the calibrated lane work at every crossing. The only figure left open there is the overlap of a pull with the next push, listed under boost.on_time on the pending list (*Serialiser blocks at crossed corners*).

## CI run of this revision

The whole `.ci/run` of commit c62ff88 ran on a clean clone (`git clone`, then `HOME=$(mktemp -d) bash .ci/run`) with the shared folder beside it, on an 8-core machine with nothing else running. It exited 0 after 1,579 s (26.3 minutes) and used 11,376 CPU s (user and system, /usr/bin/time over the whole run): about 66 s of set-up, build and the 638 unit tests, 1,151 s of spec group (45 of 45 items met) and 362 s of faults group (all four caught), and ended in SIGNOFF PASS. The 45 items take in six new project rows that hold the routed logic's max slew, max capacitance and max fanout violators at zero at slow and fast. The layout fault is now the word clock left without its own tree, caught by flow_slew_slow with 225 pins over the Liberty's max transition at slow. In this run every bench simulated each deck it read, and no run took a result from another. The figures of the README and the datasheet come from this run.

The same machine ran a clean clone of commit cab54c3, whose runs still shared their calibration decks, in 1,785 s. Earlier trees took 1.6 to 1.8 times as long on other 8-core machines of the same kind (commits 037a41c, 7e275c8 and facf2cc below, 48.8 to 54.0 minutes, where cab54c3 took 29.8 here), so the lane's CPU time a simulated bit is given beside each run to compare machines. Here it was 1.80 to 2.13 CPU s, against about 4 on the slower machines.

| Bench | CPU s a run | Wall time a run | Limit (minutes) |
|---|---|---|---|
| lane, transistor deck (200 simulated bits) | 371 (ss), 363 (ss, doubled wires), 402 (tt), 429 (ff): 1.86, 1.80, 1.99, 2.13 CPU s a bit | 478 to 597 s, with the pulse deck beside it | 70 |
| lane, tables and pulse deck for the model | 168 to 198 | (same run) | |
| energy, tt | 460 | 338 s | 45 |
| zout, nine runs, each on its own tables | 114 to 152 | 686 to 766 s | 90 |
| boost, a corner, four calibrated runs | 645 (ss) to 686 (ff) | 1,118 to 1,151 s | 115 |
| model, ss | 1,574 | 1,022 s | 140 |
| flow | 613 (as the bench counts it) | 685 s | 75 |
| cal_comparator_tb, four runs | | 110 to 141 s | |
| toggle_gen_tb, three runs | | 61 to 70 s | |
| rloss, tt | | 53 s | |
| logic | | 18 s | 5 |
| fault toggle_push_rvt (model bench at ss) | 1,815 | 317 s | |
| fault word_clock_without_tree (flow) | 564 (as the bench counts it) | 361 s | |
| faults latch_pass_gate_nmos and override_replica_codes | | 26 and 9 s | |

The CPU seconds are those that each command bench prints for its own simulations. The flow bench counts only the flow's make and its child processes, which OpenROAD's threaded steps can exceed. The wall times come from the first and last file of each run's folder, and those of the later ranks hold their wait for a CPU slot: the boost bench ranks last and ends the spec group. Every limit is more than twice the slowest wall time of this run and of the runs below.

## CI run of commit 037a41c

The whole `.ci/run` of commit 037a41c ran on a clean clone with an empty HOME and the shared folder beside it, on an 8-core machine, with one extra boost run of a single seed beside it for about 10 minutes on one core (to check the fix below). It exited 0 after 2,930 s (48.8 minutes): 112 s of set-up, build and the 507 unit tests, 2,256 s of spec group (39 of 39 items met) and 562 s of faults group (all four caught), and ended in SIGNOFF PASS. The 39 items take in the four project rows of the comparator trim (reach and high-tap step, at the locked corners and at ss and 0 C) and every row of the limits, boost_max among them for the first time (6.34, 6.54 and 6.10 dB at tt, ss and ff). The run used 21,037 CPU s in all (user and system).

The run before it, of commit fa15816, met 38 of the 39 items. The boost bench at ff stopped, because the comparator deck of seed01's tables lost two of its 90 strobes (design note *Comparator deck lost at ff on one seed of the boost bench*), so the four boost rows were not measured at ff. It was stopped in its faults group. Commit 1c02cfc runs such a deck once more with its window moved by 13 uV, and in the run of 037a41c that deck ran again once, on the same seed, and the boost bench at ff finished. Every other figure of the two runs is equal to the printed digit.

| Bench | CPU s a run | Wall time a run | Limit (minutes) |
|---|---|---|---|
| lane, transistor deck | 694 (ss, doubled wires) to 838 (ff) | 894 to 1,195 s, with the pulse deck beside it | 70 |
| lane, tables and pulse deck for the model | 354 to 395 | (same run) | |
| energy, tt | 934 | 870 s | 45 |
| zout, nine runs | 183 to 314 | 1,824 to 1,929 s | 90 |
| boost, a corner | 1,203 (ss) to 1,498 (ff, with the deck run again) | 2,136 to 2,256 s | 115 |
| model, ss | 2,893 | 1,866 s | 140 |
| flow | 1,165 (the flow on four cores) | 1,283 s | 75 |
| logic | | 28 s | 5 |

The wall times of the later ranks hold their wait for a CPU slot, as in the runs before.

## CI run of commit facf2cc

The whole `.ci/run` of commit facf2cc ran on a clean clone with an empty HOME and the shared folder beside it, on an 8-core machine with nothing else running. It exited 0 after 3,238 s (54.0 minutes): 134 s of set-up, build and the 461 unit tests, 2,434 s of spec group (34 of 35 items met, the nine flow rows among them, and only boost_max failing, which is on the pending list) and 670 s of faults group, with all four faults caught. signoff ended in SIGNOFF OPEN. Every one of the 40 figures in its report equals that of the whole run of commit a0c171b, and of the run of commit 24c1e16 between them (3,531 s, with the CPU slots and the zout runs sharing their tables, but before the shared tables followed only the instantiated subcircuits and before the model's pulse decks ranked with zout).

| Bench | CPU s a run | Wall time a run | Limit (minutes) |
|---|---|---|---|
| lane, transistor deck | 956 (ss, doubled wires) to 1,104 (ff) | 1,150 to 1,282 s, with the pulse deck beside it | 70 |
| lane, tables and pulse deck for the model | 351 to 510 | (same run) | |
| energy, tt | 1,264 | 1,141 s | 45 |
| zout, nine runs | 191 to 297 | 1,768 to 1,892 s | 90 |
| boost, a corner | 1,336 (ss) to 1,468 (ff) | 2,371 to 2,433 s | 115 |
| model, ss | 3,164 | 2,121 s | 140 |
| flow | 1,320 (the flow on four cores) | 1,396 s | 75 |
| logic | | 30 s | 5 |
| fault toggle_push_rvt (model bench at ss) | 3,723 | 667 s | |
| fault word_clock_divide_by_4 (flow) | 1,022 | 653 s | |

Every run of a group starts at once (`signoff run -j 32`), and every simulation waits for one of eight CPU slots, the lanes', the energy bench's and the flow's first, then zout's and the model's pulse decks, then the boost bench's and the model's seed decks (benches/cpu_slots.py). The wall times of the later ranks therefore hold their wait for a slot. A deck that another run of the same signoff run had simulated alike was copied from it (a sharing that was removed after the run of commit 037a41c, review case R21), which is why the zout, boost and model runs use less CPU time than in the run of a0c171b below while the lanes and the energy bench, which still simulate their own decks, use 5 to 19% more. We take that to come from the eight largest decks running side by side at the start of the group, where before they shared the cores with smaller runs, but it was not measured apart. The benches of the spec group used 18,050 CPU s between them. Each limit is at least twice the slowest wall time of this run and of the runs of 24c1e16 and a0c171b. The run is under the 60 minutes that the whole `.ci/run` must stay within on 8 cores, so that a machine twice as slow still lands, but it is still over the specification's aim of 30 minutes, which stands on the pending list as ci.wall_time.

The whole `.ci/run` of commit 7e275c8, after that run, changed only comments, documents, tests and where a shared deck keeps its log. It ran the same way and exited 0 after 3,095 s (51.6 minutes): 124 s of set-up, build and unit tests, 2,247 s of spec group (34 of 35 items met, only boost_max failing) and 724 s of faults group (all four caught), in SIGNOFF OPEN, with the same 40 figures. Its benches used less CPU time a run than those of facf2cc (lanes 816 to 944 CPU s a transistor deck, energy 1,042 s, model 3,085 s, boost 1,212 to 1,494 s a corner), so the spread between two runs of the same work on this machine is about a tenth. The final commit after it changes one unit test, and `make test` passed on a clean clone of it (461 tests).

## CI run of commit a0c171b

The whole `.ci/run` of commit a0c171b ran on a clean clone with an empty HOME and the shared folder beside it, on an 8-core machine with nothing else running. It exited 0 after 3,714 s (61.9 minutes): 136 s of set-up, build and the 427 unit tests, 2,825 s of spec group (34 of 35 items met, the flow's nine rows among them, and only boost_max failing, which is on the pending list) and 754 s of faults group, with all four faults caught. signoff ended in SIGNOFF OPEN. The whole run used 28,200 CPU s (user and system).

| Bench | CPU s a run | Wall time a run | Limit (minutes) |
|---|---|---|---|
| lane, transistor deck | 834 (ss, doubled wires) to 966 (ff) | 1,451 to 1,603 s, with the pulse deck beside it | 70 |
| lane, tables and pulse deck for the model | 409 to 448 | (same run) | |
| energy, tt | 1,064 | 1,075 s | 45 |
| zout, nine runs | 548 to 601 | 2,073 to 2,162 s | 90 |
| boost, a corner | 1,734 (ss) to 1,901 (ff) | 2,771 to 2,824 s | 115 |
| model, ss | 3,542 | 2,782 s | 140 |
| flow | 1,213 (the flow on four cores) | 2,169 s | 75 |
| logic | | 51 s | 5 |
| fault toggle_push_rvt (model bench at ss) | | 753 s | |
| fault word_clock_divide_by_4 (flow) | | 583 s | |
| faults latch_pass_gate_nmos and override_replica_codes | | 65 and 23 s | |

Every run of a group starts at once (`signoff run -j 32`), and the model, boost, zout and flow benches run at a lower priority than the lanes and the energy bench, so their wall times are long while the lanes run and say little about their cost alone. The limits are at least twice the slowest of this run and the run before it, in which another flow shared the machine (lanes up to 1,959 s, zout up to 2,562 s, boost and model up to 3,314 s), and the limits of these commits were set from them.

The whole run took 61.9 minutes, over the 60 minutes that it must stay within on 8 cores so that a machine twice as slow still lands, and over the specification's aim of 30 minutes. Both stand on the pending list as ci.wall_time. The spec group is bound by CPU time. This section first put part of that on the oversubscription of the cores, with about 45 simulations on eight, but a later side-by-side test of one deck, 8 and 32 copies at once, found only 3.2% more CPU time a copy (design note *CI wall time*, third fix). The faults group is bound by the five pulse decks of the model bench at ss under the fault, about 9 minutes each. After this run the seed decks were put at a lower priority than the pulse decks and the flow at the model bench's priority. The model fault's bench alone then took 10.5 minutes, and no whole run was made of that commit.

## Whole run of commit 4c18bd9

`bash .ci/run` on a clean clone with an empty HOME ended in SIGNOFF PASS (spec 45 of 45 in 2,079 s, faults 4 of 4 in 770 s) after 2,973 s of wall time and 22,141 CPU s (user and sys, /usr/bin/time). The circuits are those of commit 19a63dd, so only the time changed: the same tree took 1,715 s and 12,149 CPU s here before. No other simulation of the project ran beside it, and we have not found why it used 1.8 times the CPU time. At 49.6 minutes it is inside the 60 minutes but far over the specification's aim of 30 (ci.wall_time on the pending list).

## Whole run of commit c6e5ecf

`bash .ci/run` on a clean clone in /tmp with an empty HOME ended in SIGNOFF PASS (spec 45 of 45 in 2,242 s, faults 4 of 4 in 732 s). The clone had no locked limits beside it, so the lock check printed that nothing was compared. The run took 3,143 s of wall time and 22,449 CPU s (user and sys, /usr/bin/time). The commit changes documents only, so the circuits are still those of commit 19a63dd. At 52.4 minutes it is inside the 60 minutes and over the specification's aim of 30 (ci.wall_time on the pending list).

## Whole run of commit 34cd272

`bash .ci/run` on a clean clone beside the locked limits, with an empty HOME, ended in SIGNOFF PASS (lock 2 of 2, spec 45 of 45 in 2,016 s, faults 4 of 4 in 739 s) after 2,872 s of wall time and 20,694 CPU s (user and sys, /usr/bin/time). Since commit c6e5ecf only documents and the pending list changed, so the circuits are still those of commit 19a63dd. At 47.9 minutes it is inside the 60 minutes and over the specification's aim of 30 (ci.wall_time on the pending list).
