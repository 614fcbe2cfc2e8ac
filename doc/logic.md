# tx_digital

tx_digital is the logic of the slice. It holds ser16to8 with its word-clock divider, a register block, the bring-up sequencer with the calibration loops, a two-flop synchroniser for the comparator, and a PRBS7 generator and checker. ser16to8 runs on ck2 and makes the word clock (wclk_o, ck2 divided by two), and everything else runs on that word clock. The RTL is in rtl/ (tx_digital.sv on top, one module a file, sources listed in rtl/tx_digital.f) and is lowRISC-style SystemVerilog that Icarus 13 and Yosys both read.

## Calibration

After a start (CTRL.start) the sequencer raises cal_en, waits 256 word clocks for the calibration blocks to power up, and then runs seven steps in a fixed order. Each step is an up/down search of one code per comparator strobe on a code of its own. The comparator decides 1 when its inp input (the replica node) is above inn (the tap). We count the changes of direction and call a step locked on the third one, which leaves the code on one of the two codes that straddle the tap. The locked code then becomes live in the same clock cycle (except bcal_p, which waits for bcal_n as described below), and the sequencer moves on to the next step.

| Step | cal_step | Comparator inputs | Code under search | A decision of 1 moves it | Live code at lock |
|---|---|---|---|---|---|
| mid trim | 0 | both on the VDD/2 tap | trim | up | TRIM.mid |
| pcode | 1 | pull-up replica against rext, VDD/2 tap | rep_pcode | down | ZCODE.pcode (pcode_o) |
| ncode | 2 | pull-up replica at the found pcode against the pull-down replica, VDD/2 tap | rep_ncode | up | ZCODE.ncode (ncode_o) |
| high trim | 3 | both on the high peak tap | trim | up | TRIM.high |
| bcal_p | 4 | push replica node, high peak tap | rep_bcal_p | down | none until bcal_n locks |
| low trim | 5 | both on the low peak tap | trim | up | TRIM.low |
| bcal_n | 6 | pull replica node, low peak tap | rep_bcal_n | up | TRIM.bcal_p and TRIM.bcal_n (bcal_p_o, bcal_n_o), bias_swap toggles |

Each search starts from the code that is live at the start of its step, so a restart on a warm part usually locks within a few strobes. cmp_trim carries the trim under search during a trim step, and otherwise the trim of the tap in use (mid for the impedance steps, high for bcal_p and low for bcal_n).

The trims are six bits with their zero at 32, and a higher code lowers the comparator's offset by one trim step. The high trim runs on a finer trim unit of the comparator, 0.78 of the normal one, so that it leaves less offset at the high tap. cmp_range selects that unit. It is high while the high trim step searches and through bcal_p, which runs on the high trim, and low in every other state. The mid and low trims use the normal unit.

After bcal_n the sequencer enables the driver and reports ready, and cal_en falls with ready, one word clock after the branch swap. Outside the steps cal_step is 7, which the replica takes as idle.

As an example, the hand-written typical table (tests/cases/logic_replica_typical.json) puts its pull-up replica at 800 ohm for rep_pcode 80. After reset the pcode step climbs one code a strobe from 64 to 81, turns at 81, 80 and 81 again, and locks on 81 after 20 strobes, so pcode_o takes 81. The ideal code for the trim that the mid step found is 80.

### Strobe timing

A strobe period is 16 word clocks. cmp_clk is high for word clocks 4 to 11 of the period, and the synchronised decision is taken in cycle 11, which leaves eight cycles for the comparator and the two synchroniser flops together. The code moves at the end of cycle 11, which leaves eight cycles for the replica to settle before the next strobe. The first strobe of a step gets the same eight cycles after the step has loaded its code. A step needs at least 4 strobes (a first decision and three turns). On the hand-written tables the steps took 4 to 41 strobes and a whole calibration from reset took 0.9 to 2.7 us.

### Time-outs and the error state

Every step has its own strobe counter, cleared when the step starts. A step that has not locked when the count reaches TIMEOUT (200 strobes after reset) has expired. Its time-out flag is set, no live code is touched, and the sequencer stops in the error state with cal_en low. The driver therefore keeps the codes it had before, which are the register reset values (pcode and ncode 64, bcal 16) when the part has not been calibrated yet. A search that runs into the end of its range keeps deciding the same way and never turns, so an unreachable replica always ends in a flagged time-out. A TIMEOUT of 0 expires at the first strobe. The error state is left only by a new start or a reset, and the driver is not enabled by a calibration that ends there.

### Code override

With CTRL.override set, the pcode and ncode steps are skipped and marked done, and ZCODE drives the driver as written. When the mid trim locks, the sequencer copies ZCODE into rep_pcode and rep_ncode, so the boost steps calibrate on the impedance that the driver really has and not on whatever the replica was left at.

