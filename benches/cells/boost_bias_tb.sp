boost_bias: live and replica bias lines through a swap of the two branches

* live codes 15/13 on bcal_p/bcal_n, search codes 6/6 on rep_bcal_p/rep_bcal_n
.func bit(code,k) {vdd*(floor(code/pow(2,k))-2*floor(code/pow(2,k+1)))}
.param live_p=15 live_n=13 search_p=6 search_n=6

vdd vdd 0 {vdd}
* boost_bias on a supply of its own, to read its current
vddbias vdd_bias 0 {vdd}
vbcalp0 bcalp0 0 {bit(live_p,0)}
vbcalp1 bcalp1 0 {bit(live_p,1)}
vbcalp2 bcalp2 0 {bit(live_p,2)}
vbcalp3 bcalp3 0 {bit(live_p,3)}
vbcalp4 bcalp4 0 {bit(live_p,4)}
vbcaln0 bcaln0 0 {bit(live_n,0)}
vbcaln1 bcaln1 0 {bit(live_n,1)}
vbcaln2 bcaln2 0 {bit(live_n,2)}
vbcaln3 bcaln3 0 {bit(live_n,3)}
vbcaln4 bcaln4 0 {bit(live_n,4)}
vrepp0 repp0 0 {bit(search_p,0)}
vrepp1 repp1 0 {bit(search_p,1)}
vrepp2 repp2 0 {bit(search_p,2)}
vrepp3 repp3 0 {bit(search_p,3)}
vrepp4 repp4 0 {bit(search_p,4)}
vrepn0 repn0 0 {bit(search_n,0)}
vrepn1 repn1 0 {bit(search_n,1)}
vrepn2 repn2 0 {bit(search_n,2)}
vrepn3 repn3 0 {bit(search_n,3)}
vrepn4 repn4 0 {bit(search_n,4)}

* bias_swap rises at 2 ns from a logic output
vswap swap_src 0 pwl(0 0 2n 0 2.02n {vdd})
rswap swap_src bias_swap {1k*rscale}
cswap bias_swap 0 {cwire*wirescale*cscale}

* cal_en falls one word clock after the swap, as the sequencer drops it, and rises again at 24 ns
vcal cal_src 0 pwl(0 {vdd} 3n {vdd} 3.02n 0 24n 0 24.02n {vdd})
rcal cal_src cal_en {1k*rscale}
ccal cal_en 0 {cwire*wirescale*cscale}

xbias vdd_bias 0 bcalp0 bcalp1 bcalp2 bcalp3 bcalp4 bcaln0 bcaln1 bcaln2 bcaln3 bcaln4 veqp veqn
+ repp0 repp1 repp2 repp3 repp4 repn0 repn1 repn2 repn3 repn4 bias_swap rep_veqp rep_veqn cal_en boost_bias

* live lines into a boost cell at full code with its toggles idle, pad on a 50 ohm termination
xboost vdd 0 0 0 veqp veqn vdd vdd vdd vdd vdd pad boost_cell
rterm pad mid 50
vmid mid 0 {vdd/2}

* replica lines into zcal_replica in the push step at the typical codes 83/81
xrep vdd 0 cal_en 0 0 vdd vdd vdd 0 0 vdd 0 vdd vdd 0 0 0 vdd 0 vdd
+ rep_veqp rep_veqn tap_high tap_mid tap_low rext inp inn rep_node zcal_replica
rrext rext 0 {rext*(1+rextdev)}
xdiv vdd 0 vdd tap_high tap_mid tap_low ref_divider

* bias lines near their levels to start Newton, which lost the ff operating point from zero
.nodeset v(veqp)=0.35 v(veqn)=0.35 v(rep_veqp)=0.37 v(rep_veqn)=0.34
.nodeset v(xbias.vp_a)=0.35 v(xbias.vn_a)=0.35 v(xbias.vp_b)=0.37 v(xbias.vn_b)=0.34

.tran 5p 40n

