# toggletx datasheet

toggletx is a 16 Gb/s NRZ transmitter slice for the ASAP7 predictive FinFET kit at 0.7 V. It takes a 16-bit word at 1 GHz and drives a 50 ohm differential pad pair. The serialiser works by toggling: four quarter-rate bits become return-to-zero pulses on quadrature 4 GHz clocks, a toggle generator turns each pair of adjacent bits into a one-UI pulse on T_P or T_N, and an SR latch holds the full-rate bit. The same toggles switch a push/pull current into the pads for the transition bit, which gives 2-tap pre-emphasis with no second serialiser. The slice calibrates its own driver impedance, comparator offsets and boost bias with its own logic.

Every figure below says where it comes from. "Schematic" means an ngspice transient or ac run of the xschem schematics on the ASAP7 BSIM-CMG models, with junction areas, a wire load of cwire on every local net and the corner's resistor and capacitor spread. "Model" means the link model in Python built on such runs. Nothing analog is laid out, and no figure comes from an extracted layout.

## Features

- 16 Gb/s NRZ from 16-bit words at 1 GHz, 2 GHz and quadrature 4 GHz clocks
- Segmented source-series-terminated driver, 7-bit pull-up and pull-down codes, 50 ohm after calibration
- 2-tap current-boost pre-emphasis, 5-bit code, driven by the serialiser's own toggles
- On-chip calibration against an external 800 ohm resistor: comparator trims at three levels, driver codes, and boost bias codes on a spare bias branch that takes over at lock
- Restart under traffic without disturbing the live driver codes and bias
- Boost presets for a long (14.25 dB at 8 GHz) and a short (4.25 dB) channel
- PRBS7 generator and checker, register block of eight 32-bit registers

## Block diagram

```
word[15:0] -> ser16to8 (RTL on kit cells) -d[7:0]-> 4 x mux2_latched (ck2)
  -q[3:0]-> 4 x rz_flop (ck4 0/90/180/270) -rz_p, rz_n-> toggle_gen -T_P, T_N-> sr_latch -S_P, S_N->
  4 x predriver -> sst_segment groups (P and N pads) -> pads (cpad) -> channel
                          T_P, T_N -> 2 x boost_cell (push/pull) --------^
  boost_bias (two branches a side, bcal codes) -VEQP, VEQN-> boost_cell
  calibration level: zcal_replica, ref_divider, cal_comparator <-> tx_digital (sequencer, searches)
```

## Pins of tx_analog

| Pin | Direction | Use |
|---|---|---|
| vdd, vss | supply | 0.7 V |
| d0 to d7 | in | half-words from ser16to8, launched on the falling edge of ck2 |
| ck2, ck2b | in | 2 GHz clock, differential |
| ck4_0, ck4_90, ck4_180, ck4_270 | in | quadrature 4 GHz clocks, each one UI after the one before. ck4_0 must rise 60 ps (about one UI) after ck2 rises, as the lane bench drives it (mid-swing to mid-swing at the sources, every clock from a source behind 100 ohm with edges of 15 ps from 10 to 90%). The 8:4 setup and hold of *Margins* are the margin around that phase: an earlier ck4 spends the setup and a later one the hold, at worst 22.4 ps of setup at ss and 16.6 ps of hold at ff, and 11.6 ps of setup at ss with doubled wires (whole run of commit c62ff88, schematic). With ck4_0 aligned to ck2, the 8:4 handoff takes the wrong half-word and bits are lost. |
| pcode0 to pcode6, ncode0 to ncode6 | in | pull-up and pull-down leg enables, static |
| boost0 to boost4 | in | boost code, static |
| bcalp0 to bcalp4, bcaln0 to bcaln4 | in | live boost bias codes |
| txp, txn | out | pads |
| cal_en | in | high while calibrating; low turns off every replica leg, the divider and the idle bias branch |
| cal_step0 to cal_step2 | in | calibration step, 7 is idle |
| rep_pcode0 to rep_pcode6, rep_ncode0 to rep_ncode6 | in | search codes of the replica |
| cmp_clk | in | comparator strobe |
| cmp_out | out | comparator decision, held between strobes |
| cmp_trim0 to cmp_trim5 | in | comparator offset trim, 32 is the zero |
| cmp_range | in | fine trim unit, set for the high trim |
| rep_bcalp0 to rep_bcalp4, rep_bcaln0 to rep_bcaln4 | in | bias codes of the branches that are not live |
| bias_swap | in | which bias branch is live |
| rext | inout | external 800 ohm reference to ground |

