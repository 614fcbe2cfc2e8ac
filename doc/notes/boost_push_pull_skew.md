# Boost push and pull skew

The first boost_cell had the push switch 10 ps later than the pull switch at tt (31 ps against 21 ps from the toggle to the pad current). The push path needs three inverting stages (NAND2 and two inverters) to reach its PMOS switch, while the pull path needs two (NAND2 and one inverter), and both had been sized at about the same fan-out. The push NAND2 with 1-fin devices in series was also the slowest stage, at 13 ps.

We fixed it in the sizing. The static enable device in the push NAND2 stack is now 3 fins a unit, so the stack is nearly as fast as one device while the toggle still sees one fin a unit. The pull NAND2 stack stays at 1 fin a unit and its inverter has a 2-fin pull-up, which slows the pull turn-on by the extra push stage. At tt the push and pull currents now reach 50% within about 2 ps of each other. The turn-off edges still differ by about 4 ps, because the push switch is released through three stages as well.
