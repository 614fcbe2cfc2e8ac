# toggletx

toggletx is a 16 Gb/s NRZ transmitter slice, hard IP on the ASAP7 predictive FinFET kit at 0.7 V. It takes a 16-bit word at 1 GHz and drives a 50 ohm differential pad pair. After a 16:8 stage in RTL and a static 8:4 mux, the serialisation is done by toggling. Four quarter-rate bits become dual-rail return-to-zero data in sense-amplifier flip-flops on quadrature 4 GHz clocks, a toggle generator turns adjacent RZ bits into one-UI pulses T_P and T_N, and an SR latch holds the full-rate bit. The same toggles switch a push/pull boost current into the pads for the transition bit, which gives 2-tap pre-emphasis on a segmented series-terminated driver with no second serialiser and no pulse generator. The slice calibrates its driver impedance, comparator offsets and boost bias against an external resistor with its own logic.

```
word[15:0] -> ser16to8 (RTL on kit cells) -d[7:0]-> 4 x mux2_latched (ck2)
  -q[3:0]-> 4 x rz_flop (ck4 0/90/180/270) -rz_p, rz_n-> toggle_gen -T_P, T_N-> sr_latch -S_P, S_N->
  4 x predriver -> sst_segment groups (P and N pads) -> pads (cpad) -> channel -> 50 ohm bench receiver
                          T_P, T_N -> 2 x boost_cell (push/pull) --------^
  boost_bias (1/16 replica, bcal trims) -VEQP, VEQN-> boost_cell
```

## Results

Every figure below is from a schematic simulation in ngspice on the ASAP7 BSIM-CMG models, with junction areas, a wire load of cwire on every local net and the corner's resistor and capacitor spread, or from the model built on such simulations, or from the routed layout of the logic, as the Source column says. Nothing analog is laid out yet. Where the Run column names only a bench, the figure comes from the whole run of commit c62ff88 (`bash .ci/run` on a clean clone, `signoff run` whole, SIGNOFF PASS), as do the eyes in doc/plots/eye_lane_tt.png and doc/plots/eye_lane_ss.png and the bathtub in doc/plots/bathtub_model_ss.png. The other rows name their own run, and the block documents of doc/ write them up. The history of the runs is in [Verification](doc/verification.md).

