# Lane run time

The transistor lane is one ngspice run of the whole slice, ser16to8 on kit cells, the word launch, the pads and the long channel, and its time goes into the BSIM-CMG evaluations of every transistor at every step. On the first 3 ns at tt the kit cells of ser16to8 and the launch flops were 62% of the first lane's cost, and the analog slice the rest. The step stays at the 2 ps ceiling most of the time, so a run costs about the same for each simulated nanosecond.

## What the lane does now

| Change | Why it saves time |
|---|---|
| The checked window starts 3.5 ns after the first word-clock edge: 0.25 ns of word-clock lag, the measured latency of 1.05 ns, 1.2 ns of channel and 1.0 ns of settling | the first lane waited for the 3.5 ns latency bound and let word 0 leave twice |
| The divider reset is released at 0.6 ns instead of 1.0 ns | its first ck2 edge comes 500 ps earlier |
| Each word bit is launched by a kit latch (DHLx1) that is transparent while wclk is high, and din moves only while wclk is low | the word still leaves on the rising edge of wclk through a kit cell, with 16 transistors a bit instead of 26 for an inverter and a flop |
| Parallel kit capacitors are merged once the kit resistors are shorted (1,429 to 180 in the cells the lane uses) | fewer matrix entries |
| `.option klu` and `.save` of the probed nodes only | KLU was 15% faster than SPARSE on the first 3 ns, and the run stores no kit-cell node |

The settling time was first set to 0.5 ns. That run read a 116 mV eye at tt, where the same waveform gives 135 mV once the first 8 checked bits are left out, because the pad idles low from power-up until word 0 arrives and the long channel takes about 8 bits to forget it. The window now starts 0.5 ns later.

A step ceiling of 3 or 4 ps would save another 26 to 29%, but it stops the lane at ff (see the note on the step ceiling at the fast corner).

## Side by side with the first lane

Each pair of lanes ran at tt at the same time on the same 8-core machine, each through `signoff sim signoff/toggletx.toml lane --corner tt --at wirescale=1 -j 1`. The first lane ran from a work tree of its own commit (a32c31b) with its own build. CPU seconds are the lane's `cpu_s` print, and a simulated bit is 62.5 ps of the run. The machine was shared with other runs, so the absolute figures move from run to run and only the ratio within a run counts.

| Run | Lane | Bits simulated | Bits checked | CPU s | CPU s a bit |
|---|---|---|---|---|---|
| 1 | first lane | 252 | 128 | 1,445 | 5.73 |
| 1 | new lane with 0.5 ns of settling, cells of d0452f4 | 192 | 127 | 881 | 4.58 |
| 2 | new lane as committed, cells of d0452f4 | 200 | 128 | 1,062 | 5.29 |
| 3 | first lane | 252 | 128 | 1,623 | 6.44 |
| 3 | new lane on the cells of 49fc292, with the calibration level in tx_analog | 200 | 128 | 1,216 | 6.05 |

Run 1 puts the new lane at 0.61 of the first lane's CPU seconds and 0.80 of its CPU seconds a bit, on the same cells. In run 2 the first lane was stopped by its 30-minute limit at 13.2 ns of 15.75 ns, with the machine more heavily loaded, so that run gives no ratio. Since commit c8cb106 tx_analog also holds the calibration level (replicas, reference divider and comparator, about 565 transistors, idle in the lane with cal_en low) and a boost_bias of 146 transistors instead of 24. Run 3 puts the lane with those at 0.75 of the first lane's CPU seconds and 0.94 a bit. A data-path level without the calibration would let the lane drop its transistors again. The lane of run 3 had lost its boost (see the note on the lane and the swapping bias branches), which does not change the cost of a step.

Neither ratio reaches one half. The lane still spends most of its time on the transistors of ser16to8 and of the analog slice at every step, and a longer step ceiling is not safe at ff.

## Figures of the two lanes

The new lane of run 2 gives the figures of the first lane of run 1, so the latches, KLU and the merged capacitors do not move the lane. The worst S_P to S_N skew takes the larger of two nearly equal skews of opposite sign, so its sign can flip between runs.

| Figure | First lane, run 1 | New lane, run 2 |
|---|---|---|
| eye_height_mv | 132.3 | 132.1 |
| eye_width_ui | 0.780 | 0.780 |
| latency_ns | 1.0188 | 1.0190 |
| handoff_setup_ps, handoff_hold_ps | 34.7, 20.7 | 34.5, 20.8 |
| sp_sn_skew_ps | -1.20 | 1.19 |
| toggle_gap_ps | 14.9 | 15.0 |
| rz_glitch_mv | 3.89 | 3.89 |
| pad_eye_height_mv | 424.5 | 420.2 |
