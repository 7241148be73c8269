v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
N -400 -300 60 -300 {lab=vdd}
N -400 300 300 300 {lab=vss}
N -400 -200 20 -200 {lab=vrefp}
N 20 -200 20 -180 {lab=vrefp}
N -400 -150 -20 -150 {lab=pd}
N 20 -120 20 -100 {lab=vrp}
N 20 -100 250 -100 {lab=vrp}
N 250 -100 400 -100 {lab=vrp}
N 20 -150 60 -150 {lab=vdd}
N 60 -150 60 -300 {lab=vdd}
N -400 200 20 200 {lab=vrefn}
N 20 200 20 180 {lab=vrefn}
N -400 150 -20 150 {lab=pdb}
N 20 120 20 100 {lab=vrn}
N 20 100 300 100 {lab=vrn}
N 300 100 400 100 {lab=vrn}
N 20 150 60 150 {lab=vss}
N 60 150 60 300 {lab=vss}
N 300 160 300 300 {lab=vss}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=vrefp}
C {iopin.sym} -400 200 0 0 {name=p2 lab=vrefn}
C {iopin.sym} 400 -100 0 0 {name=p3 lab=vrp}
C {iopin.sym} 400 100 0 0 {name=p4 lab=vrn}
C {ipin.sym} -400 -150 0 0 {name=p5 lab=pd}
C {ipin.sym} -400 150 0 0 {name=p6 lab=pdb}
C {iopin.sym} -400 -300 0 0 {name=p7 lab=vdd}
C {iopin.sym} -400 300 0 0 {name=p8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -150 0 0 {name=M1 l=0.13u w=60u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
T {rail switch, open in power-down} 90 -250 0 0 0.2 0.2 {}
T {about 70 ohm at typical, so DAC1's switching} 90 -225 0 0 0.2 0.2 {}
T {charge moves the pulse average little} 90 -205 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 150 0 0 {name=M2 l=0.13u w=30u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
T {rail switch, about 45 ohm at typical} 90 215 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 250 -70 0 0 {name=C1 model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 250 -40 0 0 {name=l1 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 300 130 0 0 {name=C2 model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
T {2 pF each, supply the switching edges} 270 -30 0 0 0.2 0.2 {}
