# Link model

The link model takes what the block simulations of one corner measured and turns it into the eyes that the transistor lane cannot reach. The driver's differential pulse response at the pad, one for each quarter-rate phase, is passed through the channel's S21 into the bench receiver, which gives the link pulse responses. Two eyes are built from that pulse, and they answer different rows of the specification. The PRBS eye superposes the pulse over the same PRBS7 bits that the lane checks and is compared with the lane's eye height. The statistical eye covers all patterns with random jitter and noise and gives the eye width at a BER of 1e-12.

The model lives in model/link.py and model/calibration.py. Both are plain numpy (scipy only for the Gaussian tail), and the equations below are written the same way in the code.

## Link pulse response

The pad pulse p_pad(t) is the half-difference between the pad voltage for an isolated one and for all zeros, measured into 100 ohm with cpad on each pad, so that a ±1 bit stream b_n gives v(t) = Σ b_n p(t − nT) with T = 62.5 ps. Because the channel ladders are close to 100 ohm, the pad sees the same load with the channel attached, and the wave that enters the channel is the pad voltage itself. At the far end the bench receiver is 100 ohm differential with cpad on each line, that is cpad/2 across the pair. The receiver voltage is then

V_rx(f) = P_pad(f) · S21(f) · 1 / (1 + jπ f Z0 cpad/2) · exp(−j2π f t_g)

where S21 is the differential S21 of the ladder alone (100 ohm reference, as ngspice ac gives it), Z0 = 100 ohm and t_g = 2 ns. The guard delay t_g only moves the pulse away from the start of the record, so that anything ahead of the response does not fold to its end. S21 is interpolated in magnitude and unwrapped phase and taken as zero above the last swept frequency. The record is 32 ns, because the long channel's skin-effect tail decays slowly and would otherwise fold back ahead of the pulse.

With cpad = 150 fF the receiver term is a pole at 42 GHz and costs 0.15 dB at 8 GHz. An 8 GHz tone through the long ladder loses 14.25 dB in the model, the same as the channel bench (tests/test_model_chain.py).

We checked the matched-channel assumption against an ngspice ac run of the real pad-to-receiver path at ss: a 49.5 ohm source a side (the driver impedance of the calibration tables at the ss codes) into cpad, the long ladder, cpad and the 100 ohm receiver, divided by the same source into cpad and 100 ohm. That transfer and S21 times the receiver term differ by under 0.05 dB and 0.4 degrees at 1, 4, 8 and 12 GHz, and taking the source at exactly 50 ohm changes nothing in the first decimal of the eyes. As a second check, the pad waveform of the ss lane filtered by the ladder's own pad-to-receiver transfer gives a receiver eye of 78.7 mV against the lane's 77.4 mV (run lane_ss_1 below). The channel side of the model is therefore not where the model and the lane part.

## PRBS eye

prbs_eye superposes the link pulse over the PRBS7 stream that the lane sends (measure.prbs7 from the all-ones seed, lane.SEED_ALL_ONES) and hands the waveform to measure.check_bits, the lane's own checker. The number of checked bits is read from benches/lane.toml (128), so the alignment search, the centring of the scan and the best-phase rule are exactly those of the lane. The window starts after the pulse has settled and ends before the last bits, so every checked bit has all of its neighbours. Its eye height, in millivolts, is model_eye_height_mv.

## Statistical eye

We sample two UI around the pulse peak in 256 cells. For a cell at time t and a bit of phase q, the cursor and the ISI terms h_k are read from the pulse of each bit's own phase. With Gaussian noise σv and cursor c, the error probability is

BER_q(t) = E over patterns [ Q((c + Σ b_k h_k) / σ) ]

