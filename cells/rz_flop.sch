v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -380 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -360 0 0 {name=p3 lab=ck}
C {devices/ipin.sym} -400 -340 0 0 {name=p4 lab=d}
C {devices/opin.sym} -400 -320 0 0 {name=p5 lab=rzp}
C {devices/opin.sym} -400 -300 0 0 {name=p6 lab=rzn}
T {Sense-amplifier RZ flip-flop} -400 -560 0 0 0.3 0.3 {}
C {prim/pfet.sym} 0 -300 0 0 {name=Npre_p model=pmos_rvt nfin=3}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l2 lab=ck}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l3 lab=pre_p}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l4 lab=vdd}
T {3 fins: keeps reset faster than evaluation} 70 -310 0 0 0.2 0.2 {}
C {prim/pfet.sym} 320 -300 0 0 {name=Nkeep_p model=pmos_rvt nfin=1}
C {devices/lab_pin.sym} 340 -330 0 1 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 300 -300 0 0 {name=l6 lab=pre_n}
C {devices/lab_pin.sym} 340 -270 0 1 {name=l7 lab=pre_p}
C {devices/lab_pin.sym} 340 -300 0 1 {name=l8 lab=vdd}
T {1 fin: weak, so the winning side falls fast} 390 -310 0 0 0.2 0.2 {}
C {prim/pfet.sym} 640 -300 0 0 {name=Nkeep_n model=pmos_rvt nfin=1}
C {devices/lab_pin.sym} 660 -330 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 620 -300 0 0 {name=l10 lab=pre_p}
C {devices/lab_pin.sym} 660 -270 0 1 {name=l11 lab=pre_n}
C {devices/lab_pin.sym} 660 -300 0 1 {name=l12 lab=vdd}
C {prim/pfet.sym} 960 -300 0 0 {name=Npre_n model=pmos_rvt nfin=3}
C {devices/lab_pin.sym} 980 -330 0 1 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 940 -300 0 0 {name=l14 lab=ck}
C {devices/lab_pin.sym} 980 -270 0 1 {name=l15 lab=pre_n}
C {devices/lab_pin.sym} 980 -300 0 1 {name=l16 lab=vdd}
C {prim/nfet.sym} 320 -180 0 0 {name=Nlatch_p model=nmos_rvt nfin=3}
C {devices/lab_pin.sym} 340 -210 0 1 {name=l17 lab=pre_p}
C {devices/lab_pin.sym} 300 -180 0 0 {name=l18 lab=pre_n}
C {devices/lab_pin.sym} 340 -150 0 1 {name=l19 lab=mid_p}
C {devices/lab_pin.sym} 340 -180 0 1 {name=l20 lab=vss}
T {3 fins: regeneration} 390 -190 0 0 0.2 0.2 {}
C {prim/nfet.sym} 640 -180 0 0 {name=Nlatch_n model=nmos_rvt nfin=3}
C {devices/lab_pin.sym} 660 -210 0 1 {name=l21 lab=pre_n}
C {devices/lab_pin.sym} 620 -180 0 0 {name=l22 lab=pre_p}
C {devices/lab_pin.sym} 660 -150 0 1 {name=l23 lab=mid_n}
C {devices/lab_pin.sym} 660 -180 0 1 {name=l24 lab=vss}
C {prim/pfet.sym} 0 -120 0 0 {name=Nmidpre_p model=pmos_rvt nfin=1}
C {devices/lab_pin.sym} 20 -150 0 1 {name=l25 lab=vdd}
C {devices/lab_pin.sym} -20 -120 0 0 {name=l26 lab=ck}
C {devices/lab_pin.sym} 20 -90 0 1 {name=l27 lab=mid_p}
C {devices/lab_pin.sym} 20 -120 0 1 {name=l28 lab=vdd}
T {1 fin: has the whole low phase} 70 -130 0 0 0.2 0.2 {}
C {prim/pfet.sym} 960 -120 0 0 {name=Nmidpre_n model=pmos_rvt nfin=1}
C {devices/lab_pin.sym} 980 -150 0 1 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 940 -120 0 0 {name=l30 lab=ck}
C {devices/lab_pin.sym} 980 -90 0 1 {name=l31 lab=mid_n}
C {devices/lab_pin.sym} 980 -120 0 1 {name=l32 lab=vdd}
C {prim/nfet.sym} 480 -60 0 0 {name=Nbridge model=nmos_rvt nfin=1}
C {devices/lab_pin.sym} 500 -90 0 1 {name=l33 lab=mid_p}
C {devices/lab_pin.sym} 460 -60 0 0 {name=l34 lab=vdd}
C {devices/lab_pin.sym} 500 -30 0 1 {name=l35 lab=mid_n}
C {devices/lab_pin.sym} 500 -60 0 1 {name=l36 lab=vss}
T {1 fin, always on: holds the low side to ground if d changes while ck is high} 550 -70 0 0 0.2 0.2 {}
C {prim/nfet.sym} 320 60 0 0 {name=Nin_p model=nmos_rvt nfin=4}
C {devices/lab_pin.sym} 340 30 0 1 {name=l37 lab=mid_p}
C {devices/lab_pin.sym} 300 60 0 0 {name=l38 lab=d}
C {devices/lab_pin.sym} 340 90 0 1 {name=l39 lab=tail}
C {devices/lab_pin.sym} 340 60 0 1 {name=l40 lab=vss}
T {4 fins: input pair} 390 50 0 0 0.2 0.2 {}
C {prim/nfet.sym} 640 60 0 0 {name=Nin_n model=nmos_rvt nfin=4}
C {devices/lab_pin.sym} 660 30 0 1 {name=l41 lab=mid_n}
C {devices/lab_pin.sym} 620 60 0 0 {name=l42 lab=d_b}
C {devices/lab_pin.sym} 660 90 0 1 {name=l43 lab=tail}
C {devices/lab_pin.sym} 660 60 0 1 {name=l44 lab=vss}
C {prim/nfet.sym} 480 180 0 0 {name=Ntail model=nmos_rvt nfin=6}
C {devices/lab_pin.sym} 500 150 0 1 {name=l45 lab=tail}
C {devices/lab_pin.sym} 460 180 0 0 {name=l46 lab=ck}
C {devices/lab_pin.sym} 500 210 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 500 180 0 1 {name=l48 lab=vss}
T {6 fins: sets the evaluation speed} 550 170 0 0 0.2 0.2 {}
C {prim/pfet.sym} -400 0 0 0 {name=Ninv_p model=pmos_rvt nfin=2}
C {devices/lab_pin.sym} -380 -30 0 1 {name=l49 lab=vdd}
C {devices/lab_pin.sym} -420 0 0 0 {name=l50 lab=d}
C {devices/lab_pin.sym} -380 30 0 1 {name=l51 lab=d_b}
C {devices/lab_pin.sym} -380 0 0 1 {name=l52 lab=vdd}
T {2 fins: second input of the pair} -330 -10 0 0 0.2 0.2 {}
C {prim/nfet.sym} -400 100 0 0 {name=Ninv_n model=nmos_rvt nfin=2}
C {devices/lab_pin.sym} -380 70 0 1 {name=l53 lab=d_b}
C {devices/lab_pin.sym} -420 100 0 0 {name=l54 lab=d}
C {devices/lab_pin.sym} -380 130 0 1 {name=l55 lab=vss}
C {devices/lab_pin.sym} -380 100 0 1 {name=l56 lab=vss}
C {prim/pfet.sym} 1300 -300 0 0 {name=Nrzp_p model=pmos_rvt nfin=4}
C {devices/lab_pin.sym} 1320 -330 0 1 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 1280 -300 0 0 {name=l58 lab=pre_p}
C {devices/lab_pin.sym} 1320 -270 0 1 {name=l59 lab=rzp}
C {devices/lab_pin.sym} 1320 -300 0 1 {name=l60 lab=vdd}
T {4 fins: fast rise into two NAND2 inputs} 1370 -310 0 0 0.2 0.2 {}
C {prim/nfet.sym} 1300 -200 0 0 {name=Nrzp_n model=nmos_rvt nfin=3}
C {devices/lab_pin.sym} 1320 -230 0 1 {name=l61 lab=rzp}
C {devices/lab_pin.sym} 1280 -200 0 0 {name=l62 lab=pre_p}
C {devices/lab_pin.sym} 1320 -170 0 1 {name=l63 lab=vss}
C {devices/lab_pin.sym} 1320 -200 0 1 {name=l64 lab=vss}
T {3 fins: reset edge} 1370 -210 0 0 0.2 0.2 {}
C {prim/pfet.sym} 1300 -60 0 0 {name=Nrzn_p model=pmos_rvt nfin=4}
C {devices/lab_pin.sym} 1320 -90 0 1 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 1280 -60 0 0 {name=l66 lab=pre_n}
C {devices/lab_pin.sym} 1320 -30 0 1 {name=l67 lab=rzn}
C {devices/lab_pin.sym} 1320 -60 0 1 {name=l68 lab=vdd}
C {prim/nfet.sym} 1300 40 0 0 {name=Nrzn_n model=nmos_rvt nfin=3}
C {devices/lab_pin.sym} 1320 10 0 1 {name=l69 lab=rzn}
C {devices/lab_pin.sym} 1280 40 0 0 {name=l70 lab=pre_n}
C {devices/lab_pin.sym} 1320 70 0 1 {name=l71 lab=vss}
C {devices/lab_pin.sym} 1320 40 0 1 {name=l72 lab=vss}
T {Both pre nodes are high while ck is low, so both rails are low.
The output inverters switch low, which keeps the dip of the losing pre node off its rail.} 0 280 0 0 0.2 0.2 {}
C {prim/wire.sym} 0 460 0 0 {name=Cw_d_b}
C {devices/lab_pin.sym} 0 430 0 1 {name=l73 lab=d_b}
C {devices/lab_pin.sym} 0 490 0 1 {name=l74 lab=vss}
C {prim/wire.sym} 80 460 0 0 {name=Cw_pre_p}
C {devices/lab_pin.sym} 80 430 0 1 {name=l75 lab=pre_p}
C {devices/lab_pin.sym} 80 490 0 1 {name=l76 lab=vss}
C {prim/wire.sym} 160 460 0 0 {name=Cw_pre_n}
C {devices/lab_pin.sym} 160 430 0 1 {name=l77 lab=pre_n}
C {devices/lab_pin.sym} 160 490 0 1 {name=l78 lab=vss}
C {prim/wire.sym} 240 460 0 0 {name=Cw_mid_p}
C {devices/lab_pin.sym} 240 430 0 1 {name=l79 lab=mid_p}
C {devices/lab_pin.sym} 240 490 0 1 {name=l80 lab=vss}
C {prim/wire.sym} 320 460 0 0 {name=Cw_mid_n}
C {devices/lab_pin.sym} 320 430 0 1 {name=l81 lab=mid_n}
C {devices/lab_pin.sym} 320 490 0 1 {name=l82 lab=vss}
C {prim/wire.sym} 400 460 0 0 {name=Cw_tail}
C {devices/lab_pin.sym} 400 430 0 1 {name=l83 lab=tail}
C {devices/lab_pin.sym} 400 490 0 1 {name=l84 lab=vss}
C {prim/wire.sym} 480 460 0 0 {name=Cw_rzp}
C {devices/lab_pin.sym} 480 430 0 1 {name=l85 lab=rzp}
C {devices/lab_pin.sym} 480 490 0 1 {name=l86 lab=vss}
C {prim/wire.sym} 560 460 0 0 {name=Cw_rzn}
C {devices/lab_pin.sym} 560 430 0 1 {name=l87 lab=rzn}
C {devices/lab_pin.sym} 560 490 0 1 {name=l88 lab=vss}
