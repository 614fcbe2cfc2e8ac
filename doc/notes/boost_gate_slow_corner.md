# The largest boost bit never turns on at ss

## What failed

The lane prints the on-time of the switches of boost bit 4 from their gates (push_switch_gate4 and pull_switch_gate4 of both boost cells). With the boost_cell of commit d0452f4 and the codes of the README, the lane at ss (`signoff sim signoff/toggletx.toml lane --corner ss --at wirescale=1`) shows these gates never crossing VDD/2 after settling. The push gates stay between 0.653 and 0.677 V and the pull gates within 11 mV of ground, so boost_on_min_ps and boost_on_max_ps read 0.

| Corner | Toggle width (ps) | Boost on-time, bit 4 (ps) | Transition bit against a run of four at the pad |
|---|---|---|---|
| tt | 43.6 to 47.2 | 26.3 to 41.7 | +6.1 dB |
| ss | 33.8 to 41.7 | 0 | -2.8 dB |
| ff | 48.0 to 49.9 | 39.8 to 50.8 | +5.9 dB |

The tt figures come from the lane with 0.5 ns of settling, the others from the lane as committed, all on the schematic.

## Cause

At ss the toggles are 34 to 42 ps wide, and the front of the boost cell swallows a pulse that short before it reaches the switch gates, which move by 24 mV at most. This is why the transition bit stands below a run of four at ss and why the far-end eye is closed there (6 errors in 128 bits).

## Fix

The boost cell holds its front on after each toggle (see the note "Boost swallowed by narrow toggles"). boost_on_min_ps at ss shows whether the new gating turns bit 4 on for close to a UI.
