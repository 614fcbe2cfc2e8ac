# toggletx

toggletx is a 16 Gb/s NRZ transmitter slice, hard IP on the ASAP7 predictive FinFET kit at 0.7 V. It takes a 16-bit word at 1 GHz and drives a 50 ohm differential pad pair. After a 16:8 stage in RTL and a static 8:4 mux, the serialisation is done by toggling: four quarter-rate bits become dual-rail return-to-zero data in sense-amplifier flip-flops on quadrature 4 GHz clocks, a toggle generator turns adjacent RZ bits into one-UI pulses T_P and T_N, and an SR latch holds the full-rate bit. The same toggles switch a push/pull boost current into the pads for the transition bit, which gives 2-tap pre-emphasis on a segmented series-terminated driver with no second serialiser and no pulse generator.

```
word[15:0] -> ser16to8 (RTL on kit cells) -d[7:0]-> 4 x mux2_latched (ck2)
  -q[3:0]-> 4 x rz_flop (ck4 0/90/180/270) -rz_p, rz_n-> toggle_gen -T_P, T_N-> sr_latch -S_P, S_N->
  4 x predriver -> sst_segment groups (P and N pads) -> pads (cpad) -> channel -> 50 ohm bench receiver
                          T_P, T_N -> 2 x boost_cell (push/pull) --------^
  boost_bias (1/16 replica, bcal trims) -VEQP, VEQN-> boost_cell
```

## Results

Every figure below is from a schematic simulation in ngspice on the ASAP7 BSIM-CMG models, with junction areas, a wire load of cwire on every local net and the corner's resistor and capacitor spread, or from the model built on such simulations where the Source column says so. Nothing analog is laid out yet. The lane, boost, zout, model, energy and return-loss figures come from the CI run of commit b62fd5a (`bash .ci/run` on a clean clone, `signoff run` whole), the lanes with the codes that the RTL's loops found on each corner's own tables and boost code PresetLong (24). Every lane, boost, zout and model figure of that run equals that of the CI run of commit 5973f71 to the printed digit, because the circuits did not change between them. The eyes in doc/plots/eye_lane_tt.png and doc/plots/eye_lane_ss.png are from the run of commit b62fd5a. The boost bench calibrates every run on its own tables. The block figures come from the block benches named in the Run column (`signoff sim signoff/toggletx.toml NAME --corner ...`), as written up in the documents of doc/.

