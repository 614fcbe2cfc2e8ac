# Layout flow of tx_digital

tx_digital goes from RTL to a routed block through the stock OpenROAD-flow-scripts flow for the asap7 platform, with nothing of its own but a configuration (flow/config.mk), the constraints (flow/tx_digital.sdc) and a run script (flow/run_flow.sh). The script calls the flow's own Makefile with the configuration and puts every log, report and result under the run folder it is given, so each run starts clean and nothing is written into the flow's install. The flow bench (benches/flow.py) runs the script, then times the routed block in OpenROAD at the slow, fast and typical corners one at a time and prints the figures of the specification's flow rows.

## Floorplan

Synthesis reads the RTL of rtl/tx_digital.f with Yosys's slang front end and maps it onto the kit's low-threshold cells (ASAP7_USE_VT = LVT) at the slow corner. The netlist holds 1,816 cells, 251 of them flops. We use the low-threshold cells because ser16to8 takes each word half a word clock after its launch, and on the regular-threshold cells the word paths into it missed setup at slow by 106 ps (note Half-word capture on regular-threshold cells). Adders are left to ABC as plain logic, because the kit's adder cells made the PRBS7 checker's bit count a ripple chain that missed setup by 550 ps (note PRBS7 checker missed setup at slow after synthesis).

The die is square and sized for 40% utilisation, 26.7 um on a side, with the platform's power grid on M1, M2, M5 and M6. After tie cells, buffers and the clock trees the cells fill 50% of the core (304 um²). Global placement runs without timing-driven mode, because that mode aborts in OpenSTA on this block (note Timing-driven placement aborts on tx_digital). Signals are routed on M2 to M7.

## Pins

The flow's pin placer puts every port on the die edge, on M4 and M5, where it shortens the wires to the cells it drives. No pin is fixed by hand. The block is about 26 um wide, so a pin moved to the far edge adds a wire of at most 50 um, a few ps at any corner.

## Constraints

Times are in ps and loads in fF, as the asap7 platform's Liberty has them.

| Clock | Source | Period | Note |
|---|---|---|---|
| ck2 | port ck2_i | 500 ps | |
| wclk | the AND with rst_ni after the divider flop in ser16to8 | 1000 ps | generated, divide by 2 of ck2, inverted for each inverter passed |

The word clock is defined on the gate after the divider flop, the AND with rst_ni through which ser16to8 sends it out, with any inverters between that gate and wclk_o passed over. On the divider flop's own output pin it crashes the tree builder, and on an inverter it is lost when the flow clones clock inverters at their loads (note Word clock lost in clock tree synthesis). Tree synthesis would pass over the word clock's net, because placement puts a port buffer on wclk_o, so a hook before it (flow/word_clock_tree.tcl) takes that buffer off and names ck2_i and wclk_o as the roots (note Word clock without a tree in the routed block).

| Ports | Clock | Outside the block | Hold side |
|---|---|---|---|
| word_i, loopback_i, reg_addr_i, reg_we_i, reg_wdata_i, cmp_out_i | wclk at wclk_o | 200 ps (20% of the word period) | 0 ps |
| reg_rdata_o and every code and calibration output | wclk at wclk_o | 200 ps | 0 ps |
| d_o | falling edge of ck2 | 100 ps (20% of the ck2 period) | d_o must not move within 50 ps after the edge |
| rst_ni | ck2 | 100 ps | 0 ps |

The ports of the word clock count from wclk_o (`-reference_pin`), because the core and the calibration cells run on the word clock as it leaves the block. The 8:4 mux latches close on the falling ck2 edge that launches the next half-word, so d_o is timed against that edge for setup and hold. Reset is released on ck2, and wclk stays low in reset until a full ck2 cycle after that, so reset is not timed to the word-clock flops. Every input is driven by the kit's BUFx2 and every output carries 2 fF.