| Figure | Value | Limit | Run | Source |
|---|---|---|---|---|
| Long channel loss at 8 GHz (ladder alone) | 14.25 dB | 14.0 to 14.5 dB | channel, tt | model of the channel (ngspice ac) |
| Short channel loss at 8 GHz (ladder alone) | 4.25 dB | 4.0 to 4.5 dB | channel, tt | model of the channel (ngspice ac) |
| PRBS7 bits compared after settling | 128 of 200 simulated | at least 127 | lane, tt, ss and ff | schematic |
| Bit errors, long channel | 0 at tt, ss and ff | 0 | lane | schematic |
| Eye height at the receiver, differential | 134.7 mV at tt, 133.3 mV at ss, 140.3 mV at ff | at least 30 mV at ss | lane | schematic |
| Eye width at the receiver | 0.84 UI at tt, 0.82 UI at ss, 0.86 UI at ff | at least 0.35 UI at ss | lane | schematic |
| Eye height and width with every wire load doubled | 124.3 mV and 0.72 UI at ss, latency 1.10 ns | at least 30 mV, 0.35 UI, at most 3.5 ns (stretch) | lane, ss, wirescale 2 | schematic |
| Model against the lane on eye height (model_error_pct) | 3.6% at tt, 2.7% at ss, 2.4% at ff | at most 20% | lane | model on the schematic characterisation against the schematic |
| Latency, word-clock edge to the pad crossing of the word's first bit | 1.09 ns at tt, ss and ff | at most 3.5 ns at ss (stretch 2.5 ns) | lane | schematic, with ser16to8 on kit cells |
| Transition bit against the fourth bit of a run of four at the pad, boost code 24 | 3.9 dB at tt, 4.3 dB at ss, 3.8 dB at ff | | lane | schematic |
| Boost switch on-time of the largest bit, shortest to longest | 63.5 to 79.0 ps at tt, 62.8 to 83.6 ps at ss, 63.2 to 75.7 ps at ff (52.3 to 87.7 ps at ss with doubled wires) | at least 56 ps, under about 60 ps at ff (plan) | lane | schematic |
| Toggle width, shortest to longest | 43.5 to 46.9 ps at tt, 33.7 to 41.5 ps at ss, 48.0 to 49.7 ps at ff | | lane | schematic |
| Gap from one toggle's end to the other's start (negative is an overlap) | 15.1 ps at tt, 20.6 ps at ss, 12.3 ps at ff | positive | lane | schematic |
| Spread of the four phases' pad crossings from the UI grid | 0.8 ps at tt, 1.2 ps at ss, 0.7 ps at ff | | lane | schematic, nominal devices |
| Worst setup / hold of the 8:4 to RZ handoff | 34.2 / 20.8 ps at tt, 22.4 / 27.6 ps at ss, 41.1 / 16.6 ps at ff | | lane | schematic |
| S_P to S_N crossing skew, worst | 1.3 ps at tt, 1.7 ps at ss, 1.0 ps at ff | 3 ps budget | lane | schematic |
| S_P to S_N crossing skew in the toggle bench (row latch_crossing_skew) | 0.11 ps at tt, 0.37 ps at ss, 0.32 ps at ff | at most 3 ps | toggle_gen_tb | schematic |
| Largest excursion of the RZ rail that must stay low | 3.9 mV at tt, 3.5 mV at ss, 4.2 mV at ff | | lane | schematic |
| Output impedance at the sweep's codes | 50.0 / 50.1 ohm at tt (83/81) | 45 to 55 ohm after calibration | driver_tb, by hand | schematic, codes set by hand |
| Output impedance after calibration, 10 mismatch seeds, both pads and states | 49.01 to 50.52 ohm at tt, 48.44 to 50.04 at tt -1%, 49.09 to 51.14 at tt +1%, 48.97 to 50.77 at ss, 48.60 to 50.24 at ss -1%, 49.47 to 51.30 at ss +1%, 48.55 to 50.48 at ff, 48.07 to 49.76 at ff -1%, 49.25 to 50.62 at ff +1% (rextdev), and all 90 seed runs reached ready | 45 to 55 ohm | zout (*Calibrated output impedance*) | schematic, codes from the RTL on each seed's transistor tables |
| Pre-emphasis at boost code 0, worst of nominal and 3 seeds | -0.14 dB at tt, -0.20 dB at ss, -0.16 dB at ff | -0.25 to 0.25 dB | boost | schematic, each run on the logic's codes from its own tables |
| Pre-emphasis at code 31, worst of nominal and 3 seeds | 6.34 dB at tt (seed01), 6.54 dB at ss (nominal), 6.10 dB at ff (seed01), every run in the datasheet | at least 6 dB, and 6.2 dB on every seed (plan) | boost | schematic, each run on the logic's codes from its own tables |
| Monotonic boost steps, fewest (longest ladder of rising codes) | 18 at tt, 20 at ss, 18 at ff | at least 8 | boost | schematic |
| Largest boost step along that ladder | 0.74 dB at tt, 0.69 dB at ss, 0.77 dB at ff | at most 1.0 dB | boost | schematic |
| Pre-emphasis at full code, bcal 15/13 | 7.62 dB at tt, 6.76 dB at ss, 8.32 dB at ff, with the bcal DAC before its 9k unit | | boost_tb, by hand | schematic, toggles as narrow as the lane's |
| Boost switch gate on-time, shortest to longest | 62.0 to 74.6 ps at tt, 59.8 to 75.6 ps at ss, 60.5 to 69.2 ps at ff | at least 56 ps, under about 60 ps at ff (plan) | boost_tb on commit 4f15ca9 (design note *Boost on-time at ff*) | schematic, toggles as narrow as the lane's |
| Boost step against the data crossing | -1.1 ps at tt, 0.6 ps at ss, -1.2 ps at ff (1.4 ps at ss with the passives at 0.85) | within 3 ps (plan) | boost_tb, by hand | schematic |
| Comparator trim reach from the zero code, smallest of both ways at VDD/2, high tap (fine unit) and low tap | 150.1 mV at tt, 163.8 at ss, 146.6 at ff, 137.2 at ss and 0 C | at least 130.3 mV (4.5 sigma of 28.94 mV) | cal_comparator_tb | schematic |
| Comparator trim step at VDD/2, high tap (fine unit), low tap, two codes either side of the zero code | 3.63 to 3.69, 4.92 to 5.10, 5.98 to 6.57 mV over tt, ss, ff, and 3.22, 4.28, 5.16 mV at ss and 0 C, monotonic over all 64 codes, largest single high-tap step 6.95 mV (codes 0 and 1 at ss) | high tap under 8 mV | cal_comparator_tb, and trim_sweep on commit cab54c3 | schematic |
| Comparator offset with mismatch, 10 seeds at tt, ss, ff and ss 0 C, VDD/2 / high / low tap | rms at most 25.2 / 28.9 / 27.2 mV, largest 69.7 mV (seed06, high tap, ss), on the six-bit cell | inside the trim | benches/comparator_seeds.py on commit bf476d7 (*Calibration cells*) | schematic |
| Reference taps | within 0.40 mV of 0.18, 0.5 and 0.82 of VDD at tt, ss, ff and the four crossings | | ref_divider_tb, by hand | schematic |
| Logic bench: tests, failures, unreachable replicas flagged, unknown outputs after reset | 24, 0, 5, 0 | at least 8, 0, at least 1, 0 | logic | RTL in Icarus and cocotb on the calibration cells' tables |
| Short-channel eye width at 1e-12 at its best boost code, worst of 8 seeds | 0.614 UI at ss (code 0, seed04) | at least 0.22 UI | model, ss | model on the schematic characterisation |
| Long-channel eye width at 1e-12 at its best boost code, worst of 8 seeds | 0.252 UI at ss (code 24, seed04) | at least 0.22 UI | model, ss | model on the schematic characterisation |
| Energy a bit at boost code 31, long channel, every supply of the slice but the bench clocks and word launch | 0.569 pJ (9.11 mW) at tt, 0.576 pJ with every wire load doubled | at most 0.7 pJ at tt | energy, tt | schematic, block by block in the datasheet |
| Differential return loss of the pads into 100 ohm, 0.1 to 8 GHz, worst | 9.79 dB at tt (at 8 GHz), 27.2 dB at 1 GHz | at least 10 dB (stretch) | rloss, tt | schematic, driver at the tt codes, both boost cells on the pads |
| Routed tx_digital, worst setup / hold slack at slow, 5% derate | 22.8 / 41.4 ps | at least 0 | flow | layout of the logic (stock OpenROAD flow, asap7, low-threshold cells) |
| Routed tx_digital, worst setup / hold slack at fast, 5% derate | 90.5 / 20.7 ps | at least 0 | flow | layout of the logic |
| Routed tx_digital, word capture as timed | setup at the ck2 edge 500 ps after the launching word-clock edge, hold at that launching edge | as the RTL captures (unit test) | flow | layout of the logic |
| Routed tx_digital, max slew, max capacitance and max fanout violators (fanout limit 32) | 0, 0 and 0 at slow and at fast | 0 | flow | layout of the logic |
| Routed tx_digital, detailed-route and antenna violations | 0 and 0 | 0 | flow | layout of the logic |
| Routed tx_digital, clock periods as timed | 0.5 ns (ck2), 1.0 ns (word clock) | at most 0.5 and 1.0 ns | flow | layout of the logic |
| Routed tx_digital, power at tt in traffic | 105.0 uW (6.6 fJ a bit), 1,133 uW during a PRBS check | | flow | layout of the logic, OpenROAD report_power |
| Long-channel PRBS eye height over the lane's 128 bits, boost code 0 / 8 / 16 / 24 / 31 | 6.9 / 59.7 / 107.2 / 132.3 / 143.3 mV at ss (bcal 14/13 from the logic) | | model bench at ss before the calibration cells were resized | model on the schematic characterisation |

