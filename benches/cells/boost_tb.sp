boost cell and bias: boost at codes 0 and 31, delay and replica current

.param a={vdd/7} vhigh={vdd/2+2*a} vlow={vdd/2-2*a}
.param bcalp=11 bcaln=11
.func bit(code,k) {vdd*(floor(code/pow(2,k))-2*floor(code/pow(2,k+1)))}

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

* pattern 0000 1111 0101 0011, toggles into inverter stand-ins of the toggle_gen output
vtp_in tp_in 0 pwl(0p {vdd} 542.5p {vdd} 557.5p 0 605p 0 620p {vdd} 855p {vdd} 870p 0 917.5p 0
+ 932.5p {vdd} 980p {vdd} 995p 0 1042.5p 0 1057.5p {vdd} 1167.5p {vdd} 1182.5p 0 1230p 0 1245p {vdd}
+ 1542.5p {vdd} 1557.5p 0 1605p 0 1620p {vdd} 1855p {vdd} 1870p 0 1917.5p 0 1932.5p {vdd} 1980p {vdd}
+ 1995p 0 2042.5p 0 2057.5p {vdd} 2167.5p {vdd} 2182.5p 0 2230p 0 2245p {vdd})
vtn_in tn_in 0 pwl(0p {vdd} 292.5p {vdd} 307.5p 0 355p 0 370p {vdd} 792.5p {vdd} 807.5p 0 855p 0
+ 870p {vdd} 917.5p {vdd} 932.5p 0 980p 0 995p {vdd} 1042.5p {vdd} 1057.5p 0 1105p 0 1120p {vdd}
+ 1292.5p {vdd} 1307.5p 0 1355p 0 1370p {vdd} 1792.5p {vdd} 1807.5p 0 1855p 0 1870p {vdd} 1917.5p
+ {vdd} 1932.5p 0 1980p 0 1995p {vdd} 2042.5p {vdd} 2057.5p 0 2105p 0 2120p {vdd})

* driver stand-in, 50 ohm to VDD/2 +- 2a. Its edges are fixed 25 ps after the toggle at every corner,
* so at ss the boost lands late against them and the ss figures read low.
vdrvp drvp 0 pwl(0p {vhigh} 320p {vhigh} 340p {vlow} 570p {vlow} 590p {vhigh} 820p {vhigh} 840p
+ {vlow} 882.5p {vlow} 902.5p {vhigh} 945p {vhigh} 965p {vlow} 1007.5p {vlow} 1027.5p {vhigh} 1070p
+ {vhigh} 1090p {vlow} 1195p {vlow} 1215p {vhigh} 1320p {vhigh} 1340p {vlow} 1570p {vlow} 1590p
+ {vhigh} 1820p {vhigh} 1840p {vlow} 1882.5p {vlow} 1902.5p {vhigh} 1945p {vhigh} 1965p {vlow}
+ 2007.5p {vlow} 2027.5p {vhigh} 2070p {vhigh} 2090p {vlow} 2195p {vlow} 2215p {vhigh})
vdrvn drvn 0 pwl(0p {vlow} 320p {vlow} 340p {vhigh} 570p {vhigh} 590p {vlow} 820p {vlow} 840p
+ {vhigh} 882.5p {vhigh} 902.5p {vlow} 945p {vlow} 965p {vhigh} 1007.5p {vhigh} 1027.5p {vlow} 1070p
+ {vlow} 1090p {vhigh} 1195p {vhigh} 1215p {vlow} 1320p {vlow} 1340p {vhigh} 1570p {vhigh} 1590p
+ {vlow} 1820p {vlow} 1840p {vhigh} 1882.5p {vhigh} 1902.5p {vlow} 1945p {vlow} 1965p {vhigh} 2007.5p
+ {vhigh} 2027.5p {vlow} 2070p {vlow} 2090p {vhigh} 2195p {vhigh} 2215p {vlow})

