v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=sel}
C {ipin.sym} -400 -160 0 0 {name=p2 lab=e}
C {ipin.sym} -400 -120 0 0 {name=p3 lab=t}
C {opin.sym} -400 -80 0 0 {name=p4 lab=d}
C {iopin.sym} -400 -40 0 0 {name=p5 lab=bus}
C {iopin.sym} -400 0 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p7 lab=vss}
T {invert the select} -240 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -200 0 0 {name=M1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 -230 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -220 -200 0 0 {name=l2 lab=sel}
C {lab_pin.sym} -180 -170 0 0 {name=l3 lab=selb}
C {lab_pin.sym} -180 -200 0 0 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -100 0 0 {name=M2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 -130 0 0 {name=l5 lab=selb}
C {lab_pin.sym} -220 -100 0 0 {name=l6 lab=sel}
C {lab_pin.sym} -180 -70 0 0 {name=l7 lab=vss}
C {lab_pin.sym} -180 -100 0 0 {name=l8 lab=vss}
T {minimum, static} -150 -220 0 0 0.2 0.2 {}
T {pass the code bit} 40 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 -200 0 0 {name=M3 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 60 -230 0 0 {name=l9 lab=e}
C {lab_pin.sym} 20 -200 0 0 {name=l10 lab=selb}
C {lab_pin.sym} 60 -170 0 0 {name=l11 lab=d}
C {lab_pin.sym} 60 -200 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 -100 0 0 {name=M4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 60 -130 0 0 {name=l13 lab=e}
C {lab_pin.sym} 20 -100 0 0 {name=l14 lab=sel}
C {lab_pin.sym} 60 -70 0 0 {name=l15 lab=d}
C {lab_pin.sym} 60 -100 0 0 {name=l16 lab=vdd}
T {about 3 kohm into 15 fF} 90 -220 0 0 0.2 0.2 {}
T {pass the test bit} 280 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 -200 0 0 {name=M5 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 300 -230 0 0 {name=l17 lab=t}
C {lab_pin.sym} 260 -200 0 0 {name=l18 lab=sel}
C {lab_pin.sym} 300 -170 0 0 {name=l19 lab=d}
C {lab_pin.sym} 300 -200 0 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 -100 0 0 {name=M6 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 300 -130 0 0 {name=l21 lab=t}
C {lab_pin.sym} 260 -100 0 0 {name=l22 lab=selb}
C {lab_pin.sym} 300 -70 0 0 {name=l23 lab=d}
C {lab_pin.sym} 300 -100 0 0 {name=l24 lab=vdd}
T {as the code switch} 330 -220 0 0 0.2 0.2 {}
T {move the code bit to the test unit} 520 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 -200 0 0 {name=M7 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -230 0 0 {name=l25 lab=e}
C {lab_pin.sym} 500 -200 0 0 {name=l26 lab=sel}
C {lab_pin.sym} 540 -170 0 0 {name=l27 lab=bus}
C {lab_pin.sym} 540 -200 0 0 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 -100 0 0 {name=M8 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 -130 0 0 {name=l29 lab=e}
C {lab_pin.sym} 500 -100 0 0 {name=l30 lab=selb}
C {lab_pin.sym} 540 -70 0 0 {name=l31 lab=bus}
C {lab_pin.sym} 540 -100 0 0 {name=l32 lab=vdd}
T {as the code switch} 570 -220 0 0 0.2 0.2 {}
