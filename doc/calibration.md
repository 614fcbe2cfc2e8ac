# Calibration cells

The slice calibrates itself against one external 800 ohm resistor on pad rext. Four cells do the analog part. zcal_replica holds 1/16 copies of the driver's legs and the boost replicas, ref_divider makes the reference taps, cal_comparator compares a replica node with a tap, and boost_bias holds two bias branches a side so that the boost search never touches the live bias. spice/calibration.sp ties the first three together, and spice/tx_analog.sp brings their ports out next to the data path. tx_digital runs the searches, one code per comparator strobe, on search codes of their own (rep_pcode, rep_ncode, rep_bcal_p, rep_bcal_n), and the driver takes a new code only when a step locks.

Every figure in this note comes from a schematic simulation in ngspice on the ASAP7 BSIM-CMG models, with junction areas, a wire load of cwire on every local net and the corner's resistor and capacitor spread. Each figure names the run folder under build/ that made it. The block benches ran through `signoff sim` with their default corner settings, and the tables ran standalone at the same corners. Nothing here is laid out.

## Calibration steps

cal_step selects what the replica does and what the comparator sees. With cal_en low every replica leg is off, every switch is open and the divider is switched off. The comparator decides 1 when its inp input is above inn, after its offset and trim.

| cal_step | Step | Replica | inp | inn |
|---|---|---|---|---|
| 0 | mid trim | off | tap_mid | tap_mid |
| 1 | pcode | set R pulls up on rext at rep_pcode | rext | tap_mid |
| 2 | ncode | set A pulls up at rep_pcode, set B pulls down at rep_ncode | rep_node | tap_mid |
| 3 | high trim | off | tap_high | tap_high |
| 4 | bcal_p | set A data high with the swing split, set B as VDD/2 termination, push replica on | rep_node | tap_high |
| 5 | low trim | off | tap_low | tap_low |
| 6 | bcal_n | set A data low with the swing split, set B as VDD/2 termination, pull replica on | rep_node | tap_low |
| 7 | idle | off | open | open |

In step 1 the node rises with pcode, so the comparator reads 1 once the pull-up is below rext. In step 2 it reads 1 while the pull-down is weaker than the pull-up. In step 4 it reads 1 once the push current lifts the node past the high tap, and in step 6 it reads 1 while the pull current still leaves the node above the low tap.

## zcal_replica

Each replica set is 1/16 of one pad's legs, built from sst_segment instances so that it follows the driver's leg as that cell changes. A driver group g holds 14·2^g half-slices, so a replica group holds 14·2^g/16 of them, split like the driver's into data (8), held-high (3) and held-low (3) parts. At the right code a set is about 800 ohm, 16 times the 50 ohm pad.

The lower groups would need fractions of a half-slice (0.1875 to 3.5 units), which a layout cannot draw. Each of those 20 legs has whole fins instead, 1 fin below 1.5 units, 2 fins at 1.5 and 1.75 units and 4 fins at 3.5 units, and a longer resistor makes up the rest, so that at tt the leg is exactly its units times a unit leg (58.2k pull-up and 56.5k pull-down, of which 51.5k is the resistor). Those legs use the symbol prim/sst_segment_fins.sym, where units sets only the resistor. Because the transistor is at most 11% of a unit leg, the split holds over corners. Against the fractional legs, in the codes deck at tt, ss and ff, every code from 64 to 127 moved by under 0.06%, the largest step stayed 1.70%, and the calibrated codes stayed 83/81 and 99/95 (ff moved from 70/68 to 70/69, where two pull-down codes lie within 0.03% of the same distance). Runs: build/x/fins, schematic.

The cell holds three sets on two nodes.

- Set R pulls up on rext itself in step 1. No switch carries the reference current (doc/notes/zcal_rext_switch.md).
- Set A is the pad replica on rep_node. It pulls up in step 2, and in steps 4 and 6 it stands in the data-high or data-low state with the swing split 8/3/3, as the driver's pad does at alpha 4/7.
- Set B pulls down on rep_node in step 2. In steps 4 and 6 one half of it pulls up and the other half pulls down, which makes an 800 ohm termination to VDD/2.

In step 4 the node sits at VDD/2 + a without boost (a = VDD/7), and the push replica adds its current into 400 ohm. That current is 1/16 of the full-code push, so the node reaches the high tap VDD/2 + 2.24a exactly when the full code gives 7 dB at the pad. The push replica is a copy of boost_bias's push branch (248 source fins and 93 switch fins) biased from rep_veqp, and the pull replica likewise from rep_veqn. Its source is built of 31 units of 8 fins and its sink of 31 units of 6 fins, one for each unit of a boost cell, so the replica averages as many threshold draws as the pad units it stands for (doc/notes/boost_max_seed_ff.md). A step decoder turns cal_step and cal_en into one-hot lines, and the comparator input multiplexer sits in this cell next to it.

| Port | Direction | Use |
|---|---|---|
| vdd, vss | supply | |
| cal_en | in | high while calibrating |
| cal_step0 to cal_step2 | in | step, as in the table above |
| rep_pcode0 to rep_pcode6, rep_ncode0 to rep_ncode6 | in | search codes of the pull-up and pull-down legs |
| rep_veqp, rep_veqn | in | bias of the push and pull replicas, from boost_bias |
| tap_high, tap_mid, tap_low | in | reference taps |
| rext | inout | external reference resistor |
| cmp_inp, cmp_inn | out | comparator inputs |
| rep_node | out | pad-replica node, for benches |

