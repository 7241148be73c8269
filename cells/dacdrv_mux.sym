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
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
L 4 -80 -40 -60 -40 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=sel dir=in}
T {sel} -55 -46 0 0 0.15 0.15 {}
L 4 -80 -20 -60 -20 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=e dir=in}
T {e} -55 -26 0 0 0.15 0.15 {}
L 4 -80 0 -60 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=t dir=in}
T {t} -55 -6 0 0 0.15 0.15 {}
L 4 80 -40 60 -40 {}
B 5 77.5 -42.5 82.5 -37.5 {name=d dir=out}
T {d} 55 -46 0 1 0.15 0.15 {}
L 4 80 -20 60 -20 {}
B 5 77.5 -22.5 82.5 -17.5 {name=bus dir=inout}
T {bus} 55 -26 0 1 0.15 0.15 {}
L 4 -80 20 -60 20 {}
B 5 -82.5 17.5 -77.5 22.5 {name=vdd dir=inout}
T {vdd} -55 14 0 0 0.15 0.15 {}
L 4 -80 40 -60 40 {}
B 5 -82.5 37.5 -77.5 42.5 {name=vss dir=inout}
T {vss} -55 34 0 0 0.15 0.15 {}
T {@symname} -40 -90 0 0 0.2 0.2 {}
T {@name} -40 70 0 0 0.2 0.2 {}
