# The lane lost its boost with the swapping bias branches

## What failed

With the cells of 49fc292 the lane at tt (`signoff sim signoff/toggletx.toml lane --corner tt --at wirescale=1`) has 2 bit errors and a closed eye (-1.6 mV). The transition bit at the pad is 191 mV against 227 mV for the fourth bit of a run, -1.5 dB. The same lane with the cells of d0452f4 is clean (132.1 mV, 0.78 UI) with the transition bit at +6.1 dB.

## Cause

Between the two commits only boost_bias (two bias branches a side that swap at lock), the calibration level and the ports of tx_analog changed. The switch gates of boost bit 4 still turn on for 27.7 to 41.7 ps, so the boost current itself is missing, which points at the bias lines VEQP and VEQN that boost_bias now delivers with bias_swap low. Giving the second branch the bcal codes as well (rep_bcal_p 15, rep_bcal_n 13) changed no figure in the fifth digit. The cause inside boost_bias is not found yet.

## Fix

None yet. The lane rows at tt (prbs_typical_errors, eye height and width) fail until VEQP and VEQN carry the calibrated bias again.
