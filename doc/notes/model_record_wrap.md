# Link pulse folding back in the FFT record

## What failed

With the hand-made parameter file of the model tests, every eye came out closed once the edge offsets were applied. The trimmed link pulse spanned the whole record, with a large value in its first samples.

## Cause

The link pulse is the inverse FFT of the pad pulse times S21, and that convolution is circular. A short S21 table with no phase gives a response that starts ahead of the pad pulse, and that part folded to the end of the record. The long channel's skin-effect tail is slow too, and a 16 ns record left a small floor ahead of the pulse.

## Fix

link_pulse delays the response by a 2 ns guard and uses a 32 ns record, so what comes ahead of the pulse stays ahead and the tail has decayed before the record wraps. The eyes do not depend on where the pulse sits in time.
