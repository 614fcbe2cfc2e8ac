v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -700 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -700 -380 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -700 -360 0 0 {name=p3 lab=rzp0}
C {devices/ipin.sym} -700 -340 0 0 {name=p4 lab=rzp1}
C {devices/ipin.sym} -700 -320 0 0 {name=p5 lab=rzp2}
C {devices/ipin.sym} -700 -300 0 0 {name=p6 lab=rzp3}
C {devices/ipin.sym} -700 -280 0 0 {name=p7 lab=rzn0}
C {devices/ipin.sym} -700 -260 0 0 {name=p8 lab=rzn1}
C {devices/ipin.sym} -700 -240 0 0 {name=p9 lab=rzn2}
C {devices/ipin.sym} -700 -220 0 0 {name=p10 lab=rzn3}
C {devices/opin.sym} -700 -200 0 0 {name=p11 lab=tp}
C {devices/opin.sym} -700 -180 0 0 {name=p12 lab=tn}
T {The NAND4 pull-down is split into two stacks in opposite input order. With one stack the toggle of the
bottom input must also charge the three stack nodes above it and starts 7 ps later than that of the top input.} -700 -560 0 0 0.3 0.3 {}
T {slvt throughout: the toggle drives both boost cells, and rvt gives 20 to 28 ps edges at the same input load.} -700 -480 0 0 0.3 0.3 {}
T {tp = OR over k of (rzn[k-1] AND rzp[k])} 0 -150 0 0 0.3 0.3 {}
C {prim/pfet.sym} 0 0 0 0 {name=Ntp_lateup0 model=pmos_slvt nfin=8}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=tp_nand0}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=rzp0}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {8 fins: must turn the NAND4 off before the next toggle starts} 50 -40 0 0 0.2 0.2 {}
C {prim/pfet.sym} 300 0 0 0 {name=Ntp_earlyup0 model=pmos_slvt nfin=8}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l5 lab=tp_nand0}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=rzn3}
C {devices/lab_pin.sym} 320 30 0 1 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 320 0 0 1 {name=l8 lab=vdd}
T {8 fins: ends the toggle on the reset of flop 3} 350 -40 0 0 0.2 0.2 {}
C {prim/nfet.sym} 0 150 0 0 {name=Ntp_late0 model=nmos_slvt nfin=6}
C {devices/lab_pin.sym} 20 120 0 1 {name=l9 lab=tp_nand0}
C {devices/lab_pin.sym} -20 150 0 0 {name=l10 lab=rzp0}
C {devices/lab_pin.sym} 20 180 0 1 {name=l11 lab=tp_stack0}
C {devices/lab_pin.sym} 20 150 0 1 {name=l12 lab=vss}
T {6 fins: rzp0 arrives last, so it sits at the output} 50 110 0 0 0.2 0.2 {}
C {prim/nfet.sym} 0 250 0 0 {name=Ntp_early0 model=nmos_slvt nfin=6}
C {devices/lab_pin.sym} 20 220 0 1 {name=l13 lab=tp_stack0}
C {devices/lab_pin.sym} -20 250 0 0 {name=l14 lab=rzn3}
C {devices/lab_pin.sym} 20 280 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 20 250 0 1 {name=l16 lab=vss}
T {6 fins: each rail sees 14 fins in each of two NAND2s} 50 210 0 0 0.2 0.2 {}
C {prim/wire.sym} 300 180 0 0 {name=Cw_tp_nand0}
C {devices/lab_pin.sym} 300 150 0 1 {name=l17 lab=tp_nand0}
C {devices/lab_pin.sym} 300 210 0 1 {name=l18 lab=vss}
C {prim/wire.sym} 400 180 0 0 {name=Cw_tp_stack0}
C {devices/lab_pin.sym} 400 150 0 1 {name=l19 lab=tp_stack0}
C {devices/lab_pin.sym} 400 210 0 1 {name=l20 lab=vss}
C {prim/pfet.sym} 700 0 0 0 {name=Ntp_lateup1 model=pmos_slvt nfin=8}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l21 lab=tp_nand1}
C {devices/lab_pin.sym} 680 0 0 0 {name=l22 lab=rzp1}
C {devices/lab_pin.sym} 720 30 0 1 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 720 0 0 1 {name=l24 lab=vdd}
T {8 fins: must turn the NAND4 off before the next toggle starts} 750 -40 0 0 0.2 0.2 {}
C {prim/pfet.sym} 1000 0 0 0 {name=Ntp_earlyup1 model=pmos_slvt nfin=8}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l25 lab=tp_nand1}
C {devices/lab_pin.sym} 980 0 0 0 {name=l26 lab=rzn0}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l28 lab=vdd}
T {8 fins: ends the toggle on the reset of flop 0} 1050 -40 0 0 0.2 0.2 {}
C {prim/nfet.sym} 700 150 0 0 {name=Ntp_late1 model=nmos_slvt nfin=6}
C {devices/lab_pin.sym} 720 120 0 1 {name=l29 lab=tp_nand1}
C {devices/lab_pin.sym} 680 150 0 0 {name=l30 lab=rzp1}
C {devices/lab_pin.sym} 720 180 0 1 {name=l31 lab=tp_stack1}
C {devices/lab_pin.sym} 720 150 0 1 {name=l32 lab=vss}
T {6 fins: rzp1 arrives last, so it sits at the output} 750 110 0 0 0.2 0.2 {}
C {prim/nfet.sym} 700 250 0 0 {name=Ntp_early1 model=nmos_slvt nfin=6}
C {devices/lab_pin.sym} 720 220 0 1 {name=l33 lab=tp_stack1}
C {devices/lab_pin.sym} 680 250 0 0 {name=l34 lab=rzn0}
C {devices/lab_pin.sym} 720 280 0 1 {name=l35 lab=vss}
C {devices/lab_pin.sym} 720 250 0 1 {name=l36 lab=vss}
T {6 fins: each rail sees 14 fins in each of two NAND2s} 750 210 0 0 0.2 0.2 {}
C {prim/wire.sym} 1000 180 0 0 {name=Cw_tp_nand1}
C {devices/lab_pin.sym} 1000 150 0 1 {name=l37 lab=tp_nand1}
C {devices/lab_pin.sym} 1000 210 0 1 {name=l38 lab=vss}
C {prim/wire.sym} 1100 180 0 0 {name=Cw_tp_stack1}
C {devices/lab_pin.sym} 1100 150 0 1 {name=l39 lab=tp_stack1}
C {devices/lab_pin.sym} 1100 210 0 1 {name=l40 lab=vss}
C {prim/pfet.sym} 1400 0 0 0 {name=Ntp_lateup2 model=pmos_slvt nfin=8}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l41 lab=tp_nand2}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l42 lab=rzp2}
C {devices/lab_pin.sym} 1420 30 0 1 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 1420 0 0 1 {name=l44 lab=vdd}
T {8 fins: must turn the NAND4 off before the next toggle starts} 1450 -40 0 0 0.2 0.2 {}
C {prim/pfet.sym} 1700 0 0 0 {name=Ntp_earlyup2 model=pmos_slvt nfin=8}
C {devices/lab_pin.sym} 1720 -30 0 1 {name=l45 lab=tp_nand2}
C {devices/lab_pin.sym} 1680 0 0 0 {name=l46 lab=rzn1}
C {devices/lab_pin.sym} 1720 30 0 1 {name=l47 lab=vdd}
C {devices/lab_pin.sym} 1720 0 0 1 {name=l48 lab=vdd}
T {8 fins: ends the toggle on the reset of flop 1} 1750 -40 0 0 0.2 0.2 {}
C {prim/nfet.sym} 1400 150 0 0 {name=Ntp_late2 model=nmos_slvt nfin=6}
C {devices/lab_pin.sym} 1420 120 0 1 {name=l49 lab=tp_nand2}
C {devices/lab_pin.sym} 1380 150 0 0 {name=l50 lab=rzp2}
C {devices/lab_pin.sym} 1420 180 0 1 {name=l51 lab=tp_stack2}
C {devices/lab_pin.sym} 1420 150 0 1 {name=l52 lab=vss}
T {6 fins: rzp2 arrives last, so it sits at the output} 1450 110 0 0 0.2 0.2 {}
C {prim/nfet.sym} 1400 250 0 0 {name=Ntp_early2 model=nmos_slvt nfin=6}
C {devices/lab_pin.sym} 1420 220 0 1 {name=l53 lab=tp_stack2}
C {devices/lab_pin.sym} 1380 250 0 0 {name=l54 lab=rzn1}
C {devices/lab_pin.sym} 1420 280 0 1 {name=l55 lab=vss}
C {devices/lab_pin.sym} 1420 250 0 1 {name=l56 lab=vss}
T {6 fins: each rail sees 14 fins in each of two NAND2s} 1450 210 0 0 0.2 0.2 {}
C {prim/wire.sym} 1700 180 0 0 {name=Cw_tp_nand2}
C {devices/lab_pin.sym} 1700 150 0 1 {name=l57 lab=tp_nand2}
C {devices/lab_pin.sym} 1700 210 0 1 {name=l58 lab=vss}
C {prim/wire.sym} 1800 180 0 0 {name=Cw_tp_stack2}
C {devices/lab_pin.sym} 1800 150 0 1 {name=l59 lab=tp_stack2}
C {devices/lab_pin.sym} 1800 210 0 1 {name=l60 lab=vss}
C {prim/pfet.sym} 2100 0 0 0 {name=Ntp_lateup3 model=pmos_slvt nfin=8}
C {devices/lab_pin.sym} 2120 -30 0 1 {name=l61 lab=tp_nand3}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l62 lab=rzp3}
C {devices/lab_pin.sym} 2120 30 0 1 {name=l63 lab=vdd}
C {devices/lab_pin.sym} 2120 0 0 1 {name=l64 lab=vdd}
T {8 fins: must turn the NAND4 off before the next toggle starts} 2150 -40 0 0 0.2 0.2 {}
C {prim/pfet.sym} 2400 0 0 0 {name=Ntp_earlyup3 model=pmos_slvt nfin=8}
C {devices/lab_pin.sym} 2420 -30 0 1 {name=l65 lab=tp_nand3}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l66 lab=rzn2}
C {devices/lab_pin.sym} 2420 30 0 1 {name=l67 lab=vdd}
C {devices/lab_pin.sym} 2420 0 0 1 {name=l68 lab=vdd}
T {8 fins: ends the toggle on the reset of flop 2} 2450 -40 0 0 0.2 0.2 {}
C {prim/nfet.sym} 2100 150 0 0 {name=Ntp_late3 model=nmos_slvt nfin=6}
C {devices/lab_pin.sym} 2120 120 0 1 {name=l69 lab=tp_nand3}
C {devices/lab_pin.sym} 2080 150 0 0 {name=l70 lab=rzp3}
C {devices/lab_pin.sym} 2120 180 0 1 {name=l71 lab=tp_stack3}
C {devices/lab_pin.sym} 2120 150 0 1 {name=l72 lab=vss}
T {6 fins: rzp3 arrives last, so it sits at the output} 2150 110 0 0 0.2 0.2 {}
C {prim/nfet.sym} 2100 250 0 0 {name=Ntp_early3 model=nmos_slvt nfin=6}
C {devices/lab_pin.sym} 2120 220 0 1 {name=l73 lab=tp_stack3}
C {devices/lab_pin.sym} 2080 250 0 0 {name=l74 lab=rzn2}
C {devices/lab_pin.sym} 2120 280 0 1 {name=l75 lab=vss}
C {devices/lab_pin.sym} 2120 250 0 1 {name=l76 lab=vss}
T {6 fins: each rail sees 14 fins in each of two NAND2s} 2150 210 0 0 0.2 0.2 {}
C {prim/wire.sym} 2400 180 0 0 {name=Cw_tp_nand3}
C {devices/lab_pin.sym} 2400 150 0 1 {name=l77 lab=tp_nand3}
C {devices/lab_pin.sym} 2400 210 0 1 {name=l78 lab=vss}
C {prim/wire.sym} 2500 180 0 0 {name=Cw_tp_stack3}
C {devices/lab_pin.sym} 2500 150 0 1 {name=l79 lab=tp_stack3}
C {devices/lab_pin.sym} 2500 210 0 1 {name=l80 lab=vss}
C {prim/pfet.sym} 0 550 0 0 {name=Ntp_push0 model=pmos_slvt nfin=20}
C {devices/lab_pin.sym} 20 520 0 1 {name=l81 lab=tp}
C {devices/lab_pin.sym} -20 550 0 0 {name=l82 lab=tp_nand0}
C {devices/lab_pin.sym} 20 580 0 1 {name=l83 lab=vdd}
C {devices/lab_pin.sym} 20 550 0 1 {name=l84 lab=vdd}
T {20 fins: one device lifts 155 boost fins and the latch in 16 ps} 50 510 0 0 0.2 0.2 {}
C {prim/pfet.sym} 700 550 0 0 {name=Ntp_push1 model=pmos_slvt nfin=20}
C {devices/lab_pin.sym} 720 520 0 1 {name=l85 lab=tp}
C {devices/lab_pin.sym} 680 550 0 0 {name=l86 lab=tp_nand1}
C {devices/lab_pin.sym} 720 580 0 1 {name=l87 lab=vdd}
C {devices/lab_pin.sym} 720 550 0 1 {name=l88 lab=vdd}
T {20 fins: one device lifts 155 boost fins and the latch in 16 ps} 750 510 0 0 0.2 0.2 {}
C {prim/pfet.sym} 1400 550 0 0 {name=Ntp_push2 model=pmos_slvt nfin=20}
C {devices/lab_pin.sym} 1420 520 0 1 {name=l89 lab=tp}
C {devices/lab_pin.sym} 1380 550 0 0 {name=l90 lab=tp_nand2}
C {devices/lab_pin.sym} 1420 580 0 1 {name=l91 lab=vdd}
C {devices/lab_pin.sym} 1420 550 0 1 {name=l92 lab=vdd}
T {20 fins: one device lifts 155 boost fins and the latch in 16 ps} 1450 510 0 0 0.2 0.2 {}
C {prim/pfet.sym} 2100 550 0 0 {name=Ntp_push3 model=pmos_slvt nfin=20}
C {devices/lab_pin.sym} 2120 520 0 1 {name=l93 lab=tp}
C {devices/lab_pin.sym} 2080 550 0 0 {name=l94 lab=tp_nand3}
C {devices/lab_pin.sym} 2120 580 0 1 {name=l95 lab=vdd}
C {devices/lab_pin.sym} 2120 550 0 1 {name=l96 lab=vdd}
T {20 fins: one device lifts 155 boost fins and the latch in 16 ps} 2150 510 0 0 0.2 0.2 {}
C {prim/nfet.sym} 0 700 0 0 {name=Ntp_forward0 model=nmos_slvt nfin=18}
C {devices/lab_pin.sym} 20 670 0 1 {name=l97 lab=tp}
C {devices/lab_pin.sym} -20 700 0 0 {name=l98 lab=tp_nand0}
C {devices/lab_pin.sym} 20 730 0 1 {name=l99 lab=tp_forward1}
C {devices/lab_pin.sym} 20 700 0 1 {name=l100 lab=vss}
T {18 fins: forward stack at position 0, ends the toggle ahead of the next one} 50 660 0 0 0.2 0.2 {}
C {prim/nfet.sym} 0 800 0 0 {name=Ntp_forward1 model=nmos_slvt nfin=18}
C {devices/lab_pin.sym} 20 770 0 1 {name=l101 lab=tp_forward1}
C {devices/lab_pin.sym} -20 800 0 0 {name=l102 lab=tp_nand1}
C {devices/lab_pin.sym} 20 830 0 1 {name=l103 lab=tp_forward2}
C {devices/lab_pin.sym} 20 800 0 1 {name=l104 lab=vss}
T {18 fins: forward stack at position 1, ends the toggle ahead of the next one} 50 760 0 0 0.2 0.2 {}
C {prim/nfet.sym} 0 900 0 0 {name=Ntp_forward2 model=nmos_slvt nfin=18}
C {devices/lab_pin.sym} 20 870 0 1 {name=l105 lab=tp_forward2}
C {devices/lab_pin.sym} -20 900 0 0 {name=l106 lab=tp_nand2}
C {devices/lab_pin.sym} 20 930 0 1 {name=l107 lab=tp_forward3}
C {devices/lab_pin.sym} 20 900 0 1 {name=l108 lab=vss}
T {18 fins: forward stack at position 2, ends the toggle ahead of the next one} 50 860 0 0 0.2 0.2 {}
C {prim/nfet.sym} 0 1000 0 0 {name=Ntp_forward3 model=nmos_slvt nfin=18}
C {devices/lab_pin.sym} 20 970 0 1 {name=l109 lab=tp_forward3}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l110 lab=tp_nand3}
C {devices/lab_pin.sym} 20 1030 0 1 {name=l111 lab=vss}
C {devices/lab_pin.sym} 20 1000 0 1 {name=l112 lab=vss}
T {18 fins: forward stack at position 3, ends the toggle ahead of the next one} 50 960 0 0 0.2 0.2 {}
C {prim/wire.sym} 1500 800 0 0 {name=Cw_tp_forward1}
C {devices/lab_pin.sym} 1500 770 0 1 {name=l113 lab=tp_forward1}
C {devices/lab_pin.sym} 1500 830 0 1 {name=l114 lab=vss}
C {prim/wire.sym} 1600 800 0 0 {name=Cw_tp_forward2}
C {devices/lab_pin.sym} 1600 770 0 1 {name=l115 lab=tp_forward2}
C {devices/lab_pin.sym} 1600 830 0 1 {name=l116 lab=vss}
C {prim/wire.sym} 1700 800 0 0 {name=Cw_tp_forward3}
C {devices/lab_pin.sym} 1700 770 0 1 {name=l117 lab=tp_forward3}
C {devices/lab_pin.sym} 1700 830 0 1 {name=l118 lab=vss}
C {prim/nfet.sym} 700 700 0 0 {name=Ntp_reverse3 model=nmos_slvt nfin=18}
C {devices/lab_pin.sym} 720 670 0 1 {name=l119 lab=tp}
C {devices/lab_pin.sym} 680 700 0 0 {name=l120 lab=tp_nand3}
C {devices/lab_pin.sym} 720 730 0 1 {name=l121 lab=tp_reverse1}
C {devices/lab_pin.sym} 720 700 0 1 {name=l122 lab=vss}
T {18 fins: reverse stack at position 0, ends the toggle ahead of the next one} 750 660 0 0 0.2 0.2 {}
C {prim/nfet.sym} 700 800 0 0 {name=Ntp_reverse2 model=nmos_slvt nfin=18}
C {devices/lab_pin.sym} 720 770 0 1 {name=l123 lab=tp_reverse1}
C {devices/lab_pin.sym} 680 800 0 0 {name=l124 lab=tp_nand2}
C {devices/lab_pin.sym} 720 830 0 1 {name=l125 lab=tp_reverse2}
C {devices/lab_pin.sym} 720 800 0 1 {name=l126 lab=vss}
T {18 fins: reverse stack at position 1, ends the toggle ahead of the next one} 750 760 0 0 0.2 0.2 {}
C {prim/nfet.sym} 700 900 0 0 {name=Ntp_reverse1 model=nmos_slvt nfin=18}
C {devices/lab_pin.sym} 720 870 0 1 {name=l127 lab=tp_reverse2}
C {devices/lab_pin.sym} 680 900 0 0 {name=l128 lab=tp_nand1}
C {devices/lab_pin.sym} 720 930 0 1 {name=l129 lab=tp_reverse3}
C {devices/lab_pin.sym} 720 900 0 1 {name=l130 lab=vss}
T {18 fins: reverse stack at position 2, ends the toggle ahead of the next one} 750 860 0 0 0.2 0.2 {}
C {prim/nfet.sym} 700 1000 0 0 {name=Ntp_reverse0 model=nmos_slvt nfin=18}
C {devices/lab_pin.sym} 720 970 0 1 {name=l131 lab=tp_reverse3}
C {devices/lab_pin.sym} 680 1000 0 0 {name=l132 lab=tp_nand0}
C {devices/lab_pin.sym} 720 1030 0 1 {name=l133 lab=vss}
C {devices/lab_pin.sym} 720 1000 0 1 {name=l134 lab=vss}
T {18 fins: reverse stack at position 3, ends the toggle ahead of the next one} 750 960 0 0 0.2 0.2 {}
C {prim/wire.sym} 1800 800 0 0 {name=Cw_tp_reverse1}
C {devices/lab_pin.sym} 1800 770 0 1 {name=l135 lab=tp_reverse1}
C {devices/lab_pin.sym} 1800 830 0 1 {name=l136 lab=vss}
C {prim/wire.sym} 1900 800 0 0 {name=Cw_tp_reverse2}
C {devices/lab_pin.sym} 1900 770 0 1 {name=l137 lab=tp_reverse2}
C {devices/lab_pin.sym} 1900 830 0 1 {name=l138 lab=vss}
C {prim/wire.sym} 2000 800 0 0 {name=Cw_tp_reverse3}
C {devices/lab_pin.sym} 2000 770 0 1 {name=l139 lab=tp_reverse3}
C {devices/lab_pin.sym} 2000 830 0 1 {name=l140 lab=vss}
C {prim/wire.sym} 2300 800 0 0 {name=Cw_tp}
C {devices/lab_pin.sym} 2300 770 0 1 {name=l141 lab=tp}
C {devices/lab_pin.sym} 2300 830 0 1 {name=l142 lab=vss}
T {tn = OR over k of (rzp[k-1] AND rzn[k])} 0 950 0 0 0.3 0.3 {}
C {prim/pfet.sym} 0 1100 0 0 {name=Ntn_lateup0 model=pmos_slvt nfin=8}
C {devices/lab_pin.sym} 20 1070 0 1 {name=l143 lab=tn_nand0}
C {devices/lab_pin.sym} -20 1100 0 0 {name=l144 lab=rzn0}
C {devices/lab_pin.sym} 20 1130 0 1 {name=l145 lab=vdd}
C {devices/lab_pin.sym} 20 1100 0 1 {name=l146 lab=vdd}
T {8 fins: must turn the NAND4 off before the next toggle starts} 50 1060 0 0 0.2 0.2 {}
C {prim/pfet.sym} 300 1100 0 0 {name=Ntn_earlyup0 model=pmos_slvt nfin=8}
C {devices/lab_pin.sym} 320 1070 0 1 {name=l147 lab=tn_nand0}
C {devices/lab_pin.sym} 280 1100 0 0 {name=l148 lab=rzp3}
C {devices/lab_pin.sym} 320 1130 0 1 {name=l149 lab=vdd}
C {devices/lab_pin.sym} 320 1100 0 1 {name=l150 lab=vdd}
T {8 fins: ends the toggle on the reset of flop 3} 350 1060 0 0 0.2 0.2 {}
C {prim/nfet.sym} 0 1250 0 0 {name=Ntn_late0 model=nmos_slvt nfin=6}
C {devices/lab_pin.sym} 20 1220 0 1 {name=l151 lab=tn_nand0}
C {devices/lab_pin.sym} -20 1250 0 0 {name=l152 lab=rzn0}
C {devices/lab_pin.sym} 20 1280 0 1 {name=l153 lab=tn_stack0}
C {devices/lab_pin.sym} 20 1250 0 1 {name=l154 lab=vss}
T {6 fins: rzn0 arrives last, so it sits at the output} 50 1210 0 0 0.2 0.2 {}
C {prim/nfet.sym} 0 1350 0 0 {name=Ntn_early0 model=nmos_slvt nfin=6}
C {devices/lab_pin.sym} 20 1320 0 1 {name=l155 lab=tn_stack0}
C {devices/lab_pin.sym} -20 1350 0 0 {name=l156 lab=rzp3}
C {devices/lab_pin.sym} 20 1380 0 1 {name=l157 lab=vss}
C {devices/lab_pin.sym} 20 1350 0 1 {name=l158 lab=vss}
T {6 fins: each rail sees 14 fins in each of two NAND2s} 50 1310 0 0 0.2 0.2 {}
C {prim/wire.sym} 300 1280 0 0 {name=Cw_tn_nand0}
C {devices/lab_pin.sym} 300 1250 0 1 {name=l159 lab=tn_nand0}
C {devices/lab_pin.sym} 300 1310 0 1 {name=l160 lab=vss}
C {prim/wire.sym} 400 1280 0 0 {name=Cw_tn_stack0}
C {devices/lab_pin.sym} 400 1250 0 1 {name=l161 lab=tn_stack0}
C {devices/lab_pin.sym} 400 1310 0 1 {name=l162 lab=vss}
C {prim/pfet.sym} 700 1100 0 0 {name=Ntn_lateup1 model=pmos_slvt nfin=8}
C {devices/lab_pin.sym} 720 1070 0 1 {name=l163 lab=tn_nand1}
C {devices/lab_pin.sym} 680 1100 0 0 {name=l164 lab=rzn1}
C {devices/lab_pin.sym} 720 1130 0 1 {name=l165 lab=vdd}
C {devices/lab_pin.sym} 720 1100 0 1 {name=l166 lab=vdd}
T {8 fins: must turn the NAND4 off before the next toggle starts} 750 1060 0 0 0.2 0.2 {}
C {prim/pfet.sym} 1000 1100 0 0 {name=Ntn_earlyup1 model=pmos_slvt nfin=8}
C {devices/lab_pin.sym} 1020 1070 0 1 {name=l167 lab=tn_nand1}
C {devices/lab_pin.sym} 980 1100 0 0 {name=l168 lab=rzp0}
C {devices/lab_pin.sym} 1020 1130 0 1 {name=l169 lab=vdd}
C {devices/lab_pin.sym} 1020 1100 0 1 {name=l170 lab=vdd}
T {8 fins: ends the toggle on the reset of flop 0} 1050 1060 0 0 0.2 0.2 {}
C {prim/nfet.sym} 700 1250 0 0 {name=Ntn_late1 model=nmos_slvt nfin=6}
C {devices/lab_pin.sym} 720 1220 0 1 {name=l171 lab=tn_nand1}
C {devices/lab_pin.sym} 680 1250 0 0 {name=l172 lab=rzn1}
C {devices/lab_pin.sym} 720 1280 0 1 {name=l173 lab=tn_stack1}
C {devices/lab_pin.sym} 720 1250 0 1 {name=l174 lab=vss}
T {6 fins: rzn1 arrives last, so it sits at the output} 750 1210 0 0 0.2 0.2 {}
C {prim/nfet.sym} 700 1350 0 0 {name=Ntn_early1 model=nmos_slvt nfin=6}
C {devices/lab_pin.sym} 720 1320 0 1 {name=l175 lab=tn_stack1}
C {devices/lab_pin.sym} 680 1350 0 0 {name=l176 lab=rzp0}
C {devices/lab_pin.sym} 720 1380 0 1 {name=l177 lab=vss}
C {devices/lab_pin.sym} 720 1350 0 1 {name=l178 lab=vss}
T {6 fins: each rail sees 14 fins in each of two NAND2s} 750 1310 0 0 0.2 0.2 {}
C {prim/wire.sym} 1000 1280 0 0 {name=Cw_tn_nand1}
C {devices/lab_pin.sym} 1000 1250 0 1 {name=l179 lab=tn_nand1}
C {devices/lab_pin.sym} 1000 1310 0 1 {name=l180 lab=vss}
C {prim/wire.sym} 1100 1280 0 0 {name=Cw_tn_stack1}
C {devices/lab_pin.sym} 1100 1250 0 1 {name=l181 lab=tn_stack1}
C {devices/lab_pin.sym} 1100 1310 0 1 {name=l182 lab=vss}
C {prim/pfet.sym} 1400 1100 0 0 {name=Ntn_lateup2 model=pmos_slvt nfin=8}
C {devices/lab_pin.sym} 1420 1070 0 1 {name=l183 lab=tn_nand2}
C {devices/lab_pin.sym} 1380 1100 0 0 {name=l184 lab=rzn2}
C {devices/lab_pin.sym} 1420 1130 0 1 {name=l185 lab=vdd}
C {devices/lab_pin.sym} 1420 1100 0 1 {name=l186 lab=vdd}
T {8 fins: must turn the NAND4 off before the next toggle starts} 1450 1060 0 0 0.2 0.2 {}
C {prim/pfet.sym} 1700 1100 0 0 {name=Ntn_earlyup2 model=pmos_slvt nfin=8}
C {devices/lab_pin.sym} 1720 1070 0 1 {name=l187 lab=tn_nand2}
C {devices/lab_pin.sym} 1680 1100 0 0 {name=l188 lab=rzp1}
C {devices/lab_pin.sym} 1720 1130 0 1 {name=l189 lab=vdd}
C {devices/lab_pin.sym} 1720 1100 0 1 {name=l190 lab=vdd}
T {8 fins: ends the toggle on the reset of flop 1} 1750 1060 0 0 0.2 0.2 {}
C {prim/nfet.sym} 1400 1250 0 0 {name=Ntn_late2 model=nmos_slvt nfin=6}
C {devices/lab_pin.sym} 1420 1220 0 1 {name=l191 lab=tn_nand2}
C {devices/lab_pin.sym} 1380 1250 0 0 {name=l192 lab=rzn2}
C {devices/lab_pin.sym} 1420 1280 0 1 {name=l193 lab=tn_stack2}
C {devices/lab_pin.sym} 1420 1250 0 1 {name=l194 lab=vss}
T {6 fins: rzn2 arrives last, so it sits at the output} 1450 1210 0 0 0.2 0.2 {}
C {prim/nfet.sym} 1400 1350 0 0 {name=Ntn_early2 model=nmos_slvt nfin=6}
C {devices/lab_pin.sym} 1420 1320 0 1 {name=l195 lab=tn_stack2}
C {devices/lab_pin.sym} 1380 1350 0 0 {name=l196 lab=rzp1}
C {devices/lab_pin.sym} 1420 1380 0 1 {name=l197 lab=vss}
C {devices/lab_pin.sym} 1420 1350 0 1 {name=l198 lab=vss}
T {6 fins: each rail sees 14 fins in each of two NAND2s} 1450 1310 0 0 0.2 0.2 {}
C {prim/wire.sym} 1700 1280 0 0 {name=Cw_tn_nand2}
C {devices/lab_pin.sym} 1700 1250 0 1 {name=l199 lab=tn_nand2}
C {devices/lab_pin.sym} 1700 1310 0 1 {name=l200 lab=vss}
C {prim/wire.sym} 1800 1280 0 0 {name=Cw_tn_stack2}
C {devices/lab_pin.sym} 1800 1250 0 1 {name=l201 lab=tn_stack2}
C {devices/lab_pin.sym} 1800 1310 0 1 {name=l202 lab=vss}
C {prim/pfet.sym} 2100 1100 0 0 {name=Ntn_lateup3 model=pmos_slvt nfin=8}
C {devices/lab_pin.sym} 2120 1070 0 1 {name=l203 lab=tn_nand3}
C {devices/lab_pin.sym} 2080 1100 0 0 {name=l204 lab=rzn3}
C {devices/lab_pin.sym} 2120 1130 0 1 {name=l205 lab=vdd}
C {devices/lab_pin.sym} 2120 1100 0 1 {name=l206 lab=vdd}
T {8 fins: must turn the NAND4 off before the next toggle starts} 2150 1060 0 0 0.2 0.2 {}
C {prim/pfet.sym} 2400 1100 0 0 {name=Ntn_earlyup3 model=pmos_slvt nfin=8}
C {devices/lab_pin.sym} 2420 1070 0 1 {name=l207 lab=tn_nand3}
C {devices/lab_pin.sym} 2380 1100 0 0 {name=l208 lab=rzp2}
C {devices/lab_pin.sym} 2420 1130 0 1 {name=l209 lab=vdd}
C {devices/lab_pin.sym} 2420 1100 0 1 {name=l210 lab=vdd}
T {8 fins: ends the toggle on the reset of flop 2} 2450 1060 0 0 0.2 0.2 {}
C {prim/nfet.sym} 2100 1250 0 0 {name=Ntn_late3 model=nmos_slvt nfin=6}
C {devices/lab_pin.sym} 2120 1220 0 1 {name=l211 lab=tn_nand3}
C {devices/lab_pin.sym} 2080 1250 0 0 {name=l212 lab=rzn3}
C {devices/lab_pin.sym} 2120 1280 0 1 {name=l213 lab=tn_stack3}
C {devices/lab_pin.sym} 2120 1250 0 1 {name=l214 lab=vss}
T {6 fins: rzn3 arrives last, so it sits at the output} 2150 1210 0 0 0.2 0.2 {}
C {prim/nfet.sym} 2100 1350 0 0 {name=Ntn_early3 model=nmos_slvt nfin=6}
C {devices/lab_pin.sym} 2120 1320 0 1 {name=l215 lab=tn_stack3}
C {devices/lab_pin.sym} 2080 1350 0 0 {name=l216 lab=rzp2}
C {devices/lab_pin.sym} 2120 1380 0 1 {name=l217 lab=vss}
C {devices/lab_pin.sym} 2120 1350 0 1 {name=l218 lab=vss}
T {6 fins: each rail sees 14 fins in each of two NAND2s} 2150 1310 0 0 0.2 0.2 {}
C {prim/wire.sym} 2400 1280 0 0 {name=Cw_tn_nand3}
C {devices/lab_pin.sym} 2400 1250 0 1 {name=l219 lab=tn_nand3}
C {devices/lab_pin.sym} 2400 1310 0 1 {name=l220 lab=vss}
C {prim/wire.sym} 2500 1280 0 0 {name=Cw_tn_stack3}
C {devices/lab_pin.sym} 2500 1250 0 1 {name=l221 lab=tn_stack3}
C {devices/lab_pin.sym} 2500 1310 0 1 {name=l222 lab=vss}
C {prim/pfet.sym} 0 1650 0 0 {name=Ntn_push0 model=pmos_slvt nfin=20}
C {devices/lab_pin.sym} 20 1620 0 1 {name=l223 lab=tn}
C {devices/lab_pin.sym} -20 1650 0 0 {name=l224 lab=tn_nand0}
C {devices/lab_pin.sym} 20 1680 0 1 {name=l225 lab=vdd}
C {devices/lab_pin.sym} 20 1650 0 1 {name=l226 lab=vdd}
T {20 fins: one device lifts 155 boost fins and the latch in 16 ps} 50 1610 0 0 0.2 0.2 {}
C {prim/pfet.sym} 700 1650 0 0 {name=Ntn_push1 model=pmos_slvt nfin=20}
C {devices/lab_pin.sym} 720 1620 0 1 {name=l227 lab=tn}
C {devices/lab_pin.sym} 680 1650 0 0 {name=l228 lab=tn_nand1}
C {devices/lab_pin.sym} 720 1680 0 1 {name=l229 lab=vdd}
C {devices/lab_pin.sym} 720 1650 0 1 {name=l230 lab=vdd}
T {20 fins: one device lifts 155 boost fins and the latch in 16 ps} 750 1610 0 0 0.2 0.2 {}
C {prim/pfet.sym} 1400 1650 0 0 {name=Ntn_push2 model=pmos_slvt nfin=20}
C {devices/lab_pin.sym} 1420 1620 0 1 {name=l231 lab=tn}
C {devices/lab_pin.sym} 1380 1650 0 0 {name=l232 lab=tn_nand2}
C {devices/lab_pin.sym} 1420 1680 0 1 {name=l233 lab=vdd}
C {devices/lab_pin.sym} 1420 1650 0 1 {name=l234 lab=vdd}
T {20 fins: one device lifts 155 boost fins and the latch in 16 ps} 1450 1610 0 0 0.2 0.2 {}
C {prim/pfet.sym} 2100 1650 0 0 {name=Ntn_push3 model=pmos_slvt nfin=20}
C {devices/lab_pin.sym} 2120 1620 0 1 {name=l235 lab=tn}
C {devices/lab_pin.sym} 2080 1650 0 0 {name=l236 lab=tn_nand3}
C {devices/lab_pin.sym} 2120 1680 0 1 {name=l237 lab=vdd}
C {devices/lab_pin.sym} 2120 1650 0 1 {name=l238 lab=vdd}
T {20 fins: one device lifts 155 boost fins and the latch in 16 ps} 2150 1610 0 0 0.2 0.2 {}
C {prim/nfet.sym} 0 1800 0 0 {name=Ntn_forward0 model=nmos_slvt nfin=18}
C {devices/lab_pin.sym} 20 1770 0 1 {name=l239 lab=tn}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l240 lab=tn_nand0}
C {devices/lab_pin.sym} 20 1830 0 1 {name=l241 lab=tn_forward1}
C {devices/lab_pin.sym} 20 1800 0 1 {name=l242 lab=vss}
T {18 fins: forward stack at position 0, ends the toggle ahead of the next one} 50 1760 0 0 0.2 0.2 {}
C {prim/nfet.sym} 0 1900 0 0 {name=Ntn_forward1 model=nmos_slvt nfin=18}
C {devices/lab_pin.sym} 20 1870 0 1 {name=l243 lab=tn_forward1}
C {devices/lab_pin.sym} -20 1900 0 0 {name=l244 lab=tn_nand1}
C {devices/lab_pin.sym} 20 1930 0 1 {name=l245 lab=tn_forward2}
C {devices/lab_pin.sym} 20 1900 0 1 {name=l246 lab=vss}
T {18 fins: forward stack at position 1, ends the toggle ahead of the next one} 50 1860 0 0 0.2 0.2 {}
C {prim/nfet.sym} 0 2000 0 0 {name=Ntn_forward2 model=nmos_slvt nfin=18}
C {devices/lab_pin.sym} 20 1970 0 1 {name=l247 lab=tn_forward2}
C {devices/lab_pin.sym} -20 2000 0 0 {name=l248 lab=tn_nand2}
C {devices/lab_pin.sym} 20 2030 0 1 {name=l249 lab=tn_forward3}
C {devices/lab_pin.sym} 20 2000 0 1 {name=l250 lab=vss}
T {18 fins: forward stack at position 2, ends the toggle ahead of the next one} 50 1960 0 0 0.2 0.2 {}
C {prim/nfet.sym} 0 2100 0 0 {name=Ntn_forward3 model=nmos_slvt nfin=18}
C {devices/lab_pin.sym} 20 2070 0 1 {name=l251 lab=tn_forward3}
C {devices/lab_pin.sym} -20 2100 0 0 {name=l252 lab=tn_nand3}
C {devices/lab_pin.sym} 20 2130 0 1 {name=l253 lab=vss}
C {devices/lab_pin.sym} 20 2100 0 1 {name=l254 lab=vss}
T {18 fins: forward stack at position 3, ends the toggle ahead of the next one} 50 2060 0 0 0.2 0.2 {}
C {prim/wire.sym} 1500 1900 0 0 {name=Cw_tn_forward1}
C {devices/lab_pin.sym} 1500 1870 0 1 {name=l255 lab=tn_forward1}
C {devices/lab_pin.sym} 1500 1930 0 1 {name=l256 lab=vss}
C {prim/wire.sym} 1600 1900 0 0 {name=Cw_tn_forward2}
C {devices/lab_pin.sym} 1600 1870 0 1 {name=l257 lab=tn_forward2}
C {devices/lab_pin.sym} 1600 1930 0 1 {name=l258 lab=vss}
C {prim/wire.sym} 1700 1900 0 0 {name=Cw_tn_forward3}
C {devices/lab_pin.sym} 1700 1870 0 1 {name=l259 lab=tn_forward3}
C {devices/lab_pin.sym} 1700 1930 0 1 {name=l260 lab=vss}
C {prim/nfet.sym} 700 1800 0 0 {name=Ntn_reverse3 model=nmos_slvt nfin=18}
C {devices/lab_pin.sym} 720 1770 0 1 {name=l261 lab=tn}
C {devices/lab_pin.sym} 680 1800 0 0 {name=l262 lab=tn_nand3}
C {devices/lab_pin.sym} 720 1830 0 1 {name=l263 lab=tn_reverse1}
C {devices/lab_pin.sym} 720 1800 0 1 {name=l264 lab=vss}
T {18 fins: reverse stack at position 0, ends the toggle ahead of the next one} 750 1760 0 0 0.2 0.2 {}
C {prim/nfet.sym} 700 1900 0 0 {name=Ntn_reverse2 model=nmos_slvt nfin=18}
C {devices/lab_pin.sym} 720 1870 0 1 {name=l265 lab=tn_reverse1}
C {devices/lab_pin.sym} 680 1900 0 0 {name=l266 lab=tn_nand2}
C {devices/lab_pin.sym} 720 1930 0 1 {name=l267 lab=tn_reverse2}
C {devices/lab_pin.sym} 720 1900 0 1 {name=l268 lab=vss}
T {18 fins: reverse stack at position 1, ends the toggle ahead of the next one} 750 1860 0 0 0.2 0.2 {}
C {prim/nfet.sym} 700 2000 0 0 {name=Ntn_reverse1 model=nmos_slvt nfin=18}
C {devices/lab_pin.sym} 720 1970 0 1 {name=l269 lab=tn_reverse2}
C {devices/lab_pin.sym} 680 2000 0 0 {name=l270 lab=tn_nand1}
C {devices/lab_pin.sym} 720 2030 0 1 {name=l271 lab=tn_reverse3}
C {devices/lab_pin.sym} 720 2000 0 1 {name=l272 lab=vss}
T {18 fins: reverse stack at position 2, ends the toggle ahead of the next one} 750 1960 0 0 0.2 0.2 {}
C {prim/nfet.sym} 700 2100 0 0 {name=Ntn_reverse0 model=nmos_slvt nfin=18}
C {devices/lab_pin.sym} 720 2070 0 1 {name=l273 lab=tn_reverse3}
C {devices/lab_pin.sym} 680 2100 0 0 {name=l274 lab=tn_nand0}
C {devices/lab_pin.sym} 720 2130 0 1 {name=l275 lab=vss}
C {devices/lab_pin.sym} 720 2100 0 1 {name=l276 lab=vss}
T {18 fins: reverse stack at position 3, ends the toggle ahead of the next one} 750 2060 0 0 0.2 0.2 {}
C {prim/wire.sym} 1800 1900 0 0 {name=Cw_tn_reverse1}
C {devices/lab_pin.sym} 1800 1870 0 1 {name=l277 lab=tn_reverse1}
C {devices/lab_pin.sym} 1800 1930 0 1 {name=l278 lab=vss}
C {prim/wire.sym} 1900 1900 0 0 {name=Cw_tn_reverse2}
C {devices/lab_pin.sym} 1900 1870 0 1 {name=l279 lab=tn_reverse2}
C {devices/lab_pin.sym} 1900 1930 0 1 {name=l280 lab=vss}
C {prim/wire.sym} 2000 1900 0 0 {name=Cw_tn_reverse3}
C {devices/lab_pin.sym} 2000 1870 0 1 {name=l281 lab=tn_reverse3}
C {devices/lab_pin.sym} 2000 1930 0 1 {name=l282 lab=vss}
C {prim/wire.sym} 2300 1900 0 0 {name=Cw_tn}
C {devices/lab_pin.sym} 2300 1870 0 1 {name=l283 lab=tn}
C {devices/lab_pin.sym} 2300 1930 0 1 {name=l284 lab=vss}
