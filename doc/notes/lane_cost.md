# Lane run time

The transistor lane is one ngspice run of the whole slice, ser16to8 on kit cells, the word launch, the data path of the analog slice, the pads and the long channel. Nearly all of its time goes into the BSIM-CMG evaluations of every transistor at every Newton iteration: on the first 3 ns at tt the matrix load took 146 of 158 CPU s, the factorisation 5 s and the solve 1 s. ngspice evaluates every OSDI device at every iteration, with no bypass, so an idle transistor costs as much as a switching one, and the cost of a run is close to the number of transistors times the number of Newton iterations. The step stays at the 2 ps ceiling most of the time, and each time point takes about 3.7 iterations, so a run costs about the same for each simulated nanosecond.

## What the lane does now

| Change | Why it saves time |
|---|---|
| The checked window starts 3.5 ns after the first word-clock edge: 0.25 ns of word-clock lag, the measured latency of 1.05 ns, 1.2 ns of channel and 1.0 ns of settling | the first lane waited for the 3.5 ns latency bound and let word 0 leave twice |
| The divider reset is released at 0.6 ns instead of 1.0 ns | its first ck2 edge comes 500 ps earlier |
| Each word bit is launched by a kit latch (DHLx1) that is transparent while wclk is high, and din moves only while wclk is low | the word still leaves on the rising edge of wclk through a kit cell, with 16 transistors a bit instead of 26 for an inverter and a flop |
| Parallel kit capacitors are merged once the kit resistors are shorted (1,429 to 180 in the cells the lane uses) | fewer matrix entries |
| `.option klu` and `.save` of the probed nodes only | KLU was 15% faster than SPARSE on the first 3 ns, and the run stores no kit-cell node |
| The lane runs tx_datapath (spice/tx_datapath.sp), the slice without its calibration level, which tx_analog now instantiates next to the calibration level | 2,790 transistors instead of 3,357 |
| The bench clocks are smooth functions of time instead of pulse sources | 16% fewer time points and 12% fewer iterations on the first 3 ns at tt |

The calibration level (replicas, reference divider and comparator, 567 transistors) is idle in the lane with cal_en low, and none of its devices connects to a net of the data path. It shares only rext and the outputs rep_veqp and rep_veqn of the bias branch that is not selected, which reach veqp and veqn through nothing but the off switches of boost_bias. The lane keeps boost_bias whole, both branches and all switches, because those switches load veqp and veqn. Removing the calibration level moved the pad by under 0.1 mV on the first 3 ns at tt.

A pulse source sets a breakpoint at each corner of its ramps, and at every breakpoint ngspice drops to first order and cuts the step to at most a tenth of the gap to the next breakpoint. The six clocks put a breakpoint every 12.5 ps on average. The clock sources are now behavioural voltage sources of time alone, `vdd/2 (1 + tanh(a sin(2 pi (t - t_rise) / T)) / tanh(a))`, held at 0 V until a quarter period before the first rise. The factor a gives the 12 ps 10-90% edge of the 15 ps linear ramp, and the midpoint of each edge stays where the ramp had it. They still drive the slice through their 100 ohm source resistors. The same writer serves the characterisation decks, but the model bench has not been run with the smooth clocks, nor with tx_analog as the data-path level plus the calibration level (a 0.3 ns deck of the lane on tx_analog ran, with its 3,357 transistors). On the first 3 ns at tt the smooth clocks moved the crossings of wclk, q0, T_P, S_P to S_N and the pad by at most 0.22 ps.

The settling time was first set to 0.5 ns. That run read a 116 mV eye at tt, where the same waveform gives 135 mV once the first 8 checked bits are left out, because the pad idles low from power-up until word 0 arrives and the long channel takes about 8 bits to forget it. The window now starts 0.5 ns later.

## Side by side with the first lane

Each pair of lanes was started together at tt on the same 8-core machine, each through `signoff sim signoff/toggletx.toml lane --corner tt --at wirescale=1 -j 1`. The first lane ran from a work tree of its own commit (a32c31b) with its own build. CPU seconds are the lane's `cpu_s` print, and a simulated bit is 62.5 ps of the run. The machine was shared with other runs, so the absolute figures move from run to run and only the ratio within a run counts.

