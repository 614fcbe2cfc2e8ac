v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -700 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -700 -380 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -700 -360 0 0 {name=p3 lab=tp}
C {devices/ipin.sym} -700 -340 0 0 {name=p4 lab=tn}
C {devices/opin.sym} -700 -320 0 0 {name=p5 lab=sp}
C {devices/opin.sym} -700 -300 0 0 {name=p6 lab=sn}
T {Each toggle drives both outputs through one stage: an inverter to the pull-up and an always-on
pass gate to the pull-down. A NOR latch would make one output wait for the other.} -700 -520 0 0 0.3 0.3 {}
T {tp pulls sp up and sn down} 0 -150 0 0 0.3 0.3 {}
C {prim/pfet.sym} 0 0 0 0 {name=Ntp_invup model=pmos_rvt nfin=4}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=tp_b}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=tp}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {4 fins: drives the 12-fin pull-up of sp} 50 -40 0 0 0.2 0.2 {}
C {prim/nfet.sym} 0 100 0 0 {name=Ntp_invdown model=nmos_rvt nfin=4}
C {devices/lab_pin.sym} 20 70 0 1 {name=l5 lab=tp_b}
C {devices/lab_pin.sym} -20 100 0 0 {name=l6 lab=tp}
C {devices/lab_pin.sym} 20 130 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 100 0 1 {name=l8 lab=vss}
T {4 fins: releases the pull-up of sp at the end of the toggle} 50 60 0 0 0.2 0.2 {}
C {prim/nfet.sym} 0 250 0 0 {name=Ntp_passn model=nmos_rvt nfin=3}
C {devices/lab_pin.sym} 20 220 0 1 {name=l9 lab=tp_pass}
C {devices/lab_pin.sym} -20 250 0 0 {name=l10 lab=vdd}
C {devices/lab_pin.sym} 20 280 0 1 {name=l11 lab=tp}
C {devices/lab_pin.sym} 20 250 0 1 {name=l12 lab=vss}
T {3 fins, always on: delays the pull-down of sn by the inverter delay} 50 210 0 0 0.2 0.2 {}
C {prim/pfet.sym} 0 350 0 0 {name=Ntp_passp model=pmos_rvt nfin=3}
C {devices/lab_pin.sym} 20 320 0 1 {name=l13 lab=tp_pass}
C {devices/lab_pin.sym} -20 350 0 0 {name=l14 lab=vss}
C {devices/lab_pin.sym} 20 380 0 1 {name=l15 lab=tp}
C {devices/lab_pin.sym} 20 350 0 1 {name=l16 lab=vdd}
T {3 fins: sized with the NMOS for under 0.5 ps skew on real toggles} 50 310 0 0 0.2 0.2 {}
C {prim/pfet.sym} 700 0 0 0 {name=Nsp_up model=pmos_rvt nfin=12}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l17 lab=sp}
C {devices/lab_pin.sym} 680 0 0 0 {name=l18 lab=tp_b}
C {devices/lab_pin.sym} 720 30 0 1 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 720 0 0 1 {name=l20 lab=vdd}
T {12 fins: two predrivers and the keeper in 13 ps} 750 -40 0 0 0.2 0.2 {}
C {prim/nfet.sym} 700 250 0 0 {name=Nsn_down model=nmos_rvt nfin=12}
C {devices/lab_pin.sym} 720 220 0 1 {name=l21 lab=sn}
C {devices/lab_pin.sym} 680 250 0 0 {name=l22 lab=tp_pass}
C {devices/lab_pin.sym} 720 280 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 720 250 0 1 {name=l24 lab=vss}
T {12 fins: same load on sn, falls as sp rises} 750 210 0 0 0.2 0.2 {}
C {prim/pfet.sym} 1400 0 0 0 {name=Nsp_keepup model=pmos_rvt nfin=1}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l25 lab=sp}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l26 lab=sn}
C {devices/lab_pin.sym} 1420 30 0 1 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 1420 0 0 1 {name=l28 lab=vdd}
T {1 fin: a twelfth of the driver, so a toggle wins at ss} 1450 -40 0 0 0.2 0.2 {}
C {prim/nfet.sym} 1400 100 0 0 {name=Nsp_keepdown model=nmos_rvt nfin=1}
C {devices/lab_pin.sym} 1420 70 0 1 {name=l29 lab=sp}
C {devices/lab_pin.sym} 1380 100 0 0 {name=l30 lab=sn}
C {devices/lab_pin.sym} 1420 130 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 1420 100 0 1 {name=l32 lab=vss}
T {1 fin: static, holds sp low through any run of equal bits} 1450 60 0 0 0.2 0.2 {}
C {prim/wire.sym} 350 50 0 0 {name=Cw_tp_b}
C {devices/lab_pin.sym} 350 20 0 1 {name=l33 lab=tp_b}
C {devices/lab_pin.sym} 350 80 0 1 {name=l34 lab=vss}
C {prim/wire.sym} 350 300 0 0 {name=Cw_tp_pass}
C {devices/lab_pin.sym} 350 270 0 1 {name=l35 lab=tp_pass}
C {devices/lab_pin.sym} 350 330 0 1 {name=l36 lab=vss}
C {prim/wire.sym} 1050 50 0 0 {name=Cw_sp}
C {devices/lab_pin.sym} 1050 20 0 1 {name=l37 lab=sp}
C {devices/lab_pin.sym} 1050 80 0 1 {name=l38 lab=vss}
T {tn pulls sn up and sp down} 0 550 0 0 0.3 0.3 {}
C {prim/pfet.sym} 0 700 0 0 {name=Ntn_invup model=pmos_rvt nfin=4}
C {devices/lab_pin.sym} 20 670 0 1 {name=l39 lab=tn_b}
C {devices/lab_pin.sym} -20 700 0 0 {name=l40 lab=tn}
C {devices/lab_pin.sym} 20 730 0 1 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 20 700 0 1 {name=l42 lab=vdd}
T {4 fins: drives the 12-fin pull-up of sn} 50 660 0 0 0.2 0.2 {}
C {prim/nfet.sym} 0 800 0 0 {name=Ntn_invdown model=nmos_rvt nfin=4}
C {devices/lab_pin.sym} 20 770 0 1 {name=l43 lab=tn_b}
C {devices/lab_pin.sym} -20 800 0 0 {name=l44 lab=tn}
C {devices/lab_pin.sym} 20 830 0 1 {name=l45 lab=vss}
C {devices/lab_pin.sym} 20 800 0 1 {name=l46 lab=vss}
T {4 fins: releases the pull-up of sn at the end of the toggle} 50 760 0 0 0.2 0.2 {}
C {prim/nfet.sym} 0 950 0 0 {name=Ntn_passn model=nmos_rvt nfin=3}
C {devices/lab_pin.sym} 20 920 0 1 {name=l47 lab=tn_pass}
C {devices/lab_pin.sym} -20 950 0 0 {name=l48 lab=vdd}
C {devices/lab_pin.sym} 20 980 0 1 {name=l49 lab=tn}
C {devices/lab_pin.sym} 20 950 0 1 {name=l50 lab=vss}
T {3 fins, always on: delays the pull-down of sp by the inverter delay} 50 910 0 0 0.2 0.2 {}
C {prim/pfet.sym} 0 1050 0 0 {name=Ntn_passp model=pmos_rvt nfin=3}
C {devices/lab_pin.sym} 20 1020 0 1 {name=l51 lab=tn_pass}
C {devices/lab_pin.sym} -20 1050 0 0 {name=l52 lab=vss}
C {devices/lab_pin.sym} 20 1080 0 1 {name=l53 lab=tn}
C {devices/lab_pin.sym} 20 1050 0 1 {name=l54 lab=vdd}
T {3 fins: sized with the NMOS for under 0.5 ps skew on real toggles} 50 1010 0 0 0.2 0.2 {}
C {prim/pfet.sym} 700 700 0 0 {name=Nsn_up model=pmos_rvt nfin=12}
C {devices/lab_pin.sym} 720 670 0 1 {name=l55 lab=sn}
C {devices/lab_pin.sym} 680 700 0 0 {name=l56 lab=tn_b}
C {devices/lab_pin.sym} 720 730 0 1 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 720 700 0 1 {name=l58 lab=vdd}
T {12 fins: two predrivers and the keeper in 13 ps} 750 660 0 0 0.2 0.2 {}
C {prim/nfet.sym} 700 950 0 0 {name=Nsp_down model=nmos_rvt nfin=12}
C {devices/lab_pin.sym} 720 920 0 1 {name=l59 lab=sp}
C {devices/lab_pin.sym} 680 950 0 0 {name=l60 lab=tn_pass}
C {devices/lab_pin.sym} 720 980 0 1 {name=l61 lab=vss}
C {devices/lab_pin.sym} 720 950 0 1 {name=l62 lab=vss}
T {12 fins: same load on sp, falls as sn rises} 750 910 0 0 0.2 0.2 {}
C {prim/pfet.sym} 1400 700 0 0 {name=Nsn_keepup model=pmos_rvt nfin=1}
C {devices/lab_pin.sym} 1420 670 0 1 {name=l63 lab=sn}
C {devices/lab_pin.sym} 1380 700 0 0 {name=l64 lab=sp}
C {devices/lab_pin.sym} 1420 730 0 1 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 1420 700 0 1 {name=l66 lab=vdd}
T {1 fin: a twelfth of the driver, so a toggle wins at ss} 1450 660 0 0 0.2 0.2 {}
C {prim/nfet.sym} 1400 800 0 0 {name=Nsn_keepdown model=nmos_rvt nfin=1}
C {devices/lab_pin.sym} 1420 770 0 1 {name=l67 lab=sn}
C {devices/lab_pin.sym} 1380 800 0 0 {name=l68 lab=sp}
C {devices/lab_pin.sym} 1420 830 0 1 {name=l69 lab=vss}
C {devices/lab_pin.sym} 1420 800 0 1 {name=l70 lab=vss}
T {1 fin: static, holds sn low through any run of equal bits} 1450 760 0 0 0.2 0.2 {}
C {prim/wire.sym} 350 750 0 0 {name=Cw_tn_b}
C {devices/lab_pin.sym} 350 720 0 1 {name=l71 lab=tn_b}
C {devices/lab_pin.sym} 350 780 0 1 {name=l72 lab=vss}
C {prim/wire.sym} 350 1000 0 0 {name=Cw_tn_pass}
C {devices/lab_pin.sym} 350 970 0 1 {name=l73 lab=tn_pass}
C {devices/lab_pin.sym} 350 1030 0 1 {name=l74 lab=vss}
C {prim/wire.sym} 1050 750 0 0 {name=Cw_sn}
C {devices/lab_pin.sym} 1050 720 0 1 {name=l75 lab=sn}
C {devices/lab_pin.sym} 1050 780 0 1 {name=l76 lab=vss}
