# A swap at the lock of bcal_p makes the n side's spare branch live

## What failed

One bias_swap input selects the live branch on both sides of boost_bias. The first RTL toggled it when bcal_p locked, so that the p branch just searched became live. The same toggle also made the n side's spare branch live, and that branch is searched only two steps later in bcal_n. Until bcal_n locked, a restart under traffic would have run the pull current on a branch with the right code but no calibration, which is the 17 to 25% current error that the two branches are there to avoid. A first fix split bias_swap into one bit a side, which would have needed a second select in the drawn boost_bias.

## Cause

The two sides lock at different times, but one select bit moves both.

## Fix

tx_digital keeps the single bias_swap and toggles it once, when bcal_n locks. In the same cycle bcal_p takes the code that rep_bcal_p was left at by its own step, and bcal_n the code just found, so both searched branches go live together with the codes they were searched at. An expired bcal_n leaves both sides as they were. The restart case of the logic bench checks that bcal_p and bcal_n change only at that swap.