The word capture needs no exception. ser16to8 takes each word through the enables of its word_q flops on the ck2 edge at which the word clock falls, one ck2 cycle after the word-clock edge that launched it. A path from wclk into word_q is then an ordinary single-cycle path, with setup checked at that edge, 500 ps after the launch, and hold at the launching edge itself. If the capture ever moves a full word clock later, those paths need `set_multicycle_path -setup -end 2` together with `-hold -end 1`. Without -end, -hold counts on the word clock and checks hold 500 ps before the launch, which hides every hold failure on those paths. The flow bench prints the two edges that OpenSTA times (word_capture_setup_ps and word_capture_hold_ps, from flow/word_capture.tcl). The unit test tests/test_word_capture.py finds the RTL's own capture in Icarus, from when word_q takes each word, and compares it with the edges that OpenSTA times on a synthesis of the same RTL with this SDC. It fails on the later capture under these constraints and on a leftover `-setup 2`/`-hold 1` under the half-word capture.

The kit's Liberty sets a max transition (320 ps, where its tables end) and a max capacitance on every pin but no fanout limit. The SDC therefore sets a fanout limit of 32 on the design, which the flow's repair respects. 32 of the kit's inputs (0.4 to 0.9 fF each) and their wire across this block stay inside the 46 fF that its x1 drivers are characterised to.

A derate of 5% (early 0.95, late 1.05) applies to every cell and net delay.

## Corners

| Corner | Liberty | Used for |
|---|---|---|
| slow | SS, 0.63 V, 100 C | synthesis, repair, the slow rows |
| fast | FF, 0.77 V, 0 C | repair, the fast rows |
| typical | TT, 0.7 V, 25 C | power |

The flow repairs setup and hold at slow and fast in one session (CORNERS = slow fast), with a hold margin of 20 ps. With both corners loaded, OpenSTA mixes their latencies on a generated clock, so the bench does not take the flow's own slack. It opens the final database in a fresh OpenROAD session for each corner, with only that corner's Liberty, reads the flow's final SDC and the extracted parasitics (SPEF), and reads the worst setup and hold slack, the capture edges of the word paths, the clock periods as defined, the derates and the fanout limit as read back from the session, and the antenna count. At slow and at fast it also lists every pin over its max transition, max capacitance or max fanout (report_check_types), and the bench counts each list. Slack read off tables past their last slew proves nothing, so a row holds each count at zero. Route violations come from the detailed router's last pass.

## Results

Every figure comes from the routed layout of the logic, timed in OpenROAD on its extracted wires. The flow runs with a fixed seed, so two runs of one design read the same slacks, violations, periods, derate and power to the printed digit.

| Figure | Value | Limit | Row |
|---|---|---|---|
| Worst setup slack, slow | 0.023 ns | at least 0 | flow_setup_slow, met |
| Worst hold slack, slow | 0.041 ns | at least 0 | flow_hold_slow, met |
| Worst setup slack, fast | 0.090 ns | at least 0 | flow_setup_fast, met |
| Worst hold slack, fast | 0.021 ns | at least 0 | flow_hold_fast, met |
| Pins over max transition, slow / fast | 0 / 0 | 0 | flow_slew_slow, flow_slew_fast, met |
| Pins over max capacitance, slow / fast | 0 / 0 | 0 | flow_capacitance_slow, flow_capacitance_fast, met |
| Pins over max fanout (32), slow / fast | 0 / 0 | 0 | flow_fanout_slow, flow_fanout_fast, met |
| Detailed-route violations | 0 | 0 | flow_route_violations, met |
| Antenna violations | 0 | 0 | flow_antenna_violations, met |
| ck2 period as timed | 0.5 ns | at most 0.5 ns | flow_serial_clock, met |
| Word clock period as timed | 1.0 ns | at most 1.0 ns | flow_word_clock, met |
| Derate, least of early and late | 5% | at least 5% | flow_derate, met |
| Word capture, setup and hold edge after the launch | 500 ps and 0 ps | | |
| Power at tt in traffic | 105.0 uW | | |
| Power at tt during a PRBS check | 1,133 uW | | |

The figures are from `signoff sim signoff/toggletx.toml flow --corner tt --out build/flow_final` on commit da79b10, beside a lane at ss and the ser16to8 bench on the 8-core machine.