## Pins of tx_digital

| Pin | Direction | Width | Use |
|---|---|---|---|
| ck2_i | in | 1 | 2 GHz clock |
| rst_ni | in | 1 | asynchronous reset, active low |
| word_i | in | 16 | core word, launched on the rising edge of wclk_o |
| loopback_i | in | 16 | word for the PRBS checker, sampled on wclk_o |
| wclk_o | out | 1 | word clock, ck2 divided by two |
| d_o | out | 8 | half-words to the 8:4 mux, launched on the falling edge of ck2 |
| reg_addr_i, reg_we_i, reg_wdata_i | in | 3, 1, 32 | register write, taken on the rising edge of wclk_o |
| reg_rdata_o | out | 32 | register at reg_addr_i, one word clock later |
| cmp_out_i | in | 1 | comparator decision, asynchronous |
| cal_en_o | out | 1 | calibration blocks and the idle bias branch powered |
| cal_step_o | out | 3 | step in progress |
| rep_pcode_o, rep_ncode_o | out | 7 | replica search codes |
| rep_bcal_p_o, rep_bcal_n_o | out | 5 | search codes of the bias branches that are not live |
| bias_swap_o | out | 1 | live bias branch of both sides |
| cmp_clk_o | out | 1 | comparator strobe |
| cmp_trim_o | out | 6 | comparator offset trim, 32 is the zero |
| cmp_range_o | out | 1 | fine trim unit, high while the high trim is searched or applied |
| pcode_o, ncode_o | out | 7 | driver codes |
| swing_o | out | 3 | swing setting (the driver is built for 4/7 only) |
| boost_o | out | 5 | boost code of the selected channel |
| bcal_p_o, bcal_n_o | out | 5 | live boost bias codes |

## Registers

| Address | Register | Access | Bits | Reset |
|---|---|---|---|---|
| 0 | CTRL | write, read | [0] start (write 1, reads 0), [1] channel (0 long, 1 short), [2] PRBS enable, [3] checker enable, [4] code override | 0 |
| 1 | STATUS | read | [0] ready, [1] error, [2] busy, [3] driver enabled, [10:4] done flag of each step, [18:12] time-out flag of each step | 0 |
| 2 | ZCODE | write, read | [6:0] pcode, [14:8] ncode | 64, 64 |
| 3 | TRIM | write, read | [5:0] mid trim, [11:6] high trim, [17:12] low trim, [22:18] bcal_p, [27:23] bcal_n, [30:28] swing | 32, 32, 32, 16, 16, 4 |
| 4 | PRESET_LONG | write, read | [4:0] boost code for the long channel | PresetLong (24) |
| 5 | PRESET_SHORT | write, read | [4:0] boost code for the short channel | PresetShort (0) |
| 6 | TIMEOUT | write, read | [7:0] limit of each step in strobes | 200 |
| 7 | PRBS_ERRORS | read, write clears | [15:0] checker errors, saturating | 0 |

The bring-up sequence and the searches are described in doc/logic.md and doc/calibration.md.

## Electrical characteristics

Corners: tt at 0.70 V and 25 C, ss at 0.665 V and 100 C with the passives at 1.15, ff at 0.735 V and 0 C with the passives at 0.85. The lane runs the whole data path on transistors, ser16to8 on kit cells included, through the pads and the long channel into a 50 ohm bench receiver, on the codes that the RTL's loops find on the corner's own calibration tables.