| Run | Lane | Bits simulated | Bits checked | CPU s | CPU s a bit |
|---|---|---|---|---|---|
| 1 | first lane | 252 | 128 | 1,445 | 5.73 |
| 1 | new lane with 0.5 ns of settling, cells of d0452f4 | 192 | 127 | 881 | 4.58 |
| 2 | new lane as committed, cells of d0452f4 | 200 | 128 | 1,062 | 5.29 |
| 3 | first lane | 252 | 128 | 1,623 | 6.44 |
| 3 | new lane on the cells of 49fc292, with the calibration level in tx_analog | 200 | 128 | 1,216 | 6.05 |
| 4 | first lane | 252 | 128 | 1,097 | 4.35 |
| 4 | new lane on tx_datapath with smooth clocks (e724219) | 200 | 128 | 606 | 3.02 |
| 5 | first lane | 252 | 128 | 1,265 | 5.02 |
| 5 | new lane on tx_datapath with smooth clocks (e724219) | 200 | 128 | 719 | 3.59 |

Run 1 puts the new lane at 0.61 of the first lane's CPU seconds and 0.80 of its CPU seconds a bit, on the same cells. In run 2 the first lane was stopped by its 30-minute limit at 13.2 ns of 15.75 ns, with the machine more heavily loaded, so that run gives no ratio. Run 3 carried the calibration level and a boost_bias of 146 transistors instead of 24, and cost 0.75 of the first lane's CPU seconds and 0.94 a bit. Runs 4 and 5 are the lane as it stands: 0.55 and 0.57 of the first lane's CPU seconds, and 0.69 and 0.72 of its CPU seconds a simulated bit. In both runs the new lane finished 8 to 9 minutes before the first one, so the end of the first lane ran on a machine with one run fewer.

The lane does not reach one half a simulated bit. The attempts and the reason follow.

## Attempts at one half a simulated bit

The short runs below cover the first 3 ns of the lane deck at one corner, in a scratch folder with the deck that build_deck writes and one edit each. Their iteration counts do not depend on the load of the machine.

| Deck, first 3 ns | Corner | Transistors | Time points | Iterations | Result |
|---|---|---|---|---|---|
| lane with the calibration level, pulse clocks, 2 ps | tt | 3,357 | 1,855 | 6,544 | done |
| first lane (a32c31b), 2 ps | tt | 2,788 | 1,854 | 6,412 | done |
| tx_datapath, pulse clocks, 2 ps | tt | 2,790 | 1,856 | 6,546 | done |
| tx_datapath, smooth clocks from time 0, 2 ps | tt | 2,790 | 1,550 | 5,751 | done |
| the same with reltol 3e-3 | tt | 2,790 | 1,531 | 5,479 | done |
| tx_datapath, smooth clocks held low until the first edge, 2 ps | ff | 2,790 | 1,568 | 5,898 | done |
| the same, 3 ps | tt | 2,790 | 1,076 | 4,307 | done |
| the same, 3 ps | ff | 2,790 | | | stops at 0.301 ns |
| smooth clocks from time 0, 4 ps | tt | 2,790 | | | stops at 1.453 ns |
| smooth clocks from time 0, 4 ps | ff | 2,790 | | | stops at 0.288 ns |
| pulse clocks, 4 ps | tt | 2,790 | | | done to 2.5 ns |

Attempt 1, no device that the lane does not need, and no breakpoint that it does not need. These are runs 4 and 5 above, 0.69 and 0.72 a bit. The lane's transistor count is now that of the first lane (2,790 against 2,788): the latches saved 160 transistors in the word launch, while boost_bias grew by 122 and the boost cells by 40 since then. The remaining saving is in iterations.

Attempt 2, a longer step ceiling. With the smooth clocks a 3 ps ceiling needs 25% fewer iterations than 2 ps on the first 3 ns at tt, which would put the lane near 0.52 a bit. It stops at ff at 0.301 ns, on the first ck2 edge after power-up, and 4 ps stops at tt at 1.453 ns and at ff at 0.288 ns. The failure is the one in the note on the step ceiling at the fast corner: after an accepted point, no step down to 5e-24 s converges. At 4 ps at tt the failure stays at 1.453 ns with trap instead of gear, with SPARSE instead of KLU, with gmin 1e-10, vntol 1e-4, abstol 1e-9, itl4 60, rshunt 1e8, cshunt 1e-18, with the channel replaced by wires, with the launch latches replaced by resistors, and with ser16to8 on a ck2 source of its own. It moves to 2.091 ns with rshunt 1e6, to 2.067 ns with backward Euler, and to 2.451 ns when d[7:0] drives 1 fF instead of the slice. Every failure comes 110 to 160 ps after a ck2 rising edge, while the word capture and the half-word select of ser16to8 settle. Since no step size gets past the accepted state, the Newton iteration fails at the state itself, in the device evaluation of some transistor of the kit cells, and not through the step. We did not find the transistor: the internal node names that ngspice prints for OSDI devices do not match their values (a node named as a thermal node carries a drain voltage), so the nodes in its warnings cannot be trusted.

