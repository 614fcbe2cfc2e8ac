v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -900 -600 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -900 -580 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -900 -560 0 0 {name=p3 lab=cal_en}
C {devices/opin.sym} -900 -540 0 0 {name=p4 lab=tap_high}
C {devices/opin.sym} -900 -520 0 0 {name=p5 lab=tap_mid}
C {devices/opin.sym} -900 -500 0 0 {name=p6 lab=tap_low}
T {Reference taps for swing 4/7: VDD/2 and the full-code peaks VDD/2 +- 2.24a with a = VDD/7} -900 -760 0 0 0.3 0.3 {}
T {Only ratios of like resistors set the taps, so rscale and cscale move no tap.} -900 -720 0 0 0.3 0.3 {}
T {enable} 0 -250 0 0 0.3 0.3 {}
C {prim/pfet.sym} 0 -100 0 0 {name=Nen_b_up model=pmos_rvt nfin=1}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l1 lab=en_b}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l2 lab=cal_en}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l4 lab=vdd}
T {1 fin: static} 60 -110 0 0 0.2 0.2 {}
C {prim/nfet.sym} 0 0 0 0 {name=Nen_b_down model=nmos_rvt nfin=1}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l5 lab=en_b}
C {devices/lab_pin.sym} -20 0 0 0 {name=l6 lab=cal_en}
C {devices/lab_pin.sym} 20 30 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 0 0 1 {name=l8 lab=vss}
T {1 fin: static} 60 -10 0 0 0.2 0.2 {}
C {prim/pfet.sym} 0 150 0 0 {name=Nhead model=pmos_rvt nfin=96}
C {devices/lab_pin.sym} 20 120 0 1 {name=l9 lab=top}
C {devices/lab_pin.sym} -20 150 0 0 {name=l10 lab=en_b}
C {devices/lab_pin.sym} 20 180 0 1 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 20 150 0 1 {name=l12 lab=vdd}
T {96 fins: about 85 ohm at tt, small enough that its spread over corners and rscale moves a peak tap by under 0.5 mV} 60 140 0 0 0.2 0.2 {}
C {prim/nfet.sym} 0 300 0 0 {name=Nfoot model=nmos_rvt nfin=72}
C {devices/lab_pin.sym} 20 270 0 1 {name=l13 lab=bottom}
C {devices/lab_pin.sym} -20 300 0 0 {name=l14 lab=cal_en}
C {devices/lab_pin.sym} 20 330 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 20 300 0 1 {name=l16 lab=vss}
T {72 fins: the same on-resistance as Nhead at tt} 60 290 0 0 0.2 0.2 {}
T {ladder, 80k in all (8.75 uA while calibrating)} 800 -250 0 0 0.3 0.3 {}
C {prim/res.sym} 800 -100 0 0 {name=Rtop value=14.32k}
C {devices/lab_pin.sym} 800 -130 0 1 {name=l17 lab=top}
C {devices/lab_pin.sym} 800 -70 0 1 {name=l18 lab=tap_high}
T {0.18 of the ladder less the 85 ohm of Nhead} 840 -110 0 0 0.2 0.2 {}
C {prim/res.sym} 800 0 0 0 {name=Rhigh value=25.6k}
C {devices/lab_pin.sym} 800 -30 0 1 {name=l19 lab=tap_high}
C {devices/lab_pin.sym} 800 30 0 1 {name=l20 lab=tap_mid}
T {0.32: 2.24a = 0.32 VDD} 840 -10 0 0 0.2 0.2 {}
C {prim/res.sym} 800 100 0 0 {name=Rlow value=25.6k}
C {devices/lab_pin.sym} 800 70 0 1 {name=l21 lab=tap_mid}
C {devices/lab_pin.sym} 800 130 0 1 {name=l22 lab=tap_low}
T {0.32, the mirror of Rhigh} 840 90 0 0 0.2 0.2 {}
C {prim/res.sym} 800 200 0 0 {name=Rbottom value=14.32k}
C {devices/lab_pin.sym} 800 170 0 1 {name=l23 lab=tap_low}
C {devices/lab_pin.sym} 800 230 0 1 {name=l24 lab=bottom}
T {0.18 less the 85 ohm of Nfoot} 840 190 0 0 0.2 0.2 {}
T {tap decoupling} 1600 -250 0 0 0.3 0.3 {}
C {prim/cap.sym} 1600 -100 0 0 {name=Cdec_high value=0.5p}
C {devices/lab_pin.sym} 1600 -130 0 1 {name=l25 lab=tap_high}
C {devices/lab_pin.sym} 1600 -70 0 1 {name=l26 lab=vss}
T {0.5p: holds the tap within 1 mV of the strobe kick} 1640 -110 0 0 0.2 0.2 {}
C {prim/cap.sym} 1900 -100 0 0 {name=Cdec_mid value=0.5p}
C {devices/lab_pin.sym} 1900 -130 0 1 {name=l27 lab=tap_mid}
C {devices/lab_pin.sym} 1900 -70 0 1 {name=l28 lab=vss}
C {prim/cap.sym} 2200 -100 0 0 {name=Cdec_low value=0.5p}
C {devices/lab_pin.sym} 2200 -130 0 1 {name=l29 lab=tap_low}
C {devices/lab_pin.sym} 2200 -70 0 1 {name=l30 lab=vss}
C {prim/wire.sym} 2600 -100 0 0 {name=Cw_en_b}
C {devices/lab_pin.sym} 2600 -130 0 1 {name=l31 lab=en_b}
C {devices/lab_pin.sym} 2600 -70 0 1 {name=l32 lab=vss}
C {prim/wire.sym} 2600 0 0 0 {name=Cw_top}
C {devices/lab_pin.sym} 2600 -30 0 1 {name=l33 lab=top}
C {devices/lab_pin.sym} 2600 30 0 1 {name=l34 lab=vss}
C {prim/wire.sym} 2600 100 0 0 {name=Cw_bottom}
C {devices/lab_pin.sym} 2600 70 0 1 {name=l35 lab=bottom}
C {devices/lab_pin.sym} 2600 130 0 1 {name=l36 lab=vss}
C {prim/wire.sym} 2600 200 0 0 {name=Cw_tap_high}
C {devices/lab_pin.sym} 2600 170 0 1 {name=l37 lab=tap_high}
C {devices/lab_pin.sym} 2600 230 0 1 {name=l38 lab=vss}
C {prim/wire.sym} 2600 300 0 0 {name=Cw_tap_mid}
C {devices/lab_pin.sym} 2600 270 0 1 {name=l39 lab=tap_mid}
C {devices/lab_pin.sym} 2600 330 0 1 {name=l40 lab=vss}
C {prim/wire.sym} 2600 400 0 0 {name=Cw_tap_low}
C {devices/lab_pin.sym} 2600 370 0 1 {name=l41 lab=tap_low}
C {devices/lab_pin.sym} 2600 430 0 1 {name=l42 lab=vss}
