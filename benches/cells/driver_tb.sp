tx_driver with its predrivers into 50 ohm, 16 Gb/s PRBS7 segment

.include $ROOT/spice/driver.sp

* The floating thermal nodes of the BSIM-CMG cards need a shunt for the operating point.
.option rshunt=1e9

* codes for 50 ohm at this corner from doc/driver_codes.md, told apart by rscale
.param code_p = {rscale > 1.1 ? 98 : rscale < 0.9 ? 70 : 83}
.param code_n = {rscale > 1.1 ? 95 : rscale < 0.9 ? 69 : 81}

vdd vdd 0 {vdd}

* data 00101010 1111111 000000 100 with 10 ps edges, sp_src is the complement of the bit
vsp_src sp_src 0 PWL(
+ 0p {vdd} 120p {vdd} 130p 0 182.5p 0 192.5p {vdd} 245p {vdd}
+ 255p 0 307.5p 0 317.5p {vdd} 370p {vdd} 380p 0 432.5p 0
+ 442.5p {vdd} 495p {vdd} 505p 0 932.5p 0 942.5p {vdd} 1307.5p {vdd}
+ 1317.5p 0 1370p 0 1380p {vdd} )
vsn_src sn_src 0 PWL(
+ 0p 0 120p 0 130p {vdd} 182.5p {vdd} 192.5p 0 245p 0
+ 255p {vdd} 307.5p {vdd} 317.5p 0 370p 0 380p {vdd} 432.5p {vdd}
+ 442.5p 0 495p 0 505p {vdd} 932.5p {vdd} 942.5p 0 1307.5p 0
+ 1317.5p {vdd} 1370p {vdd} 1380p 0 )

* stand-in of the sr_latch output stage
Nsp_up sp sp_src vdd vdd pmos_rvt l=20n nfin=5 asej={7.29e-16*5} adej={7.29e-16*5} psej={5.4e-8*5} pdej={5.4e-8*5}
Nsp_down sp sp_src 0 0 nmos_rvt l=20n nfin=5 asej={7.29e-16*5} adej={7.29e-16*5} psej={5.4e-8*5} pdej={5.4e-8*5}
Nsn_up sn sn_src vdd vdd pmos_rvt l=20n nfin=5 asej={7.29e-16*5} adej={7.29e-16*5} psej={5.4e-8*5} pdej={5.4e-8*5}
Nsn_down sn sn_src 0 0 nmos_rvt l=20n nfin=5 asej={7.29e-16*5} adej={7.29e-16*5} psej={5.4e-8*5} pdej={5.4e-8*5}
cw_sp sp 0 {cwire*wirescale*cscale}
cw_sn sn 0 {cwire*wirescale*cscale}

* static codes
vpcode0 pcode0 0 {vdd*(floor(code_p/1) - 2*floor(code_p/2))}
vpcode1 pcode1 0 {vdd*(floor(code_p/2) - 2*floor(code_p/4))}
vpcode2 pcode2 0 {vdd*(floor(code_p/4) - 2*floor(code_p/8))}
vpcode3 pcode3 0 {vdd*(floor(code_p/8) - 2*floor(code_p/16))}
vpcode4 pcode4 0 {vdd*(floor(code_p/16) - 2*floor(code_p/32))}
vpcode5 pcode5 0 {vdd*(floor(code_p/32) - 2*floor(code_p/64))}
vpcode6 pcode6 0 {vdd*(floor(code_p/64) - 2*floor(code_p/128))}
vncode0 ncode0 0 {vdd*(floor(code_n/1) - 2*floor(code_n/2))}
vncode1 ncode1 0 {vdd*(floor(code_n/2) - 2*floor(code_n/4))}
vncode2 ncode2 0 {vdd*(floor(code_n/4) - 2*floor(code_n/8))}
vncode3 ncode3 0 {vdd*(floor(code_n/8) - 2*floor(code_n/16))}
vncode4 ncode4 0 {vdd*(floor(code_n/16) - 2*floor(code_n/32))}
vncode5 ncode5 0 {vdd*(floor(code_n/32) - 2*floor(code_n/64))}
vncode6 ncode6 0 {vdd*(floor(code_n/64) - 2*floor(code_n/128))}

xdriver vdd 0 sp sn pcode0 pcode1 pcode2 pcode3 pcode4 pcode5 pcode6
+ ncode0 ncode1 ncode2 ncode3 ncode4 ncode5 ncode6 txp txn tx_driver

* pads and bench receiver
cpadp txp 0 {cpad}
cpadn txn 0 {cpad}
rtermp txp cm 50
rtermn txn cm 50
ccm cm 0 10p

* pad against the receiver common mode, for the measurements only
epad pad 0 txp cm 1

* The data stays low after the pattern. A 400 uA pulse between the pads then gives
* the output impedance. The pulse is long because disabled legs hang their mid-node
* capacitance on the pad through 54k each and settle with a time constant near 30 ps.
itest txn txp PWL(0 0 1800p 0 1810p 400u 2100p 400u 2110p 0)

.tran 1p 2400p 0 1p

* settled levels in the runs of seven ones and six zeros
.meas tran vhigh avg v(pad) from=880p to=950p
.meas tran vlow avg v(pad) from=1250p to=1310p
.meas tran amplitude_mv param='500*(vhigh-vlow)'
.meas tran code_p_used param='code_p'
.meas tran code_n_used param='code_n'

* output impedance, txp low and txn high
.meas tran vp_before avg v(txp) from=1700p to=1790p
.meas tran vp_pulse avg v(txp) from=2000p to=2095p
.meas tran vp_after avg v(txp) from=2300p to=2390p
.meas tran vn_before avg v(txn) from=1700p to=1790p
.meas tran vn_pulse avg v(txn) from=2000p to=2095p
.meas tran vn_after avg v(txn) from=2300p to=2390p
.meas tran vc_before avg v(cm) from=1700p to=1790p
.meas tran vc_pulse avg v(cm) from=2000p to=2095p
.meas tran vc_after avg v(cm) from=2300p to=2390p
.meas tran dvp param='vp_pulse-(vp_before+vp_after)/2'
.meas tran dvn param='vn_pulse-(vn_before+vn_after)/2'
.meas tran dvc param='vc_pulse-(vc_before+vc_after)/2'
.meas tran zout_low_ohm param='dvp/(400u-(dvp-dvc)/50)'
.meas tran zout_high_ohm param='dvn/(-400u-(dvn-dvc)/50)'

* Edges are taken between 20% and 80% of the nominal levels (a = vdd/7).
.meas tran fall_s trig v(pad) val={0.6*vdd/7} fall=1 td=940p targ v(pad) val={-0.6*vdd/7} fall=1 td=940p
.meas tran rise_s trig v(pad) val={-0.6*vdd/7} rise=1 td=1310p targ v(pad) val={0.6*vdd/7} rise=1 td=1310p
.meas tran fall_ps param='fall_s*1e12'
.meas tran rise_ps param='rise_s*1e12'

* delay from the sp crossing to the pad crossing of the common mode
.meas tran delay_fall_s trig v(sp) val={vdd/2} fall=1 td=930p targ v(pad) val=0 fall=1 td=930p
.meas tran delay_rise_s trig v(sp) val={vdd/2} rise=1 td=1300p targ v(pad) val=0 rise=1 td=1300p
.meas tran delay_fall_ps param='delay_fall_s*1e12'
.meas tran delay_rise_ps param='delay_rise_s*1e12'

.end
