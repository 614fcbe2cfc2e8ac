# Phase offsets in the statistical eye

## What failed

The first statistical eye moved the whole pulse of bit n by the edge offset of phase n mod 4. A late phase then moved both edges of its bit by the same amount. Each transition sits halfway between the two pulses it joins, so it moved by the mean of the two neighbouring offsets, and much of the skew cancelled. With offsets of 2, −1, 3 and −4 ps the transitions move by −1, 0.5, 1 and −0.5 ps, and the shared eye loses only 2 ps where the serialiser's own edges are 7 ps apart.

## Cause

In the toggling serialiser every edge comes from one phase's toggle. A bit starts on its own phase's edge and ends on the next phase's edge. It is not a copy of the nominal bit that is simply delayed.

## Fix

The model builds the response to one transition, r(t) = Σ_j p(t − jT), and gives a bit of phase q the pulse r(t − e_q) − r(t − T − e_(q+1)). A late edge now lengthens one bit and shortens the next, and the eye narrows by the full spread of the offsets. Equal offsets still give the shifted pulse. tests/test_model_link.py checks both eyes against hand-worked cases.
