* Long channel, board trace and cable, 14.25 dB at 8 GHz

.subckt channel_long in_p in_n out_p out_n
xp in_p out_p channel_long_line
xn in_n out_n channel_long_line
.ends

* Each line is a lossy ladder of 20 pi sections of 7.5 ps (150 ps) followed
* by 850 ps of lossless 50 ohm T line, which adds delay only. Per line the
* ladder has 6 ohm at DC, and 106 ohm series resistance and 22 mS shunt
* conductance at 8 GHz, so about 65% of the loss is skin effect. The R-L
* pairs make R grow as sqrt(f) from 30 MHz to about 20 GHz, and the R-C pairs
* make G grow as f from 1 GHz up. We keep the ladder short because the lane
* simulates through it, and use the T line because LTRA stalls there.

.subckt channel_long_line in out
xin in channel_long_shunt frac=0.5
x1 in 1 channel_long_section
x2 1 2 channel_long_section
x3 2 3 channel_long_section
x4 3 4 channel_long_section
x5 4 5 channel_long_section
x6 5 6 channel_long_section
x7 6 7 channel_long_section
x8 7 8 channel_long_section
x9 8 9 channel_long_section
x10 9 10 channel_long_section
x11 10 11 channel_long_section
x12 11 12 channel_long_section
x13 12 13 channel_long_section
x14 13 14 channel_long_section
x15 14 15 channel_long_section
x16 15 16 channel_long_section
x17 16 17 channel_long_section
x18 17 18 channel_long_section
x19 18 19 channel_long_section
x20 19 20 channel_long_section frac=0.5
t1 20 0 out 0 z0=50 td=850p rel=10
.ends

* Series arm of one section, then its shunt arm (half of it at the ladder ends)
.subckt channel_long_section a b frac=1
r0 a s0 0.3
l0 s0 s1 304.7p
* skin effect, R-L corners at 20 MHz times powers of 5
rs1 s1 s2 0.1767
ls1 s1 s2 1.406n
rs2 s2 s3 0.2746
ls2 s2 s3 437p
rs3 s3 s4 1.071
ls3 s3 s4 340.9p
rs4 s4 s5 1.723
ls4 s4 s5 109.7p
rs5 s5 b 6.544
ls5 s5 b 83.32p
xs b channel_long_shunt frac={frac}
.ends

.subckt channel_long_shunt n frac=1
c0 n 0 {frac*109.2f}
* dielectric loss, R-C corners at 1 GHz times powers of 3.5
rd1 n d1 {4090/frac}
cd1 d1 0 {frac*38.91f}
rd2 n d2 {7418.4/frac}
cd2 d2 0 {frac*6.13f}
rd3 n d3 {541.7/frac}
cd3 d3 0 {frac*23.98f}
rd4 n d4 {160/frac}
cd4 d4 0 {frac*23.2f}
.ends
