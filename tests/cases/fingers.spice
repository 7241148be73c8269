* two-finger devices in both orientations, one device on another source, and wiring
.subckt amp in out tail vdd vss
X0 out in tail vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.34p ps=2.68u w=2u l=0.5u pre_layout=0
X1 tail in out vss sg13_lv_nmos ad=0.34p pd=2.68u as=0.38p ps=2.38u w=2u l=0.5u pre_layout=0
X2 out in vdd vdd sg13_lv_pmos ad=1.52p pd=8.38u as=1.52p ps=8.38u w=8u l=0.3u pre_layout=0
X3 vdd in out vdd sg13_lv_pmos ad=1.52p pd=8.38u
+ as=2.72p ps=16.68u w=8u l=0.3u pre_layout=0
X4 out in vss vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.5u pre_layout=0
X5 out tail rppd l=20u w=0.5u
Cw0 in out 1.5e-16
.ends
