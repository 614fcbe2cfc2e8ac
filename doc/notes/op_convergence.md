# Operating point of the driver

The code sweep held a pad on a source and stepped the codes with alter and op. At tt the op failed at code 0 and at code 32, and at ff at every code, after gmin and source stepping. The same circuit converged at tt from scratch with the codes tied to ground instead of driven by sources, so the failure depends on the starting point. ngspice reports singular matrices at the internal nodes of the kit's BSIM-CMG devices (`#t`, `#di`). The thermal node stays floating with shmod=0.

`.option rshunt=1e9` puts 1 Gohm from every node to ground and fixes every case we ran, and each op takes about 1 s instead of minutes. rshunt=1e12 was not enough at ff. The shunt draws under 1 nA a node against at least 56 uA in the smallest leg group. The code sweep and driver_tb both carry the option. A project-wide `options = "rshunt=1e9"` under [spice] would cover the lane as well.

A .dc of the code through behavioural bit sources lost convergence at the bit carries too, and a deck with both .dc and .tran ran only the transient under signoff. driver_tb therefore takes the output impedance from a current pulse in the transient.