zcal_replica_tb sweeps the code from 0 to 127 in one transient, 100 ps a code, with the rext pin of one copy and the node of another held at VDD/2 by a source. It runs as a transient because every `.dc` point of this cell fell back to gmin stepping (doc/notes/zcal_operating_point.md). The table gives the replica at three codes, the first code at or below 800 ohm, and the code at which the rext node passes the mid tap with the real 800 ohm in place.

| Figure | tt | ss | ff |
|---|---|---|---|
| Pull-up at code 81 (ohm) | 818.3 | 972.6 | 687.3 |
| Pull-up at code 127 (ohm) | 522.0 | 620.7 | 438.4 |
| Pull-down at code 81 (ohm) | 796.9 | 933.5 | 674.9 |
| First pull-up code at or below 800 ohm | 83 | 99 | 70 |
| First pull-down code at or below 800 ohm | 81 | 95 | 69 |
| Code at which rext passes the mid tap | 83 | 99 | 70 |
| rext node at code 81 (V) | 0.3455 | 0.2997 | 0.3948 |
| The same from the ideal divider of rext and the pull-up (V) | 0.3460 | 0.3001 | 0.3953 |
| CPU (s) | 161 | 133 | 183 |

Runs: build/crossed/zcal_replica_tb_tt, _ss and _ff, with the whole-fin legs and the code bits through 1k and a wire each. The codes match the driver's own sweep in doc/driver_codes.md (83/81 at tt, 98/95 at ss, 70/69 at ff) within one step. A value read at the end of its 100 ps window is still up to 0.5% short of the operating point. At tt an operating point gave 819.4 ohm for the pull-up at code 81 and 803.3 ohm for the pull-down with the fractional legs (build/cal/tables_tt_nominal/opcheck.sp), so the tables below are built from currents held for 400 ps instead.

## ref_divider

The divider is an 80k ladder between a PMOS header and an NMOS footer that cal_en turns on. Its taps sit at 0.18, 0.5 and 0.82 of VDD, which are VDD/2 and the full-code peaks VDD/2 ± 2.24a for swing 4/7. The taps depend only on ratios of like resistors. The header (96 fins) and footer (72 fins) are about 85 ohm each at tt, and the two end resistors are that much short of 0.18 of the ladder to make up for them. The switches do not scale with rscale, so they are kept small against the ladder, and their spread over the corners then moves a peak tap by under 0.5 mV. Each tap carries 0.5 pF so that a comparator strobe moves it by under 1 mV.

| Port | Direction | Use |
|---|---|---|
| vdd, vss | supply | |
| cal_en | in | turns the ladder on |
| tap_high, tap_mid, tap_low | out | 0.82, 0.5 and 0.18 of VDD |

ref_divider_tb loads the taps with two comparators that strobe every 4 ns, one on each peak tap against the mid tap.

| Figure | tt | ss | ff |
|---|---|---|---|
| tap_high / VDD | 0.81999 | 0.81972 | 0.82010 |
| tap_mid / VDD | 0.50005 | 0.49995 | 0.50007 |
| tap_low / VDD | 0.18004 | 0.18016 | 0.17999 |
| Largest strobe kick on a tap (mV) | 0.41 | 0.31 | 0.64 |
| Current while calibrating (uA) | 8.75 | 7.23 | 10.81 |
| Current with cal_en low (nA) | 5.7 | 18.8 | 4.9 |
| Lowest cmp_out of the comparator on the high tap, after its first strobe (V) | 0.6999 | 0.6649 | 0.7347 |
| Highest cmp_out of the comparator on the low tap, after its first strobe (V) | 0.0002 | 0.0001 | 0.0004 |
| CPU (s) | 17 | 16 | 17 |

Runs: build/rd/k6_tt, _ss and _ff of the bcal worktree, schematic, with cal_en and the strobe through 1k and a wire each. The two cmp_out rows show that the comparator's output stays at its rail through four strobes and their resets. Over the locked corners and the four crossings every tap stays within 0.4 mV of its ratio, the worst being the high tap at ss with the passives at 0.85 (doc/crossed_corners.md). With the earlier 16-fin and 12-fin switches it sat 2.3 mV low there.

## cal_comparator

The comparator is a double-tail StrongARM with two input stages. The NMOS stage integrates down from VDD and the PMOS stage integrates up from ground, both while cmp_clk is high. Each latch output is held low by two 8-fin devices in series, one driven by each stage, so the output whose hold lets go first wins. Near the top rail only the NMOS pair conducts and near the bottom only the PMOS pair, and either one alone still releases the latch, which is how the cell decides from 0.15 VDD to 0.85 VDD. An SR latch keeps the decision while the stages reset, so cmp_out is static between strobes.

The hold devices are much stronger than the latch's cross-coupled pull-ups, so neither output rises before a stage has let go. With 2-fin holds the pull-ups' mismatch decided the race, and the seeds put the offset at 60 to 120 mV (doc/notes/zout_comparator_offset.md). Since then the offset is essentially that of the input pairs: with 15 mV on one device at a time, the sum over all devices was 21.6, 22.9 and 22.7 mV rms at VDD/2, the high tap and the low tap on the five-bit cell (tt, run build/x/sens/final_tt).