The worst setup path at slow is the release of reset into ser16to8's falling-edge flops (23 ps), and the worst word path the PRBS enable of CTRL through the word mux into word_q (31 ps). At slow the word clock reaches its flops about 300 ps after ck2 enters the block, against 46 ps for ck2 to word_q, so the half-word capture leaves the word paths about 250 ps. They fit only because the capture enables and the divider stay off the word clock's source path and the PRBS7 generator sends its word from flops (notes Capture enables on the word clock's divider and Next-word XORs in front of the half-word capture). The PRBS7 checker's error count, on the word clock alone, has 73 ps.

The half-word capture was tried on both cell flavours, each time with the rest of the block as it is now, and on the slow corner only the low-threshold cells meet.

| Design | Cells | Setup slack, slow | Worst path |
|---|---|---|---|
| capture enables on the divider | regular threshold | -329 ps | PRBS7 state, next-word XORs, word mux, word_q |
| capture enables on the divider | low threshold | -113 ps | the same |
| own enable flop, divider held inverted | regular threshold | -204 ps | the same |
| own enable flop, divider held inverted | low threshold | -10.7 ps | the same |
| PRBS7 word from flops (as built) | regular threshold | -106 ps | PRBS enable of CTRL, word mux, word_q |
| PRBS7 word from flops (as built) | low threshold | +23 ps | reset release into d_o's flops |

Each row is one `signoff sim signoff/toggletx.toml flow --corner tt` of that design, run on the uncommitted working tree before commit 9cbb622 (regular threshold) or on a copy of it with ASAP7_USE_VT = LVT. The last row's design is the one of commit da79b10, whose own run reads the same figures. In the run on regular-threshold cells of the block as built, the PRBS7 checker's full-word-clock path missed by 75 ps as well, so those cells fail on this block whichever capture it uses. Hold and every fast-corner row were met in all six runs, and none had a slew, capacitance or fanout violator.

## Run time

The flow runs with NUM_CORES = 4 and the timing sessions on one core each. The machine has 8 cores and was shared with other simulations in every run, so the times grow with the load.

| Run | Beside it | Flow, wall | Flow, CPU | Bench, wall |
|---|---|---|---|---|
| as built, commit da79b10 (the results above) | a lane at ss, the ser16to8 bench and the layout fault | 619 s | 807 s | 640 s |
| the layout fault, commit da79b10 with its patch in a worktree | the run above and a lane at ss | 474 s | 832 s | 498 s |
| regular-threshold cells, as built | the same design on low-threshold cells | 563 s | 896 s | 581 s |
| low-threshold cells, as built, in a copy | the same design on regular-threshold cells | 535 s | 785 s | 559 s |
| slowest earlier run, spec group of the whole run of commit a0c171b | the lanes | 2,117 s | 1,213 s | 2,169 s |

Detailed routing takes about half of the flow's wall time (325 of 568 s of steps in the run above) and global routing another 96 s. The bench's limit is 75 minutes, a little over twice the slowest run.

## Power

OpenSTA reads the routed block's power at tt from the typical Liberty, the final SDC's clocks and the extracted parasitics, with activity set on the inputs and propagated to every inner net.

| Case | Inputs | Power at tt | Energy a bit at 16 Gb/s |
|---|---|---|---|
| Traffic | word_i toggles on half the word-clock cycles, every other input is still | 105.0 uW | 6.6 fJ |
| PRBS check | loopback_i toggles on half the word-clock cycles as well | 1,133 uW | 71 fJ |

Both are from the run of the results above (commit da79b10). In traffic the clock trees take 51 uW and the flops 36 uW. The random loopback words of a PRBS check add 1.0 mW in the combinational logic, almost all in the bit count of the PRBS7 checker, whose XOR trees pass on every toggle of loopback_i. The traffic figure is LOGIC_POWER_UW in model/power_budget.py, where the datasheet's energy table can take it.

## Running it

`make flow` runs the bench through `signoff sim` into build/flowsim, and `make flow-plot` draws doc/plots/tx_digital_layout.png from that run's GDS with the klayout module of $PYTHON_EXE. The GDS, DEF and databases stay in build/. A run of the flow alone is `flow/run_flow.sh RUN_FOLDER` (NUM_CORES in the environment, 4 by default).

![Routed tx_digital](plots/tx_digital_layout.png)