| Figure | Value | Limit | Run | Source |
|---|---|---|---|---|
| Long channel loss at 8 GHz (ladder alone) | 14.25 dB | 14.0 to 14.5 dB | channel, tt | model of the channel (ngspice ac) |
| Short channel loss at 8 GHz (ladder alone) | 4.25 dB | 4.0 to 4.5 dB | channel, tt | model of the channel (ngspice ac) |
| PRBS7 bits compared after settling | 128 | at least 127 | lane, tt, ss and ff | schematic |
| Bit errors, long channel | 0 at tt, ss and ff | 0 | lane | schematic |
| Eye height at the receiver, differential | 141 mV at tt, 140 mV at ss, 149 mV at ff | at least 30 mV at ss | lane | schematic |
| Eye width at the receiver | 0.85 UI at tt, 0.83 UI at ss, 0.87 UI at ff | at least 0.35 UI at ss | lane | schematic |
| Eye height and width with every wire load doubled | 123.7 mV and 0.71 UI at ss, latency 0.99 ns | at least 30 mV, 0.35 UI, at most 3.5 ns (stretch) | lane, ss, wirescale 2 | schematic |
| Model against the lane on eye height (model_error_pct) | 2.9% at tt, 1.7% at ss, 2.1% at ff (0.7% at ss with doubled wires) | at most 20% | lane | model on the schematic characterisation against the schematic |
| Latency, word-clock edge to the pad crossing of the word's first bit | 1.02 ns at tt, 0.97 ns at ss, 1.04 ns at ff | at most 3.5 ns at ss (stretch 2.5 ns) | lane | schematic, with ser16to8 on kit cells |
| Transition bit against the fourth bit of a run of four at the pad, boost code 24 | 4.2 dB at tt, 4.7 dB at ss, 4.1 dB at ff | | lane | schematic |
| Boost switch on-time of the largest bit, shortest to longest | 63.6 to 78.9 ps at tt, 62.8 to 83.6 ps at ss, 63.3 to 75.8 ps at ff (51.8 to 87.8 ps at ss with doubled wires) | at least 56 ps, under about 60 ps at ff (plan) | lane | schematic |
| Toggle width, shortest to longest | 43.5 to 46.9 ps at tt, 33.6 to 41.5 ps at ss, 48.0 to 49.7 ps at ff | | lane | schematic |
| Gap from one toggle's end to the other's start (negative is an overlap) | 15.1 ps at tt, 20.6 ps at ss, 12.4 ps at ff | positive | lane | schematic |
| Spread of the four phases' pad crossings from the UI grid | 0.7 ps at tt, 1.3 ps at ss, 0.7 ps at ff | | lane | schematic, nominal devices |
| Worst setup / hold of the 8:4 to RZ handoff | 34.3 / 20.8 ps at tt, 22.4 / 27.5 ps at ss, 41.1 / 16.6 ps at ff | | lane | schematic |
| S_P to S_N crossing skew, worst | -1.2 ps at tt, -1.6 ps at ss, 1.0 ps at ff | 3 ps budget | lane | schematic |
| S_P to S_N crossing skew in the toggle bench (row latch_crossing_skew) | 0.11 ps at tt, 0.37 ps at ss, 0.32 ps at ff | at most 3 ps | toggle_gen_tb | schematic |
| Largest excursion of the RZ rail that must stay low | 3.9 mV at tt, 3.5 mV at ss, 4.2 mV at ff | | lane | schematic |
| Output impedance at the sweep's codes | 50.0 / 50.1 ohm at tt (83/81) | 45 to 55 ohm after calibration | driver_tb | schematic, codes set by hand |
| Output impedance after calibration, 10 mismatch seeds, both pads and states | 49.01 to 51.11 ohm at tt, 48.52 to 50.50 at tt -1%, 49.09 to 51.12 at tt +1%, 48.72 to 51.02 at ss, 48.25 to 50.49 at ss -1%, 49.21 to 51.55 at ss +1%, 48.60 to 50.45 at ff, 48.03 to 50.25 at ff -1%, 49.29 to 51.19 at ff +1% (rextdev); all 90 seed runs reached ready | 45 to 55 ohm | zout, CI run of commit b62fd5a (doc/zout.md) | schematic, codes from the RTL on each seed's transistor tables |
| Pre-emphasis at boost code 0, worst of nominal and 3 seeds | -0.14 dB at tt, -0.15 dB at ss, -0.16 dB at ff | -0.25 to 0.25 dB | boost | schematic, each run on the logic's codes from its own tables |
| Pre-emphasis at code 31, worst of nominal and 3 seeds | 5.91 dB at tt, 6.29 dB at ss, 5.67 dB at ff, all on seed01 (nominal 6.55, 6.79, 6.54 dB) | at least 6 dB | boost | schematic, each run on the logic's codes from its own tables |
| Monotonic boost steps, fewest (longest ladder of rising codes) | 18 at tt, 20 at ss, 17 at ff | at least 8 | boost | schematic |
| Largest boost step along that ladder | 0.72 dB at tt, 0.67 dB at ss, 0.75 dB at ff | at most 1.0 dB | boost | schematic |
| Pre-emphasis at full code, bcal 15/13 | 7.62 dB at tt, 6.76 dB at ss, 8.32 dB at ff, with the bcal DAC before its 9k unit | | boost_tb | schematic, toggles as narrow as the lane's |
| Boost switch gate on-time, shortest to longest | 62.0 to 74.6 ps at tt, 59.8 to 75.6 ps at ss, 60.5 to 69.2 ps at ff | at least 56 ps, under about 60 ps at ff (plan) | boost_tb on commit 4f15ca9 (doc/notes/boost_on_time_ff.md) | schematic, toggles as narrow as the lane's |
| Boost step against the data crossing | -1.1 ps at tt, 0.6 ps at ss, -1.2 ps at ff (1.4 ps at ss with the passives at 0.85) | within 3 ps (plan) | boost_tb | schematic |
| Comparator trim step at VDD/2, high tap, low tap | 5.63 to 5.92, 10.08 to 10.43, 5.74 to 6.39 mV over tt, ss, ff; 4.75, 8.91, 4.75 mV at ss and 0 C | at least 4.4 mV (3 sigma in 15 codes) | cal_comparator_tb | schematic |
| Comparator offset with mismatch, 10 seeds at tt, VDD/2 / high / low tap | rms 25.3 / 28.1 / 28.3 mV, largest 66.3 mV (11.8 of 15 codes) | inside the trim | comparator bisection of the tables (doc/calibration.md) | schematic |
| Reference taps | within 0.40 mV of 0.18, 0.5 and 0.82 of VDD at tt, ss, ff and the four crossings | | ref_divider_tb | schematic |
| Logic bench: tests, failures, unreachable replicas flagged, unknown outputs after reset | 22, 0, 5, 0 | at least 8, 0, at least 1, 0 | logic | RTL in Icarus and cocotb on the calibration cells' tables |
| Short-channel eye width at 1e-12 at its best boost code, worst of 8 seeds | 0.618 UI at ss (code 0, seed04) | at least 0.22 UI | model, ss | model on the schematic characterisation |
| Long-channel eye width at 1e-12 at its best boost code, worst of 8 seeds | 0.240 UI at ss (code 24, seed04) | at least 0.22 UI | model, ss | model on the schematic characterisation |
| Energy a bit at boost code 31, long channel, every supply of the slice but the bench clocks and word launch | 0.581 pJ (9.29 mW) at tt, 0.588 pJ with every wire load doubled | at most 0.7 pJ at tt | energy, tt, CI run of commit b62fd5a | schematic, block by block in the datasheet |
| Differential return loss of the pads into 100 ohm, 0.1 to 8 GHz, worst | 9.79 dB at tt (at 8 GHz), 27.2 dB at 1 GHz | at least 10 dB (stretch) | rloss, tt, CI run of commit b62fd5a | schematic, driver at the tt codes, both boost cells on the pads |
| Long-channel PRBS eye height over the lane's 128 bits, boost code 0 / 8 / 16 / 24 / 31 | 6.9 / 59.7 / 107.2 / 132.3 / 143.3 mV at ss (bcal 14/13 from the logic) | | model, ss | model on the schematic characterisation |