| Parameter | Min | Typ (tt) | Max | Limit | Run | Source |
|---|---|---|---|---|---|---|
| Eye height at the receiver, long channel, differential | 133.3 mV (ss) | 134.7 mV | 140.3 mV (ff) | at least 30 mV at ss | lane | schematic |
| Eye width at the receiver, long channel | 0.820 UI (ss) | 0.845 UI | 0.859 UI (ff) | at least 0.35 UI at ss | lane | schematic |
| Bit errors over 128 compared PRBS7 bits | 0 | 0 | 0 | 0 | lane | schematic |
| Latency, word-clock edge to the pad crossing of the word's first bit | 1.09 ns (ss) | 1.09 ns | 1.09 ns (ff) | at most 3.5 ns at ss | lane | schematic |
| Output impedance after calibration, 10 mismatch seeds, both pads and states, rext within 1% | 48.07 ohm | | 51.30 ohm | 45 to 55 ohm | zout | schematic |
| Pre-emphasis at boost code 0 | -0.20 dB (ss) | -0.14 dB | -0.14 dB (tt) | -0.25 to 0.25 dB | boost | schematic |
| Pre-emphasis at code 31, worst of nominal and 3 seeds | 6.10 dB (ff) | 6.34 dB | 6.54 dB (ss) | at least 6 dB | boost | schematic |
| Monotonic boost steps, fewest | 18 (tt, ff) | 18 | 20 (ss) | at least 8 | boost | schematic |
| Largest boost step | 0.69 dB (ss) | 0.74 dB | 0.77 dB (ff) | at most 1.0 dB | boost | schematic |
| Energy a bit at boost code 31, long channel | | 0.569 pJ | | at most 0.7 pJ at tt | energy | schematic |
| Differential return loss, 0.1 to 8 GHz, worst | | 9.79 dB | | at least 10 dB (stretch) | rloss | schematic |
| Long-channel eye width at 1e-12, worst of 8 seeds | 0.252 UI (ss) | | | at least 0.22 UI at ss | model | model |
| Short-channel eye width at 1e-12, worst of 8 seeds | 0.614 UI (ss) | | | at least 0.22 UI at ss | model | model |
| Model against the lane on eye height | 2.4% (ff) | 3.6% | 2.7% (ss) | at most 20% | lane | model against schematic |
| S_P to S_N crossing skew, toggle bench | 0.11 ps (tt) | 0.11 ps | 0.37 ps (ss) | at most 3 ps | toggle_gen_tb | schematic |
| Routed tx_digital, worst setup slack at slow / fast, 5% derate | 23 ps (slow) | | 90 ps (fast) | at least 0 | flow | layout of the logic |
| Routed tx_digital, worst hold slack at slow / fast | 21 ps (fast) | | 41 ps (slow) | at least 0 | flow | layout of the logic |

Every figure of the table comes from the whole run of commit c62ff88 (`bash .ci/run` on a clean clone, `signoff run` whole). The lane carries 200 simulated bits, 128 of them compared, at each corner. Such a short run shows only that those bits arrived and proves no error rate. The 1e-12 eye widths are estimates of the model, which assumes 0.5 ps rms random jitter and 1 mV rms noise at the receiver and takes the four phases' edge offsets of eight mismatch seeds from transistor runs at ss.

The return loss at 8 GHz, the one missed row, is 0.2 dB short of its stretch goal and stands on the pending list with its record.

## Boost on every seed

The boost bench calibrates the nominal netlist and each of its three mismatch seeds on its own tables, with the codes that the logic finds, and drives the pads from the bias branch that those tables searched. Each run then steps the boost code from 0 to 31 on the data edges and reads the differential pad level half a UI after each crossing (whole run of commit c62ff88, schematic).

