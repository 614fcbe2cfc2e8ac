rz_flop testbench: clock to rail, reset, glitch, setup and hold

.param tck=250p t0=500p tedge=15p
.param xmin=-6p xstep=1p

* toggle_gen input of one rail (two NAND2 inputs), for the sweep flops
.subckt rail_load rail vdd vss
Np1 out1 rail vdd vdd pmos_rvt l=20n nfin=3
Np2 out1 vdd vdd vdd pmos_rvt l=20n nfin=3
Nn1 out1 rail stack1 vss nmos_rvt l=20n nfin=4
Nn2 stack1 vdd vss vss nmos_rvt l=20n nfin=4
Np3 out2 rail vdd vdd pmos_rvt l=20n nfin=3
Np4 out2 vdd vdd vdd pmos_rvt l=20n nfin=3
Nn3 out2 rail stack2 vss nmos_rvt l=20n nfin=4
Nn4 stack2 vdd vss vss nmos_rvt l=20n nfin=4
Cw1 out1 vss {cwire*wirescale*cscale}
Cw2 out2 vss {cwire*wirescale*cscale}
Cw3 stack1 vss {cwire*wirescale*cscale}
Cw4 stack2 vss {cwire*wirescale*cscale}
.ends

* mux output stage as the data source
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

.subckt flop_loaded ck d rzp rzn vdd vss
Xflop vdd vss ck d rzp rzn rz_flop
Xload_p rzp vdd vss rail_load
Xload_n rzn vdd vss rail_load
.ends

Vdd vdd 0 {vdd}
Vss vss 0 0

* ck rises at t0 + k*tck
Vck ckin 0 pulse({vdd} 0 {t0-tedge/2-4p} {tedge} {tedge} {tck/2-tedge} {tck})
Xckdrv ckin ck vdd vss clock_drive

* operation: bits 1 0 0 1 1 0 from t0, d changing in the middle of each high phase
Vd din 0 pwl(0 0 {t0+62p} 0 {t0+62p+tedge} {vdd}
+ {t0+2*tck+62p} {vdd} {t0+2*tck+62p+tedge} 0
+ {t0+4*tck+62p} 0 {t0+4*tck+62p+tedge} {vdd})
Xddrv din d vdd vss drive
Xop vdd vss ck d rzp rzn rz_flop

* the flop as slot 1 of toggle_gen. Slots 0 and 2 are held high so that both NAND2
* gates on each rail switch with it, and slot 3 is held in reset.
Xtoggle vdd vss vdd rzp vdd vss vdd rzn vdd vss tp tn toggle_gen

* aperture sweep: in cycle k, d steps at x(k) = xmin + k*xstep from the clock edge and
* steps back 100 ps after it, so the sampled bit flips once x passes the aperture
.func cyc() {floor((time-t0+tck/2)/tck)}
.func tau() {time-t0-cyc()*tck}
.func ramp(x) {min(max(x/tedge+0.5, 0), 1)}
Bsweep_r sweep_r_in 0 v={vdd}*(1-ramp(tau()-xmin-cyc()*xstep)*ramp(100p-tau()))
Bsweep_f sweep_f_in 0 v={vdd}*ramp(tau()-xmin-cyc()*xstep)*ramp(100p-tau())
Xdrv_r sweep_r_in d_r vdd vss drive
Xdrv_f sweep_f_in d_f vdd vss drive
Xsweep_r ck d_r rzp_r rzn_r vdd vss flop_loaded
Xsweep_f ck d_f rzp_f rzn_f vdd vss flop_loaded

.tran 1p {t0+35*tck}

* evaluation and reset
.meas tran eval_p trig v(ck) val={vdd/2} rise=4 targ v(rzp) val={vdd/2} rise=1 td={t0+3*tck-20p}
.meas tran eval_n trig v(ck) val={vdd/2} rise=2 targ v(rzn) val={vdd/2} rise=1 td={t0+tck-20p}
.meas tran reset_p trig v(ck) val={vdd/2} fall=4 targ v(rzp) val={vdd/2} fall=1 td={t0+3*tck+60p}
.meas tran reset_n trig v(ck) val={vdd/2} fall=2 targ v(rzn) val={vdd/2} fall=1 td={t0+tck+60p}
.meas tran rise_p trig v(rzp) val={0.2*vdd} rise=1 td={t0+3*tck-20p} targ v(rzp) val={0.8*vdd} rise=1 td={t0+3*tck-20p}
.meas tran rise_n trig v(rzn) val={0.2*vdd} rise=1 td={t0+tck-20p} targ v(rzn) val={0.8*vdd} rise=1 td={t0+tck-20p}
.meas tran clock_to_rail_ps param={1e12*max(eval_p, eval_n)}
.meas tran reset_ps param={1e12*max(reset_p, reset_n)}
.meas tran reset_lead_ps param={1e12*min(eval_p, eval_n)-reset_ps}
.meas tran rail_rise_ps param={1e12*max(rise_p, rise_n)}

* the rail that stays low, over two cycles each way with d moving mid-phase
.meas tran low_n_max max v(rzn) from={t0+3*tck-30p} to={t0+5*tck-30p}
.meas tran low_p_max max v(rzp) from={t0+tck-30p} to={t0+3*tck-30p}
.meas tran glitch_mv param={1e3*max(low_n_max, low_p_max)}

* aperture: the first wrong decision of each sweep, referred to the d and ck pins
.meas tran ck_first when v(ck)={vdd/2} rise=1
.meas tran drive_r trig v(sweep_r_in) val={vdd/2} fall=1 targ v(d_r) val={vdd/2} rise=1
.meas tran drive_f trig v(sweep_f_in) val={vdd/2} rise=1 targ v(d_f) val={vdd/2} fall=1
.meas tran flip_r when v(rzn_r)={vdd/2} rise=1
.meas tran flip_f when v(rzp_f)={vdd/2} rise=1
.meas tran edge_r param={xmin+floor((flip_r-t0)/tck)*xstep-xstep/2+drive_r-(ck_first-t0)}
.meas tran edge_f param={xmin+floor((flip_f-t0)/tck)*xstep-xstep/2+drive_f-(ck_first-t0)}
.meas tran setup_ps param={-1e12*min(edge_r, edge_f)}
.meas tran hold_ps param={1e12*max(edge_r, edge_f)}

.end
