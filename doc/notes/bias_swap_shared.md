# One bias_swap bit for both sides makes an unsearched branch live

## What failed

The port table of the plan has a single bias_swap bit for the two-branch boost bias. When bcal_p locks, that bit toggles so that the p branch just searched becomes live. The same toggle also swaps the n side, whose spare branch has not been searched yet (bcal_n comes two steps later). Until bcal_n locks, the n side of a restart under traffic would run on a branch that carries the right code but no calibration, which is the 17 to 25% current error that the two branches were added to avoid.

## Cause

The two sides lock at different times, but one bit can only describe both at once.

## Fix

tx_digital has bias_swap[1:0], bit 0 for the p side and bit 1 for the n side, and each toggles only at the lock of its own step. boost_bias must take the two bits when its second branch a side is drawn. The restart case of the logic bench checks that every swap comes with the lock of its own side.