The lane is a short transistor run of 200 simulated bits (12.56 ns), 128 of them compared: it shows that those bits arrived, not any error rate. The model's statistical eye assumes 0.5 ps rms random jitter and 1 mV rms noise at the receiver, and its 1e-12 widths are estimates from the model, not counts. The 1e-12 widths and jitter and noise figures at ss come from the model bench of the CI run of commit b62fd5a (`signoff run`, 4,637 CPU s with its decks side by side on a loaded machine), with the codes that the RTL found on the corner's own tables (pcode/ncode 101/95, bcal 20/20). The long channel opens at 1e-12 at code 24 with 0.240 UI at the worst of the eight mismatch seeds (seed04), 0.020 UI above its row, because the seeds spread the four phases' pad edges by up to about 12 ps against the 10 ps budget, as measured before the boost cell's unit sources (doc/notes/model_eye_width_seeds.md). The PRBS eye heights by boost code come from the model bench run before the calibration cells were resized (pcode/ncode 99/96, bcal 14/13). The lane runs on the codes that the RTL's loops find on the corner's calibration tables, with PresetLong as its boost code, and compares its eye with the model's PRBS eye over the same bits. Every deck, the lane included, starts the boost bias nodes at their operating point, because from power-up their decoupling charges over several ns at ss (doc/notes/model_lane_gap.md). Every block bench was also run once, outside CI, at four crossings of the specification's ranges (ss at 0 C, ff at 100 C and 0.665 V, passives at 0.85 on ss and 1.15 on ff), and so was the calibrated lane on commit 4f15ca9, which carried its 128 bits without error at each with eyes of 133.2 to 147.3 mV and 0.824 to 0.865 UI. The comparator was resized after its trim step fell short at ss and 0 C, and the reference divider after its peak taps moved with the passives. Every block and the calibrated lane work at every crossing, and the only figure left open there is the overlap of a pull with the next push, listed under boost.on_time on the pending list (doc/crossed_corners.md).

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

