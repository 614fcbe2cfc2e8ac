# One-step trim model at ss and 0 °C

## What failed

With the offset sigma of the logic bench raised from 28.3 mV to the six-bit cell's 28.94 mV, `make logic` failed one case of 24, cold_calibration/sigmas=3.5. Every offset of the cold table (tests/cases/calibration_tables_sscold.json) then sits at +101.3 mV, and the mid trim climbed to code 63 without ever turning, so the step expired after 200 strobes and the sequencer stopped in the error state. The -3.5 sigma case passed, but only because its mid trim locked on code 0, the last code.

## Cause

The model, not the cell. model/calibration.py moved the offset by the table's one step a level for every code, and that step is read around the zero code from codes 30 and 34. At ss and 0 °C it is 3.224 mV at VDD/2, so the model reached 31 steps, 99.9 mV, toward code 63 and 32 steps, 103.2 mV, toward code 0. The cell's steps grow toward the ends of the range (at VDD/2 from 3.20 mV, six codes below code 32, to 11.95 mV from code 0 to code 1, benches/trim_sweep.py), and cal_comparator_tb reaches 137.2 mV toward code 63 there. The case asked the model for more than it could give while the cell still had 36 mV in hand.

## Fix

The cold table now carries the trim's measured curve, the offset at all 64 codes of every level, which benches/trim_sweep.py writes into it with `--table` (high tap with cmp_range set, as the logic trims it). With a curve the model moves the table's offset at code 32 by the curve's change from code 32 to the trim code, and a table without one reads as before. The model checks a curve before it uses it, so a curve of the wrong sign or of twice the size fails the table. On the curve the +3.5 sigma case locks the mid trim on 59 with -4.26 mV left and the -3.5 sigma case on 5 with +4.41 mV, and `make logic` passes 24 of 24. The tt, ss and ff tables keep one step a level, because their 3 sigma cases sit well inside its reach. The figures and runs are in Logic, section Verification, and in Calibration cells, section Calibration tables.
