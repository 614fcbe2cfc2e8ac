* toggle_gen: rz rail to toggle delay, toggle width and gap, no false toggle

* supplies
Vdd vdd 0 {vdd}
Vss vss 0 0

* rz rails: the rail of bit n rises at 100 ps + n UI and falls 2 UI later, 15 ps edges through 300 ohm
* words: 0000 0101 x3 1010 x3 0011 x3 0110 x3 1100 x3 1001 x3 1111 x3 0000 x3
Vrzp0 rzp0_source 0 PWL(0 0 1100p 0 1115p {vdd} 1225p {vdd} 1240p 0
+ 1350p 0 1365p {vdd} 1475p {vdd} 1490p 0 1600p 0 1615p {vdd} 1725p {vdd} 1740p 0
+ 3350p 0 3365p {vdd} 3475p {vdd} 3490p 0 3600p 0 3615p {vdd} 3725p {vdd} 3740p 0
+ 3850p 0 3865p {vdd} 3975p {vdd} 3990p 0 4100p 0 4115p {vdd} 4225p {vdd} 4240p 0
+ 4350p 0 4365p {vdd} 4475p {vdd} 4490p 0 4600p 0 4615p {vdd} 4725p {vdd} 4740p 0
+ 4850p 0 4865p {vdd} 4975p {vdd} 4990p 0 5100p 0 5115p {vdd} 5225p {vdd} 5240p 0
+ 5350p 0 5365p {vdd} 5475p {vdd} 5490p 0)
Vrzp1 rzp1_source 0 PWL(0 0 412.5p 0 427.5p {vdd} 537.5p {vdd} 552.5p 0
+ 662.5p 0 677.5p {vdd} 787.5p {vdd} 802.5p 0 912.5p 0 927.5p {vdd} 1037.5p {vdd} 1052.5p 0
+ 2662.5p 0 2677.5p {vdd} 2787.5p {vdd} 2802.5p 0 2912.5p 0 2927.5p {vdd} 3037.5p {vdd} 3052.5p 0
+ 3162.5p 0 3177.5p {vdd} 3287.5p {vdd} 3302.5p 0 3412.5p 0 3427.5p {vdd} 3537.5p {vdd} 3552.5p 0
+ 3662.5p 0 3677.5p {vdd} 3787.5p {vdd} 3802.5p 0 3912.5p 0 3927.5p {vdd} 4037.5p {vdd} 4052.5p 0
+ 4912.5p 0 4927.5p {vdd} 5037.5p {vdd} 5052.5p 0 5162.5p 0 5177.5p {vdd} 5287.5p {vdd} 5302.5p 0
+ 5412.5p 0 5427.5p {vdd} 5537.5p {vdd} 5552.5p 0)
Vrzp2 rzp2_source 0 PWL(0 0 1225p 0 1240p {vdd} 1350p {vdd} 1365p 0
+ 1475p 0 1490p {vdd} 1600p {vdd} 1615p 0 1725p 0 1740p {vdd} 1850p {vdd} 1865p 0
+ 1975p 0 1990p {vdd} 2100p {vdd} 2115p 0 2225p 0 2240p {vdd} 2350p {vdd} 2365p 0
+ 2475p 0 2490p {vdd} 2600p {vdd} 2615p 0 2725p 0 2740p {vdd} 2850p {vdd} 2865p 0
+ 2975p 0 2990p {vdd} 3100p {vdd} 3115p 0 3225p 0 3240p {vdd} 3350p {vdd} 3365p 0
+ 4975p 0 4990p {vdd} 5100p {vdd} 5115p 0 5225p 0 5240p {vdd} 5350p {vdd} 5365p 0
+ 5475p 0 5490p {vdd} 5600p {vdd} 5615p 0)
Vrzp3 rzp3_source 0 PWL(0 0 537.5p 0 552.5p {vdd} 662.5p {vdd} 677.5p 0
+ 787.5p 0 802.5p {vdd} 912.5p {vdd} 927.5p 0 1037.5p 0 1052.5p {vdd} 1162.5p {vdd} 1177.5p 0
+ 2037.5p 0 2052.5p {vdd} 2162.5p {vdd} 2177.5p 0 2287.5p 0 2302.5p {vdd} 2412.5p {vdd} 2427.5p 0
+ 2537.5p 0 2552.5p {vdd} 2662.5p {vdd} 2677.5p 0 4287.5p 0 4302.5p {vdd} 4412.5p {vdd} 4427.5p 0
+ 4537.5p 0 4552.5p {vdd} 4662.5p {vdd} 4677.5p 0 4787.5p 0 4802.5p {vdd} 4912.5p {vdd} 4927.5p 0
+ 5037.5p 0 5052.5p {vdd} 5162.5p {vdd} 5177.5p 0 5287.5p 0 5302.5p {vdd} 5412.5p {vdd} 5427.5p 0
+ 5537.5p 0 5552.5p {vdd} 5662.5p {vdd} 5677.5p 0)
Vrzn0 rzn0_source 0 PWL(0 0 100p 0 115p {vdd} 225p {vdd} 240p 0 350p 0 365p {vdd} 475p {vdd} 490p 0
+ 600p 0 615p {vdd} 725p {vdd} 740p 0 850p 0 865p {vdd} 975p {vdd} 990p 0
+ 1850p 0 1865p {vdd} 1975p {vdd} 1990p 0 2100p 0 2115p {vdd} 2225p {vdd} 2240p 0
+ 2350p 0 2365p {vdd} 2475p {vdd} 2490p 0 2600p 0 2615p {vdd} 2725p {vdd} 2740p 0
+ 2850p 0 2865p {vdd} 2975p {vdd} 2990p 0 3100p 0 3115p {vdd} 3225p {vdd} 3240p 0
+ 5600p 0 5615p {vdd} 5725p {vdd} 5740p 0 5850p 0 5865p {vdd} 5975p {vdd} 5990p 0
+ 6100p 0 6115p {vdd} 6225p {vdd} 6240p 0)
Vrzn1 rzn1_source 0 PWL(0 0 162.5p 0 177.5p {vdd} 287.5p {vdd} 302.5p 0
+ 1162.5p 0 1177.5p {vdd} 1287.5p {vdd} 1302.5p 0 1412.5p 0 1427.5p {vdd} 1537.5p {vdd} 1552.5p 0
+ 1662.5p 0 1677.5p {vdd} 1787.5p {vdd} 1802.5p 0 1912.5p 0 1927.5p {vdd} 2037.5p {vdd} 2052.5p 0
+ 2162.5p 0 2177.5p {vdd} 2287.5p {vdd} 2302.5p 0 2412.5p 0 2427.5p {vdd} 2537.5p {vdd} 2552.5p 0
+ 4162.5p 0 4177.5p {vdd} 4287.5p {vdd} 4302.5p 0 4412.5p 0 4427.5p {vdd} 4537.5p {vdd} 4552.5p 0
+ 4662.5p 0 4677.5p {vdd} 4787.5p {vdd} 4802.5p 0 5662.5p 0 5677.5p {vdd} 5787.5p {vdd} 5802.5p 0
+ 5912.5p 0 5927.5p {vdd} 6037.5p {vdd} 6052.5p 0 6162.5p 0 6177.5p {vdd} 6287.5p {vdd} 6302.5p 0)
Vrzn2 rzn2_source 0 PWL(0 0 225p 0 240p {vdd} 350p {vdd} 365p 0 475p 0 490p {vdd} 600p {vdd} 615p 0
+ 725p 0 740p {vdd} 850p {vdd} 865p 0 975p 0 990p {vdd} 1100p {vdd} 1115p 0
+ 3475p 0 3490p {vdd} 3600p {vdd} 3615p 0 3725p 0 3740p {vdd} 3850p {vdd} 3865p 0
+ 3975p 0 3990p {vdd} 4100p {vdd} 4115p 0 4225p 0 4240p {vdd} 4350p {vdd} 4365p 0
+ 4475p 0 4490p {vdd} 4600p {vdd} 4615p 0 4725p 0 4740p {vdd} 4850p {vdd} 4865p 0
+ 5725p 0 5740p {vdd} 5850p {vdd} 5865p 0 5975p 0 5990p {vdd} 6100p {vdd} 6115p 0
+ 6225p 0 6240p {vdd} 6350p {vdd} 6365p 0)
Vrzn3 rzn3_source 0 PWL(0 0 287.5p 0 302.5p {vdd} 412.5p {vdd} 427.5p 0
+ 1287.5p 0 1302.5p {vdd} 1412.5p {vdd} 1427.5p 0 1537.5p 0 1552.5p {vdd} 1662.5p {vdd} 1677.5p 0
+ 1787.5p 0 1802.5p {vdd} 1912.5p {vdd} 1927.5p 0 2787.5p 0 2802.5p {vdd} 2912.5p {vdd} 2927.5p 0
+ 3037.5p 0 3052.5p {vdd} 3162.5p {vdd} 3177.5p 0 3287.5p 0 3302.5p {vdd} 3412.5p {vdd} 3427.5p 0
+ 3537.5p 0 3552.5p {vdd} 3662.5p {vdd} 3677.5p 0 3787.5p 0 3802.5p {vdd} 3912.5p {vdd} 3927.5p 0
+ 4037.5p 0 4052.5p {vdd} 4162.5p {vdd} 4177.5p 0 5787.5p 0 5802.5p {vdd} 5912.5p {vdd} 5927.5p 0
+ 6037.5p 0 6052.5p {vdd} 6162.5p {vdd} 6177.5p 0 6287.5p 0 6302.5p {vdd} 6412.5p {vdd} 6427.5p 0)
Rrzp0 rzp0_source rzp0 {300*rscale}
Rrzp1 rzp1_source rzp1 {300*rscale}
Rrzp2 rzp2_source rzp2 {300*rscale}
Rrzp3 rzp3_source rzp3 {300*rscale}
Rrzn0 rzn0_source rzn0 {300*rscale}
Rrzn1 rzn1_source rzn1 {300*rscale}
Rrzn2 rzn2_source rzn2 {300*rscale}
Rrzn3 rzn3_source rzn3 {300*rscale}

