Design review
=============

The plan was reviewed before any design work by reviewers who had only the
specification and the plan. Each finding below was worked as a concrete case,
fixed in the plan, and is tracked here against the design as built. A second
reading of the plan later added the cases R1 to R3. Where the covering run
does not exist yet, the last column names the work that will bring it, and the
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
     - Boost is calibrated at its operating point against the full-code peak
       tap, 31 units designed for 7 dB, bcal range to 1.6 times the ideal
       current. This cut holds bcal at the value of a sweep at typical.
     - boost bench at every corner with the logic's bcal (not built yet)
   * - 2
     - Boost calibration signal under the comparator offset: 17 mV on rext
       against 21 mV rms offset, so the step times out on many dice.
     - blocks calibration
     - Replica at 1/16 of full scale compared near 0.55 V, offset trimmed
       first, separate pull step, complementary comparator inputs.
     - logic bench with offsets at 3 sigma, boost bench seeds (not built yet)
   * - 3
     - Impedance misses 10% with a 6-bit code and chopped averaging.
     - blocks output_impedance
     - 7-bit pcode and ncode near 80 at tt, offset trim before the searches,
       no chopping. Built: seven binary groups of identical legs, codes 83
       and 81 at tt from the documented sweep (driver_tb, schematic).
     - zout bench at every corner with 10 seeds (not built yet)
   * - 4
     - The model's all-pattern eye is compared with the 127-bit transistor
       eye, so an exact model is 25 to 64% off.
     - blocks model_agreement
     - The model superposes its pulse response over the same PRBS7 sequence
       with the same alignment and best-phase rule.
     - lane bench model_error_pct (model not built yet)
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
     - lane bench prints sp_sn_skew_ps at every corner, sr_latch_tb
   * - 7
     - Override and restart fight the sequencer over one code bus.
     - breaks modes
     - The replica has its own search codes; driver codes change only at the
       end of a step.
     - logic bench cases override and restart (not built yet)
   * - 8
     - The zout bench with a transient StrongARM search costs five times its
       CPU budget.
     - degrades CI time
     - Offset by bisection, replica tables by .dc, loops in Icarus, zout by
       .op.
     - CI wall time in the README (zout bench not built yet)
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
       at the peak taps (0.82 VDD high, 0.18 VDD low). There only one input
       pair conducts, each pair has its own 21 mV rms offset, and a trim at
       VDD/2 leaves about 15 mV rms with opposite signs at the two taps. The
       margin from 7 dB to 6 dB is only 23 mV at ss.
     - blocks boost_max
     - Trim again with both comparator inputs on the step's own peak tap
       before steps 4 and 5, and keep one trim per step. Benches find the
       offset at VDD/2 and at both peak taps.
     - cal_comparator and its bench (not built yet)
   * - R2
     - The boost search moves the live driver: boost_bias makes VEQP and VEQN
       straight from bcal_p and bcal_n, which also set the replica current
       that the loop observes, so a restart under traffic drives the live
       push current towards 1.6 times its value.
     - breaks restart
     - The boost replica gets its own bias branch and DACs on new ports
       rep_bcal_p and rep_bcal_n. The result is copied to bcal_p and bcal_n
       only when the step locks.
     - logic bench restart case with the live codes checked (not built yet)
   * - R3
     - The 1e-12 eye width leaves out the serialiser's timing errors: the
       statistical eye uses one pulse at ideal spacing, while the budget
       allows up to 16 ps (0.26 UI) of skew, width spread and boost
       misalignment.
     - blocks model_eye_width
     - Measure the edge times of all four phases from the clock buffers to
       the pads at ss over fixed mismatch seeds, and build the statistical
       eye from phase-dependent pulse responses of the worst set.
     - model bench (not built yet)
