boost_bias: live and replica bias lines through a swap of the two branches

* live codes 15/13 on bcal_p/bcal_n, search codes 6/6 on rep_bcal_p/rep_bcal_n
.func bit(code,k) {vdd*(floor(code/pow(2,k))-2*floor(code/pow(2,k+1)))}
.param live_p=15 live_n=13 search_p=6 search_n=6

vdd vdd 0 {vdd}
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

xbias vdd 0 bcalp0 bcalp1 bcalp2 bcalp3 bcalp4 bcaln0 bcaln1 bcaln2 bcaln3 bcaln4 veqp veqn
+ repp0 repp1 repp2 repp3 repp4 repn0 repn1 repn2 repn3 repn4 bias_swap rep_veqp rep_veqn boost_bias

* live lines into a boost cell at full code with its toggles idle, pad on a 50 ohm termination
xboost vdd 0 0 0 veqp veqn vdd vdd vdd vdd vdd pad boost_cell
rterm pad mid 50
vmid mid 0 {vdd/2}

* replica lines into zcal_replica in the push step at the typical codes 83/81
xrep vdd 0 vdd 0 0 vdd vdd vdd 0 0 vdd 0 vdd vdd 0 0 0 vdd 0 vdd
+ rep_veqp rep_veqn tap_high tap_mid tap_low rext inp inn rep_node zcal_replica
rrext rext 0 {rext*(1+rextdev)}
xdiv vdd 0 vdd tap_high tap_mid tap_low ref_divider

* bias lines near their levels to start Newton, which lost the ff operating point from zero
.nodeset v(veqp)=0.35 v(veqn)=0.35 v(rep_veqp)=0.37 v(rep_veqn)=0.34
.nodeset v(xbias.vp_a)=0.35 v(xbias.vn_a)=0.35 v(xbias.vp_b)=0.37 v(xbias.vn_b)=0.34

.tran 5p 12n

* live lines keep the live code across the swap, replica lines the search code
.meas tran veqp_before_v find v(veqp) at=1.9n
.meas tran veqp_after_v find v(veqp) at=11.9n
.meas tran veqn_before_v find v(veqn) at=1.9n
.meas tran veqn_after_v find v(veqn) at=11.9n
.meas tran rep_veqp_before_v find v(rep_veqp) at=1.9n
.meas tran rep_veqp_after_v find v(rep_veqp) at=11.9n
.meas tran rep_veqn_before_v find v(rep_veqn) at=1.9n
.meas tran rep_veqn_after_v find v(rep_veqn) at=11.9n
.meas tran veqp_shift_mv param='1000*(veqp_after_v-veqp_before_v)'
.meas tran veqn_shift_mv param='1000*(veqn_after_v-veqn_before_v)'

* largest excursion of the live lines during the swap
.meas tran veqp_max max v(veqp) from=2n to=12n
.meas tran veqp_min min v(veqp) from=2n to=12n
.meas tran veqn_max max v(veqn) from=2n to=12n
.meas tran veqn_min min v(veqn) from=2n to=12n
.meas tran veqp_swing_mv param='1000*max(veqp_max-veqp_before_v,veqp_before_v-veqp_min)'
.meas tran veqn_swing_mv param='1000*max(veqn_max-veqn_before_v,veqn_before_v-veqn_min)'

* push replica node before and after
.meas tran push_node_before_v find v(rep_node) at=1.9n
.meas tran push_node_after_v find v(rep_node) at=11.9n

.end