The lane is a short transistor run of 200 simulated bits (12.56 ns), 128 of them compared. It shows that those bits arrived, not any error rate. The lane runs on the codes that the RTL's loops find on the corner's calibration tables, with PresetLong as its boost code, and compares its eye with the model's PRBS eye over the same bits.

The model's statistical eye assumes 0.5 ps rms random jitter and 1 mV rms noise at the receiver, and its 1e-12 widths are estimates from the model, not counts. At ss it runs on the codes that the RTL found on the corner's own tables (pcode/ncode 97/96, bcal 15/19). The long channel opens at 1e-12 at code 24 with 0.252 UI at the worst of the eight mismatch seeds (seed04), 0.032 UI above its row, with the seed decks at PresetLong (design note *Seed decks at the long channel's preset*). The margin is small because the seeds spread the four phases' pad edges by up to about 12 ps against the 10 ps budget, as measured before the boost cell's unit sources (design note *Long channel closed at 1e-12 by three mismatch seeds*), and the model does not yet take each seed's own pulses or its edges by polarity (pending).

## Set-up and commands

On a fresh machine two commands do all the set-up:

| Command | What it does |
|---|---|
| `bash .ci/run` | installs the packages and runs `make check`, which builds every leaf netlist with xschem, synthesises ser16to8 onto ASAP7 cells, runs the unit tests, the Icarus bench of ser16to8 and the logic's cocotb cases, then runs `signoff run signoff/toggletx.toml` whole and prints the pending list |
| `make lane` | the main job, which builds what it needs, runs the transistor lane at typical through `signoff sim` and prints the lane bench's own figures (bits checked, bit errors, eye height and width, latency, boost on-time, pad transition ratio, codes and CPU time), and writes doc/plots/eye_lane_tt.png. signoff's own row table stays in build/lane.log, because `signoff sim --corner tt` judges every lane row at tt, the ss rows and the rows with doubled wires among them |

The other targets are:

| Target | What it does |
|---|---|
| `make cells` | netlists every leaf schematic with xschem |
| `make rtl` | synthesises ser16to8 onto kit cells and converts it to a transistor netlist |
| `make rtl-test` | runs the Icarus bench of ser16to8 on the RTL and the synthesised netlist |
| `make rtl-bench` | runs ser16to8 on transistors through `signoff sim` at tt, ss and ff |
| `make logic` | runs the cocotb cases, the Icarus reset test and a generic synthesis of tx_digital |
| `make test` | runs the unit tests |
| `make presets` | writes PresetLong and PresetShort into rtl/tx_presets_pkg.sv from the model's statistical eye at ss (not in CI, about 40 minutes) |
| `make margins` | runs the lane at ss for wire scales 1, 1.5, 2 and 3 (not in CI, about 30 minutes on 8 cores) |
| `make plots` | draws the datasheet's plots from a whole signoff run |

A single bench runs with `signoff sim signoff/toggletx.toml NAME --corner tt`, where NAME is one of clkbuf_tb, mux2_latched_tb, rz_flop_tb, toggle_gen_tb, sr_latch_tb, driver_tb, boost_tb, zcal_replica_tb, cal_comparator_tb, ref_divider_tb, boost_bias_tb, ser16to8_tb, channel, lane, model, zout, boost, energy, rloss, logic and flow (the logic's OpenROAD flow). The model bench characterises the slice at a corner into the link model and prints its figures (*Link model*). `python3 benches/calibration_tables.py --corner tt --out FILE` writes one corner's calibration tables, and `python3 benches/logic.py --codes FILE` runs the RTL's calibration on them. `python3 benches/trim_sweep.py --corner ss --temp 0 --level mid --out FOLDER` bisects the comparator's offset at every trim code of one level and says whether it falls with every code.

## Tools the project needs

The project is checked by `signoff`, the project's sign-off command, which must be installed on the machine. Only a run whose last line reads SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has every failure on the pending list, which CI prints. The project also needs the following, all as installed on the chip machine image except the Python packages:

- ngspice 45 with OSDI
- xschem
- Yosys
- Icarus Verilog 13
- OpenROAD and OpenROAD-flow-scripts with the asap7 platform, under FLOW_HOME, and OpenSTA (`sta`), which the word capture test runs on the synthesised logic
- KLayout, whose Python module in $PYTHON_EXE draws the routed block for `make flow-plot`
- the ASAP7 kit under PDK_ROOT
- the Python packages pinned in requirements.txt, among them cocotb 2.1.0 with find_libpython for the logic bench

## Pending

Every row that is not met, with its reason, and every part of the plan that is not built yet stands on the pending list (signoff/pending), which CI prints at the end of every run. In short:

- The stretch row return_loss reads 9.79 dB at tt against 10 dB, with no attempt yet (review case R9).
- The swing settings other than 4/7 are not built, nor are the fixes of review cases R11, R12, R16 and R17 (the model's edges by polarity and each seed's own pulses and pattern) and the phase spread of the toggle path.
- Full code reads 6.10 dB on one seed at ff against the plan's 6.2 dB on every seed (boost_max's 6 dB is met at every corner), and the boost switch gates stay on 48.9 ps at worst over the eight model seeds at ss against the plan's 56 ps, with no fix built yet.
- The plan's ceiling of about 60 ps on the boost on-time at ff and its aim of half the first lane's CPU seconds a simulated bit are missed, with three attempts recorded each.
- The whole CI run of commit c62ff88 took 26.3 minutes on this 8-core machine, inside the specification's aim of 30 minutes, but earlier trees took 1.6 to 1.8 times as long on other machines of the same kind, so the aim is met only on the faster ones (ci.wall_time).

## Ports of the analog top

tx_analog (spice/tx_analog.sp) holds the data path and the calibration level (spice/calibration.sp, with zcal_replica, ref_divider and cal_comparator). The calibration ports follow the data-path ports in the order of the table. swing is not a port, because the driver is built for 4/7 only.

| Port | Direction | Use |
|---|---|---|
| vdd, vss | supply | 0.7 V |
| d0 to d7 | in | half-words from ser16to8, launched on the falling edge of ck2 |
| ck2, ck2b | in | 2 GHz clock, differential |
| ck4_0, ck4_90, ck4_180, ck4_270 | in | quadrature 4 GHz clocks, each one UI after the one before. ck4_0 must rise 60 ps (about one UI) after ck2 rises, as the lane bench drives it (mid-swing to mid-swing at the sources, every clock from a source behind 100 ohm with edges of 15 ps from 10 to 90%). The worst setup and hold of the 8:4 to RZ handoff under *Results*, and with doubled wires under *Margins* in the datasheet, are the margin around that phase: an earlier ck4 spends the setup and a later one the hold. With ck4_0 aligned to ck2, the 8:4 handoff takes the wrong half-word and bits are lost. |
| pcode0 to pcode6, ncode0 to ncode6 | in | pull-up and pull-down leg enables, static |
| boost0 to boost4 | in | boost code, static |
| bcalp0 to bcalp4, bcaln0 to bcaln4 | in | live boost bias codes |
| txp, txn | out | pads (cpad is placed by the bench) |
| cal_en | in | high while calibrating, and low turns off every replica leg, the divider and the idle branch of the boost bias |
| cal_step0 to cal_step2 | in | calibration step (*Calibration cells*), 7 is idle |
| rep_pcode0 to rep_pcode6, rep_ncode0 to rep_ncode6 | in | search codes of the replica |
| cmp_clk | in | comparator strobe |
| cmp_out | out | comparator decision, held between strobes |
| cmp_trim0 to cmp_trim5 | in | comparator offset trim, 32 is the zero |
| cmp_range | in | fine trim unit, set for the high trim |
| rep_bcalp0 to rep_bcalp4, rep_bcaln0 to rep_bcaln4 | in | bias codes of the branches that are not live |
| bias_swap | in | which boost_bias branch is live |
| rext | inout | external 800 ohm reference to ground |

tx_digital (rtl/tx_digital.sv) holds ser16to8 and its word-clock divider, the register block, the bring-up sequencer with the calibration searches, the comparator synchroniser and the PRBS7 generator and checker. Its pins and registers are in the datasheet and in *tx_digital*.

ser16to8 (rtl/ser16to8.sv) makes the word clock as ck2 divided by two and captures each word one ck2 cycle after the word-clock edge that launched it, on the ck2 edge at which the word clock falls. In the routed block the word clock has its own tree, and on low-threshold cells the word paths meet setup at slow by 31 ps (*Layout flow of tx_digital*). The word clock lags ck2 by about 160 ps at tt in the lane and up to 234 ps at ss, because one kit flip-flop drives the whole word-clock net. The lane bench and the ser16to8 bench launch each word from kit latches (DHLx1) that are open while the word clock is high, so the words change only while it is low.

## Codes of the lane

The lane finds its own codes. It writes the corner's calibration tables from transistor runs of the calibration cells (benches/calibration_tables.py), runs the RTL's searches on them in Icarus (benches/logic.py), and sets the boost code to PresetLong of rtl/tx_presets_pkg.sv, which the preset sweep (`make presets`) writes from the model's statistical eye at ss.

| Corner | pcode, ncode | bcal_p, bcal_n | boost |
|---|---|---|---|
| tt | 82, 82 | 10, 12 | 24 |
| ss | 97, 96 | 15, 19 | 24 |
| ff | 69, 69 | 8, 8 | 24 |

These are the codes of the lane runs in the whole run of commit c62ff88, the same as in the whole run of commit 037a41c. swing is fixed at 4/7 in the driver. PresetLong is 24 and PresetShort is 0, from the preset sweep on the boost cell of unit sources (*Link model*). Code 24 gives the widest long-channel eye at 1e-12 at the worst of the eight seeds, and code 0 the widest short-channel one.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | xschem leaf schematics and the primitive symbols (prim/) |
| spice/ | levels above the leaves, calibration level, channels, word launch |
| rtl/ | SystemVerilog of tx_digital and ser16to8 |
| benches/ | ngspice decks, the lane, model, logic, zout, boost and energy benches, the calibration tables generator, mismatch seeds, sweeps, the margin scan, the measurement code, and the CPU slots that hold every simulation to one a core |
| model/ | link model, calibration tables reader, power budget, channel analysis and plots |
| flow/ | synthesis of ser16to8 and its conversion to a transistor netlist, and the logic's OpenROAD flow |
| tests/ | unit tests, the cocotb bench (logic/), the Icarus benches, cases/ and planted faults (faults/) |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | datasheet, design review, verification, block documents, code sweeps, design notes and plots |
