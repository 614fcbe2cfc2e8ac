# Comparator offset beyond the trim range

## What failed

On its first seed at tt (seed01, rextdev 0) the zout bench found the mid trim step expired after 200 strobes. The sequencer stopped in the error state, the driver kept its reset codes 64/64, and both pads read 64.7 ohm high and 63.9 ohm low against 45 to 55 ohm. The run is build/zout/one/seed01, the bench's own steps on one seed, schematic netlists.

The input-referred offset of cal_comparator at the mid tap and trim 16 came out at 105 mV for that seed, while the trim cancels from -60 mV to +56 mV (3.75 mV a step in the seed's tables, zero at code 16).

## Offsets of the ten seeds

We ran the mid-level bisection of the cal_comparator bench (nine strobes over ±120 mV, trim 16) on each seed's netlist at tt. Run: build/zout/cmp, schematic.

| Seed | Offset (mV) | Inside the trim range |
|---|---|---|
| seed01 | 105.2 | no |
| seed02 | 35.4 | yes |
| seed03 | -72.9 | no |
| seed04 | 21.8 | yes |
| seed05 | -15.2 | yes |
| seed06 | 71.5 | no |
| seed07 | -99.1 | no |
| seed08 | below -120 | no |
| seed09 | below -120 | no |
| seed10 | 96.3 | no |

At ss the same seeds give smaller offsets, but seed01 (62.1 mV) and seed06 (79.0 mV) still expire there, and the driver stays at 64/64, which is 76.2 ohm at ss (run build/zout/ss, rextdev -1%).

At tt only three seeds fall inside the trim range, so at least seven of the ten expire at the mid trim and leave the driver at 64/64. That is 64.7 ohm at tt and further off at ss, where 50 ohm needs a code near 98.

These figures are for cal_comparator as first committed, with a mid trim step of 3.3 to 3.75 mV. Its next revision raised the step (6.0 mV at the mid tap at tt), but seed01 still expires with it: its offset is 93.0 mV at tt against a reach of about 90 mV (run build/zout/tt_low, rextdev -1%), and at ff the bisection ends at its 120 mV limit with a mid step of 2.5 mV and a low step of 0 (run build/zout/ff, rextdev -1%). There the driver keeps 64/64, which reads 54.5 ohm high and 54.0 ohm low, just inside the row.

## Cause

The plan budgets 21 mV rms, which is about what the two input pairs give with 15 mV on each device. With the offsets of seed01 kept only on the four input devices (Nn_inp, Nn_inn, Np_inp, Np_inn) the offset is 14.8 mV, and with every device but those four it is 91.6 mV. seed08 gives -12.9 mV and -104.3 mV the same way. The offset therefore comes from the stages behind the input pairs (latch, tails, precharge and reset devices, trim switches), which the first stage does not amplify enough to hide.

Note that benches/mismatch.py gives every device the same sigma whatever its fin count, so the small latch and switch devices carry as much offset as the 8-fin input devices.

## Fix

This belongs to cal_comparator. The later stages must be referred to the input with more gain (a longer integration or more input-pair gm against the latch), or the trim must cover at least ±3 sigma of the offset as measured, in the same way as doc/notes/trim_range_three_sigma.md asks. The zout row cannot pass at any corner until most seeds lock their mid trim.
