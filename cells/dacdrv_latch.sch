v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=d}
C {ipin.sym} -400 -160 0 0 {name=p2 lab=ck}
C {ipin.sym} -400 -120 0 0 {name=p3 lab=ckb}
C {opin.sym} -400 -80 0 0 {name=p4 lab=q}
C {iopin.sym} -400 -40 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 0 0 0 {name=p6 lab=vss}
T {pass while ck is low} -240 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -200 0 0 {name=M1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 -230 0 0 {name=l1 lab=d}
C {lab_pin.sym} -220 -200 0 0 {name=l2 lab=ckb}
C {lab_pin.sym} -180 -170 0 0 {name=l3 lab=x}
C {lab_pin.sym} -180 -200 0 0 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -100 0 0 {name=M2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 -130 0 0 {name=l5 lab=d}
C {lab_pin.sym} -220 -100 0 0 {name=l6 lab=ck}
C {lab_pin.sym} -180 -70 0 0 {name=l7 lab=x}
C {lab_pin.sym} -180 -100 0 0 {name=l8 lab=vdd}
T {minimum, one gate load} -150 -220 0 0 0.2 0.2 {}
T {sense} 40 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 -200 0 0 {name=M3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 60 -230 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 20 -200 0 0 {name=l10 lab=x}
C {lab_pin.sym} 60 -170 0 0 {name=l11 lab=xb}
C {lab_pin.sym} 60 -200 0 0 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 -100 0 0 {name=M4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 60 -130 0 0 {name=l13 lab=xb}
C {lab_pin.sym} 20 -100 0 0 {name=l14 lab=x}
C {lab_pin.sym} 60 -70 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 60 -100 0 0 {name=l16 lab=vss}
T {minimum, drives the driver} 90 -220 0 0 0.2 0.2 {}
T {drive the unit inputs} 280 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 -200 0 0 {name=M5 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 300 -230 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 260 -200 0 0 {name=l18 lab=xb}
C {lab_pin.sym} 300 -170 0 0 {name=l19 lab=q}
C {lab_pin.sym} 300 -200 0 0 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 -100 0 0 {name=M6 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 300 -130 0 0 {name=l21 lab=q}
C {lab_pin.sym} 260 -100 0 0 {name=l22 lab=xb}
C {lab_pin.sym} 300 -70 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 300 -100 0 0 {name=l24 lab=vss}
T {twice minimum, 40 fF of units and mux} 330 -220 0 0 0.2 0.2 {}
T {hold while ck is high} 520 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 -200 0 0 {name=M7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -230 0 0 {name=l25 lab=q}
C {lab_pin.sym} 500 -200 0 0 {name=l26 lab=ck}
C {lab_pin.sym} 540 -170 0 0 {name=l27 lab=x}
C {lab_pin.sym} 540 -200 0 0 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 -100 0 0 {name=M8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 -130 0 0 {name=l29 lab=q}
C {lab_pin.sym} 500 -100 0 0 {name=l30 lab=ckb}
C {lab_pin.sym} 540 -70 0 0 {name=l31 lab=x}
C {lab_pin.sym} 540 -100 0 0 {name=l32 lab=vdd}
T {minimum, keeper only} 570 -220 0 0 0.2 0.2 {}