| Corner | Run | pcode/ncode | bcal_p/bcal_n | Code 0 (dB) | Code 31 (dB) | Monotonic steps | Largest step (dB) | Falls, largest (dB) |
|---|---|---|---|---|---|---|---|---|
| tt | nominal | 82/82 | 10/12 | -0.14 | 6.36 | 31 | 0.35 | 0, 0.00 |
| tt | seed01 | 84/81 | 11/9 | -0.14 | 6.34 | 25 | 0.61 | 6, 0.18 |
| tt | seed02 | 83/82 | 12/13 | -0.14 | 6.64 | 18 | 0.74 | 13, 0.29 |
| tt | seed03 | 82/82 | 12/13 | -0.14 | 6.57 | 31 | 0.58 | 0, 0.00 |
| ss | nominal | 97/96 | 15/19 | -0.12 | 6.54 | 31 | 0.38 | 0, 0.00 |
| ss | seed01 | 99/95 | 19/14 | -0.16 | 6.58 | 29 | 0.53 | 2, 0.02 |
| ss | seed02 | 101/96 | 18/22 | -0.12 | 6.73 | 20 | 0.69 | 11, 0.11 |
| ss | seed03 | 97/95 | 18/20 | -0.20 | 6.68 | 31 | 0.54 | 0, 0.00 |
| ff | nominal | 69/69 | 8/8 | -0.16 | 6.28 | 31 | 0.34 | 0, 0.00 |
| ff | seed01 | 71/70 | 8/6 | -0.15 | 6.10 | 22 | 0.65 | 9, 0.28 |
| ff | seed02 | 70/70 | 8/9 | -0.16 | 6.37 | 18 | 0.77 | 13, 0.38 |
| ff | seed03 | 69/69 | 8/9 | -0.16 | 6.27 | 30 | 0.59 | 1, 0.02 |

Full code keeps the row's 6 dB on every run, 6.10 dB at worst (seed01 at ff). The plan asks 6.2 dB of every seed, which holds at tt and ss but not on seed01 at ff, where the seed's 31-unit boost replicas cost one bias code of about 0.2 dB on each side (pending as boost.seed_margin). The high trim now leaves up to one fine step of offset, 4.1 to 5.4 mV between adjacent codes near its zero and at most 6.95 mV at the end of its range, between codes 0 and 1 at ss (`python3 benches/trim_sweep.py --level high --range 1` at tt, ss, ff and ss at 0 °C, commit cab54c3, schematic). On the nominal netlist it ends on the side of the offset that lowers the push target, where the five-bit trim ended on the other side, so full code there reads 6.36, 6.54 and 6.28 dB at tt, ss and ff, 0.19 to 0.26 dB under the five-bit trim's 6.55, 6.79 and 6.54 dB.

## Energy

The energy bench runs the transistor slice at tt, boost code 31, on the codes that the logic finds, into the long channel, and integrates every supply of the slice over 64 PRBS7 bits after one word of settling. The bench clocks and the word-launch latches are on supplies of their own and are left out. Every block sits behind its own 0 V source, so the budget below is measured, block by block, in the same run (energy, tt, whole run of commit c62ff88, schematic). model/power_budget.py makes the table from the run's energy.json and checks that the blocks add up to the supply.

| Block | fJ/bit | uW | Share | Plan (uW) |
|---|---|---|---|---|
| SST driver legs and shunt legs | 266.5 | 4264 | 46.8% | 4100 |
| predrivers | 46.8 | 749 | 8.2% | 400 |
| boost current sources | 140.0 | 2241 | 24.6% | 1300 |
| boost switch drive | 62.7 | 1003 | 11.0% | 1000 |
| boost bias replica | 32.6 | 522 | 5.7% | 200 |
| serialiser (8:4 muxes, RZ flops, toggle, latch) | 9.4 | 151 | 1.7% | 600 |
| local clock buffers | 1.7 | 27 | 0.3% | 800 |
| ser16to8 (kit cells) | 9.7 | 155 | 1.7% | 500 |
| Sum of the blocks | 569.4 | 9111 | | 8900 |
| Slice supply, measured | 569.4 | 9111 | | |
| tx_digital, routed, in traffic (OpenROAD at tt, not in the sum) | 6.6 | 105 | | 300 to 500 |

The last row is the logic beside the slice. It comes from report_power of OpenROAD on the routed tx_digital at tt (flow bench in the whole run of commit c62ff88, layout of the logic with its extracted wires), with the SDC's clocks, random words on word_i toggling each bit on half the word-clock cycles and every other input still. It covers ser16to8 too, which the energy bench measures on kit cells in its own row, so it is not added to the sum, and the energy row stays the slice's own measurement. During a PRBS check, with random loopback words, the logic takes 1,133 uW (71 fJ a bit), almost all of it in the checker's XOR trees. The plan's column for it is the plan's estimate for the logic beyond ser16to8.

