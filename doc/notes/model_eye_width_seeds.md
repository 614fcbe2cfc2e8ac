# Long channel closed at 1e-12 by three mismatch seeds

## What failed

Row model_eye_width reads 0 UI at ss against 0.22 UI. In the model bench at ss (build/dev/modelbench_ss, schematic characterisation, bcal 14/13) the long channel is open at the nominal timing (0.595 UI at boost code 31) and for five of the eight seeds (0.45 to 0.58 UI), and closed for seed06 and seed08 at every code and for seed04 at code 16 and below. The pad edges of the four phases spread by 10.8 ps (seed06), 11.8 ps (seed08) and 12.6 ps (seed04), counted from the deck without mismatch, against the 10 ps that the plan allows the worst seed.

## Where the spread arises

We probed the local ck4 clocks, T_P and T_N, and S_P minus S_N in the seed deck of seed06 and in the deck without mismatch (build/dev/seedprobe, code 31, 48 PRBS7 bits each), and took each phase's mean crossing against the same crossings without mismatch.

| Stage | Spread of the four phases, seed06 |
|---|---|
| local ck4 clocks (after clkbuf) | 0.6 ps |
| start of T_P and T_N | 6.4 ps |
| toggle to S_P/S_N crossing | 0.7 ps |
| pad crossing (model bench seed deck) | 10.8 ps |

So most of the spread is made between the local clocks and the toggles, that is in the RZ flops and the toggle generator, and the clock buffers add almost none. The rest comes after the latch, in the predrivers, the driver legs and the boost cells. We did not resolve that last part stage by stage, because the crossings after the latch could not be matched to their phase reliably in the time left, and seed08 was not analysed.

## Analysis

The model's side was checked before this conclusion: the ISI sum is exact to 0.001 UI, the pulses come from a settled bias and 100 bits, and the edges of each seed count from a deck without mismatch at the same code. With the spread inside 10 ps the long channel stays open (five seeds), so the row needs the serialiser's phase spread at its worst seed brought inside the budget, mainly in rz_flop and toggle_gen, or more vertical margin on the long channel at ss.

## State

Not fixed. The row stays missed with three recorded attempts (doc/model.md, section on the eye width).
