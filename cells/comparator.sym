v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -120 80 -120 {}
L 4 80 -120 80 120 {}
L 4 80 120 -80 120 {}
L 4 -80 120 -80 -120 {}
L 4 -100 -80 -80 -80 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 0 -80 0 {}
L 4 -100 40 -80 40 {}
L 4 -100 80 -80 80 {}
L 4 80 0 100 0 {}
L 4 0 -140 0 -120 {}
L 4 0 120 0 140 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=inp dir=in}
B 5 -102.5 -42.5 -97.5 -37.5 {name=inn dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=refp dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=refn dir=in}
B 5 -102.5 77.5 -97.5 82.5 {name=clk dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=q dir=out}
B 5 -2.5 -142.5 2.5 -137.5 {name=vdd dir=inout}
B 5 -2.5 137.5 2.5 142.5 {name=vss dir=inout}
T {inp} -75 -87 0 0 0.2 0.2 {}
T {inn} -75 -47 0 0 0.2 0.2 {}
T {refp} -75 -7 0 0 0.2 0.2 {}
T {refn} -75 33 0 0 0.2 0.2 {}
T {clk} -75 73 0 0 0.2 0.2 {}
T {q} 60 -7 0 0 0.2 0.2 {}
T {vdd} 5 -115 0 0 0.2 0.2 {}
T {vss} 5 100 0 0 0.2 0.2 {}
T {@symname} -40 -150 0 0 0.25 0.25 {}
T {@name} -40 125 0 0 0.25 0.25 {}