The plan's column is its energy budget. The boost sources take nearly twice their budget and the bias replica nearly three times, while the serialiser, the clock buffers and ser16to8 take far less than theirs, and the total stays under the row. With every wire load doubled the slice takes 0.576 pJ a bit. The slice takes 0.012 pJ a bit less than in the whole run of commit a0c171b (0.581 pJ), because the six-bit comparator trim lands the nominal bias two codes lower at tt (bcal_p 10 against 12), which takes 180 uW off the boost sources (2,421 uW in the CI run of commit b62fd5a). The pull current of the boost flows from the pad into vss, so it is paid by the driver's pull-up legs and shows in the first row. The clock buffers' own share is small because the bench clock sources drive the buffer inputs, and that power is left out with the bench clocks.

## Margins

Each lane prints its margins besides the eye. The table gives them at the corner's own wire load and with every local wire load doubled (wirescale 2), which stands for the layout that is not drawn. The runs at tt and ff with doubled wires ran once, outside CI.

| Corner | Wire scale | Eye height (mV) | Eye width (UI) | Latency (ns) | 8:4 setup (ps) | 8:4 hold (ps) | Toggle gap (ps) | Boost on-time, min (ps) | Boost on-time, max (ps) | S_P/S_N skew (ps) | Pad transition ratio (dB) | Bit errors | Run |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1 | 141.3 | 0.854 | 1.02 | 34.3 | 20.8 | 15.1 | 63.7 | 78.9 | -1.22 | 4.16 | 0 | CI run of b62fd5a |
| tt | 2 | 138.7 | 0.833 | 1.03 | 28.1 | 24.4 | 17.1 | 64.2 | 81.9 | 1.35 | 4.10 | 0 | lane tt wirescale 2, commit 08598ee |
| ss | 1 | 140.3 | 0.827 | 0.97 | 22.4 | 27.5 | 20.6 | 62.8 | 83.6 | -1.57 | 4.67 | 0 | CI run of b62fd5a |
| ss | 2 | 123.7 | 0.707 | 0.99 | 11.7 | 33.6 | 24.5 | 51.8 | 87.8 | -1.84 | 4.47 | 0 | CI run of b62fd5a |
| ff | 1 | 148.7 | 0.869 | 1.04 | 41.1 | 16.6 | 12.4 | 63.3 | 75.8 | 1.05 | 4.07 | 0 | CI run of b62fd5a |
| ff | 2 | 143.7 | 0.856 | 1.05 | 37.5 | 18.7 | 13.6 | 63.9 | 77.3 | 1.08 | 3.90 | 0 | lane ff wirescale 2, commit 08598ee |
| tt | 1 | 141.6 | 0.855 | 1.58 | 34.3 | 20.8 | 15.1 | 64.1 | 78.8 | 1.22 | 4.15 | 0 | whole run of a0c171b |
| ss | 1 | 140.4 | 0.827 | 1.57 | 22.4 | 27.6 | 20.6 | 62.8 | 83.7 | 1.56 | 4.59 | 0 | whole run of a0c171b |
| ss | 2 | 123.6 | 0.711 | 1.58 | 11.6 | 33.6 | 24.5 | 52.2 | 87.8 | -1.85 | 4.39 | 0 | whole run of a0c171b |
| ff | 1 | 148.9 | 0.869 | 1.59 | 41.1 | 16.6 | 12.3 | 64.3 | 75.5 | 1.04 | 4.06 | 0 | whole run of a0c171b |
| tt | 1 | 134.9 | 0.844 | 1.58 | 34.3 | 20.8 | 15.1 | 63.9 | 78.9 | 1.25 | 3.94 | 0 | whole run of 037a41c |
| ss | 1 | 133.4 | 0.819 | 1.57 | 22.4 | 27.6 | 20.6 | 62.9 | 83.7 | 1.72 | 4.30 | 0 | whole run of 037a41c |
| ss | 2 | 117.6 | 0.705 | 1.58 | 11.6 | 33.6 | 24.5 | 52.1 | 87.7 | -1.85 | 4.19 | 0 | whole run of 037a41c |
| ff | 1 | 140.5 | 0.859 | 1.59 | 41.1 | 16.6 | 12.3 | 64.1 | 75.5 | -1.01 | 3.79 | 0 | whole run of 037a41c |
| tt | 1 | 134.7 | 0.845 | 1.09 | 34.2 | 20.8 | 15.1 | 63.5 | 79.0 | -1.26 | 3.95 | 0 | whole run of c62ff88 |
| ss | 1 | 133.3 | 0.820 | 1.09 | 22.4 | 27.6 | 20.6 | 62.8 | 83.6 | -1.73 | 4.31 | 0 | whole run of c62ff88 |
| ss | 2 | 124.3 | 0.716 | 1.10 | 11.6 | 33.6 | 24.5 | 52.3 | 87.7 | -1.90 | 4.28 | 0 | whole run of c62ff88 |
| ff | 1 | 140.3 | 0.859 | 1.09 | 41.1 | 16.6 | 12.3 | 63.2 | 75.7 | -1.00 | 3.79 | 0 | whole run of c62ff88 |

