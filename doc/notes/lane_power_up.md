# Lane operating point

The first transistor lane at tt never started: ngspice spent 13 minutes in gmin and source stepping on the operating point of the whole slice, gave up, and the transient failed with "timestep too small". The cross-coupled latches of the mux, the RZ flops, the SR latch and the kit flip-flops have several stable states each, and the 1,600 transistors of ser16to8 and the launch flops made the Newton start hopeless.

The lane now powers up from zero instead. The supply ramps from 0 to vdd in 200 ps, the transient starts with `uic`, the clocks start after the ramp, and the reset of the word-clock divider is released at 1 ns. Every state that matters is then set by the reset or by the first words, so the start-up state of the latches does no harm. `rshunt=1e9` stays on as for the block benches.
