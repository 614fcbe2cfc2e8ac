boost cell and bias on the real main path: alignment and boost at codes 0 and 31

.include $ROOT/spice/driver.sp

* fixed bcal codes from doc/boost_codes.md
.param bcalp=15 bcaln=13
.func bit(code,k) {vdd*(floor(code/pow(2,k))-2*floor(code/pow(2,k+1)))}

* driver codes for 50 ohm at this corner (doc/driver_codes.md), told apart by rscale
.param code_p = {rscale > 1.1 ? 98 : rscale < 0.9 ? 70 : 83}
.param code_n = {rscale > 1.1 ? 95 : rscale < 0.9 ? 69 : 81}

* Levels are read half a UI after the data crossing. The crossing moves with the corner,
* so tdata holds the toggle source to pad crossing that main_delay_ps prints.
.param tdata = {rscale > 1.1 ? 88p : rscale < 0.9 ? 52.5p : 66p}

vdd vdd 0 {vdd}
vss vss 0 0

* fixed bias codes
vbcalp0 bcalp0 0 {bit(bcalp,0)}
vbcaln0 bcaln0 0 {bit(bcaln,0)}
vbcalp1 bcalp1 0 {bit(bcalp,1)}
vbcaln1 bcaln1 0 {bit(bcaln,1)}
vbcalp2 bcalp2 0 {bit(bcalp,2)}
vbcaln2 bcaln2 0 {bit(bcaln,2)}
vbcalp3 bcalp3 0 {bit(bcalp,3)}
vbcaln3 bcaln3 0 {bit(bcaln,3)}
vbcalp4 bcalp4 0 {bit(bcalp,4)}
vbcaln4 bcaln4 0 {bit(bcaln,4)}

* static driver codes
vpcode0 pcode0 0 {bit(code_p,0)}
vpcode1 pcode1 0 {bit(code_p,1)}
vpcode2 pcode2 0 {bit(code_p,2)}
vpcode3 pcode3 0 {bit(code_p,3)}
vpcode4 pcode4 0 {bit(code_p,4)}
vpcode5 pcode5 0 {bit(code_p,5)}
vpcode6 pcode6 0 {bit(code_p,6)}
vncode0 ncode0 0 {bit(code_n,0)}
vncode1 ncode1 0 {bit(code_n,1)}
vncode2 ncode2 0 {bit(code_n,2)}
vncode3 ncode3 0 {bit(code_n,3)}
vncode4 ncode4 0 {bit(code_n,4)}
vncode5 ncode5 0 {bit(code_n,5)}
vncode6 ncode6 0 {bit(code_n,6)}

* pattern 0000 1111 0101 0011 twice. Bit n toggles at 300 ps + n UI on the NAND2 outputs of
* toggle_gen, which go low for one UI with 15 ps edges.
vtp_nand tp_nand 0 pwl(0p {vdd} 542.5p {vdd} 557.5p 0 605p 0 620p {vdd} 855p {vdd} 870p 0 917.5p 0 932.5p {vdd}
+ 980p {vdd} 995p 0 1042.5p 0 1057.5p {vdd} 1167.5p {vdd} 1182.5p 0 1230p 0 1245p {vdd}
+ 1542.5p {vdd} 1557.5p 0 1605p 0 1620p {vdd} 1855p {vdd} 1870p 0 1917.5p 0 1932.5p {vdd}
+ 1980p {vdd} 1995p 0 2042.5p 0 2057.5p {vdd} 2167.5p {vdd} 2182.5p 0 2230p 0 2245p {vdd})
vtn_nand tn_nand 0 pwl(0p {vdd} 292.5p {vdd} 307.5p 0 355p 0 370p {vdd} 792.5p {vdd} 807.5p 0 855p 0 870p {vdd}
+ 917.5p {vdd} 932.5p 0 980p 0 995p {vdd} 1042.5p {vdd} 1057.5p 0 1105p 0 1120p {vdd}
+ 1292.5p {vdd} 1307.5p 0 1355p 0 1370p {vdd} 1792.5p {vdd} 1807.5p 0 1855p 0 1870p {vdd}
+ 1917.5p {vdd} 1932.5p 0 1980p 0 1995p {vdd} 2042.5p {vdd} 2057.5p 0 2105p 0 2120p {vdd})

* boost code 0

