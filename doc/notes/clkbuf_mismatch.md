# clkbuf threshold type and ck4 skew

## What failed

The first clkbuf used regular-threshold devices (2 and 6 fins). At the slow corner its delay into one rz_flop clock was 17.7 ps. Shifting one threshold by 15 mV (the sigma of the mismatch runs) moved that edge by up to 0.55 ps. Two devices set each edge, so one copy has a sigma of about 0.7 ps and the skew between two ck4 copies about 1 ps. Three sigma of that is the whole 3 ps quadrature skew budget, before any other source of skew.

## Cause

With mismatch applied as a fixed sigma per transistor, larger devices do not help. Only a shorter delay and more gate overdrive reduce the shift per mV.

## Fix

The buffer uses lvt devices with the same fins. At the slow corner the ck4 delay is 14.7 ps, and a 15 mV shift moves the edge by at most 0.32 ps, so one copy has about 0.4 ps sigma and the skew between two copies about 0.6 ps (1.7 ps at three sigma). This was found by editing delvtrand on one device at a time in a copy of the netlist, and it is not part of clkbuf_tb. The seeded mismatch runs of the lane will give the real figure.
