# Seed decks at the long channel's preset

## What changed

The seed decks of the model bench ran at the long channel's best code at nominal timing, which the statistical eye found on the fresh pulses (code 31 at ss). They could start only after the five pulse decks and the eyes of every code, and the ninth of them then ran alone on an 8-core machine for a whole deck. The row model_eye_width is read at code 24, the best code once the seeds' offsets are in and the code PresetLong gives the long channel, so the offsets measured at code 31 were applied to the eye at code 24.

The seed decks now run at PresetLong, read from the RTL's preset package, and start beside the pulse decks, all at once. The calibration level, which is idle with cal_en low, is left out of every deck as it is in the lane.

## What it moved

Both runs are `signoff sim signoff/toggletx.toml model --corner ss` on the same circuits, the first from 10:44 and the second from 11:04 on one machine, overlapping for the first run's last six minutes.

| Figure at ss | Seed decks at code 31, tx_analog | Seed decks at code 24, data path alone |
|---|---|---|
| eye_width_1e12_ui, worst seed | 0.2397 UI (seed04) | 0.2517 UI (seed04) |
| short_eye_width_1e12_ui, worst seed | 0.6180 UI (seed04) | 0.6197 UI (seed04) |
| model_eye_height_mv | 142.789 mV | 142.789 mV |
| seed04 offsets of the four phases | -4.95, 3.75, 3.80, -2.60 ps | -4.76, 3.44, 3.89, -2.57 ps |
| CPU of the bench | 4,925 s | 2,508 s |
| wall time | 25.8 minutes | 10.9 minutes |

The pulses are unchanged to the printed digit, because a pulse deck without the calibration level moved the pads by at most 0.03 mV at ss (3 ns of the code-24 deck, both versions side by side: 120 and 91 CPU s). The offsets moved by at most 0.31 ps, and the long channel's width at 1e-12 moved by 0.012 UI, so near its row that width is sensitive to a fraction of a picosecond in one phase. Both figures come from the model on the schematic characterisation.
