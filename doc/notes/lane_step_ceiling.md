# Lane run time and the step ceiling

The first complete lane took 123 CPU seconds per simulated ns at tt, about 7.7 s per bit, so a 128-bit check would have needed half an hour per corner. Loosening reltol, abstol and vntol or changing the integration method moved the run time by less than 5%, because ngspice caps the time step at the print step of `.tran`, which was 0.5 ps. With the print step at 1 ps and an explicit 2 ps ceiling (`.tran 1p tstop 0 2p uic`), a 1.2 ns stretch ran in 48 s against 136 s, and the edges are still followed by the truncation-error control, which takes steps well below 2 ps there. The whole lane at tt now takes about 700 CPU seconds for 244 simulated bits (2.9 s a bit).
