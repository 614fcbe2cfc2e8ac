clkbuf testbench: delay and edges at the ck2 and ck4 loads

.param tedge=15p

* kit-sized inverter as the bench clock source
.subckt drive in out vdd vss
Np out in vdd vdd pmos_rvt l=20n nfin=3
Nn out in vss vss nmos_rvt l=20n nfin=3
Cw out vss {cwire*wirescale*cscale}
.ends

* clock gates of four mux2_latched slices on one phase of ck2
.subckt mux_clock_load ck vdd vss
Nn ck_n ck vss vss nmos_rvt l=20n nfin=16
Np ck_p ck vdd vdd pmos_rvt l=20n nfin=12
Cw_n ck_n vss {cwire*wirescale*cscale}
Cw_p ck_p vss {cwire*wirescale*cscale}
Cw ck vss {cwire*wirescale*cscale}
.ends

* clock gates of one rz_flop: tail and precharge
.subckt flop_clock_load ck vdd vss
Ntail tail ck vss vss nmos_rvt l=20n nfin=6
Npre pre ck vdd vdd pmos_rvt l=20n nfin=8
Cw_tail tail vss {cwire*wirescale*cscale}
Cw_pre pre vss {cwire*wirescale*cscale}
Cw ck vss {cwire*wirescale*cscale}
.ends

Vdd vdd 0 {vdd}
Vss vss 0 0

* ck2 copy
Vck2 ck2_in 0 pulse({vdd} 0 200p {tedge} {tedge} {250p-tedge} 500p)
Xsrc2 ck2_in ck2 vdd vss drive
Xbuf2 vdd vss ck2 ck2_local clkbuf
Xload2 ck2_local vdd vss mux_clock_load

* ck4 copy
Vck4 ck4_in 0 pulse({vdd} 0 200p {tedge} {tedge} {125p-tedge} 250p)
Xsrc4 ck4_in ck4 vdd vss drive
Xbuf4 vdd vss ck4 ck4_local clkbuf
Xload4 ck4_local vdd vss flop_clock_load

.tran 1p 1300p

.meas tran ck2_rise trig v(ck2) val={vdd/2} rise=2 targ v(ck2_local) val={vdd/2} rise=2
.meas tran ck2_fall trig v(ck2) val={vdd/2} fall=2 targ v(ck2_local) val={vdd/2} fall=2
.meas tran ck2_tr trig v(ck2_local) val={0.2*vdd} rise=2 targ v(ck2_local) val={0.8*vdd} rise=2
.meas tran ck2_tf trig v(ck2_local) val={0.8*vdd} fall=2 targ v(ck2_local) val={0.2*vdd} fall=2
.meas tran ck4_rise trig v(ck4) val={vdd/2} rise=3 targ v(ck4_local) val={vdd/2} rise=3
.meas tran ck4_fall trig v(ck4) val={vdd/2} fall=3 targ v(ck4_local) val={vdd/2} fall=3
.meas tran ck4_tr trig v(ck4_local) val={0.2*vdd} rise=3 targ v(ck4_local) val={0.8*vdd} rise=3
.meas tran ck4_tf trig v(ck4_local) val={0.8*vdd} fall=3 targ v(ck4_local) val={0.2*vdd} fall=3

.meas tran ck2_delay_ps param={1e12*max(ck2_rise, ck2_fall)}
.meas tran ck2_edge_ps param={1e12*max(ck2_tr, ck2_tf)}
.meas tran ck4_delay_ps param={1e12*max(ck4_rise, ck4_fall)}
.meas tran ck4_edge_ps param={1e12*max(ck4_tr, ck4_tf)}
.meas tran ck4_duty_shift_ps param={1e12*(ck4_fall-ck4_rise)}

.end