### Restart under traffic

A start from the ready (or error) state runs the whole sequence again while the driver keeps sending. The searches only move the replica codes and the trim under search. pcode_o and ncode_o change once each, in the cycle where their own step locks, and bcal_p_o and bcal_n_o change together when bcal_n locks. Each takes exactly the code that its search ended on.

The boost bias has two identical branches a side. The live branch is set from bcal_p (or bcal_n) and the other from rep_bcal_p (or rep_bcal_n), and bias_swap tells boost_bias which branch is live. The branch that is not live is powered only while cal_en is high. One bias_swap serves both sides, so we swap only once, when bcal_n locks. In that cycle bias_swap toggles, bcal_p takes the code that its own step left on rep_bcal_p, and bcal_n takes the code just found, so the branches that were just searched become live with the codes they were searched at. Both branches of a side then hold the same code until the next search. A swap at the lock of bcal_p would have made the n side's unsearched branch live for the two steps in between (doc/notes/bias_swap_shared.md).

cal_en stays high for the one word clock of the driver-enable state after the swap. If it fell on the same edge as bias_swap toggles, a little skew between the two lines at boost_bias would leave the branch going live unpowered for that skew, and its node would start to drop while it takes over veqp and veqn. The branch going idle also stays powered until its switches have left the live lines. The restart case checks that cal_en is high in the word clocks on both sides of the swap.

## PRBS7

The generator makes 16 bits of x^7 + x^6 + 1 per word clock, bit 0 first, starting from all ones after reset. It holds the whole word in flops and makes the next word from the last seven bits of the present one, so the word leaves from flops, as ser16to8's half-word capture needs (note Next-word XORs in front of the half-word capture). With CTRL.prbs set the generator feeds ser16to8 in place of word_i. Words reach ser16to8 only after the sequencer has enabled the driver (before that the word is all zeros), and the driver stays enabled through any later restart.

The checker compares loopback_i with its own copy of the sequence. The first word after CTRL.check is set seeds that copy with its last seven bits, and from then on the copy runs free, so each wrong bit counts once and does not spoil the bits after it. The seed word must be a clean PRBS word, so the checker is enabled a few words after the generator. PRBS_ERRORS saturates at 65,535 and is cleared by any write.

## Ports

| Port | Direction | Width | Use |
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
| cal_en_o | out | 1 | calibration blocks and the idle boost bias branch powered |
| cal_step_o | out | 3 | step in progress, as in the step table |
| rep_pcode_o, rep_ncode_o | out | 7 | replica search codes |
| rep_bcal_p_o, rep_bcal_n_o | out | 5 | search codes of the bias branches that are not live |
| bias_swap_o | out | 1 | live bias branch of both sides |
| cmp_clk_o | out | 1 | comparator strobe |
| cmp_trim_o | out | 6 | comparator offset trim, 32 is zero |
| cmp_range_o | out | 1 | fine trim unit, for the high trim and bcal_p |
| pcode_o, ncode_o | out | 7 | driver codes |
| swing_o | out | 3 | swing setting |
| boost_o | out | 5 | boost code of the selected channel |
| bcal_p_o, bcal_n_o | out | 5 | live boost bias codes |

Every output comes straight from a flop with an asynchronous reset, except cmp_trim_o and boost_o, which are multiplexers of such flops. The word-clock flops need no reset synchroniser, because wclk_o is held low during reset and its first rising edge comes a full ck2 cycle after rst_ni rises.

## Registers

The registers are 32 bits wide at word addresses 0 to 7. Unused bits read 0 and ignore writes.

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

Flag bit n of STATUS belongs to the step with cal_step n. ZCODE and TRIM hold the live codes: they read back what the calibration found and can be written at any time, with the calibration winning over a write to the same field in the same cycle. A start while busy is ignored. The preset reset values come from rtl/tx_presets_pkg.sv, which is set by hand until the model's preset sweep writes it.

## Verification

The `logic` bench (`signoff sim signoff/toggletx.toml logic --corner tt`, or `make logic`) runs three things and counts each case as a test:

- 21 cocotb cases in Icarus (tests/logic/), which close the loops around the calibration tables through the comparator rule of model/calibration.py. A found code passes when it is within one code of the table's ideal code, the code whose node is nearest the tap once the residual offset of the found trim is added, and a trim passes within one code of the code that leaves the least offset. Every step must also move its code by exactly one per strobe in the right direction and lock on its third turn. At every strobe cmp_range must be high at the high tap and low elsewhere, because the tables' high trim step is the one of the fine unit.
- the reset test (tests/tx_digital_reset_tb.sv) in two runs. In the first the clocks run through reset. In the second (+cold) the clocks stay stopped until reset is released, so a flop without a reset keeps the X that Icarus starts it with. Both runs then drive every input, run a whole calibration with PRBS traffic and count the outputs that were ever X or Z after reset.
- a generic Yosys synthesis (tests/tx_digital_synth.ys), which must map with no latch and pass `check -assert`.

