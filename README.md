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

Every figure below is from a schematic simulation in ngspice on the ASAP7 BSIM-CMG models, with junction areas, a wire load of cwire on every local net and the corner's resistor and capacitor spread. Nothing analog is laid out yet. The lane figures come from the `signoff run` of `bash .ci/run` in a clean clone on 2026-12-19, with the codes of the next section at every corner; the driver and boost figures come from their block benches (`signoff sim signoff/toggletx.toml driver_tb|boost_tb --corner ...`), as written up in doc/driver_codes.md and doc/boost_codes.md. The eye of the typical lane is doc/plots/eye_lane_tt.png, drawn from that run's waveforms.

| Figure | Value | Limit | Run | Source |
|---|---|---|---|---|
| Long channel loss at 8 GHz (ladder alone) | 14.25 dB | 14.0 to 14.5 dB | channel bench, tt | model of the channel (ngspice ac) |
| Short channel loss at 8 GHz (ladder alone) | 4.25 dB | 4.0 to 4.5 dB | channel bench, tt | model of the channel (ngspice ac) |
| PRBS7 bits compared after settling | 128 | at least 127 | lane, tt, ss and ff | schematic |
| Bit errors, long channel | 0 at tt, 6 at ss, 0 at ff | 0 | lane | schematic |
| Eye height at the receiver, differential | 132 mV at tt, -19 mV at ss (closed), 194 mV at ff | at least 30 mV at ss | lane | schematic |
| Eye width at the receiver | 0.78 UI at tt, 0 at ss, 0.87 UI at ff | at least 0.35 UI at ss | lane | schematic |
| Latency, word-clock edge to the pad crossing of the word's first bit | 1.02 ns at tt, 0.98 ns at ss, 1.04 ns at ff | at most 3.5 ns at ss (stretch 2.5 ns) | lane | schematic, with ser16to8 on kit cells |
| Eye height with every wire load doubled | -32 mV at ss (closed, 11 errors) | stretch, 30 mV | lane, ss, wirescale 2 | schematic |
| Worst setup / hold of the 8:4 to RZ handoff | 34.7 / 20.7 ps at tt, 22.8 / 27.3 ps at ss, 41.3 / 16.5 ps at ff, 12.1 / 33.3 ps at ss with doubled wires | | lane | schematic |
| S_P to S_N crossing skew, worst | -1.2 ps at tt, -1.7 ps at ss, 1.0 ps at ff | 3 ps budget | lane | schematic |
| Gap from one toggle's end to the other's start (negative is an overlap) | 14.9 ps at tt, 20.2 ps at ss, 12.3 ps at ff | positive | lane | schematic |
| Largest excursion of the RZ rail that must stay low | 3.9 mV at tt, 3.5 mV at ss, 4.2 mV at ff | | lane | schematic |
| Output impedance at the sweep's codes | 50.2 / 50.1 ohm at tt (83/81) | 45 to 55 ohm after calibration | driver_tb | schematic, codes set by hand |
| Pre-emphasis at full boost code, bcal 15/13 | 7.0 dB at tt, 6.1 dB at ss, 7.8 dB at ff | at least 6 dB after calibration | boost_tb | schematic, full-UI toggles from a stand-in |

The lane is a short transistor run of 252 simulated bits, 128 of them compared: it shows that those bits arrived, not any error rate. No error rate is claimed, because the statistical model is not built yet. At ss the far-end eye is closed while the pad carries every bit; the analysis and the three attempts so far are in doc/notes/lane_slow_corner.md.

## Ports of the analog top

tx_analog (spice/tx_analog.sp) holds the data path as built. The calibration ports of the plan (cal_en, cal_step, rep_pcode, rep_ncode, cmp_clk, cmp_out, cmp_trim, swing and rext) come with the calibration blocks.

| Port | Direction | Use |
|---|---|---|
| vdd, vss | supply | 0.7 V |
| d0 to d7 | in | half-words from ser16to8, launched on the falling edge of ck2 |
| ck2, ck2b | in | 2 GHz clock, differential |
| ck4_0, ck4_90, ck4_180, ck4_270 | in | quadrature 4 GHz clocks |
| pcode0 to pcode6, ncode0 to ncode6 | in | pull-up and pull-down leg enables, static |
| boost0 to boost4 | in | boost code, static |
| bcalp0 to bcalp4, bcaln0 to bcaln4 | in | boost bias trims, static |
| txp, txn | out | pads; cpad is placed by the bench |

