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
B 5 -82.5 -42.5 -77.5 -37.5 {name=d dir=in}
B 5 -82.5 -22.5 -77.5 -17.5 {name=vrp dir=inout}
B 5 -82.5 -2.5 -77.5 2.5 {name=vrn dir=inout}
B 5 77.5 -22.5 82.5 -17.5 {name=outp dir=inout}
B 5 77.5 -2.5 82.5 2.5 {name=outn dir=inout}
B 5 -82.5 37.5 -77.5 42.5 {name=vdd dir=inout}
B 5 -82.5 57.5 -77.5 62.5 {name=vss dir=inout}
T {@symname} -40 -10 0 0 0.2 0.2 {}
T {@name} -40 -80 0 0 0.2 0.2 {}