* rz_flop output wires
Cw_rzp0 rzp0 vss {cwire*wirescale*cscale}
Cw_rzp1 rzp1 vss {cwire*wirescale*cscale}
Cw_rzp2 rzp2 vss {cwire*wirescale*cscale}
Cw_rzp3 rzp3 vss {cwire*wirescale*cscale}
Cw_rzn0 rzn0 vss {cwire*wirescale*cscale}
Cw_rzn1 rzn1 vss {cwire*wirescale*cscale}
Cw_rzn2 rzn2 vss {cwire*wirescale*cscale}
Cw_rzn3 rzn3 vss {cwire*wirescale*cscale}

Xdut vdd vss rzp0 rzp1 rzp2 rzp3 rzn0 rzn1 rzn2 rzn3 tp tn toggle_gen
Xlatch vdd vss tp tn sp sn sr_latch

* boost cells as drawn: tp switches push on P and pull on N, tn the reverse
Xpush_p vdd vss tp boost_push_input
Xpull_n vdd vss tp boost_pull_input
Xpush_n vdd vss tn boost_push_input
Xpull_p vdd vss tn boost_pull_input

* two predriver inputs on each latch output
Xpredriver_sp1 vdd vss sp predriver_input
Xpredriver_sp2 vdd vss sp predriver_input
Xpredriver_sn1 vdd vss sn predriver_input
Xpredriver_sn2 vdd vss sn predriver_input

