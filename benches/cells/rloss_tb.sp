Differential return loss of the pad pair, driver holding a one, boost cells idle

.include $ROOT/spice/driver.sp

.option rshunt=1e9

* codes that the logic found at tt on the calibration tables (lane, CI run of commit 5973f71)
.param code_p = 85
.param code_n = 81
.param bcal = 12

vdd vdd 0 {vdd}

* S_P high and S_N low through a stand-in of the sr_latch output stage. 5 fins, against the
* latch's 12, because the bench is static and only needs S_P and S_N at the rails.
vsp_src sp_src 0 0
vsn_src sn_src 0 {vdd}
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
vbcal0 bcal0 0 {vdd*(floor(bcal/1) - 2*floor(bcal/2))}
vbcal1 bcal1 0 {vdd*(floor(bcal/2) - 2*floor(bcal/4))}
vbcal2 bcal2 0 {vdd*(floor(bcal/4) - 2*floor(bcal/8))}
vbcal3 bcal3 0 {vdd*(floor(bcal/8) - 2*floor(bcal/16))}
vbcal4 bcal4 0 {vdd*(floor(bcal/16) - 2*floor(bcal/32))}

xdriver vdd 0 sp sn pcode0 pcode1 pcode2 pcode3 pcode4 pcode5 pcode6
+ ncode0 ncode1 ncode2 ncode3 ncode4 ncode5 ncode6 txp txn tx_driver

* Both boost cells hang on the pads at full code with their toggles low, so every switch
* drain loads the pad. The live bias branch is a, the idle one off with cal_en low.
xboostp vdd 0 0 0 veqp veqn vdd vdd vdd vdd vdd txp boost_cell
xboostn vdd 0 0 0 veqp veqn vdd vdd vdd vdd vdd txn boost_cell
xbias vdd 0 bcal0 bcal1 bcal2 bcal3 bcal4 bcal0 bcal1 bcal2 bcal3 bcal4
+ veqp veqn 0 0 0 0 0 0 0 0 0 0 0 rep_veqp rep_veqn 0 boost_bias
cw_veqp veqp 0 {cwire*wirescale*cscale}
cw_veqn veqn 0 {cwire*wirescale*cscale}

* pads, then a 100 ohm differential port whose common mode returns through ccm
cpadp txp 0 {cpad}
cpadn txn 0 {cpad}
vportp portp cm dc 0 ac 0.5
vportn portn cm dc 0 ac 0.5 180
rportp portp txp 50
rportn portn txn 50
ccm cm 0 10p

* reflection coefficient against 100 ohm, gamma = 2 v(txp, txn) / v(portp, portn) - 1, for the measurement only
etwice twice 0 txp txn 2
ereflection reflection twice portn portp 1

* The measures read vm(), which ngspice cannot save by itself, so with no .save the run keeps nothing.
.save v(reflection) v(txp) v(txn)
.ac dec 40 0.1G 8G

.meas ac reflection_max max vm(reflection)
.meas ac reflection_8g find vm(reflection) at=8e9
.meas ac reflection_1g find vm(reflection) at=1e9
.meas ac return_loss_db param='-20*log10(reflection_max)'
.meas ac return_loss_8g_db param='-20*log10(reflection_8g)'
.meas ac return_loss_1g_db param='-20*log10(reflection_1g)'

.end