The rows of commits 08598ee and b62fd5a were made by benches/margin_scan.py from those runs, all on the schematic. The four rows of commit a0c171b come from its whole run, in which ser16to8 takes the word a word clock later, so the latency is one ck2 cycle longer and the checked window sits 0.55 ns later, which moves the other figures by up to 1 ps and 0.1 dB. The four rows of commit 037a41c run on the six-bit comparator trim, which lands the driver codes up to four codes away from those of a0c171b (82/82 against 85/81 at tt, 97/96 against 101/95 at ss), so the eye is 6 to 8 mV smaller at each corner, while the timing figures stay within 0.2 ps of theirs (the S_P/S_N skew in magnitude). In the whole run of commit c62ff88, ser16to8 takes each word one ck2 cycle after its launch and the checked window follows, so the latency is 0.48 to 0.50 ns shorter than in the run of 037a41c. With the corner's own wires the other figures stay within 0.2 mV, 0.001 UI, 0.9 ps and 0.01 dB of that run. The doubled wires at tt and ff were not run again on the later commits. At ss the doubled wires cost 16 to 17 mV and 0.11 to 0.12 UI of eye up to commit 037a41c but only 9.0 mV and 0.10 UI in the run of c62ff88. Its 124.3 mV and 0.716 UI are close to the 123.7 mV and 0.707 UI of the CI run of b62fd5a, which also took the word one ck2 cycle after its launch, so the later window of the runs between cost about 6 mV there. We did not trace that further. In every run the doubled wires shorten the boost on-time of the largest bit to about 52 ps and the 8:4 setup to 11.6 to 11.7 ps. At tt and ff they cost under 5 mV. The lane at ss with three times the wire load did not finish: its pulse deck for the model found 8 of 105 bits wrong at the pad, so 3x is past the slice's margin at the slow corner (doc/margin_scan.md), as the 8:4 handoff's setup fell to 1.0 ps (doc/notes/lane_wires3x_ss.md).

The margin scan (`make margins`) runs the lane at ss for wire scales 1, 1.5, 2 and 3 and plots eye height and width against the scale (doc/plots/margin_scan.png, table in doc/margin_scan.md, runs of commit 08598ee on the schematic).

## Plots

`make plots` draws them from a whole signoff run (RUN, by default build/signoff/toggletx) and the margin scan.

| Plot | What it shows |
|---|---|
| doc/plots/channel_loss.png | insertion loss of both channels, from an ngspice ac run of the channel models |
| doc/plots/eye_lane_ss.png | the transistor eye at the receiver at ss, 128 bits of the lane |
| doc/plots/bathtub_model_ss.png | the bathtubs of the model's statistical eyes at ss, both channels at their presets and worst seeds |
| doc/plots/calibration_trace_ss.png | the code under search at every comparator strobe of tx_digital's bring-up on the ss tables |
| doc/plots/margin_scan.png | eye height and width of the lane at ss against the wire-load scale |
