v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 80 {}
L 4 60 80 -60 80 {}
L 4 -60 80 -60 -60 {}
L 4 -80 -40 -60 -40 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=clkg dir=in}
T {clkg} -55 -46 0 0 0.15 0.15 {}
L 4 -80 -20 -60 -20 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=pd dir=in}
T {pd} -55 -26 0 0 0.15 0.15 {}
L 4 80 -40 60 -40 {}
B 5 77.5 -42.5 82.5 -37.5 {name=rst1 dir=out}
T {rst1} 55 -46 0 1 0.15 0.15 {}
L 4 80 -20 60 -20 {}
B 5 77.5 -22.5 82.5 -17.5 {name=rst1b dir=out}
T {rst1b} 55 -26 0 1 0.15 0.15 {}
L 4 80 0 60 0 {}
B 5 77.5 -2.5 82.5 2.5 {name=rst2 dir=out}
T {rst2} 55 -6 0 1 0.15 0.15 {}
L 4 80 20 60 20 {}
B 5 77.5 17.5 82.5 22.5 {name=rst2b dir=out}
T {rst2b} 55 14 0 1 0.15 0.15 {}
L 4 -80 40 -60 40 {}
B 5 -82.5 37.5 -77.5 42.5 {name=vdd dir=inout}
T {vdd} -55 34 0 0 0.15 0.15 {}
L 4 -80 60 -60 60 {}
B 5 -82.5 57.5 -77.5 62.5 {name=vss dir=inout}
T {vss} -55 54 0 0 0.15 0.15 {}
T {@symname} -40 -90 0 0 0.2 0.2 {}
T {@name} -40 90 0 0 0.2 0.2 {}
