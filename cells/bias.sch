v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {opin.sym} -400 0 0 0 {name=p1 lab=ib1}
C {opin.sym} -400 40 0 0 {name=p2 lab=ib2}
C {ipin.sym} -400 80 0 0 {name=p3 lab=pd}
C {ipin.sym} -400 120 0 0 {name=p4 lab=pdb}
C {iopin.sym} -400 160 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 200 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=ng}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ng}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {unit nmos, sets gm = 1/R scale} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 0 0 0 {name=M2 l=1u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -30 0 0 {name=l5 lab=pg}
C {lab_pin.sym} 340 0 0 0 {name=l6 lab=ng}
C {lab_pin.sym} 380 30 0 0 {name=l7 lab=ns}
C {lab_pin.sym} 380 0 0 0 {name=l8 lab=vss}
T {4x unit, sets the constant-gm point} 400 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 720 0 0 0 {name=R1 w=0.5u l=9u model=rppd body=vss spiceprefix=X b=1 m=1}
C {lab_pin.sym} 720 -30 0 0 {name=l9 lab=ns}
C {lab_pin.sym} 720 30 0 0 {name=l10 lab=vss}
T {gm reference resistor, tracks integrator rppd} 760 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 0 0 0 {name=M3 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 30 0 0 {name=l11 lab=ng}
C {lab_pin.sym} 1060 0 0 0 {name=l12 lab=pg}
C {lab_pin.sym} 1100 -30 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 1100 0 0 0 {name=l14 lab=vdd}
T {mirror, long L for equal currents} 1120 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 0 0 0 {name=M4 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 30 0 0 {name=l15 lab=pg}
C {lab_pin.sym} 1420 0 0 0 {name=l16 lab=pg}
C {lab_pin.sym} 1460 -30 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 1460 0 0 0 {name=l18 lab=vdd}
T {mirror diode} 1480 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=M5 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 30 0 0 {name=l19 lab=ib1}
C {lab_pin.sym} 1780 0 0 0 {name=l20 lab=pg}
C {lab_pin.sym} 1820 -30 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 1820 0 0 0 {name=l22 lab=vdd}
T {output to op-amp 1, 1x} 1840 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 260 0 0 {name=M6 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 290 0 0 {name=l23 lab=ib2}
C {lab_pin.sym} -20 260 0 0 {name=l24 lab=pg}
C {lab_pin.sym} 20 230 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 20 260 0 0 {name=l26 lab=vdd}
T {output to op-amp 2, 1x} 40 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 260 0 0 {name=M7 l=10u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 290 0 0 {name=l27 lab=kick}
C {lab_pin.sym} 340 260 0 0 {name=l28 lab=pd}
C {lab_pin.sym} 380 230 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 380 260 0 0 {name=l30 lab=vdd}
T {start-up pull-up, weak, off in power-down} 400 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 260 0 0 {name=M8 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 230 0 0 {name=l31 lab=kick}
C {lab_pin.sym} 700 260 0 0 {name=l32 lab=ng}
C {lab_pin.sym} 740 290 0 0 {name=l33 lab=vss}
C {lab_pin.sym} 740 260 0 0 {name=l34 lab=vss}
T {start-up sense, strong vs M7} 760 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 260 0 0 {name=M9 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 230 0 0 {name=l35 lab=pg}
C {lab_pin.sym} 1060 260 0 0 {name=l36 lab=kick}
C {lab_pin.sym} 1100 290 0 0 {name=l37 lab=vss}
C {lab_pin.sym} 1100 260 0 0 {name=l38 lab=vss}
T {start-up kick into mirror} 1120 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 260 0 0 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 290 0 0 {name=l39 lab=pg}
C {lab_pin.sym} 1420 260 0 0 {name=l40 lab=pdb}
C {lab_pin.sym} 1460 230 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 1460 260 0 0 {name=l42 lab=vdd}
T {power-down, mirror gate to vdd} 1480 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 260 0 0 {name=M11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 230 0 0 {name=l43 lab=ng}
C {lab_pin.sym} 1780 260 0 0 {name=l44 lab=pd}
C {lab_pin.sym} 1820 290 0 0 {name=l45 lab=vss}
C {lab_pin.sym} 1820 260 0 0 {name=l46 lab=vss}
T {power-down, nmos gate to vss} 1840 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 520 0 0 {name=M12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 0 {name=l47 lab=kick}
C {lab_pin.sym} -20 520 0 0 {name=l48 lab=pd}
C {lab_pin.sym} 20 550 0 0 {name=l49 lab=vss}
C {lab_pin.sym} 20 520 0 0 {name=l50 lab=vss}
T {power-down, start-up off} 40 560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 360 520 0 0 {name=C1 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 360 490 0 0 {name=l51 lab=ng}
C {lab_pin.sym} 360 550 0 0 {name=l52 lab=vss}
T {wire} 400 560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 720 520 0 0 {name=C2 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 720 490 0 0 {name=l53 lab=pg}
C {lab_pin.sym} 720 550 0 0 {name=l54 lab=vss}
T {wire} 760 560 0 0 0.2 0.2 {}