The trim puts binary-weighted capacitors on the integrating nodes. In each stage bit k switches one capacitor of 2^k C0 onto the node that releases op (dn_p, dp_n) when set and onto the one that releases on when clear, so no trim capacitor is ever left floating. One more C0 sits on each node that releases on, so code 32 balances the two sides. Each capacitor is drawn 2^k C0 less the wire load of its net (cwire), so that capacitor and wire together are binary; with the whole 2^k C0, the wire made the small bits heavy and the step into code 32 flat. The NMOS stage has its own unit (c0n, 1.2 fF) and decides at VDD/2 and the high tap, and the PMOS stage has c0p (0.5 fF) and decides at the low tap. A higher code lowers the comparator's effective input, so the offset falls with every code.

The offset that a code buys follows the ratio of the two nodes' capacitance. Every bit sits on one node or the other, so near code 32 each node carries about 32 C0 and one code moves the offset by only 3.2 to 3.7 mV at VDD/2. Toward the ends the ratio grows quickly and so does the step. At ss and 0 °C and VDD/2, for example, code 63 sits 9.6 mV below code 62 while code 33 sits 3.2 mV below code 32, so much of the reach is made in the last codes, where few dice land. The NMOS input pair is slvt. With an lvt pair and nodes this large, the NMOS stage fell behind the PMOS stage at VDD/2 at ss and 0 °C, and the trim stopped at 110 mV there (design note *Six-bit comparator trim: reach at ss and 0 °C, a flat carry, and lost operating points*).

cmp_range switches 12 fF onto both NMOS integrating nodes. That scales the NMOS stage's step by about 0.78 (a fine unit of 0.78 C0) and its reach with it, and leaves the PMOS stage alone. 18 fF would have given about 0.67, but on an earlier cell it left only 126 mV of reach at the high tap at ss and 0 °C, under the 130.3 mV that the trim must keep. The logic sets cmp_range while it searches the high trim and while that trim is applied in the bcal_p step, and never at VDD/2 or the low tap.

| Port | Direction | Use |
|---|---|---|
| vdd, vss | supply | |
| inp, inn | in | inputs |
| cmp_clk | in | strobe, decides on the rising edge |
| cmp_trim0 to cmp_trim5 | in | offset trim, binary offset, 32 is the zero |
| cmp_range | in | high: fine trim unit, for the high trim |
| cmp_out | out | 1 when inp is above inn, held until the next strobe |

cal_comparator_tb drives the inputs through the tap impedance (13k and 0.5 pF), strobes once per run with 20 ps edges, and bisects the input-referred offset. Near the zero code the bisection takes 10 steps from -120 to +120.1 mV (0.23 mV), and at codes 0 and 63 it takes 11 steps from -400 to +400.1 mV (0.39 mV). No step falls on exactly zero, where the operating point failed at tt. Every operating point starts from start values of the precharged state (`.nodeset`), and every strobe runs on to 1.5 ns, past its falling edge, so that the transient ends precharged, close to the operating point of the next one (design note *Six-bit comparator trim: reach at ss and 0 °C, a flat carry, and lost operating points*). At VDD/2, at the high tap with cmp_range set and at the low tap, the bench finds the offset at code 32, the step from codes 30 and 34, the reach from code 32 to code 0 (up) and to code 63 (down), and the decision time from the strobe edge to the latch outputs half a supply apart, 4 mV past the threshold. It also gives the high tap on the normal unit for reference, and the offset at 0.15 and 0.85 of VDD. reach_min_mv is the smallest of the six reaches, which the project row comparator_trim_reach holds to at least 130.3 mV (4.5 times the 28.94 mV rms of the seeds below), and trim_step_high_mv is held under 8 mV, both at the locked corners and at ss and 0 °C. The figures are nominal.

| Figure | tt | ss | ff | ss, 0 °C |
|---|---|---|---|---|
| Offset at VDD/2 (mV) | -0.17 | -0.17 | -0.17 | -0.17 |
| Offset at the high tap, fine unit (mV) | -0.40 | -0.17 | -0.40 | -0.17 |
| Offset at the low tap (mV) | 1.24 | 1.01 | 1.24 | 1.47 |
| Offset at 0.85 VDD (mV) | -0.64 | -0.40 | -0.87 | -0.40 |
| Offset at 0.15 VDD (mV) | 1.47 | 1.24 | 1.47 | 1.71 |
| Trim step at VDD/2 (mV) | 3.63 | 3.69 | 3.63 | 3.22 |
| Trim step at the high tap, fine unit (mV) | 4.92 | 4.92 | 5.10 | 4.28 |
| Trim step at the high tap, normal unit (mV) | 6.27 | 6.33 | 6.51 | 5.39 |
| Trim step at the low tap (mV) | 5.98 | 6.57 | 6.10 | 5.16 |
| Reach at VDD/2, up and down (mV) | 162.1, 150.1 | 180.0, 163.8 | 156.6, 146.6 | 149.6, 137.2 |
| Reach at the high tap, fine unit (mV) | 169.7, 162.4 | 174.2, 166.5 | 176.7, 169.4 | 148.0, 141.9 |
| Reach at the low tap (mV) | 199.7, 191.7 | 225.0, 215.0 | 201.7, 193.3 | 170.2, 163.1 |
| Smallest reach, reach_min_mv (mV) | 150.1 | 163.8 | 146.6 | 137.2 |
| Decision time at VDD/2 (ps) | 482 | 670 | 326 | 713 |
| Decision time at the high tap, fine unit (ps) | 311 | 496 | 212 | 417 |
| Decision time at the low tap (ps) | 206 | 321 | 140 | 288 |
| CPU (s) | 163 | 129 | 140 | 187 |