ser16to8 (rtl/ser16to8.sv) makes the word clock as ck2 divided by two and captures each word on the ck2 edge half a word clock after the word-clock edge that launched it. The word clock lags ck2 by about 160 ps at tt in the lane and up to 234 ps at ss in the ser16to8 bench, because one kit flip-flop drives the whole word-clock net.

## Codes used until the calibration logic lands

The calibration loops, the replica, the comparator and the reference divider are not built yet, so the lane runs with fixed codes found by documented sweeps at typical. The same codes are used at every corner, which leaves the impedance off its target at ss and ff (see the driver's sweep).

| Code | Value | Found by |
|---|---|---|
| pcode, ncode | 83, 81 | impedance sweep at tt, doc/driver_codes.md |
| boost | 31 (full code) | sweep of a behavioural transmitter through the long channel, doc/boost_code_sweep.md |
| bcal_p, bcal_n | 15, 13 | bcal sweep for 7 dB at tt on the real driver, doc/boost_codes.md |
| swing | 4/7, fixed in the driver | |

## Tools the project needs

The project is checked by `signoff`, the project's sign-off command, which must be installed on the machine. Only a run whose last line reads SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has every failure on the pending list (signoff/pending), which CI prints. It also uses ngspice 45 with OSDI, xschem, Yosys, Icarus Verilog, the ASAP7 kit under PDK_ROOT and the ASAP7 Liberty of OpenROAD-flow-scripts, all as installed on the chip machine image, and the Python packages pinned in requirements.txt. cocotb, which the logic bench will use, is not needed yet.

## Set-up and commands

On a fresh machine two commands do all the set-up:

| Command | What it does |
|---|---|
| `bash .ci/run` | installs the packages and runs `make check`: builds every leaf netlist with xschem, synthesises ser16to8 onto ASAP7 cells, runs the unit tests and the Icarus bench, runs `signoff run signoff/toggletx.toml` whole and prints the pending list |
| `make lane` | the main job: builds what it needs and runs the transistor lane at typical through `signoff sim`, printing bits checked, bit errors, eye height and width, latency and CPU time, and writing doc/plots/eye_lane_tt.png |

Other targets: `make cells`, `make rtl`, `make rtl-test`, `make rtl-bench` (ser16to8 on transistors at three corners), `make test`. A block bench runs with `signoff sim signoff/toggletx.toml NAME --corner tt`, where NAME is one of clkbuf_tb, mux2_latched_tb, rz_flop_tb, toggle_gen_tb, sr_latch_tb, driver_tb, boost_tb and channel.

## Pending

The pending list (signoff/pending, printed at the end of every CI run) holds every row that is not met, with its reason, and the parts of the plan not built yet. In short:

- Met on the schematic: long_channel_loss, short_channel_loss, prbs_typical_errors, prbs_typical_bits, prbs_bits and latency, and the stretch row latency_stretch.
- Missed at ss and pending with their figures: prbs_errors, eye_height and eye_width. The stretch rows with doubled wires at ss are missed too (they gate nothing).
- Not built yet: the model (model_agreement and the four model rows), the energy bench, the zout and boost benches with the calibration logic (output_impedance, output_impedance_seeds and the four boost rows), tx_digital with its cocotb bench, reset test and OpenROAD flow (the logic and flow rows), the return-loss bench (a stretch row), the leaf cells zcal_replica, cal_comparator and ref_divider, the boost replica's own search branch, the swing settings other than 4/7, and the four faults of the specification.

## Run time

The lane simulates 252 bits (15.75 ns) in 605 to 730 CPU seconds, 2.4 to 2.9 CPU s a simulated bit, one ngspice thread a corner. `signoff run` starts the four lane runs (tt, ss, ff and ss with doubled wires) side by side, and the whole of `bash .ci/run` took 751 s and, on the final commit, 733 s of wall time on the 8-core machine, most of it those lane runs. On a 2-core machine expect about twice that.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | xschem leaf schematics and the primitive symbols (prim/) |
| spice/ | levels above the leaves, channels, word launch flops |
| rtl/ | SystemVerilog |
| benches/ | ngspice decks, the lane bench, sweeps and the measurement code |
| model/ | channel analysis and plots (the link model will live here) |
| flow/ | synthesis of ser16to8 and its conversion to a transistor netlist |
| tests/ | unit tests of the measurement code, channel and netlist converter, Icarus testbench |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | design review, code sweeps, design notes and plots |