At ss the doubled wires cost 17 mV and 0.12 UI of eye and shorten the boost on-time of the largest bit to 51.8 ps, and the 8:4 setup to 11.7 ps. The margin scan (`make margins`, doc/margin_scan.md and doc/plots/margin_scan.png) ran the lane at ss for wire scales 1, 1.5, 2 and 3 on commit 08598ee: 140.3, 138.1 and 123.7 mV of eye at 1, 1.5 and 2, and at 3 the run stopped because its pulse deck found 8 of 105 bits wrong at the pad, as the 8:4 handoff's setup fell to 1.0 ps (doc/notes/lane_wires3x_ss.md).

## Ports of the analog top

tx_analog (spice/tx_analog.sp) holds the data path and the calibration level (spice/calibration.sp: zcal_replica, ref_divider and cal_comparator). The calibration ports follow the data-path ports in the order of the table. swing is not a port, because the driver is built for 4/7 only.

| Port | Direction | Use |
|---|---|---|
| vdd, vss | supply | 0.7 V |
| d0 to d7 | in | half-words from ser16to8, launched on the falling edge of ck2 |
| ck2, ck2b | in | 2 GHz clock, differential |
| ck4_0, ck4_90, ck4_180, ck4_270 | in | quadrature 4 GHz clocks |
| pcode0 to pcode6, ncode0 to ncode6 | in | pull-up and pull-down leg enables, static |
| boost0 to boost4 | in | boost code, static |
| bcalp0 to bcalp4, bcaln0 to bcaln4 | in | live boost bias codes |
| txp, txn | out | pads; cpad is placed by the bench |
| cal_en | in | high while calibrating; low turns off every replica leg, the divider and the idle branch of the boost bias |
| cal_step0 to cal_step2 | in | calibration step (doc/calibration.md), 7 is idle |
| rep_pcode0 to rep_pcode6, rep_ncode0 to rep_ncode6 | in | search codes of the replica |
| cmp_clk | in | comparator strobe |
| cmp_out | out | comparator decision, held between strobes |
| cmp_trim0 to cmp_trim4 | in | comparator offset trim, 16 is the zero |
| rep_bcalp0 to rep_bcalp4, rep_bcaln0 to rep_bcaln4 | in | bias codes of the branches that are not live |
| bias_swap | in | which boost_bias branch is live |
| rext | inout | external 800 ohm reference to ground |

tx_digital (rtl/tx_digital.sv) holds ser16to8 and its word-clock divider, the register block, the bring-up sequencer with the calibration searches, the comparator synchroniser and the PRBS7 generator and checker. Its ports and registers are in doc/logic.md.

ser16to8 (rtl/ser16to8.sv) makes the word clock as ck2 divided by two and captures each word on the ck2 edge half a word clock after the word-clock edge that launched it. The word clock lags ck2 by about 160 ps at tt in the lane and up to 234 ps at ss, because one kit flip-flop drives the whole word-clock net. The lane bench and the ser16to8 bench launch each word from kit latches (DHLx1) that are open while the word clock is high, and the words change only while it is low.

## Codes of the lane

The lane finds its own codes. It writes the corner's calibration tables from transistor runs of the calibration cells (benches/calibration_tables.py), runs the RTL's searches on them in Icarus (benches/logic.py), and sets the boost code to PresetLong of rtl/tx_presets_pkg.sv, which the preset sweep (`make presets`) writes from the model's statistical eye at ss.

| Corner | pcode, ncode | bcal_p, bcal_n | boost |
|---|---|---|---|
| tt | 85, 81 | 12, 12 | 24 |
| ss | 101, 95 | 20, 20 | 24 |
| ff | 72, 69 | 9, 9 | 24 |