Runs: build/runs/cmp3_tt, cmp3_ss, cmp3_ff and cmp3_sscold, schematic, cell of commit 878a084, with `signoff sim signoff/toggletx.toml cal_comparator_tb --corner C --at temp=T` at each corner's own temperature (25, 100 and 0 °C) and `--corner ss --at temp=0`. Without `--at`, signoff sim also runs the cold rows' temperature at the corner it is given, which doubles the cost. The five-bit cell took 53 CPU s at tt on the same machine. Against it the step at VDD/2 is 0.62 to 0.65 times as large at the locked corners, which shrinks the residual offset of the pull-up by as much, and the high-tap step on the fine unit is 0.47 to 0.49 times as large (10.08 to 10.43 mV before). The decision takes about twice as long, 713 ps at VDD/2 at ss and 0 °C. That is far inside the eight word clocks that the logic gives a strobe, and inside the 1.02 ns from the strobe edge to its falling edge in the bench.

benches/trim_sweep.py bisects the offset at every one of the 64 codes of one level on the bench's circuit, each code from the flip of the code before, and fails when a flip lands at the edge of its window. Every level at every corner falls with every code. The smallest and largest step over the range, in mV:

| Level | tt | ss | ff | ss, 0 °C |
|---|---|---|---|---|
| VDD/2 | 3.52 to 11.95 | 3.52 to 15.55 | 3.67 to 10.55 | 3.20 to 11.95 |
| High tap, fine unit | 4.77 to 6.49 | 4.77 to 6.95 | 4.92 to 6.80 | 4.14 to 5.70 |
| Low tap | 5.39 to 8.36 | 6.02 to 9.61 | 5.39 to 8.20 | 4.45 to 7.11 |

Runs: build/runs/sweep3_C_LEVEL (`python3 benches/trim_sweep.py --corner C --level LEVEL --range R --out ...`, and `--corner ss --temp 0`), schematic, cell of commit 878a084, 246 to 347 CPU s each for the ten that were timed. The smallest steps sit within seven codes of code 32 and the largest at the ends of the range. No sweep lost an operating point in their 6,000 or so strobes. A search locks on one of the two codes that straddle the offset, so up to one local step of offset remains: 3.7 mV at VDD/2 for a die near the zero (2.1% of impedance at 1.75 mV per percent) and more for one far from it.

The high-tap row was run again on the present cell (`python3 benches/trim_sweep.py --corner C --level high --range 1 --out build/i21/sweep_high_C` and `--corner ss --temp 0`, commit cab54c3, schematic, 235 to 369 CPU s each) and gave the same smallest and largest steps. The high trim therefore leaves up to 6.95 mV of offset, the step from code 0 to code 1 at ss, where a die with about -170 mV of offset would lock. The largest step lies between codes 0 and 1 at tt, ss and ff (6.49, 6.95 and 6.80 mV), and at ss and 0 °C the steps from codes 0, 1 and 62 are all 5.70 mV. Between adjacent codes next to code 32 the step is 4.14 to 5.39 mV, a little more than the bench's trim_step_high_mv, which averages four codes. Each offset of the sweep is bisected to about 0.2 mV.

The offset that the reach row must cover comes from the ten mismatch seeds of benches/mismatch.py. benches/comparator_seeds.py bisects each seed's offset at code 32 with the comparator deck of the calibration tables, at VDD/2, at the high tap with cmp_range set and at the low tap, and prints each seed and the rms per level and corner. Offsets in mV, each cell at tt, ss, ff and ss at 0 °C:

| Seed | VDD/2 | High tap, fine unit | Low tap |
|---|---|---|---|
| seed01 | 8.3, 7.8, 8.5, 11.3 | 10.9, 10.1, 11.1, 11.1 | 9.9, 9.9, 11.5, 8.7 |
| seed02 | -2.5, 0.5, -2.3, -2.7 | -2.3, -2.5, -2.0, -2.5 | -2.7, -3.9, -2.5, -3.0 |
| seed03 | -7.9, -0.6, -8.1, -12.6 | -14.5, -14.2, -14.9, -14.5 | 3.6, 4.8, 3.6, 3.3 |
| seed04 | 27.7, 34.1, 27.3, 20.5 | 23.0, 23.5, 22.8, 22.8 | 43.4, 45.6, 42.7, 42.7 |
| seed05 | -14.5, -2.5, -14.5, -25.0 | -41.0, -41.2, -41.0, -40.7 | 28.2, 28.4, 28.4, 27.5 |
| seed06 | 63.1, 54.0, 62.7, 66.2 | 69.2, 69.7, 69.0, 69.0 | 40.2, 41.8, 40.2, 39.0 |
| seed07 | 11.1, 11.1, 10.9, 12.0 | 12.3, 13.0, 11.8, 12.3 | 13.4, 15.1, 13.2, 12.3 |
| seed08 | -22.2, -27.1, -22.2, -19.2 | -22.0, -22.0, -22.2, -22.0 | -28.5, -29.7, -28.8, -27.8 |
| seed09 | 8.7, 18.1, 9.0, 0.5 | -3.4, -2.3, -4.4, -3.2 | 35.0, 32.9, 34.3, 37.3 |
| seed10 | 0.3, -10.2, 0.1, 10.4 | 17.2, 17.2, 17.4, 17.2 | -18.9, -20.8, -19.4, -17.8 |
| rms | 24.1, 23.3, 23.9, 25.2 | 28.8, 28.9, 28.7, 28.7 | 26.4, 27.2, 26.4, 26.1 |

