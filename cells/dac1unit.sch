v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=d}
C {iopin.sym} -400 -160 0 0 {name=p2 lab=vrp}
C {iopin.sym} -400 -120 0 0 {name=p3 lab=vrn}
C {iopin.sym} -400 -80 0 0 {name=p4 lab=outp}
C {iopin.sym} -400 -40 0 0 {name=p5 lab=outn}
C {iopin.sym} -400 0 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p7 lab=vss}
T {complement} -240 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -200 0 0 {name=M1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 -230 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -220 -200 0 0 {name=l2 lab=d}
C {lab_pin.sym} -180 -170 0 0 {name=l3 lab=db}
C {lab_pin.sym} -180 -200 0 0 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -100 0 0 {name=M2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 -130 0 0 {name=l5 lab=db}
C {lab_pin.sym} -220 -100 0 0 {name=l6 lab=d}
C {lab_pin.sym} -180 -70 0 0 {name=l7 lab=vss}
C {lab_pin.sym} -180 -100 0 0 {name=l8 lab=vss}
T {minimum, drives two gates} -150 -110 0 0 0.2 0.2 {}
T {positive driver on the reference rails} 0 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 -200 0 0 {name=M3 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 60 -230 0 0 {name=l9 lab=vrp}
C {lab_pin.sym} 20 -200 0 0 {name=l10 lab=db}
C {lab_pin.sym} 60 -170 0 0 {name=l11 lab=xp}
C {lab_pin.sym} 60 -200 0 0 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 -100 0 0 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 60 -130 0 0 {name=l13 lab=xp}
C {lab_pin.sym} 20 -100 0 0 {name=l14 lab=db}
C {lab_pin.sym} 60 -70 0 0 {name=l15 lab=vrn}
C {lab_pin.sym} 60 -100 0 0 {name=l16 lab=vss}
T {on-resistance under 1 kohm, 0.7 % of the unit} 90 -110 0 0 0.2 0.2 {}
T {negative driver} 240 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 -200 0 0 {name=M5 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 300 -230 0 0 {name=l17 lab=vrp}
C {lab_pin.sym} 260 -200 0 0 {name=l18 lab=d}
C {lab_pin.sym} 300 -170 0 0 {name=l19 lab=xn}
C {lab_pin.sym} 300 -200 0 0 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 -100 0 0 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 300 -130 0 0 {name=l21 lab=xn}
C {lab_pin.sym} 260 -100 0 0 {name=l22 lab=d}
C {lab_pin.sym} 300 -70 0 0 {name=l23 lab=vrn}
C {lab_pin.sym} 300 -100 0 0 {name=l24 lab=vss}
T {unit resistors, 15 x Rin} 0 20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 60 100 0 0 {name=R1 w=0.5e-6 l=291.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 60 70 0 0 {name=l25 lab=xp}
C {lab_pin.sym} 60 130 0 0 {name=l26 lab=outp}
C {sg13g2_pr/rppd.sym} 300 100 0 0 {name=R2 w=0.5e-6 l=291.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 70 0 0 {name=l27 lab=xn}
C {lab_pin.sym} 300 130 0 0 {name=l28 lab=outn}
T {148 kohm at typical} 320 90 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -200 100 0 0 {name=C1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} -200 70 0 0 {name=l29 lab=db}
C {lab_pin.sym} -200 130 0 0 {name=l30 lab=vss}
C {sg13g2_pr/cap_cpara.sym} -120 100 0 0 {name=C2 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} -120 70 0 0 {name=l31 lab=xp}
C {lab_pin.sym} -120 130 0 0 {name=l32 lab=vss}
C {sg13g2_pr/cap_cpara.sym} -40 100 0 0 {name=C3 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} -40 70 0 0 {name=l33 lab=xn}
C {lab_pin.sym} -40 130 0 0 {name=l34 lab=vss}
T {wire loads} -220 30 0 0 0.2 0.2 {}
