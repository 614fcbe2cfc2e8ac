v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist sst_segment units=@units up_fins=@fins down_fins=@fins"
template="name=x1 units=1 fins=1"}
V {}
S {}
E {}
B 4 0 -50 80 50 {}
B 5 -22.5 -42.5 -17.5 -37.5 {name=vdd dir=inout}
B 5 -22.5 -22.5 -17.5 -17.5 {name=vss dir=inout}
B 5 -22.5 -2.5 -17.5 2.5 {name=gp dir=in}
B 5 -22.5 17.5 -17.5 22.5 {name=gn dir=in}
B 5 -22.5 37.5 -17.5 42.5 {name=pad dir=inout}
L 4 -20 -40 0 -40 {}
L 4 -20 -20 0 -20 {}
L 4 -20 0 0 0 {}
L 4 -20 20 0 20 {}
L 4 -20 40 0 40 {}
T {sst_segment} 5 -45 0 0 0.2 0.2 {}
T {units=@units} 5 25 0 0 0.2 0.2 {}
T {@name} 5 -10 0 0 0.2 0.2 {}