Run: `python3 benches/comparator_seeds.py --corners tt ss ff sscold --workers 6 --out build/i21/seeds`, commit bf476d7 on the cell of commit 878a084, schematic, 2,364 CPU s and 11 minutes for the 40 seeds. The deck of ff seed01 failed once and passed with its window moved, as the tables' deck allows. Between corners a seed's offset moves by at most 2.1 mV at the high tap and 4.5 mV at the low tap, but by up to 22.5 mV at VDD/2, where both input stages conduct (seed05, -2.5 mV at ss and -25.0 mV at ss and 0 °C). The tt column at VDD/2 is the one the zout runs bisected (run build/runs/zout_tt, *Calibrated output impedance*), and there the largest, seed06, locks at code 50, 18 of the 31 codes above the zero.

The largest rms, 28.94 mV at the high tap at ss, is the sigma that the reach rows rest on, for every level. Ten seeds estimate a sigma only to about ±25%, so it may lie anywhere from about 22 to 36 mV. The rows ask for 4.5 times it, 130.2 mV rounded up to 130.3 mV, at the locked corners and at ss and 0 °C. The cell reaches at least 137.2 mV, at VDD/2 toward code 63 at ss and 0 °C (`signoff sim signoff/toggletx.toml cal_comparator_tb --corner ss --at temp=0 --out build/i21/cmp_sscold`, commit f87d6e0, schematic, 141 CPU s), which is 4.7 sigma. At the locked corners it reaches 146.6 to 163.8 mV (table above). The five-bit cell's seeds had given 25.3, 28.1 and 28.3 mV at tt and the rows 127 mV.

## boost_bias

Each side has two identical branches, a and b, each a 1/16 replica of the full-scale boost with its own bcal DAC. The DAC is a base resistor (6.0k on the push side, 10k on the pull side) and five binary branches on a 9k unit. The replica source and sink of each branch are built of 31-fin units (8 and 6 of them), so that each unit draws its own offset as the fingers of a drawn device would. bias_swap decides which branch is live. The live branch takes bcal_p (or bcal_n) and drives veqp (or veqn) through a transmission gate, and the other branch takes rep_bcal_p (or rep_bcal_n) and drives rep_veqp (or rep_veqn), which biases the replicas in zcal_replica. When a boost step locks, the logic toggles bias_swap and loads the found code into bcal_p, so the branch that was just calibrated becomes the live one with the same code and no uncalibrated diode sits between the search and the pad. veqp and veqn keep their 5 pF, and each branch node has 1 pF to ride through a swap.

| Port | Direction | Use |
|---|---|---|
| vdd, vss | supply | |
| bcalp0 to bcalp4, bcaln0 to bcaln4 | in | live codes |
| veqp, veqn | out | bias of the boost cells |
| rep_bcalp0 to rep_bcalp4, rep_bcaln0 to rep_bcaln4 | in | search codes of the branches that are not live |
| bias_swap | in | low: branch a live, high: branch b live |
| rep_veqp, rep_veqn | out | bias of the push and pull replicas |
| cal_en | in | high: the branch that is not live is powered too |

The existing port order is kept and the new ports follow it. With the same codes, veqp and veqn match the single-branch cell within 4 uV at tt (operating points in build/cal/bias_check). The branch that is not live is powered only while cal_en is high, so in mission mode boost_bias draws the current of one branch, as the single-branch cell did. Its own replica switches are the power switches (Boost cell, bias and fixed bcal codes, section Idle branch).

The base resistors and the unit set where the calibration lands in the range. The current that the high and low taps ask of the replica stays near 360 to 410 uA at every corner, while the DAC's own current follows rscale. With a 1.3k base and a 15k unit the targets sat at bcal 7/6 at tt, 13/14 at ss and 2/2 at ff, and a seed with a strong replica could run off the bottom (doc/notes/boost_bias_range_corners.md). With 3.4k and 2.6k bases the seeds then ran off the top at ss, because each replica device took one draw whatever its fins (doc/notes/boost_bcal_seed_range.md). The 9k unit gives each code more current, so the corners and the seeds take fewer codes, and the 6.0k and 10k bases move both sides up from the bottom. The DAC current of branch a, from its node voltages with a boost cell at full code on veqp and veqn (runs build/bb/dac9 of the bcal worktree, the deck of build/bb/dac on the new cell, schematic):

| DAC current (uA) | tt | ss | ff |
|---|---|---|---|
| Push, code 0 | 71 | 63 | 87 |
| Push, code 1 | 102 | 88 | 127 |
| Push, mean step from code 0 to 31 | 24.3 | 18.8 | 32.0 |
| Push, code 31 | 824 | 647 | 1080 |
| Pull, code 0 | 42 | 36 | 53 |
| Pull, code 1 | 70 | 57 | 91 |
| Pull, mean step from code 0 to 31 | 22.4 | 16.1 | 30.7 |
| Pull, code 31 | 737 | 534 | 1006 |

The step falls along the range because vp drops as the current grows. With the 15k unit and the 3.4k and 2.6k bases the same deck gave 119 to 645 uA on the push side and 147 to 631 uA on the pull side at tt.