| Case | What it checks |
|---|---|
| corner_calibration, 9 cases | tt, ss and ff tables, each with its nominal comparator offsets and with every offset at +3 and -3 sigma (plus and minus 86.8 mV): all codes within resolution, bias branches swapped once, driver enabled |
| cold_calibration, 2 cases | ss tables at 0 °C with every offset at +3.5 and -3.5 sigma (plus and minus 101.3 mV): the same checks |
| unreachable_after_reset, 4 cases | pull-up, pull-down, push and pull replicas that cannot reach their tap: only that step's time-out flag, error, its live code and the boost bias at their reset values, no branch swap, 200 strobes, driver not enabled |
| unreachable_on_restart | a calibrated part restarted with an unreachable pull-up: the driver and live bias keep their codes and the driver stays enabled |
| override_then_boost | ZCODE 97/101 on the slow table: no impedance strobe, every boost strobe runs with the replica at ZCODE, boost codes within resolution |
| restart_under_traffic | calibrated on the typical table, restarted on the slow one under PRBS: pcode and ncode change once at their own lock, bcal_p and bcal_n once at the swap, each to its searched code, cal_en high on both sides of the swap, and no PRBS error |
| channel_presets | reset values equal to the package, boost_o follows the channel and new presets |
| prbs_errors | 8 injected bit errors counted as 8, clear on write, saturation at 65,535 |
| register_access | reset values, read-back of three patterns with unused bits at 0, STATUS read-only, start self-clearing and starting the sequencer |

The offset sigma is 28.94 mV. The ten mismatch seeds of the six-bit comparator give an offset rms of 23.3 to 25.2 mV at VDD/2, 28.7 to 28.9 mV at the high tap and 26.1 to 27.2 mV at the low tap over tt, ss, ff and ss at 0 °C, and the largest is 28.94 mV at the high tap at ss (Calibration cells, section cal_comparator). We use it on every level and at every corner, because ten seeds pin a sigma down only to about 25% and the levels differ by less than that. The five-bit cell's seeds had given 28.3 mV, at the low tap at tt.

The three corners use the nominal tables of the calibration cells (tests/cases/calibration_tables_tt.json, _ss.json and _ff.json), which benches/calibration_tables.py writes from schematic runs. The cold cases use tests/cases/calibration_tables_sscold.json, where the trim steps are the smallest of any corner. benches/calibration_tables.py writes it from a run of the cells at ss and 0 °C (`--corner ss --temp 0 --name sscold`, schematic), with steps of 3.22 mV at VDD/2, 4.28 mV at the high tap on the fine unit and 5.16 mV at the low tap. A case whose table file is missing fails.

The cold table also carries the trim's measured curve, the offset at each of the 64 codes of every level, which benches/trim_sweep.py adds to it from the nominal netlist at ss and 0 °C (Calibration cells, section Calibration tables). With a curve the model takes the table's offset at code 32 and moves it by the curve's change from code 32 to the trim code. Without one it moves the offset by the table's step for every code, as it does on the tt, ss and ff tables. Their cases at 3 sigma (86.8 mV) sit well inside that one-step reach, which is 31 steps of 3.63 mV, 112.7 mV, at its smallest (VDD/2 at tt and ff), so a curve there would not change what the cases test. On the cold table one step reaches only 31 x 3.224 mV, 99.9 mV, at VDD/2, short of 3.5 sigma, and the +3.5 sigma case timed out in the mid trim step until the table had its curve (design note *One-step trim model at ss and 0 °C*). A hand-written or other table without a curve still reads as before.

The unit tests of benches/logic.py calibrate on hand-written tables instead (tests/cases/logic_replica_typical.json, logic_replica_slow.json and logic_replica_fast.json, made by tests/logic/make_replica_tables.py), whose right codes are known and do not move when the cells change. They include the typical one with every offset at +101.3 and -101.3 mV (3.5 sigma), past the 65 mV that five bits reached at its 4.3 mV step, and at +200 and -200 mV, past the 133 mV of six bits. There the trim must pin at 63 or 0 and the mid trim step must expire after 200 strobes with the live trim left at 32.

Results of `signoff sim signoff/toggletx.toml logic --corner tt -j 1` on commit 171da8f (10 CPU s), RTL simulation in Icarus 13 with cocotb 2.1.0 on the tables of the cells:

| Figure | Value | Limit |
|---|---|---|
| tests | 24 | at least 8 |
| failures | 0 | 0 |
| cal_timeout_flagged | 5 | at least 1 |
| reset_unknown_outputs | 0 | 0 |

