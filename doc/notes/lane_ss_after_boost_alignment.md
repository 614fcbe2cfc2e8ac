# Lane at ss with the aligned boost

## What failed

The boost cell with the aligned boost and the lvt push hold (doc/notes/boost_alignment_merged_legs.md) leaves the ss lane with a slightly smaller eye than the cell before it. Every run below is `signoff sim signoff/toggletx.toml lane --corner ss --at wirescale=1` on the schematic, with the lane's fixed codes (83/81, boost 31, bcal 15/13).

| Boost cell | Errors | Eye height (mV) | Eye width (UI) | Bit-4 on-time (ps) | Transition bit against a run of four at the pad (dB) | CPU (s) |
|---|---|---|---|---|---|---|
| before (all-rvt bit stages) | 0 | 78.6 | 0.747 | 38.6 to 78.8 | 4.44 | 774 |
| variant 7 (push turn-off rvt on the buffer and drive) | 0 | 77.1 | 0.749 | 53.2 to 86.1 | 4.48 | 775 |
| variant 8 (kept) | 0 | 77.6 | 0.736 | 53.3 to 80.6 | 4.55 | 798 |

The on-times of the bit-4 switch gates of both cells, from the runs' saved waveforms:

| Boost cell | Push, shortest / median / longest (ps) | Pull, shortest / median / longest (ps) |
|---|---|---|
| before | 38.6 / 56.7 to 60.9 / 75.0 | 51.2 / 61.0 to 74.8 / 78.8 |
| variant 7 | 64.3 / 74.0 to 74.6 / 86.1 | 53.2 / 62.0 to 74.3 / 78.6 |
| variant 8 | 58.5 / 68.8 to 69.1 / 80.6 | 53.3 / 61.9 to 74.3 / 78.6 |

## Cause

Not found. The short pushes are gone, and the shortest on-time left (53.3 ps) is a pull on alternating bits, which this change did not target. The boost now lands about 9 ps earlier at ss than before, and the far-end eye of the long channel may have been tuned, through the fixed codes, on the late boost. Variant 7 also kept the push on up to 86 ps, which raises the bit after a run. We did not trace which bits bound the eye in each run.

## Fix

None yet. The eye moved by 1.0 mV (1.3%) and 0.011 UI against the cell before, and the lane still has no errors. Two attempts are recorded above (variants 7 and 8). What is left to try is a push that lets go a few ps earlier in runs only (a 2 fin push_hold_down_b, which ends the stretch sooner without touching the alternating clear), and the lane on the logic's codes, which put less boost current in at tt and ff than bcal 15/13.
