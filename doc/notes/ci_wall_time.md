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
