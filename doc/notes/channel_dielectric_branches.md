# Channel dielectric branches outgrew the line capacitance

## What failed

The first long-channel ladder was 100 ps of delay with 45% of the 14.25 dB as dielectric loss, and its R-C branches had corners from 50 MHz to 50 GHz. Fitting G to grow as f over that band (a numpy fit of the branch conductances, before any netlist was written) called for 3.1 pF of branch capacitance per line. A 100 ps ladder at 50 ohm holds only 2 pF in all, so the plain shunt capacitor came out negative.

## Cause

Squeezing the loss into a short ladder raises the equivalent loss tangent to about 0.3. A constant loss tangent over three decades needs the capacitance to fall by more than the line has.

## Fix

The ladder was lengthened to 150 ps (20 sections of 7.5 ps), the dielectric share was cut to 35% at 8 GHz, and the R-C corners now start at 1 GHz, below which G grows as f squared and costs little loss. The branches now hold 1.8 pF against 2.2 pF in the plain capacitor, and the real part of the characteristic impedance stays between 50 and 52 ohm from 4 to 16 GHz.
