* sr_latch: toggle to output delay and sp/sn crossing skew

* supplies
Vdd vdd 0 {vdd}
Vss vss 0 0

* toggles, 20 ps edges through 200 ohm, 57.5 ps wide at half swing
* tn initialises, then a set, six idle UI on the keeper, a reset, and a set and a reset in adjacent UIs
Vtp tp_source 0 PWL(0 0 300p 0 320p {vdd} 357.5p {vdd} 377.5p 0
+ 762.5p 0 782.5p {vdd} 820p {vdd} 840p 0)
Vtn tn_source 0 PWL(0 0 100p 0 120p {vdd} 157.5p {vdd} 177.5p 0
+ 700p 0 720p {vdd} 757.5p {vdd} 777.5p 0
+ 825p 0 845p {vdd} 882.5p {vdd} 902.5p 0)
Rtp tp_source tp {200*rscale}
Rtn tn_source tn {200*rscale}

* toggle_gen output wires
Cw_tp tp vss {cwire*wirescale*cscale}
Cw_tn tn vss {cwire*wirescale*cscale}

Xdut vdd vss tp tn sp sn sr_latch

* two predrivers on each output, every group enabled and none forced
Xpredriver_sp1 vdd vss sp vdd vdd vdd vdd vdd vdd vdd vss vss vss vss vss vss vss
+ sp_y1_0 sp_y1_1 sp_y1_2 sp_y1_3 sp_y1_4 sp_y1_5 sp_y1_6 predriver
Xpredriver_sp2 vdd vss sp vdd vdd vdd vdd vdd vdd vdd vss vss vss vss vss vss vss
+ sp_y2_0 sp_y2_1 sp_y2_2 sp_y2_3 sp_y2_4 sp_y2_5 sp_y2_6 predriver
Xpredriver_sn1 vdd vss sn vdd vdd vdd vdd vdd vdd vdd vss vss vss vss vss vss vss
+ sn_y1_0 sn_y1_1 sn_y1_2 sn_y1_3 sn_y1_4 sn_y1_5 sn_y1_6 predriver
Xpredriver_sn2 vdd vss sn vdd vdd vdd vdd vdd vdd vdd vss vss vss vss vss vss vss
+ sn_y2_0 sn_y2_1 sn_y2_2 sn_y2_3 sn_y2_4 sn_y2_5 sn_y2_6 predriver

.tran 0.25p 1000p

* set after idle
.meas tran set_sp_delay_s TRIG v(tp) VAL='vdd/2' RISE=1 TD=290p TARG v(sp) VAL='vdd/2' RISE=1 TD=290p
.meas tran set_sn_delay_s TRIG v(tp) VAL='vdd/2' RISE=1 TD=290p TARG v(sn) VAL='vdd/2' FALL=1 TD=290p

.meas tran set_sp_rise_s TRIG v(sp) VAL='0.2*vdd' RISE=1 TD=290p TARG v(sp) VAL='0.8*vdd' RISE=1 TD=290p
.meas tran set_sn_fall_s TRIG v(sn) VAL='0.8*vdd' FALL=1 TD=290p TARG v(sn) VAL='0.2*vdd' FALL=1 TD=290p

* reset after six idle UI
.meas tran reset_sn_delay_s TRIG v(tn) VAL='vdd/2' RISE=1 TD=690p TARG v(sn) VAL='vdd/2' RISE=1 TD=690p
.meas tran reset_sp_delay_s TRIG v(tn) VAL='vdd/2' RISE=1 TD=690p TARG v(sp) VAL='vdd/2' FALL=1 TD=690p

* set and reset in adjacent UIs
.meas tran fast_set_sp_delay_s TRIG v(tp) VAL='vdd/2' RISE=1 TD=755p TARG v(sp) VAL='vdd/2' RISE=1 TD=755p
.meas tran fast_set_sn_delay_s TRIG v(tp) VAL='vdd/2' RISE=1 TD=755p TARG v(sn) VAL='vdd/2' FALL=1 TD=755p
.meas tran fast_reset_sn_delay_s TRIG v(tn) VAL='vdd/2' RISE=1 TD=820p TARG v(sn) VAL='vdd/2' RISE=1 TD=820p
.meas tran fast_reset_sp_delay_s TRIG v(tn) VAL='vdd/2' RISE=1 TD=820p TARG v(sp) VAL='vdd/2' FALL=1 TD=820p

* keeper holds through the idle UIs
.meas tran hold_sp_min MIN v(sp) FROM=400p TO=690p
.meas tran hold_sn_max MAX v(sn) FROM=400p TO=690p

* results
.meas tran set_delay_ps param='1e12*max(set_sp_delay_s, set_sn_delay_s)'
.meas tran reset_delay_ps param='1e12*max(reset_sp_delay_s, reset_sn_delay_s)'
.meas tran set_skew_ps param='1e12*(set_sp_delay_s - set_sn_delay_s)'
.meas tran reset_skew_ps param='1e12*(reset_sn_delay_s - reset_sp_delay_s)'
.meas tran fast_set_skew_ps param='1e12*(fast_set_sp_delay_s - fast_set_sn_delay_s)'
.meas tran fast_reset_skew_ps param='1e12*(fast_reset_sn_delay_s - fast_reset_sp_delay_s)'
.meas tran output_edge_ps param='1e12*max(set_sp_rise_s, set_sn_fall_s)'
.meas tran hold_droop_mv param='1e3*max(vdd - hold_sp_min, hold_sn_max)'

.end
