# Operating points of zcal_replica

The first replica bench swept the code with `.dc` through behavioural bit sources. Every point fell back to gmin stepping, and one operating point of one zcal_replica took about 1,000 Newton iterations and 6 CPU s at tt, so the 128-code sweep of three copies ran for minutes without finishing. The cause is the static gating logic, not the legs: with every leg removed the cell still took 583 iterations, and neither a smaller rshunt (1e7), a larger gmin, looser tolerances nor more iterations before gmin stepping let Newton converge on its own. The inverter and the two-branch boost_bias alone converge directly.

We therefore run the code sweeps as transients, where each time point starts from the last one. zcal_replica_tb changes the code every 100 ps and reads each value 1 ps before its window ends. A value read that way is still up to 0.5% short of the operating point at tt (815.8 against 819.4 ohm for the pull-up at code 81), because the leg mid-nodes settle slowly after the gates switch. The table generator therefore reads the current at code 0 and with each group alone, 400 ps apiece, and adds the group currents for the other codes. With the node held by a source the groups do not interact, and the sum matched operating points at codes 80 and 83 within 0.02%. The push and pull tables step the bias code every 10 ns, which is more than the search branch of boost_bias needs (a 3 ns window moved the tt tables by under 0.5 mV). Operating points in a control loop worked but cost about 20 CPU s each.
