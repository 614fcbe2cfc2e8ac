boost cell and bias on the real main path: levels, pre-emphasis, alignment and boost on-time

.include $ROOT/spice/driver.sp

* fixed bcal codes from doc/boost_codes.md, boost code of the second copy
.param bcalp=15 bcaln=13
.param code_full=31
.func bit(code,k) {vdd*(floor(code/pow(2,k))-2*floor(code/pow(2,k+1)))}

* driver codes for 50 ohm at this corner (doc/driver_codes.md), told apart by rscale
.param code_p = {rscale > 1.1 ? 98 : rscale < 0.9 ? 70 : 83}
.param code_n = {rscale > 1.1 ? 95 : rscale < 0.9 ? 69 : 81}

* Low pulses of the NAND2 stand-ins, as narrow as the lane's toggles. At ss the
* shortest phase of the lane is used.
.param toggle_ps = {rscale > 1.1 ? 34 : 41}
.param pulse_low = {toggle_ps*1e-12}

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

* boost code of the second copy
vboost0 boost0 0 {bit(code_full,0)}
vboost1 boost1 0 {bit(code_full,1)}
vboost2 boost2 0 {bit(code_full,2)}
vboost3 boost3 0 {bit(code_full,3)}
vboost4 boost4 0 {bit(code_full,4)}
vcode_full code_full 0 {code_full}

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

* Bits 0 to 23 are 0000 1111 1111 0000 1111 0101, bit n toggling at 300 ps + n UI on the
* NAND2 outputs of toggle_gen with 15 ps edges. tp toggles at bits 4, 16, 21 and 23,
* tn at bits 0, 12, 20 and 22.
vtp_nand tp_nand 0 pwl(0p {vdd}
+ 542.5p {vdd} 557.5p 0 {542.5e-12+pulse_low} 0 {557.5e-12+pulse_low} {vdd}
+ 1292.5p {vdd} 1307.5p 0 {1292.5e-12+pulse_low} 0 {1307.5e-12+pulse_low} {vdd}
+ 1605p {vdd} 1620p 0 {1605e-12+pulse_low} 0 {1620e-12+pulse_low} {vdd}
+ 1730p {vdd} 1745p 0 {1730e-12+pulse_low} 0 {1745e-12+pulse_low} {vdd})
vtn_nand tn_nand 0 pwl(0p {vdd}
+ 292.5p {vdd} 307.5p 0 {292.5e-12+pulse_low} 0 {307.5e-12+pulse_low} {vdd}
+ 1042.5p {vdd} 1057.5p 0 {1042.5e-12+pulse_low} 0 {1057.5e-12+pulse_low} {vdd}
+ 1542.5p {vdd} 1557.5p 0 {1542.5e-12+pulse_low} 0 {1557.5e-12+pulse_low} {vdd}
+ 1667.5p {vdd} 1682.5p 0 {1667.5e-12+pulse_low} 0 {1682.5e-12+pulse_low} {vdd})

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
+ veqp_zero veqn_zero bcalp0 bcalp1 bcalp2 bcalp3 bcalp4 bcaln0 bcaln1 bcaln2 bcaln3 bcaln4 vss rep_veqp_zero rep_veqn_zero vss boost_bias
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

* boost code code_full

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
xboostp_full vdd vss tp_full tn_full veqp_full veqn_full boost0 boost1 boost2 boost3 boost4 padp_full boost_cell
xboostn_full vdd vss tn_full tp_full veqp_full veqn_full boost0 boost1 boost2 boost3 boost4 padn_full boost_cell
xbias_full vdd vss bcalp0 bcalp1 bcalp2 bcalp3 bcalp4 bcaln0 bcaln1 bcaln2 bcaln3 bcaln4
+ veqp_full veqn_full bcalp0 bcalp1 bcalp2 bcalp3 bcalp4 bcaln0 bcaln1 bcaln2 bcaln3 bcaln4 vss rep_veqp_full rep_veqn_full vss boost_bias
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