* boost code 0
Nsrc_tp_zero_p tp_zero tp_in vdd vdd pmos_rvt l=20n nfin=8
Nsrc_tp_zero_n tp_zero tp_in vss vss nmos_rvt l=20n nfin=4
Nlatch_tp_zero_p latch_tp_zero tp_zero vdd vdd pmos_rvt l=20n nfin=4
Nlatch_tp_zero_n latch_tp_zero tp_zero vss vss nmos_rvt l=20n nfin=4
cw_tp_zero tp_zero 0 {cwire*wirescale*cscale}
Nsrc_tn_zero_p tn_zero tn_in vdd vdd pmos_rvt l=20n nfin=8
Nsrc_tn_zero_n tn_zero tn_in vss vss nmos_rvt l=20n nfin=4
Nlatch_tn_zero_p latch_tn_zero tn_zero vdd vdd pmos_rvt l=20n nfin=4
Nlatch_tn_zero_n latch_tn_zero tn_zero vss vss nmos_rvt l=20n nfin=4
cw_tn_zero tn_zero 0 {cwire*wirescale*cscale}
xboostp_zero vdd vss tp_zero tn_zero veqp_zero veqn_zero vss vss vss vss vss padp_zero boost_cell
xboostn_zero vdd vss tn_zero tp_zero veqp_zero veqn_zero vss vss vss vss vss padn_zero boost_cell
xbias_zero vdd vss bcalp0 bcalp1 bcalp2 bcalp3 bcalp4 bcaln0 bcaln1 bcaln2 bcaln3 bcaln4
+ veqp_zero veqn_zero boost_bias
cw_veqp_zero veqp_zero 0 {cwire*wirescale*cscale}
cw_veqn_zero veqn_zero 0 {cwire*wirescale*cscale}
visensep_zero padp_zero txp_zero 0
visensen_zero txn_zero padn_zero 0
rdrvp_zero drvp txp_zero 50
rdrvn_zero drvn txn_zero 50
cpadp_zero txp_zero 0 {cpad}
cpadn_zero txn_zero 0 {cpad}
rrxp_zero txp_zero rxcm_zero 50
rrxn_zero txn_zero rxcm_zero 50
crx_zero rxcm_zero 0 10p

* boost code 31
Nsrc_tp_full_p tp_full tp_in vdd vdd pmos_rvt l=20n nfin=8
Nsrc_tp_full_n tp_full tp_in vss vss nmos_rvt l=20n nfin=4
Nlatch_tp_full_p latch_tp_full tp_full vdd vdd pmos_rvt l=20n nfin=4
Nlatch_tp_full_n latch_tp_full tp_full vss vss nmos_rvt l=20n nfin=4
cw_tp_full tp_full 0 {cwire*wirescale*cscale}
Nsrc_tn_full_p tn_full tn_in vdd vdd pmos_rvt l=20n nfin=8
Nsrc_tn_full_n tn_full tn_in vss vss nmos_rvt l=20n nfin=4
Nlatch_tn_full_p latch_tn_full tn_full vdd vdd pmos_rvt l=20n nfin=4
Nlatch_tn_full_n latch_tn_full tn_full vss vss nmos_rvt l=20n nfin=4
cw_tn_full tn_full 0 {cwire*wirescale*cscale}
xboostp_full vdd vss tp_full tn_full veqp_full veqn_full vdd vdd vdd vdd vdd padp_full boost_cell
xboostn_full vdd vss tn_full tp_full veqp_full veqn_full vdd vdd vdd vdd vdd padn_full boost_cell
xbias_full vdd_bias vss bcalp0 bcalp1 bcalp2 bcalp3 bcalp4 bcaln0 bcaln1 bcaln2 bcaln3 bcaln4
+ veqp_full veqn_full boost_bias
cw_veqp_full veqp_full 0 {cwire*wirescale*cscale}
cw_veqn_full veqn_full 0 {cwire*wirescale*cscale}
visensep_full padp_full txp_full 0
visensen_full txn_full padn_full 0
rdrvp_full drvp txp_full 50
rdrvn_full drvn txn_full 50
cpadp_full txp_full 0 {cpad}
cpadn_full txn_full 0 {cpad}
rrxp_full txp_full rxcm_full 50
rrxn_full txn_full rxcm_full 50
crx_full rxcm_full 0 10p

vbias vdd vdd_bias 0
.ic v(rxcm_zero)={vdd/2} v(rxcm_full)={vdd/2}
.tran 0.5p 2400p

