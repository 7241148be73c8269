v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -90 60 -90 {}
L 4 60 -90 60 90 {}
L 4 60 90 -60 90 {}
L 4 -60 90 -60 -90 {}
B 5 -62.5 -72.5 -57.5 -67.5 {name=a1 dir=inout}
T {a1} -55 -75 0 0 0.12 0.12 {}
B 5 -62.5 -52.5 -57.5 -47.5 {name=b1 dir=inout}
T {b1} -55 -55 0 0 0.12 0.12 {}
B 5 -62.5 -32.5 -57.5 -27.5 {name=a2 dir=inout}
T {a2} -55 -35 0 0 0.12 0.12 {}
B 5 -62.5 -12.5 -57.5 -7.5 {name=b2 dir=inout}
T {b2} -55 -15 0 0 0.12 0.12 {}
B 5 -62.5 7.5 -57.5 12.5 {name=rst dir=in}
T {rst} -55 5 0 0 0.12 0.12 {}
B 5 -62.5 27.5 -57.5 32.5 {name=rstb dir=in}
T {rstb} -55 25 0 0 0.12 0.12 {}
B 5 -62.5 47.5 -57.5 52.5 {name=vdd dir=inout}
T {vdd} -55 45 0 0 0.12 0.12 {}
B 5 -62.5 67.5 -57.5 72.5 {name=vss dir=inout}
T {vss} -55 65 0 0 0.12 0.12 {}
T {@symname} -40 95 0 0 0.2 0.2 {}