These are the codes of the lane runs in the CI run of commit b62fd5a. swing is fixed at 4/7 in the driver. PresetLong is 24 and PresetShort is 0, from the preset sweep on the boost cell of unit sources (doc/model.md): code 24 gives the widest long-channel eye at 1e-12 at the worst of the eight seeds, and code 0 the widest short-channel one.

## Tools the project needs

The project is checked by `signoff`, the project's sign-off command, which must be installed on the machine. Only a run whose last line reads SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has every failure on the pending list (signoff/pending), which CI prints. The project also uses ngspice 45 with OSDI, xschem, Yosys, Icarus Verilog 13, the ASAP7 kit under PDK_ROOT and the ASAP7 Liberty of OpenROAD-flow-scripts, all as installed on the chip machine image, and the Python packages pinned in requirements.txt, among them cocotb 2.1.0 with find_libpython for the logic bench.

## Set-up and commands

On a fresh machine two commands do all the set-up:

| Command | What it does |
|---|---|
| `bash .ci/run` | installs the packages and runs `make check`: builds every leaf netlist with xschem, synthesises ser16to8 onto ASAP7 cells, runs the unit tests, the Icarus bench of ser16to8 and the logic's cocotb cases, runs `signoff run signoff/toggletx.toml` whole and prints the pending list |
| `make lane` | the main job: builds what it needs and runs the transistor lane at typical through `signoff sim`, printing bits checked, bit errors, eye height and width, latency, boost on-time, pad transition ratio and CPU time, and writing doc/plots/eye_lane_tt.png |

