# bcal target far from mid-range at tt and ff

## What failed

The calibration tables put the DC target of the boost at bcal 7/6 at tt, 13/14 at ss and 2/2 at ff, out of 0 to 31 (tests/cases/calibration_tables_{tt,ss,ff}.json). A seed at ff that needs a little less current than nominal would pin the search at code 0.

## Cause

The target current is nearly the same at every corner, while the DAC moves with rscale. From the replica readout of boost_tb at bcal 15/13 (vp, veqn and the DAC nodes, all three corners, the schematic as now drawn), the push DAC gives a base current (code 0) of 256 uA at tt, 216 uA at ss and 325 uA at ff, and a step of 18.5, 15.0 and 23.8 uA. The crossing codes of the tables then put the push target at about 385 uA (tt), 411 uA (ss) and 372 uA (ff). The pull side is alike: a target of 359, 388 and 376 uA against a base of 256, 207 and 330 uA. The base resistor carries two thirds of the target current, so the ±15% of the resistors and the shift of vp move the code by 11 steps between ss and ff.

## Proposed fix, not built

A smaller base current moves every corner up the scale by about the same number of steps. Base and step both scale with 1/rscale, so the code is roughly (target × rscale − b) / s, where b and s are the base and the step at rscale 1, and a smaller b leaves the spread between the corners at about 12 codes. With the figures above:

| DAC | Base resistor | tt | ss | ff |
|---|---|---|---|---|
| push, now | 1.3 kohm | 7 | 13 | 2 |
| push, proposed | 3.4 kohm | 15.6 | 21.9 | 10.4 |
| pull, now | 1.3 kohm | 6 | 14 | 2 |
| pull, proposed | 2.6 kohm | 13.5 | 22.1 | 9.2 |

That leaves about 9 codes on either side of every corner's target, which is 33% of the target current at ss and 60% at ff. We did not measure the spread of the target over mismatch seeds, so we cannot say whether this is 3 sigma. Each seed needs its own tables (about 300 CPU s a corner, nearly all in the bcal deck), and the draws for each instance are not on main yet.

We did not build the change. The lane runs at the fixed bcal 15/13 (benches/lane.toml), and with the proposed push base 15 would give about 30% less push current at ss than now, so the ss lane would lose boost until its codes move with the corner or come from the logic. The calibration tables in tests/cases are also being regenerated for the whole-fin replica legs. The change therefore belongs together with corner codes in the lane and one regeneration of the tables. A DAC whose step does not follow rscale (a current set against rext, for example) would also shrink the 12-code spread, and then the finer step could be kept.