The distribution of the ISI sum of the 32 largest terms of that cell is built exactly on a 0.05 mV voltage grid, one term at a time (each term halves the distribution and shifts the halves by ±h_k, rounded to the grid), and Q is taken at every level of it. The smaller terms are treated as a Gaussian of the same variance, so σ² is σv² plus the sum of their squares. A Gaussian overstates the far tail of a sum of a few terms, which is why the large ones are summed exactly. The first version enumerated only the 12 largest terms and lumped the rest, and on the long channel at ss that alone took 0.08 UI off the 1e-12 width of a pulse whose eye is 0.15 UI with 32 exact terms. Going from 32 to 64 exact terms moved the same width by 0.001 UI. Every bit is sampled at the same point of its UI, so the BER of a cell is the mean over the four phases. Random jitter is a Gaussian spread of the sampling instant with σt, applied by integrating the cell BER (constant across each cell) against the Gaussian. The width at 1e-12 runs from the lowest BER to the first cell on each side at or above 1e-12, with the crossing interpolated in log BER.

Note that for clean NRZ with jitter alone the 1e-12 point sits Q⁻¹(2e-12) = 6.94 σt inside each edge, not Q⁻¹(1e-12) = 7.03 σt, because only half of the bits have a transition there. With σt = 0.5 ps a one-UI eye therefore closes to 1 − 2 × 6.94 × 0.5 / 62.5 = 0.889 UI, which is what tests/test_model_link.py checks.

### Phase-dependent pulses

The characterisation gives each quarter-rate phase its own pad pulse, because the four phases of the slice do not launch the same bit (the boost in particular lands later on some phases than on others). Bit n is sent with the pulse of phase n mod 4 in both eyes.

Mismatch seeds move the edges further. Each bit of the toggling serialiser starts on the edge of its own quarter-rate phase and ends on the edge of the next one. With e_q the edge offset of phase q from its nominal place and r_q(t) = Σ_j p_q(t − jT) the response of phase q to one transition, a bit of phase q = n mod 4 has the pulse

p'_q(t) = r_q(t − e_q) − r_q(t − T − e_(q+1))

Equal offsets only move the pulse. Unequal ones make one bit longer and the next shorter, so a late edge narrows the eye that all bits share by the full delay. For example, with phase 1 late by 4 ps the PRBS eye of clean NRZ is 0.936 UI instead of 1 UI. The statistical eye is built for every seed's set of offsets, and the narrowest at 1e-12 is reported with its seed. The PRBS eye that is compared with the lane uses the nominal pulses alone, as the lane takes only the nominal characterisation.

### Boost code

best_boost_code runs the statistical eye of one channel at every boost code in the parameter file and returns the code with the widest worst-seed eye at 1e-12. Codes of equal width, which above all means codes whose eyes are all closed, go to the one with the lowest BER at its best sampling point, and then to the lower code. The first version took code 0 whenever every eye was closed, which is the worst code for the long channel. The preset sweep uses best_boost_code for PRESET_LONG and PRESET_SHORT.

## Parameter file

The block simulations of one corner write one JSON file. The calibration tables are a separate file beside it, read by model/calibration.py.

| Key | Type | Meaning |
|---|---|---|
| generator | string | script that wrote the file |
| corner | string | corner name |
| ui_s | float | unit interval, must be 62.5e-12 |
| cpad_f | float | pad capacitance on each receiver line |
| rjrms_s | float | random jitter, rms, from the corner's rjrms |
| vnoise_v | float | noise at the receiver, rms, from the corner's vnoise |
| calibration | string | calibration tables of the same corner, relative to this file |
| codes | object | pcode, ncode (0 to 127), bcal_p, bcal_n (0 to 31) at which the pulses were taken |
| pulse.step_s | float | sample step of the pad pulses |
| pulse.boost | object | boost code ("0" to "31") to its pad pulse samples (the mean of the phases), all of one length, starting before the response |
| pulse.phases | object, optional | boost code to four pulses, one for each phase, each as long as its code's pulse.boost entry; a code without them gives every phase its pulse.boost entry |
| channels.long, channels.short | object | frequency_hz (from 0 Hz, increasing), s21_re and s21_im of equal length |
| phase_offsets_ps | object, optional | seed name to the edge offsets of phases 0 to 3 in ps from their nominal places (later is positive), a single ideal set if absent |

