v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {.param units=1
.param up_fins=\{units\}
.param down_fins=\{units\}}
E {}
C {devices/iopin.sym} -600 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -600 -380 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -600 -360 0 0 {name=p3 lab=gp}
C {devices/ipin.sym} -600 -340 0 0 {name=p4 lab=gn}
C {devices/iopin.sym} -600 -320 0 0 {name=p5 lab=pad}
T {one leg group: units half-slices merged into one transistor pair, one mid net and one resistor} 0 -250 0 0 0.3 0.3 {}
T {Weight the group with units=N, never with m. ngspice applies an instance m to R and C but not to the kit's N devices.} 0 -220 0 0 0.2 0.2 {}
T {The mid net of a disabled group follows the pad through Rleg, so every fF on it is charge the pad must deliver after each edge. The half-slices of a group share one mid net for that reason, and a device that is never on gets 1 fin (up_fins or down_fins).} 0 -190 0 0 0.2 0.2 {}
C {prim/pfet.sym} 0 -100 0 0 {name=Nup model=pmos_slvt nfin=up_fins}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l1 lab=mid}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l2 lab=gp}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l4 lab=vdd}
T {slvt, 1 fin a half-slice: 6.6k at tt, 14% of the leg at ss. Half the junction of 2 rvt fins.} 60 -110 0 0 0.2 0.2 {}
C {prim/nfet.sym} 0 100 0 0 {name=Ndown model=nmos_slvt nfin=down_fins}
C {devices/lab_pin.sym} 20 70 0 1 {name=l5 lab=mid}
C {devices/lab_pin.sym} -20 100 0 0 {name=l6 lab=gn}
C {devices/lab_pin.sym} 20 130 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 100 0 1 {name=l8 lab=vss}
T {slvt, 1 fin a half-slice: 5.0k at tt, same gate load as Nup} 60 90 0 0 0.2 0.2 {}
C {prim/res.sym} 400 0 0 0 {name=Rleg value=51.5k/units}
C {devices/lab_pin.sym} 400 -30 0 1 {name=l9 lab=mid}
C {devices/lab_pin.sym} 400 30 0 1 {name=l10 lab=pad}
T {51.5k: with Nup about 58k a half-slice, 14 a unit, so code 83 gives 50 ohm at tt} 440 -10 0 0 0.2 0.2 {}
C {prim/wire.sym} 700 0 0 0 {name=Cw_mid}
C {devices/lab_pin.sym} 700 -30 0 1 {name=l11 lab=mid}
C {devices/lab_pin.sym} 700 30 0 1 {name=l12 lab=vss}
T {wire load of the shared mid net} 740 -10 0 0 0.2 0.2 {}
T {pad has no wire here. The lane adds cpad.} 740 20 0 0 0.2 0.2 {}
