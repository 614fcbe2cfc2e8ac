# Full boost under 6 dB on a seed at ff

## What failed

The boost bench at ff (`signoff sim signoff/toggletx.toml boost --corner ff`, schematic) reads 6.52 dB at code 31 on the nominal netlist but 5.92 dB on seed01, so boost_max_db misses its 6 dB. The logic found bcal 2/1 on the nominal tables there.

## Cause

The seeds run on the codes calibrated on the nominal netlist. Seed01 draws a weak source for bit 4 (its boost falls by 1.14 dB from code 15 to 16) and a few weak lower bits, so its full code carries about 10% less current than the nominal cell at the same bias. The calibration cannot see this, because it measures the replica in zcal_replica, not the pad units. On the nominal netlist the UI-centre boost at full code is already 0.5 dB under the 7 dB that the calibration sets at DC (6.58 dB at tt, 6.63 dB at ss, 6.52 dB at ff), because the pad has not reached its boosted level half a UI after the crossing. The seed's 0.6 dB comes on top.

In that run every device of a definition had one 15 mV draw whatever its fins, and both boost cells shared it, so a weak bit weakened both pads at once. With a draw for each instance the P and N cells differ, and the differential boost averages them.

## After the draws for each instance

With main merged (a draw for each instance, new calibration tables) the bench reads 5.95 dB on seed02 and 5.98 dB on seed03 at tt, and 6.08 dB worst at ss, so the miss is not an artefact of the shared draws. ff was not run again.

## Attempts

1. The aligned boost (doc/notes/boost_alignment_merged_legs.md) raised full code at the UI centre by 0.12 dB at tt, 0.34 dB at ss and 0.06 dB at ff in boost_tb. It brought ss above 6 dB on every seed (6.20 dB worst) but left ff at 5.92 dB.

2. Every seed calibrated on its own tables (a trial of the boost bench at tt with bench code of commit 1a910f5, schematic, not the bench in the configuration). Seed02 rose from 5.95 to 7.03 dB at full code and seed03 from 5.98 to 6.90 dB, so over the three runs that calibrated boost_max_db is 6.58 dB, set by the nominal netlist. The bench still fails, because the bcal_p search of seed01 expires (doc/notes/boost_bcal_seed_range.md), and signoff records boost_max as not measured. At ss all four runs calibrated and the rows are met, with boost_max_db 6.25 dB on seed01 (bcal_p 1). At ff the run stopped (seed01 expired in bcal_p, and the comparator deck of seed03 lost its operating point). The nominal netlist read 6.47 dB at bcal 3/0 and seed02 6.92 dB at 2/11, so ff has no full figure yet.

3. The bcal range centred (3.4k and 2.6k bases, doc/notes/boost_bcal_seed_range.md) and the boost bench as configured now, with every run calibrated on its own tables (`signoff sim signoff/toggletx.toml boost --corner C -j 1`, runs build/boost/C of the bcal worktree, schematic). At tt every run calibrated, and seed01 locked at bcal_p 3 where it expired before. It reads 5.82 dB at full code, so boost_max_db misses at tt, while the nominal netlist reads 6.66 dB and seed02 and seed03 7.02 and 7.01 dB. At ss the nominal reads 6.74 dB, seed01 6.28 dB and seed03 6.73 dB, and seed02 expired in bcal_n, so signoff records boost_max as not measured there. At ff all four runs calibrated. Seed01 locked at bcal_p 0 and reads 5.63 dB at full code, and seed02 and seed03 read 6.94 and 7.14 dB against 6.53 dB on the nominal netlist.

4. The replicas built of 31-fin units, each with its own draw, and the bcal DAC on a 9k unit with 6.0k and 10k bases, so that every run calibrates with codes to spare (doc/notes/boost_bcal_seed_range.md). Same bench, runs build/boost2/tt, ss and ff of the bcal worktree, schematic. Every run at every corner calibrated. At tt seed01 now locks at bcal 10/10 against 12/12 for the nominal netlist, yet reads 5.90 dB at full code, and at ff it locks at 7/7 against 9/9 and reads 5.66 dB. seed02 fell from 7.02 to 6.28 dB at tt and seed03 from 7.01 to 6.41 dB, so the seeds that read above the nominal netlist before did so through their replica offsets. At ss every row is met, with 6.27 dB on seed01 as the lowest full code.

5. Attempt 4 together with the boost cell built of unit sources and sinks, one instance and one draw a unit (doc/notes/boost_unit_sources.md). Same bench, `signoff sim signoff/toggletx.toml boost --corner C -j 1` on the merge of both (commit 4573898, schematic). The falls at carries are gone and boost_step_size is met at every corner (0.72, 0.67 and 0.75 dB at tt, ss and ff). seed02 and seed03 rise to 6.53 and 6.77 dB at tt and 6.30 and 6.71 dB at ff, but seed01 reads 5.90 dB at tt and 5.67 dB at ff, the same as in attempt 4 to within 0.01 dB. So the loss of seed01 is neither in its calibration nor in the cell's current sources. What is left in its pad path are the single-instance devices of each bit (the boost switches and their gate drivers), whose draws set how fast and how fully the bit turns on at the UI centre, and we have not traced which of them it is.

## What is left

With the replicas matched, the calibration lands every seed within two to five codes of the nominal one, and the full code of a seed still falls short by up to 0.62 dB at tt and 0.86 dB at ff. We have not traced that loss, but it most likely sits in the boost cell, because the calibration no longer moves much and the same seeds fall 8 to 14 times at carries, by up to 1.38 dB, where the nominal netlist rises at every code. The boost cell's DAC has since been rebuilt of unit devices (attempt 5), which did not move seed01. The nominal netlist reads only 6.52 dB at full code at tt and ff, so it clears 6 dB by about half a dB. Attempt 3, before the replicas were matched, read as follows.

The miss was then one of calibration accuracy, not of range. Each seed calibrates its bias on the push and pull replicas of zcal_replica, one 248-fin source and one 186-fin sink, and the pad units then carry what those replicas say only as far as their own draws agree. The mismatch model gives every device the same 15 mV whatever its fins, so one draw on one replica device moves the full code of the whole die. Seed01 draws +24 mV on the push replica and loses 0.84 dB at tt and 0.90 dB at ff against the nominal netlist, more than the 0.66 dB and 0.53 dB by which the nominal netlist clears 6 dB there. With a sigma that shrinks with the fins the replica would be the best-matched device of the slice.

Two changes would still help under the present model. The calibration could aim above 7 dB at DC by moving the peak taps outward (0.839 and 0.161 of VDD for 7.5 dB), which needs about three more bcal codes at ss, where the range is already full (doc/notes/boost_bcal_seed_range.md). Or the pad units could carry 5 to 10% more than 16 times the replica (boost cell). Neither is built. The 9k DAC now leaves the room that the first needs (bcal_p of 26 on the highest run at ss, five codes from the top).
