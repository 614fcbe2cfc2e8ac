# Slow tail from disabled legs

In driver_tb the pad reaches 90% of its swing in about 25 ps, but then creeps the last few mV with a time constant near 30 ps. At tt, one UI after the pad crossing, txp is still 4.4 mV (2.2% of the 200 mV swing) from its final level. The first impedance measurement took its windows 40 ps after a current step and read 35 to 45 ohm against 50 ohm at DC.

The cause is the disabled legs, which have both transistors off. Their mid nodes (drain junctions of 2+2 fins and the wire) hang on the pad through 54k each. At code 83 there are 44 disabled units, 616 half-slices, which is about 88 ohm in series with several hundred fF. The enabled legs keep their mid nodes on a conducting transistor and settle in a few ps.

driver_tb now measures the impedance with a 300 ps pulse after the data has been idle for 300 ps, which gives 49.9 to 50.2 ohm at every corner. The tail itself stays. It is a small amount of ISI that the lane and the model see, and it lowers the pad impedance above a few GHz. Smaller drain junctions (1-fin legs) would shorten it but give the PMOS more than 20% of the leg at ss.

The driver legs now share one mid net a group (doc/notes/main_path_settling.md), which removes this tail.
