Design review
=============

The plan was reviewed before any design work by reviewers who had only the
specification and the plan. Each finding below was worked as a concrete case,
fixed in the plan, and is tracked here against the design as built. A second
reading of the plan added the cases R1 to R3, and a review of its second
revision, which took in what the first transistor lane showed, added R4 to R8.
A review of the slice as built added R11 to R13, and a review of the plan's
third revision, which answers them, added R14 to R18. A second review of
the slice as built added R19 to R22, and a review of the plan's fourth
revision added R23 to R29. R13, R15 and R19 to R22 are built, with R29,
R14 is built with its own cause found (see its row), R11, R12, R16 and R17
are not built yet, and R18 is measured on every whole run. R23 to R28
concern the on-chip clock generator, which is not built yet, and are not
listed here.
Where the covering run does not exist yet, the last column says so, and the
item stands on the pending list.

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 28 24

   * - #
     - Failing case
     - Severity
     - Fix, as built or planned
     - Covered by
   * - 1
     - Boost runs out of headroom. At ss the push source and its switch see
       0.12 V at the transition peak, so a bias trimmed at a large drain
       voltage delivers 70 to 80% of its current and full code gives 5.0 to
       5.8 dB.
     - blocks boost_max
     - Boost is calibrated at its operating point: the push and pull
       replicas in zcal_replica drive a 1/16 pad replica against the
       full-code peak taps of ref_divider. 31 units designed for 7 dB.
     - boost bench with every run calibrated on its own tables at every
       corner: 6.36, 6.54 and 6.28 dB nominal and 6.34, 6.54 and 6.10 dB at
       the worst run, so boost_max is met (whole run of commit 037a41c)
   * - 2
     - Boost calibration signal under the comparator offset: 17 mV on rext
       against 21 mV rms offset, so the step times out on many dice.
     - blocks calibration
     - Replica at 1/16 of full scale compared near 0.55 V, offset trimmed
       first, separate pull step, complementary comparator inputs, all
       built (cal_comparator, zcal_replica).
     - logic bench cases with offsets at 3 sigma at tt, ss and ff;
       cal_comparator_tb at the three levels
   * - 3
     - Impedance misses 10% with a 6-bit code and chopped averaging.
     - blocks output_impedance
     - 7-bit pcode and ncode near 80 at tt, offset trim before the searches,
       no chopping. The replica finds 83/81 at tt, 98/95 at ss and 70/69 at
       ff, the codes of the driver's own sweep.
     - zout bench (benches/zout.py), 10 seeds a run at both rext ends and
       every corner: 48.0 to 51.6 ohm, every seed ready
   * - 4
     - The model's all-pattern eye is compared with the 127-bit transistor
       eye, so an exact model is 25 to 64% off.
     - blocks model_agreement
     - The model superposes its pulse response over the same PRBS7 bits
       with the lane's own checker (model/link.py, lane_eye).
     - the lane prints model_error_pct on the logic's codes: 1.9, 1.4 and
       1.5% at tt, ss and ff
   * - 5
     - With d launched on the rising edge of ck2 the 8:4 handoff has no
       working phase at ss (-7 ps).
     - blocks prbs_errors at ss
     - ser16to8 launches d on the falling edge of ck2, so both windows of
       q[k] are 4 UI. One ck2 to ck4 phase serves every corner.
     - lane bench prints handoff_setup_ps and handoff_hold_ps at every corner
       and with doubled wires
   * - 6
     - A NOR SR latch skews S_P against S_N by one gate (18 to 25 ps).
     - degrades eye
     - The toggles drive both outputs directly with a weak keeper.
     - lane bench prints sp_sn_skew_ps at every corner; row
       latch_crossing_skew on toggle_gen_tb
   * - 7
     - Override and restart fight the sequencer over one code bus.
     - breaks modes
     - The replica has its own search codes, and driver codes change only at
       the end of a step or from ZCODE under override (tx_cal_seq).
     - logic bench cases override and restart after ready with traffic
   * - 8
     - The zout bench with a transient StrongARM search costs five times its
       CPU budget.
     - degrades CI time
     - Offset by bisection, replica tables, loops in Icarus, zout by .op.
       A seed costs 35 to 45 CPU s, with the boost part of the tables taken
       from the corner's nominal tables.
     - zout bench CPU in *Calibrated output impedance*, CI time in
       *Verification*
   * - 9
     - The energy table missed the boost switch drive.
     - degrades margin
     - Budget restated at 0.56 pJ/bit with the switch drive.
     - energy bench (not built yet)
   * - H1
     - An RZ flip-flop built as a static flop with output AND gates glitches
       on every clock edge and fires false toggles.
     - breaks data
     - rz_flop is a sense-amplifier front end whose rails are both low in
       reset, and exactly one rises after evaluation.
     - lane bench prints rz_glitch_mv, rz_flop_tb
   * - H2
     - A tn followed by a tp that overlap at the latch fight each other.
     - breaks data
     - A toggle ends with the reset of flop k-1, which is faster than the
       evaluation of flop k.
     - lane bench prints toggle_gap_ps (negative is an overlap),
       toggle_gen_tb
   * - R1
     - The comparator offset is trimmed at VDD/2, but the boost steps decide
       at the peak taps, where only one input pair conducts, so the mid trim
       leaves about 15 mV with opposite signs at the two taps.
     - blocks boost_max
     - Three trims (mid, high, low), the high and low ones taken on the
       step's own peak tap just before it.
     - cal_comparator_tb finds the offset and trim step at all three levels;
       logic bench
   * - R2
     - The boost search moves the live bias, so a restart under traffic
       drags the push current towards 1.6 times its value.
     - breaks restart
     - Bias branches that swap at lock (see R5).
     - logic bench case restart after ready, live codes checked
   * - R3
     - The 1e-12 eye width leaves out the serialiser's timing errors.
     - blocks model_eye_width
     - Edge times of the four phases at ss over 8 seeds, and a statistical
       eye from phase-dependent pulses of the worst seed (model/link.py).
     - model bench at ss; lane prints pad_edge_phase0_ps to
       pad_edge_phase3_ps at every corner
   * - R4
     - Boost is set at DC but read at the UI centre, where the main path
       alone reaches only 0.84 to 0.86 of its level, so code 0 reads -1.3
       to -1.5 dB.
     - blocks boost_zero, boost_max
     - The shortfall was the charge of the disabled legs' mid nodes
       (1.0 dB) and the boost switch drains (0.3 dB). Each leg group now
       has one mid net, with 1-fin slvt devices, so code 0 reads -0.16 to
       -0.18 dB. The boost bit stages were then retrimmed to the faster
       main path and land within 3 ps of the data crossing.
     - boost_tb prints DC and UI-centre levels at every corner
       (doc/notes/main_path_settling.md); boost bench on the logic's codes,
       boost_zero -0.14 to -0.16 dB
   * - R5
     - A replica branch whose code is copied to the live bias leaves an
       uncalibrated diode pair, 17 to 25% of live current on a seed.
     - blocks boost_max on seeds
     - Two identical bias branches a side that swap at lock (bias_swap),
       with slvt select gates so the live lines settle within a nanosecond.
       The idle branch is powered only while cal_en is high.
     - boost_bias_tb (veqp moves 0.08 mV at the swap, idle branch 0.2 to
       4.3 uA with cal_en low); logic bench restart case, with cal_en high
       on both sides of the swap; lane at every corner
   * - R6
     - The timing budget could not meet the model's eye-width row.
     - blocks model_eye_width
     - Budget cut to 10 ps at the worst seed.
     - model bench at ss with seeds: 0.240 UI at the worst seed on the
       committed design, with seeds that spread the pad edges by up to
       about 12 ps before the boost cell's unit sources; the lane's pad edge spread is 0.7 ps at tt and 1.3 ps
       at ss
   * - R7
     - A toggle widened toward a UI cannot keep a positive gap, while toggles
       shorter than a UI lost the boost at ss.
     - blocks prbs_errors
     - The toggle width is untouched. The boost fronts hold the switches on
       after the toggle through a slow copy of it, and the opposite toggle
       clears the hold, so push and pull hand over on alternating bits.
     - lane prints boost_on_min_ps, boost_on_max_ps, toggle_gap_ps and
       pad_transition_ratio_db at every corner (62.8 ps or more at every
       corner and crossing); boost_tb gate and current on-times. The ceiling
       of about 60 ps at ff is missed (63.3 to 75.8 ps in the ff lane) after
       three recorded attempts, so boost.on_time stays on the pending list
   * - R8
     - Under override the boost steps run on an uncalibrated replica.
     - breaks override mode
     - Under override the logic loads ZCODE into rep_pcode and rep_ncode
       before the high trim.
     - logic bench case override then boost; fault override_replica_codes
   * - R9
     - Return loss at 8 GHz. The pad capacitance alone leaves about 14.6 dB
       against a 100 ohm port, the driver legs bring it to 12.9 dB, and the
       switch drains of both boost cells at full code to 9.8 dB.
     - misses the stretch row return_loss
     - None yet. The boost switches are sized for the boost current at the
       transition peak, and a smaller drain would need a larger gate
       overdrive than the switch drive gives at ss.
     - rloss bench at tt (9.79 dB at 8 GHz); listed on the pending list as
       return_loss.stretch
   * - R10
     - Energy against the plan's budget. The boost current sources take
       2.42 mW where the plan had 1.3 mW, and the bias replica 0.56 mW where
       it had 0.2 mW.
     - none: 0.581 pJ a bit against the 0.7 pJ row
     - The budget is measured block by block in the energy bench, and
       model/power_budget.py checks that the blocks add up to the supply.
     - energy bench at tt and its block table in the datasheet
   * - R11
     - The model gives each phase one edge offset, the mean of its rising
       and falling pad crossings, and moves both edges by it. The two edges
       start in different paths (rz_p and T_P, rz_n and T_N) and split by
       -2.2 to +1.9 ps in rz_flop_tb on seeds 01 to 05 and -1.8 to +1.1 ps
       in toggle_gen_tb on seed04. A 2 to 4 ps split costs about as much
       width, and only 1.25 ps is left above 0.22 UI.
     - blocks model_eye_width
     - Eight offsets a seed, a rising and a falling one for each phase, and
       each bit built from the edges of its own polarity.
     - unit test with a synthetic split, which must report it and narrow a
       clean NRZ eye by about 0.064 UI, and the model bench at ss (not
       built yet)
   * - R12
     - The statistical eye moves only the timing of each seed and keeps the
       nominal pulses. On seed01 at ss the boost bench reads 6.28 dB at code
       31 against 6.79 dB nominal, about 10.5% less boost current and about
       0.016 UI of long-channel width at the preset.
     - blocks model_eye_width
     - Each seed runs on its own pulses, at the codes that the RTL finds on
       that seed's own tables (see R17).
     - model bench at ss printing each seed's width with its own pulses
       (not built yet)
   * - R13
     - The comparator trim reaches 71 mV at ss and 0 C (4.75 mV steps),
       while the measured offset is 25.3 to 28.3 mV rms, or 76 to 85 mV at
       3 sigma. Beyond the reach the trim pins at a rail, the step times out
       after 200 strobes and the sequencer ends in error, so about 1% of
       dice at cold ss never bring the link up. The logic bench's 3 sigma
       case uses 21 mV on the locked-corner tables and cannot see it.
     - breaks bring-up
     - A six-bit trim (see R15) whose smallest reach is 137.2 mV at ss and
       0 C and 146.6 to 163.8 mV at the locked corners, against 130.3 mV
       (4.5 sigma of 28.94 mV, the largest rms of the six-bit cell's ten
       seeds at every level and corner, high tap at ss). The logic bench
       takes 28.94 mV as its sigma. Its cases at +3.5 and -3.5 sigma
       (101.3 mV) on the cold ss table, which carries the trim's measured
       curve, reach ready with the mid trim on 59 and 5.
     - cal_comparator_tb at every corner and at ss and 0 C (project rows
       comparator_trim_reach and comparator_trim_reach_cold), and the logic
       bench's cold_calibration case on tables written at ss and 0 C
   * - R14
     - A draft of the third revision moved the peak taps to 0.839 and 0.161
       of VDD for a 7.5 dB target. At ss the high tap is then 0.558 V while
       the replica's push node reaches only 0.565 V at bcal_p 31, and the
       pull node 0.102 V against a 0.107 V tap, because the replica runs out
       of headroom (344 uA of 647 uA delivered). Near the tap one code moves
       the node by 1 to 2 mV, so a seed that locks at 26 today sticks at 31
       and times out. At ff the target less 0.5 and 0.9 dB leaves 6.1 dB,
       under the plan's own 6.2 dB.
     - blocks boost_max, breaks bring-up at ss
     - The taps stay at 0.82 and 0.18 of VDD (7 dB at DC). A trace of
       seed01 found the loss elsewhere than the plan put it. The boost
       switches and their gate drivers move full code by under 0.01 dB, so
       they stay single instances. The boost bench drove the pads from the
       bias branch that the tables do not search, and the push replica of
       zcal_replica was 8 units. The bench now drives the pads from the
       searched branch, both boost replicas are 31 units, and the high trim
       has its finer step (R15).
     - boost bench at every corner, nominal and seeds, on the logic's codes:
       boost_max is met at every corner, while seed01 at ff stays under the
       plan's 6.2 dB (boost.seed_margin)
   * - R15
     - One unit capacitor cannot give the trim both the reach and a fine
       step at the high tap. A high step under 8 mV scales the unit by
       0.767, and 31 steps then reach 113 mV (4.0 sigma) instead of 127 mV.
       A range bit for reach alone needs a 10.6 mV step at ss, 6.4% of
       impedance, which takes the pull-up's error to 10.9%.
     - degrades margin
     - Six bits with their zero at 32, an slvt NMOS pair and units of 1.2
       and 0.5 fF, and a range bit (cmp_range) that scales the NMOS stage's
       step by 0.78 for the high trim alone. The high step is 4.1 to 5.4 mV
       next to the zero code and at most 6.95 mV over the whole range
       (codes 0 and 1 at ss), and the step at VDD/2 3.2 to 3.7 mV, both
       under those of the five-bit cell.
     - cal_comparator_tb at every corner and at ss and 0 C printing the
       reach and the step at the three taps (project rows
       comparator_high_trim_step and comparator_high_trim_step_cold)
   * - R16
     - The 48-bit seed decks start PRBS7 at state 0x7F, which gives no
       rising edge in phases 1 and 3 (falling 1, 2, 2, 6 and rising 6, 0,
       5, 0 over the four phases). Two of the eight offsets of R11 then have
       no sample, and one of them is the case of R11 itself.
     - blocks model_eye_width
     - The decks' pattern must hold at least three edges of each polarity
       in each phase, and a fit with fewer fails. State 0x09 does so at no
       extra cost.
     - unit test of the fit on a pattern with an empty bin, and the model
       bench at ss (not built yet)
   * - R17
     - Pulses fitted for each seed at the nominal codes with one amplitude
       would hide R12. A seed's own bcal differs from the nominal by -2 to
       +6 codes (10 to 20% of the bias), and one amplitude keeps the nominal
       boost ratio, so a seed at 6.28 dB fits as 0.953 of the nominal pulse
       and still reads 6.79 dB.
     - blocks model_eye_width
     - Each seed gets its own calibration (replica tables and comparator
       offsets as in the zout bench, 35 to 45 CPU s a seed) and runs its
       deck at its own codes. The main and boost amplitudes are fitted
       separately for each phase and polarity.
     - model bench at ss printing each seed's codes, boost ratio and width
       (not built yet)
   * - R18
     - A 60-minute cap on CI does not make sure that a run lands. Machines
       of one kind differ in speed by up to 2.4 times, and 2.4 times 60
       minutes exceeds the 120 minutes that CI is given. With today's
       structure the floor is about 3,800 s, before the flow, the layout
       fault and the calibration of each seed are added.
     - degrades CI time
     - CI must stay under 60 minutes and should reach 50. The time is saved
       on the cost of each simulated nanosecond and on idle cores (the
       faults group uses three of the eight, the unit tests one), never on
       a row's corners, seeds, bits or codes.
     - CI wall time of each full run, recorded in *Verification*. The whole
       run of commit 037a41c, with the six-bit comparator and its rows in,
       took 48.8 minutes on a clean clone (51.6 and 54.0 for 7e275c8 and
       facf2cc, 61.9 for a0c171b), inside the bound of 60 minutes and under
       50, but short of the aim of 30 (ci.wall_time)
   * - R19
     - The word capture's hold multicycle was counted on the launch clock.
       ``set_multicycle_path -hold 1`` from the word clock to ck2, without
       -end, put the hold check on the ck2 edge 500 ps before the launching
       edge. An OpenSTA case on the kit's LVT cells read 585 ps of hold
       slack as written and 85 ps with the check at the launching edge, so
       the flow's hold repair never saw a real violation on those paths.
     - hides a fault from sign-off
     - The constraints follow the RTL's capture (see R29). The word is now
       taken one ck2 cycle after its launch, so the word paths are
       single-cycle and carry no multicycle, and hold is checked at the
       launching edge.
     - flow bench at slow and fast (flow_hold_slow, flow_hold_fast: 41.4
       and 20.7 ps), which prints the capture edge it times (setup 500 ps,
       hold 0 ps after the launch), in the whole run of commit c62ff88
   * - R20
     - The flow's rows could not see a clock net without a tree. An earlier
       routed block had one AND2 driving 215 word-clock flops with 380 to
       730 ps slews, past the 320 ps where the kit's tables end, and met
       every row by chance. The layout fault changed -divide_by in the SDC
       and was caught only by reading back the period the SDC typed.
     - hides a fault from sign-off
     - The final timing at slow and fast reports the max slew, max
       capacitance and max fanout violators, and six project rows hold
       their counts at zero. The Liberty has no fanout limit, so the SDC
       sets one of 32. The layout fault is now the word clock left without
       its tree (the tree hook left out of the flow).
     - flow bench (flow_slew_slow, flow_slew_fast, flow_capacitance_slow,
       flow_capacitance_fast, flow_fanout_slow, flow_fanout_fast, all 0),
       and the fault word_clock_without_tree, caught by flow_slew_slow with
       225 pins at slow, in the whole run of commit c62ff88
   * - R21
     - Runs shared simulated results. Calibration-table decks went through
       a folder of the signoff run keyed by their text, so the zout runs at
       both rext ends took their seeds' tables from another run, and the
       lane, energy, model and boost benches took each other's nominal
       tables. A row then rested on another run's simulation.
     - breaks a sign-off rule
     - The sharing is removed, and every run simulates each deck it reads.
       The decks were made cheaper inside the benches instead: a table set
       costs 0.60 of its former CPU time, measured side by side (design
       note *Calibration tables without shared runs*).
     - every bench; the whole run of commit c62ff88 took 26.3 minutes and
       11,376 CPU s on a clean clone, against 29.8 minutes for commit
       cab54c3 with the shared decks on the same kind of machine
       (*Verification*)
   * - R22
     - The capture a full word clock late, and the low-threshold cells,
       were chosen on a block whose word clock had no tree, and the later
       capture cost 0.55 ns of latency (1.02 to 1.58 ns at tt).
     - degrades margin
     - ser16to8 again takes each word one ck2 cycle after its launch, on
       the treed block. Regular-threshold cells miss setup at slow by
       106 ps on this block, so the low-threshold cells stay, and the
       treed block meets setup at slow by 22.8 ps (design note *Half-word
       capture on regular-threshold cells*).
     - flow bench at slow and fast, and the lane's latency rows: 1.09 ns
       at tt, ss and ff and 1.10 ns at ss with doubled wires, in the whole
       run of commit c62ff88
   * - R29
     - ``-hold -end 1`` is right only with ``-setup -end 2``, for a capture
       a full word clock late. With the half-word capture of R22 it would
       move hold back to -500 ps again, and a leftover ``-setup 2`` would
       add 500 ps of false setup slack to the paths that decide which
       capture stays.
     - hides a fault from sign-off
     - The constraints follow the RTL's capture: single-cycle word paths
       with no multicycle for the half-word capture. The flow bench prints
       the capture edge it times.
     - unit test of the capture edge, which finds the RTL's capture in
       Icarus and the timed edges in OpenSTA on the synthesised logic and
       fails on the leftover multicycle, applied as a patch to a copy
