v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {StrongARM comparator with signal and reference pairs} -200 -700 0 0 0.4 0.4 {}
T {input pairs, 3 um2 a device for 2.3 mV Vth sigma} -180 -330 0 0 0.2 0.2 {}
T {tail switch, wide for a fast source pull-down} 230 -150 0 0 0.2 0.2 {}
T {drain equaliser, clears the last decision} 160 -640 0 0 0.2 0.2 {}
T {latch pairs, 1 um2 a device: at 0.26 um2 they carried 11 of the 12 mV offset sigma} -180 -660 0 0 0.2 0.2 {}
T {output reset, small, 7.8 ns to act} -180 -620 0 0 0.2 0.2 {}
T {NAND SR latch, minimum size, holds q through reset} 600 -640 0 0 0.2 0.2 {}
T {outl and outr drive the bottom nmos of each NAND, whose gate load is then the same in both latch} 600 -200 0 0 0.2 0.2 {}
T {states. On the top nmos the load followed q and gave more than 5 mV of hysteresis.} 600 -180 0 0 0.2 0.2 {}
T {wire loads} 1200 -640 0 0 0.2 0.2 {}
C {ipin.sym} -200 -260 0 0 {name=p1 lab=inp}
C {ipin.sym} -200 -220 0 0 {name=p2 lab=inn}
C {ipin.sym} -200 -180 0 0 {name=p3 lab=refp}
C {ipin.sym} -200 -300 0 0 {name=p4 lab=refn}
C {ipin.sym} -200 -140 0 0 {name=p5 lab=clk}
C {opin.sym} 1100 -430 0 0 {name=p6 lab=q}
C {iopin.sym} -200 -560 0 1 {name=p7 lab=vdd}
C {iopin.sym} -200 -60 0 1 {name=p8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 -260 0 0 {name=M1 l=0.5u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 -260 0 1 {name=M2 l=0.5u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 -260 0 1 {name=M3 l=0.5u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 -260 0 0 {name=M4 l=0.5u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 -140 0 0 {name=M5 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -380 0 0 {name=M6 l=0.26u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -380 0 1 {name=M7 l=0.26u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -500 0 0 {name=M8 l=0.26u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -500 0 1 {name=M9 l=0.26u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -500 0 0 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -500 0 1 {name=M11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -320 3 0 {name=M12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -500 0 0 {name=M13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 -500 0 1 {name=M14 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 -360 0 0 {name=M15 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 -270 0 0 {name=M16 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -500 0 0 {name=M17 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 -500 0 1 {name=M18 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 -360 0 0 {name=M19 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 -270 0 0 {name=M20 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 -260 0 1 {name=l1 lab=refn}
C {lab_pin.sym} 220 -260 0 0 {name=l2 lab=refp}
C {lab_pin.sym} 380 -260 0 1 {name=l3 lab=inn}
C {lab_pin.sym} 60 -260 0 1 {name=l4 lab=vss}
C {lab_pin.sym} 140 -260 0 0 {name=l5 lab=vss}
C {lab_pin.sym} 260 -260 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 340 -260 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 200 -140 0 1 {name=l8 lab=vss}
C {lab_pin.sym} 200 -300 3 0 {name=l9 lab=clk}
C {lab_pin.sym} 200 -340 1 0 {name=l10 lab=vdd}
C {lab_pin.sym} 120 -380 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 280 -380 0 0 {name=l12 lab=vss}
C {lab_pin.sym} 120 -500 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 280 -500 0 0 {name=l14 lab=vdd}
C {lab_pin.sym} -20 -500 0 0 {name=l15 lab=clk}
C {lab_pin.sym} 420 -500 0 1 {name=l16 lab=clk}
C {lab_pin.sym} 20 -500 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 380 -500 0 0 {name=l18 lab=vdd}
C {lab_pin.sym} 620 -500 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 660 -500 0 0 {name=l20 lab=vdd}
C {lab_pin.sym} 920 -500 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 960 -500 0 0 {name=l22 lab=vdd}
C {lab_pin.sym} 640 -360 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 640 -270 0 1 {name=l24 lab=vss}
C {lab_pin.sym} 940 -360 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 940 -270 0 1 {name=l26 lab=vss}
C {lab_pin.sym} 700 -500 0 1 {name=l27 lab=qb}
C {lab_pin.sym} 600 -360 0 0 {name=l28 lab=qb}
C {lab_pin.sym} 1000 -500 0 1 {name=l29 lab=q}
C {lab_pin.sym} 900 -360 0 0 {name=l30 lab=q}
C {sg13g2_pr/cap_cpara.sym} 1200 -560 0 0 {name=C1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1200 -590 0 0 {name=l31 lab=dl}
C {lab_pin.sym} 1200 -530 0 0 {name=l32 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1300 -560 0 0 {name=C2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1300 -590 0 0 {name=l33 lab=dr}
C {lab_pin.sym} 1300 -530 0 0 {name=l34 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1400 -560 0 0 {name=C3 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1400 -590 0 0 {name=l35 lab=outl}
C {lab_pin.sym} 1400 -530 0 0 {name=l36 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1500 -560 0 0 {name=C4 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1500 -590 0 0 {name=l37 lab=outr}
C {lab_pin.sym} 1500 -530 0 0 {name=l38 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 -400 0 0 {name=C5 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1200 -430 0 0 {name=l39 lab=tail}
C {lab_pin.sym} 1200 -370 0 0 {name=l40 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1300 -400 0 0 {name=C6 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1300 -430 0 0 {name=l41 lab=clk}
C {lab_pin.sym} 1300 -370 0 0 {name=l42 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1400 -400 0 0 {name=C7 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1400 -430 0 0 {name=l43 lab=q}
C {lab_pin.sym} 1400 -370 0 0 {name=l44 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1500 -400 0 0 {name=C8 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1500 -430 0 0 {name=l45 lab=qb}
C {lab_pin.sym} 1500 -370 0 0 {name=l46 lab=vss}
C {lab_pin.sym} 60 -300 0 0 {name=l47 lab=dl}
C {lab_pin.sym} 340 -300 0 1 {name=l48 lab=dr}
C {lab_pin.sym} 60 -200 0 0 {name=l49 lab=tail}
C {lab_pin.sym} 20 -470 0 0 {name=l50 lab=outl}
C {lab_pin.sym} 380 -470 0 1 {name=l51 lab=outr}
C {lab_pin.sym} 960 -470 0 1 {name=l52 lab=qb}
C {lab_pin.sym} 640 -300 0 1 {name=l53 lab=sq}
C {lab_pin.sym} 940 -300 0 1 {name=l54 lab=sqb}
N -200 -560 20 -560 {lab=vdd}
N 20 -560 120 -560 {lab=vdd}
N 120 -560 280 -560 {lab=vdd}
N 280 -560 380 -560 {lab=vdd}
N 380 -560 620 -560 {lab=vdd}
N 620 -560 660 -560 {lab=vdd}
N 660 -560 920 -560 {lab=vdd}
N 920 -560 960 -560 {lab=vdd}
N 20 -530 20 -560 {lab=vdd}
N 120 -530 120 -560 {lab=vdd}
N 280 -530 280 -560 {lab=vdd}
N 380 -530 380 -560 {lab=vdd}
N 620 -530 620 -560 {lab=vdd}
N 660 -530 660 -560 {lab=vdd}
N 920 -530 920 -560 {lab=vdd}
N 960 -530 960 -560 {lab=vdd}
N -200 -60 200 -60 {lab=vss}
N 200 -60 640 -60 {lab=vss}
N 640 -60 940 -60 {lab=vss}
N 200 -110 200 -60 {lab=vss}
N 640 -240 640 -60 {lab=vss}
N 940 -240 940 -60 {lab=vss}
N -200 -260 20 -260 {lab=inp}
N -200 -140 160 -140 {lab=clk}
N 60 -230 60 -200 {lab=tail}
N 140 -230 140 -200 {lab=tail}
N 260 -230 260 -200 {lab=tail}
N 340 -230 340 -200 {lab=tail}
N 60 -200 140 -200 {lab=tail}
N 140 -200 200 -200 {lab=tail}
N 200 -200 260 -200 {lab=tail}
N 260 -200 340 -200 {lab=tail}
N 200 -170 200 -200 {lab=tail}
N 60 -290 60 -300 {lab=dl}
N 140 -290 140 -300 {lab=dl}
N 60 -300 120 -300 {lab=dl}
N 120 -300 140 -300 {lab=dl}
N 120 -350 120 -340 {lab=dl}
N 120 -340 120 -300 {lab=dl}
N 120 -340 170 -340 {lab=dl}
N 260 -290 260 -300 {lab=dr}
N 340 -290 340 -300 {lab=dr}
N 260 -300 280 -300 {lab=dr}
N 280 -300 340 -300 {lab=dr}
N 280 -350 280 -340 {lab=dr}
N 280 -340 280 -300 {lab=dr}
N 230 -340 280 -340 {lab=dr}
N 20 -470 120 -470 {lab=outl}
N 120 -470 120 -430 {lab=outl}
N 120 -430 120 -410 {lab=outl}
N 120 -430 320 -430 {lab=outl}
N 320 -500 320 -430 {lab=outl}
N 320 -430 320 -380 {lab=outl}
N 320 -430 540 -430 {lab=outl}
N 540 -500 540 -430 {lab=outl}
N 540 -430 540 -270 {lab=outl}
N 540 -500 580 -500 {lab=outl}
N 540 -270 600 -270 {lab=outl}
N 280 -470 380 -470 {lab=outr}
N 280 -470 280 -450 {lab=outr}
N 280 -450 280 -410 {lab=outr}
N 80 -450 280 -450 {lab=outr}
N 80 -500 80 -450 {lab=outr}
N 80 -450 80 -380 {lab=outr}
N 280 -410 860 -410 {lab=outr}
N 860 -500 860 -410 {lab=outr}
N 860 -410 860 -270 {lab=outr}
N 860 -500 880 -500 {lab=outr}
N 860 -270 900 -270 {lab=outr}
N 620 -470 640 -470 {lab=q}
N 640 -470 660 -470 {lab=q}
N 640 -470 640 -430 {lab=q}
N 640 -430 640 -390 {lab=q}
N 640 -430 1100 -430 {lab=q}
N 640 -330 640 -300 {lab=sq}
N 920 -470 940 -470 {lab=qb}
N 940 -470 960 -470 {lab=qb}
N 940 -470 940 -390 {lab=qb}
N 940 -330 940 -300 {lab=sqb}