* differential pad voltages, for the crossings only
ediff_zero diff_zero 0 txp_zero txn_zero 1
ediff_full diff_full 0 txp_full txn_full 1
.ic v(rxcm_zero)={vdd/2} v(rxcm_full)={vdd/2}
.tran 0.5p 1950p

* replica currents of the live branch (a) before the first toggle, from its DAC resistors
.meas tran vp_v find v(xbias_full.vp_a) at=250p
.meas tran dacp0_v find v(xbias_full.dacp0_a) at=250p
.meas tran dacp1_v find v(xbias_full.dacp1_a) at=250p
.meas tran dacp2_v find v(xbias_full.dacp2_a) at=250p
.meas tran dacp3_v find v(xbias_full.dacp3_a) at=250p
.meas tran dacp4_v find v(xbias_full.dacp4_a) at=250p
.meas tran vn_v find v(xbias_full.vn_a) at=250p
.meas tran dacn0_v find v(xbias_full.dacn0_a) at=250p
.meas tran dacn1_v find v(xbias_full.dacn1_a) at=250p
.meas tran dacn2_v find v(xbias_full.dacn2_a) at=250p
.meas tran dacn3_v find v(xbias_full.dacn3_a) at=250p
.meas tran dacn4_v find v(xbias_full.dacn4_a) at=250p
.meas tran replica_push_ua param='1e6*(vp_v/1.3k+(vp_v-dacp0_v)/15k+(vp_v-dacp1_v)/7.5k+(vp_v-dacp2_v)/3.75k+(vp_v-dacp3_v)/1.875k+(vp_v-dacp4_v)/0.9375k)/rscale'
.meas tran replica_pull_ua param='1e6*((vdd-vn_v)/1.3k+(dacn0_v-vn_v)/15k+(dacn1_v-vn_v)/7.5k+(dacn2_v-vn_v)/3.75k+(dacn3_v-vn_v)/1.875k+(dacn4_v-vn_v)/0.9375k)/rscale'

* The level windows hang on the measured crossings, and ngspice places a .meas only at a
* time fixed before the run, so the rest is measured after the run.
.control
run
let ui = 62.5e-12
let half_ui = 31.25e-12
let vmid = v(vdd)[0]/2

* toggle width at the cell input, tp of bit 16
meas tran toggle_s trig v(tp_full) val=$&vmid rise=1 td=1250e-12 targ v(tp_full) val=$&vmid fall=1 td=1250e-12
let toggle_width_ps = toggle_s*1e12
print toggle_width_ps

* data crossings of the code-0 copy, rising at bit 16 and falling at bit 12
meas tran rise_cross when v(diff_zero)=0 rise=1 td=1300e-12
meas tran fall_cross when v(diff_zero)=0 fall=1 td=1050e-12
meas tran main_rise_s trig v(tp_zero) val=$&vmid rise=1 td=1250e-12 targ v(diff_zero) val=0 rise=1 td=1300e-12
meas tran main_fall_s trig v(tn_zero) val=$&vmid rise=1 td=1000e-12 targ v(diff_zero) val=0 fall=1 td=1050e-12
meas tran main_source_s trig v(tp_nand) val=$&vmid fall=1 td=1250e-12 targ v(diff_zero) val=0 rise=1 td=1300e-12
let main_rise_ps = main_rise_s*1e12
let main_fall_ps = main_fall_s*1e12
let main_delay_ps = main_source_s*1e12
print main_rise_ps
print main_fall_ps
print main_delay_ps

