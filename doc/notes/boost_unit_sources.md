# Boost steps at a carry

## What failed

With a mismatch draw for each instance, the boost bench at ff (`signoff sim signoff/toggletx.toml boost --corner ff -j 1` on commit a761050, schematic) read a largest step of 1.075 dB on seed01, over the 1 dB of boost_step_size. The boost of that seed fell 13 times between neighbouring codes, by up to 1.34 dB, and every large fall sat at a carry into a higher bit. Full code read 5.87 dB on seed02 and 5.77 dB on seed03, under the 6 dB of boost_max.

## Cause

Each bit's push source and pull sink was one transistor of 2^k units (2048 fins for the push source of bit 4). benches/mismatch.py draws one 15 mV threshold offset for each instance whatever its fins, so bit 4 varied as much as bit 0. The sources run at about 0.1 V of overdrive, where 15 mV moves the current of a device by a large fraction, so a weak bit 4 next to strong bits 0 to 3 made the carry from 15 to 16 fall. A real DAC is laid out of unit cells with their own offsets, and a bit of 16 units averages 16 draws, a quarter of the sigma of one unit.

## Fix

Every bit's source and sink is now built of 2^k unit devices, one instance each, on the bit's own source node: Npush_sourceK_U of 128 rvt fins and Npull_sinkK_U of 96 rvt fins. The total fins, the nodes and their wire loads are unchanged, so the nominal netlist is the same circuit. The switches stay one instance per bit (see below).

## Runs

boost_tb on the schematic with the unit sources (`signoff sim signoff/toggletx.toml boost_tb --corner C`, commit 6d90bfd) gives the same figures as the cell before to the last printed digit, as it should, since the nominal netlist holds the same fins:

| Corner | boost_code0_db | boost_full_db (rise / fall) | boost_align_ps | boost_on_min_ps / boost_on_max_ps |
|---|---|---|---|---|
| tt | -0.15 | 7.59 / 7.59 | 0.7 | 56.7 / 75.5 |
| ss | -0.18 | 6.71 / 6.71 | 2.6 | 55.1 / 74.5 |

The boost bench as configured on main (seeds on the nominal tables), one `signoff sim signoff/toggletx.toml boost --corner C -j 1` run at each corner on commit 6d90bfd, schematic. The figures before are those of doc/boost_codes.md with a draw for each instance.

| Corner | Codes from the logic (pcode/ncode, bcal_p/bcal_n) | boost_code0_db | boost_max_db | boost_steps | boost_step_max_db | Falls, largest (dB) | CPU (s) |
|---|---|---|---|---|---|---|---|
| tt | 85/82, 7/5 | -0.14 | 6.16 | 19 | 0.68 | 12, 0.24 | 1158 |
| ff | 72/69, 3/0 | -0.16 | 6.13 | 18 | 0.72 | 13, 0.32 | 1082 |

| Corner | Run | Code 31 (dB) | Steps | Largest step (dB) | Falls, largest (dB) | Before: code 31, steps, largest step, falls |
|---|---|---|---|---|---|---|
| tt | nominal | 6.58 | 31 | 0.37 | 0 | 6.58, 31, 0.37, 0 |
| tt | seed01 | 6.92 | 25 | 0.64 | 6, 0.11 | 6.94, 19, 1.00, 12 (1.05) |
| tt | seed02 | 6.16 | 19 | 0.68 | 12, 0.24 | 5.95, 19, 0.69, 12 (0.83) |
| tt | seed03 | 6.33 | 31 | 0.56 | 0 | 5.98, 23, 0.52, 8 (0.87) |
| ff | nominal | 6.47 | 31 | 0.36 | 0 | 6.47, 31, 0.36, 0 |
| ff | seed01 | 6.93 | 24 | 0.71 | 7, 0.22 | 6.95, 18, 1.08, 13 (1.34) |
| ff | seed02 | 6.13 | 18 | 0.72 | 13, 0.32 | 5.87, 18, 0.78, 13 (1.05) |
| ff | seed03 | 6.19 | 30 | 0.57 | 1, 0.02 | 5.77, 22, 0.54, 8 (1.05) |

Code 0 reads -0.13 to -0.14 dB at tt and -0.16 dB at ff on every run. All four boost rows are met at both corners, where boost_max missed at both before. The CPU time is 21% (tt) and 27% (ff) above the 959 and 855 s of the runs before. Each boost cell now holds 218 transistors instead of 166, and the machine ran up to eight ngspice jobs of several users at once, so we have not separated the share of the cell. The falls that are left are at most 0.32 dB, and on seed02 they sit at every even code, where the bench moves from a rising edge (even codes) to a falling one (odd codes). They come from a difference between the rising and the falling edge of the seed (the push of one cell against the pull of the other), not from the weight of a bit, so no carry stands out any more.

## Switches

The switches of a bit are still one instance each, with one draw. A switch drops about 40 mV in triode at a gate overdrive of several hundred mV. By our estimate a 15 mV offset moves that drop by 1 to 2 mV and the current of the bit by 1 to 2%, against tens of percent for one source unit. Neither run above shows a fall at a carry, so we did not split the switches.

## On the final cell

The boost bench ran once more at tt and ff on commit aa1402d, which adds the pull hold and push front changes of doc/notes/boost_pull_hold_ss.md (`signoff sim signoff/toggletx.toml boost --corner C -j 1`, schematic, the logic's codes as above). ss was not run on either commit.

| Corner | Run | Code 0 (dB) | Code 31 (dB) | Steps | Largest step (dB) | Falls, largest (dB) |
|---|---|---|---|---|---|---|
| tt | nominal | -0.13 | 6.61 | 31 | 0.37 | 0 |
| tt | seed01 | -0.13 | 6.94 | 25 | 0.65 | 6, 0.12 |
| tt | seed02 | -0.14 | 6.18 | 18 | 0.68 | 13, 0.24 |
| tt | seed03 | -0.14 | 6.36 | 31 | 0.56 | 0 |
| ff | nominal | -0.16 | 6.50 | 31 | 0.36 | 0 |
| ff | seed01 | -0.16 | 6.95 | 23 | 0.71 | 8, 0.23 |
| ff | seed02 | -0.16 | 6.14 | 18 | 0.73 | 13, 0.33 |
| ff | seed03 | -0.16 | 6.21 | 30 | 0.58 | 1, 0.02 |

The bench rows read boost_code0_db -0.14 dB, boost_max_db 6.18 dB, 18 steps and boost_step_max_db 0.68 dB at tt (1225 CPU s), and -0.16 dB, 6.14 dB, 18 steps and 0.73 dB at ff (1242 CPU s). All four rows are met at both corners.