* 31 NAND2 inputs of 1 + 1 fins, every boost bit enabled
.subckt boost_push_input vdd vss in
Nup out in vdd vdd pmos_rvt l=20n nfin=31
Ndown out in stack vss nmos_rvt l=20n nfin=31
Nenable stack vdd vss vss nmos_rvt l=20n nfin=31
Cout out vss {31*cwire*wirescale*cscale}
.ends

* 31 NAND2 inputs of 1 + 2 fins
.subckt boost_pull_input vdd vss in
Nup out in vdd vdd pmos_rvt l=20n nfin=31
Ndown out in stack vss nmos_rvt l=20n nfin=62
Nenable stack vdd vss vss nmos_rvt l=20n nfin=62
Cout out vss {31*cwire*wirescale*cscale}
.ends

* seven AO21 inputs of about 2 + 3 fins, one per binary group
.subckt predriver_input vdd vss in
Nload_n out in vss vss nmos_rvt l=20n nfin=14
Nload_p out in vdd vdd pmos_rvt l=20n nfin=21
Cout out vss {7*cwire*wirescale*cscale}
.ends

.tran 0.25p 6500p

* one toggle of each NAND2, each right after the opposite toggle
.meas tran tn0_delay_s TRIG v(rzn0) VAL='vdd/2' RISE=1 TD=590p TARG v(tn) VAL='vdd/2' RISE=1 TD=590p
.meas tran tn0_width_s TRIG v(tn) VAL='vdd/2' RISE=1 TD=590p TARG v(tn) VAL='vdd/2' FALL=1 TD=640p
.meas tran tn0_gap_s TRIG v(tp) VAL='vdd/2' FALL=1 TD=560p TARG v(tn) VAL='vdd/2' RISE=1 TD=590p
.meas tran tn0_rise_s TRIG v(tn) VAL='0.2*vdd' RISE=1 TD=590p TARG v(tn) VAL='0.8*vdd' RISE=1 TD=590p
.meas tran tn0_fall_s TRIG v(tn) VAL='0.8*vdd' FALL=1 TD=640p TARG v(tn) VAL='0.2*vdd' FALL=1 TD=640p
.meas tran tn0_skew_s TRIG v(sp) VAL='vdd/2' FALL=1 TD=590p TARG v(sn) VAL='vdd/2' RISE=1 TD=590p

