# Spurious crossings in the replica code sweep

The first transient sweep reported the 800 ohm crossing at code 64 at tt, where the replica is near 1,040 ohm. At the carry from 63 to 64 every bit moves at once, and the large group-6 gates switched before the small groups had let go, so for a few picoseconds the replica held nearly all 127 codes' legs. Reading the rext node 50 ps after a carry also left it short of its final value (about 2 mV at code 80), because the leg mid-nodes settle with a time constant near 30 ps.

The sweep now lowers the falling bits first and raises the rising bits 30 ps later (break before make), so a carry can only pass through lower codes, and the `.meas` crossings are taken on the falling edge of the resistance. The gates of groups 3 to 6 were made 2 to 16 fins so that each drives its legs at a fan-out near 7, and the bench holds each code for 100 ps. The crossings then agree with the read-out of every code (pcode 83 at tt, 98 at ss, 70 at ff).
