# CI wall time

The whole CI run of commit 5973f71 passed in 6,696 s on an 8-core machine, but the run that followed the submission of the next commits did not finish within the 7,200 s that CI is given. The two groups of `signoff run` ran one after the other: the spec group took 3,303 s and the faults group 3,060 s. Both ended on the model bench. In the spec group it started last, 968 s in, because signoff starts the runs in the order of the rows, and it ran its 15 slice decks two at a time for 2,335 s. In the faults group the fault toggle_push_rvt reruns the model bench at ss alone, again two decks at a time, for 3,059 s while the machine stood nearly idle.

The spec group is bound by CPU time. It simulated about 18,000 CPU s on 8 cores, and the calibration tables took more than half of it, because every lane, model and boost run and every zout seed writes its own. Of the tables, the bias-code deck was the largest part: 32 bias codes held 10 ns each with a 50 ps step ceiling, 170 to 220 s at each run.

## Fix

| Change | Saving |
|---|---|
| The bias-code deck holds a code 4 ns with a 200 ps step ceiling. Each code starts from the settled node of the code before, so only the first step needs the time, and the nodes moved by at most 0.43 mV at code 1 and 0.04 mV from code 4 on at ss, 0.05 mV at tt and ff. The crossing codes are unchanged. | 220 s to 69 s a deck at ss, run side by side on one machine, in 17 table runs |
| The model bench runs its slice decks side by side, up to one for each core and at most nine, and works out the statistical eyes of its ten channel and code pairs in as many processes. | 3,059 s to 1,130 s for the model fault's run |
| The lane runs its transistor deck and the model's pulse deck side by side. | about 300 s of each lane's wall time |
| The boost bench runs its four calibrated runs side by side on half the cores (four on 8 cores, one on 2). | about three quarters of its wall time |

None of these changes a circuit or a figure of a row: the boost bench at ss read the same codes and the same boost figures (6.2907 dB at code 31) after the change as in the CI run of commit 5973f71.

## Result

The whole CI run of commit b62fd5a passed in 4,393 s (73 minutes) on the same kind of 8-core machine: about 420 s of build and unit tests, 2,842 s of spec group and 1,131 s of faults group, with 25,522 CPU s in all. The spec group now holds the energy and return-loss benches as well. It is still bound by CPU time, and it is still more than twice the specification's aim of 30 minutes, so ci.wall_time stays on the pending list. The unit tests took 403 s of that run. One new test among them worked out real statistical eyes in one and in two processes, and took 196 s when it was run alone afterwards on a loaded machine. It now checks the same on stand-in eyes in 0.1 s.

## Second fix

The landed runs kept growing, to 4,509 s for commit 8681901 (540 s of build and unit tests, 2,756 s of spec group, 1,373 s of faults group), and the flow of tx_digital and its fault were still to come. Three things cost the most. The unit tests ran in one process for 344 s. The faults group was one model bench at ss that kept about three of the eight cores busy, because its ninth seed deck ran alone after the other eight and its statistical eyes went to ten processes of very unequal size. And signoff starts the runs in the order of the rows, with eight at a time, so the lane at doubled wires, one deck of about 15 minutes on a free core, started 23 minutes into the spec group, behind 19 other runs.

