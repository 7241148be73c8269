v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=a1}
C {iopin.sym} -400 -160 0 0 {name=p2 lab=b1}
C {iopin.sym} -400 -120 0 0 {name=p3 lab=a2}
C {iopin.sym} -400 -80 0 0 {name=p4 lab=b2}
C {ipin.sym} -400 -40 0 0 {name=p5 lab=rst}
C {ipin.sym} -400 0 0 0 {name=p6 lab=rstb}
C {iopin.sym} -400 40 0 0 {name=p7 lab=vdd}
C {iopin.sym} -400 80 0 0 {name=p8 lab=vss}
T {first transmission gate} -240 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -200 0 0 {name=M1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 -230 0 0 {name=l1 lab=a1}
C {lab_pin.sym} -220 -200 0 0 {name=l2 lab=rst}
C {lab_pin.sym} -180 -170 0 0 {name=l3 lab=b1}
C {lab_pin.sym} -180 -200 0 0 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -100 0 0 {name=M2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 -130 0 0 {name=l5 lab=a1}
C {lab_pin.sym} -220 -100 0 0 {name=l6 lab=rstb}
C {lab_pin.sym} -180 -70 0 0 {name=l7 lab=b1}
C {lab_pin.sym} -180 -100 0 0 {name=l8 lab=vdd}
T {both halves on at 0.6 V and 1.08 V, under 2 kohm} -150 -150 0 0 0.2 0.2 {}
T {second transmission gate} 40 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 -200 0 0 {name=M3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 100 -230 0 0 {name=l9 lab=a2}
C {lab_pin.sym} 60 -200 0 0 {name=l10 lab=rst}
C {lab_pin.sym} 100 -170 0 0 {name=l11 lab=b2}
C {lab_pin.sym} 100 -200 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 -100 0 0 {name=M4 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 100 -130 0 0 {name=l13 lab=a2}
C {lab_pin.sym} 60 -100 0 0 {name=l14 lab=rstb}
C {lab_pin.sym} 100 -70 0 0 {name=l15 lab=b2}
C {lab_pin.sym} 100 -100 0 0 {name=l16 lab=vdd}