* Levels half a UI after the crossing: transition bit, fourth bit of its run and the
* eighth bit of the long run (the DC level). The code-31 copy uses the code-0 crossing.
let rise_at = rise_cross + half_ui
let rise4_at = rise_at + 3*ui
let fall_at = fall_cross + half_ui
let fall4_at = fall_at + 3*ui
let dc_at = fall_at - ui
meas tran rise_zero_v find v(diff_zero) at=$&rise_at
meas tran rise4_zero_v find v(diff_zero) at=$&rise4_at
meas tran fall_zero_v find v(diff_zero) at=$&fall_at
meas tran fall4_zero_v find v(diff_zero) at=$&fall4_at
meas tran dc_zero_v find v(diff_zero) at=$&dc_at
meas tran rise_full_v find v(diff_full) at=$&rise_at
meas tran rise4_full_v find v(diff_full) at=$&rise4_at
meas tran fall_full_v find v(diff_full) at=$&fall_at
meas tran fall4_full_v find v(diff_full) at=$&fall4_at
meas tran dc_full_v find v(diff_full) at=$&dc_at
meas tran txp_rise_full_v find v(txp_full) at=$&rise_at
meas tran rxcm_rise_full_v find v(rxcm_full) at=$&rise_at
meas tran txp_rise4_full_v find v(txp_full) at=$&rise4_at
meas tran rxcm_rise4_full_v find v(rxcm_full) at=$&rise4_at
meas tran txp_fall_full_v find v(txp_full) at=$&fall_at
meas tran rxcm_fall_full_v find v(rxcm_full) at=$&fall_at
meas tran txp_fall4_full_v find v(txp_full) at=$&fall4_at
meas tran rxcm_fall4_full_v find v(rxcm_full) at=$&fall4_at
let amplitude_mv = 500*dc_zero_v
let boost_code0_db = 20*log10(rise_zero_v/rise4_zero_v)
let boost_code0_fall_db = 20*log10(fall_zero_v/fall4_zero_v)
let boost_full_db = 20*log10(rise_full_v/rise4_full_v)
let boost_full_fall_db = 20*log10(fall_full_v/fall4_full_v)
let push_full_db = 20*log10((txp_rise_full_v-rxcm_rise_full_v)/(txp_rise4_full_v-rxcm_rise4_full_v))
let pull_full_db = 20*log10((txp_fall_full_v-rxcm_fall_full_v)/(txp_fall4_full_v-rxcm_fall4_full_v))
let boost_code = v(code_full)[0]
print boost_code
print amplitude_mv
print boost_code0_db
print boost_code0_fall_db
print boost_full_db
print boost_full_fall_db
print push_full_db
print pull_full_db

* boost currents at the UI centre of the rising transition bit
meas tran push_current_a find i(visensep_full) at=$&rise_at
meas tran pull_current_a find i(visensen_full) at=$&rise_at
let push_current_ma = push_current_a*1e3
let pull_current_ma = pull_current_a*1e3
print push_current_ma
print pull_current_ma

* Boost pulses, each from the peak of its own window. Push current is positive into the
* P pad, so the P pad's push and the N pad's pull are positive pulses.
let push_window = 1300e-12 + main_source_s - 25e-12
let push_window_end = push_window + 90e-12
meas tran push_peak max i(visensep_full) from=$&push_window to=$&push_window_end
meas tran pull_peak max i(visensen_full) from=$&push_window to=$&push_window_end
let push_half = push_peak/2
let pull_half = pull_peak/2
let push_low = -push_half
let pull_low = -pull_half

* alignment: toggle at the cell input to half the peak current, against the data crossing
meas tran push_rise_s trig v(tp_full) val=$&vmid rise=1 td=1250e-12 targ i(visensep_full) val=$&push_half rise=1 td=1300e-12
meas tran pull_rise_s trig v(tp_full) val=$&vmid rise=1 td=1250e-12 targ i(visensen_full) val=$&pull_half rise=1 td=1300e-12
meas tran pull_fall_s trig v(tn_full) val=$&vmid rise=1 td=1000e-12 targ i(visensep_full) val=$&pull_low fall=1 td=1050e-12
meas tran push_fall_s trig v(tn_full) val=$&vmid rise=1 td=1000e-12 targ i(visensen_full) val=$&push_low fall=1 td=1050e-12
let push_delay_ps = push_rise_s*1e12
let pull_delay_ps = pull_rise_s*1e12
let push_rise_align_ps = (push_rise_s-main_rise_s)*1e12
let pull_rise_align_ps = (pull_rise_s-main_rise_s)*1e12
let push_fall_align_ps = (push_fall_s-main_fall_s)*1e12
let pull_fall_align_ps = (pull_fall_s-main_fall_s)*1e12
print push_delay_ps
print pull_delay_ps
print push_rise_align_ps
print pull_rise_align_ps
print push_fall_align_ps
print pull_fall_align_ps
let align = vector(4)
let align[0] = push_rise_align_ps
let align[1] = pull_rise_align_ps
let align[2] = push_fall_align_ps
let align[3] = pull_fall_align_ps
let boost_align_ps = align[0]
if abs(align[1]) > abs(boost_align_ps)
  let boost_align_ps = align[1]
