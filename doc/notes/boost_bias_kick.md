# veqp and veqn kick

With 2 pF on each bias node, veqp moved 13 mV peak to peak over the 0000 1111 0101 0011 pattern at full code (veqn 8 mV). Every push turn-on pulls the source drains down from vdd by about 0.1 V, and their gate-drain charge lands on veqp. Runs of alternating bits stack these kicks faster than the replica (about 6 mS) restores them, and 13 mV at the low overdrive of the sources moves the boost current by 10 to 15%. We raised both decoupling capacitors to 5 pF (scaled by cscale), which brings the ripple to 6 mV on veqp and 4 mV on veqn.
