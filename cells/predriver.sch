v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -600 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -600 -380 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -600 -360 0 0 {name=p3 lab=in}
C {devices/ipin.sym} -600 -340 0 0 {name=p4 lab=en0}
C {devices/ipin.sym} -600 -320 0 0 {name=p5 lab=en1}
C {devices/ipin.sym} -600 -300 0 0 {name=p6 lab=en2}
C {devices/ipin.sym} -600 -280 0 0 {name=p7 lab=en3}
C {devices/ipin.sym} -600 -260 0 0 {name=p8 lab=en4}
C {devices/ipin.sym} -600 -240 0 0 {name=p9 lab=en5}
C {devices/ipin.sym} -600 -220 0 0 {name=p10 lab=en6}
C {devices/ipin.sym} -600 -200 0 0 {name=p11 lab=forceb0}
C {devices/ipin.sym} -600 -180 0 0 {name=p12 lab=forceb1}
C {devices/ipin.sym} -600 -160 0 0 {name=p13 lab=forceb2}
C {devices/ipin.sym} -600 -140 0 0 {name=p14 lab=forceb3}
C {devices/ipin.sym} -600 -120 0 0 {name=p15 lab=forceb4}
C {devices/ipin.sym} -600 -100 0 0 {name=p16 lab=forceb5}
C {devices/ipin.sym} -600 -80 0 0 {name=p17 lab=forceb6}
C {devices/opin.sym} -600 -60 0 0 {name=p18 lab=y0}
C {devices/opin.sym} -600 -40 0 0 {name=p19 lab=y1}
C {devices/opin.sym} -600 -20 0 0 {name=p20 lab=y2}
C {devices/opin.sym} -600 0 0 0 {name=p21 lab=y3}
C {devices/opin.sym} -600 20 0 0 {name=p22 lab=y4}
C {devices/opin.sym} -600 40 0 0 {name=p23 lab=y5}
C {devices/opin.sym} -600 60 0 0 {name=p24 lab=y6}
T {y[g] = (in AND en[g]) OR NOT forceb[g]: NAND2, NAND2, two inverters} 0 -300 0 0 0.3 0.3 {}
T {group 0: 8 data half-slices} 0 -220 0 0 0.25 0.25 {}
C {prim/pfet.sym} 0 -100 0 0 {name=Nin_up0 model=pmos_rvt nfin=1}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l1 lab=gate0}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l2 lab=in}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l4 lab=vdd}
T {1 fin: about FO4 into the second NAND2, keeps the load on in small} 60 -110 0 0 0.2 0.2 {}
C {prim/pfet.sym} 200 -100 0 0 {name=Nen_up0 model=pmos_rvt nfin=1}
C {devices/lab_pin.sym} 220 -130 0 1 {name=l5 lab=gate0}
C {devices/lab_pin.sym} 180 -100 0 0 {name=l6 lab=en0}
C {devices/lab_pin.sym} 220 -70 0 1 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 220 -100 0 1 {name=l8 lab=vdd}
T {static input, same size as Nin_up} 260 -110 0 0 0.2 0.2 {}
C {prim/nfet.sym} 0 100 0 0 {name=Nin_down0 model=nmos_rvt nfin=1}
C {devices/lab_pin.sym} 20 70 0 1 {name=l9 lab=gate0}
C {devices/lab_pin.sym} -20 100 0 0 {name=l10 lab=in}
C {devices/lab_pin.sym} 20 130 0 1 {name=l11 lab=gate_stack0}
C {devices/lab_pin.sym} 20 100 0 1 {name=l12 lab=vss}
T {1 fin: about FO4 into the second NAND2, keeps the load on in small} 60 90 0 0 0.2 0.2 {}
C {prim/nfet.sym} 0 200 0 0 {name=Nen_down0 model=nmos_rvt nfin=1}
C {devices/lab_pin.sym} 20 170 0 1 {name=l13 lab=gate_stack0}
C {devices/lab_pin.sym} -20 200 0 0 {name=l14 lab=en0}
C {devices/lab_pin.sym} 20 230 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 20 200 0 1 {name=l16 lab=vss}
T {static input at the bottom of the stack} 60 150 0 0 0.2 0.2 {}
C {prim/pfet.sym} 400 -100 0 0 {name=Ngate_up0 model=pmos_rvt nfin=1}
C {devices/lab_pin.sym} 420 -130 0 1 {name=l17 lab=force0}
C {devices/lab_pin.sym} 380 -100 0 0 {name=l18 lab=gate0}
C {devices/lab_pin.sym} 420 -70 0 1 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 420 -100 0 1 {name=l20 lab=vdd}
T {1 fin: about FO4 into the buffer} 460 -110 0 0 0.2 0.2 {}
C {prim/pfet.sym} 600 -100 0 0 {name=Nforce_up0 model=pmos_rvt nfin=1}
C {devices/lab_pin.sym} 620 -130 0 1 {name=l21 lab=force0}
C {devices/lab_pin.sym} 580 -100 0 0 {name=l22 lab=forceb0}
C {devices/lab_pin.sym} 620 -70 0 1 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 620 -100 0 1 {name=l24 lab=vdd}
T {static input, same size as Ngate_up} 660 -110 0 0 0.2 0.2 {}
C {prim/nfet.sym} 400 100 0 0 {name=Ngate_down0 model=nmos_rvt nfin=1}
C {devices/lab_pin.sym} 420 70 0 1 {name=l25 lab=force0}
C {devices/lab_pin.sym} 380 100 0 0 {name=l26 lab=gate0}
C {devices/lab_pin.sym} 420 130 0 1 {name=l27 lab=force_stack0}
C {devices/lab_pin.sym} 420 100 0 1 {name=l28 lab=vss}
T {1 fin: about FO4 into the buffer} 460 90 0 0 0.2 0.2 {}
C {prim/nfet.sym} 400 200 0 0 {name=Nforce_down0 model=nmos_rvt nfin=1}
C {devices/lab_pin.sym} 420 170 0 1 {name=l29 lab=force_stack0}
C {devices/lab_pin.sym} 380 200 0 0 {name=l30 lab=forceb0}
C {devices/lab_pin.sym} 420 230 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 420 200 0 1 {name=l32 lab=vss}
T {static input at the bottom of the stack} 460 150 0 0 0.2 0.2 {}
C {prim/pfet.sym} 800 -100 0 0 {name=Nbuffer_up0 model=pmos_rvt nfin=1}
C {devices/lab_pin.sym} 820 -130 0 1 {name=l33 lab=buffer0}
C {devices/lab_pin.sym} 780 -100 0 0 {name=l34 lab=force0}
C {devices/lab_pin.sym} 820 -70 0 1 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 820 -100 0 1 {name=l36 lab=vdd}
T {1 fin: about FO4 into the last stage} 860 -110 0 0 0.2 0.2 {}
C {prim/nfet.sym} 800 100 0 0 {name=Nbuffer_down0 model=nmos_rvt nfin=1}
C {devices/lab_pin.sym} 820 70 0 1 {name=l37 lab=buffer0}
C {devices/lab_pin.sym} 780 100 0 0 {name=l38 lab=force0}
C {devices/lab_pin.sym} 820 130 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 820 100 0 1 {name=l40 lab=vss}
T {1 fin: about FO4 into the last stage} 860 90 0 0 0.2 0.2 {}
C {prim/pfet.sym} 1000 -100 0 0 {name=Ny_up0 model=pmos_rvt nfin=2}
C {devices/lab_pin.sym} 1020 -130 0 1 {name=l41 lab=y0}
C {devices/lab_pin.sym} 980 -100 0 0 {name=l42 lab=buffer0}
C {devices/lab_pin.sym} 1020 -70 0 1 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 1020 -100 0 1 {name=l44 lab=vdd}
T {2 fin: FO4 into 16 leg gate fins} 1060 -110 0 0 0.2 0.2 {}
C {prim/nfet.sym} 1000 100 0 0 {name=Ny_down0 model=nmos_rvt nfin=2}
C {devices/lab_pin.sym} 1020 70 0 1 {name=l45 lab=y0}
C {devices/lab_pin.sym} 980 100 0 0 {name=l46 lab=buffer0}
C {devices/lab_pin.sym} 1020 130 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 1020 100 0 1 {name=l48 lab=vss}
T {2 fin: FO4 into 16 leg gate fins} 1060 90 0 0 0.2 0.2 {}
C {prim/wire.sym} 0 350 0 0 {name=Cw_gate0}
C {devices/lab_pin.sym} 0 320 0 1 {name=l49 lab=gate0}
C {devices/lab_pin.sym} 0 380 0 1 {name=l50 lab=vss}
C {prim/wire.sym} 200 350 0 0 {name=Cw_gate_stack0}
C {devices/lab_pin.sym} 200 320 0 1 {name=l51 lab=gate_stack0}
C {devices/lab_pin.sym} 200 380 0 1 {name=l52 lab=vss}
C {prim/wire.sym} 400 350 0 0 {name=Cw_force0}
C {devices/lab_pin.sym} 400 320 0 1 {name=l53 lab=force0}
C {devices/lab_pin.sym} 400 380 0 1 {name=l54 lab=vss}
C {prim/wire.sym} 600 350 0 0 {name=Cw_force_stack0}
C {devices/lab_pin.sym} 600 320 0 1 {name=l55 lab=force_stack0}
C {devices/lab_pin.sym} 600 380 0 1 {name=l56 lab=vss}
C {prim/wire.sym} 800 350 0 0 {name=Cw_buffer0}
C {devices/lab_pin.sym} 800 320 0 1 {name=l57 lab=buffer0}
C {devices/lab_pin.sym} 800 380 0 1 {name=l58 lab=vss}
C {prim/wire.sym} 1000 350 0 0 {name=Cw_y0}
C {devices/lab_pin.sym} 1000 320 0 1 {name=l59 lab=y0}
C {devices/lab_pin.sym} 1000 380 0 1 {name=l60 lab=vss}
T {group 1: 16 data half-slices} 1400 -220 0 0 0.25 0.25 {}
C {prim/pfet.sym} 1400 -100 0 0 {name=Nin_up1 model=pmos_rvt nfin=1}
C {devices/lab_pin.sym} 1420 -130 0 1 {name=l61 lab=gate1}
C {devices/lab_pin.sym} 1380 -100 0 0 {name=l62 lab=in}
C {devices/lab_pin.sym} 1420 -70 0 1 {name=l63 lab=vdd}
C {devices/lab_pin.sym} 1420 -100 0 1 {name=l64 lab=vdd}
T {1 fin: about FO4 into the second NAND2, keeps the load on in small} 1460 -110 0 0 0.2 0.2 {}
C {prim/pfet.sym} 1600 -100 0 0 {name=Nen_up1 model=pmos_rvt nfin=1}
C {devices/lab_pin.sym} 1620 -130 0 1 {name=l65 lab=gate1}
C {devices/lab_pin.sym} 1580 -100 0 0 {name=l66 lab=en1}
C {devices/lab_pin.sym} 1620 -70 0 1 {name=l67 lab=vdd}
C {devices/lab_pin.sym} 1620 -100 0 1 {name=l68 lab=vdd}
T {static input, same size as Nin_up} 1660 -110 0 0 0.2 0.2 {}
C {prim/nfet.sym} 1400 100 0 0 {name=Nin_down1 model=nmos_rvt nfin=1}
C {devices/lab_pin.sym} 1420 70 0 1 {name=l69 lab=gate1}
C {devices/lab_pin.sym} 1380 100 0 0 {name=l70 lab=in}
C {devices/lab_pin.sym} 1420 130 0 1 {name=l71 lab=gate_stack1}
C {devices/lab_pin.sym} 1420 100 0 1 {name=l72 lab=vss}
T {1 fin: about FO4 into the second NAND2, keeps the load on in small} 1460 90 0 0 0.2 0.2 {}
C {prim/nfet.sym} 1400 200 0 0 {name=Nen_down1 model=nmos_rvt nfin=1}
C {devices/lab_pin.sym} 1420 170 0 1 {name=l73 lab=gate_stack1}
C {devices/lab_pin.sym} 1380 200 0 0 {name=l74 lab=en1}
C {devices/lab_pin.sym} 1420 230 0 1 {name=l75 lab=vss}
C {devices/lab_pin.sym} 1420 200 0 1 {name=l76 lab=vss}
T {static input at the bottom of the stack} 1460 150 0 0 0.2 0.2 {}
C {prim/pfet.sym} 1800 -100 0 0 {name=Ngate_up1 model=pmos_rvt nfin=1}
C {devices/lab_pin.sym} 1820 -130 0 1 {name=l77 lab=force1}
C {devices/lab_pin.sym} 1780 -100 0 0 {name=l78 lab=gate1}
C {devices/lab_pin.sym} 1820 -70 0 1 {name=l79 lab=vdd}
C {devices/lab_pin.sym} 1820 -100 0 1 {name=l80 lab=vdd}
T {1 fin: about FO4 into the buffer} 1860 -110 0 0 0.2 0.2 {}
C {prim/pfet.sym} 2000 -100 0 0 {name=Nforce_up1 model=pmos_rvt nfin=1}
C {devices/lab_pin.sym} 2020 -130 0 1 {name=l81 lab=force1}
C {devices/lab_pin.sym} 1980 -100 0 0 {name=l82 lab=forceb1}
C {devices/lab_pin.sym} 2020 -70 0 1 {name=l83 lab=vdd}
C {devices/lab_pin.sym} 2020 -100 0 1 {name=l84 lab=vdd}
T {static input, same size as Ngate_up} 2060 -110 0 0 0.2 0.2 {}
C {prim/nfet.sym} 1800 100 0 0 {name=Ngate_down1 model=nmos_rvt nfin=1}
C {devices/lab_pin.sym} 1820 70 0 1 {name=l85 lab=force1}
C {devices/lab_pin.sym} 1780 100 0 0 {name=l86 lab=gate1}
C {devices/lab_pin.sym} 1820 130 0 1 {name=l87 lab=force_stack1}
C {devices/lab_pin.sym} 1820 100 0 1 {name=l88 lab=vss}
T {1 fin: about FO4 into the buffer} 1860 90 0 0 0.2 0.2 {}
C {prim/nfet.sym} 1800 200 0 0 {name=Nforce_down1 model=nmos_rvt nfin=1}
C {devices/lab_pin.sym} 1820 170 0 1 {name=l89 lab=force_stack1}
C {devices/lab_pin.sym} 1780 200 0 0 {name=l90 lab=forceb1}
C {devices/lab_pin.sym} 1820 230 0 1 {name=l91 lab=vss}
C {devices/lab_pin.sym} 1820 200 0 1 {name=l92 lab=vss}
T {static input at the bottom of the stack} 1860 150 0 0 0.2 0.2 {}
C {prim/pfet.sym} 2200 -100 0 0 {name=Nbuffer_up1 model=pmos_rvt nfin=1}
C {devices/lab_pin.sym} 2220 -130 0 1 {name=l93 lab=buffer1}
C {devices/lab_pin.sym} 2180 -100 0 0 {name=l94 lab=force1}
C {devices/lab_pin.sym} 2220 -70 0 1 {name=l95 lab=vdd}
C {devices/lab_pin.sym} 2220 -100 0 1 {name=l96 lab=vdd}
T {1 fin: about FO4 into the last stage} 2260 -110 0 0 0.2 0.2 {}
C {prim/nfet.sym} 2200 100 0 0 {name=Nbuffer_down1 model=nmos_rvt nfin=1}
C {devices/lab_pin.sym} 2220 70 0 1 {name=l97 lab=buffer1}
C {devices/lab_pin.sym} 2180 100 0 0 {name=l98 lab=force1}
C {devices/lab_pin.sym} 2220 130 0 1 {name=l99 lab=vss}
C {devices/lab_pin.sym} 2220 100 0 1 {name=l100 lab=vss}
T {1 fin: about FO4 into the last stage} 2260 90 0 0 0.2 0.2 {}
C {prim/pfet.sym} 2400 -100 0 0 {name=Ny_up1 model=pmos_rvt nfin=4}
C {devices/lab_pin.sym} 2420 -130 0 1 {name=l101 lab=y1}
C {devices/lab_pin.sym} 2380 -100 0 0 {name=l102 lab=buffer1}
C {devices/lab_pin.sym} 2420 -70 0 1 {name=l103 lab=vdd}
C {devices/lab_pin.sym} 2420 -100 0 1 {name=l104 lab=vdd}
T {4 fin: FO4 into 32 leg gate fins} 2460 -110 0 0 0.2 0.2 {}
C {prim/nfet.sym} 2400 100 0 0 {name=Ny_down1 model=nmos_rvt nfin=4}
C {devices/lab_pin.sym} 2420 70 0 1 {name=l105 lab=y1}
C {devices/lab_pin.sym} 2380 100 0 0 {name=l106 lab=buffer1}
C {devices/lab_pin.sym} 2420 130 0 1 {name=l107 lab=vss}
C {devices/lab_pin.sym} 2420 100 0 1 {name=l108 lab=vss}
T {4 fin: FO4 into 32 leg gate fins} 2460 90 0 0 0.2 0.2 {}
C {prim/wire.sym} 1400 350 0 0 {name=Cw_gate1}
C {devices/lab_pin.sym} 1400 320 0 1 {name=l109 lab=gate1}
C {devices/lab_pin.sym} 1400 380 0 1 {name=l110 lab=vss}
C {prim/wire.sym} 1600 350 0 0 {name=Cw_gate_stack1}
C {devices/lab_pin.sym} 1600 320 0 1 {name=l111 lab=gate_stack1}
C {devices/lab_pin.sym} 1600 380 0 1 {name=l112 lab=vss}
C {prim/wire.sym} 1800 350 0 0 {name=Cw_force1}
C {devices/lab_pin.sym} 1800 320 0 1 {name=l113 lab=force1}
C {devices/lab_pin.sym} 1800 380 0 1 {name=l114 lab=vss}
C {prim/wire.sym} 2000 350 0 0 {name=Cw_force_stack1}
C {devices/lab_pin.sym} 2000 320 0 1 {name=l115 lab=force_stack1}
C {devices/lab_pin.sym} 2000 380 0 1 {name=l116 lab=vss}
C {prim/wire.sym} 2200 350 0 0 {name=Cw_buffer1}
C {devices/lab_pin.sym} 2200 320 0 1 {name=l117 lab=buffer1}
C {devices/lab_pin.sym} 2200 380 0 1 {name=l118 lab=vss}
C {prim/wire.sym} 2400 350 0 0 {name=Cw_y1}
C {devices/lab_pin.sym} 2400 320 0 1 {name=l119 lab=y1}
C {devices/lab_pin.sym} 2400 380 0 1 {name=l120 lab=vss}
T {group 2: 32 data half-slices} 2800 -220 0 0 0.25 0.25 {}
C {prim/pfet.sym} 2800 -100 0 0 {name=Nin_up2 model=pmos_rvt nfin=1}
C {devices/lab_pin.sym} 2820 -130 0 1 {name=l121 lab=gate2}
C {devices/lab_pin.sym} 2780 -100 0 0 {name=l122 lab=in}
C {devices/lab_pin.sym} 2820 -70 0 1 {name=l123 lab=vdd}
C {devices/lab_pin.sym} 2820 -100 0 1 {name=l124 lab=vdd}
T {1 fin: about FO4 into the second NAND2, keeps the load on in small} 2860 -110 0 0 0.2 0.2 {}
C {prim/pfet.sym} 3000 -100 0 0 {name=Nen_up2 model=pmos_rvt nfin=1}
C {devices/lab_pin.sym} 3020 -130 0 1 {name=l125 lab=gate2}
C {devices/lab_pin.sym} 2980 -100 0 0 {name=l126 lab=en2}
C {devices/lab_pin.sym} 3020 -70 0 1 {name=l127 lab=vdd}
C {devices/lab_pin.sym} 3020 -100 0 1 {name=l128 lab=vdd}
T {static input, same size as Nin_up} 3060 -110 0 0 0.2 0.2 {}
C {prim/nfet.sym} 2800 100 0 0 {name=Nin_down2 model=nmos_rvt nfin=1}
C {devices/lab_pin.sym} 2820 70 0 1 {name=l129 lab=gate2}
C {devices/lab_pin.sym} 2780 100 0 0 {name=l130 lab=in}
C {devices/lab_pin.sym} 2820 130 0 1 {name=l131 lab=gate_stack2}
C {devices/lab_pin.sym} 2820 100 0 1 {name=l132 lab=vss}
T {1 fin: about FO4 into the second NAND2, keeps the load on in small} 2860 90 0 0 0.2 0.2 {}
C {prim/nfet.sym} 2800 200 0 0 {name=Nen_down2 model=nmos_rvt nfin=1}
C {devices/lab_pin.sym} 2820 170 0 1 {name=l133 lab=gate_stack2}
C {devices/lab_pin.sym} 2780 200 0 0 {name=l134 lab=en2}
C {devices/lab_pin.sym} 2820 230 0 1 {name=l135 lab=vss}
C {devices/lab_pin.sym} 2820 200 0 1 {name=l136 lab=vss}
T {static input at the bottom of the stack} 2860 150 0 0 0.2 0.2 {}
C {prim/pfet.sym} 3200 -100 0 0 {name=Ngate_up2 model=pmos_rvt nfin=1}
C {devices/lab_pin.sym} 3220 -130 0 1 {name=l137 lab=force2}
C {devices/lab_pin.sym} 3180 -100 0 0 {name=l138 lab=gate2}
C {devices/lab_pin.sym} 3220 -70 0 1 {name=l139 lab=vdd}
C {devices/lab_pin.sym} 3220 -100 0 1 {name=l140 lab=vdd}
T {1 fin: about FO4 into the buffer} 3260 -110 0 0 0.2 0.2 {}
C {prim/pfet.sym} 3400 -100 0 0 {name=Nforce_up2 model=pmos_rvt nfin=1}
C {devices/lab_pin.sym} 3420 -130 0 1 {name=l141 lab=force2}
C {devices/lab_pin.sym} 3380 -100 0 0 {name=l142 lab=forceb2}
C {devices/lab_pin.sym} 3420 -70 0 1 {name=l143 lab=vdd}
C {devices/lab_pin.sym} 3420 -100 0 1 {name=l144 lab=vdd}
T {static input, same size as Ngate_up} 3460 -110 0 0 0.2 0.2 {}
C {prim/nfet.sym} 3200 100 0 0 {name=Ngate_down2 model=nmos_rvt nfin=1}
C {devices/lab_pin.sym} 3220 70 0 1 {name=l145 lab=force2}
C {devices/lab_pin.sym} 3180 100 0 0 {name=l146 lab=gate2}
C {devices/lab_pin.sym} 3220 130 0 1 {name=l147 lab=force_stack2}
C {devices/lab_pin.sym} 3220 100 0 1 {name=l148 lab=vss}
T {1 fin: about FO4 into the buffer} 3260 90 0 0 0.2 0.2 {}
C {prim/nfet.sym} 3200 200 0 0 {name=Nforce_down2 model=nmos_rvt nfin=1}
C {devices/lab_pin.sym} 3220 170 0 1 {name=l149 lab=force_stack2}
C {devices/lab_pin.sym} 3180 200 0 0 {name=l150 lab=forceb2}
C {devices/lab_pin.sym} 3220 230 0 1 {name=l151 lab=vss}
C {devices/lab_pin.sym} 3220 200 0 1 {name=l152 lab=vss}
T {static input at the bottom of the stack} 3260 150 0 0 0.2 0.2 {}
C {prim/pfet.sym} 3600 -100 0 0 {name=Nbuffer_up2 model=pmos_rvt nfin=2}
C {devices/lab_pin.sym} 3620 -130 0 1 {name=l153 lab=buffer2}
C {devices/lab_pin.sym} 3580 -100 0 0 {name=l154 lab=force2}
C {devices/lab_pin.sym} 3620 -70 0 1 {name=l155 lab=vdd}
C {devices/lab_pin.sym} 3620 -100 0 1 {name=l156 lab=vdd}
T {2 fin: about FO4 into the last stage} 3660 -110 0 0 0.2 0.2 {}
C {prim/nfet.sym} 3600 100 0 0 {name=Nbuffer_down2 model=nmos_rvt nfin=2}
C {devices/lab_pin.sym} 3620 70 0 1 {name=l157 lab=buffer2}
C {devices/lab_pin.sym} 3580 100 0 0 {name=l158 lab=force2}
C {devices/lab_pin.sym} 3620 130 0 1 {name=l159 lab=vss}
C {devices/lab_pin.sym} 3620 100 0 1 {name=l160 lab=vss}
T {2 fin: about FO4 into the last stage} 3660 90 0 0 0.2 0.2 {}
C {prim/pfet.sym} 3800 -100 0 0 {name=Ny_up2 model=pmos_rvt nfin=8}
C {devices/lab_pin.sym} 3820 -130 0 1 {name=l161 lab=y2}
C {devices/lab_pin.sym} 3780 -100 0 0 {name=l162 lab=buffer2}
C {devices/lab_pin.sym} 3820 -70 0 1 {name=l163 lab=vdd}
C {devices/lab_pin.sym} 3820 -100 0 1 {name=l164 lab=vdd}
T {8 fin: FO4 into 64 leg gate fins} 3860 -110 0 0 0.2 0.2 {}
C {prim/nfet.sym} 3800 100 0 0 {name=Ny_down2 model=nmos_rvt nfin=8}
C {devices/lab_pin.sym} 3820 70 0 1 {name=l165 lab=y2}
C {devices/lab_pin.sym} 3780 100 0 0 {name=l166 lab=buffer2}
C {devices/lab_pin.sym} 3820 130 0 1 {name=l167 lab=vss}
C {devices/lab_pin.sym} 3820 100 0 1 {name=l168 lab=vss}
T {8 fin: FO4 into 64 leg gate fins} 3860 90 0 0 0.2 0.2 {}
C {prim/wire.sym} 2800 350 0 0 {name=Cw_gate2}
C {devices/lab_pin.sym} 2800 320 0 1 {name=l169 lab=gate2}
C {devices/lab_pin.sym} 2800 380 0 1 {name=l170 lab=vss}
C {prim/wire.sym} 3000 350 0 0 {name=Cw_gate_stack2}
C {devices/lab_pin.sym} 3000 320 0 1 {name=l171 lab=gate_stack2}
C {devices/lab_pin.sym} 3000 380 0 1 {name=l172 lab=vss}
C {prim/wire.sym} 3200 350 0 0 {name=Cw_force2}
C {devices/lab_pin.sym} 3200 320 0 1 {name=l173 lab=force2}
C {devices/lab_pin.sym} 3200 380 0 1 {name=l174 lab=vss}
C {prim/wire.sym} 3400 350 0 0 {name=Cw_force_stack2}
C {devices/lab_pin.sym} 3400 320 0 1 {name=l175 lab=force_stack2}
C {devices/lab_pin.sym} 3400 380 0 1 {name=l176 lab=vss}
C {prim/wire.sym} 3600 350 0 0 {name=Cw_buffer2}
C {devices/lab_pin.sym} 3600 320 0 1 {name=l177 lab=buffer2}
C {devices/lab_pin.sym} 3600 380 0 1 {name=l178 lab=vss}
C {prim/wire.sym} 3800 350 0 0 {name=Cw_y2}
C {devices/lab_pin.sym} 3800 320 0 1 {name=l179 lab=y2}
C {devices/lab_pin.sym} 3800 380 0 1 {name=l180 lab=vss}
T {group 3: 64 data half-slices} 4200 -220 0 0 0.25 0.25 {}
C {prim/pfet.sym} 4200 -100 0 0 {name=Nin_up3 model=pmos_rvt nfin=1}
C {devices/lab_pin.sym} 4220 -130 0 1 {name=l181 lab=gate3}
C {devices/lab_pin.sym} 4180 -100 0 0 {name=l182 lab=in}
C {devices/lab_pin.sym} 4220 -70 0 1 {name=l183 lab=vdd}
C {devices/lab_pin.sym} 4220 -100 0 1 {name=l184 lab=vdd}
T {1 fin: about FO4 into the second NAND2, keeps the load on in small} 4260 -110 0 0 0.2 0.2 {}
C {prim/pfet.sym} 4400 -100 0 0 {name=Nen_up3 model=pmos_rvt nfin=1}
C {devices/lab_pin.sym} 4420 -130 0 1 {name=l185 lab=gate3}
C {devices/lab_pin.sym} 4380 -100 0 0 {name=l186 lab=en3}
C {devices/lab_pin.sym} 4420 -70 0 1 {name=l187 lab=vdd}
C {devices/lab_pin.sym} 4420 -100 0 1 {name=l188 lab=vdd}
T {static input, same size as Nin_up} 4460 -110 0 0 0.2 0.2 {}
C {prim/nfet.sym} 4200 100 0 0 {name=Nin_down3 model=nmos_rvt nfin=1}
C {devices/lab_pin.sym} 4220 70 0 1 {name=l189 lab=gate3}
C {devices/lab_pin.sym} 4180 100 0 0 {name=l190 lab=in}
C {devices/lab_pin.sym} 4220 130 0 1 {name=l191 lab=gate_stack3}
C {devices/lab_pin.sym} 4220 100 0 1 {name=l192 lab=vss}
T {1 fin: about FO4 into the second NAND2, keeps the load on in small} 4260 90 0 0 0.2 0.2 {}
C {prim/nfet.sym} 4200 200 0 0 {name=Nen_down3 model=nmos_rvt nfin=1}
C {devices/lab_pin.sym} 4220 170 0 1 {name=l193 lab=gate_stack3}
C {devices/lab_pin.sym} 4180 200 0 0 {name=l194 lab=en3}
C {devices/lab_pin.sym} 4220 230 0 1 {name=l195 lab=vss}
C {devices/lab_pin.sym} 4220 200 0 1 {name=l196 lab=vss}
T {static input at the bottom of the stack} 4260 150 0 0 0.2 0.2 {}
C {prim/pfet.sym} 4600 -100 0 0 {name=Ngate_up3 model=pmos_rvt nfin=1}
C {devices/lab_pin.sym} 4620 -130 0 1 {name=l197 lab=force3}
C {devices/lab_pin.sym} 4580 -100 0 0 {name=l198 lab=gate3}
C {devices/lab_pin.sym} 4620 -70 0 1 {name=l199 lab=vdd}
C {devices/lab_pin.sym} 4620 -100 0 1 {name=l200 lab=vdd}
T {1 fin: about FO4 into the buffer} 4660 -110 0 0 0.2 0.2 {}
C {prim/pfet.sym} 4800 -100 0 0 {name=Nforce_up3 model=pmos_rvt nfin=1}
C {devices/lab_pin.sym} 4820 -130 0 1 {name=l201 lab=force3}
C {devices/lab_pin.sym} 4780 -100 0 0 {name=l202 lab=forceb3}
C {devices/lab_pin.sym} 4820 -70 0 1 {name=l203 lab=vdd}
C {devices/lab_pin.sym} 4820 -100 0 1 {name=l204 lab=vdd}
T {static input, same size as Ngate_up} 4860 -110 0 0 0.2 0.2 {}
C {prim/nfet.sym} 4600 100 0 0 {name=Ngate_down3 model=nmos_rvt nfin=1}
C {devices/lab_pin.sym} 4620 70 0 1 {name=l205 lab=force3}
C {devices/lab_pin.sym} 4580 100 0 0 {name=l206 lab=gate3}
C {devices/lab_pin.sym} 4620 130 0 1 {name=l207 lab=force_stack3}
C {devices/lab_pin.sym} 4620 100 0 1 {name=l208 lab=vss}
T {1 fin: about FO4 into the buffer} 4660 90 0 0 0.2 0.2 {}
C {prim/nfet.sym} 4600 200 0 0 {name=Nforce_down3 model=nmos_rvt nfin=1}
C {devices/lab_pin.sym} 4620 170 0 1 {name=l209 lab=force_stack3}
C {devices/lab_pin.sym} 4580 200 0 0 {name=l210 lab=forceb3}
C {devices/lab_pin.sym} 4620 230 0 1 {name=l211 lab=vss}
C {devices/lab_pin.sym} 4620 200 0 1 {name=l212 lab=vss}
T {static input at the bottom of the stack} 4660 150 0 0 0.2 0.2 {}
C {prim/pfet.sym} 5000 -100 0 0 {name=Nbuffer_up3 model=pmos_rvt nfin=4}
C {devices/lab_pin.sym} 5020 -130 0 1 {name=l213 lab=buffer3}
C {devices/lab_pin.sym} 4980 -100 0 0 {name=l214 lab=force3}
C {devices/lab_pin.sym} 5020 -70 0 1 {name=l215 lab=vdd}
C {devices/lab_pin.sym} 5020 -100 0 1 {name=l216 lab=vdd}
T {4 fin: about FO4 into the last stage} 5060 -110 0 0 0.2 0.2 {}
C {prim/nfet.sym} 5000 100 0 0 {name=Nbuffer_down3 model=nmos_rvt nfin=4}
C {devices/lab_pin.sym} 5020 70 0 1 {name=l217 lab=buffer3}
C {devices/lab_pin.sym} 4980 100 0 0 {name=l218 lab=force3}
C {devices/lab_pin.sym} 5020 130 0 1 {name=l219 lab=vss}
C {devices/lab_pin.sym} 5020 100 0 1 {name=l220 lab=vss}
T {4 fin: about FO4 into the last stage} 5060 90 0 0 0.2 0.2 {}
C {prim/pfet.sym} 5200 -100 0 0 {name=Ny_up3 model=pmos_rvt nfin=16}
C {devices/lab_pin.sym} 5220 -130 0 1 {name=l221 lab=y3}
C {devices/lab_pin.sym} 5180 -100 0 0 {name=l222 lab=buffer3}
C {devices/lab_pin.sym} 5220 -70 0 1 {name=l223 lab=vdd}
C {devices/lab_pin.sym} 5220 -100 0 1 {name=l224 lab=vdd}
T {16 fin: FO4 into 128 leg gate fins} 5260 -110 0 0 0.2 0.2 {}
C {prim/nfet.sym} 5200 100 0 0 {name=Ny_down3 model=nmos_rvt nfin=16}
C {devices/lab_pin.sym} 5220 70 0 1 {name=l225 lab=y3}
C {devices/lab_pin.sym} 5180 100 0 0 {name=l226 lab=buffer3}
C {devices/lab_pin.sym} 5220 130 0 1 {name=l227 lab=vss}
C {devices/lab_pin.sym} 5220 100 0 1 {name=l228 lab=vss}
T {16 fin: FO4 into 128 leg gate fins} 5260 90 0 0 0.2 0.2 {}
C {prim/wire.sym} 4200 350 0 0 {name=Cw_gate3}
C {devices/lab_pin.sym} 4200 320 0 1 {name=l229 lab=gate3}
C {devices/lab_pin.sym} 4200 380 0 1 {name=l230 lab=vss}
C {prim/wire.sym} 4400 350 0 0 {name=Cw_gate_stack3}
C {devices/lab_pin.sym} 4400 320 0 1 {name=l231 lab=gate_stack3}
C {devices/lab_pin.sym} 4400 380 0 1 {name=l232 lab=vss}
C {prim/wire.sym} 4600 350 0 0 {name=Cw_force3}
C {devices/lab_pin.sym} 4600 320 0 1 {name=l233 lab=force3}
C {devices/lab_pin.sym} 4600 380 0 1 {name=l234 lab=vss}
C {prim/wire.sym} 4800 350 0 0 {name=Cw_force_stack3}
C {devices/lab_pin.sym} 4800 320 0 1 {name=l235 lab=force_stack3}
C {devices/lab_pin.sym} 4800 380 0 1 {name=l236 lab=vss}
C {prim/wire.sym} 5000 350 0 0 {name=Cw_buffer3}
C {devices/lab_pin.sym} 5000 320 0 1 {name=l237 lab=buffer3}
C {devices/lab_pin.sym} 5000 380 0 1 {name=l238 lab=vss}
C {prim/wire.sym} 5200 350 0 0 {name=Cw_y3}
C {devices/lab_pin.sym} 5200 320 0 1 {name=l239 lab=y3}
C {devices/lab_pin.sym} 5200 380 0 1 {name=l240 lab=vss}
T {group 4: 128 data half-slices} 5600 -220 0 0 0.25 0.25 {}
C {prim/pfet.sym} 5600 -100 0 0 {name=Nin_up4 model=pmos_rvt nfin=1}
C {devices/lab_pin.sym} 5620 -130 0 1 {name=l241 lab=gate4}
C {devices/lab_pin.sym} 5580 -100 0 0 {name=l242 lab=in}
C {devices/lab_pin.sym} 5620 -70 0 1 {name=l243 lab=vdd}
C {devices/lab_pin.sym} 5620 -100 0 1 {name=l244 lab=vdd}
T {1 fin: about FO4 into the second NAND2, keeps the load on in small} 5660 -110 0 0 0.2 0.2 {}
C {prim/pfet.sym} 5800 -100 0 0 {name=Nen_up4 model=pmos_rvt nfin=1}
C {devices/lab_pin.sym} 5820 -130 0 1 {name=l245 lab=gate4}
C {devices/lab_pin.sym} 5780 -100 0 0 {name=l246 lab=en4}
C {devices/lab_pin.sym} 5820 -70 0 1 {name=l247 lab=vdd}
C {devices/lab_pin.sym} 5820 -100 0 1 {name=l248 lab=vdd}
T {static input, same size as Nin_up} 5860 -110 0 0 0.2 0.2 {}
C {prim/nfet.sym} 5600 100 0 0 {name=Nin_down4 model=nmos_rvt nfin=1}
C {devices/lab_pin.sym} 5620 70 0 1 {name=l249 lab=gate4}
C {devices/lab_pin.sym} 5580 100 0 0 {name=l250 lab=in}
C {devices/lab_pin.sym} 5620 130 0 1 {name=l251 lab=gate_stack4}
C {devices/lab_pin.sym} 5620 100 0 1 {name=l252 lab=vss}
T {1 fin: about FO4 into the second NAND2, keeps the load on in small} 5660 90 0 0 0.2 0.2 {}
C {prim/nfet.sym} 5600 200 0 0 {name=Nen_down4 model=nmos_rvt nfin=1}
C {devices/lab_pin.sym} 5620 170 0 1 {name=l253 lab=gate_stack4}
C {devices/lab_pin.sym} 5580 200 0 0 {name=l254 lab=en4}
C {devices/lab_pin.sym} 5620 230 0 1 {name=l255 lab=vss}
C {devices/lab_pin.sym} 5620 200 0 1 {name=l256 lab=vss}
T {static input at the bottom of the stack} 5660 150 0 0 0.2 0.2 {}
C {prim/pfet.sym} 6000 -100 0 0 {name=Ngate_up4 model=pmos_rvt nfin=3}
C {devices/lab_pin.sym} 6020 -130 0 1 {name=l257 lab=force4}
C {devices/lab_pin.sym} 5980 -100 0 0 {name=l258 lab=gate4}
C {devices/lab_pin.sym} 6020 -70 0 1 {name=l259 lab=vdd}
C {devices/lab_pin.sym} 6020 -100 0 1 {name=l260 lab=vdd}
T {3 fin: about FO4 into the buffer} 6060 -110 0 0 0.2 0.2 {}
C {prim/pfet.sym} 6200 -100 0 0 {name=Nforce_up4 model=pmos_rvt nfin=3}
C {devices/lab_pin.sym} 6220 -130 0 1 {name=l261 lab=force4}
C {devices/lab_pin.sym} 6180 -100 0 0 {name=l262 lab=forceb4}
C {devices/lab_pin.sym} 6220 -70 0 1 {name=l263 lab=vdd}
C {devices/lab_pin.sym} 6220 -100 0 1 {name=l264 lab=vdd}
T {static input, same size as Ngate_up} 6260 -110 0 0 0.2 0.2 {}
C {prim/nfet.sym} 6000 100 0 0 {name=Ngate_down4 model=nmos_rvt nfin=3}
C {devices/lab_pin.sym} 6020 70 0 1 {name=l265 lab=force4}
C {devices/lab_pin.sym} 5980 100 0 0 {name=l266 lab=gate4}
C {devices/lab_pin.sym} 6020 130 0 1 {name=l267 lab=force_stack4}
C {devices/lab_pin.sym} 6020 100 0 1 {name=l268 lab=vss}
T {3 fin: about FO4 into the buffer} 6060 90 0 0 0.2 0.2 {}
C {prim/nfet.sym} 6000 200 0 0 {name=Nforce_down4 model=nmos_rvt nfin=3}
C {devices/lab_pin.sym} 6020 170 0 1 {name=l269 lab=force_stack4}
C {devices/lab_pin.sym} 5980 200 0 0 {name=l270 lab=forceb4}
C {devices/lab_pin.sym} 6020 230 0 1 {name=l271 lab=vss}
C {devices/lab_pin.sym} 6020 200 0 1 {name=l272 lab=vss}
T {static input at the bottom of the stack} 6060 150 0 0 0.2 0.2 {}
C {prim/pfet.sym} 6400 -100 0 0 {name=Nbuffer_up4 model=pmos_rvt nfin=8}
C {devices/lab_pin.sym} 6420 -130 0 1 {name=l273 lab=buffer4}
C {devices/lab_pin.sym} 6380 -100 0 0 {name=l274 lab=force4}
C {devices/lab_pin.sym} 6420 -70 0 1 {name=l275 lab=vdd}
C {devices/lab_pin.sym} 6420 -100 0 1 {name=l276 lab=vdd}
T {8 fin: about FO4 into the last stage} 6460 -110 0 0 0.2 0.2 {}
C {prim/nfet.sym} 6400 100 0 0 {name=Nbuffer_down4 model=nmos_rvt nfin=8}
C {devices/lab_pin.sym} 6420 70 0 1 {name=l277 lab=buffer4}
C {devices/lab_pin.sym} 6380 100 0 0 {name=l278 lab=force4}
C {devices/lab_pin.sym} 6420 130 0 1 {name=l279 lab=vss}
C {devices/lab_pin.sym} 6420 100 0 1 {name=l280 lab=vss}
T {8 fin: about FO4 into the last stage} 6460 90 0 0 0.2 0.2 {}
C {prim/pfet.sym} 6600 -100 0 0 {name=Ny_up4 model=pmos_rvt nfin=32}
C {devices/lab_pin.sym} 6620 -130 0 1 {name=l281 lab=y4}
C {devices/lab_pin.sym} 6580 -100 0 0 {name=l282 lab=buffer4}
C {devices/lab_pin.sym} 6620 -70 0 1 {name=l283 lab=vdd}
C {devices/lab_pin.sym} 6620 -100 0 1 {name=l284 lab=vdd}
T {32 fin: FO4 into 256 leg gate fins} 6660 -110 0 0 0.2 0.2 {}
C {prim/nfet.sym} 6600 100 0 0 {name=Ny_down4 model=nmos_rvt nfin=32}
C {devices/lab_pin.sym} 6620 70 0 1 {name=l285 lab=y4}
C {devices/lab_pin.sym} 6580 100 0 0 {name=l286 lab=buffer4}
C {devices/lab_pin.sym} 6620 130 0 1 {name=l287 lab=vss}
C {devices/lab_pin.sym} 6620 100 0 1 {name=l288 lab=vss}
T {32 fin: FO4 into 256 leg gate fins} 6660 90 0 0 0.2 0.2 {}
C {prim/wire.sym} 5600 350 0 0 {name=Cw_gate4}
C {devices/lab_pin.sym} 5600 320 0 1 {name=l289 lab=gate4}
C {devices/lab_pin.sym} 5600 380 0 1 {name=l290 lab=vss}
C {prim/wire.sym} 5800 350 0 0 {name=Cw_gate_stack4}
C {devices/lab_pin.sym} 5800 320 0 1 {name=l291 lab=gate_stack4}
C {devices/lab_pin.sym} 5800 380 0 1 {name=l292 lab=vss}
C {prim/wire.sym} 6000 350 0 0 {name=Cw_force4}
C {devices/lab_pin.sym} 6000 320 0 1 {name=l293 lab=force4}
C {devices/lab_pin.sym} 6000 380 0 1 {name=l294 lab=vss}
C {prim/wire.sym} 6200 350 0 0 {name=Cw_force_stack4}
C {devices/lab_pin.sym} 6200 320 0 1 {name=l295 lab=force_stack4}
C {devices/lab_pin.sym} 6200 380 0 1 {name=l296 lab=vss}
C {prim/wire.sym} 6400 350 0 0 {name=Cw_buffer4}
C {devices/lab_pin.sym} 6400 320 0 1 {name=l297 lab=buffer4}
C {devices/lab_pin.sym} 6400 380 0 1 {name=l298 lab=vss}
C {prim/wire.sym} 6600 350 0 0 {name=Cw_y4}
C {devices/lab_pin.sym} 6600 320 0 1 {name=l299 lab=y4}
C {devices/lab_pin.sym} 6600 380 0 1 {name=l300 lab=vss}
T {group 5: 256 data half-slices} 7000 -220 0 0 0.25 0.25 {}
C {prim/pfet.sym} 7000 -100 0 0 {name=Nin_up5 model=pmos_rvt nfin=2}
C {devices/lab_pin.sym} 7020 -130 0 1 {name=l301 lab=gate5}
C {devices/lab_pin.sym} 6980 -100 0 0 {name=l302 lab=in}
C {devices/lab_pin.sym} 7020 -70 0 1 {name=l303 lab=vdd}
C {devices/lab_pin.sym} 7020 -100 0 1 {name=l304 lab=vdd}
T {2 fin: about FO4 into the second NAND2, keeps the load on in small} 7060 -110 0 0 0.2 0.2 {}
C {prim/pfet.sym} 7200 -100 0 0 {name=Nen_up5 model=pmos_rvt nfin=2}
C {devices/lab_pin.sym} 7220 -130 0 1 {name=l305 lab=gate5}
C {devices/lab_pin.sym} 7180 -100 0 0 {name=l306 lab=en5}
C {devices/lab_pin.sym} 7220 -70 0 1 {name=l307 lab=vdd}
C {devices/lab_pin.sym} 7220 -100 0 1 {name=l308 lab=vdd}
T {static input, same size as Nin_up} 7260 -110 0 0 0.2 0.2 {}
C {prim/nfet.sym} 7000 100 0 0 {name=Nin_down5 model=nmos_rvt nfin=2}
C {devices/lab_pin.sym} 7020 70 0 1 {name=l309 lab=gate5}
C {devices/lab_pin.sym} 6980 100 0 0 {name=l310 lab=in}
C {devices/lab_pin.sym} 7020 130 0 1 {name=l311 lab=gate_stack5}
C {devices/lab_pin.sym} 7020 100 0 1 {name=l312 lab=vss}
T {2 fin: about FO4 into the second NAND2, keeps the load on in small} 7060 90 0 0 0.2 0.2 {}
C {prim/nfet.sym} 7000 200 0 0 {name=Nen_down5 model=nmos_rvt nfin=2}
C {devices/lab_pin.sym} 7020 170 0 1 {name=l313 lab=gate_stack5}
C {devices/lab_pin.sym} 6980 200 0 0 {name=l314 lab=en5}
C {devices/lab_pin.sym} 7020 230 0 1 {name=l315 lab=vss}
C {devices/lab_pin.sym} 7020 200 0 1 {name=l316 lab=vss}
T {static input at the bottom of the stack} 7060 150 0 0 0.2 0.2 {}
C {prim/pfet.sym} 7400 -100 0 0 {name=Ngate_up5 model=pmos_rvt nfin=5}
C {devices/lab_pin.sym} 7420 -130 0 1 {name=l317 lab=force5}
C {devices/lab_pin.sym} 7380 -100 0 0 {name=l318 lab=gate5}
C {devices/lab_pin.sym} 7420 -70 0 1 {name=l319 lab=vdd}
C {devices/lab_pin.sym} 7420 -100 0 1 {name=l320 lab=vdd}
T {5 fin: about FO4 into the buffer} 7460 -110 0 0 0.2 0.2 {}
C {prim/pfet.sym} 7600 -100 0 0 {name=Nforce_up5 model=pmos_rvt nfin=5}
C {devices/lab_pin.sym} 7620 -130 0 1 {name=l321 lab=force5}
C {devices/lab_pin.sym} 7580 -100 0 0 {name=l322 lab=forceb5}
C {devices/lab_pin.sym} 7620 -70 0 1 {name=l323 lab=vdd}
C {devices/lab_pin.sym} 7620 -100 0 1 {name=l324 lab=vdd}
T {static input, same size as Ngate_up} 7660 -110 0 0 0.2 0.2 {}
C {prim/nfet.sym} 7400 100 0 0 {name=Ngate_down5 model=nmos_rvt nfin=5}
C {devices/lab_pin.sym} 7420 70 0 1 {name=l325 lab=force5}
C {devices/lab_pin.sym} 7380 100 0 0 {name=l326 lab=gate5}
C {devices/lab_pin.sym} 7420 130 0 1 {name=l327 lab=force_stack5}
C {devices/lab_pin.sym} 7420 100 0 1 {name=l328 lab=vss}
T {5 fin: about FO4 into the buffer} 7460 90 0 0 0.2 0.2 {}
C {prim/nfet.sym} 7400 200 0 0 {name=Nforce_down5 model=nmos_rvt nfin=5}
C {devices/lab_pin.sym} 7420 170 0 1 {name=l329 lab=force_stack5}
C {devices/lab_pin.sym} 7380 200 0 0 {name=l330 lab=forceb5}
C {devices/lab_pin.sym} 7420 230 0 1 {name=l331 lab=vss}
C {devices/lab_pin.sym} 7420 200 0 1 {name=l332 lab=vss}
T {static input at the bottom of the stack} 7460 150 0 0 0.2 0.2 {}
C {prim/pfet.sym} 7800 -100 0 0 {name=Nbuffer_up5 model=pmos_rvt nfin=16}
C {devices/lab_pin.sym} 7820 -130 0 1 {name=l333 lab=buffer5}
C {devices/lab_pin.sym} 7780 -100 0 0 {name=l334 lab=force5}
C {devices/lab_pin.sym} 7820 -70 0 1 {name=l335 lab=vdd}
C {devices/lab_pin.sym} 7820 -100 0 1 {name=l336 lab=vdd}
T {16 fin: about FO4 into the last stage} 7860 -110 0 0 0.2 0.2 {}
C {prim/nfet.sym} 7800 100 0 0 {name=Nbuffer_down5 model=nmos_rvt nfin=16}
C {devices/lab_pin.sym} 7820 70 0 1 {name=l337 lab=buffer5}
C {devices/lab_pin.sym} 7780 100 0 0 {name=l338 lab=force5}
C {devices/lab_pin.sym} 7820 130 0 1 {name=l339 lab=vss}
C {devices/lab_pin.sym} 7820 100 0 1 {name=l340 lab=vss}
T {16 fin: about FO4 into the last stage} 7860 90 0 0 0.2 0.2 {}
C {prim/pfet.sym} 8000 -100 0 0 {name=Ny_up5 model=pmos_rvt nfin=64}
C {devices/lab_pin.sym} 8020 -130 0 1 {name=l341 lab=y5}
C {devices/lab_pin.sym} 7980 -100 0 0 {name=l342 lab=buffer5}
C {devices/lab_pin.sym} 8020 -70 0 1 {name=l343 lab=vdd}
C {devices/lab_pin.sym} 8020 -100 0 1 {name=l344 lab=vdd}
T {64 fin: FO4 into 512 leg gate fins} 8060 -110 0 0 0.2 0.2 {}
C {prim/nfet.sym} 8000 100 0 0 {name=Ny_down5 model=nmos_rvt nfin=64}
C {devices/lab_pin.sym} 8020 70 0 1 {name=l345 lab=y5}
C {devices/lab_pin.sym} 7980 100 0 0 {name=l346 lab=buffer5}
C {devices/lab_pin.sym} 8020 130 0 1 {name=l347 lab=vss}
C {devices/lab_pin.sym} 8020 100 0 1 {name=l348 lab=vss}
T {64 fin: FO4 into 512 leg gate fins} 8060 90 0 0 0.2 0.2 {}
C {prim/wire.sym} 7000 350 0 0 {name=Cw_gate5}
C {devices/lab_pin.sym} 7000 320 0 1 {name=l349 lab=gate5}
C {devices/lab_pin.sym} 7000 380 0 1 {name=l350 lab=vss}
C {prim/wire.sym} 7200 350 0 0 {name=Cw_gate_stack5}
C {devices/lab_pin.sym} 7200 320 0 1 {name=l351 lab=gate_stack5}
C {devices/lab_pin.sym} 7200 380 0 1 {name=l352 lab=vss}
C {prim/wire.sym} 7400 350 0 0 {name=Cw_force5}
C {devices/lab_pin.sym} 7400 320 0 1 {name=l353 lab=force5}
C {devices/lab_pin.sym} 7400 380 0 1 {name=l354 lab=vss}
C {prim/wire.sym} 7600 350 0 0 {name=Cw_force_stack5}
C {devices/lab_pin.sym} 7600 320 0 1 {name=l355 lab=force_stack5}
C {devices/lab_pin.sym} 7600 380 0 1 {name=l356 lab=vss}
C {prim/wire.sym} 7800 350 0 0 {name=Cw_buffer5}
C {devices/lab_pin.sym} 7800 320 0 1 {name=l357 lab=buffer5}
C {devices/lab_pin.sym} 7800 380 0 1 {name=l358 lab=vss}
C {prim/wire.sym} 8000 350 0 0 {name=Cw_y5}
C {devices/lab_pin.sym} 8000 320 0 1 {name=l359 lab=y5}
C {devices/lab_pin.sym} 8000 380 0 1 {name=l360 lab=vss}
T {group 6: 512 data half-slices} 8400 -220 0 0 0.25 0.25 {}
C {prim/pfet.sym} 8400 -100 0 0 {name=Nin_up6 model=pmos_rvt nfin=4}
C {devices/lab_pin.sym} 8420 -130 0 1 {name=l361 lab=gate6}
C {devices/lab_pin.sym} 8380 -100 0 0 {name=l362 lab=in}
C {devices/lab_pin.sym} 8420 -70 0 1 {name=l363 lab=vdd}
C {devices/lab_pin.sym} 8420 -100 0 1 {name=l364 lab=vdd}
T {4 fin: about FO4 into the second NAND2, keeps the load on in small} 8460 -110 0 0 0.2 0.2 {}
C {prim/pfet.sym} 8600 -100 0 0 {name=Nen_up6 model=pmos_rvt nfin=4}
C {devices/lab_pin.sym} 8620 -130 0 1 {name=l365 lab=gate6}
C {devices/lab_pin.sym} 8580 -100 0 0 {name=l366 lab=en6}
C {devices/lab_pin.sym} 8620 -70 0 1 {name=l367 lab=vdd}
C {devices/lab_pin.sym} 8620 -100 0 1 {name=l368 lab=vdd}
T {static input, same size as Nin_up} 8660 -110 0 0 0.2 0.2 {}
C {prim/nfet.sym} 8400 100 0 0 {name=Nin_down6 model=nmos_rvt nfin=4}
C {devices/lab_pin.sym} 8420 70 0 1 {name=l369 lab=gate6}
C {devices/lab_pin.sym} 8380 100 0 0 {name=l370 lab=in}
C {devices/lab_pin.sym} 8420 130 0 1 {name=l371 lab=gate_stack6}
C {devices/lab_pin.sym} 8420 100 0 1 {name=l372 lab=vss}
T {4 fin: about FO4 into the second NAND2, keeps the load on in small} 8460 90 0 0 0.2 0.2 {}
C {prim/nfet.sym} 8400 200 0 0 {name=Nen_down6 model=nmos_rvt nfin=4}
C {devices/lab_pin.sym} 8420 170 0 1 {name=l373 lab=gate_stack6}
C {devices/lab_pin.sym} 8380 200 0 0 {name=l374 lab=en6}
C {devices/lab_pin.sym} 8420 230 0 1 {name=l375 lab=vss}
C {devices/lab_pin.sym} 8420 200 0 1 {name=l376 lab=vss}
T {static input at the bottom of the stack} 8460 150 0 0 0.2 0.2 {}
C {prim/pfet.sym} 8800 -100 0 0 {name=Ngate_up6 model=pmos_rvt nfin=11}
C {devices/lab_pin.sym} 8820 -130 0 1 {name=l377 lab=force6}
C {devices/lab_pin.sym} 8780 -100 0 0 {name=l378 lab=gate6}
C {devices/lab_pin.sym} 8820 -70 0 1 {name=l379 lab=vdd}
C {devices/lab_pin.sym} 8820 -100 0 1 {name=l380 lab=vdd}
T {11 fin: about FO4 into the buffer} 8860 -110 0 0 0.2 0.2 {}
C {prim/pfet.sym} 9000 -100 0 0 {name=Nforce_up6 model=pmos_rvt nfin=11}
C {devices/lab_pin.sym} 9020 -130 0 1 {name=l381 lab=force6}
C {devices/lab_pin.sym} 8980 -100 0 0 {name=l382 lab=forceb6}
C {devices/lab_pin.sym} 9020 -70 0 1 {name=l383 lab=vdd}
C {devices/lab_pin.sym} 9020 -100 0 1 {name=l384 lab=vdd}
T {static input, same size as Ngate_up} 9060 -110 0 0 0.2 0.2 {}
C {prim/nfet.sym} 8800 100 0 0 {name=Ngate_down6 model=nmos_rvt nfin=11}
C {devices/lab_pin.sym} 8820 70 0 1 {name=l385 lab=force6}
C {devices/lab_pin.sym} 8780 100 0 0 {name=l386 lab=gate6}
C {devices/lab_pin.sym} 8820 130 0 1 {name=l387 lab=force_stack6}
C {devices/lab_pin.sym} 8820 100 0 1 {name=l388 lab=vss}
T {11 fin: about FO4 into the buffer} 8860 90 0 0 0.2 0.2 {}
C {prim/nfet.sym} 8800 200 0 0 {name=Nforce_down6 model=nmos_rvt nfin=11}
C {devices/lab_pin.sym} 8820 170 0 1 {name=l389 lab=force_stack6}
C {devices/lab_pin.sym} 8780 200 0 0 {name=l390 lab=forceb6}
C {devices/lab_pin.sym} 8820 230 0 1 {name=l391 lab=vss}
C {devices/lab_pin.sym} 8820 200 0 1 {name=l392 lab=vss}
T {static input at the bottom of the stack} 8860 150 0 0 0.2 0.2 {}
C {prim/pfet.sym} 9200 -100 0 0 {name=Nbuffer_up6 model=pmos_rvt nfin=32}
C {devices/lab_pin.sym} 9220 -130 0 1 {name=l393 lab=buffer6}
C {devices/lab_pin.sym} 9180 -100 0 0 {name=l394 lab=force6}
C {devices/lab_pin.sym} 9220 -70 0 1 {name=l395 lab=vdd}
C {devices/lab_pin.sym} 9220 -100 0 1 {name=l396 lab=vdd}
T {32 fin: about FO4 into the last stage} 9260 -110 0 0 0.2 0.2 {}
C {prim/nfet.sym} 9200 100 0 0 {name=Nbuffer_down6 model=nmos_rvt nfin=32}
C {devices/lab_pin.sym} 9220 70 0 1 {name=l397 lab=buffer6}
C {devices/lab_pin.sym} 9180 100 0 0 {name=l398 lab=force6}
C {devices/lab_pin.sym} 9220 130 0 1 {name=l399 lab=vss}
C {devices/lab_pin.sym} 9220 100 0 1 {name=l400 lab=vss}
T {32 fin: about FO4 into the last stage} 9260 90 0 0 0.2 0.2 {}
C {prim/pfet.sym} 9400 -100 0 0 {name=Ny_up6 model=pmos_rvt nfin=128}
C {devices/lab_pin.sym} 9420 -130 0 1 {name=l401 lab=y6}
C {devices/lab_pin.sym} 9380 -100 0 0 {name=l402 lab=buffer6}
C {devices/lab_pin.sym} 9420 -70 0 1 {name=l403 lab=vdd}
C {devices/lab_pin.sym} 9420 -100 0 1 {name=l404 lab=vdd}
T {128 fin: FO4 into 1024 leg gate fins} 9460 -110 0 0 0.2 0.2 {}
C {prim/nfet.sym} 9400 100 0 0 {name=Ny_down6 model=nmos_rvt nfin=128}
C {devices/lab_pin.sym} 9420 70 0 1 {name=l405 lab=y6}
C {devices/lab_pin.sym} 9380 100 0 0 {name=l406 lab=buffer6}
C {devices/lab_pin.sym} 9420 130 0 1 {name=l407 lab=vss}
C {devices/lab_pin.sym} 9420 100 0 1 {name=l408 lab=vss}
T {128 fin: FO4 into 1024 leg gate fins} 9460 90 0 0 0.2 0.2 {}
C {prim/wire.sym} 8400 350 0 0 {name=Cw_gate6}
C {devices/lab_pin.sym} 8400 320 0 1 {name=l409 lab=gate6}
C {devices/lab_pin.sym} 8400 380 0 1 {name=l410 lab=vss}
C {prim/wire.sym} 8600 350 0 0 {name=Cw_gate_stack6}
C {devices/lab_pin.sym} 8600 320 0 1 {name=l411 lab=gate_stack6}
C {devices/lab_pin.sym} 8600 380 0 1 {name=l412 lab=vss}
C {prim/wire.sym} 8800 350 0 0 {name=Cw_force6}
C {devices/lab_pin.sym} 8800 320 0 1 {name=l413 lab=force6}
C {devices/lab_pin.sym} 8800 380 0 1 {name=l414 lab=vss}
C {prim/wire.sym} 9000 350 0 0 {name=Cw_force_stack6}
C {devices/lab_pin.sym} 9000 320 0 1 {name=l415 lab=force_stack6}
C {devices/lab_pin.sym} 9000 380 0 1 {name=l416 lab=vss}
C {prim/wire.sym} 9200 350 0 0 {name=Cw_buffer6}
C {devices/lab_pin.sym} 9200 320 0 1 {name=l417 lab=buffer6}
C {devices/lab_pin.sym} 9200 380 0 1 {name=l418 lab=vss}
C {prim/wire.sym} 9400 350 0 0 {name=Cw_y6}
C {devices/lab_pin.sym} 9400 320 0 1 {name=l419 lab=y6}
C {devices/lab_pin.sym} 9400 380 0 1 {name=l420 lab=vss}