The S21 sweep must reach well past the pad pulse's bandwidth and be fine enough that the phase turns less than 90 degrees a step. channel_s21 writes both channels from 0 to 50 GHz in 2001 points (0.16 rad a step on the long channel's 1 ns), ready for the channels key. The reader fails with a message naming the file and the key on a missing, truncated or garbled file, a missing key, a list of the wrong length or a value that is not a finite number.

## Calibration tables

load_tables checks every key, length and type of the tables described in the plan and fails the same way. The helpers give the pad-replica node in the pull-up step, vdd · rext / (rext + R_up[p]), and in the pull-down step, vdd · R_down[n] / (R_up[p] + R_down[n]), the push and pull nodes against rep_bcal_p and rep_bcal_n, and the three taps. comparator(tables, v_inp, v_inn, trim, level) returns 1 when v_inp − v_inn + offset(level) − (trim − 16) · step(level) > 0. driver_impedance gives the driver's pull-up and pull-down resistance at the calibrated codes as the replica's over 16.

## Functions for the benches

| Function | Returns |
|---|---|
| write_parameters(path, ...) | writes one corner's parameter file and reads it back |
| load_parameters(path) | checked parameters with the calibration tables |
| link_pulse(params, channel, boost_code) | time and link pulse at the receiver |
| link_phase_pulses(params, channel, boost_code) | time and the receiver pulse of each phase |
| prbs_eye(time, pulse, offsets) | check_bits result with eye_height_mv |
| statistical_eye(time, pulse, rj, noise, offsets) | BER against sampling time (bathtub) |
| eye_width_at_ber(eye, target) | width in UI with its two crossings |
| worst_seed_eye(time, pulse, phase_offsets, rj, noise) | worst seed, its eye and every seed's width |
| best_boost_code(params, channel) | best code and every code's width, closed eyes ranked by their lowest BER |
| model_figures(params, boost_long, boost_short) | eye_width_1e12_ui, short_eye_width_1e12_ui, rj_ps_rms, noise_mv_rms, model_eye_height_mv |
| plot_bathtub(path, eyes, title) | bathtub PNG |

`python3 model/link.py PARAMETERS [--boost-long N] [--boost-short N] [--bathtub PNG]` prints the figures as `name = value` lines and exits with 1 and a message on a bad parameter file.

## Checks against ngspice

tests/test_model_chain.py runs the behavioural transmitter of benches/chain.py (a 50 ohm source with a 7 dB transition gain and 15 ps edges, not the transistors) once as an ngspice transient through the long channel and once through the model, from its pad pulse in ngspice and the ladder's S21. The PRBS eyes agree as follows, from that test as written.

| Run | Eye height | Eye width | Bit errors |
|---|---|---|---|
| ngspice transient, long channel | 180.7 mV | 0.874 UI | 0 |
| model, long channel | 181.8 mV | 0.875 UI | 0 |

The statistical eye is checked the same way against a count. tests/test_model_link.py sends 200,000 random bits over a smooth three-UI pulse with skewed phases, 2 ps rms of sampling jitter and 5 mV rms of noise, and counts the errors at the cell where the model gives a BER of 1e-2. The count must lie within four standard deviations of the model.

## Characterisation

The `model` bench (benches/model_bench.py) fills one corner's parameter file from transistor runs and prints the model's figures. The work is done in benches/characterise.py, which the lane bench imports for its own, nominal, characterisation. At each corner it takes six steps:

