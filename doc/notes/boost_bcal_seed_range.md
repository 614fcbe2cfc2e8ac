# bcal_p search expires on seed01 at tt

## What failed

We tried the boost bench with every seed calibrated on its own tables, at tt on the schematic. That version of the bench is not the one in the configuration, which runs every seed on the codes of the nominal tables. It stopped because the bcal_p step of seed01 expired. On the tables of seed01 the push replica node reads 0.6005 V at bcal_p 0 and 0.6277 V at bcal_p 31, while the high tap is 0.5738 V. Every code is above the target, so the search walks down to the end of the range and times out (255 strobes, ready low). The nominal netlist reads 0.5471 V at code 0 and locks at bcal_p 7, and seed02 and seed03 lock at 8 and 12.

## Cause

The push node is set by the push source of zcal_replica (248 fins) against the replica source of the boost_bias branch that mirrors it. Seed01 draws +24.3 mV on the first and -16.5 mV on the second, so the mirror is off by about 41 mV, about two sigma of their difference. That moves the push node by 53 mV at code 0, twice the 26 mV between codes 0 and 7. The mismatch model gives every device the same 15 mV sigma whatever its fins, so a 248-fin source varies as much as a 1-fin switch, and the offset is larger than the kit's area scaling would give.

## Fix

The base resistors of boost_bias are now 3.4k (push) and 2.6k (pull) instead of 1.3k, which lowers the current at code 0 and moves every corner up the range by about eight codes (doc/calibration.md). The boost bench now calibrates every seed on its own tables and fails on a run that expires. At tt seed01 locks at bcal_p 3 with the nominal netlist at 17 (run build/boost/tt of the bcal worktree, schematic). At ff it locks at bcal_p 0, the bottom of the range, against 11 for the nominal netlist (build/boost/ff).

## Still failing: bcal_n of seed02 at ss runs off the top

The same bench at ss (build/boost/ss) failed, because the bcal_n step of seed02 expired. The nominal netlist locks at 27/21 there and seed03 at 29/28, so the top of the range is now as tight at ss as the bottom was at tt and ff. Over the runs so far the seeds move the lock by up to 14 codes down on bcal_p (seed01 at tt, 3 against 17) and at least 11 codes up on bcal_n (seed02 at ss, past 31 against 21), while the nominal targets span 11 to 27 (bcal_p) and 8 to 21 (bcal_n) over the three corners. Thirty-one codes of the present step cannot hold both spreads at once, so moving the base alone cannot fix this.

Note also that the logic lands above the crossing of the tables at ss (27 against 22 on bcal_p), because up to one 10.4 mV trim step of comparator offset remains at the high tap and the push node rises only 1.6 mV a code there.

The range has to grow by about half. A 15k unit gives 17 uA a code at tt, and an 11k unit with a 4.0k push base would span about 100 to 810 uA at tt instead of 119 to 645 uA, at about 0.2 dB of boost a code instead of 0.13 dB. We tried that DAC on the tables and the logic alone, without the boost transient (build/trial of the bcal worktree, design runs with the resistors changed in a copy of the netlist, schematic):

| Corner, run | bcal_p/bcal_n, 15k unit and 3.4k/2.6k bases | bcal_p/bcal_n, 11k unit and 4.0k/2.6k bases |
|---|---|---|
| tt seed01 | 3/15 | 3/12 |
| ss nominal | 27/21 | 22/18 |
| ss seed02 | expired in bcal_n | 24/28 |

Every one of these runs then locks, but with only three codes to spare at either end, and ff was not tried. A DAC step that does not follow rscale would shrink the spread of the corners instead. Neither is built. The mismatch model gives the 248-fin replica source the same 15 mV sigma as a 1-fin device, so it probably overstates the seed spread of the calibration.

## Fix: unit replicas and a 9k bcal unit

A large matched device is drawn as many fingers, each with its own offset, so one 15 mV draw for a 248-fin source overstates its offset by about the square root of its units. The push and pull replicas of zcal_replica (Npush_source, 248 fins, and Npull_sink, 186 fins) and the replica sources and sinks of both boost_bias branches (Nrep_source_a/b and Nrep_sink_a/b) are now built of 31-fin units in parallel, 8 on the push side and 6 on the pull side, each its own instance. The total fins are unchanged, so the nominal netlist carries the same currents. A draw is keyed by the device name, so every other device of a seed keeps its offset and only these replicas draw afresh.

The DAC was then chosen with the trial script on the tables and the logic alone, without the boost transient (build/trial of the bcal worktree, design runs with the resistors changed in a copy of the netlist, schematic with the unit replicas):

| Corner, run | 11k unit, 4.0k/2.6k bases | 11k unit, 4.0k/3.4k bases | 9k unit, 6.0k/10k bases |
|---|---|---|---|
| ff nominal | 9/6 | | |
| ff seed01 | 7/4 | | 7/7 |
| ss seed02 | 29/15 | 29/18 | 26/19 |

With unit replicas seed02 at ss moved from 24/28 to 29/15 on the 11k unit, so its bcal_n spread shrank while bcal_p now sits two codes from the top. What is left at the high end of bcal_p at ss is mostly the comparator, because up to one 10.4 mV trim step of offset remains at the high tap and the push node rises only about 1.6 mV a code there. The 9k unit gives each code about a fifth more current, so the corners and the seeds take fewer codes, and the larger bases move both sides back up from the bottom. The bases are 6.0k on the push side and 10k on the pull side, and the unit is 9k. With this DAC the boost bench calibrated every run at tt, ss and ff (runs build/boost2/tt, ss and ff of the bcal worktree, schematic). The nominal netlist locks at 12/12, 20/20 and 9/9, and over the runs bcal_p spans 7 (seed01 at ff) to 26 (seed02 at ss) and bcal_n 7 to 20, so 5 codes are left at the top of bcal_p and 7 at the bottom of both. The figures are in doc/boost_codes.md.
