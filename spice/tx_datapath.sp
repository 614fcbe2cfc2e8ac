* data path of the slice: serialiser, SST driver, current boost and its bias
.subckt tx_datapath vdd vss d0 d1 d2 d3 d4 d5 d6 d7 ck2 ck2b ck4_0 ck4_90 ck4_180 ck4_270
+ pcode0 pcode1 pcode2 pcode3 pcode4 pcode5 pcode6
+ ncode0 ncode1 ncode2 ncode3 ncode4 ncode5 ncode6
+ boost0 boost1 boost2 boost3 boost4
+ bcalp0 bcalp1 bcalp2 bcalp3 bcalp4 bcaln0 bcaln1 bcaln2 bcaln3 bcaln4
+ txp txn
+ rep_bcalp0 rep_bcalp1 rep_bcalp2 rep_bcalp3 rep_bcalp4 rep_bcaln0 rep_bcaln1 rep_bcaln2 rep_bcaln3 rep_bcaln4
+ bias_swap rep_veqp rep_veqn cal_en

xser vdd vss d0 d1 d2 d3 d4 d5 d6 d7 ck2 ck2b ck4_0 ck4_90 ck4_180 ck4_270 sp sn tp tn serializer

xdrv vdd vss sp sn pcode0 pcode1 pcode2 pcode3 pcode4 pcode5 pcode6
+ ncode0 ncode1 ncode2 ncode3 ncode4 ncode5 ncode6 txp txn tx_driver

* boost: tp pushes txp and pulls txn, tn the reverse
xboostp vdd vss tp tn veqp veqn boost0 boost1 boost2 boost3 boost4 txp boost_cell
xboostn vdd vss tn tp veqp veqn boost0 boost1 boost2 boost3 boost4 txn boost_cell

* both bias branches stay, because the idle one still loads veqp and veqn through its switches.
* The idle one is powered only while cal_en is high.
xbias vdd vss bcalp0 bcalp1 bcalp2 bcalp3 bcalp4 bcaln0 bcaln1 bcaln2 bcaln3 bcaln4
+ veqp veqn rep_bcalp0 rep_bcalp1 rep_bcalp2 rep_bcalp3 rep_bcalp4
+ rep_bcaln0 rep_bcaln1 rep_bcaln2 rep_bcaln3 rep_bcaln4 bias_swap rep_veqp rep_veqn cal_en boost_bias

cw_veqp veqp vss {cwire*wirescale*cscale}
cw_veqn veqn vss {cwire*wirescale*cscale}
cw_rep_veqp rep_veqp vss {cwire*wirescale*cscale}
cw_rep_veqn rep_veqn vss {cwire*wirescale*cscale}
.ends tx_datapath
