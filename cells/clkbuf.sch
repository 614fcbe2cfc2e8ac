v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -380 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -360 0 0 {name=p3 lab=a}
C {devices/opin.sym} -400 -340 0 0 {name=p4 lab=y}
T {Local clock buffer} -400 -480 0 0 0.3 0.3 {}
C {prim/pfet.sym} 0 -100 0 0 {name=Np_first model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l2 lab=a}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l3 lab=mid}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l4 lab=vdd}
T {2 fins: light load on the bench clock} 70 -110 0 0 0.2 0.2 {}
C {prim/nfet.sym} 0 0 0 0 {name=Nn_first model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l5 lab=mid}
C {devices/lab_pin.sym} -20 0 0 0 {name=l6 lab=a}
C {devices/lab_pin.sym} 20 30 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 0 0 1 {name=l8 lab=vss}
C {prim/pfet.sym} 400 -100 0 0 {name=Np_out model=pmos_lvt nfin=6}
C {devices/lab_pin.sym} 420 -130 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 380 -100 0 0 {name=l10 lab=mid}
C {devices/lab_pin.sym} 420 -70 0 1 {name=l11 lab=y}
C {devices/lab_pin.sym} 420 -100 0 1 {name=l12 lab=vdd}
T {6 fins: sized for ck2, which drives 28 fins of gate in four mux slices (one rz_flop clock is 14)} 470 -110 0 0 0.2 0.2 {}
C {prim/nfet.sym} 400 0 0 0 {name=Nn_out model=nmos_lvt nfin=6}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l13 lab=y}
C {devices/lab_pin.sym} 380 0 0 0 {name=l14 lab=mid}
C {devices/lab_pin.sym} 420 30 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 420 0 0 1 {name=l16 lab=vss}
T {lvt: shorter delay and less delay shift per mV of threshold offset, which keeps the ck4 copies matched} 0 120 0 0 0.2 0.2 {}
C {prim/wire.sym} 900 0 0 0 {name=Cw_mid}
C {devices/lab_pin.sym} 900 -30 0 1 {name=l17 lab=mid}
C {devices/lab_pin.sym} 900 30 0 1 {name=l18 lab=vss}
C {prim/wire.sym} 980 0 0 0 {name=Cw_y}
C {devices/lab_pin.sym} 980 -30 0 1 {name=l19 lab=y}
C {devices/lab_pin.sym} 980 30 0 1 {name=l20 lab=vss}
