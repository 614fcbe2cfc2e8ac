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

Every figure below is from a schematic simulation in ngspice on the ASAP7 BSIM-CMG models, with junction areas, a wire load of cwire on every local net and the corner's resistor and capacitor spread. Nothing analog is laid out yet.

| Figure | Value | Limit | Run | Source |
|---|---|---|---|---|
RESULTS_TABLE

The lane is a short transistor run: it proves that the bits it simulated arrived, not any error rate. No error rate is claimed yet, because the statistical model is not built.

## Codes used until the calibration logic lands

The calibration loops, the replica, the comparator and the reference divider are not built yet, so the lane runs with fixed codes found by documented sweeps at typical. The same codes are used at every corner, which leaves the impedance off its target at ss and ff (see the driver's sweep).

| Code | Value | Found by |
|---|---|---|
| pcode, ncode | 83, 81 | impedance sweep at tt, doc/driver_codes.md |
| boost | 31 (full code) | the long channel needs the full 7 dB |
| bcal_p, bcal_n | BCAL_CODES | bcal sweep for 7 dB at tt, doc/boost_codes.md |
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

PENDING_TEXT

## Run time

CPU_TEXT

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