boost_bias_tb holds the live codes at 15/13 and the search codes at 6/6, loads veqp and veqn with a boost cell at full code and rep_veqp and rep_veqn with zcal_replica in the push step at the typical codes, and raises bias_swap at 2 ns. cal_en, which also powers that zcal_replica, falls 1 ns after the swap, as the sequencer drops it, and rises again at 24 ns. boost_bias has a supply of its own, and each branch's current is read from the voltages across its resistors. The deck gives the bias lines and the branch nodes start values (doc/notes/boost_bias_tb_op_ff.md).

| Figure | tt | ss | ff |
|---|---|---|---|
| veqp before the swap (V) | 0.3401 | 0.3343 | 0.3647 |
| veqp 10 ns after the swap, with cal_en low, change (uV) | -6.0 | 6.1 | -4.0 |
| Largest veqp excursion during the swap (mV) | 3.29 | 3.81 | 3.15 |
| veqn before the swap (V) | 0.3539 | 0.3362 | 0.3582 |
| veqn 10 ns after the swap, with cal_en low, change (uV) | 4.7 | 4.0 | 2.7 |
| Largest veqn excursion during the swap (mV) | 2.89 | 3.13 | 2.99 |
| veqp and veqn 21 ns after cal_en falls, against both branches powered (uV) | -12, +15 | -93, +209 | -6, +5 |
| rep_veqp before the swap and after cal_en rises again (V) | 0.3743, 0.3743 | 0.3747, 0.3747 | 0.3972, 0.3972 |
| rep_veqp and rep_veqn 5 ns after cal_en rises, from final (mV) | -0.0002, +0.0002 | -0.065, +0.079 | -0.00001, +0.0000002 |
| Push replica node at search code 6 (V) | 0.5360 | 0.5093 | 0.5647 |
| boost_bias supply, both branches powered (uA) | 1287 | 1005 | 1690 |
| boost_bias supply with cal_en low (uA) | 841 | 656 | 1108 |
| Branch that is not live, with cal_en low (uA) | 0.57 | 4.30 | 0.22 |
| Wall time (s) | 152 | 198 | 206 |

Runs: build/replica_power/runs/bb_tt, bb_ss and bb_ff (`signoff sim signoff/toggletx.toml boost_bias_tb --corner C`), schematic, with the unit replicas, the 9k DAC and the powered-down idle branch. The codes 15/13 sit above the logic's codes at tt and ff and below them at ss, and the swap moves veqp by up to 3.8 mV for a few ns, against 2.9 mV with the 15k DAC. The same deck on the cell with both branches always powered read the same veqp and veqn before the swap to within 1 uV and excursions within 0.03 mV of these (build/replica_power/runs/main_bb_tt, _ss and _ff). The off branch's node sits near a rail, so its off transmission gates leak a little into the live lines, and at ss these settle at -97 uV and +232 uV (the design note Powering down the idle boost bias branch).

## Calibration tables

