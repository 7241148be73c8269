v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -80 -120 80 -120 80 120 -80 120 -80 -120 {}
L 4 -100 -100 -80 -100 {}
B 5 -102.5 -102.5 -97.5 -97.5 {name=inp dir=in}
T {inp} -75 -106 0 0 0.2 0.2 {}
L 4 -100 -60 -80 -60 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=inn dir=in}
T {inn} -75 -66 0 0 0.2 0.2 {}
L 4 80 -100 100 -100 {}
B 5 97.5 -102.5 102.5 -97.5 {name=outp dir=out}
T {outp} 75 -106 0 1 0.2 0.2 {}
L 4 80 -60 100 -60 {}
B 5 97.5 -62.5 102.5 -57.5 {name=outn dir=out}
T {outn} 75 -66 0 1 0.2 0.2 {}
L 4 -100 -20 -80 -20 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=vcm dir=in}
T {vcm} -75 -26 0 0 0.2 0.2 {}
L 4 80 -20 100 -20 {}
B 5 97.5 -22.5 102.5 -17.5 {name=ibias dir=inout}
T {ibias} 75 -26 0 1 0.2 0.2 {}
L 4 -100 20 -80 20 {}
B 5 -102.5 17.5 -97.5 22.5 {name=pd dir=in}
T {pd} -75 14 0 0 0.2 0.2 {}
L 4 -100 60 -80 60 {}
B 5 -102.5 57.5 -97.5 62.5 {name=pdb dir=in}
T {pdb} -75 54 0 0 0.2 0.2 {}
L 4 80 20 100 20 {}
B 5 97.5 17.5 102.5 22.5 {name=vdd dir=inout}
T {vdd} 75 14 0 1 0.2 0.2 {}
L 4 80 60 100 60 {}
B 5 97.5 57.5 102.5 62.5 {name=vss dir=inout}
T {vss} 75 54 0 1 0.2 0.2 {}
T {@symname} -30 -140 0 0 0.25 0.25 {}
T {@name} -30 125 0 0 0.2 0.2 {}
