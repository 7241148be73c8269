v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -380 80 -380 {}
L 4 80 -380 80 380 {}
L 4 80 380 -80 380 {}
L 4 -80 380 -80 -380 {}
L 4 -100 -320 -80 -320 {}
L 4 -100 -280 -80 -280 {}
L 4 -100 -240 -80 -240 {}
L 4 0 -400 0 -380 {}
L 4 0 380 0 400 {}
B 5 -102.5 -322.5 -97.5 -317.5 {name=vrefp dir=in}
B 5 -102.5 -282.5 -97.5 -277.5 {name=vrefn dir=in}
B 5 -102.5 -242.5 -97.5 -237.5 {name=pd dir=in}
T {vrefp} -75 -327 0 0 0.2 0.2 {}
T {vrefn} -75 -287 0 0 0.2 0.2 {}
T {pd} -75 -247 0 0 0.2 0.2 {}
L 4 80 -320 100 -320 {}
L 4 80 -280 100 -280 {}
L 4 80 -240 100 -240 {}
L 4 80 -200 100 -200 {}
L 4 80 -160 100 -160 {}
L 4 80 -120 100 -120 {}
L 4 80 -80 100 -80 {}
L 4 80 -40 100 -40 {}
L 4 80 0 100 0 {}
L 4 80 40 100 40 {}
L 4 80 80 100 80 {}
L 4 80 120 100 120 {}
L 4 80 160 100 160 {}
L 4 80 200 100 200 {}
L 4 80 240 100 240 {}
B 5 97.5 -322.5 102.5 -317.5 {name=t1 dir=out}
B 5 97.5 -282.5 102.5 -277.5 {name=t3 dir=out}
B 5 97.5 -242.5 102.5 -237.5 {name=t5 dir=out}
B 5 97.5 -202.5 102.5 -197.5 {name=t7 dir=out}
B 5 97.5 -162.5 102.5 -157.5 {name=t9 dir=out}
B 5 97.5 -122.5 102.5 -117.5 {name=t11 dir=out}
B 5 97.5 -82.5 102.5 -77.5 {name=t13 dir=out}
B 5 97.5 -42.5 102.5 -37.5 {name=t15 dir=out}
B 5 97.5 -2.5 102.5 2.5 {name=t17 dir=out}
B 5 97.5 37.5 102.5 42.5 {name=t19 dir=out}
B 5 97.5 77.5 102.5 82.5 {name=t21 dir=out}
B 5 97.5 117.5 102.5 122.5 {name=t23 dir=out}
B 5 97.5 157.5 102.5 162.5 {name=t25 dir=out}
B 5 97.5 197.5 102.5 202.5 {name=t27 dir=out}
B 5 97.5 237.5 102.5 242.5 {name=t29 dir=out}
B 5 -2.5 -402.5 2.5 -397.5 {name=vdd dir=inout}
B 5 -2.5 397.5 2.5 402.5 {name=vss dir=inout}
T {t1} 50 -327 0 0 0.2 0.2 {}
T {t3} 50 -287 0 0 0.2 0.2 {}
T {t5} 50 -247 0 0 0.2 0.2 {}
T {t7} 50 -207 0 0 0.2 0.2 {}
T {t9} 50 -167 0 0 0.2 0.2 {}
T {t11} 45 -127 0 0 0.2 0.2 {}
T {t13} 45 -87 0 0 0.2 0.2 {}
T {t15} 45 -47 0 0 0.2 0.2 {}
T {t17} 45 -7 0 0 0.2 0.2 {}
T {t19} 45 33 0 0 0.2 0.2 {}
T {t21} 45 73 0 0 0.2 0.2 {}
T {t23} 45 113 0 0 0.2 0.2 {}
T {t25} 45 153 0 0 0.2 0.2 {}
T {t27} 45 193 0 0 0.2 0.2 {}
T {t29} 45 233 0 0 0.2 0.2 {}
T {vdd} 5 -375 0 0 0.2 0.2 {}
T {vss} 5 360 0 0 0.2 0.2 {}
T {@symname} -40 -410 0 0 0.25 0.25 {}
T {@name} -40 385 0 0 0.25 0.25 {}