* NAND4 output stage of toggle_gen, inputs tied and its two 4-high stacks merged
Ntp_up_zero tp_zero tp_nand vdd vdd pmos_slvt l=20n nfin=20 asej={7.29e-16*20} adej={7.29e-16*20} psej={5.4e-8*20} pdej={5.4e-8*20}
Ntp_down1_zero tp_zero tp_nand tp_s1_zero vss nmos_slvt l=20n nfin=36 asej={7.29e-16*36} adej={7.29e-16*36} psej={5.4e-8*36} pdej={5.4e-8*36}
Ntp_down2_zero tp_s1_zero tp_nand tp_s2_zero vss nmos_slvt l=20n nfin=36 asej={7.29e-16*36} adej={7.29e-16*36} psej={5.4e-8*36} pdej={5.4e-8*36}
Ntp_down3_zero tp_s2_zero tp_nand tp_s3_zero vss nmos_slvt l=20n nfin=36 asej={7.29e-16*36} adej={7.29e-16*36} psej={5.4e-8*36} pdej={5.4e-8*36}
Ntp_down4_zero tp_s3_zero tp_nand vss vss nmos_slvt l=20n nfin=36 asej={7.29e-16*36} adej={7.29e-16*36} psej={5.4e-8*36} pdej={5.4e-8*36}
cw_tp_zero tp_zero 0 {cwire*wirescale*cscale}
cw_tp_s1_zero tp_s1_zero 0 {cwire*wirescale*cscale}
cw_tp_s2_zero tp_s2_zero 0 {cwire*wirescale*cscale}
cw_tp_s3_zero tp_s3_zero 0 {cwire*wirescale*cscale}
Ntn_up_zero tn_zero tn_nand vdd vdd pmos_slvt l=20n nfin=20 asej={7.29e-16*20} adej={7.29e-16*20} psej={5.4e-8*20} pdej={5.4e-8*20}
Ntn_down1_zero tn_zero tn_nand tn_s1_zero vss nmos_slvt l=20n nfin=36 asej={7.29e-16*36} adej={7.29e-16*36} psej={5.4e-8*36} pdej={5.4e-8*36}
Ntn_down2_zero tn_s1_zero tn_nand tn_s2_zero vss nmos_slvt l=20n nfin=36 asej={7.29e-16*36} adej={7.29e-16*36} psej={5.4e-8*36} pdej={5.4e-8*36}
Ntn_down3_zero tn_s2_zero tn_nand tn_s3_zero vss nmos_slvt l=20n nfin=36 asej={7.29e-16*36} adej={7.29e-16*36} psej={5.4e-8*36} pdej={5.4e-8*36}
Ntn_down4_zero tn_s3_zero tn_nand vss vss nmos_slvt l=20n nfin=36 asej={7.29e-16*36} adej={7.29e-16*36} psej={5.4e-8*36} pdej={5.4e-8*36}
cw_tn_zero tn_zero 0 {cwire*wirescale*cscale}
cw_tn_s1_zero tn_s1_zero 0 {cwire*wirescale*cscale}
cw_tn_s2_zero tn_s2_zero 0 {cwire*wirescale*cscale}
cw_tn_s3_zero tn_s3_zero 0 {cwire*wirescale*cscale}

xlatch_zero vdd vss tp_zero tn_zero sp_zero sn_zero sr_latch
xdriver_zero vdd vss sp_zero sn_zero pcode0 pcode1 pcode2 pcode3 pcode4 pcode5 pcode6
+ ncode0 ncode1 ncode2 ncode3 ncode4 ncode5 ncode6 txp_zero txn_zero tx_driver
xboostp_zero vdd vss tp_zero tn_zero veqp_zero veqn_zero vss vss vss vss vss padp_zero boost_cell
xboostn_zero vdd vss tn_zero tp_zero veqp_zero veqn_zero vss vss vss vss vss padn_zero boost_cell
xbias_zero vdd vss bcalp0 bcalp1 bcalp2 bcalp3 bcalp4 bcaln0 bcaln1 bcaln2 bcaln3 bcaln4
+ veqp_zero veqn_zero bcalp0 bcalp1 bcalp2 bcalp3 bcalp4 bcaln0 bcaln1 bcaln2 bcaln3 bcaln4 vss rep_veqp_zero rep_veqn_zero boost_bias
cw_veqp_zero veqp_zero 0 {cwire*wirescale*cscale}
cw_veqn_zero veqn_zero 0 {cwire*wirescale*cscale}

* pads and bench receiver, boost currents sensed into the pads
visensep_zero padp_zero txp_zero 0
visensen_zero txn_zero padn_zero 0
cpadp_zero txp_zero 0 {cpad}
cpadn_zero txn_zero 0 {cpad}
rrxp_zero txp_zero rxcm_zero 50
rrxn_zero txn_zero rxcm_zero 50
crx_zero rxcm_zero 0 10p

