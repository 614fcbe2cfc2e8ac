# Instance multiplier on sst_segment

The driver first placed each leg group as `sst_segment m=N`. At code 80 the pads sat 5 mV apart instead of 200 mV. ngspice applies an instance m to the R and C lines inside a subcircuit but not to the kit's N devices (OSDI BSIM-CMG), so every group had N resistors in parallel behind one 2-fin transistor. A plain `listing expand` shows it: the resistor carries `m=10` and the transistor line does not.

We now weight a segment with its own parameter, `sst_segment units=N`. The cell scales the fins of both transistors (`nfin=2*units`), divides the resistor by units and multiplies the mid-node wire load by units. Any other cell placed with m has the same problem and must use a parameter instead.

Note that one transistor of 2N fins gets one delvtrand in a mismatch run. The real group averages N independent offsets.
