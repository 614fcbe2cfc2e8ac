v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -600 -600 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -600 -580 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -600 -560 0 0 {name=p3 lab=bcalp0}
C {devices/ipin.sym} -600 -540 0 0 {name=p4 lab=bcalp1}
C {devices/ipin.sym} -600 -520 0 0 {name=p5 lab=bcalp2}
C {devices/ipin.sym} -600 -500 0 0 {name=p6 lab=bcalp3}
C {devices/ipin.sym} -600 -480 0 0 {name=p7 lab=bcalp4}
C {devices/ipin.sym} -600 -460 0 0 {name=p8 lab=bcaln0}
C {devices/ipin.sym} -600 -440 0 0 {name=p9 lab=bcaln1}
C {devices/ipin.sym} -600 -420 0 0 {name=p10 lab=bcaln2}
C {devices/ipin.sym} -600 -400 0 0 {name=p11 lab=bcaln3}
C {devices/ipin.sym} -600 -380 0 0 {name=p12 lab=bcaln4}
C {devices/opin.sym} -600 -360 0 0 {name=p13 lab=veqp}
C {devices/opin.sym} -600 -340 0 0 {name=p14 lab=veqn}
T {push replica, 31/16 of one unit} 0 -200 0 0 0.3 0.3 {}
C {prim/pfet.sym} 0 0 0 0 {name=Nrep_source model=pmos_rvt nfin=248}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=rep_push_node}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=veqp}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {248 fins: 1/16 of the 31 push sources} 60 -10 0 0 0.2 0.2 {}
C {prim/pfet.sym} 0 120 0 0 {name=Nrep_push_switch model=pmos_slvt nfin=93}
C {devices/lab_pin.sym} 20 90 0 1 {name=l5 lab=veqp}
C {devices/lab_pin.sym} -20 120 0 0 {name=l6 lab=vss}
C {devices/lab_pin.sym} 20 150 0 1 {name=l7 lab=rep_push_node}
C {devices/lab_pin.sym} 20 120 0 1 {name=l8 lab=vdd}
T {93 fins: 1/16 of the push switches, held on} 60 110 0 0 0.2 0.2 {}
C {prim/cap.sym} 400 0 0 0 {name=Cveqp value=5p}
C {devices/lab_pin.sym} 400 -30 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 400 30 0 1 {name=l10 lab=veqp}
T {holds veqp through the switch kick of both pads} 440 -10 0 0 0.2 0.2 {}
T {bcal_p DAC: conductance from veqp to vss} 0 300 0 0 0.3 0.3 {}
C {prim/res.sym} 0 450 0 0 {name=Rp_base value=1.3k}
C {devices/lab_pin.sym} 0 420 0 1 {name=l11 lab=veqp}
C {devices/lab_pin.sym} 0 480 0 1 {name=l12 lab=vss}
C {prim/res.sym} 300 450 0 0 {name=Rp0 value=15k}
C {devices/lab_pin.sym} 300 420 0 1 {name=l13 lab=veqp}
C {devices/lab_pin.sym} 300 480 0 1 {name=l14 lab=dacp0}
C {prim/nfet.sym} 280 580 0 0 {name=Ndacp0 model=nmos_rvt nfin=2}
C {devices/lab_pin.sym} 300 550 0 1 {name=l15 lab=dacp0}
C {devices/lab_pin.sym} 260 580 0 0 {name=l16 lab=bcalp0}
C {devices/lab_pin.sym} 300 610 0 1 {name=l17 lab=vss}
C {devices/lab_pin.sym} 300 580 0 1 {name=l18 lab=vss}
T {2 fins: scales with its resistor} 340 570 0 0 0.2 0.2 {}
C {prim/wire.sym} 400 450 0 0 {name=Cw_dacp0}
C {devices/lab_pin.sym} 400 420 0 1 {name=l19 lab=dacp0}
C {devices/lab_pin.sym} 400 480 0 1 {name=l20 lab=vss}
C {prim/res.sym} 600 450 0 0 {name=Rp1 value=7.5k}
C {devices/lab_pin.sym} 600 420 0 1 {name=l21 lab=veqp}
C {devices/lab_pin.sym} 600 480 0 1 {name=l22 lab=dacp1}
C {prim/nfet.sym} 580 580 0 0 {name=Ndacp1 model=nmos_rvt nfin=4}
C {devices/lab_pin.sym} 600 550 0 1 {name=l23 lab=dacp1}
C {devices/lab_pin.sym} 560 580 0 0 {name=l24 lab=bcalp1}
C {devices/lab_pin.sym} 600 610 0 1 {name=l25 lab=vss}
C {devices/lab_pin.sym} 600 580 0 1 {name=l26 lab=vss}
C {prim/wire.sym} 700 450 0 0 {name=Cw_dacp1}
C {devices/lab_pin.sym} 700 420 0 1 {name=l27 lab=dacp1}
C {devices/lab_pin.sym} 700 480 0 1 {name=l28 lab=vss}
C {prim/res.sym} 900 450 0 0 {name=Rp2 value=3.75k}
C {devices/lab_pin.sym} 900 420 0 1 {name=l29 lab=veqp}
C {devices/lab_pin.sym} 900 480 0 1 {name=l30 lab=dacp2}
C {prim/nfet.sym} 880 580 0 0 {name=Ndacp2 model=nmos_rvt nfin=8}
C {devices/lab_pin.sym} 900 550 0 1 {name=l31 lab=dacp2}
C {devices/lab_pin.sym} 860 580 0 0 {name=l32 lab=bcalp2}
C {devices/lab_pin.sym} 900 610 0 1 {name=l33 lab=vss}
C {devices/lab_pin.sym} 900 580 0 1 {name=l34 lab=vss}
C {prim/wire.sym} 1000 450 0 0 {name=Cw_dacp2}
C {devices/lab_pin.sym} 1000 420 0 1 {name=l35 lab=dacp2}
C {devices/lab_pin.sym} 1000 480 0 1 {name=l36 lab=vss}
C {prim/res.sym} 1200 450 0 0 {name=Rp3 value=1.875k}
C {devices/lab_pin.sym} 1200 420 0 1 {name=l37 lab=veqp}
C {devices/lab_pin.sym} 1200 480 0 1 {name=l38 lab=dacp3}
C {prim/nfet.sym} 1180 580 0 0 {name=Ndacp3 model=nmos_rvt nfin=16}
C {devices/lab_pin.sym} 1200 550 0 1 {name=l39 lab=dacp3}
C {devices/lab_pin.sym} 1160 580 0 0 {name=l40 lab=bcalp3}
C {devices/lab_pin.sym} 1200 610 0 1 {name=l41 lab=vss}
C {devices/lab_pin.sym} 1200 580 0 1 {name=l42 lab=vss}
C {prim/wire.sym} 1300 450 0 0 {name=Cw_dacp3}
C {devices/lab_pin.sym} 1300 420 0 1 {name=l43 lab=dacp3}
C {devices/lab_pin.sym} 1300 480 0 1 {name=l44 lab=vss}
C {prim/res.sym} 1500 450 0 0 {name=Rp4 value=0.9375k}
C {devices/lab_pin.sym} 1500 420 0 1 {name=l45 lab=veqp}
C {devices/lab_pin.sym} 1500 480 0 1 {name=l46 lab=dacp4}
C {prim/nfet.sym} 1480 580 0 0 {name=Ndacp4 model=nmos_rvt nfin=32}
C {devices/lab_pin.sym} 1500 550 0 1 {name=l47 lab=dacp4}
C {devices/lab_pin.sym} 1460 580 0 0 {name=l48 lab=bcalp4}
C {devices/lab_pin.sym} 1500 610 0 1 {name=l49 lab=vss}
C {devices/lab_pin.sym} 1500 580 0 1 {name=l50 lab=vss}
C {prim/wire.sym} 1600 450 0 0 {name=Cw_dacp4}
C {devices/lab_pin.sym} 1600 420 0 1 {name=l51 lab=dacp4}
C {devices/lab_pin.sym} 1600 480 0 1 {name=l52 lab=vss}
T {pull replica, 31/16 of one unit} 0 800 0 0 0.3 0.3 {}
C {prim/nfet.sym} 0 1000 0 0 {name=Nrep_pull_switch model=nmos_slvt nfin=62}
C {devices/lab_pin.sym} 20 970 0 1 {name=l53 lab=veqn}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l54 lab=vdd}
C {devices/lab_pin.sym} 20 1030 0 1 {name=l55 lab=rep_pull_node}
C {devices/lab_pin.sym} 20 1000 0 1 {name=l56 lab=vss}
T {62 fins: 1/16 of the pull switches, held on} 60 990 0 0 0.2 0.2 {}
C {prim/nfet.sym} 0 1120 0 0 {name=Nrep_sink model=nmos_rvt nfin=186}
C {devices/lab_pin.sym} 20 1090 0 1 {name=l57 lab=rep_pull_node}
C {devices/lab_pin.sym} -20 1120 0 0 {name=l58 lab=veqn}
C {devices/lab_pin.sym} 20 1150 0 1 {name=l59 lab=vss}
C {devices/lab_pin.sym} 20 1120 0 1 {name=l60 lab=vss}
T {186 fins: 1/16 of the 31 pull sinks} 60 1110 0 0 0.2 0.2 {}
C {prim/cap.sym} 400 1000 0 0 {name=Cveqn value=5p}
C {devices/lab_pin.sym} 400 970 0 1 {name=l61 lab=veqn}
C {devices/lab_pin.sym} 400 1030 0 1 {name=l62 lab=vss}
T {bcal_n DAC: conductance from vdd to veqn} 0 1300 0 0 0.3 0.3 {}
C {prim/res.sym} 0 1450 0 0 {name=Rn_base value=1.3k}
C {devices/lab_pin.sym} 0 1420 0 1 {name=l63 lab=vdd}
C {devices/lab_pin.sym} 0 1480 0 1 {name=l64 lab=veqn}
C {prim/pfet.sym} 280 1420 0 0 {name=Ndacn0 model=pmos_rvt nfin=2}
C {devices/lab_pin.sym} 300 1390 0 1 {name=l65 lab=dacn0}
C {devices/lab_pin.sym} 260 1420 0 0 {name=l66 lab=bcaln_b0}
C {devices/lab_pin.sym} 300 1450 0 1 {name=l67 lab=vdd}
C {devices/lab_pin.sym} 300 1420 0 1 {name=l68 lab=vdd}
T {2 fins: scales with its resistor} 340 1410 0 0 0.2 0.2 {}
C {prim/res.sym} 300 1550 0 0 {name=Rn0 value=15k}
C {devices/lab_pin.sym} 300 1520 0 1 {name=l69 lab=dacn0}
C {devices/lab_pin.sym} 300 1580 0 1 {name=l70 lab=veqn}
C {prim/pfet.sym} 280 1700 0 0 {name=Ninvp0 model=pmos_rvt nfin=1}
C {devices/lab_pin.sym} 300 1670 0 1 {name=l71 lab=bcaln_b0}
C {devices/lab_pin.sym} 260 1700 0 0 {name=l72 lab=bcaln0}
C {devices/lab_pin.sym} 300 1730 0 1 {name=l73 lab=vdd}
C {devices/lab_pin.sym} 300 1700 0 1 {name=l74 lab=vdd}
T {1 fin: static code} 340 1690 0 0 0.2 0.2 {}
C {prim/nfet.sym} 280 1800 0 0 {name=Ninvn0 model=nmos_rvt nfin=1}
C {devices/lab_pin.sym} 300 1770 0 1 {name=l75 lab=bcaln_b0}
C {devices/lab_pin.sym} 260 1800 0 0 {name=l76 lab=bcaln0}
C {devices/lab_pin.sym} 300 1830 0 1 {name=l77 lab=vss}
C {devices/lab_pin.sym} 300 1800 0 1 {name=l78 lab=vss}
C {prim/wire.sym} 400 1450 0 0 {name=Cw_dacn0}
C {devices/lab_pin.sym} 400 1420 0 1 {name=l79 lab=dacn0}
C {devices/lab_pin.sym} 400 1480 0 1 {name=l80 lab=vss}
C {prim/wire.sym} 400 1700 0 0 {name=Cw_bcaln_b0}
C {devices/lab_pin.sym} 400 1670 0 1 {name=l81 lab=bcaln_b0}
C {devices/lab_pin.sym} 400 1730 0 1 {name=l82 lab=vss}
C {prim/pfet.sym} 580 1420 0 0 {name=Ndacn1 model=pmos_rvt nfin=4}
C {devices/lab_pin.sym} 600 1390 0 1 {name=l83 lab=dacn1}
C {devices/lab_pin.sym} 560 1420 0 0 {name=l84 lab=bcaln_b1}
C {devices/lab_pin.sym} 600 1450 0 1 {name=l85 lab=vdd}
C {devices/lab_pin.sym} 600 1420 0 1 {name=l86 lab=vdd}
C {prim/res.sym} 600 1550 0 0 {name=Rn1 value=7.5k}
C {devices/lab_pin.sym} 600 1520 0 1 {name=l87 lab=dacn1}
C {devices/lab_pin.sym} 600 1580 0 1 {name=l88 lab=veqn}
C {prim/pfet.sym} 580 1700 0 0 {name=Ninvp1 model=pmos_rvt nfin=1}
C {devices/lab_pin.sym} 600 1670 0 1 {name=l89 lab=bcaln_b1}
C {devices/lab_pin.sym} 560 1700 0 0 {name=l90 lab=bcaln1}
C {devices/lab_pin.sym} 600 1730 0 1 {name=l91 lab=vdd}
C {devices/lab_pin.sym} 600 1700 0 1 {name=l92 lab=vdd}
C {prim/nfet.sym} 580 1800 0 0 {name=Ninvn1 model=nmos_rvt nfin=1}
C {devices/lab_pin.sym} 600 1770 0 1 {name=l93 lab=bcaln_b1}
C {devices/lab_pin.sym} 560 1800 0 0 {name=l94 lab=bcaln1}
C {devices/lab_pin.sym} 600 1830 0 1 {name=l95 lab=vss}
C {devices/lab_pin.sym} 600 1800 0 1 {name=l96 lab=vss}
C {prim/wire.sym} 700 1450 0 0 {name=Cw_dacn1}
C {devices/lab_pin.sym} 700 1420 0 1 {name=l97 lab=dacn1}
C {devices/lab_pin.sym} 700 1480 0 1 {name=l98 lab=vss}
C {prim/wire.sym} 700 1700 0 0 {name=Cw_bcaln_b1}
C {devices/lab_pin.sym} 700 1670 0 1 {name=l99 lab=bcaln_b1}
C {devices/lab_pin.sym} 700 1730 0 1 {name=l100 lab=vss}
C {prim/pfet.sym} 880 1420 0 0 {name=Ndacn2 model=pmos_rvt nfin=8}
C {devices/lab_pin.sym} 900 1390 0 1 {name=l101 lab=dacn2}
C {devices/lab_pin.sym} 860 1420 0 0 {name=l102 lab=bcaln_b2}
C {devices/lab_pin.sym} 900 1450 0 1 {name=l103 lab=vdd}
C {devices/lab_pin.sym} 900 1420 0 1 {name=l104 lab=vdd}
C {prim/res.sym} 900 1550 0 0 {name=Rn2 value=3.75k}
C {devices/lab_pin.sym} 900 1520 0 1 {name=l105 lab=dacn2}
C {devices/lab_pin.sym} 900 1580 0 1 {name=l106 lab=veqn}
C {prim/pfet.sym} 880 1700 0 0 {name=Ninvp2 model=pmos_rvt nfin=1}
C {devices/lab_pin.sym} 900 1670 0 1 {name=l107 lab=bcaln_b2}
C {devices/lab_pin.sym} 860 1700 0 0 {name=l108 lab=bcaln2}
C {devices/lab_pin.sym} 900 1730 0 1 {name=l109 lab=vdd}
C {devices/lab_pin.sym} 900 1700 0 1 {name=l110 lab=vdd}
C {prim/nfet.sym} 880 1800 0 0 {name=Ninvn2 model=nmos_rvt nfin=1}
C {devices/lab_pin.sym} 900 1770 0 1 {name=l111 lab=bcaln_b2}
C {devices/lab_pin.sym} 860 1800 0 0 {name=l112 lab=bcaln2}
C {devices/lab_pin.sym} 900 1830 0 1 {name=l113 lab=vss}
C {devices/lab_pin.sym} 900 1800 0 1 {name=l114 lab=vss}
C {prim/wire.sym} 1000 1450 0 0 {name=Cw_dacn2}
C {devices/lab_pin.sym} 1000 1420 0 1 {name=l115 lab=dacn2}
C {devices/lab_pin.sym} 1000 1480 0 1 {name=l116 lab=vss}
C {prim/wire.sym} 1000 1700 0 0 {name=Cw_bcaln_b2}
C {devices/lab_pin.sym} 1000 1670 0 1 {name=l117 lab=bcaln_b2}
C {devices/lab_pin.sym} 1000 1730 0 1 {name=l118 lab=vss}
C {prim/pfet.sym} 1180 1420 0 0 {name=Ndacn3 model=pmos_rvt nfin=16}
C {devices/lab_pin.sym} 1200 1390 0 1 {name=l119 lab=dacn3}
C {devices/lab_pin.sym} 1160 1420 0 0 {name=l120 lab=bcaln_b3}
C {devices/lab_pin.sym} 1200 1450 0 1 {name=l121 lab=vdd}
C {devices/lab_pin.sym} 1200 1420 0 1 {name=l122 lab=vdd}
C {prim/res.sym} 1200 1550 0 0 {name=Rn3 value=1.875k}
C {devices/lab_pin.sym} 1200 1520 0 1 {name=l123 lab=dacn3}
C {devices/lab_pin.sym} 1200 1580 0 1 {name=l124 lab=veqn}
C {prim/pfet.sym} 1180 1700 0 0 {name=Ninvp3 model=pmos_rvt nfin=1}
C {devices/lab_pin.sym} 1200 1670 0 1 {name=l125 lab=bcaln_b3}
C {devices/lab_pin.sym} 1160 1700 0 0 {name=l126 lab=bcaln3}
C {devices/lab_pin.sym} 1200 1730 0 1 {name=l127 lab=vdd}
C {devices/lab_pin.sym} 1200 1700 0 1 {name=l128 lab=vdd}
C {prim/nfet.sym} 1180 1800 0 0 {name=Ninvn3 model=nmos_rvt nfin=1}
C {devices/lab_pin.sym} 1200 1770 0 1 {name=l129 lab=bcaln_b3}
C {devices/lab_pin.sym} 1160 1800 0 0 {name=l130 lab=bcaln3}
C {devices/lab_pin.sym} 1200 1830 0 1 {name=l131 lab=vss}
C {devices/lab_pin.sym} 1200 1800 0 1 {name=l132 lab=vss}
C {prim/wire.sym} 1300 1450 0 0 {name=Cw_dacn3}
C {devices/lab_pin.sym} 1300 1420 0 1 {name=l133 lab=dacn3}
C {devices/lab_pin.sym} 1300 1480 0 1 {name=l134 lab=vss}
C {prim/wire.sym} 1300 1700 0 0 {name=Cw_bcaln_b3}
C {devices/lab_pin.sym} 1300 1670 0 1 {name=l135 lab=bcaln_b3}
C {devices/lab_pin.sym} 1300 1730 0 1 {name=l136 lab=vss}
C {prim/pfet.sym} 1480 1420 0 0 {name=Ndacn4 model=pmos_rvt nfin=32}
C {devices/lab_pin.sym} 1500 1390 0 1 {name=l137 lab=dacn4}
C {devices/lab_pin.sym} 1460 1420 0 0 {name=l138 lab=bcaln_b4}
C {devices/lab_pin.sym} 1500 1450 0 1 {name=l139 lab=vdd}
C {devices/lab_pin.sym} 1500 1420 0 1 {name=l140 lab=vdd}
C {prim/res.sym} 1500 1550 0 0 {name=Rn4 value=0.9375k}
C {devices/lab_pin.sym} 1500 1520 0 1 {name=l141 lab=dacn4}
C {devices/lab_pin.sym} 1500 1580 0 1 {name=l142 lab=veqn}
C {prim/pfet.sym} 1480 1700 0 0 {name=Ninvp4 model=pmos_rvt nfin=1}
C {devices/lab_pin.sym} 1500 1670 0 1 {name=l143 lab=bcaln_b4}
C {devices/lab_pin.sym} 1460 1700 0 0 {name=l144 lab=bcaln4}
C {devices/lab_pin.sym} 1500 1730 0 1 {name=l145 lab=vdd}
C {devices/lab_pin.sym} 1500 1700 0 1 {name=l146 lab=vdd}
C {prim/nfet.sym} 1480 1800 0 0 {name=Ninvn4 model=nmos_rvt nfin=1}
C {devices/lab_pin.sym} 1500 1770 0 1 {name=l147 lab=bcaln_b4}
C {devices/lab_pin.sym} 1460 1800 0 0 {name=l148 lab=bcaln4}
C {devices/lab_pin.sym} 1500 1830 0 1 {name=l149 lab=vss}
C {devices/lab_pin.sym} 1500 1800 0 1 {name=l150 lab=vss}
C {prim/wire.sym} 1600 1450 0 0 {name=Cw_dacn4}
C {devices/lab_pin.sym} 1600 1420 0 1 {name=l151 lab=dacn4}
C {devices/lab_pin.sym} 1600 1480 0 1 {name=l152 lab=vss}
C {prim/wire.sym} 1600 1700 0 0 {name=Cw_bcaln_b4}
C {devices/lab_pin.sym} 1600 1670 0 1 {name=l153 lab=bcaln_b4}
C {devices/lab_pin.sym} 1600 1730 0 1 {name=l154 lab=vss}
C {prim/wire.sym} 2000 0 0 0 {name=Cw_rep_push_node}
C {devices/lab_pin.sym} 2000 -30 0 1 {name=l155 lab=rep_push_node}
C {devices/lab_pin.sym} 2000 30 0 1 {name=l156 lab=vss}
C {prim/wire.sym} 2000 100 0 0 {name=Cw_rep_pull_node}
C {devices/lab_pin.sym} 2000 70 0 1 {name=l157 lab=rep_pull_node}
C {devices/lab_pin.sym} 2000 130 0 1 {name=l158 lab=vss}
C {prim/wire.sym} 2000 200 0 0 {name=Cw_veqp}
C {devices/lab_pin.sym} 2000 170 0 1 {name=l159 lab=veqp}
C {devices/lab_pin.sym} 2000 230 0 1 {name=l160 lab=vss}
C {prim/wire.sym} 2000 300 0 0 {name=Cw_veqn}
C {devices/lab_pin.sym} 2000 270 0 1 {name=l161 lab=veqn}
C {devices/lab_pin.sym} 2000 330 0 1 {name=l162 lab=vss}
