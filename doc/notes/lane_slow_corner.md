# Long-channel eye closed at the slow corner

The transistor lane is clean at tt (132 mV, 0.78 UI) and ff (194 mV, 0.87 UI), but at ss the eye at the receiver closes (-19 mV, 0 UI, 6 errors in 128 bits), and with doubled wires at ss it is worse (-32 mV, 11 errors). The pad itself carries every bit at ss (pad eye 270 mV), so the loss is in the equalisation, not in the serialiser.

What the runs show, from the lane's own waveforms (`signoff run` in CI, schematics):

| Corner | Toggle width (ps) | Transition bit against a run of four at the pad | Pad eye (mV) |
|---|---|---|---|
| tt | 46.7 | +3.4 dB | 424 |
| ss | 41.1 | -2.2 dB | 270 |
| ff | 49.4 | +5.7 dB | 487 |

The boost bench, whose toggles come from a stand-in and are a full UI wide, measured 7.0 dB at tt and 6.1 dB at ss for the same bcal codes. In the lane the toggles are 10 to 20 ps short of a UI, because each one ends with the reset of flop k-1, which is faster than the evaluation of flop k, and the toggle generator ends its pulses faster than it starts them. The boost current follows the toggle and takes about as long to build up as the data edge takes to cross, so at ss it is cut off before it reaches full value. The likely fix is to hold the boost switch on for a full UI inside boost_cell (a slower turn-off than turn-on in the switch drive), which leaves the toggle gap at the latch untouched, or to rebalance the toggle generator so that the toggle itself is a full UI wide while the gap stays positive.

Attempts at ss, each a whole lane of 128 checked bits:

| Attempt | Change | Eye height | Errors |
|---|---|---|---|
| 1 | codes found at tt (pcode 83, ncode 81, bcal 15/13) | -19.2 mV | 6 |
| 2 | the ss driver codes 98/95 and bcal 20/18 | -16.4 mV | 5 |
| 3 | bias lines VEQP and VEQN started at their operating point | -19.2 mV | 6 |

The third attempt ruled out the start-up of the bias decoupling, because every figure came out the same to five digits, so that change was not kept. The ss codes raised the pad eye from 270 to 307 mV but did not open the far-end eye, which points at the boost pulse rather than the impedance.

## Fix

Two faults were stacked. The boost gating swallowed toggles as short as the ss lane's (34 ps), which the stretched boost fronts repaired (doc/notes/boost_on_time.md), and the two-branch boost_bias that came with the calibration level fed the bias lines through select gates too weak to charge their decoupling within the run (doc/notes/lane_boost_after_bias_swap.md). With both repaired the ss lane (`signoff sim signoff/toggletx.toml lane --corner ss --at wirescale=1`, schematic, still on the fixed tt codes) reads 0 errors in 128 bits, an eye of 61.8 mV and 0.66 UI, and the transition bit 3.6 dB above a run of four at the pad, with the boost on for 38.5 to 78.5 ps.