* boost code 31

* NAND4 output stage of toggle_gen, inputs tied and its two 4-high stacks merged
Ntp_up_full tp_full tp_nand vdd vdd pmos_slvt l=20n nfin=20 asej={7.29e-16*20} adej={7.29e-16*20} psej={5.4e-8*20} pdej={5.4e-8*20}
Ntp_down1_full tp_full tp_nand tp_s1_full vss nmos_slvt l=20n nfin=36 asej={7.29e-16*36} adej={7.29e-16*36} psej={5.4e-8*36} pdej={5.4e-8*36}
Ntp_down2_full tp_s1_full tp_nand tp_s2_full vss nmos_slvt l=20n nfin=36 asej={7.29e-16*36} adej={7.29e-16*36} psej={5.4e-8*36} pdej={5.4e-8*36}
Ntp_down3_full tp_s2_full tp_nand tp_s3_full vss nmos_slvt l=20n nfin=36 asej={7.29e-16*36} adej={7.29e-16*36} psej={5.4e-8*36} pdej={5.4e-8*36}
Ntp_down4_full tp_s3_full tp_nand vss vss nmos_slvt l=20n nfin=36 asej={7.29e-16*36} adej={7.29e-16*36} psej={5.4e-8*36} pdej={5.4e-8*36}
cw_tp_full tp_full 0 {cwire*wirescale*cscale}
cw_tp_s1_full tp_s1_full 0 {cwire*wirescale*cscale}
cw_tp_s2_full tp_s2_full 0 {cwire*wirescale*cscale}
cw_tp_s3_full tp_s3_full 0 {cwire*wirescale*cscale}
Ntn_up_full tn_full tn_nand vdd vdd pmos_slvt l=20n nfin=20 asej={7.29e-16*20} adej={7.29e-16*20} psej={5.4e-8*20} pdej={5.4e-8*20}
Ntn_down1_full tn_full tn_nand tn_s1_full vss nmos_slvt l=20n nfin=36 asej={7.29e-16*36} adej={7.29e-16*36} psej={5.4e-8*36} pdej={5.4e-8*36}
Ntn_down2_full tn_s1_full tn_nand tn_s2_full vss nmos_slvt l=20n nfin=36 asej={7.29e-16*36} adej={7.29e-16*36} psej={5.4e-8*36} pdej={5.4e-8*36}
Ntn_down3_full tn_s2_full tn_nand tn_s3_full vss nmos_slvt l=20n nfin=36 asej={7.29e-16*36} adej={7.29e-16*36} psej={5.4e-8*36} pdej={5.4e-8*36}
Ntn_down4_full tn_s3_full tn_nand vss vss nmos_slvt l=20n nfin=36 asej={7.29e-16*36} adej={7.29e-16*36} psej={5.4e-8*36} pdej={5.4e-8*36}
cw_tn_full tn_full 0 {cwire*wirescale*cscale}
cw_tn_s1_full tn_s1_full 0 {cwire*wirescale*cscale}
cw_tn_s2_full tn_s2_full 0 {cwire*wirescale*cscale}
cw_tn_s3_full tn_s3_full 0 {cwire*wirescale*cscale}

xlatch_full vdd vss tp_full tn_full sp_full sn_full sr_latch
xdriver_full vdd vss sp_full sn_full pcode0 pcode1 pcode2 pcode3 pcode4 pcode5 pcode6
+ ncode0 ncode1 ncode2 ncode3 ncode4 ncode5 ncode6 txp_full txn_full tx_driver
xboostp_full vdd vss tp_full tn_full veqp_full veqn_full vdd vdd vdd vdd vdd padp_full boost_cell
xboostn_full vdd vss tn_full tp_full veqp_full veqn_full vdd vdd vdd vdd vdd padn_full boost_cell
xbias_full vdd_bias vss bcalp0 bcalp1 bcalp2 bcalp3 bcalp4 bcaln0 bcaln1 bcaln2 bcaln3 bcaln4
+ veqp_full veqn_full bcalp0 bcalp1 bcalp2 bcalp3 bcalp4 bcaln0 bcaln1 bcaln2 bcaln3 bcaln4 vss rep_veqp_full rep_veqn_full boost_bias
cw_veqp_full veqp_full 0 {cwire*wirescale*cscale}
cw_veqn_full veqn_full 0 {cwire*wirescale*cscale}

