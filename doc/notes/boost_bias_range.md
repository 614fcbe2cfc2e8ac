# bcal DAC range at the slow corner

The first bcal DACs (1.6 kohm base, 28 kohm unit) spanned 0.75 to 1.74 times the ideal replica current (310 uA) at tt. In the transient bench the push replica had to carry about 1.5 times the ideal current at tt to reach 7 dB, because the push source and switch see only about 0.12 V at the transition peak while the diode-connected replica runs in saturation. At ss the pad current per replica current drops further (0.55 against 0.69 at tt), and the resistor DAC gives about 16% less current because the resistors are 15% higher and veqp sits lower. Full code then reached only about 1.6 times the ideal current at ss, short of the roughly 1.7 times that 7 dB needs there, so a calibration loop would have parked at the top code below target.

We lowered the base resistor to 1.3 kohm and the unit resistor to 15 kohm. The DACs now span about 0.9 to 2.4 times the ideal current at tt, with a step near 5% of the ideal current (about 0.13 dB of boost at full code).