end
if abs(align[2]) > abs(boost_align_ps)
  let boost_align_ps = align[2]
end
if abs(align[3]) > abs(boost_align_ps)
  let boost_align_ps = align[3]
end
print boost_align_ps

* On-time: the current above half its plateau. Runs end by the stretch alone (bits 4, 12
* and 16), the alternating bits 20 and 21 are ended by the opposite toggle. Windows 0 to 4
* are the P pad and 5 to 9 the N pad.
let starts = vector(5)
let starts[0] = 550e-12
let starts[1] = 1050e-12
let starts[2] = 1300e-12
let starts[3] = 1550e-12
let starts[4] = 1612.5e-12
let rising = vector(5)
let rising[0] = 1
let rising[1] = 0
let rising[2] = 1
let rising[3] = 0
let rising[4] = 1

* The plateau is the median current while the bit-4 switch gate of that side is on. At ff
* with the passives high the turn-off kick of the push switch peaks 40% above the plateau,
* and the dip after the turn-on falls under half that peak, so the peak cannot set the level.
let gate_on = vector(10)
let gate_off = vector(10)
let polarity = vector(10)
let k = 0
while k < 5
  let gate_from = starts[k] + 20e-12
  let edge_on_p = -1
  let edge_off_p = -1
  let edge_on_n = -1
  let edge_off_n = -1
  if rising[k] = 1
    meas tran edge_on_p when v(xboostp_full.push_switch_gate4)=$&vmid fall=1 td=$&gate_from
    meas tran edge_off_p when v(xboostp_full.push_switch_gate4)=$&vmid rise=1 td=$&gate_from
    meas tran edge_on_n when v(xboostn_full.pull_switch_gate4)=$&vmid rise=1 td=$&gate_from
    meas tran edge_off_n when v(xboostn_full.pull_switch_gate4)=$&vmid fall=1 td=$&gate_from
  else
    meas tran edge_on_p when v(xboostp_full.pull_switch_gate4)=$&vmid rise=1 td=$&gate_from
    meas tran edge_off_p when v(xboostp_full.pull_switch_gate4)=$&vmid fall=1 td=$&gate_from
    meas tran edge_on_n when v(xboostn_full.push_switch_gate4)=$&vmid fall=1 td=$&gate_from
    meas tran edge_off_n when v(xboostn_full.push_switch_gate4)=$&vmid rise=1 td=$&gate_from
  end
  let gate_on[k] = edge_on_p
  let gate_off[k] = edge_off_p
  let gate_on[k+5] = edge_on_n
  let gate_off[k+5] = edge_off_n
  let polarity[k] = 2*rising[k] - 1
  let polarity[k+5] = 2*rising[k] - 1
  let k = k + 1
end

* median by bisection on the share of samples above a level, at a uniform time step
set tran_plot = $curplot
linearize visensep_full#branch visensen_full#branch
set uniform_plot = $curplot
let step = time[1] - time[0]
let plateau = vector(10)
let k = 0
while k < 10
  let on_at = {$tran_plot}.gate_on[$&k]
  let off_at = {$tran_plot}.gate_off[$&k]
  let first = ceil((on_at - time[0])/step)
  let last = floor((off_at - time[0])/step)
  let plateau[k] = -1
  if on_at > 0 and first + 4 < last and last < length(time)
    if k < 5
      let on_current = i(visensep_full)[$&first,$&last]
    else
      let on_current = i(visensen_full)[$&first,$&last]
    end
    let on_current = on_current*{$tran_plot}.polarity[$&k]
    let low = vecmin(on_current)
    let high = vecmax(on_current)
    let pass = 0
    while pass < 40
      let level = (low + high)/2
      if mean(on_current gt level) > 0.5
        let low = level
      else
        let high = level
      end
      let pass = pass + 1
    end
    let plateau[k] = (low + high)/2
  end
  let k = k + 1