.meas tran tn1_delay_s TRIG v(rzn1) VAL='vdd/2' RISE=1 TD=1402.5p TARG v(tn) VAL='vdd/2' RISE=1 TD=1402.5p
.meas tran tn1_width_s TRIG v(tn) VAL='vdd/2' RISE=1 TD=1402.5p TARG v(tn) VAL='vdd/2' FALL=1 TD=1452.5p
.meas tran tn1_gap_s TRIG v(tp) VAL='vdd/2' FALL=1 TD=1372.5p TARG v(tn) VAL='vdd/2' RISE=1 TD=1402.5p
.meas tran tn1_rise_s TRIG v(tn) VAL='0.2*vdd' RISE=1 TD=1402.5p TARG v(tn) VAL='0.8*vdd' RISE=1 TD=1402.5p
.meas tran tn1_fall_s TRIG v(tn) VAL='0.8*vdd' FALL=1 TD=1452.5p TARG v(tn) VAL='0.2*vdd' FALL=1 TD=1452.5p
.meas tran tn1_skew_s TRIG v(sp) VAL='vdd/2' FALL=1 TD=1402.5p TARG v(sn) VAL='vdd/2' RISE=1 TD=1402.5p

.meas tran tn2_delay_s TRIG v(rzn2) VAL='vdd/2' RISE=1 TD=715p TARG v(tn) VAL='vdd/2' RISE=1 TD=715p
.meas tran tn2_width_s TRIG v(tn) VAL='vdd/2' RISE=1 TD=715p TARG v(tn) VAL='vdd/2' FALL=1 TD=765p
.meas tran tn2_gap_s TRIG v(tp) VAL='vdd/2' FALL=1 TD=685p TARG v(tn) VAL='vdd/2' RISE=1 TD=715p
.meas tran tn2_rise_s TRIG v(tn) VAL='0.2*vdd' RISE=1 TD=715p TARG v(tn) VAL='0.8*vdd' RISE=1 TD=715p
.meas tran tn2_fall_s TRIG v(tn) VAL='0.8*vdd' FALL=1 TD=765p TARG v(tn) VAL='0.2*vdd' FALL=1 TD=765p
.meas tran tn2_skew_s TRIG v(sp) VAL='vdd/2' FALL=1 TD=715p TARG v(sn) VAL='vdd/2' RISE=1 TD=715p