* pads and bench receiver, boost currents sensed into the pads
visensep_full padp_full txp_full 0
visensen_full txn_full padn_full 0
cpadp_full txp_full 0 {cpad}
cpadn_full txn_full 0 {cpad}
rrxp_full txp_full rxcm_full 50
rrxn_full txn_full rxcm_full 50
crx_full rxcm_full 0 10p

vbias vdd vdd_bias 0

* differential pad voltages, for the crossings only
ediff_zero diff_zero 0 txp_zero txn_zero 1
.ic v(rxcm_zero)={vdd/2} v(rxcm_full)={vdd/2}
.tran 0.5p 2400p

* data crossing of the pads and boost current steps, from the toggle at the cell
.meas tran main_rise_s trig v(tp_zero) val={vdd/2} rise=1 td=1530p targ v(diff_zero) val=0 rise=1 td=1530p
.meas tran main_fall_s trig v(tn_zero) val={vdd/2} rise=1 td=1280p targ v(diff_zero) val=0 fall=1 td=1280p
.meas tran main_rise_ps param='main_rise_s*1e12'
.meas tran main_fall_ps param='main_fall_s*1e12'
.meas tran push_rise_s trig v(tp_full) val={vdd/2} rise=1 td=1530p targ i(visensep_full) val=2.5m rise=1 td=1530p
.meas tran pull_rise_s trig v(tp_full) val={vdd/2} rise=1 td=1530p targ i(visensen_full) val=2.5m rise=1 td=1530p
.meas tran pull_fall_s trig v(tn_full) val={vdd/2} rise=1 td=1280p targ i(visensep_full) val=-2.5m fall=1 td=1280p
.meas tran push_fall_s trig v(tn_full) val={vdd/2} rise=1 td=1280p targ i(visensen_full) val=-2.5m fall=1 td=1280p
.meas tran push_delay_ps param='push_rise_s*1e12'
.meas tran pull_delay_ps param='pull_rise_s*1e12'
.meas tran push_rise_align_ps param='(push_rise_s-main_rise_s)*1e12'
.meas tran pull_rise_align_ps param='(pull_rise_s-main_rise_s)*1e12'
.meas tran pull_fall_align_ps param='(pull_fall_s-main_fall_s)*1e12'
.meas tran push_fall_align_ps param='(push_fall_s-main_fall_s)*1e12'
.meas tran rise_align_ps param='abs(push_rise_align_ps) > abs(pull_rise_align_ps) ? push_rise_align_ps : pull_rise_align_ps'
.meas tran fall_align_ps param='abs(push_fall_align_ps) > abs(pull_fall_align_ps) ? push_fall_align_ps : pull_fall_align_ps'
.meas tran boost_align_ps param='abs(rise_align_ps) > abs(fall_align_ps) ? rise_align_ps : fall_align_ps'

* toggle source to data crossing, the value that tdata must hold
.meas tran main_source_s trig v(tp_nand) val={vdd/2} fall=1 td=1530p targ v(diff_zero) val=0 rise=1 td=1530p
.meas tran main_delay_ps param='main_source_s*1e12'

* levels half a UI after the crossing, transition bit and last bit of a run of four
.param rise_at={1550p+tdata+31.25p} rise_end_at={1737.5p+tdata+31.25p}
.param fall_at={1300p+tdata+31.25p} fall_end_at={1487.5p+tdata+31.25p}