end
setplot $tran_plot
let plateau = {$uniform_plot}.plateau

* A window whose plateau was not found keeps -1, and so does a crossing that failed.
let on_all = vector(10)
let k = 0
while k < 10
  let window_start = starts[k - 5*floor(k/5)] + main_source_s - 25e-12
  let level = polarity[k]*plateau[k]/2
  let width = -1
  if plateau[k] > 0
    if k < 5 and polarity[k] > 0
      meas tran width trig i(visensep_full) val=$&level rise=1 td=$&window_start targ i(visensep_full) val=$&level fall=1 td=$&window_start
    end
    if k < 5 and polarity[k] < 0
      meas tran width trig i(visensep_full) val=$&level fall=1 td=$&window_start targ i(visensep_full) val=$&level rise=1 td=$&window_start
    end
    if k >= 5 and polarity[k] > 0
      meas tran width trig i(visensen_full) val=$&level rise=1 td=$&window_start targ i(visensen_full) val=$&level fall=1 td=$&window_start
    end
    if k >= 5 and polarity[k] < 0
      meas tran width trig i(visensen_full) val=$&level fall=1 td=$&window_start targ i(visensen_full) val=$&level rise=1 td=$&window_start
    end
  end
  let on_all[k] = width*1e12
  let k = k + 1
end
let on_p_run4_ps = on_all[0]
print on_p_run4_ps
let on_p_run12_ps = on_all[1]
print on_p_run12_ps
let on_p_run16_ps = on_all[2]
print on_p_run16_ps
let on_p_alt20_ps = on_all[3]
print on_p_alt20_ps
let on_p_alt21_ps = on_all[4]
print on_p_alt21_ps
let on_n_run4_ps = on_all[5]
print on_n_run4_ps
let on_n_run12_ps = on_all[6]
print on_n_run12_ps
let on_n_run16_ps = on_all[7]
print on_n_run16_ps
let on_n_alt20_ps = on_all[8]
print on_n_alt20_ps
let on_n_alt21_ps = on_all[9]
print on_n_alt21_ps
if vecmin(on_all) > 0
  let boost_on_min_ps = vecmin(on_all)
  let boost_on_max_ps = vecmax(on_all)
  let plateau_min_ma = vecmin(plateau)*1e3
  let plateau_max_ma = vecmax(plateau)*1e3
  print boost_on_min_ps
  print boost_on_max_ps
  print plateau_min_ma
  print plateau_max_ma
else
  echo boost current on-time not measured in every window
end

* On-time of the bit-4 switch gates at VDD/2, which the lane reads. Each toggle turns on
* the push gate (low) of one cell and the pull gate (high) of the other. Bits 20 to 22
* alternate, so the opposite toggle ends them.
let gate_starts = vector(6)
let gate_starts[0] = 570e-12
let gate_starts[1] = 1070e-12
let gate_starts[2] = 1320e-12
let gate_starts[3] = 1570e-12
let gate_starts[4] = 1632.5e-12
let gate_starts[5] = 1695e-12
let from_tp = vector(6)
let from_tp[0] = 1
let from_tp[1] = 0
let from_tp[2] = 1
let from_tp[3] = 0
let from_tp[4] = 1
let from_tp[5] = 0
let gate_p = vector(6)
let gate_n = vector(6)
let k = 0
while k < 6
  let gate_from = gate_starts[k]
  let gate_width_p = -1
  let gate_width_n = -1
  if from_tp[k] = 1
    meas tran gate_width_p trig v(xboostp_full.push_switch_gate4) val=$&vmid fall=1 td=$&gate_from targ v(xboostp_full.push_switch_gate4) val=$&vmid rise=1 td=$&gate_from
    meas tran gate_width_n trig v(xboostn_full.pull_switch_gate4) val=$&vmid rise=1 td=$&gate_from targ v(xboostn_full.pull_switch_gate4) val=$&vmid fall=1 td=$&gate_from
  else
    meas tran gate_width_p trig v(xboostp_full.pull_switch_gate4) val=$&vmid rise=1 td=$&gate_from targ v(xboostp_full.pull_switch_gate4) val=$&vmid fall=1 td=$&gate_from
    meas tran gate_width_n trig v(xboostn_full.push_switch_gate4) val=$&vmid fall=1 td=$&gate_from targ v(xboostn_full.push_switch_gate4) val=$&vmid rise=1 td=$&gate_from
  end
  let gate_p[k] = gate_width_p*1e12
  let gate_n[k] = gate_width_n*1e12
  let k = k + 1
