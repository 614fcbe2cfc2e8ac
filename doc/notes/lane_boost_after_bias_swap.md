# The lane lost its boost with the swapping bias branches

## What failed

With the cells of 49fc292 the lane at tt (`signoff sim signoff/toggletx.toml lane --corner tt --at wirescale=1`) has 2 bit errors and a closed eye (-1.6 mV). The transition bit at the pad is 191 mV against 227 mV for the fourth bit of a run, -1.5 dB. The same lane with the cells of d0452f4 is clean (132.1 mV, 0.78 UI) with the transition bit at +6.1 dB.

## Cause

Between the two commits only boost_bias (two bias branches a side that swap at lock), the calibration level and the ports of tx_analog changed. The switch gates of boost bit 4 still turn on for 27.7 to 41.7 ps, so the boost current itself is missing, which points at the bias lines VEQP and VEQN that boost_bias now delivers with bias_swap low. Giving the second branch the bcal codes as well (rep_bcal_p 15, rep_bcal_n 13) changed no figure in the fifth digit. The cause inside boost_bias is not found yet.

## Fix

None yet. The lane rows at tt (prbs_typical_errors, eye height and width) fail until VEQP and VEQN carry the calibrated bias again.

## Cause found

The bias lines reach the boost cells through the branch-select transmission gates of boost_bias, and those were 4-fin lvt devices. Near 0.34 V both halves of such a gate are barely on, 2.9 kohm at ss by a single-device .op, so the 5 pF on veqp charged from power-up with a time constant near 15 ns, longer than the whole lane, and recovered from every switch kick just as slowly. The boost bench hid it, because it starts from an operating point.

## Fix

The gates on veqp and veqn are now 48-fin slvt (about 0.17 kohm at ss, as low as the replica diode), and those on the replica lines 16-fin slvt (0.5 kohm against their 0.5 pF). The tt lane (`signoff sim signoff/toggletx.toml lane --corner tt --at wirescale=1`, schematic) is clean again: 0 errors in 128 bits, 147.8 mV and 0.85 UI, the transition bit 4.9 dB above a run of four at the pad, boost on 59.9 to 77.5 ps.
