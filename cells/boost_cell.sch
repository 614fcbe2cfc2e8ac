v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -600 -600 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -600 -580 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -600 -560 0 0 {name=p3 lab=tpush}
C {devices/ipin.sym} -600 -540 0 0 {name=p4 lab=tpull}
C {devices/ipin.sym} -600 -520 0 0 {name=p5 lab=veqp}
C {devices/ipin.sym} -600 -500 0 0 {name=p6 lab=veqn}
C {devices/ipin.sym} -600 -480 0 0 {name=p7 lab=b0}
C {devices/ipin.sym} -600 -460 0 0 {name=p8 lab=b1}
C {devices/ipin.sym} -600 -440 0 0 {name=p9 lab=b2}
C {devices/ipin.sym} -600 -420 0 0 {name=p10 lab=b3}
C {devices/ipin.sym} -600 -400 0 0 {name=p11 lab=b4}
C {devices/iopin.sym} -600 -380 0 0 {name=p12 lab=pad}
T {bit i holds 2^i push and pull units, 31 in all} -600 -700 0 0 0.3 0.3 {}
T {bit 0} 0 -250 0 0 0.3 0.3 {}
C {prim/pfet.sym} 0 0 0 0 {name=Npush_nand_a0 model=pmos_rvt nfin=1}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=push_nand0}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=tpush}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {one fin a unit, so tpush sees 62 fins from all bits} 60 -10 0 0 0.2 0.2 {}
C {prim/pfet.sym} 300 0 0 0 {name=Npush_nand_b0 model=pmos_rvt nfin=1}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l5 lab=push_nand0}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=b0}
C {devices/lab_pin.sym} 320 30 0 1 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 320 0 0 1 {name=l8 lab=vdd}
C {prim/nfet.sym} 0 100 0 0 {name=Npush_nand_c0 model=nmos_rvt nfin=1}
C {devices/lab_pin.sym} 20 70 0 1 {name=l9 lab=push_nand0}
C {devices/lab_pin.sym} -20 100 0 0 {name=l10 lab=tpush}
C {devices/lab_pin.sym} 20 130 0 1 {name=l11 lab=push_stack0}
C {devices/lab_pin.sym} 20 100 0 1 {name=l12 lab=vss}
T {toggle next to the output for the faster edge} 60 90 0 0 0.2 0.2 {}
C {prim/nfet.sym} 0 200 0 0 {name=Npush_nand_d0 model=nmos_rvt nfin=3}
C {devices/lab_pin.sym} 20 170 0 1 {name=l13 lab=push_stack0}
C {devices/lab_pin.sym} -20 200 0 0 {name=l14 lab=b0}
C {devices/lab_pin.sym} 20 230 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 20 200 0 1 {name=l16 lab=vss}
T {three fins a unit: static enable, wide so the stack is nearly one device} 60 190 0 0 0.2 0.2 {}
C {prim/pfet.sym} 0 300 0 0 {name=Npush_drive_p0 model=pmos_rvt nfin=2}
C {devices/lab_pin.sym} 20 270 0 1 {name=l17 lab=push_drive0}
C {devices/lab_pin.sym} -20 300 0 0 {name=l18 lab=push_nand0}
C {devices/lab_pin.sym} 20 330 0 1 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 20 300 0 1 {name=l20 lab=vdd}
T {strong pull-down so the switch lets go as early as the pull side} 60 290 0 0 0.2 0.2 {}
C {prim/nfet.sym} 0 400 0 0 {name=Npush_drive_n0 model=nmos_rvt nfin=3}
C {devices/lab_pin.sym} 20 370 0 1 {name=l21 lab=push_drive0}
C {devices/lab_pin.sym} -20 400 0 0 {name=l22 lab=push_nand0}
C {devices/lab_pin.sym} 20 430 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 20 400 0 1 {name=l24 lab=vss}
C {prim/pfet.sym} 0 550 0 0 {name=Npush_gate_p0 model=pmos_rvt nfin=8}
C {devices/lab_pin.sym} 20 520 0 1 {name=l25 lab=push_gate0}
C {devices/lab_pin.sym} -20 550 0 0 {name=l26 lab=push_drive0}
C {devices/lab_pin.sym} 20 580 0 1 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 20 550 0 1 {name=l28 lab=vdd}
T {8 fins: drives 48 switch fins} 60 540 0 0 0.2 0.2 {}
C {prim/nfet.sym} 0 650 0 0 {name=Npush_gate_n0 model=nmos_rvt nfin=8}
C {devices/lab_pin.sym} 20 620 0 1 {name=l29 lab=push_gate0}
C {devices/lab_pin.sym} -20 650 0 0 {name=l30 lab=push_drive0}
C {devices/lab_pin.sym} 20 680 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 20 650 0 1 {name=l32 lab=vss}
C {prim/pfet.sym} 0 800 0 0 {name=Npush_switch0 model=pmos_slvt nfin=48}
C {devices/lab_pin.sym} 20 770 0 1 {name=l33 lab=pad}
C {devices/lab_pin.sym} -20 800 0 0 {name=l34 lab=push_gate0}
C {devices/lab_pin.sym} 20 830 0 1 {name=l35 lab=push_node0}
C {devices/lab_pin.sym} 20 800 0 1 {name=l36 lab=vdd}
T {48 fins slvt: about 40 mV at the 0.57 V pad peak} 60 790 0 0 0.2 0.2 {}
C {prim/pfet.sym} 0 900 0 0 {name=Npush_source0 model=pmos_rvt nfin=128}
C {devices/lab_pin.sym} 20 870 0 1 {name=l37 lab=push_node0}
C {devices/lab_pin.sym} -20 900 0 0 {name=l38 lab=veqp}
C {devices/lab_pin.sym} 20 930 0 1 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 20 900 0 1 {name=l40 lab=vdd}
T {128 fins: low overdrive so it still sources near 80 mV} 60 890 0 0 0.2 0.2 {}
C {prim/pfet.sym} 0 1100 0 0 {name=Npull_nand_a0 model=pmos_rvt nfin=1}
C {devices/lab_pin.sym} 20 1070 0 1 {name=l41 lab=pull_nand0}
C {devices/lab_pin.sym} -20 1100 0 0 {name=l42 lab=tpull}
C {devices/lab_pin.sym} 20 1130 0 1 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 20 1100 0 1 {name=l44 lab=vdd}
T {one fin a unit, the same toggle load as the push side} 60 1090 0 0 0.2 0.2 {}
C {prim/pfet.sym} 300 1100 0 0 {name=Npull_nand_b0 model=pmos_rvt nfin=1}
C {devices/lab_pin.sym} 320 1070 0 1 {name=l45 lab=pull_nand0}
C {devices/lab_pin.sym} 280 1100 0 0 {name=l46 lab=b0}
C {devices/lab_pin.sym} 320 1130 0 1 {name=l47 lab=vdd}
C {devices/lab_pin.sym} 320 1100 0 1 {name=l48 lab=vdd}
C {prim/nfet.sym} 0 1200 0 0 {name=Npull_nand_c0 model=nmos_rvt nfin=1}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l49 lab=pull_nand0}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l50 lab=tpull}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l51 lab=pull_stack0}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l52 lab=vss}
T {weak stack: slows the pull, which has one stage less than the push} 60 1190 0 0 0.2 0.2 {}
C {prim/nfet.sym} 0 1300 0 0 {name=Npull_nand_d0 model=nmos_rvt nfin=1}
C {devices/lab_pin.sym} 20 1270 0 1 {name=l53 lab=pull_stack0}
C {devices/lab_pin.sym} -20 1300 0 0 {name=l54 lab=b0}
C {devices/lab_pin.sym} 20 1330 0 1 {name=l55 lab=vss}
C {devices/lab_pin.sym} 20 1300 0 1 {name=l56 lab=vss}
C {prim/pfet.sym} 0 1400 0 0 {name=Npull_gate_p0 model=pmos_rvt nfin=2}
C {devices/lab_pin.sym} 20 1370 0 1 {name=l57 lab=pull_gate0}
C {devices/lab_pin.sym} -20 1400 0 0 {name=l58 lab=pull_nand0}
C {devices/lab_pin.sym} 20 1430 0 1 {name=l59 lab=vdd}
C {devices/lab_pin.sym} 20 1400 0 1 {name=l60 lab=vdd}
T {2 fins up, 3 down: drives 32 switch fins, turn-on matched to the push} 60 1390 0 0 0.2 0.2 {}
C {prim/nfet.sym} 0 1500 0 0 {name=Npull_gate_n0 model=nmos_rvt nfin=3}
C {devices/lab_pin.sym} 20 1470 0 1 {name=l61 lab=pull_gate0}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l62 lab=pull_nand0}
C {devices/lab_pin.sym} 20 1530 0 1 {name=l63 lab=vss}
C {devices/lab_pin.sym} 20 1500 0 1 {name=l64 lab=vss}
C {prim/nfet.sym} 0 1650 0 0 {name=Npull_switch0 model=nmos_slvt nfin=32}
C {devices/lab_pin.sym} 20 1620 0 1 {name=l65 lab=pad}
C {devices/lab_pin.sym} -20 1650 0 0 {name=l66 lab=pull_gate0}
C {devices/lab_pin.sym} 20 1680 0 1 {name=l67 lab=pull_node0}
C {devices/lab_pin.sym} 20 1650 0 1 {name=l68 lab=vss}
T {32 fins slvt: about 30 mV at the 0.13 V pad low peak} 60 1640 0 0 0.2 0.2 {}
C {prim/nfet.sym} 0 1750 0 0 {name=Npull_sink0 model=nmos_rvt nfin=96}
C {devices/lab_pin.sym} 20 1720 0 1 {name=l69 lab=pull_node0}
C {devices/lab_pin.sym} -20 1750 0 0 {name=l70 lab=veqn}
C {devices/lab_pin.sym} 20 1780 0 1 {name=l71 lab=vss}
C {devices/lab_pin.sym} 20 1750 0 1 {name=l72 lab=vss}
T {96 fins: low overdrive so it still sinks near 90 mV} 60 1740 0 0 0.2 0.2 {}
C {prim/wire.sym} 1000 0 0 0 {name=Cw_push_nand0}
C {devices/lab_pin.sym} 1000 -30 0 1 {name=l73 lab=push_nand0}
C {devices/lab_pin.sym} 1000 30 0 1 {name=l74 lab=vss}
C {prim/wire.sym} 1000 100 0 0 {name=Cw_push_stack0}
C {devices/lab_pin.sym} 1000 70 0 1 {name=l75 lab=push_stack0}
C {devices/lab_pin.sym} 1000 130 0 1 {name=l76 lab=vss}
C {prim/wire.sym} 1000 200 0 0 {name=Cw_push_drive0}
C {devices/lab_pin.sym} 1000 170 0 1 {name=l77 lab=push_drive0}
C {devices/lab_pin.sym} 1000 230 0 1 {name=l78 lab=vss}
C {prim/wire.sym} 1000 300 0 0 {name=Cw_push_gate0}
C {devices/lab_pin.sym} 1000 270 0 1 {name=l79 lab=push_gate0}
C {devices/lab_pin.sym} 1000 330 0 1 {name=l80 lab=vss}
C {prim/wire.sym} 1000 400 0 0 {name=Cw_push_node0}
C {devices/lab_pin.sym} 1000 370 0 1 {name=l81 lab=push_node0}
C {devices/lab_pin.sym} 1000 430 0 1 {name=l82 lab=vss}
C {prim/wire.sym} 1000 500 0 0 {name=Cw_pull_nand0}
C {devices/lab_pin.sym} 1000 470 0 1 {name=l83 lab=pull_nand0}
C {devices/lab_pin.sym} 1000 530 0 1 {name=l84 lab=vss}
C {prim/wire.sym} 1000 600 0 0 {name=Cw_pull_stack0}
C {devices/lab_pin.sym} 1000 570 0 1 {name=l85 lab=pull_stack0}
C {devices/lab_pin.sym} 1000 630 0 1 {name=l86 lab=vss}
C {prim/wire.sym} 1000 700 0 0 {name=Cw_pull_gate0}
C {devices/lab_pin.sym} 1000 670 0 1 {name=l87 lab=pull_gate0}
C {devices/lab_pin.sym} 1000 730 0 1 {name=l88 lab=vss}
C {prim/wire.sym} 1000 800 0 0 {name=Cw_pull_node0}
C {devices/lab_pin.sym} 1000 770 0 1 {name=l89 lab=pull_node0}
C {devices/lab_pin.sym} 1000 830 0 1 {name=l90 lab=vss}
T {bit 1} 1400 -250 0 0 0.3 0.3 {}
C {prim/pfet.sym} 1400 0 0 0 {name=Npush_nand_a1 model=pmos_rvt nfin=2}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l91 lab=push_nand1}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l92 lab=tpush}
C {devices/lab_pin.sym} 1420 30 0 1 {name=l93 lab=vdd}
C {devices/lab_pin.sym} 1420 0 0 1 {name=l94 lab=vdd}
T {one fin a unit, so tpush sees 62 fins from all bits} 1460 -10 0 0 0.2 0.2 {}
C {prim/pfet.sym} 1700 0 0 0 {name=Npush_nand_b1 model=pmos_rvt nfin=2}
C {devices/lab_pin.sym} 1720 -30 0 1 {name=l95 lab=push_nand1}
C {devices/lab_pin.sym} 1680 0 0 0 {name=l96 lab=b1}
C {devices/lab_pin.sym} 1720 30 0 1 {name=l97 lab=vdd}
C {devices/lab_pin.sym} 1720 0 0 1 {name=l98 lab=vdd}
C {prim/nfet.sym} 1400 100 0 0 {name=Npush_nand_c1 model=nmos_rvt nfin=2}
C {devices/lab_pin.sym} 1420 70 0 1 {name=l99 lab=push_nand1}
C {devices/lab_pin.sym} 1380 100 0 0 {name=l100 lab=tpush}
C {devices/lab_pin.sym} 1420 130 0 1 {name=l101 lab=push_stack1}
C {devices/lab_pin.sym} 1420 100 0 1 {name=l102 lab=vss}
T {toggle next to the output for the faster edge} 1460 90 0 0 0.2 0.2 {}
C {prim/nfet.sym} 1400 200 0 0 {name=Npush_nand_d1 model=nmos_rvt nfin=6}
C {devices/lab_pin.sym} 1420 170 0 1 {name=l103 lab=push_stack1}
C {devices/lab_pin.sym} 1380 200 0 0 {name=l104 lab=b1}
C {devices/lab_pin.sym} 1420 230 0 1 {name=l105 lab=vss}
C {devices/lab_pin.sym} 1420 200 0 1 {name=l106 lab=vss}
T {three fins a unit: static enable, wide so the stack is nearly one device} 1460 190 0 0 0.2 0.2 {}
C {prim/pfet.sym} 1400 300 0 0 {name=Npush_drive_p1 model=pmos_rvt nfin=4}
C {devices/lab_pin.sym} 1420 270 0 1 {name=l107 lab=push_drive1}
C {devices/lab_pin.sym} 1380 300 0 0 {name=l108 lab=push_nand1}
C {devices/lab_pin.sym} 1420 330 0 1 {name=l109 lab=vdd}
C {devices/lab_pin.sym} 1420 300 0 1 {name=l110 lab=vdd}
T {strong pull-down so the switch lets go as early as the pull side} 1460 290 0 0 0.2 0.2 {}
C {prim/nfet.sym} 1400 400 0 0 {name=Npush_drive_n1 model=nmos_rvt nfin=6}
C {devices/lab_pin.sym} 1420 370 0 1 {name=l111 lab=push_drive1}
C {devices/lab_pin.sym} 1380 400 0 0 {name=l112 lab=push_nand1}
C {devices/lab_pin.sym} 1420 430 0 1 {name=l113 lab=vss}
C {devices/lab_pin.sym} 1420 400 0 1 {name=l114 lab=vss}
C {prim/pfet.sym} 1400 550 0 0 {name=Npush_gate_p1 model=pmos_rvt nfin=16}
C {devices/lab_pin.sym} 1420 520 0 1 {name=l115 lab=push_gate1}
C {devices/lab_pin.sym} 1380 550 0 0 {name=l116 lab=push_drive1}
C {devices/lab_pin.sym} 1420 580 0 1 {name=l117 lab=vdd}
C {devices/lab_pin.sym} 1420 550 0 1 {name=l118 lab=vdd}
T {16 fins: drives 96 switch fins} 1460 540 0 0 0.2 0.2 {}
C {prim/nfet.sym} 1400 650 0 0 {name=Npush_gate_n1 model=nmos_rvt nfin=16}
C {devices/lab_pin.sym} 1420 620 0 1 {name=l119 lab=push_gate1}
C {devices/lab_pin.sym} 1380 650 0 0 {name=l120 lab=push_drive1}
C {devices/lab_pin.sym} 1420 680 0 1 {name=l121 lab=vss}
C {devices/lab_pin.sym} 1420 650 0 1 {name=l122 lab=vss}
C {prim/pfet.sym} 1400 800 0 0 {name=Npush_switch1 model=pmos_slvt nfin=96}
C {devices/lab_pin.sym} 1420 770 0 1 {name=l123 lab=pad}
C {devices/lab_pin.sym} 1380 800 0 0 {name=l124 lab=push_gate1}
C {devices/lab_pin.sym} 1420 830 0 1 {name=l125 lab=push_node1}
C {devices/lab_pin.sym} 1420 800 0 1 {name=l126 lab=vdd}
T {96 fins slvt: about 40 mV at the 0.57 V pad peak} 1460 790 0 0 0.2 0.2 {}
C {prim/pfet.sym} 1400 900 0 0 {name=Npush_source1 model=pmos_rvt nfin=256}
C {devices/lab_pin.sym} 1420 870 0 1 {name=l127 lab=push_node1}
C {devices/lab_pin.sym} 1380 900 0 0 {name=l128 lab=veqp}
C {devices/lab_pin.sym} 1420 930 0 1 {name=l129 lab=vdd}
C {devices/lab_pin.sym} 1420 900 0 1 {name=l130 lab=vdd}
T {256 fins: low overdrive so it still sources near 80 mV} 1460 890 0 0 0.2 0.2 {}
C {prim/pfet.sym} 1400 1100 0 0 {name=Npull_nand_a1 model=pmos_rvt nfin=2}
C {devices/lab_pin.sym} 1420 1070 0 1 {name=l131 lab=pull_nand1}
C {devices/lab_pin.sym} 1380 1100 0 0 {name=l132 lab=tpull}
C {devices/lab_pin.sym} 1420 1130 0 1 {name=l133 lab=vdd}
C {devices/lab_pin.sym} 1420 1100 0 1 {name=l134 lab=vdd}
T {one fin a unit, the same toggle load as the push side} 1460 1090 0 0 0.2 0.2 {}
C {prim/pfet.sym} 1700 1100 0 0 {name=Npull_nand_b1 model=pmos_rvt nfin=2}
C {devices/lab_pin.sym} 1720 1070 0 1 {name=l135 lab=pull_nand1}
C {devices/lab_pin.sym} 1680 1100 0 0 {name=l136 lab=b1}
C {devices/lab_pin.sym} 1720 1130 0 1 {name=l137 lab=vdd}
C {devices/lab_pin.sym} 1720 1100 0 1 {name=l138 lab=vdd}
C {prim/nfet.sym} 1400 1200 0 0 {name=Npull_nand_c1 model=nmos_rvt nfin=2}
C {devices/lab_pin.sym} 1420 1170 0 1 {name=l139 lab=pull_nand1}
C {devices/lab_pin.sym} 1380 1200 0 0 {name=l140 lab=tpull}
C {devices/lab_pin.sym} 1420 1230 0 1 {name=l141 lab=pull_stack1}
C {devices/lab_pin.sym} 1420 1200 0 1 {name=l142 lab=vss}
T {weak stack: slows the pull, which has one stage less than the push} 1460 1190 0 0 0.2 0.2 {}
C {prim/nfet.sym} 1400 1300 0 0 {name=Npull_nand_d1 model=nmos_rvt nfin=2}
C {devices/lab_pin.sym} 1420 1270 0 1 {name=l143 lab=pull_stack1}
C {devices/lab_pin.sym} 1380 1300 0 0 {name=l144 lab=b1}
C {devices/lab_pin.sym} 1420 1330 0 1 {name=l145 lab=vss}
C {devices/lab_pin.sym} 1420 1300 0 1 {name=l146 lab=vss}
C {prim/pfet.sym} 1400 1400 0 0 {name=Npull_gate_p1 model=pmos_rvt nfin=4}
C {devices/lab_pin.sym} 1420 1370 0 1 {name=l147 lab=pull_gate1}
C {devices/lab_pin.sym} 1380 1400 0 0 {name=l148 lab=pull_nand1}
C {devices/lab_pin.sym} 1420 1430 0 1 {name=l149 lab=vdd}
C {devices/lab_pin.sym} 1420 1400 0 1 {name=l150 lab=vdd}
T {4 fins up, 6 down: drives 64 switch fins, turn-on matched to the push} 1460 1390 0 0 0.2 0.2 {}
C {prim/nfet.sym} 1400 1500 0 0 {name=Npull_gate_n1 model=nmos_rvt nfin=6}
C {devices/lab_pin.sym} 1420 1470 0 1 {name=l151 lab=pull_gate1}
C {devices/lab_pin.sym} 1380 1500 0 0 {name=l152 lab=pull_nand1}
C {devices/lab_pin.sym} 1420 1530 0 1 {name=l153 lab=vss}
C {devices/lab_pin.sym} 1420 1500 0 1 {name=l154 lab=vss}
C {prim/nfet.sym} 1400 1650 0 0 {name=Npull_switch1 model=nmos_slvt nfin=64}
C {devices/lab_pin.sym} 1420 1620 0 1 {name=l155 lab=pad}
C {devices/lab_pin.sym} 1380 1650 0 0 {name=l156 lab=pull_gate1}
C {devices/lab_pin.sym} 1420 1680 0 1 {name=l157 lab=pull_node1}
C {devices/lab_pin.sym} 1420 1650 0 1 {name=l158 lab=vss}
T {64 fins slvt: about 30 mV at the 0.13 V pad low peak} 1460 1640 0 0 0.2 0.2 {}
C {prim/nfet.sym} 1400 1750 0 0 {name=Npull_sink1 model=nmos_rvt nfin=192}
C {devices/lab_pin.sym} 1420 1720 0 1 {name=l159 lab=pull_node1}
C {devices/lab_pin.sym} 1380 1750 0 0 {name=l160 lab=veqn}
C {devices/lab_pin.sym} 1420 1780 0 1 {name=l161 lab=vss}
C {devices/lab_pin.sym} 1420 1750 0 1 {name=l162 lab=vss}
T {192 fins: low overdrive so it still sinks near 90 mV} 1460 1740 0 0 0.2 0.2 {}
C {prim/wire.sym} 2400 0 0 0 {name=Cw_push_nand1}
C {devices/lab_pin.sym} 2400 -30 0 1 {name=l163 lab=push_nand1}
C {devices/lab_pin.sym} 2400 30 0 1 {name=l164 lab=vss}
C {prim/wire.sym} 2400 100 0 0 {name=Cw_push_stack1}
C {devices/lab_pin.sym} 2400 70 0 1 {name=l165 lab=push_stack1}
C {devices/lab_pin.sym} 2400 130 0 1 {name=l166 lab=vss}
C {prim/wire.sym} 2400 200 0 0 {name=Cw_push_drive1}
C {devices/lab_pin.sym} 2400 170 0 1 {name=l167 lab=push_drive1}
C {devices/lab_pin.sym} 2400 230 0 1 {name=l168 lab=vss}
C {prim/wire.sym} 2400 300 0 0 {name=Cw_push_gate1}
C {devices/lab_pin.sym} 2400 270 0 1 {name=l169 lab=push_gate1}
C {devices/lab_pin.sym} 2400 330 0 1 {name=l170 lab=vss}
C {prim/wire.sym} 2400 400 0 0 {name=Cw_push_node1}
C {devices/lab_pin.sym} 2400 370 0 1 {name=l171 lab=push_node1}
C {devices/lab_pin.sym} 2400 430 0 1 {name=l172 lab=vss}
C {prim/wire.sym} 2400 500 0 0 {name=Cw_pull_nand1}
C {devices/lab_pin.sym} 2400 470 0 1 {name=l173 lab=pull_nand1}
C {devices/lab_pin.sym} 2400 530 0 1 {name=l174 lab=vss}
C {prim/wire.sym} 2400 600 0 0 {name=Cw_pull_stack1}
C {devices/lab_pin.sym} 2400 570 0 1 {name=l175 lab=pull_stack1}
C {devices/lab_pin.sym} 2400 630 0 1 {name=l176 lab=vss}
C {prim/wire.sym} 2400 700 0 0 {name=Cw_pull_gate1}
C {devices/lab_pin.sym} 2400 670 0 1 {name=l177 lab=pull_gate1}
C {devices/lab_pin.sym} 2400 730 0 1 {name=l178 lab=vss}
C {prim/wire.sym} 2400 800 0 0 {name=Cw_pull_node1}
C {devices/lab_pin.sym} 2400 770 0 1 {name=l179 lab=pull_node1}
C {devices/lab_pin.sym} 2400 830 0 1 {name=l180 lab=vss}
T {bit 2} 2800 -250 0 0 0.3 0.3 {}
C {prim/pfet.sym} 2800 0 0 0 {name=Npush_nand_a2 model=pmos_rvt nfin=4}
C {devices/lab_pin.sym} 2820 -30 0 1 {name=l181 lab=push_nand2}
C {devices/lab_pin.sym} 2780 0 0 0 {name=l182 lab=tpush}
C {devices/lab_pin.sym} 2820 30 0 1 {name=l183 lab=vdd}
C {devices/lab_pin.sym} 2820 0 0 1 {name=l184 lab=vdd}
T {one fin a unit, so tpush sees 62 fins from all bits} 2860 -10 0 0 0.2 0.2 {}
C {prim/pfet.sym} 3100 0 0 0 {name=Npush_nand_b2 model=pmos_rvt nfin=4}
C {devices/lab_pin.sym} 3120 -30 0 1 {name=l185 lab=push_nand2}
C {devices/lab_pin.sym} 3080 0 0 0 {name=l186 lab=b2}
C {devices/lab_pin.sym} 3120 30 0 1 {name=l187 lab=vdd}
C {devices/lab_pin.sym} 3120 0 0 1 {name=l188 lab=vdd}
C {prim/nfet.sym} 2800 100 0 0 {name=Npush_nand_c2 model=nmos_rvt nfin=4}
C {devices/lab_pin.sym} 2820 70 0 1 {name=l189 lab=push_nand2}
C {devices/lab_pin.sym} 2780 100 0 0 {name=l190 lab=tpush}
C {devices/lab_pin.sym} 2820 130 0 1 {name=l191 lab=push_stack2}
C {devices/lab_pin.sym} 2820 100 0 1 {name=l192 lab=vss}
T {toggle next to the output for the faster edge} 2860 90 0 0 0.2 0.2 {}
C {prim/nfet.sym} 2800 200 0 0 {name=Npush_nand_d2 model=nmos_rvt nfin=12}
C {devices/lab_pin.sym} 2820 170 0 1 {name=l193 lab=push_stack2}
C {devices/lab_pin.sym} 2780 200 0 0 {name=l194 lab=b2}
C {devices/lab_pin.sym} 2820 230 0 1 {name=l195 lab=vss}
C {devices/lab_pin.sym} 2820 200 0 1 {name=l196 lab=vss}
T {three fins a unit: static enable, wide so the stack is nearly one device} 2860 190 0 0 0.2 0.2 {}
C {prim/pfet.sym} 2800 300 0 0 {name=Npush_drive_p2 model=pmos_rvt nfin=8}
C {devices/lab_pin.sym} 2820 270 0 1 {name=l197 lab=push_drive2}
C {devices/lab_pin.sym} 2780 300 0 0 {name=l198 lab=push_nand2}
C {devices/lab_pin.sym} 2820 330 0 1 {name=l199 lab=vdd}
C {devices/lab_pin.sym} 2820 300 0 1 {name=l200 lab=vdd}
T {strong pull-down so the switch lets go as early as the pull side} 2860 290 0 0 0.2 0.2 {}
C {prim/nfet.sym} 2800 400 0 0 {name=Npush_drive_n2 model=nmos_rvt nfin=12}
C {devices/lab_pin.sym} 2820 370 0 1 {name=l201 lab=push_drive2}
C {devices/lab_pin.sym} 2780 400 0 0 {name=l202 lab=push_nand2}
C {devices/lab_pin.sym} 2820 430 0 1 {name=l203 lab=vss}
C {devices/lab_pin.sym} 2820 400 0 1 {name=l204 lab=vss}
C {prim/pfet.sym} 2800 550 0 0 {name=Npush_gate_p2 model=pmos_rvt nfin=32}
C {devices/lab_pin.sym} 2820 520 0 1 {name=l205 lab=push_gate2}
C {devices/lab_pin.sym} 2780 550 0 0 {name=l206 lab=push_drive2}
C {devices/lab_pin.sym} 2820 580 0 1 {name=l207 lab=vdd}
C {devices/lab_pin.sym} 2820 550 0 1 {name=l208 lab=vdd}
T {32 fins: drives 192 switch fins} 2860 540 0 0 0.2 0.2 {}
C {prim/nfet.sym} 2800 650 0 0 {name=Npush_gate_n2 model=nmos_rvt nfin=32}
C {devices/lab_pin.sym} 2820 620 0 1 {name=l209 lab=push_gate2}
C {devices/lab_pin.sym} 2780 650 0 0 {name=l210 lab=push_drive2}
C {devices/lab_pin.sym} 2820 680 0 1 {name=l211 lab=vss}
C {devices/lab_pin.sym} 2820 650 0 1 {name=l212 lab=vss}
C {prim/pfet.sym} 2800 800 0 0 {name=Npush_switch2 model=pmos_slvt nfin=192}
C {devices/lab_pin.sym} 2820 770 0 1 {name=l213 lab=pad}
C {devices/lab_pin.sym} 2780 800 0 0 {name=l214 lab=push_gate2}
C {devices/lab_pin.sym} 2820 830 0 1 {name=l215 lab=push_node2}
C {devices/lab_pin.sym} 2820 800 0 1 {name=l216 lab=vdd}
T {192 fins slvt: about 40 mV at the 0.57 V pad peak} 2860 790 0 0 0.2 0.2 {}
C {prim/pfet.sym} 2800 900 0 0 {name=Npush_source2 model=pmos_rvt nfin=512}
C {devices/lab_pin.sym} 2820 870 0 1 {name=l217 lab=push_node2}
C {devices/lab_pin.sym} 2780 900 0 0 {name=l218 lab=veqp}
C {devices/lab_pin.sym} 2820 930 0 1 {name=l219 lab=vdd}
C {devices/lab_pin.sym} 2820 900 0 1 {name=l220 lab=vdd}
T {512 fins: low overdrive so it still sources near 80 mV} 2860 890 0 0 0.2 0.2 {}
C {prim/pfet.sym} 2800 1100 0 0 {name=Npull_nand_a2 model=pmos_rvt nfin=4}
C {devices/lab_pin.sym} 2820 1070 0 1 {name=l221 lab=pull_nand2}
C {devices/lab_pin.sym} 2780 1100 0 0 {name=l222 lab=tpull}
C {devices/lab_pin.sym} 2820 1130 0 1 {name=l223 lab=vdd}
C {devices/lab_pin.sym} 2820 1100 0 1 {name=l224 lab=vdd}
T {one fin a unit, the same toggle load as the push side} 2860 1090 0 0 0.2 0.2 {}
C {prim/pfet.sym} 3100 1100 0 0 {name=Npull_nand_b2 model=pmos_rvt nfin=4}
C {devices/lab_pin.sym} 3120 1070 0 1 {name=l225 lab=pull_nand2}
C {devices/lab_pin.sym} 3080 1100 0 0 {name=l226 lab=b2}
C {devices/lab_pin.sym} 3120 1130 0 1 {name=l227 lab=vdd}
C {devices/lab_pin.sym} 3120 1100 0 1 {name=l228 lab=vdd}
C {prim/nfet.sym} 2800 1200 0 0 {name=Npull_nand_c2 model=nmos_rvt nfin=4}
C {devices/lab_pin.sym} 2820 1170 0 1 {name=l229 lab=pull_nand2}
C {devices/lab_pin.sym} 2780 1200 0 0 {name=l230 lab=tpull}
C {devices/lab_pin.sym} 2820 1230 0 1 {name=l231 lab=pull_stack2}
C {devices/lab_pin.sym} 2820 1200 0 1 {name=l232 lab=vss}
T {weak stack: slows the pull, which has one stage less than the push} 2860 1190 0 0 0.2 0.2 {}
C {prim/nfet.sym} 2800 1300 0 0 {name=Npull_nand_d2 model=nmos_rvt nfin=4}
C {devices/lab_pin.sym} 2820 1270 0 1 {name=l233 lab=pull_stack2}
C {devices/lab_pin.sym} 2780 1300 0 0 {name=l234 lab=b2}
C {devices/lab_pin.sym} 2820 1330 0 1 {name=l235 lab=vss}
C {devices/lab_pin.sym} 2820 1300 0 1 {name=l236 lab=vss}
C {prim/pfet.sym} 2800 1400 0 0 {name=Npull_gate_p2 model=pmos_rvt nfin=8}
C {devices/lab_pin.sym} 2820 1370 0 1 {name=l237 lab=pull_gate2}
C {devices/lab_pin.sym} 2780 1400 0 0 {name=l238 lab=pull_nand2}
C {devices/lab_pin.sym} 2820 1430 0 1 {name=l239 lab=vdd}
C {devices/lab_pin.sym} 2820 1400 0 1 {name=l240 lab=vdd}
T {8 fins up, 12 down: drives 128 switch fins, turn-on matched to the push} 2860 1390 0 0 0.2 0.2 {}
C {prim/nfet.sym} 2800 1500 0 0 {name=Npull_gate_n2 model=nmos_rvt nfin=12}
C {devices/lab_pin.sym} 2820 1470 0 1 {name=l241 lab=pull_gate2}
C {devices/lab_pin.sym} 2780 1500 0 0 {name=l242 lab=pull_nand2}
C {devices/lab_pin.sym} 2820 1530 0 1 {name=l243 lab=vss}
C {devices/lab_pin.sym} 2820 1500 0 1 {name=l244 lab=vss}
C {prim/nfet.sym} 2800 1650 0 0 {name=Npull_switch2 model=nmos_slvt nfin=128}
C {devices/lab_pin.sym} 2820 1620 0 1 {name=l245 lab=pad}
C {devices/lab_pin.sym} 2780 1650 0 0 {name=l246 lab=pull_gate2}
C {devices/lab_pin.sym} 2820 1680 0 1 {name=l247 lab=pull_node2}
C {devices/lab_pin.sym} 2820 1650 0 1 {name=l248 lab=vss}
T {128 fins slvt: about 30 mV at the 0.13 V pad low peak} 2860 1640 0 0 0.2 0.2 {}
C {prim/nfet.sym} 2800 1750 0 0 {name=Npull_sink2 model=nmos_rvt nfin=384}
C {devices/lab_pin.sym} 2820 1720 0 1 {name=l249 lab=pull_node2}
C {devices/lab_pin.sym} 2780 1750 0 0 {name=l250 lab=veqn}
C {devices/lab_pin.sym} 2820 1780 0 1 {name=l251 lab=vss}
C {devices/lab_pin.sym} 2820 1750 0 1 {name=l252 lab=vss}
T {384 fins: low overdrive so it still sinks near 90 mV} 2860 1740 0 0 0.2 0.2 {}
C {prim/wire.sym} 3800 0 0 0 {name=Cw_push_nand2}
C {devices/lab_pin.sym} 3800 -30 0 1 {name=l253 lab=push_nand2}
C {devices/lab_pin.sym} 3800 30 0 1 {name=l254 lab=vss}
C {prim/wire.sym} 3800 100 0 0 {name=Cw_push_stack2}
C {devices/lab_pin.sym} 3800 70 0 1 {name=l255 lab=push_stack2}
C {devices/lab_pin.sym} 3800 130 0 1 {name=l256 lab=vss}
C {prim/wire.sym} 3800 200 0 0 {name=Cw_push_drive2}
C {devices/lab_pin.sym} 3800 170 0 1 {name=l257 lab=push_drive2}
C {devices/lab_pin.sym} 3800 230 0 1 {name=l258 lab=vss}
C {prim/wire.sym} 3800 300 0 0 {name=Cw_push_gate2}
C {devices/lab_pin.sym} 3800 270 0 1 {name=l259 lab=push_gate2}
C {devices/lab_pin.sym} 3800 330 0 1 {name=l260 lab=vss}
C {prim/wire.sym} 3800 400 0 0 {name=Cw_push_node2}
C {devices/lab_pin.sym} 3800 370 0 1 {name=l261 lab=push_node2}
C {devices/lab_pin.sym} 3800 430 0 1 {name=l262 lab=vss}
C {prim/wire.sym} 3800 500 0 0 {name=Cw_pull_nand2}
C {devices/lab_pin.sym} 3800 470 0 1 {name=l263 lab=pull_nand2}
C {devices/lab_pin.sym} 3800 530 0 1 {name=l264 lab=vss}
C {prim/wire.sym} 3800 600 0 0 {name=Cw_pull_stack2}
C {devices/lab_pin.sym} 3800 570 0 1 {name=l265 lab=pull_stack2}
C {devices/lab_pin.sym} 3800 630 0 1 {name=l266 lab=vss}
C {prim/wire.sym} 3800 700 0 0 {name=Cw_pull_gate2}
C {devices/lab_pin.sym} 3800 670 0 1 {name=l267 lab=pull_gate2}
C {devices/lab_pin.sym} 3800 730 0 1 {name=l268 lab=vss}
C {prim/wire.sym} 3800 800 0 0 {name=Cw_pull_node2}
C {devices/lab_pin.sym} 3800 770 0 1 {name=l269 lab=pull_node2}
C {devices/lab_pin.sym} 3800 830 0 1 {name=l270 lab=vss}
T {bit 3} 4200 -250 0 0 0.3 0.3 {}
C {prim/pfet.sym} 4200 0 0 0 {name=Npush_nand_a3 model=pmos_rvt nfin=8}
C {devices/lab_pin.sym} 4220 -30 0 1 {name=l271 lab=push_nand3}
C {devices/lab_pin.sym} 4180 0 0 0 {name=l272 lab=tpush}
C {devices/lab_pin.sym} 4220 30 0 1 {name=l273 lab=vdd}
C {devices/lab_pin.sym} 4220 0 0 1 {name=l274 lab=vdd}
T {one fin a unit, so tpush sees 62 fins from all bits} 4260 -10 0 0 0.2 0.2 {}
C {prim/pfet.sym} 4500 0 0 0 {name=Npush_nand_b3 model=pmos_rvt nfin=8}
C {devices/lab_pin.sym} 4520 -30 0 1 {name=l275 lab=push_nand3}
C {devices/lab_pin.sym} 4480 0 0 0 {name=l276 lab=b3}
C {devices/lab_pin.sym} 4520 30 0 1 {name=l277 lab=vdd}
C {devices/lab_pin.sym} 4520 0 0 1 {name=l278 lab=vdd}
C {prim/nfet.sym} 4200 100 0 0 {name=Npush_nand_c3 model=nmos_rvt nfin=8}
C {devices/lab_pin.sym} 4220 70 0 1 {name=l279 lab=push_nand3}
C {devices/lab_pin.sym} 4180 100 0 0 {name=l280 lab=tpush}
C {devices/lab_pin.sym} 4220 130 0 1 {name=l281 lab=push_stack3}
C {devices/lab_pin.sym} 4220 100 0 1 {name=l282 lab=vss}
T {toggle next to the output for the faster edge} 4260 90 0 0 0.2 0.2 {}
C {prim/nfet.sym} 4200 200 0 0 {name=Npush_nand_d3 model=nmos_rvt nfin=24}
C {devices/lab_pin.sym} 4220 170 0 1 {name=l283 lab=push_stack3}
C {devices/lab_pin.sym} 4180 200 0 0 {name=l284 lab=b3}
C {devices/lab_pin.sym} 4220 230 0 1 {name=l285 lab=vss}
C {devices/lab_pin.sym} 4220 200 0 1 {name=l286 lab=vss}
T {three fins a unit: static enable, wide so the stack is nearly one device} 4260 190 0 0 0.2 0.2 {}
C {prim/pfet.sym} 4200 300 0 0 {name=Npush_drive_p3 model=pmos_rvt nfin=16}
C {devices/lab_pin.sym} 4220 270 0 1 {name=l287 lab=push_drive3}
C {devices/lab_pin.sym} 4180 300 0 0 {name=l288 lab=push_nand3}
C {devices/lab_pin.sym} 4220 330 0 1 {name=l289 lab=vdd}
C {devices/lab_pin.sym} 4220 300 0 1 {name=l290 lab=vdd}
T {strong pull-down so the switch lets go as early as the pull side} 4260 290 0 0 0.2 0.2 {}
C {prim/nfet.sym} 4200 400 0 0 {name=Npush_drive_n3 model=nmos_rvt nfin=24}
C {devices/lab_pin.sym} 4220 370 0 1 {name=l291 lab=push_drive3}
C {devices/lab_pin.sym} 4180 400 0 0 {name=l292 lab=push_nand3}
C {devices/lab_pin.sym} 4220 430 0 1 {name=l293 lab=vss}
C {devices/lab_pin.sym} 4220 400 0 1 {name=l294 lab=vss}
C {prim/pfet.sym} 4200 550 0 0 {name=Npush_gate_p3 model=pmos_rvt nfin=64}
C {devices/lab_pin.sym} 4220 520 0 1 {name=l295 lab=push_gate3}
C {devices/lab_pin.sym} 4180 550 0 0 {name=l296 lab=push_drive3}
C {devices/lab_pin.sym} 4220 580 0 1 {name=l297 lab=vdd}
C {devices/lab_pin.sym} 4220 550 0 1 {name=l298 lab=vdd}
T {64 fins: drives 384 switch fins} 4260 540 0 0 0.2 0.2 {}
C {prim/nfet.sym} 4200 650 0 0 {name=Npush_gate_n3 model=nmos_rvt nfin=64}
C {devices/lab_pin.sym} 4220 620 0 1 {name=l299 lab=push_gate3}
C {devices/lab_pin.sym} 4180 650 0 0 {name=l300 lab=push_drive3}
C {devices/lab_pin.sym} 4220 680 0 1 {name=l301 lab=vss}
C {devices/lab_pin.sym} 4220 650 0 1 {name=l302 lab=vss}
C {prim/pfet.sym} 4200 800 0 0 {name=Npush_switch3 model=pmos_slvt nfin=384}
C {devices/lab_pin.sym} 4220 770 0 1 {name=l303 lab=pad}
C {devices/lab_pin.sym} 4180 800 0 0 {name=l304 lab=push_gate3}
C {devices/lab_pin.sym} 4220 830 0 1 {name=l305 lab=push_node3}
C {devices/lab_pin.sym} 4220 800 0 1 {name=l306 lab=vdd}
T {384 fins slvt: about 40 mV at the 0.57 V pad peak} 4260 790 0 0 0.2 0.2 {}
C {prim/pfet.sym} 4200 900 0 0 {name=Npush_source3 model=pmos_rvt nfin=1024}
C {devices/lab_pin.sym} 4220 870 0 1 {name=l307 lab=push_node3}
C {devices/lab_pin.sym} 4180 900 0 0 {name=l308 lab=veqp}
C {devices/lab_pin.sym} 4220 930 0 1 {name=l309 lab=vdd}
C {devices/lab_pin.sym} 4220 900 0 1 {name=l310 lab=vdd}
T {1024 fins: low overdrive so it still sources near 80 mV} 4260 890 0 0 0.2 0.2 {}
C {prim/pfet.sym} 4200 1100 0 0 {name=Npull_nand_a3 model=pmos_rvt nfin=8}
C {devices/lab_pin.sym} 4220 1070 0 1 {name=l311 lab=pull_nand3}
C {devices/lab_pin.sym} 4180 1100 0 0 {name=l312 lab=tpull}
C {devices/lab_pin.sym} 4220 1130 0 1 {name=l313 lab=vdd}
C {devices/lab_pin.sym} 4220 1100 0 1 {name=l314 lab=vdd}
T {one fin a unit, the same toggle load as the push side} 4260 1090 0 0 0.2 0.2 {}
C {prim/pfet.sym} 4500 1100 0 0 {name=Npull_nand_b3 model=pmos_rvt nfin=8}
C {devices/lab_pin.sym} 4520 1070 0 1 {name=l315 lab=pull_nand3}
C {devices/lab_pin.sym} 4480 1100 0 0 {name=l316 lab=b3}
C {devices/lab_pin.sym} 4520 1130 0 1 {name=l317 lab=vdd}
C {devices/lab_pin.sym} 4520 1100 0 1 {name=l318 lab=vdd}
C {prim/nfet.sym} 4200 1200 0 0 {name=Npull_nand_c3 model=nmos_rvt nfin=8}
C {devices/lab_pin.sym} 4220 1170 0 1 {name=l319 lab=pull_nand3}
C {devices/lab_pin.sym} 4180 1200 0 0 {name=l320 lab=tpull}
C {devices/lab_pin.sym} 4220 1230 0 1 {name=l321 lab=pull_stack3}
C {devices/lab_pin.sym} 4220 1200 0 1 {name=l322 lab=vss}
T {weak stack: slows the pull, which has one stage less than the push} 4260 1190 0 0 0.2 0.2 {}
C {prim/nfet.sym} 4200 1300 0 0 {name=Npull_nand_d3 model=nmos_rvt nfin=8}
C {devices/lab_pin.sym} 4220 1270 0 1 {name=l323 lab=pull_stack3}
C {devices/lab_pin.sym} 4180 1300 0 0 {name=l324 lab=b3}
C {devices/lab_pin.sym} 4220 1330 0 1 {name=l325 lab=vss}
C {devices/lab_pin.sym} 4220 1300 0 1 {name=l326 lab=vss}
C {prim/pfet.sym} 4200 1400 0 0 {name=Npull_gate_p3 model=pmos_rvt nfin=16}
C {devices/lab_pin.sym} 4220 1370 0 1 {name=l327 lab=pull_gate3}
C {devices/lab_pin.sym} 4180 1400 0 0 {name=l328 lab=pull_nand3}
C {devices/lab_pin.sym} 4220 1430 0 1 {name=l329 lab=vdd}
C {devices/lab_pin.sym} 4220 1400 0 1 {name=l330 lab=vdd}
T {16 fins up, 24 down: drives 256 switch fins, turn-on matched to the push} 4260 1390 0 0 0.2 0.2 {}
C {prim/nfet.sym} 4200 1500 0 0 {name=Npull_gate_n3 model=nmos_rvt nfin=24}
C {devices/lab_pin.sym} 4220 1470 0 1 {name=l331 lab=pull_gate3}
C {devices/lab_pin.sym} 4180 1500 0 0 {name=l332 lab=pull_nand3}
C {devices/lab_pin.sym} 4220 1530 0 1 {name=l333 lab=vss}
C {devices/lab_pin.sym} 4220 1500 0 1 {name=l334 lab=vss}
C {prim/nfet.sym} 4200 1650 0 0 {name=Npull_switch3 model=nmos_slvt nfin=256}
C {devices/lab_pin.sym} 4220 1620 0 1 {name=l335 lab=pad}
C {devices/lab_pin.sym} 4180 1650 0 0 {name=l336 lab=pull_gate3}
C {devices/lab_pin.sym} 4220 1680 0 1 {name=l337 lab=pull_node3}
C {devices/lab_pin.sym} 4220 1650 0 1 {name=l338 lab=vss}
T {256 fins slvt: about 30 mV at the 0.13 V pad low peak} 4260 1640 0 0 0.2 0.2 {}
C {prim/nfet.sym} 4200 1750 0 0 {name=Npull_sink3 model=nmos_rvt nfin=768}
C {devices/lab_pin.sym} 4220 1720 0 1 {name=l339 lab=pull_node3}
C {devices/lab_pin.sym} 4180 1750 0 0 {name=l340 lab=veqn}
C {devices/lab_pin.sym} 4220 1780 0 1 {name=l341 lab=vss}
C {devices/lab_pin.sym} 4220 1750 0 1 {name=l342 lab=vss}
T {768 fins: low overdrive so it still sinks near 90 mV} 4260 1740 0 0 0.2 0.2 {}
C {prim/wire.sym} 5200 0 0 0 {name=Cw_push_nand3}
C {devices/lab_pin.sym} 5200 -30 0 1 {name=l343 lab=push_nand3}
C {devices/lab_pin.sym} 5200 30 0 1 {name=l344 lab=vss}
C {prim/wire.sym} 5200 100 0 0 {name=Cw_push_stack3}
C {devices/lab_pin.sym} 5200 70 0 1 {name=l345 lab=push_stack3}
C {devices/lab_pin.sym} 5200 130 0 1 {name=l346 lab=vss}
C {prim/wire.sym} 5200 200 0 0 {name=Cw_push_drive3}
C {devices/lab_pin.sym} 5200 170 0 1 {name=l347 lab=push_drive3}
C {devices/lab_pin.sym} 5200 230 0 1 {name=l348 lab=vss}
C {prim/wire.sym} 5200 300 0 0 {name=Cw_push_gate3}
C {devices/lab_pin.sym} 5200 270 0 1 {name=l349 lab=push_gate3}
C {devices/lab_pin.sym} 5200 330 0 1 {name=l350 lab=vss}
C {prim/wire.sym} 5200 400 0 0 {name=Cw_push_node3}
C {devices/lab_pin.sym} 5200 370 0 1 {name=l351 lab=push_node3}
C {devices/lab_pin.sym} 5200 430 0 1 {name=l352 lab=vss}
C {prim/wire.sym} 5200 500 0 0 {name=Cw_pull_nand3}
C {devices/lab_pin.sym} 5200 470 0 1 {name=l353 lab=pull_nand3}
C {devices/lab_pin.sym} 5200 530 0 1 {name=l354 lab=vss}
C {prim/wire.sym} 5200 600 0 0 {name=Cw_pull_stack3}
C {devices/lab_pin.sym} 5200 570 0 1 {name=l355 lab=pull_stack3}
C {devices/lab_pin.sym} 5200 630 0 1 {name=l356 lab=vss}
C {prim/wire.sym} 5200 700 0 0 {name=Cw_pull_gate3}
C {devices/lab_pin.sym} 5200 670 0 1 {name=l357 lab=pull_gate3}
C {devices/lab_pin.sym} 5200 730 0 1 {name=l358 lab=vss}
C {prim/wire.sym} 5200 800 0 0 {name=Cw_pull_node3}
C {devices/lab_pin.sym} 5200 770 0 1 {name=l359 lab=pull_node3}
C {devices/lab_pin.sym} 5200 830 0 1 {name=l360 lab=vss}
T {bit 4} 5600 -250 0 0 0.3 0.3 {}
C {prim/pfet.sym} 5600 0 0 0 {name=Npush_nand_a4 model=pmos_rvt nfin=16}
C {devices/lab_pin.sym} 5620 -30 0 1 {name=l361 lab=push_nand4}
C {devices/lab_pin.sym} 5580 0 0 0 {name=l362 lab=tpush}
C {devices/lab_pin.sym} 5620 30 0 1 {name=l363 lab=vdd}
C {devices/lab_pin.sym} 5620 0 0 1 {name=l364 lab=vdd}
T {one fin a unit, so tpush sees 62 fins from all bits} 5660 -10 0 0 0.2 0.2 {}
C {prim/pfet.sym} 5900 0 0 0 {name=Npush_nand_b4 model=pmos_rvt nfin=16}
C {devices/lab_pin.sym} 5920 -30 0 1 {name=l365 lab=push_nand4}
C {devices/lab_pin.sym} 5880 0 0 0 {name=l366 lab=b4}
C {devices/lab_pin.sym} 5920 30 0 1 {name=l367 lab=vdd}
C {devices/lab_pin.sym} 5920 0 0 1 {name=l368 lab=vdd}
C {prim/nfet.sym} 5600 100 0 0 {name=Npush_nand_c4 model=nmos_rvt nfin=16}
C {devices/lab_pin.sym} 5620 70 0 1 {name=l369 lab=push_nand4}
C {devices/lab_pin.sym} 5580 100 0 0 {name=l370 lab=tpush}
C {devices/lab_pin.sym} 5620 130 0 1 {name=l371 lab=push_stack4}
C {devices/lab_pin.sym} 5620 100 0 1 {name=l372 lab=vss}
T {toggle next to the output for the faster edge} 5660 90 0 0 0.2 0.2 {}
C {prim/nfet.sym} 5600 200 0 0 {name=Npush_nand_d4 model=nmos_rvt nfin=48}
C {devices/lab_pin.sym} 5620 170 0 1 {name=l373 lab=push_stack4}
C {devices/lab_pin.sym} 5580 200 0 0 {name=l374 lab=b4}
C {devices/lab_pin.sym} 5620 230 0 1 {name=l375 lab=vss}
C {devices/lab_pin.sym} 5620 200 0 1 {name=l376 lab=vss}
T {three fins a unit: static enable, wide so the stack is nearly one device} 5660 190 0 0 0.2 0.2 {}
C {prim/pfet.sym} 5600 300 0 0 {name=Npush_drive_p4 model=pmos_rvt nfin=32}
C {devices/lab_pin.sym} 5620 270 0 1 {name=l377 lab=push_drive4}
C {devices/lab_pin.sym} 5580 300 0 0 {name=l378 lab=push_nand4}
C {devices/lab_pin.sym} 5620 330 0 1 {name=l379 lab=vdd}
C {devices/lab_pin.sym} 5620 300 0 1 {name=l380 lab=vdd}
T {strong pull-down so the switch lets go as early as the pull side} 5660 290 0 0 0.2 0.2 {}
C {prim/nfet.sym} 5600 400 0 0 {name=Npush_drive_n4 model=nmos_rvt nfin=48}
C {devices/lab_pin.sym} 5620 370 0 1 {name=l381 lab=push_drive4}
C {devices/lab_pin.sym} 5580 400 0 0 {name=l382 lab=push_nand4}
C {devices/lab_pin.sym} 5620 430 0 1 {name=l383 lab=vss}
C {devices/lab_pin.sym} 5620 400 0 1 {name=l384 lab=vss}
C {prim/pfet.sym} 5600 550 0 0 {name=Npush_gate_p4 model=pmos_rvt nfin=128}
C {devices/lab_pin.sym} 5620 520 0 1 {name=l385 lab=push_gate4}
C {devices/lab_pin.sym} 5580 550 0 0 {name=l386 lab=push_drive4}
C {devices/lab_pin.sym} 5620 580 0 1 {name=l387 lab=vdd}
C {devices/lab_pin.sym} 5620 550 0 1 {name=l388 lab=vdd}
T {128 fins: drives 768 switch fins} 5660 540 0 0 0.2 0.2 {}
C {prim/nfet.sym} 5600 650 0 0 {name=Npush_gate_n4 model=nmos_rvt nfin=128}
C {devices/lab_pin.sym} 5620 620 0 1 {name=l389 lab=push_gate4}
C {devices/lab_pin.sym} 5580 650 0 0 {name=l390 lab=push_drive4}
C {devices/lab_pin.sym} 5620 680 0 1 {name=l391 lab=vss}
C {devices/lab_pin.sym} 5620 650 0 1 {name=l392 lab=vss}
C {prim/pfet.sym} 5600 800 0 0 {name=Npush_switch4 model=pmos_slvt nfin=768}
C {devices/lab_pin.sym} 5620 770 0 1 {name=l393 lab=pad}
C {devices/lab_pin.sym} 5580 800 0 0 {name=l394 lab=push_gate4}
C {devices/lab_pin.sym} 5620 830 0 1 {name=l395 lab=push_node4}
C {devices/lab_pin.sym} 5620 800 0 1 {name=l396 lab=vdd}
T {768 fins slvt: about 40 mV at the 0.57 V pad peak} 5660 790 0 0 0.2 0.2 {}
C {prim/pfet.sym} 5600 900 0 0 {name=Npush_source4 model=pmos_rvt nfin=2048}
C {devices/lab_pin.sym} 5620 870 0 1 {name=l397 lab=push_node4}
C {devices/lab_pin.sym} 5580 900 0 0 {name=l398 lab=veqp}
C {devices/lab_pin.sym} 5620 930 0 1 {name=l399 lab=vdd}
C {devices/lab_pin.sym} 5620 900 0 1 {name=l400 lab=vdd}
T {2048 fins: low overdrive so it still sources near 80 mV} 5660 890 0 0 0.2 0.2 {}
C {prim/pfet.sym} 5600 1100 0 0 {name=Npull_nand_a4 model=pmos_rvt nfin=16}
C {devices/lab_pin.sym} 5620 1070 0 1 {name=l401 lab=pull_nand4}
C {devices/lab_pin.sym} 5580 1100 0 0 {name=l402 lab=tpull}
C {devices/lab_pin.sym} 5620 1130 0 1 {name=l403 lab=vdd}
C {devices/lab_pin.sym} 5620 1100 0 1 {name=l404 lab=vdd}
T {one fin a unit, the same toggle load as the push side} 5660 1090 0 0 0.2 0.2 {}
C {prim/pfet.sym} 5900 1100 0 0 {name=Npull_nand_b4 model=pmos_rvt nfin=16}
C {devices/lab_pin.sym} 5920 1070 0 1 {name=l405 lab=pull_nand4}
C {devices/lab_pin.sym} 5880 1100 0 0 {name=l406 lab=b4}
C {devices/lab_pin.sym} 5920 1130 0 1 {name=l407 lab=vdd}
C {devices/lab_pin.sym} 5920 1100 0 1 {name=l408 lab=vdd}
C {prim/nfet.sym} 5600 1200 0 0 {name=Npull_nand_c4 model=nmos_rvt nfin=16}
C {devices/lab_pin.sym} 5620 1170 0 1 {name=l409 lab=pull_nand4}
C {devices/lab_pin.sym} 5580 1200 0 0 {name=l410 lab=tpull}
C {devices/lab_pin.sym} 5620 1230 0 1 {name=l411 lab=pull_stack4}
C {devices/lab_pin.sym} 5620 1200 0 1 {name=l412 lab=vss}
T {weak stack: slows the pull, which has one stage less than the push} 5660 1190 0 0 0.2 0.2 {}
C {prim/nfet.sym} 5600 1300 0 0 {name=Npull_nand_d4 model=nmos_rvt nfin=16}
C {devices/lab_pin.sym} 5620 1270 0 1 {name=l413 lab=pull_stack4}
C {devices/lab_pin.sym} 5580 1300 0 0 {name=l414 lab=b4}
C {devices/lab_pin.sym} 5620 1330 0 1 {name=l415 lab=vss}
C {devices/lab_pin.sym} 5620 1300 0 1 {name=l416 lab=vss}
C {prim/pfet.sym} 5600 1400 0 0 {name=Npull_gate_p4 model=pmos_rvt nfin=32}
C {devices/lab_pin.sym} 5620 1370 0 1 {name=l417 lab=pull_gate4}
C {devices/lab_pin.sym} 5580 1400 0 0 {name=l418 lab=pull_nand4}
C {devices/lab_pin.sym} 5620 1430 0 1 {name=l419 lab=vdd}
C {devices/lab_pin.sym} 5620 1400 0 1 {name=l420 lab=vdd}
T {32 fins up, 48 down: drives 512 switch fins, turn-on matched to the push} 5660 1390 0 0 0.2 0.2 {}
C {prim/nfet.sym} 5600 1500 0 0 {name=Npull_gate_n4 model=nmos_rvt nfin=48}
C {devices/lab_pin.sym} 5620 1470 0 1 {name=l421 lab=pull_gate4}
C {devices/lab_pin.sym} 5580 1500 0 0 {name=l422 lab=pull_nand4}
C {devices/lab_pin.sym} 5620 1530 0 1 {name=l423 lab=vss}
C {devices/lab_pin.sym} 5620 1500 0 1 {name=l424 lab=vss}
C {prim/nfet.sym} 5600 1650 0 0 {name=Npull_switch4 model=nmos_slvt nfin=512}
C {devices/lab_pin.sym} 5620 1620 0 1 {name=l425 lab=pad}
C {devices/lab_pin.sym} 5580 1650 0 0 {name=l426 lab=pull_gate4}
C {devices/lab_pin.sym} 5620 1680 0 1 {name=l427 lab=pull_node4}
C {devices/lab_pin.sym} 5620 1650 0 1 {name=l428 lab=vss}
T {512 fins slvt: about 30 mV at the 0.13 V pad low peak} 5660 1640 0 0 0.2 0.2 {}
C {prim/nfet.sym} 5600 1750 0 0 {name=Npull_sink4 model=nmos_rvt nfin=1536}
C {devices/lab_pin.sym} 5620 1720 0 1 {name=l429 lab=pull_node4}
C {devices/lab_pin.sym} 5580 1750 0 0 {name=l430 lab=veqn}
C {devices/lab_pin.sym} 5620 1780 0 1 {name=l431 lab=vss}
C {devices/lab_pin.sym} 5620 1750 0 1 {name=l432 lab=vss}
T {1536 fins: low overdrive so it still sinks near 90 mV} 5660 1740 0 0 0.2 0.2 {}
C {prim/wire.sym} 6600 0 0 0 {name=Cw_push_nand4}
C {devices/lab_pin.sym} 6600 -30 0 1 {name=l433 lab=push_nand4}
C {devices/lab_pin.sym} 6600 30 0 1 {name=l434 lab=vss}
C {prim/wire.sym} 6600 100 0 0 {name=Cw_push_stack4}
C {devices/lab_pin.sym} 6600 70 0 1 {name=l435 lab=push_stack4}
C {devices/lab_pin.sym} 6600 130 0 1 {name=l436 lab=vss}
C {prim/wire.sym} 6600 200 0 0 {name=Cw_push_drive4}
C {devices/lab_pin.sym} 6600 170 0 1 {name=l437 lab=push_drive4}
C {devices/lab_pin.sym} 6600 230 0 1 {name=l438 lab=vss}
C {prim/wire.sym} 6600 300 0 0 {name=Cw_push_gate4}
C {devices/lab_pin.sym} 6600 270 0 1 {name=l439 lab=push_gate4}
C {devices/lab_pin.sym} 6600 330 0 1 {name=l440 lab=vss}
C {prim/wire.sym} 6600 400 0 0 {name=Cw_push_node4}
C {devices/lab_pin.sym} 6600 370 0 1 {name=l441 lab=push_node4}
C {devices/lab_pin.sym} 6600 430 0 1 {name=l442 lab=vss}
C {prim/wire.sym} 6600 500 0 0 {name=Cw_pull_nand4}
C {devices/lab_pin.sym} 6600 470 0 1 {name=l443 lab=pull_nand4}
C {devices/lab_pin.sym} 6600 530 0 1 {name=l444 lab=vss}
C {prim/wire.sym} 6600 600 0 0 {name=Cw_pull_stack4}
C {devices/lab_pin.sym} 6600 570 0 1 {name=l445 lab=pull_stack4}
C {devices/lab_pin.sym} 6600 630 0 1 {name=l446 lab=vss}
C {prim/wire.sym} 6600 700 0 0 {name=Cw_pull_gate4}
C {devices/lab_pin.sym} 6600 670 0 1 {name=l447 lab=pull_gate4}
C {devices/lab_pin.sym} 6600 730 0 1 {name=l448 lab=vss}
C {prim/wire.sym} 6600 800 0 0 {name=Cw_pull_node4}
C {devices/lab_pin.sym} 6600 770 0 1 {name=l449 lab=pull_node4}
C {devices/lab_pin.sym} 6600 830 0 1 {name=l450 lab=vss}
C {prim/wire.sym} -400 0 0 0 {name=Cw_pad}
C {devices/lab_pin.sym} -400 -30 0 1 {name=l451 lab=pad}
C {devices/lab_pin.sym} -400 30 0 1 {name=l452 lab=vss}