Other targets: `make cells`, `make rtl`, `make rtl-test`, `make rtl-bench` (ser16to8 on transistors through `signoff sim` at tt, ss and ff), `make logic` (cocotb cases, Icarus reset test and a generic synthesis of tx_digital), `make test`, `make margins` (the lane at ss for wire scales 1, 1.5, 2 and 3, not in CI, about 30 minutes on 8 cores) and `make plots` (the datasheet's plots from a whole signoff run). A bench runs with `signoff sim signoff/toggletx.toml NAME --corner tt`, where NAME is one of clkbuf_tb, mux2_latched_tb, rz_flop_tb, toggle_gen_tb, sr_latch_tb, driver_tb, boost_tb, zcal_replica_tb, cal_comparator_tb, ref_divider_tb, boost_bias_tb, ser16to8_tb, channel, lane, model, zout, boost, energy, rloss and logic. The model bench characterises the slice at a corner into the link model and prints its figures (doc/model.md). `python3 benches/calibration_tables.py --corner tt --out FILE` writes one corner's calibration tables, and `python3 benches/logic.py --codes FILE` runs the RTL's calibration on them.

## Pending

The pending list (signoff/pending, printed at the end of every CI run) holds every row that is not met, with its reason, and the parts of the plan not built yet. In short:

- Met on the schematic: both channel rows, every PRBS row at tt, ss and ff, eye height and width at ss, latency (and the stretch row), model_agreement at tt, ss and ff, model_eye_width and model_short_eye_width at ss, model_jitter, model_noise, output_impedance and output_impedance_seeds at tt, ss and ff and both rext ends, boost_zero, boost_steps and boost_step_size at tt, ss and ff, boost_max at ss, the three rows with doubled wires at ss, energy at tt, the four logic rows and the project row latch_crossing_skew. Three faults of the specification are planted and caught (doc/faults.md): a code-override slip in the sequencer, caught by the logic bench, an NMOS-only pass gate in sr_latch, caught by latch_crossing_skew, and an rvt pull-up in one leg of toggle_gen, caught by model_eye_width.
- Missed with its figure: boost_max at tt and ff on one mismatch seed (5.90 and 5.67 dB against 6 dB), with five attempts recorded, and the stretch row return_loss at tt (9.79 dB against 10 dB), with no attempt yet (doc/notes/rloss_deck_saved_nothing.md, review case R9).
- Not built yet: the OpenROAD flow (nine rows), the swing settings other than 4/7 and the layout fault. The lane's cost is 0.69 to 0.72 of the first lane's CPU seconds a simulated bit, against one half (three attempts recorded). The plan's ceiling of about 60 ps on the boost on-time at ff is missed as well (63.3 to 75.8 ps in the ff lane), with three attempts recorded (doc/notes/boost_on_time_ff.md).

## Run time

The lane simulates 200 bits (12.56 ns), 128 of them compared, with one ngspice thread a corner. It waits for the measured latency instead of the 3.5 ns bound, launches words from kit latches on the word clock, runs on KLU, leaves out the calibration level, which is idle with cal_en low (it runs tx_datapath), and takes its bench clocks from smooth sources that set no breakpoints. Started together with the first lane at tt on one machine it took 606 against 1,097 CPU s (0.55), or 3.02 against 4.35 CPU s a simulated bit (0.69), and in a second pair 719 against 1,265 CPU s (0.57, or 0.72 a bit), short of the one half aimed for (doc/notes/lane_cost.md).

CPU seconds and wall time of each bench in the CI run of commit b62fd5a (`bash .ci/run` on a clean clone with an empty HOME, on an 8-core machine), against its limit in the configuration. signoff ran eight benches at once, and the lane, model and boost benches run several ngspice each, so up to about 20 simulations shared the 8 cores and the CPU seconds are those of a loaded machine.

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

The limits are at least twice the slowest run measured in this run and in the second CI run below, where the slowest zout run took 825 s, so the zout limit was raised from 20 to 30 minutes. A fault runs its row in a copy of the project, and the model fault reruns the model bench at ss, which took 1,130 s in this run. It took 44 minutes when the model ran its decks two at a time, against the 60 minutes that signoff gives a fault run by default, so the configuration sets patience to 2, which doubles every time-out.

The CI run of commit b62fd5a passed in 4,393 s of wall time (73 min) and 25,522 CPU s, against the specification's aim of 30 minutes, which stays open on the pending list as ci.wall_time. The build and the unit tests took about 420 s, the `signoff run` spec group 2,842 s, ending OPEN on the rows of the pending list only, and the faults group 1,131 s, catching all three faults. The CI run of commit 5973f71 had taken 6,696 s, and the next submission did not finish within the 7,200 s that CI is given. The difference comes from a shorter bias-code deck in the calibration tables and from running the decks of the model, lane and boost benches side by side (doc/notes/ci_wall_time.md). The commits after b62fd5a change documents, the generated plots, the zout limit and other limits' comments, one unit test, which now checks the model's worker processes on stand-in eyes in 0.1 s instead of statistical eyes, and an unused parameter of the energy bench. `make test` passed on a clean clone of commit 879ef39 (394 tests), and the energy bench ran at tt on commit 206e3c9 with the same figures. A second whole CI run, of commit e333724, passed in 4,577 s (76 min): 3,024 s of spec group, again OPEN on the pending rows only, and 1,158 s of faults group with all three faults caught, so two runs of the same work differed by 4% in wall time. After it, the ngspice calls of the lane, slice and energy decks became one shared function, the zout limit went to 30 minutes and documents changed. On those commits `make test` passed on a clean clone (396 tests, commit 006ed27), and the lane and the energy bench at tt (commit a7b9545) read the same figures as in the CI runs. No whole CI run of them was made.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | xschem leaf schematics and the primitive symbols (prim/) |
| spice/ | levels above the leaves, calibration level, channels, word launch |
| rtl/ | SystemVerilog of tx_digital and ser16to8 |
| benches/ | ngspice decks, the lane, model, logic, zout, boost and energy benches, the calibration tables generator, mismatch seeds, sweeps, the margin scan and the measurement code |
| model/ | link model, calibration tables reader, power budget, channel analysis and plots (doc/model.md) |
| flow/ | synthesis of ser16to8 and its conversion to a transistor netlist |
| tests/ | unit tests, the cocotb bench (logic/), the Icarus benches, cases/ and planted faults (faults/) |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | datasheet, design review, block documents, code sweeps, design notes and plots |