.meas tran tn3_delay_s TRIG v(rzn3) VAL='vdd/2' RISE=1 TD=1527.5p TARG v(tn) VAL='vdd/2' RISE=1 TD=1527.5p
.meas tran tn3_width_s TRIG v(tn) VAL='vdd/2' RISE=1 TD=1527.5p TARG v(tn) VAL='vdd/2' FALL=1 TD=1577.5p
.meas tran tn3_gap_s TRIG v(tp) VAL='vdd/2' FALL=1 TD=1497.5p TARG v(tn) VAL='vdd/2' RISE=1 TD=1527.5p
.meas tran tn3_rise_s TRIG v(tn) VAL='0.2*vdd' RISE=1 TD=1527.5p TARG v(tn) VAL='0.8*vdd' RISE=1 TD=1527.5p
.meas tran tn3_fall_s TRIG v(tn) VAL='0.8*vdd' FALL=1 TD=1577.5p TARG v(tn) VAL='0.2*vdd' FALL=1 TD=1577.5p
.meas tran tn3_skew_s TRIG v(sp) VAL='vdd/2' FALL=1 TD=1527.5p TARG v(sn) VAL='vdd/2' RISE=1 TD=1527.5p

.meas tran tp0_delay_s TRIG v(rzp0) VAL='vdd/2' RISE=1 TD=1340p TARG v(tp) VAL='vdd/2' RISE=1 TD=1340p
.meas tran tp0_width_s TRIG v(tp) VAL='vdd/2' RISE=1 TD=1340p TARG v(tp) VAL='vdd/2' FALL=1 TD=1390p
.meas tran tp0_gap_s TRIG v(tn) VAL='vdd/2' FALL=1 TD=1310p TARG v(tp) VAL='vdd/2' RISE=1 TD=1340p
.meas tran tp0_rise_s TRIG v(tp) VAL='0.2*vdd' RISE=1 TD=1340p TARG v(tp) VAL='0.8*vdd' RISE=1 TD=1340p
.meas tran tp0_fall_s TRIG v(tp) VAL='0.8*vdd' FALL=1 TD=1390p TARG v(tp) VAL='0.2*vdd' FALL=1 TD=1390p
.meas tran tp0_skew_s TRIG v(sn) VAL='vdd/2' FALL=1 TD=1340p TARG v(sp) VAL='vdd/2' RISE=1 TD=1340p

.meas tran tp1_delay_s TRIG v(rzp1) VAL='vdd/2' RISE=1 TD=652.5p TARG v(tp) VAL='vdd/2' RISE=1 TD=652.5p
.meas tran tp1_width_s TRIG v(tp) VAL='vdd/2' RISE=1 TD=652.5p TARG v(tp) VAL='vdd/2' FALL=1 TD=702.5p
.meas tran tp1_gap_s TRIG v(tn) VAL='vdd/2' FALL=1 TD=622.5p TARG v(tp) VAL='vdd/2' RISE=1 TD=652.5p
.meas tran tp1_rise_s TRIG v(tp) VAL='0.2*vdd' RISE=1 TD=652.5p TARG v(tp) VAL='0.8*vdd' RISE=1 TD=652.5p
.meas tran tp1_fall_s TRIG v(tp) VAL='0.8*vdd' FALL=1 TD=702.5p TARG v(tp) VAL='0.2*vdd' FALL=1 TD=702.5p
.meas tran tp1_skew_s TRIG v(sn) VAL='vdd/2' FALL=1 TD=652.5p TARG v(sp) VAL='vdd/2' RISE=1 TD=652.5p

.meas tran tp2_delay_s TRIG v(rzp2) VAL='vdd/2' RISE=1 TD=1465p TARG v(tp) VAL='vdd/2' RISE=1 TD=1465p
.meas tran tp2_width_s TRIG v(tp) VAL='vdd/2' RISE=1 TD=1465p TARG v(tp) VAL='vdd/2' FALL=1 TD=1515p
.meas tran tp2_gap_s TRIG v(tn) VAL='vdd/2' FALL=1 TD=1435p TARG v(tp) VAL='vdd/2' RISE=1 TD=1465p
.meas tran tp2_rise_s TRIG v(tp) VAL='0.2*vdd' RISE=1 TD=1465p TARG v(tp) VAL='0.8*vdd' RISE=1 TD=1465p
.meas tran tp2_fall_s TRIG v(tp) VAL='0.8*vdd' FALL=1 TD=1515p TARG v(tp) VAL='0.2*vdd' FALL=1 TD=1515p
.meas tran tp2_skew_s TRIG v(sn) VAL='vdd/2' FALL=1 TD=1465p TARG v(sp) VAL='vdd/2' RISE=1 TD=1465p