| Change | Effect |
|---|---|
| The unit tests run on every core (pytest-xdist). | 344 s to 116 s |
| The model bench's decks hold tx_datapath alone, without the idle calibration level, as the lane's do. | a quarter of each deck's CPU time, pads within 0.03 mV |
| The seed decks run at PresetLong beside the pulse decks, all at once, and the statistical eyes go one seed to a process, the largest first. | model bench at ss 2,508 CPU s and 10.9 minutes against 4,925 CPU s and 25.8 minutes (design note *Seed decks at the long channel's preset*) |
| The bias-code deck of the calibration tables follows the replica deck beside the comparator, and the lane's tables run on two workers. | a shorter chain ahead of each lane deck |
| `signoff run -j 32` starts every run of a group at once, and the benches that run many simulations side by side give way to the single decks of the lanes and the energy bench (measure.give_way: nice 10 for model and boost, 5 for zout and, in that run, the flow). | the lane at doubled wires no longer waits |

The model bench's seed code moved the long channel's width at 1e-12 from 0.240 to 0.252 UI, and nothing else moved a figure.

## Result of the second fix

The whole `.ci/run` of commit a0c171b on a clean clone with an empty HOME and the shared folder beside it, on this 8-core machine with nothing else running, took the times in the verification document: 136 s of set-up, build and unit tests, 2,825 s of spec group and the faults group after it. The spec group ran 34 of 35 items met, with the flow in, and is bound by CPU time. Its benches used about 22,100 CPU s. With every run started at once about 45 simulations share the eight cores, and each runs slower than with eight benches at a time: in a run of commit 94e7962 stopped after its lanes and zout runs (eight benches at a time, on a machine shared with a flow), the lane decks used 697 to 762 CPU s, the zout runs 402 to 471 and the energy bench 837, against 835 to 966, 548 to 601 and 1,064 here. The lanes, which used to end the spec group, now end 27 minutes into it, and the group ends on the boost and model benches.

That run took 61.9 minutes, over the 60 minutes that the whole `.ci/run` must stay within, so two more changes of priority followed it. In the faults group the model fault's five pulse decks of 100 bits are the longest chain, and they shared the cores with the nine seed decks of 48 bits and with the layout fault's flow, which ran at a higher priority than the model bench. The seed decks now run 5 steps of niceness below the pulse decks, and the flow bench runs at the model bench's priority. The model bench at ss with the fault toggle_push_rvt applied, alone on the machine after the change, took 10.5 minutes (4,247 CPU s) and still read 0 UI at 1e-12, against 12.5 minutes beside the flow in the faults group of the whole run. No whole run was made after these two changes.

## Third fix

The CI run that followed the submission of commit 0ee7bcb passed in 3,653 s (60.9 minutes), still over the 60 minutes. The second fix had taken the oversubscription of the cores for the main cost, but a side-by-side test does not bear that out. Eight copies of one seed deck of the model bench at ss (the 48-bit tx_datapath deck of seed05) ran at once on the 8 cores and used 166.7 CPU s each on average; 32 copies at once, right after, used 172.0 s each, 3.2% more. The lane and zout figures of the run of commit 94e7962 quoted above came from another run on a machine shared with a flow, and they do not show what the oversubscription costs. The spec group is bound by the CPU time of what it simulates, so the time had to come out of the simulations themselves.

| Change | Effect |
|---|---|
| The three zout runs of a corner, at the two ends and the middle of rext, simulated each seed's replica and comparator decks once between them, through a folder of the signoff run. The decks hold no rext, and a deck was shared only when its text with every include written out, less comments, unread `.param` lines and subcircuits that nothing instantiates, was the same. The same rule shared the replica and comparator decks of a corner's nominal tables between the lane, the energy, model and boost benches, and those of seed01 to seed03 between the boost and zout benches. The fourth fix withdrew this. | zout at tt, three runs side by side with the old bench on one machine: 873 against 1,773 CPU s, every printed line alike; about 2,600 CPU s less in the spec group |
| Every simulation of the command benches, the model's statistical eyes and the flow waits for one of as many CPU slots as the machine has cores (benches/cpu_slots.py). A waiting run takes a free slot only while no run of a lower rank waits; the rank is the simulation's niceness, so the lanes and the energy bench go first, then zout and the model's pulse decks, then the boost bench and the model's seed decks. The flow takes its slot at rank 0 and keeps the niceness of the wide benches for its few threaded steps, since it is one chain of about ten minutes. | at most one simulation a core: the 3.2% above, and the model fault's pulse decks no longer share the cores with its seed decks in the faults group |

The model bench at ss alone with the slots took 9.9 minutes and 3,496 CPU s (eye width 0.2517 UI, as before): 94 s of calibration tables, 416 s of the fourteen slice decks eight at a time, the five pulse decks first, and 81 s of statistical eyes.

## Result of the third fix

| Whole `.ci/run`, clean clone, empty HOME | Wall time | Build and unit tests | Spec group | Faults group |
|---|---|---|---|---|
| 0ee7bcb (the CI of its landing) | 3,653 s | | | |
| 24c1e16 (slots, zout tables shared) | 3,531 s | 130 s | 2,703 s | 698 s |
| facf2cc (shared decks follow only the instantiated subcircuits, model pulse decks at zout's rank) | 3,238 s | 134 s | 2,434 s | 670 s |
| 7e275c8 (comments and the shared log kept once; the same work) | 3,095 s | 124 s | 2,247 s | 724 s |
| 037a41c (the six-bit comparator with its four rows, its deck run again once; the flow with a word-clock tree) | 2,930 s | 112 s | 2,256 s | 562 s |

In the run of 24c1e16 the model bench still ranked with the boost bench. It waited 29 minutes for its first table deck and ended the spec group 190 s after the last boost run, with four or five of the eight cores idle. The lanes and the energy bench also used 5 to 19% more CPU time a deck than in the run of a0c171b, which the slots did not bring down. Two more changes followed, and the run of facf2cc shows them. First, the key of a shared deck leaves out the subcircuits that the deck does not instantiate, so the nominal tables of a corner are simulated once for the lane, energy, model and boost benches. Second, the model's pulse decks rank with zout. The model bench at ss then used 3,164 CPU s and the boost bench 1,336 to 1,468 s a corner, and the spec group ended on the boost bench. All 40 figures of the report are the same in the three whole runs of a0c171b, 24c1e16 and facf2cc.

The spec group is still bound by the CPU time of its simulations: the benches used 18,050 CPU s in 2,434 s on eight cores. The faults group is bound by the model fault's bench at ss, 667 s beside the layout fault's flow. The whole run is under the 60 minutes, but it is still almost twice the specification's aim of 30 minutes.

## Fourth fix

Sharing decks between runs broke the rule that every run simulates what it measures (R21 of the design review), so it was withdrawn after the run of commit 037a41c. Every run now simulates each deck it reads, and the decks were made cheaper inside the benches to pay for it: the replica deck on Gear integration with its groups coming on one by one, the bias deck on KLU, the comparator's strobes shorter and its steps bisected in windows beside the zero code's flip, and zout's driver decks started from solutions at their own codes (design note *Calibration tables without shared runs*). Side by side with the decks of commit cab54c3 a table set costs 0.60 of its CPU time, the zout bench at tt, three runs, 1.04 of its CPU time in 0.36 of its wall time, and the boost bench at ff 0.81 of its CPU time. From those runs the spec group was estimated at about 60 CPU s less than before, within the spread between two whole runs of the same work.

## Result of the fourth fix

The whole `.ci/run` of commit c62ff88, on a clean clone with an empty HOME and the shared folder beside it, on an 8-core machine with nothing else running, exited 0 after 1,579 s (26.3 minutes) with SIGNOFF PASS. It used 11,376 CPU s (user and system): about 66 s of set-up, build and the 638 unit tests, 1,151 s of spec group and 362 s of faults group. A clean clone of commit cab54c3, with the shared decks, took 1,785 s on the same kind of machine (1,334 s of spec group and 370 s of faults group). The runs that share nothing take less time than the shared ones did. We put that on the cheaper decks, but the two trees differ in more than the decks, so the saving was not measured apart. The spec group's benches used about 8,900 CPU s on 8 cores, so it is still bound by their CPU time. Its last runs to end are the boost bench's, which rank last for the CPU slots. The faults group is bound by the layout fault's flow (361 s) and the model fault's bench at ss (317 s).

The same trees took 1.6 to 1.8 times as long on the slower machines of this kind (commits 037a41c, 7e275c8 and facf2cc, 48.8 to 54.0 minutes, where cab54c3 took 29.8 here). At that ratio this run would take 43 to 48 minutes there, inside the 60 minutes that CI must stay within and under 50, but over the specification's aim of 30, which stands on the pending list as ci.wall_time.
