v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -80 -100 80 -100 80 100 -80 100 -80 -100 {}
L 4 80 -80 100 -80 {}
B 5 97.5 -82.5 102.5 -77.5 {name=ib1 dir=out}
T {ib1} 75 -86 0 1 0.2 0.2 {}
L 4 80 -40 100 -40 {}
B 5 97.5 -42.5 102.5 -37.5 {name=ib2 dir=out}
T {ib2} 75 -46 0 1 0.2 0.2 {}
L 4 -100 -80 -80 -80 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=pd dir=in}
T {pd} -75 -86 0 0 0.2 0.2 {}
L 4 -100 -40 -80 -40 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=pdb dir=in}
T {pdb} -75 -46 0 0 0.2 0.2 {}
L 4 80 0 100 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=vdd dir=inout}
T {vdd} 75 -6 0 1 0.2 0.2 {}
L 4 80 40 100 40 {}
B 5 97.5 37.5 102.5 42.5 {name=vss dir=inout}
T {vss} 75 34 0 1 0.2 0.2 {}
T {@symname} -30 -120 0 0 0.25 0.25 {}
T {@name} -30 105 0 0 0.2 0.2 {}
