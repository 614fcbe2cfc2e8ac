v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -600 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -600 -380 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -600 -360 0 0 {name=p3 lab=rzp0}
C {devices/ipin.sym} -600 -340 0 0 {name=p4 lab=rzp1}
C {devices/ipin.sym} -600 -320 0 0 {name=p5 lab=rzp2}
C {devices/ipin.sym} -600 -300 0 0 {name=p6 lab=rzp3}
C {devices/ipin.sym} -600 -280 0 0 {name=p7 lab=rzn0}
C {devices/ipin.sym} -600 -260 0 0 {name=p8 lab=rzn1}
C {devices/ipin.sym} -600 -240 0 0 {name=p9 lab=rzn2}
C {devices/ipin.sym} -600 -220 0 0 {name=p10 lab=rzn3}
C {devices/opin.sym} -600 -200 0 0 {name=p11 lab=tp}
C {devices/opin.sym} -600 -180 0 0 {name=p12 lab=tn}
T {tp = OR over k of (rzn[k-1] AND rzp[k])} 0 -120 0 0 0.3 0.3 {}
C {prim/nfet.sym} 0 100 0 0 {name=Ntp_late0 model=nmos_rvt nfin=4}
C {devices/lab_pin.sym} 20 70 0 1 {name=l1 lab=tp_nand0}
C {devices/lab_pin.sym} -20 100 0 0 {name=l2 lab=rzp0}
C {devices/lab_pin.sym} 20 130 0 1 {name=l3 lab=tp_stack0}
C {devices/lab_pin.sym} 20 100 0 1 {name=l4 lab=vss}
T {4 fins: two in series, drive one NAND4 input of 24 fins} 60 90 0 0 0.2 0.2 {}
C {prim/nfet.sym} 0 160 0 0 {name=Ntp_early0 model=nmos_rvt nfin=4}
C {devices/lab_pin.sym} 20 130 0 1 {name=l5 lab=tp_stack0}
C {devices/lab_pin.sym} -20 160 0 0 {name=l6 lab=rzn3}
C {devices/lab_pin.sym} 20 190 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 160 0 1 {name=l8 lab=vss}
C {prim/pfet.sym} 0 0 0 0 {name=Ntp_lateup0 model=pmos_rvt nfin=3}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l9 lab=tp_nand0}
C {devices/lab_pin.sym} -20 0 0 0 {name=l10 lab=rzp0}
C {devices/lab_pin.sym} 20 30 0 1 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 20 0 0 1 {name=l12 lab=vdd}
C {prim/pfet.sym} 200 0 0 0 {name=Ntp_earlyup0 model=pmos_rvt nfin=3}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l13 lab=tp_nand0}
C {devices/lab_pin.sym} 180 0 0 0 {name=l14 lab=rzn3}
C {devices/lab_pin.sym} 220 30 0 1 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 220 0 0 1 {name=l16 lab=vdd}
T {3 fins: ends the toggle through the NAND4 stack, must beat the start path} 260 -10 0 0 0.2 0.2 {}
C {prim/wire.sym} 200 130 0 0 {name=Cw_tp_nand0}
C {devices/lab_pin.sym} 200 100 0 1 {name=l17 lab=tp_nand0}
C {devices/lab_pin.sym} 200 160 0 1 {name=l18 lab=vss}
C {prim/wire.sym} 300 130 0 0 {name=Cw_tp_stack0}
C {devices/lab_pin.sym} 300 100 0 1 {name=l19 lab=tp_stack0}
C {devices/lab_pin.sym} 300 160 0 1 {name=l20 lab=vss}
C {prim/nfet.sym} 500 100 0 0 {name=Ntp_late1 model=nmos_rvt nfin=4}
C {devices/lab_pin.sym} 520 70 0 1 {name=l21 lab=tp_nand1}
C {devices/lab_pin.sym} 480 100 0 0 {name=l22 lab=rzp1}
C {devices/lab_pin.sym} 520 130 0 1 {name=l23 lab=tp_stack1}
C {devices/lab_pin.sym} 520 100 0 1 {name=l24 lab=vss}
C {prim/nfet.sym} 500 160 0 0 {name=Ntp_early1 model=nmos_rvt nfin=4}
C {devices/lab_pin.sym} 520 130 0 1 {name=l25 lab=tp_stack1}
C {devices/lab_pin.sym} 480 160 0 0 {name=l26 lab=rzn0}
C {devices/lab_pin.sym} 520 190 0 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} 520 160 0 1 {name=l28 lab=vss}
C {prim/pfet.sym} 500 0 0 0 {name=Ntp_lateup1 model=pmos_rvt nfin=3}
C {devices/lab_pin.sym} 520 -30 0 1 {name=l29 lab=tp_nand1}
C {devices/lab_pin.sym} 480 0 0 0 {name=l30 lab=rzp1}
C {devices/lab_pin.sym} 520 30 0 1 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 520 0 0 1 {name=l32 lab=vdd}
C {prim/pfet.sym} 700 0 0 0 {name=Ntp_earlyup1 model=pmos_rvt nfin=3}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l33 lab=tp_nand1}
C {devices/lab_pin.sym} 680 0 0 0 {name=l34 lab=rzn0}
C {devices/lab_pin.sym} 720 30 0 1 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 720 0 0 1 {name=l36 lab=vdd}
C {prim/wire.sym} 700 130 0 0 {name=Cw_tp_nand1}
C {devices/lab_pin.sym} 700 100 0 1 {name=l37 lab=tp_nand1}
C {devices/lab_pin.sym} 700 160 0 1 {name=l38 lab=vss}
C {prim/wire.sym} 800 130 0 0 {name=Cw_tp_stack1}
C {devices/lab_pin.sym} 800 100 0 1 {name=l39 lab=tp_stack1}
C {devices/lab_pin.sym} 800 160 0 1 {name=l40 lab=vss}
C {prim/nfet.sym} 1000 100 0 0 {name=Ntp_late2 model=nmos_rvt nfin=4}
C {devices/lab_pin.sym} 1020 70 0 1 {name=l41 lab=tp_nand2}
C {devices/lab_pin.sym} 980 100 0 0 {name=l42 lab=rzp2}
C {devices/lab_pin.sym} 1020 130 0 1 {name=l43 lab=tp_stack2}
C {devices/lab_pin.sym} 1020 100 0 1 {name=l44 lab=vss}
C {prim/nfet.sym} 1000 160 0 0 {name=Ntp_early2 model=nmos_rvt nfin=4}
C {devices/lab_pin.sym} 1020 130 0 1 {name=l45 lab=tp_stack2}
C {devices/lab_pin.sym} 980 160 0 0 {name=l46 lab=rzn1}
C {devices/lab_pin.sym} 1020 190 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 1020 160 0 1 {name=l48 lab=vss}
C {prim/pfet.sym} 1000 0 0 0 {name=Ntp_lateup2 model=pmos_rvt nfin=3}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l49 lab=tp_nand2}
C {devices/lab_pin.sym} 980 0 0 0 {name=l50 lab=rzp2}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l52 lab=vdd}
C {prim/pfet.sym} 1200 0 0 0 {name=Ntp_earlyup2 model=pmos_rvt nfin=3}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l53 lab=tp_nand2}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l54 lab=rzn1}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l55 lab=vdd}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l56 lab=vdd}
C {prim/wire.sym} 1200 130 0 0 {name=Cw_tp_nand2}
C {devices/lab_pin.sym} 1200 100 0 1 {name=l57 lab=tp_nand2}
C {devices/lab_pin.sym} 1200 160 0 1 {name=l58 lab=vss}
C {prim/wire.sym} 1300 130 0 0 {name=Cw_tp_stack2}
C {devices/lab_pin.sym} 1300 100 0 1 {name=l59 lab=tp_stack2}
C {devices/lab_pin.sym} 1300 160 0 1 {name=l60 lab=vss}
C {prim/nfet.sym} 1500 100 0 0 {name=Ntp_late3 model=nmos_rvt nfin=4}
C {devices/lab_pin.sym} 1520 70 0 1 {name=l61 lab=tp_nand3}
C {devices/lab_pin.sym} 1480 100 0 0 {name=l62 lab=rzp3}
C {devices/lab_pin.sym} 1520 130 0 1 {name=l63 lab=tp_stack3}
C {devices/lab_pin.sym} 1520 100 0 1 {name=l64 lab=vss}
C {prim/nfet.sym} 1500 160 0 0 {name=Ntp_early3 model=nmos_rvt nfin=4}
C {devices/lab_pin.sym} 1520 130 0 1 {name=l65 lab=tp_stack3}
C {devices/lab_pin.sym} 1480 160 0 0 {name=l66 lab=rzn2}
C {devices/lab_pin.sym} 1520 190 0 1 {name=l67 lab=vss}
C {devices/lab_pin.sym} 1520 160 0 1 {name=l68 lab=vss}
C {prim/pfet.sym} 1500 0 0 0 {name=Ntp_lateup3 model=pmos_rvt nfin=3}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l69 lab=tp_nand3}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l70 lab=rzp3}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l71 lab=vdd}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l72 lab=vdd}
C {prim/pfet.sym} 1700 0 0 0 {name=Ntp_earlyup3 model=pmos_rvt nfin=3}
C {devices/lab_pin.sym} 1720 -30 0 1 {name=l73 lab=tp_nand3}
C {devices/lab_pin.sym} 1680 0 0 0 {name=l74 lab=rzn2}
C {devices/lab_pin.sym} 1720 30 0 1 {name=l75 lab=vdd}
C {devices/lab_pin.sym} 1720 0 0 1 {name=l76 lab=vdd}
C {prim/wire.sym} 1700 130 0 0 {name=Cw_tp_nand3}
C {devices/lab_pin.sym} 1700 100 0 1 {name=l77 lab=tp_nand3}
C {devices/lab_pin.sym} 1700 160 0 1 {name=l78 lab=vss}
C {prim/wire.sym} 1800 130 0 0 {name=Cw_tp_stack3}
C {devices/lab_pin.sym} 1800 100 0 1 {name=l79 lab=tp_stack3}
C {devices/lab_pin.sym} 1800 160 0 1 {name=l80 lab=vss}
C {prim/nfet.sym} 0 520 0 0 {name=Ntp_pull0 model=nmos_rvt nfin=16}
C {devices/lab_pin.sym} 20 490 0 1 {name=l81 lab=tp}
C {devices/lab_pin.sym} -20 520 0 0 {name=l82 lab=tp_nand0}
C {devices/lab_pin.sym} 20 550 0 1 {name=l83 lab=tp_series0}
C {devices/lab_pin.sym} 20 520 0 1 {name=l84 lab=vss}
T {16 fins: four in series, ends the toggle ahead of the next one} 60 510 0 0 0.2 0.2 {}
C {prim/pfet.sym} 0 400 0 0 {name=Ntp_push0 model=pmos_rvt nfin=8}
C {devices/lab_pin.sym} 20 370 0 1 {name=l85 lab=tp}
C {devices/lab_pin.sym} -20 400 0 0 {name=l86 lab=tp_nand0}
C {devices/lab_pin.sym} 20 430 0 1 {name=l87 lab=vdd}
C {devices/lab_pin.sym} 20 400 0 1 {name=l88 lab=vdd}
T {8 fins: one device starts the toggle into the latch and both boost cells} 60 390 0 0 0.2 0.2 {}
C {prim/nfet.sym} 0 580 0 0 {name=Ntp_pull1 model=nmos_rvt nfin=16}
C {devices/lab_pin.sym} 20 550 0 1 {name=l89 lab=tp_series0}
C {devices/lab_pin.sym} -20 580 0 0 {name=l90 lab=tp_nand1}
C {devices/lab_pin.sym} 20 610 0 1 {name=l91 lab=tp_series1}
C {devices/lab_pin.sym} 20 580 0 1 {name=l92 lab=vss}
C {prim/pfet.sym} 300 400 0 0 {name=Ntp_push1 model=pmos_rvt nfin=8}
C {devices/lab_pin.sym} 320 370 0 1 {name=l93 lab=tp}
C {devices/lab_pin.sym} 280 400 0 0 {name=l94 lab=tp_nand1}
C {devices/lab_pin.sym} 320 430 0 1 {name=l95 lab=vdd}
C {devices/lab_pin.sym} 320 400 0 1 {name=l96 lab=vdd}
C {prim/nfet.sym} 0 640 0 0 {name=Ntp_pull2 model=nmos_rvt nfin=16}
C {devices/lab_pin.sym} 20 610 0 1 {name=l97 lab=tp_series1}
C {devices/lab_pin.sym} -20 640 0 0 {name=l98 lab=tp_nand2}
C {devices/lab_pin.sym} 20 670 0 1 {name=l99 lab=tp_series2}
C {devices/lab_pin.sym} 20 640 0 1 {name=l100 lab=vss}
C {prim/pfet.sym} 600 400 0 0 {name=Ntp_push2 model=pmos_rvt nfin=8}
C {devices/lab_pin.sym} 620 370 0 1 {name=l101 lab=tp}
C {devices/lab_pin.sym} 580 400 0 0 {name=l102 lab=tp_nand2}
C {devices/lab_pin.sym} 620 430 0 1 {name=l103 lab=vdd}
C {devices/lab_pin.sym} 620 400 0 1 {name=l104 lab=vdd}
C {prim/nfet.sym} 0 700 0 0 {name=Ntp_pull3 model=nmos_rvt nfin=16}
C {devices/lab_pin.sym} 20 670 0 1 {name=l105 lab=tp_series2}
C {devices/lab_pin.sym} -20 700 0 0 {name=l106 lab=tp_nand3}
C {devices/lab_pin.sym} 20 730 0 1 {name=l107 lab=vss}
C {devices/lab_pin.sym} 20 700 0 1 {name=l108 lab=vss}
C {prim/pfet.sym} 900 400 0 0 {name=Ntp_push3 model=pmos_rvt nfin=8}
C {devices/lab_pin.sym} 920 370 0 1 {name=l109 lab=tp}
C {devices/lab_pin.sym} 880 400 0 0 {name=l110 lab=tp_nand3}
C {devices/lab_pin.sym} 920 430 0 1 {name=l111 lab=vdd}
C {devices/lab_pin.sym} 920 400 0 1 {name=l112 lab=vdd}
C {prim/wire.sym} 600 600 0 0 {name=Cw_tp_series0}
C {devices/lab_pin.sym} 600 570 0 1 {name=l113 lab=tp_series0}
C {devices/lab_pin.sym} 600 630 0 1 {name=l114 lab=vss}
C {prim/wire.sym} 700 600 0 0 {name=Cw_tp_series1}
C {devices/lab_pin.sym} 700 570 0 1 {name=l115 lab=tp_series1}
C {devices/lab_pin.sym} 700 630 0 1 {name=l116 lab=vss}
C {prim/wire.sym} 800 600 0 0 {name=Cw_tp_series2}
C {devices/lab_pin.sym} 800 570 0 1 {name=l117 lab=tp_series2}
C {devices/lab_pin.sym} 800 630 0 1 {name=l118 lab=vss}
C {prim/wire.sym} 1000 600 0 0 {name=Cw_tp}
C {devices/lab_pin.sym} 1000 570 0 1 {name=l119 lab=tp}
C {devices/lab_pin.sym} 1000 630 0 1 {name=l120 lab=vss}
T {tn = OR over k of (rzp[k-1] AND rzn[k])} 0 780 0 0 0.3 0.3 {}
C {prim/nfet.sym} 0 1000 0 0 {name=Ntn_late0 model=nmos_rvt nfin=4}
C {devices/lab_pin.sym} 20 970 0 1 {name=l121 lab=tn_nand0}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l122 lab=rzn0}
C {devices/lab_pin.sym} 20 1030 0 1 {name=l123 lab=tn_stack0}
C {devices/lab_pin.sym} 20 1000 0 1 {name=l124 lab=vss}
T {4 fins: two in series, drive one NAND4 input of 24 fins} 60 990 0 0 0.2 0.2 {}
C {prim/nfet.sym} 0 1060 0 0 {name=Ntn_early0 model=nmos_rvt nfin=4}
C {devices/lab_pin.sym} 20 1030 0 1 {name=l125 lab=tn_stack0}
C {devices/lab_pin.sym} -20 1060 0 0 {name=l126 lab=rzp3}
C {devices/lab_pin.sym} 20 1090 0 1 {name=l127 lab=vss}
C {devices/lab_pin.sym} 20 1060 0 1 {name=l128 lab=vss}
C {prim/pfet.sym} 0 900 0 0 {name=Ntn_lateup0 model=pmos_rvt nfin=3}
C {devices/lab_pin.sym} 20 870 0 1 {name=l129 lab=tn_nand0}
C {devices/lab_pin.sym} -20 900 0 0 {name=l130 lab=rzn0}
C {devices/lab_pin.sym} 20 930 0 1 {name=l131 lab=vdd}
C {devices/lab_pin.sym} 20 900 0 1 {name=l132 lab=vdd}
C {prim/pfet.sym} 200 900 0 0 {name=Ntn_earlyup0 model=pmos_rvt nfin=3}
C {devices/lab_pin.sym} 220 870 0 1 {name=l133 lab=tn_nand0}
C {devices/lab_pin.sym} 180 900 0 0 {name=l134 lab=rzp3}
C {devices/lab_pin.sym} 220 930 0 1 {name=l135 lab=vdd}
C {devices/lab_pin.sym} 220 900 0 1 {name=l136 lab=vdd}
T {3 fins: ends the toggle through the NAND4 stack, must beat the start path} 260 890 0 0 0.2 0.2 {}
C {prim/wire.sym} 200 1030 0 0 {name=Cw_tn_nand0}
C {devices/lab_pin.sym} 200 1000 0 1 {name=l137 lab=tn_nand0}
C {devices/lab_pin.sym} 200 1060 0 1 {name=l138 lab=vss}
C {prim/wire.sym} 300 1030 0 0 {name=Cw_tn_stack0}
C {devices/lab_pin.sym} 300 1000 0 1 {name=l139 lab=tn_stack0}
C {devices/lab_pin.sym} 300 1060 0 1 {name=l140 lab=vss}
C {prim/nfet.sym} 500 1000 0 0 {name=Ntn_late1 model=nmos_rvt nfin=4}
C {devices/lab_pin.sym} 520 970 0 1 {name=l141 lab=tn_nand1}
C {devices/lab_pin.sym} 480 1000 0 0 {name=l142 lab=rzn1}
C {devices/lab_pin.sym} 520 1030 0 1 {name=l143 lab=tn_stack1}
C {devices/lab_pin.sym} 520 1000 0 1 {name=l144 lab=vss}
C {prim/nfet.sym} 500 1060 0 0 {name=Ntn_early1 model=nmos_rvt nfin=4}
C {devices/lab_pin.sym} 520 1030 0 1 {name=l145 lab=tn_stack1}
C {devices/lab_pin.sym} 480 1060 0 0 {name=l146 lab=rzp0}
C {devices/lab_pin.sym} 520 1090 0 1 {name=l147 lab=vss}
C {devices/lab_pin.sym} 520 1060 0 1 {name=l148 lab=vss}
C {prim/pfet.sym} 500 900 0 0 {name=Ntn_lateup1 model=pmos_rvt nfin=3}
C {devices/lab_pin.sym} 520 870 0 1 {name=l149 lab=tn_nand1}
C {devices/lab_pin.sym} 480 900 0 0 {name=l150 lab=rzn1}
C {devices/lab_pin.sym} 520 930 0 1 {name=l151 lab=vdd}
C {devices/lab_pin.sym} 520 900 0 1 {name=l152 lab=vdd}
C {prim/pfet.sym} 700 900 0 0 {name=Ntn_earlyup1 model=pmos_rvt nfin=3}
C {devices/lab_pin.sym} 720 870 0 1 {name=l153 lab=tn_nand1}
C {devices/lab_pin.sym} 680 900 0 0 {name=l154 lab=rzp0}
C {devices/lab_pin.sym} 720 930 0 1 {name=l155 lab=vdd}
C {devices/lab_pin.sym} 720 900 0 1 {name=l156 lab=vdd}
C {prim/wire.sym} 700 1030 0 0 {name=Cw_tn_nand1}
C {devices/lab_pin.sym} 700 1000 0 1 {name=l157 lab=tn_nand1}
C {devices/lab_pin.sym} 700 1060 0 1 {name=l158 lab=vss}
C {prim/wire.sym} 800 1030 0 0 {name=Cw_tn_stack1}
C {devices/lab_pin.sym} 800 1000 0 1 {name=l159 lab=tn_stack1}
C {devices/lab_pin.sym} 800 1060 0 1 {name=l160 lab=vss}
C {prim/nfet.sym} 1000 1000 0 0 {name=Ntn_late2 model=nmos_rvt nfin=4}
C {devices/lab_pin.sym} 1020 970 0 1 {name=l161 lab=tn_nand2}
C {devices/lab_pin.sym} 980 1000 0 0 {name=l162 lab=rzn2}
C {devices/lab_pin.sym} 1020 1030 0 1 {name=l163 lab=tn_stack2}
C {devices/lab_pin.sym} 1020 1000 0 1 {name=l164 lab=vss}
C {prim/nfet.sym} 1000 1060 0 0 {name=Ntn_early2 model=nmos_rvt nfin=4}
C {devices/lab_pin.sym} 1020 1030 0 1 {name=l165 lab=tn_stack2}
C {devices/lab_pin.sym} 980 1060 0 0 {name=l166 lab=rzp1}
C {devices/lab_pin.sym} 1020 1090 0 1 {name=l167 lab=vss}
C {devices/lab_pin.sym} 1020 1060 0 1 {name=l168 lab=vss}
C {prim/pfet.sym} 1000 900 0 0 {name=Ntn_lateup2 model=pmos_rvt nfin=3}
C {devices/lab_pin.sym} 1020 870 0 1 {name=l169 lab=tn_nand2}
C {devices/lab_pin.sym} 980 900 0 0 {name=l170 lab=rzn2}
C {devices/lab_pin.sym} 1020 930 0 1 {name=l171 lab=vdd}
C {devices/lab_pin.sym} 1020 900 0 1 {name=l172 lab=vdd}
C {prim/pfet.sym} 1200 900 0 0 {name=Ntn_earlyup2 model=pmos_rvt nfin=3}
C {devices/lab_pin.sym} 1220 870 0 1 {name=l173 lab=tn_nand2}
C {devices/lab_pin.sym} 1180 900 0 0 {name=l174 lab=rzp1}
C {devices/lab_pin.sym} 1220 930 0 1 {name=l175 lab=vdd}
C {devices/lab_pin.sym} 1220 900 0 1 {name=l176 lab=vdd}
C {prim/wire.sym} 1200 1030 0 0 {name=Cw_tn_nand2}
C {devices/lab_pin.sym} 1200 1000 0 1 {name=l177 lab=tn_nand2}
C {devices/lab_pin.sym} 1200 1060 0 1 {name=l178 lab=vss}
C {prim/wire.sym} 1300 1030 0 0 {name=Cw_tn_stack2}
C {devices/lab_pin.sym} 1300 1000 0 1 {name=l179 lab=tn_stack2}
C {devices/lab_pin.sym} 1300 1060 0 1 {name=l180 lab=vss}
C {prim/nfet.sym} 1500 1000 0 0 {name=Ntn_late3 model=nmos_rvt nfin=4}
C {devices/lab_pin.sym} 1520 970 0 1 {name=l181 lab=tn_nand3}
C {devices/lab_pin.sym} 1480 1000 0 0 {name=l182 lab=rzn3}
C {devices/lab_pin.sym} 1520 1030 0 1 {name=l183 lab=tn_stack3}
C {devices/lab_pin.sym} 1520 1000 0 1 {name=l184 lab=vss}
C {prim/nfet.sym} 1500 1060 0 0 {name=Ntn_early3 model=nmos_rvt nfin=4}
C {devices/lab_pin.sym} 1520 1030 0 1 {name=l185 lab=tn_stack3}
C {devices/lab_pin.sym} 1480 1060 0 0 {name=l186 lab=rzp2}
C {devices/lab_pin.sym} 1520 1090 0 1 {name=l187 lab=vss}
C {devices/lab_pin.sym} 1520 1060 0 1 {name=l188 lab=vss}
C {prim/pfet.sym} 1500 900 0 0 {name=Ntn_lateup3 model=pmos_rvt nfin=3}
C {devices/lab_pin.sym} 1520 870 0 1 {name=l189 lab=tn_nand3}
C {devices/lab_pin.sym} 1480 900 0 0 {name=l190 lab=rzn3}
C {devices/lab_pin.sym} 1520 930 0 1 {name=l191 lab=vdd}
C {devices/lab_pin.sym} 1520 900 0 1 {name=l192 lab=vdd}
C {prim/pfet.sym} 1700 900 0 0 {name=Ntn_earlyup3 model=pmos_rvt nfin=3}
C {devices/lab_pin.sym} 1720 870 0 1 {name=l193 lab=tn_nand3}
C {devices/lab_pin.sym} 1680 900 0 0 {name=l194 lab=rzp2}
C {devices/lab_pin.sym} 1720 930 0 1 {name=l195 lab=vdd}
C {devices/lab_pin.sym} 1720 900 0 1 {name=l196 lab=vdd}
C {prim/wire.sym} 1700 1030 0 0 {name=Cw_tn_nand3}
C {devices/lab_pin.sym} 1700 1000 0 1 {name=l197 lab=tn_nand3}
C {devices/lab_pin.sym} 1700 1060 0 1 {name=l198 lab=vss}
C {prim/wire.sym} 1800 1030 0 0 {name=Cw_tn_stack3}
C {devices/lab_pin.sym} 1800 1000 0 1 {name=l199 lab=tn_stack3}
C {devices/lab_pin.sym} 1800 1060 0 1 {name=l200 lab=vss}
C {prim/nfet.sym} 0 1420 0 0 {name=Ntn_pull0 model=nmos_rvt nfin=16}
C {devices/lab_pin.sym} 20 1390 0 1 {name=l201 lab=tn}
C {devices/lab_pin.sym} -20 1420 0 0 {name=l202 lab=tn_nand0}
C {devices/lab_pin.sym} 20 1450 0 1 {name=l203 lab=tn_series0}
C {devices/lab_pin.sym} 20 1420 0 1 {name=l204 lab=vss}
T {16 fins: four in series, ends the toggle ahead of the next one} 60 1410 0 0 0.2 0.2 {}
C {prim/pfet.sym} 0 1300 0 0 {name=Ntn_push0 model=pmos_rvt nfin=8}
C {devices/lab_pin.sym} 20 1270 0 1 {name=l205 lab=tn}
C {devices/lab_pin.sym} -20 1300 0 0 {name=l206 lab=tn_nand0}
C {devices/lab_pin.sym} 20 1330 0 1 {name=l207 lab=vdd}
C {devices/lab_pin.sym} 20 1300 0 1 {name=l208 lab=vdd}
T {8 fins: one device starts the toggle into the latch and both boost cells} 60 1290 0 0 0.2 0.2 {}
C {prim/nfet.sym} 0 1480 0 0 {name=Ntn_pull1 model=nmos_rvt nfin=16}
C {devices/lab_pin.sym} 20 1450 0 1 {name=l209 lab=tn_series0}
C {devices/lab_pin.sym} -20 1480 0 0 {name=l210 lab=tn_nand1}
C {devices/lab_pin.sym} 20 1510 0 1 {name=l211 lab=tn_series1}
C {devices/lab_pin.sym} 20 1480 0 1 {name=l212 lab=vss}
C {prim/pfet.sym} 300 1300 0 0 {name=Ntn_push1 model=pmos_rvt nfin=8}
C {devices/lab_pin.sym} 320 1270 0 1 {name=l213 lab=tn}
C {devices/lab_pin.sym} 280 1300 0 0 {name=l214 lab=tn_nand1}
C {devices/lab_pin.sym} 320 1330 0 1 {name=l215 lab=vdd}
C {devices/lab_pin.sym} 320 1300 0 1 {name=l216 lab=vdd}
C {prim/nfet.sym} 0 1540 0 0 {name=Ntn_pull2 model=nmos_rvt nfin=16}
C {devices/lab_pin.sym} 20 1510 0 1 {name=l217 lab=tn_series1}
C {devices/lab_pin.sym} -20 1540 0 0 {name=l218 lab=tn_nand2}
C {devices/lab_pin.sym} 20 1570 0 1 {name=l219 lab=tn_series2}
C {devices/lab_pin.sym} 20 1540 0 1 {name=l220 lab=vss}
C {prim/pfet.sym} 600 1300 0 0 {name=Ntn_push2 model=pmos_rvt nfin=8}
C {devices/lab_pin.sym} 620 1270 0 1 {name=l221 lab=tn}
C {devices/lab_pin.sym} 580 1300 0 0 {name=l222 lab=tn_nand2}
C {devices/lab_pin.sym} 620 1330 0 1 {name=l223 lab=vdd}
C {devices/lab_pin.sym} 620 1300 0 1 {name=l224 lab=vdd}
C {prim/nfet.sym} 0 1600 0 0 {name=Ntn_pull3 model=nmos_rvt nfin=16}
C {devices/lab_pin.sym} 20 1570 0 1 {name=l225 lab=tn_series2}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l226 lab=tn_nand3}
C {devices/lab_pin.sym} 20 1630 0 1 {name=l227 lab=vss}
C {devices/lab_pin.sym} 20 1600 0 1 {name=l228 lab=vss}
C {prim/pfet.sym} 900 1300 0 0 {name=Ntn_push3 model=pmos_rvt nfin=8}
C {devices/lab_pin.sym} 920 1270 0 1 {name=l229 lab=tn}
C {devices/lab_pin.sym} 880 1300 0 0 {name=l230 lab=tn_nand3}
C {devices/lab_pin.sym} 920 1330 0 1 {name=l231 lab=vdd}
C {devices/lab_pin.sym} 920 1300 0 1 {name=l232 lab=vdd}
C {prim/wire.sym} 600 1500 0 0 {name=Cw_tn_series0}
C {devices/lab_pin.sym} 600 1470 0 1 {name=l233 lab=tn_series0}
C {devices/lab_pin.sym} 600 1530 0 1 {name=l234 lab=vss}
C {prim/wire.sym} 700 1500 0 0 {name=Cw_tn_series1}
C {devices/lab_pin.sym} 700 1470 0 1 {name=l235 lab=tn_series1}
C {devices/lab_pin.sym} 700 1530 0 1 {name=l236 lab=vss}
C {prim/wire.sym} 800 1500 0 0 {name=Cw_tn_series2}
C {devices/lab_pin.sym} 800 1470 0 1 {name=l237 lab=tn_series2}
C {devices/lab_pin.sym} 800 1530 0 1 {name=l238 lab=vss}
C {prim/wire.sym} 1000 1500 0 0 {name=Cw_tn}
C {devices/lab_pin.sym} 1000 1470 0 1 {name=l239 lab=tn}
C {devices/lab_pin.sym} 1000 1530 0 1 {name=l240 lab=vss}