.meas tran txp_rise_zero_v find v(txp_zero) at={rise_at}
.meas tran txn_rise_zero_v find v(txn_zero) at={rise_at}
.meas tran rxcm_rise_zero_v find v(rxcm_zero) at={rise_at}
.meas tran rise_zero_v param='txp_rise_zero_v-txn_rise_zero_v'
.meas tran rise_p_zero_v param='txp_rise_zero_v-rxcm_rise_zero_v'
.meas tran txp_rise_end_zero_v find v(txp_zero) at={rise_end_at}
.meas tran txn_rise_end_zero_v find v(txn_zero) at={rise_end_at}
.meas tran rxcm_rise_end_zero_v find v(rxcm_zero) at={rise_end_at}
.meas tran rise_end_zero_v param='txp_rise_end_zero_v-txn_rise_end_zero_v'
.meas tran rise_end_p_zero_v param='txp_rise_end_zero_v-rxcm_rise_end_zero_v'
.meas tran txp_fall_zero_v find v(txp_zero) at={fall_at}
.meas tran txn_fall_zero_v find v(txn_zero) at={fall_at}
.meas tran rxcm_fall_zero_v find v(rxcm_zero) at={fall_at}
.meas tran fall_zero_v param='txp_fall_zero_v-txn_fall_zero_v'
.meas tran fall_p_zero_v param='txp_fall_zero_v-rxcm_fall_zero_v'
.meas tran txp_fall_end_zero_v find v(txp_zero) at={fall_end_at}
.meas tran txn_fall_end_zero_v find v(txn_zero) at={fall_end_at}
.meas tran rxcm_fall_end_zero_v find v(rxcm_zero) at={fall_end_at}
.meas tran fall_end_zero_v param='txp_fall_end_zero_v-txn_fall_end_zero_v'
.meas tran fall_end_p_zero_v param='txp_fall_end_zero_v-rxcm_fall_end_zero_v'
.meas tran txp_rise_full_v find v(txp_full) at={rise_at}
.meas tran txn_rise_full_v find v(txn_full) at={rise_at}
.meas tran rxcm_rise_full_v find v(rxcm_full) at={rise_at}
.meas tran rise_full_v param='txp_rise_full_v-txn_rise_full_v'
.meas tran rise_p_full_v param='txp_rise_full_v-rxcm_rise_full_v'
.meas tran txp_rise_end_full_v find v(txp_full) at={rise_end_at}
.meas tran txn_rise_end_full_v find v(txn_full) at={rise_end_at}
.meas tran rxcm_rise_end_full_v find v(rxcm_full) at={rise_end_at}
.meas tran rise_end_full_v param='txp_rise_end_full_v-txn_rise_end_full_v'
.meas tran rise_end_p_full_v param='txp_rise_end_full_v-rxcm_rise_end_full_v'
.meas tran txp_fall_full_v find v(txp_full) at={fall_at}
.meas tran txn_fall_full_v find v(txn_full) at={fall_at}
.meas tran rxcm_fall_full_v find v(rxcm_full) at={fall_at}
.meas tran fall_full_v param='txp_fall_full_v-txn_fall_full_v'
.meas tran fall_p_full_v param='txp_fall_full_v-rxcm_fall_full_v'
.meas tran txp_fall_end_full_v find v(txp_full) at={fall_end_at}
.meas tran txn_fall_end_full_v find v(txn_full) at={fall_end_at}
.meas tran rxcm_fall_end_full_v find v(rxcm_full) at={fall_end_at}
.meas tran fall_end_full_v param='txp_fall_end_full_v-txn_fall_end_full_v'
.meas tran fall_end_p_full_v param='txp_fall_end_full_v-rxcm_fall_end_full_v'
.meas tran boost_code0_db param='20*log10(rise_zero_v/rise_end_zero_v)'
.meas tran boost_code0_fall_db param='20*log10(fall_zero_v/fall_end_zero_v)'
.meas tran boost_full_db param='20*log10(rise_full_v/rise_end_full_v)'
.meas tran boost_full_fall_db param='20*log10(fall_full_v/fall_end_full_v)'
.meas tran push_full_db param='20*log10(rise_p_full_v/rise_end_p_full_v)'
.meas tran pull_full_db param='20*log10(fall_p_full_v/fall_end_p_full_v)'
.meas tran amplitude_mv param='500*rise_end_zero_v'

* boost currents at the UI centre
.meas tran push_current_a find i(visensep_full) at={rise_at}
.meas tran pull_current_a find i(visensen_full) at={rise_at}
.meas tran push_current_ma param='push_current_a*1e3'
.meas tran pull_current_ma param='pull_current_a*1e3'

* replica currents before the first toggle, push from its DAC resistors
.meas tran bias_supply_a find i(vbias) at=250p
.meas tran veqp_v find v(veqp_full) at=250p
.meas tran dacp0_v find v(xbias_full.dacp0) at=250p
.meas tran dacp1_v find v(xbias_full.dacp1) at=250p
.meas tran dacp2_v find v(xbias_full.dacp2) at=250p
.meas tran dacp3_v find v(xbias_full.dacp3) at=250p
.meas tran dacp4_v find v(xbias_full.dacp4) at=250p
.meas tran replica_push_a param='(veqp_v/1.3k+(veqp_v-dacp0_v)/15k+(veqp_v-dacp1_v)/7.5k+(veqp_v-dacp2_v)/3.75k+(veqp_v-dacp3_v)/1.875k+(veqp_v-dacp4_v)/0.9375k)/rscale'
.meas tran replica_push_ua param='replica_push_a*1e6'
.meas tran replica_pull_ua param='(bias_supply_a-replica_push_a)*1e6'

.end
