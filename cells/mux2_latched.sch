v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -380 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -360 0 0 {name=p3 lab=ck}
C {devices/ipin.sym} -400 -340 0 0 {name=p4 lab=ckb}
C {devices/ipin.sym} -400 -320 0 0 {name=p5 lab=d0}
C {devices/ipin.sym} -400 -300 0 0 {name=p6 lab=d1}
C {devices/opin.sym} -400 -280 0 0 {name=p7 lab=q}
T {8:4 mux slice with hold latch} -400 -540 0 0 0.3 0.3 {}
T {latch} 0 -380 0 0 0.3 0.3 {}
C {prim/pfet.sym} 0 -300 0 0 {name=Nlin_pdata model=pmos_rvt nfin=2}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l2 lab=d1}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l3 lab=lin_up}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l4 lab=vdd}
T {2 fins: 1 fin left the latch setup sensitive to ck/ckb skew} 70 -310 0 0 0.2 0.2 {}
C {prim/pfet.sym} 0 -200 0 0 {name=Nlin_pclk model=pmos_rvt nfin=2}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l5 lab=lin_up}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l6 lab=ckb}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l7 lab=latch_b}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l8 lab=vdd}
C {prim/nfet.sym} 0 -100 0 0 {name=Nlin_nclk model=nmos_rvt nfin=2}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l9 lab=latch_b}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l10 lab=ck}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l11 lab=lin_dn}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l12 lab=vss}
C {prim/nfet.sym} 0 0 0 0 {name=Nlin_ndata model=nmos_rvt nfin=2}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l13 lab=lin_dn}
C {devices/lab_pin.sym} -20 0 0 0 {name=l14 lab=d1}
C {devices/lab_pin.sym} 20 30 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 20 0 0 1 {name=l16 lab=vss}
C {prim/pfet.sym} 320 -300 0 0 {name=Nfb_pdata model=pmos_rvt nfin=1}
C {devices/lab_pin.sym} 340 -330 0 1 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 300 -300 0 0 {name=l18 lab=latch}
C {devices/lab_pin.sym} 340 -270 0 1 {name=l19 lab=fb_up}
C {devices/lab_pin.sym} 340 -300 0 1 {name=l20 lab=vdd}
T {1 fin: keeper, on while ck is low} 390 -310 0 0 0.2 0.2 {}
C {prim/pfet.sym} 320 -200 0 0 {name=Nfb_pclk model=pmos_rvt nfin=1}
C {devices/lab_pin.sym} 340 -230 0 1 {name=l21 lab=fb_up}
C {devices/lab_pin.sym} 300 -200 0 0 {name=l22 lab=ck}
C {devices/lab_pin.sym} 340 -170 0 1 {name=l23 lab=latch_b}
C {devices/lab_pin.sym} 340 -200 0 1 {name=l24 lab=vdd}
C {prim/nfet.sym} 320 -100 0 0 {name=Nfb_nclk model=nmos_rvt nfin=1}
C {devices/lab_pin.sym} 340 -130 0 1 {name=l25 lab=latch_b}
C {devices/lab_pin.sym} 300 -100 0 0 {name=l26 lab=ckb}
C {devices/lab_pin.sym} 340 -70 0 1 {name=l27 lab=fb_dn}
C {devices/lab_pin.sym} 340 -100 0 1 {name=l28 lab=vss}
C {prim/nfet.sym} 320 0 0 0 {name=Nfb_ndata model=nmos_rvt nfin=1}
C {devices/lab_pin.sym} 340 -30 0 1 {name=l29 lab=fb_dn}
C {devices/lab_pin.sym} 300 0 0 0 {name=l30 lab=latch}
C {devices/lab_pin.sym} 340 30 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 340 0 0 1 {name=l32 lab=vss}
C {prim/pfet.sym} 640 -300 0 0 {name=Nkeep_p model=pmos_rvt nfin=2}
C {devices/lab_pin.sym} 660 -330 0 1 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 620 -300 0 0 {name=l34 lab=latch_b}
C {devices/lab_pin.sym} 660 -270 0 1 {name=l35 lab=latch}
C {devices/lab_pin.sym} 660 -300 0 1 {name=l36 lab=vdd}
T {2 fins: latch must follow latch_b before the keeper closes} 710 -310 0 0 0.2 0.2 {}
C {prim/nfet.sym} 640 -200 0 0 {name=Nkeep_n model=nmos_rvt nfin=2}
C {devices/lab_pin.sym} 660 -230 0 1 {name=l37 lab=latch}
C {devices/lab_pin.sym} 620 -200 0 0 {name=l38 lab=latch_b}
C {devices/lab_pin.sym} 660 -170 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 660 -200 0 1 {name=l40 lab=vss}
T {select} 960 -380 0 0 0.3 0.3 {}
C {prim/pfet.sym} 960 -300 0 0 {name=Nsel0_pdata model=pmos_rvt nfin=2}
C {devices/lab_pin.sym} 980 -330 0 1 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 940 -300 0 0 {name=l42 lab=d0}
C {devices/lab_pin.sym} 980 -270 0 1 {name=l43 lab=sel0_up}
C {devices/lab_pin.sym} 980 -300 0 1 {name=l44 lab=vdd}
T {2 fins: d0 to q in 26 ps at tt} 1030 -310 0 0 0.2 0.2 {}
C {prim/pfet.sym} 960 -200 0 0 {name=Nsel0_pclk model=pmos_rvt nfin=2}
C {devices/lab_pin.sym} 980 -230 0 1 {name=l45 lab=sel0_up}
C {devices/lab_pin.sym} 940 -200 0 0 {name=l46 lab=ckb}
C {devices/lab_pin.sym} 980 -170 0 1 {name=l47 lab=q_b}
C {devices/lab_pin.sym} 980 -200 0 1 {name=l48 lab=vdd}
C {prim/nfet.sym} 960 -100 0 0 {name=Nsel0_nclk model=nmos_rvt nfin=2}
C {devices/lab_pin.sym} 980 -130 0 1 {name=l49 lab=q_b}
C {devices/lab_pin.sym} 940 -100 0 0 {name=l50 lab=ck}
C {devices/lab_pin.sym} 980 -70 0 1 {name=l51 lab=sel0_dn}
C {devices/lab_pin.sym} 980 -100 0 1 {name=l52 lab=vss}
C {prim/nfet.sym} 960 0 0 0 {name=Nsel0_ndata model=nmos_rvt nfin=2}
C {devices/lab_pin.sym} 980 -30 0 1 {name=l53 lab=sel0_dn}
C {devices/lab_pin.sym} 940 0 0 0 {name=l54 lab=d0}
C {devices/lab_pin.sym} 980 30 0 1 {name=l55 lab=vss}
C {devices/lab_pin.sym} 980 0 0 1 {name=l56 lab=vss}
C {prim/pfet.sym} 1280 -300 0 0 {name=Nsel1_pdata model=pmos_rvt nfin=2}
C {devices/lab_pin.sym} 1300 -330 0 1 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 1260 -300 0 0 {name=l58 lab=latch}
C {devices/lab_pin.sym} 1300 -270 0 1 {name=l59 lab=sel1_up}
C {devices/lab_pin.sym} 1300 -300 0 1 {name=l60 lab=vdd}
C {prim/pfet.sym} 1280 -200 0 0 {name=Nsel1_pclk model=pmos_rvt nfin=2}
C {devices/lab_pin.sym} 1300 -230 0 1 {name=l61 lab=sel1_up}
C {devices/lab_pin.sym} 1260 -200 0 0 {name=l62 lab=ck}
C {devices/lab_pin.sym} 1300 -170 0 1 {name=l63 lab=q_b}
C {devices/lab_pin.sym} 1300 -200 0 1 {name=l64 lab=vdd}
C {prim/nfet.sym} 1280 -100 0 0 {name=Nsel1_nclk model=nmos_rvt nfin=2}
C {devices/lab_pin.sym} 1300 -130 0 1 {name=l65 lab=q_b}
C {devices/lab_pin.sym} 1260 -100 0 0 {name=l66 lab=ckb}
C {devices/lab_pin.sym} 1300 -70 0 1 {name=l67 lab=sel1_dn}
C {devices/lab_pin.sym} 1300 -100 0 1 {name=l68 lab=vss}
C {prim/nfet.sym} 1280 0 0 0 {name=Nsel1_ndata model=nmos_rvt nfin=2}
C {devices/lab_pin.sym} 1300 -30 0 1 {name=l69 lab=sel1_dn}
C {devices/lab_pin.sym} 1260 0 0 0 {name=l70 lab=latch}
C {devices/lab_pin.sym} 1300 30 0 1 {name=l71 lab=vss}
C {devices/lab_pin.sym} 1300 0 0 1 {name=l72 lab=vss}
C {prim/pfet.sym} 1600 -300 0 0 {name=Nout_p model=pmos_rvt nfin=3}
C {devices/lab_pin.sym} 1620 -330 0 1 {name=l73 lab=vdd}
C {devices/lab_pin.sym} 1580 -300 0 0 {name=l74 lab=q_b}
C {devices/lab_pin.sym} 1620 -270 0 1 {name=l75 lab=q}
C {devices/lab_pin.sym} 1620 -300 0 1 {name=l76 lab=vdd}
T {3 fins: drives the rz_flop input pair and inverter} 1670 -310 0 0 0.2 0.2 {}
C {prim/nfet.sym} 1600 -200 0 0 {name=Nout_n model=nmos_rvt nfin=3}
C {devices/lab_pin.sym} 1620 -230 0 1 {name=l77 lab=q}
C {devices/lab_pin.sym} 1580 -200 0 0 {name=l78 lab=q_b}
C {devices/lab_pin.sym} 1620 -170 0 1 {name=l79 lab=vss}
C {devices/lab_pin.sym} 1620 -200 0 1 {name=l80 lab=vss}
T {Clocked devices sit next to the output node of each tri-state to limit charge sharing.
When ck and ckb overlap, both tri-states of a pair can only pull the same way, so a few ps of skew only moves an edge.} 0 120 0 0 0.2 0.2 {}
C {prim/wire.sym} 0 300 0 0 {name=Cw_lin_up}
C {devices/lab_pin.sym} 0 270 0 1 {name=l81 lab=lin_up}
C {devices/lab_pin.sym} 0 330 0 1 {name=l82 lab=vss}
C {prim/wire.sym} 80 300 0 0 {name=Cw_lin_dn}
C {devices/lab_pin.sym} 80 270 0 1 {name=l83 lab=lin_dn}
C {devices/lab_pin.sym} 80 330 0 1 {name=l84 lab=vss}
C {prim/wire.sym} 160 300 0 0 {name=Cw_fb_up}
C {devices/lab_pin.sym} 160 270 0 1 {name=l85 lab=fb_up}
C {devices/lab_pin.sym} 160 330 0 1 {name=l86 lab=vss}
C {prim/wire.sym} 240 300 0 0 {name=Cw_fb_dn}
C {devices/lab_pin.sym} 240 270 0 1 {name=l87 lab=fb_dn}
C {devices/lab_pin.sym} 240 330 0 1 {name=l88 lab=vss}
C {prim/wire.sym} 320 300 0 0 {name=Cw_latch_b}
C {devices/lab_pin.sym} 320 270 0 1 {name=l89 lab=latch_b}
C {devices/lab_pin.sym} 320 330 0 1 {name=l90 lab=vss}
C {prim/wire.sym} 400 300 0 0 {name=Cw_latch}
C {devices/lab_pin.sym} 400 270 0 1 {name=l91 lab=latch}
C {devices/lab_pin.sym} 400 330 0 1 {name=l92 lab=vss}
C {prim/wire.sym} 480 300 0 0 {name=Cw_sel0_up}
C {devices/lab_pin.sym} 480 270 0 1 {name=l93 lab=sel0_up}
C {devices/lab_pin.sym} 480 330 0 1 {name=l94 lab=vss}
C {prim/wire.sym} 560 300 0 0 {name=Cw_sel0_dn}
C {devices/lab_pin.sym} 560 270 0 1 {name=l95 lab=sel0_dn}
C {devices/lab_pin.sym} 560 330 0 1 {name=l96 lab=vss}
C {prim/wire.sym} 640 300 0 0 {name=Cw_sel1_up}
C {devices/lab_pin.sym} 640 270 0 1 {name=l97 lab=sel1_up}
C {devices/lab_pin.sym} 640 330 0 1 {name=l98 lab=vss}
C {prim/wire.sym} 720 300 0 0 {name=Cw_sel1_dn}
C {devices/lab_pin.sym} 720 270 0 1 {name=l99 lab=sel1_dn}
C {devices/lab_pin.sym} 720 330 0 1 {name=l100 lab=vss}
C {prim/wire.sym} 800 300 0 0 {name=Cw_q_b}
C {devices/lab_pin.sym} 800 270 0 1 {name=l101 lab=q_b}
C {devices/lab_pin.sym} 800 330 0 1 {name=l102 lab=vss}
C {prim/wire.sym} 880 300 0 0 {name=Cw_q}
C {devices/lab_pin.sym} 880 270 0 1 {name=l103 lab=q}
C {devices/lab_pin.sym} 880 330 0 1 {name=l104 lab=vss}
