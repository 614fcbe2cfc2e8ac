v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {.param units=1
.param leg_fins=\{2*units\}}
E {}
C {devices/iopin.sym} -600 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -600 -380 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -600 -360 0 0 {name=p3 lab=gp}
C {devices/ipin.sym} -600 -340 0 0 {name=p4 lab=gn}
C {devices/iopin.sym} -600 -320 0 0 {name=p5 lab=pad}
T {one driver half-slice, or units of them in parallel} 0 -220 0 0 0.3 0.3 {}
T {Weight the leg with units=N, never with m. ngspice applies an instance m to R and C but not to the kit's N devices.} 0 -190 0 0 0.2 0.2 {}
C {prim/pfet.sym} 0 -100 0 0 {name=Nup model=pmos_rvt nfin=leg_fins}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l1 lab=mid}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l2 lab=gp}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l4 lab=vdd}
T {2 fins a half-slice: 4.2k at tt, under 12% of the leg at ss} 60 -110 0 0 0.2 0.2 {}
C {prim/nfet.sym} 0 100 0 0 {name=Ndown model=nmos_rvt nfin=leg_fins}
C {devices/lab_pin.sym} 20 70 0 1 {name=l5 lab=mid}
C {devices/lab_pin.sym} -20 100 0 0 {name=l6 lab=gn}
C {devices/lab_pin.sym} 20 130 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 100 0 1 {name=l8 lab=vss}
T {2 fins a half-slice: same gate load as Nup, so all four predrivers see one load} 60 90 0 0 0.2 0.2 {}
C {prim/res.sym} 400 0 0 0 {name=Rleg value=54k/units}
C {devices/lab_pin.sym} 400 -30 0 1 {name=l9 lab=mid}
C {devices/lab_pin.sym} 400 30 0 1 {name=l10 lab=pad}
T {54k: with the transistor about 58k, 14 a unit, so code 82 gives 50 ohm at tt and the ff code stays above 67} 440 -10 0 0 0.2 0.2 {}
C {prim/cap.sym} 700 0 0 0 {name=Cw_mid value=cwire*wirescale*units}
C {devices/lab_pin.sym} 700 -30 0 1 {name=l11 lab=mid}
C {devices/lab_pin.sym} 700 30 0 1 {name=l12 lab=vss}
T {wire load of mid, one wire for each half-slice} 740 -10 0 0 0.2 0.2 {}
T {pad has no wire here. The lane adds cpad.} 740 20 0 0 0.2 0.2 {}
