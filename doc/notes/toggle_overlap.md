# Overlapping toggles from the first toggle_gen sizes

## What failed

The first toggle_gen had rvt NAND2 gates of 4 NMOS and 3 PMOS fins and NAND4 gates of 16 NMOS and 8 PMOS fins. In toggle_gen_tb at tt the toggles rose in 33 to 40 ps (20 to 80%), were 70 to 74 ps wide, and each tn still overlapped the following tp by 7 to 14 ps. The latch would then see both toggles at once.

## Cause

Each toggle drives the latch and both boost cells, and the boost cells as drawn put 155 fins of NAND2 inputs on it (31 push units of 1 + 1 fins and 31 pull units of 1 + 2 fins). With the rails of both flops switching at the same instant, the gap between toggles is the start path (NAND2 pull-down, NAND4 pull-up) minus the end path (NAND2 pull-up, NAND4 pull-down through four NMOS in series). The end path was the slower one.

## Fix

We made the end path the faster one and raised the drive:

| Gate | NMOS fins | PMOS fins |
|---|---|---|
| NAND2 | 6 | 8 |
| NAND4 | 18, in each of two stacks | 20 |

The wide NAND2 pull-up and the strong NAND4 pull-down end a toggle about 4 ps before the next one starts. The NAND4 must be slvt, because rvt at the same input load still gave 20 ps edges at tt and 28 ps at ss with a gap under 1 ps. Each rz rail now sees 28 slvt fins in two NAND2 gates, and the rz_flop output stage has to drive that.