1. benches/calibration_tables.py writes the corner's calibration tables from the calibration cells.
2. The RTL's own loops run once in Icarus on those tables (the logic bench's `--codes` mode) and give pcode, ncode, bcal_p and bcal_n. A step that times out fails the bench.
3. An operating-point deck of boost_bias at those codes gives the voltages of its bias nodes (see below).
4. A transistor deck for each boost code in BOOST_CODES (0, 8, 16, 24 and 31) gives the pad pulse of each phase at those codes.
5. channel_s21 gives the S21 of both ladders.
6. At ss, one deck without mismatch and one for each of the mismatch seeds seed01 to seed08 give the edge offsets of the four phases. At tt and ff the file carries a zero set under the name nominal, because the pulses already hold the nominal timing.

The seeds run at PresetLong, the code that the logic sets for the long channel, beside the pulse decks, and their offsets are applied to the pulses of every code (design note *Seed decks at the long channel's preset*). The bench then writes model_CORNER.json with a copy of the tables beside it, runs model_figures and draws bathtub.png, all in the run folder.

### Slice decks

Every deck holds one tx_datapath at the found codes, fed as in the lane. The calibration level is idle with cal_en low and touches no data-path net, so it is left out, as in the lane. The clocks come from bench sources with 15 ps edges through 100 ohm, and d[7:0] from PWL sources through 200 ohm that change 40 ps after each falling edge of ck2, as a launch flop would. Serial bit 8m + j goes out on d[j] in ck2 cycle m. The idle bias branch is held off as in the lane (cal_en low). Each pad carries cpad and the pair is terminated in 100 ohm, as at the receiver. The slice powers up from zero and the pattern starts at 1.59 ns, after the pads have settled.

The boost bias nodes are the exception. From power-up the 5 pF decoupling of veqp and veqn and the 1 pF of the replica diodes charge from the replica's own current, and at ss the boost at the pad was still growing 8 ns into a deck (doc/notes/model_lane_gap.md). An operating-point deck of boost_bias alone at the same codes (vdd applied, no transient, the branch-select and replica inputs tied as in the lane) therefore gives veqp, veqn and the four diode nodes of boost_bias, and every deck starts them there with an .ic line. At DC the bias drives only gates, so the cell alone gives the slice's values: at ss the two agree within 1 uV, and the operating point of the whole slice took 12 minutes at tt and failed. A node whose capacitor returns to vdd starts a supply below its operating point, because the supply ramp carries it up by that much. The same line goes into the lane. With it the transition bit after a run stays at 400 to 405 mV from the first bit of a pulse deck at ss, where without it it grew from 194 mV to 395 mV over 120 bits.

The decks take each leaf from $SIGNOFF_NETLIST once, and only the leaves that the slice calls. The bench lists zcal_replica but not sst_segment, which comes with it, because a second copy of sst_segment in the netlist breaks every driver leg in ngspice (doc/notes/model_bench_duplicate_leaf.md).

Note that the SR latch powers up in either state and a run of zeros never toggles it. A preamble therefore carries a single one a ck2 cycle ahead of the pattern, so the pads always start from the zero state. Without it, seed01 at tt held the pads high until the first one and failed the bit check.

### Pad pulses

Each pulse deck carries 100 bits of PRBS7 from the all-ones seed. Every bit must arrive at the pad, and the bit grid is placed so that the mean crossing offsets of the four phases add up to zero (measure.pad_edge_phases), which also gives the nominal edge offsets. The pulses are then fitted by least squares: for each of the 128 sample times of a UI, the pad level at that point of every checked bit is written as a common level plus the sum of the ±1 bits of the last 8 UI, each bit weighted by its own phase's pulse at that delay. That is 32 unknowns and a level against about 105 equations. The fit covers 2 UI ahead of a bit's start and 6 UI after it. The 6 UI are enough: an isolated-ones pulse at tt with the lane's earlier fixed codes (83, 81, 15, 13) and boost code 31 had died to 0.01 mV of its 330 mV peak 6 UI after its start.

The fit is the best linear description of the driver over random data. Its rms residual, printed by the lane as model_fit_residual_mv, is what no single pulse a phase can hold, mostly the boost that depends on the pattern ahead of it. The first version took one pulse from four isolated ones, and a pulse from isolated ones alone sees only the pattern 010, whose boost differs from that after a run.

Each boost code gets its own deck. We measured a shared deck at tt with the lane's fixed codes: two copies (boost codes 0 and 31) in one deck of 4.65 ns cost 214 CPU s, against 118 s for one copy alone scaled to the same length, or 236 s for two. Sharing saves 10% of CPU but doubles the wall time.

### Edge times of the four phases

Each seed's deck carries 48 bits of PRBS7 from the all-ones seed, and one more deck runs the same pattern without mismatch. Every transistor gets its own delvtrand from benches/mismatch.py with the corner's sigvt. Because mismatch.py draws once for each subcircuit definition, every leaf instance in serializer, tx_driver and tx_datapath first gets its own copy of its definition (for example rz_flop__serializer__xrz2). The four clock buffers, muxes and RZ flops, the four predrivers, every driver leg and both boost cells therefore have their own draws. Every bit must arrive at the pad without error, measure.pad_edge_phases gives the mean offset of each phase's crossings, and each seed's offsets count from those of the deck without mismatch.

### Printed figures

| Figure | Meaning |
|---|---|
| eye_width_1e12_ui | long-channel statistical eye width at 1e-12, worst seed, at long_boost_code |
| short_eye_width_1e12_ui | the same on the short channel at short_boost_code |
| rj_ps_rms, noise_mv_rms | jitter and noise that the eye assumes (the corner's rjrms and vnoise) |
| model_eye_height_mv | PRBS eye height on the long channel at the nominal timing and long_boost_code |
| long_boost_code, short_boost_code | best_boost_code of each channel, the presets |
| pcode, ncode, bcal_p, bcal_n | codes that the RTL found on the corner's tables |
| seeds | mismatch seeds behind the phase offsets (8 at ss, 0 elsewhere) |
| cpu_s | CPU seconds of the bench with every simulation it started |

The worst seed of each channel is printed on a line of its own.

### Results

Every figure here is the model's, built from the schematic characterisation at ss. The run is build/dev/modelbench_ss: benches/model_bench.py with the environment that `signoff sim signoff/toggletx.toml model --corner ss` sets, run one deck at a time (WORKERS 1) so that a lane could share the machine. It was not run through `signoff sim` itself, and tt and ff were not run. The bench computed its figures with the statistical eye of commit 49d855b. The figures below are recomputed from its parameter file (model_ss.json) with the eye as committed (`python3 model/link.py`), whose changes since move no width by more than 0.005 UI.

| Figure | ss | Limit |
|---|---|---|
| pcode, ncode, bcal_p, bcal_n found by the RTL | 99, 96, 14, 13 | |
| eye_width_1e12_ui, long channel, worst seed | 0 UI at every code (seed06 and seed08 closed at codes 24 and 31) | at least 0.22 UI |
| short_eye_width_1e12_ui, short channel, code 8 | 0.478 UI (worst seed seed06) | at least 0.22 UI |
| rj_ps_rms, noise_mv_rms | 0.5 ps, 1.0 mV | at least 0.5 ps, 1.0 mV |
| PRBS eye over the lane's bits, long channel, codes 0, 8, 16, 24, 31 | 6.9, 59.7, 107.2, 132.3, 143.3 mV | |
| cpu_s, wall time | 4,082 s, 69 minutes (one deck at a time) | |

The worst-seed width of each code on the long channel, and that of each seed at the two top codes:

| Code | Width at the nominal timing (UI) | Worst-seed width (UI) | Seeds closed | Lowest BER of the worst seed |
|---|---|---|---|---|
| 0 | 0 | 0 | all | 2.6e-2 |
| 8 | 0 | 0 | all | 2.7e-3 |
| 16 | 0.436 | 0 | seed04, seed06, seed08 | 7.4e-6 |
| 24 | 0.570 | 0 | seed06, seed08 | 9.9e-10 |
| 31 | 0.595 | 0 | seed06, seed08 | 1.0e-8 |

The edge offsets of the four phases over the eight seeds, from the seed decks of that run at code 31 (then the long channel's best code at the nominal timing), each counted from the deck without mismatch:

| Seed | Phase 0 (ps) | Phase 1 (ps) | Phase 2 (ps) | Phase 3 (ps) | Spread (ps) |
|---|---|---|---|---|---|
| seed01 | 1.09 | 1.00 | 2.93 | -5.02 | 7.95 |
| seed02 | -1.03 | -1.16 | -0.86 | 3.05 | 4.21 |
| seed03 | -0.87 | 1.54 | 0.66 | -1.33 | 2.87 |
| seed04 | -5.61 | 6.94 | 3.33 | -4.66 | 12.55 |
| seed05 | 0.17 | 0.77 | -0.67 | -0.27 | 1.45 |
| seed06 | -5.83 | 0.21 | 0.69 | 4.93 | 10.76 |
| seed07 | -0.01 | -0.39 | 1.49 | -1.09 | 2.58 |
| seed08 | 6.34 | -5.46 | 0.87 | -1.75 | 11.80 |

The long channel is open at the nominal timing (0.595 UI at code 31) and at five of the eight seeds (0.45 to 0.58 UI at code 31), and closed by the three seeds whose edges spread 10.8 to 12.6 ps, beyond the 10 ps that the plan allows the worst seed. Through 14 dB of loss a bit that is 8 to 12 ps short loses enough of its cursor that the rarest patterns close the eye, so the long channel at 1e-12 needs the edge spread inside its budget. The section on the eye width below gives the attempts.

### Run time

The ss run above holds 15 decks (five boost codes of 100 bits, one deck without mismatch and eight seeds of 48 bits) and took 4,082 CPU s in 69 minutes, one deck at a time on a machine shared with a lane. With two decks at a time, as the bench runs in CI, we expect about 40 minutes (not measured), inside the bench's 80. Most of the cost was the calibration level inside tx_analog, which is idle in these decks. One pulse deck at ss took 239 CPU s with it and 162 s with xcal left out of tx_analog, with pad waveforms within 1.1 uV of each other (an earlier isolated-ones deck, both run side by side). The decks now hold tx_datapath alone, and the bench runs its five pulse decks and nine seed decks at once, the shorter seed decks at a lower priority, with the statistical eyes one seed to a process. On one machine it took 2,508 CPU s and 10.9 minutes at ss, against 4,925 CPU s and 25.8 minutes before (design note *Seed decks at the long channel's preset*).

### Functions for the lane

| Function | Returns |
|---|---|
| environment() | signoff's names and the corner's cpad, rjrms, vnoise and sigvt |
| calibrate(env, folder, workers) | the tables file and the four codes |
| bias_point(env, codes) | operating point of the boost bias nodes, CPU s |
| initial_bias(bias, instance, vdd) | the .ic line that starts those nodes in a deck |
| pad_pulses(env, codes, boost_codes, bias=...) | sample step, pulses of each code (one a phase), nominal phase offsets (ps), CPU s, fit residual of each code |
| phase_offsets(env, codes, boost, seeds, bias=...) | offsets of each seed (ps), CPU s |
| nominal_parameters(env, tables, codes, boost_codes, folder, name, bias) | the nominal parameter file, its parts, CPU s and fit residuals |
| parameters(env, tables, codes, step, pulses, channels, offsets) | the parameter file, written and read back |
| characterise(env, seeds=()) | the whole characterisation: parameters, codes, CPU s |

## Model against the lane

The lane bench (benches/lane.py) runs the nominal characterisation of its corner and the transistor lane on the same codes, with the lane deck and the pulse deck side by side:

1. calibrate gives the tables and the codes that the RTL's loops find on them (pcode, ncode, bcal_p, bcal_n), and the boost code is PresetLong of rtl/tx_presets_pkg.sv.
2. bias_point gives the boost bias operating point at those codes.
3. The whole transistor lane runs on those codes, with the bias .ic line.
4. nominal_parameters takes one pulse deck at the preset code and the S21 of both ladders.
5. lane_eye gives the model's PRBS eye over the lane's bits, and model_error_pct = 100 · |model − lane| / lane on the eye height.

The lane prints these figures beside its own.

| Figure | Meaning |
|---|---|
| pcode, ncode, bcal_p, bcal_n, boost_code | codes of the run, from the RTL on the model and from PresetLong |
| model_eye_height_mv | the model's PRBS eye at the receiver over the lane's 128 bits |
| model_pad_eye_height_mv | the same at the pad into 100 ohm, the driver alone |
| model_fit_residual_mv | rms residual of the pulse fit at the preset code |
| model_error_pct | model against the lane on eye height, in percent of the lane's |
| model_cpu_s | CPU seconds of everything but the lane deck (tables, RTL loops, bias point, pulse deck, S21, model) |

A closed lane eye leaves model_error_pct unprinted with a message, so the row fails rather than reading a meaningless ratio.

### Lane results

All from `signoff sim signoff/toggletx.toml lane --corner tt|ss|ff --at wirescale=1` on schematics, 128 checked PRBS7 bits each, with the codes that the RTL found on each corner's tables and boost code 31 (PresetLong before the preset sweep). The lane figures are transistor results and the model figures are the model's, built from the same run's own characterisation.

| Run | Corner | pcode, ncode, bcal_p, bcal_n | Lane eye | Model eye | model_error_pct | Fit residual | cpu_s (lane), model_cpu_s |
|---|---|---|---|---|---|---|---|
| lane_ss_1, bias from power-up, isolated-ones pulse | ss | 99, 96, 14, 13 | 77.4 mV | 51.5 mV | 33.4% | | 803 s, 310 s |
| lane_tt_2 | tt | 85, 82, 7, 5 | 170.4 mV | 163.6 mV | 4.0% | 15.1 mV | 990 s, 586 s |
| lane_ss_2 | ss | 99, 96, 14, 13 | 155.7 mV | 143.3 mV | 8.0% | 22.7 mV | 785 s, 485 s |
| lane_ff_2 | ff | 71, 69, 2, 1 | 176.2 mV | 173.9 mV | 1.3% | 12.2 mV | 876 s, 594 s |

Every run had 0 bit errors. Starting the bias settled doubled the ss lane's eye (77.4 to 155.7 mV, 0.73 to 0.82 UI) and raised its transition bit from 3.8 to 5.2 dB above a run of four, because its checked window no longer catches the boost bias on its way up. The model stays 4 to 8% below the lane at every corner. At tt and ss the model's pad eye into 100 ohm (429 and 394 mV) is the driver alone, so most of the remaining difference is the pattern dependence that the fit residual shows.

## Preset sweep

`make presets` runs the model bench at ss and then model/preset_sweep.py on its parameter file, which writes rtl/tx_presets_pkg.sv with the reason for each code in its header. It is a make target and not part of CI. The committed package comes from the same two steps on commit cd9c63f, the boost cell of unit sources with its lvt pull hold (`signoff sim signoff/toggletx.toml model --corner ss`, codes 101/95 and bcal 17/12 from the RTL, 3,380 CPU s, then model/preset_sweep.py on its parameter file). These are the worst-seed widths from the model on the schematic characterisation:

| Channel | Worst-seed width at 1e-12 by code 0, 8, 16, 24, 31 (UI) | Preset |
|---|---|---|
| long | 0, 0, 0.152, 0.245, 0.225 | 24 |
| short | 0.617, 0.596, 0.431, 0.336, 0.262 | 0 |

The bcal DAC and the replica devices were rebuilt after that run. That moves the codes that the RTL finds, not the boost current that they calibrate to, so we did not run the sweep again for it.

Two earlier sweeps chose other codes. On commit f207b5a, before the unit sources, codes 24 and 31 opened the long channel almost equally (0.2270 and 0.2271 UI at seed04) and the sweep took 31 (PresetShort 0). The first sweep ran before the calibration cells were resized and the boost cell was retrimmed, found no code that opened the long channel, and took code 24 on the lowest BER of its worst seed (PresetShort 8).

## Long-channel eye width at 1e-12

The row model_eye_width needs 0.22 UI at ss at the worst of the eight seeds, and the model gives 0 UI. Three attempts are recorded, each on the model bench's characterisation at ss.

| Attempt | Change | Worst-seed width | Nominal width |
|---|---|---|---|
| 1 | isolated-ones pulse, 12 ISI terms exact, bias from power-up | 0 UI at every code | not computed |
| 2 | the same pulse with 32 ISI terms exact | 0 UI (the nominal offsets of the isolated ones already close it, lowest BER 1e-7) | 0.154 UI at code 31 with ideal offsets |
| 3 | bias started at its operating point, a pulse for each phase fitted over PRBS7, seed offsets counted from a deck without mismatch | 0 UI at every code (seed06 and seed08 closed at codes 24 and 31) | 0.595 UI at code 31 |

Attempt 1 is the model bench run of the earlier revision of this document. Attempt 2 was computed from the pulse decks of build/dev/char_ss (pcode/ncode 99/96, bcal 14/13, code 31) with the model alone. Attempt 3 is the run of the results above.

What closes the eye after attempt 3 is the circuit, not the model's statistics. The exact ISI sum of 32 terms agrees with 64 terms within 0.001 UI, the pulse is fitted to 100 bits from a settled bias, and the eye is 0.45 to 0.58 UI at code 31 for five seeds. The three seeds that close it have edge spreads of 10.8 to 12.6 ps between the four phases at the pad, against the 10 ps that the plan allows the worst seed, and on the long channel at ss a bit that short also loses enough of its cursor to close the rarest patterns. Getting the row met needs the serialiser's phase spread at the worst seed inside its budget (or more vertical margin on the long channel at ss, where bcal 14/13 leaves the boost at 5.2 dB in the lane). Where in the serialiser the spread arises is in doc/notes/model_eye_width_seeds.md.

## Limits

The model is linear. Its pulses are the best linear fit over random data, and the fit's residual (22.7 mV rms at ss, boost code 31) is the pattern dependence of the boost that it cannot hold, such as the kick of each push turn-on on veqp (doc/notes/boost_bias_kick.md). It treats the channel ends as matched (S11 and S22 taken as zero) and ignores the driver's own reflection, which the 45 to 55 ohm impedance row keeps small and which the ac check above bounds at 0.05 dB. Mismatch seeds only move the transitions of each phase, and a change of pulse shape between seeds is not modelled.

## On the committed design

The model bench ran again in the CI run of commit 5973f71 (`bash .ci/run` on a clean clone, `signoff run` whole), on the boost cell of unit sources with its lvt pull hold, the replicas of unit devices, the 9k bcal DAC and the idle bias branch powered down. Its codes from the RTL are pcode/ncode 101/95 and bcal 20/20 at ss.

| Figure | Value | Row |
|---|---|---|
| eye_width_1e12_ui, long channel, worst seed | 0.240 UI at code 24 (seed04 worst) | at least 0.22 UI |
| short_eye_width_1e12_ui, worst seed | 0.618 UI at code 0 (seed04 worst) | at least 0.22 UI |
| model_eye_height_mv, long channel | 142.8 mV | |
| CPU | 3,514 s | |

The row model_eye_width is met by 0.020 UI. The CI run of commit 25af055, before the idle branch was powered down, read 0.241 UI in 3,313 CPU s. On commit f207b5a, before the unit sources and the pull hold, the same bench read 0.227 UI at code 31, in the CI run of commit 7b639ee (2,977 CPU s) and in `make presets` (3,527 CPU s). The phase spread at the worst seed remains the item to fix (doc/notes/model_eye_width_seeds.md).