benches/calibration_tables.py writes the tables that the logic bench and the model read (the interface is in the architecture's section on calibration). It runs three decks at one corner: a transient code sweep of set R and set B with their pins held at VDD/2, which also reads the three taps, a transient sweep of the bias code with the push and pull copies at the corner's calibrated codes, and a bisection of the comparator on the circuit of cal_comparator_tb at the three levels. The comparator's offset is read at the zero code 32 and its step from codes 30 and 34, at the high tap with cmp_range set as the logic uses it, and the tables carry the zero as `comparator_trim_zero`. The calibrated codes are those where the searches settle, the pull-up nearest rext and the pull-down nearest that pull-up. They are written under `replica_codes`, a key beyond the interface, because the push and pull tables hold only at those codes.

The replica and comparator decks start from the node voltages of an operating point found once beforehand, given as `.nodeset`. From a cold start the replica's operating point took about a thousand Newton iterations, and the comparator's sometimes ended in NaN (doc/notes/zout_comparator_deck_op.md). A transient that stops early fails the run.

Every run that reads tables simulates all of their decks itself. Nearly all of a deck's time goes into evaluating the BSIM-CMG devices at each Newton iteration (93% of a comparator strobe at ss), so a deck costs about what its time points cost, and the decks are set up to need few of them.

| Deck | What it simulates | Integration and step ceiling | Time points |
|---|---|---|---|
| replica | code 0, then the groups coming on one by one, 400 ps each | Gear, 50 ps, KLU | about 160 at ff |
| bias | the 32 bias codes, 4 ns each | Gear, 200 ps, KLU | about 980 at ss |
| comparator | each level's zero code over the whole window, then codes 30 and 34 in windows beside its flip | trapezoidal, 5 ps, as the bench | 260 a strobe, 20 to 24 strobes a level |

The replica deck holds its node with a voltage source, and the trapezoidal rule rang in that source's current. It needed a 5 ps step and still read the tables up to 0.043% off the operating points of the replica from code 60 up. Gear integration does not ring, and on a 50 ps step it reads them within 0.001% (operating points at ff, nominal and seed01, and at tt, run build/i21/opcheck). A coarser step is no cheaper, because the truncation error then sets the step, and shorter windows are no cheaper either, because the time points gather behind the edges of the code sources. The groups therefore come on one by one and stay on, one edge a window, and each group's change is the difference of two windows. Where the old and the new tables picked different codes at rext·(1 ± 0.01), the two codes lay within 0.051% of a tie and the new tables picked the operating points' code.

The bias deck moved its nodes by at most 0.021 mV under KLU and Gear integration. Its operating point at code 0 has no start values and took 901 Newton iterations under KLU against 1,410 before, at ss.

The comparator keeps the bench's 5 ps step, because a 10 ps step lost transients at ff (design note *Comparator strobes on a coarser step*). Its strobe is the bench's, 1 ns with 20 ps edges through 1k, but it rises at 50 ps instead of 200 ps and the run ends at 1.2 ns, 0.11 ns after the falling edge. A higher code lowers the offset, so code 30 flips about two steps below the zero code's flip and code 34 about as far above it. Code 30 is bisected on the same 0.23 mV grid in a window of 32 cells (128 at the low tap) centred two steps of the nominal tables at tt below the zero code's flip, and code 34 in a window of as many cells centred as far above it as code 30 fell. Over the nominal netlist and ten seeds at each corner every flip lay at least 1.4 mV inside its window, and the low tap's windows are wider because its trim is the least even: on seed01 at ss code 30 fell 19.2 mV and code 34 rose 12.4 mV. On a monotonic comparator this finds the same cell as ten strobes over the whole window. A flip on either edge of its window is bisected again over the whole window, and the deck prints window_missed. A level takes 20 strobes (24 at the low tap) instead of 30. Each strobe still starts from an operating point of its own, which costs 9 ms against 0.58 s for the old strobe at ss. Several strobes in one transient would save little of that, and every level of such a staircase would have to settle through the 13k and 0.5 pF at the inputs, a time constant of 6.5 ns. A transient that ends early or leaves no plot prints comparator_failed, and so does a decision that was not read from the strobe just run.

The cost of the decks against those of commit cab54c3, measured side by side, is in the design note *Calibration tables without shared runs*.

It runs as a command bench under signoff (`write_tables(env, folder)` or `write(header, netlist, rext, folder)` from other benches), or standalone at a corner of the limits:

    python3 benches/calibration_tables.py --corner tt --out tests/cases/calibration_tables_tt.json

`--seed seed03` applies that mismatch seed first, and `--temp 0 --name sscold` runs at another temperature under another name. The committed tables tests/cases/calibration_tables_tt.json, _ss.json and _ff.json are nominal, and so is _sscold.json, written at ss and 0 °C for the logic bench's 3.5 sigma case:

    python3 benches/calibration_tables.py --corner ss --temp 0 --name sscold --out tests/cases/calibration_tables_sscold.json

The zout bench calls `write` with `boost_from`, which skips the bias sweep and the comparator at the peak taps and takes those parts from another table (*Calibrated output impedance*).

| Figure | tt | ss | ff | ss, 0 °C |
|---|---|---|---|---|
| Calibrated pcode / ncode | 83 / 81 | 99 / 95 | 70 / 69 | 96 / 93 |
| Pull-up and pull-down at those codes (ohm) | 801.0 / 797.2 | 797.1 / 795.3 | 797.8 / 792.4 | 802.1 / 800.0 |
| First bcal_p whose push node reaches the high tap | 12 | 17 | 9 | 17 |
| First bcal_n whose pull node reaches the low tap | 14 | 21 | 10 | 19 |
| Push node at bcal_p 0 and 31, against the high tap (V) | 0.476, 0.617 (0.574) | 0.452, 0.565 (0.545) | 0.504, 0.665 (0.603) | 0.448, 0.572 (0.545) |
| Pull node at bcal_n 0 and 31, against the low tap (V) | 0.233, 0.083 (0.126) | 0.223, 0.102 (0.120) | 0.241, 0.071 (0.132) | 0.224, 0.094 (0.120) |
| Comparator offset at VDD/2, high and low tap (mV) | -0.17, -0.40, 1.24 | -0.17, -0.17, 1.01 | -0.17, -0.40, 1.24 | -0.17, -0.17, 1.47 |
| Comparator trim step at VDD/2, high (fine unit) and low tap (mV) | 3.63, 4.92, 5.98 | 3.69, 4.92, 6.57 | 3.63, 5.10, 6.10 | 3.22, 4.28, 5.16 |
| Whole run, CPU (s) | 54 | 47 | 57 | 61 |
| bcal_p / bcal_n found by the logic on the five-bit cell's tables | 12 / 12 | 20 / 20 | 9 / 9 | |

Runs: the committed tables, written by the standalone commands above with `--workers 2` by the generator of commit 7ea521f on the cell of commit 878a084 (committed as a85b662), schematic, with the unit replicas and the 9k DAC. The generator of commit aeb0917 writes the same files byte for byte (build/cal/tables_tt_nominal, _ss, _ff and _sscold of that tree), and the CPU row is from those runs. They ran beside the generator of commit cab54c3, ten runs of each at once, so the wall times say nothing and are left out. Against the tables of commit cab54c3 only the replica tables (by up to 0.043% from code 60 up) and the push and pull nodes (by up to 0.012 mV) moved. Against the five-bit cell's tables the comparator figures and the new key had changed, and the push and pull nodes by under 0.2%. The logic row comes from the boost bench runs build/boost2/tt, ss and ff of the bcal worktree, on the five-bit cell. About 45% of a run's CPU time is the bias sweep. Earlier, the group sum was checked against operating points at tt (build/cal/tables_tt_nominal/opcheck.sp): 829.7 against 829.7 ohm at code 80 and 799.8 against 799.7 ohm at code 83.

The cold table also carries the trim's measured curve, because the logic bench's 3.5 sigma cases there reach past what one step a level covers (Logic, section Verification). benches/trim_sweep.py sweeps every level on the nominal netlist on the unit that the logic trims it on (mid and low on the normal unit, high with cmp_range set) and writes the offsets into the finished table as `comparator_trim_offset_v`, 64 values in V a level. Beside it, `comparator_trim_offset_run` names the generator, corner, temperature and cmp_range of each level, while `generator` still names benches/calibration_tables.py for the rest. The file is replaced only if the table reads back in model/calibration.py with its curve, which asks for 64 finite values at each of the three levels, an offset that falls with every code, and a mean step from code 30 to code 34 within 15% of the table's own step. A table with its curve is therefore written in two steps:

    python3 benches/calibration_tables.py --corner ss --temp 0 --name sscold --out tests/cases/calibration_tables_sscold.json
    python3 benches/trim_sweep.py --corner ss --temp 0 --table tests/cases/calibration_tables_sscold.json --out build/cal/sweep_sscold

| Figure of the cold table's curve | VDD/2 | High tap, fine unit | Low tap |
|---|---|---|---|
| Offset at code 32, sweep and table (mV) | -0.09, -0.17 | -0.21, -0.17 | 1.44, 1.47 |
| Mean step from code 30 to code 34, sweep and table (mV) | 3.24, 3.22 | 4.26, 4.28 | 5.12, 5.16 |
| Reach from code 32 to code 0 and to code 63 (mV) | 149.4, 137.3 | 148.1, 142.0 | 170.3, 163.0 |
| Same with the table's step, 32 and 31 steps (mV) | 103.2, 99.9 | 136.9, 132.7 | 165.1, 159.9 |
| CPU (s) | 204 | 199 | 191 |

Runs: build/i21logic/tables_sscold_head.json and build/i21logic/sweep_sscold, the two commands above with those paths on commit f09673a, schematic, cell of commit 878a084. The generator wrote the committed table byte for byte before the curve was added (59 CPU s). The three sweeps ran at once and took 3.4 minutes, and none lost an operating point. Their reaches agree with cal_comparator_tb at ss and 0 °C (section cal_comparator) within 0.3 mV. The tt, ss and ff tables carry no curve, because their 3 sigma cases sit at least 25.8 mV inside the reach of one step (31 steps of 3.63 mV at VDD/2 at tt and ff).

The logic stops where the comparator, after its high and low trims, sees the node pass the tap. Up to one trim step of offset is left (at the high tap on the fine unit 4.1 to 5.4 mV near its zero and up to 6.95 mV at the end of the range, 10.4 mV near the zero on the five-bit cell), and at ss the push node rises by only about 2 mV a code near its target, so there the logic's bcal_p lands three codes above the crossing of the table. Over the three corners and four runs of the boost bench the logic's codes span 7 to 26 for bcal_p and 7 to 20 for bcal_n, which leaves 5 codes above the highest run (seed02 at ss) and 7 below the lowest (seed01 at ff) on the push side, and 11 above and 7 below on the pull side.

## Mismatch seeds

ASAP7 has no mismatch models, so benches/mismatch.py sets `delvtrand` on every transistor instance (names starting with N) from a Gaussian with the corner's sigvt (15 mV). It takes a netlist and a seed name (seed01 to seed10 in `mismatch.SEEDS`), and the nominal run leaves the netlist unchanged.

Every instance draws its own offsets. A draw depends on the seed name, the device name and the instance path, counted from the nearest definition that the netlist reaches once. A definition reached by more than one path gets a copy for each instance, named after its path (for example sst_segment__zcal_replica__xa_data0, whose devices draw under zcal_replica/xa_data0). A cell that is reached once keeps its name and its draws wherever it sits, so cal_comparator has the same offsets alone on its bench, in the tables and in the slice. Instances in the deck itself, outside the netlist, share their definition's draws, which is right for the two zcal_replica copies of the codes deck because they stand for the same replica. The model bench gives each leaf instance its own copy before the draw, and those copies, reached once, keep the draws they had.

    python3 benches/mismatch.py build/cells/cal_comparator.spice --seed seed03 --sigvt 0.015 -o seeded.spice

## Open points

- spice/tx_analog.sp includes spice/calibration.sp itself, so a bench that includes tx_analog.sp by its path needs only the three cells in its netlist. A bench that copies the text of tx_analog.sp into a deck of its own must carry calibration.sp along, and every instance of tx_analog needs the calibration ports.
- A whole table run costs 47 to 62 CPU s, about 45% of it in the bias sweep. The search branch carries only 1.5 pF, so a 3 ns window per code moved the tt push and pull tables by under 0.5 mV at a third of the bias sweep's cost (build/cal/bcal3), but the nodes at code 1 already read 0.43 mV short at ss with 4 ns.
- The bcal DAC leaves 5 to 7 codes beyond every run of the boost bench on the push side and 7 to 11 on the pull side. The push side is tightest at ss, where one high-tap trim step of comparator offset moves the lock by several codes. The unit step follows rscale, which spreads the corners over 11 codes of the 31.
- The trim step grows toward the ends of the code range, at VDD/2 to three to four and a half times its size at code 32. A die whose offset lies far from zero therefore keeps a larger residual after its trim than the step at code 32 suggests, and the tt, ss and ff tables, which hold one step a level, understate it there. Only the cold table carries the measured curve.
- The decision at VDD/2 takes up to 713 ps at ss and 0 °C, 4 mV past the threshold, against 1.02 ns from the strobe edge to its falling edge in the bench and in the tables' deck.