end
let gate_p_push4_ps = gate_p[0]
let gate_p_pull12_ps = gate_p[1]
let gate_p_push16_ps = gate_p[2]
let gate_p_pull20_ps = gate_p[3]
let gate_p_push21_ps = gate_p[4]
let gate_p_pull22_ps = gate_p[5]
let gate_n_pull4_ps = gate_n[0]
let gate_n_push12_ps = gate_n[1]
let gate_n_pull16_ps = gate_n[2]
let gate_n_push20_ps = gate_n[3]
let gate_n_pull21_ps = gate_n[4]
let gate_n_push22_ps = gate_n[5]
print gate_p_push4_ps
print gate_p_pull12_ps
print gate_p_push16_ps
print gate_p_pull20_ps
print gate_p_push21_ps
print gate_p_pull22_ps
print gate_n_pull4_ps
print gate_n_push12_ps
print gate_n_pull16_ps
print gate_n_push20_ps
print gate_n_pull21_ps
print gate_n_push22_ps
let gate_all = vector(12)
let gate_alternating = vector(6)
let k = 0
while k < 6
  let gate_all[k] = gate_p[k]
  let gate_all[k+6] = gate_n[k]
  let k = k + 1
end
let gate_alternating[0] = gate_p[3]
let gate_alternating[1] = gate_p[4]
let gate_alternating[2] = gate_p[5]
let gate_alternating[3] = gate_n[3]
let gate_alternating[4] = gate_n[4]
let gate_alternating[5] = gate_n[5]
* a measurement that failed keeps its last value, so each one starts at -1
if vecmin(gate_all) > 0
  let gate_on_min_ps = vecmin(gate_all)
  let gate_on_max_ps = vecmax(gate_all)
  let gate_alt_min_ps = vecmin(gate_alternating)
  let gate_alt_max_ps = vecmax(gate_alternating)
  print gate_on_min_ps
  print gate_on_max_ps
  print gate_alt_min_ps
  print gate_alt_max_ps
else
  echo gate on-time not measured in every window
end

* Gap from the switch gate of the largest bit letting go to the other switch of the same
* cell turning on, alternating bits 20 to 21 and 21 to 22. Negative is an overlap.
let from20 = 1550e-12 + main_source_s - 25e-12
let from21 = from20 + ui
let from22 = from21 + ui
meas tran pull_off_20 when v(xboostp_full.pull_switch_gate4)=$&vmid fall=1 td=$&from20
meas tran push_on_21 when v(xboostp_full.push_switch_gate4)=$&vmid fall=1 td=$&from21
meas tran push_off_21 when v(xboostp_full.push_switch_gate4)=$&vmid rise=1 td=$&from21
meas tran pull_on_22 when v(xboostp_full.pull_switch_gate4)=$&vmid rise=1 td=$&from22
let gap_pull_push_ps = (push_on_21-pull_off_20)*1e12
let gap_push_pull_ps = (pull_on_22-push_off_21)*1e12
let gaps = vector(2)
let gaps[0] = gap_pull_push_ps
let gaps[1] = gap_push_pull_ps
let boost_gap_min_ps = vecmin(gaps)
print gap_pull_push_ps
print gap_push_pull_ps
print boost_gap_min_ps

* batch mode would run the .tran a second time after this block
quit
.endc

.end
