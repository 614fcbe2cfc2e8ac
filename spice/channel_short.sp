* Short channel, package trace, 4.25 dB at 8 GHz

.subckt channel_short in_p in_n out_p out_n
xp in_p out_p channel_short_line
xn in_n out_n channel_short_line
.ends

* Each line is a lossy ladder of 8 pi sections of 7.5 ps (60 ps) followed by
* 240 ps of lossless 50 ohm T line, which adds delay only. Per line the ladder
* has 2 ohm at DC, and 31.5 ohm series resistance and 6.6 mS shunt
* conductance at 8 GHz, so about 65% of the loss is skin effect. The R-L
* pairs make R grow as sqrt(f) from 30 MHz to about 20 GHz, and the R-C pairs
* make G grow as f from 1 GHz up. We keep the ladder short because the lane
* simulates through it, and use the T line because LTRA stalls there.

.subckt channel_short_line in out
xin in channel_short_shunt frac=0.5
x1 in 1 channel_short_section
x2 1 2 channel_short_section
x3 2 3 channel_short_section
x4 3 4 channel_short_section
x5 4 5 channel_short_section
x6 5 6 channel_short_section
x7 6 7 channel_short_section
x8 7 8 channel_short_section frac=0.5
t1 8 0 out 0 z0=50 td=240p rel=10
.ends

* Series arm of one section, then its shunt arm (half of it at the ladder ends)
.subckt channel_short_section a b frac=1
r0 a s0 0.25
l0 s0 s1 322.7p
* skin effect, R-L corners at 20 MHz times powers of 5
rs1 s1 s2 0.1196
ls1 s1 s2 951.7p
rs2 s2 s3 0.2008
ls2 s2 s3 319.6p
rs3 s3 s4 0.788
ls3 s3 s4 250.8p
rs4 s4 s5 1.287
ls4 s4 s5 81.93p
rs5 s5 b 4.867
ls5 s5 b 61.97p
xs b channel_short_shunt frac={frac}
.ends

.subckt channel_short_shunt n frac=1
c0 n 0 {frac*119.6f}
* dielectric loss, R-C corners at 1 GHz times powers of 3.5
rd1 n d1 {5491.5/frac}
cd1 d1 0 {frac*28.98f}
rd2 n d2 {9960.2/frac}
cd2 d2 0 {frac*4.565f}
rd3 n d3 {727.3/frac}
cd3 d3 0 {frac*17.86f}
rd4 n d4 {214.9/frac}
cd4 d4 0 {frac*17.27f}
.ends