Attempt 3, the solver's options at 2 ps. reltol 3e-3 saved 5% of the iterations, and a looser reltol trades accuracy for little. KLU against SPARSE changes the 8% of the run that is not device evaluation. Trap and backward Euler do not make a longer ceiling safe (attempt 2). An iteration count of about 3.7 a time point stays with every tolerance we tried.

The kit-cell count was not changed. ser16to8 is 1,304 transistors, 858 of them in 26 DFFASRHQNx1 flops with asynchronous set and reset (33 transistors each), and the word launch 256. The 24 data flops of ser16to8 would need 24 transistors each without their reset (DFFHQNx1, DFFLQNx1), which saves 216 transistors, 8% of the lane, and puts it near 0.64 a bit. That is a change to the RTL and its reset behaviour, not to the lane.

## Why one half is out of reach

The lane's cost is the transistor count times the Newton iterations. The transistor count is that of the first lane, and every transistor left is in the data path or in the bench's word launch, which the plan asks for. At a 2 ps ceiling the number of time points is set by the ceiling, and the iterations a point by the devices. The smooth clocks removed the extra points of the breakpoints, and the tolerances move the rest by 5%. One half a bit needs about 1.4 times fewer iterations than runs 4 and 5, which only a longer ceiling gives, and a longer ceiling stops the lane at ff. The best ratio is 0.69 a simulated bit (run 4), and 0.72 in run 5.

## Figures of the lanes

Each corner was run once with the lane as it stands (e724219) and once with the lane before it (cf10217), which has the calibration level and pulse clocks, through `signoff sim signoff/toggletx.toml lane --corner C --at wirescale=1 -j 1`. The worst S_P to S_N skew takes the larger of two nearly equal skews of opposite sign, so its sign can flip between runs.

| Figure | tt before | tt now | ss before | ss now | ff before | ff now |
|---|---|---|---|---|---|---|
| bits_checked, bit_errors | 128, 0 | 128, 0 | 128, 0 | 128, 0 | 128, 0 | 128, 0 |
| eye_height_mv | 166.40 | 165.93 | 78.63 | 78.50 | 221.34 | 222.76 |
| eye_width_ui | 0.8545 | 0.8553 | 0.7469 | 0.7501 | 0.8576 | 0.8597 |
| latency_ns | 1.0239 | 1.0236 | 0.9808 | 0.9806 | 1.0468 | 1.0465 |
| handoff_setup_ps | 34.47 | 34.31 | 22.60 | 22.40 | 41.11 | 41.09 |
| handoff_hold_ps | 20.83 | 20.80 | 27.46 | 27.51 | 16.60 | 16.54 |
| sp_sn_skew_ps | -1.21 | 1.21 | -1.72 | -1.73 | 0.95 | 0.96 |
| toggle_gap_ps | 15.18 | 15.10 | 20.64 | 20.59 | 12.51 | 12.35 |
| toggle_width_min_ps, max | 43.31, 46.90 | 43.44, 46.95 | 33.25, 41.35 | 33.66, 41.51 | 47.78, 49.77 | 48.05, 49.80 |
| boost_on_min_ps, max | 60.12, 77.61 | 60.09, 77.74 | 38.58, 78.76 | 40.09, 78.91 | 60.91, 75.56 | 60.66, 75.61 |
| rz_glitch_mv | 3.89 | 3.87 | 3.49 | 3.50 | 4.25 | 4.23 |
| pad_eye_height_mv | 437.5 | 437.5 | 377.3 | 377.7 | 497.1 | 497.1 |
| pad_edge_spread_ps | 1.28 | 1.26 | 1.87 | 1.86 | 1.13 | 1.00 |
| cpu_s | 876 | 606 | 804 | 547 | 979 | 603 |

The CPU seconds of this table come from runs that overlapped in different ways, so only runs 4 and 5 above give a ratio. Run 5 of the new lane gave the same figures as run 4.

Timing figures move by up to 0.4 ps and the eye by up to 1.4 mV. The shortest boost on-time at ss moved by 1.5 ps, because it is a pulse that the boost gating half swallows, and that width follows the toggle width (0.4 ps longer) several times over. These moves are of the size of the lane's own step error. In short runs of the first 3 ns at ss, a 1 ps ceiling against 2 ps moved the pad crossings by up to 0.62 ps with the pulse clocks and 0.72 ps with the smooth ones, and T_P by 0.28 and 0.36 ps. At a 1 ps ceiling the two clock shapes differ by 0.06 ps at the pad and at T_P, and each toggle is 0.08 to 0.11 ps wider with the smooth clocks. The same deck with the pulse's own linear ramps, written as a clipped triangle wave so that it sets no breakpoints either, moved T_P against the pulse clocks by 0.17 ps at 2 ps. So most of the difference comes from where the steps fall once the breakpoints are gone, not from the shape of the edges.