* live lines keep the live code across the swap and the fall of cal_en, replica lines the search code
.meas tran veqp_before_v find v(veqp) at=1.9n
.meas tran veqp_after_v find v(veqp) at=11.9n
.meas tran veqn_before_v find v(veqn) at=1.9n
.meas tran veqn_after_v find v(veqn) at=11.9n
.meas tran rep_veqp_before_v find v(rep_veqp) at=1.9n
.meas tran rep_veqp_after_v find v(rep_veqp) at=39.9n
.meas tran rep_veqn_before_v find v(rep_veqn) at=1.9n
.meas tran rep_veqn_after_v find v(rep_veqn) at=39.9n
.meas tran veqp_shift_mv param='1000*(veqp_after_v-veqp_before_v)'
.meas tran veqn_shift_mv param='1000*(veqn_after_v-veqn_before_v)'

* live lines with the idle branch off, 21 ns after cal_en fell, against both branches powered again
.meas tran veqp_off_v find v(veqp) at=23.9n
.meas tran veqn_off_v find v(veqn) at=23.9n
.meas tran veqp_on_v find v(veqp) at=39.9n
.meas tran veqn_on_v find v(veqn) at=39.9n
.meas tran veqp_off_uv param='1e6*(veqp_off_v-veqp_on_v)'
.meas tran veqn_off_uv param='1e6*(veqn_off_v-veqn_on_v)'

* largest excursion of the live lines during the swap
.meas tran veqp_max max v(veqp) from=2n to=12n
.meas tran veqp_min min v(veqp) from=2n to=12n
.meas tran veqn_max max v(veqn) from=2n to=12n
.meas tran veqn_min min v(veqn) from=2n to=12n
.meas tran veqp_swing_mv param='1000*max(veqp_max-veqp_before_v,veqp_before_v-veqp_min)'
.meas tran veqn_swing_mv param='1000*max(veqn_max-veqn_before_v,veqn_before_v-veqn_min)'

* and when cal_en rises again under traffic
.meas tran veqp_restart_max max v(veqp) from=24n to=40n
.meas tran veqp_restart_min min v(veqp) from=24n to=40n
.meas tran veqn_restart_max max v(veqn) from=24n to=40n
.meas tran veqn_restart_min min v(veqn) from=24n to=40n
.meas tran veqp_restart_swing_mv param='1000*max(veqp_restart_max-veqp_off_v,veqp_off_v-veqp_restart_min)'
.meas tran veqn_restart_swing_mv param='1000*max(veqn_restart_max-veqn_off_v,veqn_off_v-veqn_restart_min)'

* push replica node before the swap and once cal_en is high again
.meas tran push_node_before_v find v(rep_node) at=1.9n
.meas tran push_node_after_v find v(rep_node) at=39.9n

* boost_bias supply, both branches powered and with branch a idle and cal_en low
.meas tran supply_both_ua find par('-1e6*i(vddbias)') at=1.9n
.meas tran supply_live_ua find par('-1e6*i(vddbias)') at=23.9n
.meas tran supply_cal_ua find par('-1e6*i(vddbias)') at=39.9n

* branch current through its base and DAC resistors, which carry all of it at DC
.func push_branch_ua(vp, d0, d1, d2, d3, d4) {1e6*(vp/6.0k+(vp-d0)/9k+(vp-d1)/4.5k+(vp-d2)/2.25k+(vp-d3)/1.125k+(vp-d4)/0.5625k)/rscale}
.func pull_branch_ua(vn, d0, d1, d2, d3, d4) {1e6*((vdd-vn)/10k+(d0-vn)/9k+(d1-vn)/4.5k+(d2-vn)/2.25k+(d3-vn)/1.125k+(d4-vn)/0.5625k)/rscale}

