v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -360 60 -360 {}
L 4 60 -360 60 380 {}
L 4 60 380 -60 380 {}
L 4 -60 380 -60 -360 {}
L 4 -80 -340 -60 -340 {}
B 5 -82.5 -342.5 -77.5 -337.5 {name=clk dir=in}
T {clk} -55 -346 0 0 0.15 0.15 {}
L 4 -80 -320 -60 -320 {}
B 5 -82.5 -322.5 -77.5 -317.5 {name=pd dir=in}
T {pd} -55 -326 0 0 0.15 0.15 {}
L 4 -80 -300 -60 -300 {}
B 5 -82.5 -302.5 -77.5 -297.5 {name=tst dir=in}
T {tst} -55 -306 0 0 0.15 0.15 {}
L 4 -80 -280 -60 -280 {}
B 5 -82.5 -282.5 -77.5 -277.5 {name=sel0 dir=in}
T {sel0} -55 -286 0 0 0.15 0.15 {}
L 4 -80 -260 -60 -260 {}
B 5 -82.5 -262.5 -77.5 -257.5 {name=sel1 dir=in}
T {sel1} -55 -266 0 0 0.15 0.15 {}
L 4 -80 -240 -60 -240 {}
B 5 -82.5 -242.5 -77.5 -237.5 {name=sel2 dir=in}
T {sel2} -55 -246 0 0 0.15 0.15 {}
L 4 -80 -220 -60 -220 {}
B 5 -82.5 -222.5 -77.5 -217.5 {name=sel3 dir=in}
T {sel3} -55 -226 0 0 0.15 0.15 {}
L 4 -80 -200 -60 -200 {}
B 5 -82.5 -202.5 -77.5 -197.5 {name=sel4 dir=in}
T {sel4} -55 -206 0 0 0.15 0.15 {}
L 4 -80 -180 -60 -180 {}
B 5 -82.5 -182.5 -77.5 -177.5 {name=sel5 dir=in}
T {sel5} -55 -186 0 0 0.15 0.15 {}
L 4 -80 -160 -60 -160 {}
B 5 -82.5 -162.5 -77.5 -157.5 {name=sel6 dir=in}
T {sel6} -55 -166 0 0 0.15 0.15 {}
L 4 -80 -140 -60 -140 {}
B 5 -82.5 -142.5 -77.5 -137.5 {name=sel7 dir=in}
T {sel7} -55 -146 0 0 0.15 0.15 {}
L 4 -80 -120 -60 -120 {}
B 5 -82.5 -122.5 -77.5 -117.5 {name=sel8 dir=in}
T {sel8} -55 -126 0 0 0.15 0.15 {}
L 4 -80 -100 -60 -100 {}
B 5 -82.5 -102.5 -77.5 -97.5 {name=sel9 dir=in}
T {sel9} -55 -106 0 0 0.15 0.15 {}
L 4 -80 -80 -60 -80 {}
B 5 -82.5 -82.5 -77.5 -77.5 {name=sel10 dir=in}
T {sel10} -55 -86 0 0 0.15 0.15 {}
L 4 -80 -60 -60 -60 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=sel11 dir=in}
T {sel11} -55 -66 0 0 0.15 0.15 {}
L 4 -80 -40 -60 -40 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=sel12 dir=in}
T {sel12} -55 -46 0 0 0.15 0.15 {}
L 4 -80 -20 -60 -20 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=sel13 dir=in}
T {sel13} -55 -26 0 0 0.15 0.15 {}
L 4 -80 0 -60 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=sel14 dir=in}
T {sel14} -55 -6 0 0 0.15 0.15 {}
L 4 -80 20 -60 20 {}
B 5 -82.5 17.5 -77.5 22.5 {name=sel15 dir=in}
T {sel15} -55 14 0 0 0.15 0.15 {}
L 4 -80 40 -60 40 {}
B 5 -82.5 37.5 -77.5 42.5 {name=c0 dir=in}
T {c0} -55 34 0 0 0.15 0.15 {}
L 4 -80 60 -60 60 {}
B 5 -82.5 57.5 -77.5 62.5 {name=c1 dir=in}
T {c1} -55 54 0 0 0.15 0.15 {}
L 4 -80 80 -60 80 {}
B 5 -82.5 77.5 -77.5 82.5 {name=c2 dir=in}
T {c2} -55 74 0 0 0.15 0.15 {}
L 4 -80 100 -60 100 {}
B 5 -82.5 97.5 -77.5 102.5 {name=c3 dir=in}
T {c3} -55 94 0 0 0.15 0.15 {}
L 4 -80 120 -60 120 {}
B 5 -82.5 117.5 -77.5 122.5 {name=c4 dir=in}
T {c4} -55 114 0 0 0.15 0.15 {}
L 4 -80 140 -60 140 {}
B 5 -82.5 137.5 -77.5 142.5 {name=c5 dir=in}
T {c5} -55 134 0 0 0.15 0.15 {}
L 4 -80 160 -60 160 {}
B 5 -82.5 157.5 -77.5 162.5 {name=c6 dir=in}
T {c6} -55 154 0 0 0.15 0.15 {}
L 4 -80 180 -60 180 {}
B 5 -82.5 177.5 -77.5 182.5 {name=c7 dir=in}
T {c7} -55 174 0 0 0.15 0.15 {}
L 4 -80 200 -60 200 {}
B 5 -82.5 197.5 -77.5 202.5 {name=c8 dir=in}
T {c8} -55 194 0 0 0.15 0.15 {}
L 4 -80 220 -60 220 {}
B 5 -82.5 217.5 -77.5 222.5 {name=c9 dir=in}
T {c9} -55 214 0 0 0.15 0.15 {}
L 4 -80 240 -60 240 {}
B 5 -82.5 237.5 -77.5 242.5 {name=c10 dir=in}
T {c10} -55 234 0 0 0.15 0.15 {}
L 4 -80 260 -60 260 {}
B 5 -82.5 257.5 -77.5 262.5 {name=c11 dir=in}
T {c11} -55 254 0 0 0.15 0.15 {}
L 4 -80 280 -60 280 {}
B 5 -82.5 277.5 -77.5 282.5 {name=c12 dir=in}
T {c12} -55 274 0 0 0.15 0.15 {}
L 4 -80 300 -60 300 {}
B 5 -82.5 297.5 -77.5 302.5 {name=c13 dir=in}
T {c13} -55 294 0 0 0.15 0.15 {}
L 4 -80 320 -60 320 {}
B 5 -82.5 317.5 -77.5 322.5 {name=c14 dir=in}
T {c14} -55 314 0 0 0.15 0.15 {}
L 4 80 -340 60 -340 {}
B 5 77.5 -342.5 82.5 -337.5 {name=clkg dir=out}
T {clkg} 55 -346 0 1 0.15 0.15 {}
L 4 80 -320 60 -320 {}
B 5 77.5 -322.5 82.5 -317.5 {name=pdb dir=out}
T {pdb} 55 -326 0 1 0.15 0.15 {}
L 4 80 -300 60 -300 {}
B 5 77.5 -302.5 82.5 -297.5 {name=d0 dir=out}
T {d0} 55 -306 0 1 0.15 0.15 {}
L 4 80 -280 60 -280 {}
B 5 77.5 -282.5 82.5 -277.5 {name=d1 dir=out}
T {d1} 55 -286 0 1 0.15 0.15 {}
L 4 80 -260 60 -260 {}
B 5 77.5 -262.5 82.5 -257.5 {name=d2 dir=out}
T {d2} 55 -266 0 1 0.15 0.15 {}
L 4 80 -240 60 -240 {}
B 5 77.5 -242.5 82.5 -237.5 {name=d3 dir=out}
T {d3} 55 -246 0 1 0.15 0.15 {}
L 4 80 -220 60 -220 {}
B 5 77.5 -222.5 82.5 -217.5 {name=d4 dir=out}
T {d4} 55 -226 0 1 0.15 0.15 {}
L 4 80 -200 60 -200 {}
B 5 77.5 -202.5 82.5 -197.5 {name=d5 dir=out}
T {d5} 55 -206 0 1 0.15 0.15 {}
L 4 80 -180 60 -180 {}
B 5 77.5 -182.5 82.5 -177.5 {name=d6 dir=out}
T {d6} 55 -186 0 1 0.15 0.15 {}
L 4 80 -160 60 -160 {}
B 5 77.5 -162.5 82.5 -157.5 {name=d7 dir=out}
T {d7} 55 -166 0 1 0.15 0.15 {}
L 4 80 -140 60 -140 {}
B 5 77.5 -142.5 82.5 -137.5 {name=d8 dir=out}
T {d8} 55 -146 0 1 0.15 0.15 {}
L 4 80 -120 60 -120 {}
B 5 77.5 -122.5 82.5 -117.5 {name=d9 dir=out}
T {d9} 55 -126 0 1 0.15 0.15 {}
L 4 80 -100 60 -100 {}
B 5 77.5 -102.5 82.5 -97.5 {name=d10 dir=out}
T {d10} 55 -106 0 1 0.15 0.15 {}
L 4 80 -80 60 -80 {}
B 5 77.5 -82.5 82.5 -77.5 {name=d11 dir=out}
T {d11} 55 -86 0 1 0.15 0.15 {}
L 4 80 -60 60 -60 {}
B 5 77.5 -62.5 82.5 -57.5 {name=d12 dir=out}
T {d12} 55 -66 0 1 0.15 0.15 {}
L 4 80 -40 60 -40 {}
B 5 77.5 -42.5 82.5 -37.5 {name=d13 dir=out}
T {d13} 55 -46 0 1 0.15 0.15 {}
L 4 80 -20 60 -20 {}
B 5 77.5 -22.5 82.5 -17.5 {name=d14 dir=out}
T {d14} 55 -26 0 1 0.15 0.15 {}
L 4 80 0 60 0 {}
B 5 77.5 -2.5 82.5 2.5 {name=d15 dir=out}
T {d15} 55 -6 0 1 0.15 0.15 {}
L 4 80 20 60 20 {}
B 5 77.5 17.5 82.5 22.5 {name=e0 dir=out}
T {e0} 55 14 0 1 0.15 0.15 {}
L 4 80 40 60 40 {}
B 5 77.5 37.5 82.5 42.5 {name=e1 dir=out}
T {e1} 55 34 0 1 0.15 0.15 {}
L 4 80 60 60 60 {}
B 5 77.5 57.5 82.5 62.5 {name=e2 dir=out}
T {e2} 55 54 0 1 0.15 0.15 {}
L 4 80 80 60 80 {}
B 5 77.5 77.5 82.5 82.5 {name=e3 dir=out}
T {e3} 55 74 0 1 0.15 0.15 {}
L 4 80 100 60 100 {}
B 5 77.5 97.5 82.5 102.5 {name=e4 dir=out}
T {e4} 55 94 0 1 0.15 0.15 {}
L 4 80 120 60 120 {}
B 5 77.5 117.5 82.5 122.5 {name=e5 dir=out}
T {e5} 55 114 0 1 0.15 0.15 {}
L 4 80 140 60 140 {}
B 5 77.5 137.5 82.5 142.5 {name=e6 dir=out}
T {e6} 55 134 0 1 0.15 0.15 {}
L 4 80 160 60 160 {}
B 5 77.5 157.5 82.5 162.5 {name=e7 dir=out}
T {e7} 55 154 0 1 0.15 0.15 {}
L 4 80 180 60 180 {}
B 5 77.5 177.5 82.5 182.5 {name=e8 dir=out}
T {e8} 55 174 0 1 0.15 0.15 {}
L 4 80 200 60 200 {}
B 5 77.5 197.5 82.5 202.5 {name=e9 dir=out}
T {e9} 55 194 0 1 0.15 0.15 {}
L 4 80 220 60 220 {}
B 5 77.5 217.5 82.5 222.5 {name=e10 dir=out}
T {e10} 55 214 0 1 0.15 0.15 {}
L 4 80 240 60 240 {}
B 5 77.5 237.5 82.5 242.5 {name=e11 dir=out}
T {e11} 55 234 0 1 0.15 0.15 {}
L 4 80 260 60 260 {}
B 5 77.5 257.5 82.5 262.5 {name=e12 dir=out}
T {e12} 55 254 0 1 0.15 0.15 {}
L 4 80 280 60 280 {}
B 5 77.5 277.5 82.5 282.5 {name=e13 dir=out}
T {e13} 55 274 0 1 0.15 0.15 {}
L 4 80 300 60 300 {}
B 5 77.5 297.5 82.5 302.5 {name=e14 dir=out}
T {e14} 55 294 0 1 0.15 0.15 {}
L 4 -80 340 -60 340 {}
B 5 -82.5 337.5 -77.5 342.5 {name=vdd dir=inout}
T {vdd} -55 334 0 0 0.15 0.15 {}
L 4 -80 360 -60 360 {}
B 5 -82.5 357.5 -77.5 362.5 {name=vss dir=inout}
T {vss} -55 354 0 0 0.15 0.15 {}
T {@symname} -40 -390 0 0 0.2 0.2 {}
T {@name} -40 390 0 0 0.2 0.2 {}
