# Kit cell netlists stall Newton

## What failed

The first transistor run of ser16to8 on the ASAP7 cell netlists ran for more than 20 minutes without reaching the end of a 7 ns bench. A test deck with just two kit flip-flops took 170 s for 1 ns. It averaged 25 Newton iterations a time point, and a fifth of the time points were rejected.

## Cause

The parasitic extraction in asap7sc7p5t_28_R.sp keeps resistors down to 10 micro-ohm. Their conductances reach 1e5 S, so a round-off error of 1e-17 V on such a node already breaks the default current tolerance (abstol, 1 pA), and Newton keeps iterating. Loosening abstol to 1e-10 fixed the two-flop deck as well, but that would have to go into every deck that includes the cells.

## Fix

flow/verilog_to_spice.py inlines the parasitic subcircuits of every copied cell and merges the two nodes of every resistor under a threshold. At 1 ohm the two-flop deck runs in 1.7 s per 400 ps with 2.5 iterations a point, and the flop delay is unchanged (49.3 ps).

The rtl make fragment goes further and shorts every kit resistor (all are under 60 ohm), so the cells keep their capacitance only. On the whole ser16to8 bench at tt this is 3.3 times faster and moves the d delay by less than 1 ps.

| Kit resistors | Analysis time at tt (s) | delay_min_ps | delay_max_ps |
|---|---|---|---|
| shorted under 1 ohm | 818 | 93.6 | 97.2 |
| all shorted | 250 | 93.0 | 96.2 |
