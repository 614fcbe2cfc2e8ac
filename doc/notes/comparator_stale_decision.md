# Comparator decision read after a lost operating point

## What failed

On seed01 at ff the tables' comparator deck of commit cab54c3 lost the operating point of the first strobe at code 34 of the high tap ("Transient op failed, timestep too small"), and the next strobe's transient failed as well. The deck printed no comparator_failed for either. It read the decision of the strobe before, a 1, bisected on from it and printed a high-tap step of -9.6 mV. The generator threw the deck away only because its log check matched the error lines, and ran it again with the window moved. Run: build/i21/cmp/ff_seed01 (the deck by hand, with each strobe's input and decision printed), schematic.

## Cause

A transient that fails at its operating point leaves no new plot. The checks on length(time) and on the last time point then fail to evaluate, and so does the line that reads v(out), so the decision vector keeps the value of the strobe before.

## Fix

Every strobe sets the decision to 10 before its transient, a value that v(out) - VDD/2 never takes, and prints comparator_failed when the decision still exceeds 1 after it. A stale or missing decision then fails the deck inside ngspice as well as in the log check. A unit test runs the deck's control lines on a model comparator with a strobe that stops early.
