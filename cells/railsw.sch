v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=vrefp}
C {iopin.sym} -400 -160 0 0 {name=p2 lab=vrefn}
C {iopin.sym} -400 -120 0 0 {name=p3 lab=vrp}
C {iopin.sym} -400 -80 0 0 {name=p4 lab=vrn}
C {ipin.sym} -400 -40 0 0 {name=p5 lab=pd}
C {ipin.sym} -400 0 0 0 {name=p6 lab=pdb}
C {iopin.sym} -400 40 0 0 {name=p7 lab=vdd}
C {iopin.sym} -400 80 0 0 {name=p8 lab=vss}
T {rail switches, open in power-down} -240 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -200 0 0 {name=M1 l=0.13u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 -230 0 0 {name=l1 lab=vrefp}
C {lab_pin.sym} -220 -200 0 0 {name=l2 lab=pd}
C {lab_pin.sym} -180 -170 0 0 {name=l3 lab=vrp}
C {lab_pin.sym} -180 -200 0 0 {name=l4 lab=vdd}
T {about 100 ohm, a 1 mV rail drop} -150 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -100 0 0 {name=M2 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 -130 0 0 {name=l5 lab=vrn}
C {lab_pin.sym} -220 -100 0 0 {name=l6 lab=pdb}
C {lab_pin.sym} -180 -70 0 0 {name=l7 lab=vrefn}
C {lab_pin.sym} -180 -100 0 0 {name=l8 lab=vss}
T {about 100 ohm} -150 -110 0 0 0.2 0.2 {}
T {local decoupling, supplies the ELD charge} 40 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 80 -200 0 0 {name=C1 model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 80 -230 0 0 {name=l9 lab=vrp}
C {lab_pin.sym} 80 -170 0 0 {name=l10 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 200 -200 0 0 {name=C2 model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 -230 0 0 {name=l11 lab=vrn}
C {lab_pin.sym} 200 -170 0 0 {name=l12 lab=vss}
T {2 pF each} 240 -210 0 0 0.2 0.2 {}