* differential levels at the UI centre, transition bit and last bit of a run of four
.meas tran txp_rise_zero_v find v(txp_zero) at=1611.25p
.meas tran txn_rise_zero_v find v(txn_zero) at=1611.25p
.meas tran rxcm_rise_zero_v find v(rxcm_zero) at=1611.25p
.meas tran rise_zero_v param='txp_rise_zero_v-txn_rise_zero_v'
.meas tran rise_p_zero_v param='txp_rise_zero_v-rxcm_rise_zero_v'
.meas tran txp_rise_end_zero_v find v(txp_zero) at=1798.75p
.meas tran txn_rise_end_zero_v find v(txn_zero) at=1798.75p
.meas tran rxcm_rise_end_zero_v find v(rxcm_zero) at=1798.75p
.meas tran rise_end_zero_v param='txp_rise_end_zero_v-txn_rise_end_zero_v'
.meas tran rise_end_p_zero_v param='txp_rise_end_zero_v-rxcm_rise_end_zero_v'
.meas tran txp_fall_zero_v find v(txp_zero) at=1361.25p
.meas tran txn_fall_zero_v find v(txn_zero) at=1361.25p
.meas tran rxcm_fall_zero_v find v(rxcm_zero) at=1361.25p
.meas tran fall_zero_v param='txp_fall_zero_v-txn_fall_zero_v'
.meas tran fall_p_zero_v param='txp_fall_zero_v-rxcm_fall_zero_v'
.meas tran txp_fall_end_zero_v find v(txp_zero) at=1548.75p
.meas tran txn_fall_end_zero_v find v(txn_zero) at=1548.75p
.meas tran rxcm_fall_end_zero_v find v(rxcm_zero) at=1548.75p
.meas tran fall_end_zero_v param='txp_fall_end_zero_v-txn_fall_end_zero_v'
.meas tran fall_end_p_zero_v param='txp_fall_end_zero_v-rxcm_fall_end_zero_v'
.meas tran txp_rise_full_v find v(txp_full) at=1611.25p
.meas tran txn_rise_full_v find v(txn_full) at=1611.25p
.meas tran rxcm_rise_full_v find v(rxcm_full) at=1611.25p
.meas tran rise_full_v param='txp_rise_full_v-txn_rise_full_v'
.meas tran rise_p_full_v param='txp_rise_full_v-rxcm_rise_full_v'
.meas tran txp_rise_end_full_v find v(txp_full) at=1798.75p
.meas tran txn_rise_end_full_v find v(txn_full) at=1798.75p
.meas tran rxcm_rise_end_full_v find v(rxcm_full) at=1798.75p
.meas tran rise_end_full_v param='txp_rise_end_full_v-txn_rise_end_full_v'
.meas tran rise_end_p_full_v param='txp_rise_end_full_v-rxcm_rise_end_full_v'
.meas tran txp_fall_full_v find v(txp_full) at=1361.25p
.meas tran txn_fall_full_v find v(txn_full) at=1361.25p
.meas tran rxcm_fall_full_v find v(rxcm_full) at=1361.25p
.meas tran fall_full_v param='txp_fall_full_v-txn_fall_full_v'
.meas tran fall_p_full_v param='txp_fall_full_v-rxcm_fall_full_v'
.meas tran txp_fall_end_full_v find v(txp_full) at=1548.75p
.meas tran txn_fall_end_full_v find v(txn_full) at=1548.75p
.meas tran rxcm_fall_end_full_v find v(rxcm_full) at=1548.75p
.meas tran fall_end_full_v param='txp_fall_end_full_v-txn_fall_end_full_v'
.meas tran fall_end_p_full_v param='txp_fall_end_full_v-rxcm_fall_end_full_v'
.meas tran boost_code0_db param='20*log10(rise_zero_v/rise_end_zero_v)'
.meas tran boost_full_db param='20*log10(rise_full_v/rise_end_full_v)'
.meas tran boost_full_fall_db param='20*log10(fall_full_v/fall_end_full_v)'
.meas tran push_full_db param='20*log10(rise_p_full_v/rise_end_p_full_v)'
.meas tran pull_full_db param='20*log10(fall_p_full_v/fall_end_p_full_v)'

* toggle to boost current, 50% of the 5 mA full scale
.meas tran push_delay_s trig v(tp_full) val={vdd/2} rise=1 td=1530p targ i(visensep_full) val=2.48m rise=1 td=1530p
.meas tran pull_delay_s trig v(tp_full) val={vdd/2} rise=1 td=1530p targ i(visensen_full) val=2.48m rise=1 td=1530p
.meas tran push_delay_ps param='push_delay_s*1e12'
.meas tran pull_delay_ps param='pull_delay_s*1e12'
.meas tran push_current_a find i(visensep_full) at=1611.25p
.meas tran pull_current_a find i(visensen_full) at=1611.25p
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
