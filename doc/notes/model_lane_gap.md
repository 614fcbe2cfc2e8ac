# Model eye a third below the lane at ss

## What failed

The first lane on the RTL's codes at ss (run lane_ss_1: `signoff sim signoff/toggletx.toml lane --corner ss --at wirescale=1`, schematic, pcode/ncode 99/96, bcal 14/13, boost code 31) read an eye of 77.4 mV at the receiver, and the model's PRBS eye over the same bits was 51.5 mV. That is a model_error_pct of 33.4% against the limit of 20%.

## Tracing it

We split the path at the pad.

- Channel. The lane's own pad waveform, filtered by an ngspice ac transfer of the real pad-to-receiver path, gives 78.7 mV at the receiver, and that transfer matches the model's S21 and receiver term within 0.05 dB to 12 GHz. The channel side is right.
- Codes. At the lane's earlier fixed codes (83/81, bcal 15/13) the model gave 55.3 mV, so the calibrated bcal against the fixed one explains only 4 mV.
- Pulse. The model's pulse, cut from four isolated ones, showed a transition bit only 1.7 dB above a run at ss, while the lane's pad showed 3.8 dB. A least-squares pulse fitted over 150 bits of PRBS7 on the same kind of deck left a residual of 50 mV rms at boost code 31, where a 48-bit fit at code 0 left 2.9 mV. Printing the level of the transition bit after a run of three against time showed why: it grew from 194 mV at the start of the pattern to 395 mV 120 bits later, while the fourth bit of a run held 191 mV throughout.

## Cause

The boost bias was still settling. Every slice deck and the lane power up from zero, and the decoupling of veqp and veqn (5 pF each) and of the replica diodes (1 pF) is charged by the replica's own current. At ss that takes several ns, and the supply ramp kicks the nodes whose capacitors return to vdd up to the rail first. The pulse decks started their pattern at 1.59 ns, so the model saw a fraction of the boost, and the lane's checked window (pad bits from 3.1 ns) saw the boost grow from about 210 mV to 340 to 370 mV at the pad. The lane's eye was therefore set by its early bits and the model's by a pulse taken earlier still.

A second, smaller effect is real. The boost of the four phases lands at different times. Fitted separately, phase 2 carries its whole boost in the next UI (-114 mV one UI after its peak), while phases 0 and 1 carry about half of it two UI after the peak (-49 and -39 mV). One pulse for all phases misplaces that part of the boost.

## Fix

- Every slice deck and the lane start the boost bias nodes at their operating point, from an operating-point deck of boost_bias at the same codes (an .ic line, with the nodes decoupled to vdd started a supply below it). The transition level after a run then reads 400 to 405 mV from the first bit at ss. Starting the whole slice from its operating point gave the same 404 to 407 mV, but the lane's operating point does not converge, so the .ic line is what both use. The first version took the bias from an operating point of the whole slice, which agreed with boost_bias alone within 1 uV at ss but took 12 minutes at tt and failed there.
- The pulse decks carry 100 bits of PRBS7, and a pulse for each phase is fitted by least squares. The residual is then 22.7 mV rms at ss, code 31, against 27.7 mV for one pulse.

With both, the model's PRBS eye at ss over the lane's bits is 143.3 mV (pulse deck build/dev/ic2_ss, the lane's channel). The lane with the settled bias is run lane_ss_2 in doc/model.md.