* idle branch through its resistors, which carry all of its current at DC: b powered before
* the swap, a with cal_en low, a powered again
.meas tran idle_push_on_ua find par('push_branch_ua(v(xbias.vp_b),v(xbias.dacp0_b),v(xbias.dacp1_b),v(xbias.dacp2_b),v(xbias.dacp3_b),v(xbias.dacp4_b))') at=1.9n
.meas tran idle_pull_on_ua find par('pull_branch_ua(v(xbias.vn_b),v(xbias.dacn0_b),v(xbias.dacn1_b),v(xbias.dacn2_b),v(xbias.dacn3_b),v(xbias.dacn4_b))') at=1.9n
.meas tran idle_push_off_ua find par('push_branch_ua(v(xbias.vp_a),v(xbias.dacp0_a),v(xbias.dacp1_a),v(xbias.dacp2_a),v(xbias.dacp3_a),v(xbias.dacp4_a))') at=23.9n
.meas tran idle_pull_off_ua find par('pull_branch_ua(v(xbias.vn_a),v(xbias.dacn0_a),v(xbias.dacn1_a),v(xbias.dacn2_a),v(xbias.dacn3_a),v(xbias.dacn4_a))') at=23.9n
.meas tran idle_push_again_ua find par('push_branch_ua(v(xbias.vp_a),v(xbias.dacp0_a),v(xbias.dacp1_a),v(xbias.dacp2_a),v(xbias.dacp3_a),v(xbias.dacp4_a))') at=39.9n
.meas tran idle_pull_again_ua find par('pull_branch_ua(v(xbias.vn_a),v(xbias.dacn0_a),v(xbias.dacn1_a),v(xbias.dacn2_a),v(xbias.dacn3_a),v(xbias.dacn4_a))') at=39.9n
* live branch b after the swap, as an idle branch draws once both hold the live codes
.meas tran live_push_ua find par('push_branch_ua(v(xbias.vp_b),v(xbias.dacp0_b),v(xbias.dacp1_b),v(xbias.dacp2_b),v(xbias.dacp3_b),v(xbias.dacp4_b))') at=23.9n
.meas tran live_pull_ua find par('pull_branch_ua(v(xbias.vn_b),v(xbias.dacn0_b),v(xbias.dacn1_b),v(xbias.dacn2_b),v(xbias.dacn3_b),v(xbias.dacn4_b))') at=23.9n
.meas tran idle_on_ua param='idle_push_on_ua+idle_pull_on_ua'
.meas tran idle_off_ua param='idle_push_off_ua+idle_pull_off_ua'

* replica lines after cal_en rises at 24 ns, against their final values
.meas tran rep_veqp_2ns find v(rep_veqp) at=26n
.meas tran rep_veqn_2ns find v(rep_veqn) at=26n
.meas tran push_node_2ns find v(rep_node) at=26n
.meas tran rep_veqp_5ns find v(rep_veqp) at=29n
.meas tran rep_veqn_5ns find v(rep_veqn) at=29n
.meas tran push_node_5ns find v(rep_node) at=29n
.meas tran rep_veqp_10ns find v(rep_veqp) at=34n
.meas tran rep_veqn_10ns find v(rep_veqn) at=34n
.meas tran push_node_10ns find v(rep_node) at=34n
.meas tran rep_veqp_error_2ns_mv param='1000*(rep_veqp_2ns-rep_veqp_after_v)'
.meas tran rep_veqn_error_2ns_mv param='1000*(rep_veqn_2ns-rep_veqn_after_v)'
.meas tran push_node_error_2ns_mv param='1000*(push_node_2ns-push_node_after_v)'
.meas tran rep_veqp_error_5ns_mv param='1000*(rep_veqp_5ns-rep_veqp_after_v)'
.meas tran rep_veqn_error_5ns_mv param='1000*(rep_veqn_5ns-rep_veqn_after_v)'
.meas tran push_node_error_5ns_mv param='1000*(push_node_5ns-push_node_after_v)'
.meas tran rep_veqp_error_10ns_mv param='1000*(rep_veqp_10ns-rep_veqp_after_v)'
.meas tran rep_veqn_error_10ns_mv param='1000*(rep_veqn_10ns-rep_veqn_after_v)'
.meas tran push_node_error_10ns_mv param='1000*(push_node_10ns-push_node_after_v)'
.meas tran rep_veqp_peak_v max v(rep_veqp) from=24n to=40n
.meas tran rep_veqn_low_v min v(rep_veqn) from=24n to=40n

.end