With the nominal offsets of the committed tables, the loops find these codes (`python3 benches/logic.py --codes tests/cases/calibration_tables_C.json` on commit 171da8f, RTL in Icarus on tables from the schematic, the cold one with its trim curve). The right codes are those whose replica resistance in the table lies nearest 800 ohm. The loops' codes lie up to two codes from them, because the mid trim leaves up to one step of offset.

| Corner | pcode | ncode | Right pcode, ncode of the table | bcal_p | bcal_n | Trims mid, high, low | Strobes |
|---|---|---|---|---|---|---|---|
| tt | 82 | 82 | 83, 81 | 10 | 12 | 31, 31, 33 | 70 |
| ss | 97 | 96 | 99, 95 | 15 | 19 | 31, 31, 33 | 93 |
| ff | 69 | 69 | 70, 69 | 8 | 8 | 31, 31, 33 | 50 |
| ss, 0 °C | 95 | 94 | | 14 | 18 | 31, 31, 33 | 89 |

On the cold table the bcal_p of 14 is one code below the 15 that one step a level gave (commit a6d4d70), because the curve puts 4.29 mV of offset at high trim 31 where the step put 4.11 mV. With every offset at +3.5 or -3.5 sigma the loops lock on these trims and reach ready (the same command on copies of the table with the offsets changed, build/i21logic/codes_plus35 and codes_minus35). The residual is the model's offset left at the locked code.

| Offset | Trims mid, high, low | Residual mid, high, low (mV) | pcode, ncode | bcal_p, bcal_n | Strobes |
|---|---|---|---|---|---|
| +101.3 mV | 59, 56, 53 | -4.26, -4.18, -1.29 | 99, 94 | 18, 19 | 163 |
| -101.3 mV | 5, 8, 11 | +4.41, +4.49, +2.07 | 94, 94 | 14, 20 | 159 |

Each trim is one of the two codes that straddle its offset, and the other would have left 1.60, 0.74 and 4.10 mV at +3.5 sigma and -1.60, -0.27 and -3.17 mV at -3.5 sigma. The mid trim keeps 4 codes (36 mV) in hand at +3.5 sigma and 5 codes (48 mV) at -3.5 sigma. With one step a level the same table gave an expired mid trim at +3.5 sigma, and at -3.5 sigma a mid trim locked on code 0, its last code, where 32 steps reach 103.2 mV (build/i21logic/codes_plus35_onestep and codes_minus35_onestep).

The generic synthesis maps tx_digital onto 1,400 Yosys cells, 242 of them flip-flops and no latch (the logic run above).

## Codes for other benches

`python3 benches/logic.py --codes TABLES.json` runs one calibration of the RTL on a table file and prints the codes that the loops found (pcode, ncode, bcal_p, bcal_n and the three trims), whether the sequencer reached ready, and the number of strobes. On the slow hand-written table, for example, it prints pcode 97, ncode 101, bcal_p 26 and bcal_n 23 after 114 strobes. A run takes about 3 s.

## Known limits

A search locks on whichever of the two straddling codes it visits last, so the residual error of a loop is up to one whole step, not half a step. For the mid trim this leaves up to 3.7 mV of offset on the schematic near the zero code (one step of the six-bit cell at ss, 2.1% of impedance at 1.75 mV per percent), where the impedance budget of the plan allows 1.1%. On the hand-written fast table, for example, the mid trim locked on 36 with -4.2 mV left where 35 would have left 0.1 mV, and pcode came out at 69 against 67 for an ideal trim. The zout bench shows what this costs on transistors.

The trim reaches 31 codes above its zero and 32 below. The cell's steps grow toward the ends of the range, and at ss and 0 °C it reaches at least 137.2 mV (4.7 sigma, toward code 63 at VDD/2, Calibration cells, section cal_comparator). The cold table's curve carries that reach, 137.3 mV at VDD/2 in its own sweep. The tt, ss and ff tables hold one step a level, taken around the zero code, so there the model reaches less than the cell (112.7 to 114.5 mV at VDD/2) and locks a die far from zero further out than the cell would. On the cold table, for example, 86.8 mV at VDD/2 takes 24 codes of the curve against 27 of its step. That moves the trim codes of the 3 sigma cases but not what they check. An offset past the reach pins the trim at 63 or 0, the search never turns, and the step ends in a flagged time-out as before.

The curve is measured on the nominal netlist only. The cases move the offset at code 32 and keep the nominal curve, so the steps of a die with that offset, which differ a little from the nominal ones, are not modelled.

The right boost codes of the cells' tables sit low in the 0 to 31 range (bcal_p 6, 2 and bcal_n 5, 0 at tt and ff), where the plan puts the ideal current near 1/1.6 of full code. At ff the pull side locks on code 0, one code from a replica that cannot reach its tap.
