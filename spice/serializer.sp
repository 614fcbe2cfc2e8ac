* toggling serialiser: 8:4 mux, RZ aligner, toggle generator, SR latch
.subckt serializer vdd vss d0 d1 d2 d3 d4 d5 d6 d7 ck2 ck2b ck4_0 ck4_90 ck4_180 ck4_270
+ sp sn tp tn

* local clock buffers
xbuf_ck2 vdd vss ck2 ck2_l clkbuf
xbuf_ck2b vdd vss ck2b ck2b_l clkbuf
xbuf_ck4_0 vdd vss ck4_0 ck4_0_l clkbuf
xbuf_ck4_90 vdd vss ck4_90 ck4_90_l clkbuf
xbuf_ck4_180 vdd vss ck4_180 ck4_180_l clkbuf
xbuf_ck4_270 vdd vss ck4_270 ck4_270_l clkbuf

* 8:4 mux, slice k serves d[k] and d[k+4]
xmux0 vdd vss ck2_l ck2b_l d0 d4 q0 mux2_latched
xmux1 vdd vss ck2_l ck2b_l d1 d5 q1 mux2_latched
xmux2 vdd vss ck2_l ck2b_l d2 d6 q2 mux2_latched
xmux3 vdd vss ck2_l ck2b_l d3 d7 q3 mux2_latched

* RZ aligner on the four ck4 phases
xrz0 vdd vss ck4_0_l q0 rzp0 rzn0 rz_flop
xrz1 vdd vss ck4_90_l q1 rzp1 rzn1 rz_flop
xrz2 vdd vss ck4_180_l q2 rzp2 rzn2 rz_flop
xrz3 vdd vss ck4_270_l q3 rzp3 rzn3 rz_flop

xtoggle vdd vss rzp0 rzp1 rzp2 rzp3 rzn0 rzn1 rzn2 rzn3 tp tn toggle_gen
xlatch vdd vss tp tn sp sn sr_latch

* routing between blocks
cw_ck2 ck2_l vss {cwire*wirescale*cscale}
cw_ck2b ck2b_l vss {cwire*wirescale*cscale}
cw_ck4_0 ck4_0_l vss {cwire*wirescale*cscale}
cw_ck4_90 ck4_90_l vss {cwire*wirescale*cscale}
cw_ck4_180 ck4_180_l vss {cwire*wirescale*cscale}
cw_ck4_270 ck4_270_l vss {cwire*wirescale*cscale}
cw_q0 q0 vss {cwire*wirescale*cscale}
cw_q1 q1 vss {cwire*wirescale*cscale}
cw_q2 q2 vss {cwire*wirescale*cscale}
cw_q3 q3 vss {cwire*wirescale*cscale}
cw_rzp0 rzp0 vss {cwire*wirescale*cscale}
cw_rzp1 rzp1 vss {cwire*wirescale*cscale}
cw_rzp2 rzp2 vss {cwire*wirescale*cscale}
cw_rzp3 rzp3 vss {cwire*wirescale*cscale}
cw_rzn0 rzn0 vss {cwire*wirescale*cscale}
cw_rzn1 rzn1 vss {cwire*wirescale*cscale}
cw_rzn2 rzn2 vss {cwire*wirescale*cscale}
cw_rzn3 rzn3 vss {cwire*wirescale*cscale}
cw_tp tp vss {cwire*wirescale*cscale}
cw_tn tn vss {cwire*wirescale*cscale}
cw_sp sp vss {cwire*wirescale*cscale}
cw_sn sn vss {cwire*wirescale*cscale}
.ends serializer