.meas tran tp3_delay_s TRIG v(rzp3) VAL='vdd/2' RISE=1 TD=777.5p TARG v(tp) VAL='vdd/2' RISE=1 TD=777.5p
.meas tran tp3_width_s TRIG v(tp) VAL='vdd/2' RISE=1 TD=777.5p TARG v(tp) VAL='vdd/2' FALL=1 TD=827.5p
.meas tran tp3_gap_s TRIG v(tn) VAL='vdd/2' FALL=1 TD=747.5p TARG v(tp) VAL='vdd/2' RISE=1 TD=777.5p
.meas tran tp3_rise_s TRIG v(tp) VAL='0.2*vdd' RISE=1 TD=777.5p TARG v(tp) VAL='0.8*vdd' RISE=1 TD=777.5p
.meas tran tp3_fall_s TRIG v(tp) VAL='0.8*vdd' FALL=1 TD=827.5p TARG v(tp) VAL='0.2*vdd' FALL=1 TD=827.5p
.meas tran tp3_skew_s TRIG v(sn) VAL='vdd/2' FALL=1 TD=777.5p TARG v(sp) VAL='vdd/2' RISE=1 TD=777.5p

* repeated bits must not toggle
.meas tran tp_peak_1111 MAX v(tp) FROM=5037.5p TO=5600p
.meas tran tn_peak_1111 MAX v(tn) FROM=5037.5p TO=5600p
.meas tran tp_peak_0000 MAX v(tp) FROM=5787.5p TO=6350p
.meas tran tn_peak_0000 MAX v(tn) FROM=5787.5p TO=6350p

* results
.meas tran tp_delay_max_ps param='1e12*max(max(max(tp0_delay_s, tp1_delay_s), tp2_delay_s), tp3_delay_s)'
.meas tran tn_delay_max_ps param='1e12*max(max(max(tn0_delay_s, tn1_delay_s), tn2_delay_s), tn3_delay_s)'
.meas tran toggle_delay_min_ps param='1e12*min(min(min(min(min(min(min(tp0_delay_s, tp1_delay_s), tp2_delay_s), tp3_delay_s), tn0_delay_s), tn1_delay_s), tn2_delay_s), tn3_delay_s)'
.meas tran toggle_width_min_ps param='1e12*min(min(min(min(min(min(min(tn0_width_s, tn1_width_s), tn2_width_s), tn3_width_s), tp0_width_s), tp1_width_s), tp2_width_s), tp3_width_s)'
.meas tran toggle_width_max_ps param='1e12*max(max(max(max(max(max(max(tn0_width_s, tn1_width_s), tn2_width_s), tn3_width_s), tp0_width_s), tp1_width_s), tp2_width_s), tp3_width_s)'
.meas tran tn_tp_gap_min_ps param='1e12*min(min(min(tp0_gap_s, tp1_gap_s), tp2_gap_s), tp3_gap_s)'
.meas tran tp_tn_gap_min_ps param='1e12*min(min(min(tn0_gap_s, tn1_gap_s), tn2_gap_s), tn3_gap_s)'
.meas tran toggle_rise_max_ps param='1e12*max(max(max(max(max(max(max(tn0_rise_s, tn1_rise_s), tn2_rise_s), tn3_rise_s), tp0_rise_s), tp1_rise_s), tp2_rise_s), tp3_rise_s)'
.meas tran toggle_fall_max_ps param='1e12*max(max(max(max(max(max(max(tn0_fall_s, tn1_fall_s), tn2_fall_s), tn3_fall_s), tp0_fall_s), tp1_fall_s), tp2_fall_s), tp3_fall_s)'
.meas tran latch_skew_max_ps param='1e12*max(max(max(max(max(max(max(max(tn0_skew_s, tn1_skew_s), tn2_skew_s), tn3_skew_s), tp0_skew_s), tp1_skew_s), tp2_skew_s), tp3_skew_s), -min(min(min(min(min(min(min(tn0_skew_s, tn1_skew_s), tn2_skew_s), tn3_skew_s), tp0_skew_s), tp1_skew_s), tp2_skew_s), tp3_skew_s))'
.meas tran false_toggle_peak_mv param='1e3*max(max(max(tp_peak_1111, tn_peak_1111), tp_peak_0000), tn_peak_0000)'

.end
