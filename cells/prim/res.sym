v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=resistor
format="@name @pinlist \{rscale*@value \}"
template="name=R1 value=1k"}
V {}
S {}
E {}
L 4 0 -30 0 -10 {}
L 4 0 10 0 30 {}
B 4 -5 -10 5 10 {}
B 5 -2.5 -32.5 2.5 -27.5 {name=p dir=inout}
B 5 -2.5 27.5 2.5 32.5 {name=m dir=inout}
T {@value} 10 -10 0 0 0.2 0.2 {}
T {@name} 10 5 0 0 0.2 0.2 {}
