mux2_latched testbench: delays, latch setup and hold, clock skew

.param tck=500p t0=500p tedge=15p skew=3p launch=50p
.param xmax=-8p xstep=2p

* kit-sized inverter as the data source
.subckt drive in out vdd vss
Np out in vdd vdd pmos_rvt l=20n nfin=3
Nn out in vss vss nmos_rvt l=20n nfin=3
Cw out vss {cwire*wirescale*cscale}
.ends

* clkbuf output stage as the clock source
.subckt clock_drive in out vdd vss
Np out in vdd vdd pmos_lvt l=20n nfin=6
Nn out in vss vss nmos_lvt l=20n nfin=6
Cw out vss {cwire*wirescale*cscale}
.ends

* one slice with its rz_flop
.subckt slice ck ckb ck4 d0 d1 q vdd vss
Xmux vdd vss ck ckb d0 d1 q mux2_latched
Xflop vdd vss ck4 q rzp rzn rz_flop
.ends

Vdd vdd 0 {vdd}
Vss vss 0 0

* ck rises at t0 + k*tck, and ckb lags it by skew at both edges
Vck ckin 0 pulse({vdd} 0 {t0-tedge/2-4p} {tedge} {tedge} {tck/2-tedge} {tck})
Vckb ckbin 0 pulse(0 {vdd} {t0-tedge/2-4p+skew} {tedge} {tedge} {tck/2-tedge} {tck})
Xckdrv ckin ck vdd vss clock_drive
Xckbdrv ckbin ckb vdd vss clock_drive
Vck4 ck4in 0 pulse({vdd} 0 {t0+94p} {tedge} {tedge} {tck/4-tedge} {tck/2})
Xck4drv ck4in ck4 vdd vss clock_drive

* operation: d launched 50 ps after ck falls, q = 1 0 0 1 1 1 0 0 1 0,
* then d0 steps in the middle of the high phase of cycles 5 and 6
.func tl(k) {t0+(k-0.5)*tck+launch}
Vd0 d0in 0 pwl(0 {vdd} {tl(0)} {vdd} {tl(0)+tedge} 0
+ {tl(1)} 0 {tl(1)+tedge} {vdd} {tl(2)} {vdd} {tl(2)+tedge} 0
+ {tl(3)} 0 {tl(3)+tedge} {vdd} {tl(4)} {vdd} {tl(4)+tedge} 0
+ {tl(5)} 0 {tl(5)+tedge} {vdd}
+ {t0+5*tck+tck/4} {vdd} {t0+5*tck+tck/4+tedge} 0
+ {t0+6*tck+tck/4} 0 {t0+6*tck+tck/4+tedge} {vdd})
Vd1 d1in 0 pwl(0 {vdd} {tl(1)} {vdd} {tl(1)+tedge} 0 {tl(3)} 0 {tl(3)+tedge} {vdd})
Xd0drv d0in d0 vdd vss drive
Xd1drv d1in d1 vdd vss drive
Xop ck ckb ck4 d0 d1 q vdd vss slice

* latch sweep: in cycle k, d1 steps at x(k) = xmax - k*xstep from the falling edge
* and steps back 150 ps after it, so the held bit flips once x is early enough
.func cyc() {floor((time-t0)/tck)}
.func tau() {time-t0-cyc()*tck-tck/2}
.func ramp(x) {min(max(x/tedge+0.5, 0), 1)}
Bsweep_r sweep_r_in 0 v={vdd}*(1-ramp(tau()-xmax+cyc()*xstep)*ramp(150p-tau()))
Bsweep_f sweep_f_in 0 v={vdd}*ramp(tau()-xmax+cyc()*xstep)*ramp(150p-tau())
Xdrv_r sweep_r_in d1_r vdd vss drive
Xdrv_f sweep_f_in d1_f vdd vss drive
Xsweep_r ck ckb ck4 vss d1_r q_r vdd vss slice
Xsweep_f ck ckb ck4 vdd d1_f q_f vdd vss slice

.tran 1p {t0+25*tck}

* clock to q at both edges, q rising and falling
.meas tran ck_rise_q_fall trig v(ck) val={vdd/2} rise=4 targ v(q) val={vdd/2} fall=1 td={t0+3*tck-20p}
.meas tran ck_rise_q_rise trig v(ck) val={vdd/2} rise=5 targ v(q) val={vdd/2} rise=1 td={t0+4*tck-20p}
.meas tran ck_fall_q_fall trig v(ck) val={vdd/2} fall=1 targ v(q) val={vdd/2} fall=1 td={t0+tck/2-20p}
.meas tran ck_fall_q_rise trig v(ck) val={vdd/2} fall=2 targ v(q) val={vdd/2} rise=1 td={t0+1.5*tck-20p}
.meas tran ck_to_q_ps param={1e12*max(max(ck_rise_q_fall, ck_rise_q_rise), max(ck_fall_q_fall, ck_fall_q_rise))}

* d0 to q through the open select
.meas tran d0_q_rise trig v(d0) val={vdd/2} rise=1 td={t0+5*tck} targ v(q) val={vdd/2} rise=1 td={t0+5*tck}
.meas tran d0_q_fall trig v(d0) val={vdd/2} fall=1 td={t0+6*tck} targ v(q) val={vdd/2} fall=1 td={t0+6*tck}
.meas tran d0_to_q_ps param={1e12*max(d0_q_rise, d0_q_fall)}

* q must not move at edges where d0 equals the held bit
.meas tran bump_low_rise max v(q) from={t0+tck-30p} to={t0+tck+60p}
.meas tran dip_high_rise min v(q) from={t0+2*tck-30p} to={t0+2*tck+60p}
.meas tran dip_high_fall min v(q) from={t0+2.5*tck-30p} to={t0+2.5*tck+60p}
.meas tran bump_low_fall max v(q) from={t0+3.5*tck-30p} to={t0+3.5*tck+60p}
.meas tran glitch_mv param={1e3*max(max(bump_low_rise, bump_low_fall), vdd-min(dip_high_rise, dip_high_fall))}

* latch window: the first cycle whose low phase shows the new d1, referred to the pins
.meas tran ck_fall_first when v(ck)={vdd/2} fall=1
.meas tran drive_r trig v(sweep_r_in) val={vdd/2} fall=1 targ v(d1_r) val={vdd/2} rise=1
.meas tran drive_f trig v(sweep_f_in) val={vdd/2} rise=1 targ v(d1_f) val={vdd/2} fall=1
.meas tran caught_r when v(q_r)={vdd/2} rise=1
.meas tran caught_f when v(q_f)={vdd/2} fall=1
.meas tran edge_r param={xmax-floor((caught_r-t0)/tck)*xstep+xstep/2+drive_r-(ck_fall_first-t0-tck/2)}
.meas tran edge_f param={xmax-floor((caught_f-t0)/tck)*xstep+xstep/2+drive_f-(ck_fall_first-t0-tck/2)}
.meas tran latch_setup_ps param={-1e12*min(edge_r, edge_f)}
.meas tran latch_hold_ps param={1e12*max(edge_r, edge_f)}
.meas tran hold_margin_ps param={1e12*launch-latch_hold_ps}

.end
