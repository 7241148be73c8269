v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {StrongARM comparator with signal and reference pairs} -400 -560 0 0 0.4 0.4 {}
T {input pairs, 3 um2 each for 2.3 mV Vth sigma} -120 60 0 0 0.2 0.2 {}
T {tail switch, wide for a fast source pull-down} -120 260 0 0 0.2 0.2 {}
T {cross-coupled nmos, short for fast regeneration} -120 -160 0 0 0.2 0.2 {}
T {cross-coupled pmos, short for fast regeneration} -120 -480 0 0 0.2 0.2 {}
T {output reset, small, 7.8 ns to act} 380 -480 0 0 0.2 0.2 {}
T {drain equaliser, clears the last decision} 780 -480 0 0 0.2 0.2 {}
T {NAND SR latch, minimum size, holds q through reset} 980 -480 0 0 0.2 0.2 {}
T {outl and outr drive the bottom nmos of each NAND, whose gate load is then the same in both latch states. On the top nmos the load followed q and gave more than 5 mV of hysteresis.} 980 80 0 0 0.2 0.2 {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 -340 0 0 {name=p2 lab=inn}
C {ipin.sym} -400 -280 0 0 {name=p3 lab=refp}
C {ipin.sym} -400 -220 0 0 {name=p4 lab=refn}
C {ipin.sym} -400 -160 0 0 {name=p5 lab=clk}
C {opin.sym} -400 -100 0 0 {name=p6 lab=q}
C {iopin.sym} -400 -40 0 0 {name=p7 lab=vdd}
C {iopin.sym} -400 20 0 0 {name=p8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.5u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=dl}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=inp}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=tail}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=M2 l=0.5u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=dl}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=refn}
C {lab_pin.sym} 220 30 0 0 {name=l7 lab=tail}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M3 l=0.5u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l9 lab=dr}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=inn}
C {lab_pin.sym} 420 30 0 0 {name=l11 lab=tail}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=M4 l=0.5u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l13 lab=dr}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=refp}
C {lab_pin.sym} 620 30 0 0 {name=l15 lab=tail}
C {lab_pin.sym} 620 0 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M5 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l17 lab=tail}
C {lab_pin.sym} -20 200 0 0 {name=l18 lab=clk}
C {lab_pin.sym} 20 230 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 20 200 0 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -200 0 0 {name=M6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 0 {name=l21 lab=outl}
C {lab_pin.sym} -20 -200 0 0 {name=l22 lab=outr}
C {lab_pin.sym} 20 -170 0 0 {name=l23 lab=dl}
C {lab_pin.sym} 20 -200 0 0 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -200 0 0 {name=M7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -230 0 0 {name=l25 lab=outr}
C {lab_pin.sym} 180 -200 0 0 {name=l26 lab=outl}
C {lab_pin.sym} 220 -170 0 0 {name=l27 lab=dr}
C {lab_pin.sym} 220 -200 0 0 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 0 {name=M8 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -430 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} -20 -400 0 0 {name=l30 lab=outr}
C {lab_pin.sym} 20 -370 0 0 {name=l31 lab=outl}
C {lab_pin.sym} 20 -400 0 0 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -400 0 0 {name=M9 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -430 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 180 -400 0 0 {name=l34 lab=outl}
C {lab_pin.sym} 220 -370 0 0 {name=l35 lab=outr}
C {lab_pin.sym} 220 -400 0 0 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -400 0 0 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -430 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 380 -400 0 0 {name=l38 lab=clk}
C {lab_pin.sym} 420 -370 0 0 {name=l39 lab=outl}
C {lab_pin.sym} 420 -400 0 0 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -400 0 0 {name=M11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -430 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 580 -400 0 0 {name=l42 lab=clk}
C {lab_pin.sym} 620 -370 0 0 {name=l43 lab=outr}
C {lab_pin.sym} 620 -400 0 0 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -400 0 0 {name=M12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -430 0 0 {name=l45 lab=dl}
C {lab_pin.sym} 780 -400 0 0 {name=l46 lab=clk}
C {lab_pin.sym} 820 -370 0 0 {name=l47 lab=dr}
C {lab_pin.sym} 820 -400 0 0 {name=l48 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -400 0 0 {name=M13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -430 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 980 -400 0 0 {name=l50 lab=outl}
C {lab_pin.sym} 1020 -370 0 0 {name=l51 lab=q}
C {lab_pin.sym} 1020 -400 0 0 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -400 0 0 {name=M14 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -430 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 1180 -400 0 0 {name=l54 lab=qb}
C {lab_pin.sym} 1220 -370 0 0 {name=l55 lab=q}
C {lab_pin.sym} 1220 -400 0 0 {name=l56 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -200 0 0 {name=M15 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -230 0 0 {name=l57 lab=q}
C {lab_pin.sym} 980 -200 0 0 {name=l58 lab=qb}
C {lab_pin.sym} 1020 -170 0 0 {name=l59 lab=sq}
C {lab_pin.sym} 1020 -200 0 0 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=M16 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l61 lab=sq}
C {lab_pin.sym} 980 0 0 0 {name=l62 lab=outl}
C {lab_pin.sym} 1020 30 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 1020 0 0 0 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -400 0 0 {name=M17 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -430 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} 1380 -400 0 0 {name=l66 lab=outr}
C {lab_pin.sym} 1420 -370 0 0 {name=l67 lab=qb}
C {lab_pin.sym} 1420 -400 0 0 {name=l68 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -400 0 0 {name=M18 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -430 0 0 {name=l69 lab=vdd}
C {lab_pin.sym} 1580 -400 0 0 {name=l70 lab=q}
C {lab_pin.sym} 1620 -370 0 0 {name=l71 lab=qb}
C {lab_pin.sym} 1620 -400 0 0 {name=l72 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -200 0 0 {name=M19 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -230 0 0 {name=l73 lab=qb}
C {lab_pin.sym} 1380 -200 0 0 {name=l74 lab=q}
C {lab_pin.sym} 1420 -170 0 0 {name=l75 lab=sqb}
C {lab_pin.sym} 1420 -200 0 0 {name=l76 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=M20 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 0 {name=l77 lab=sqb}
C {lab_pin.sym} 1380 0 0 0 {name=l78 lab=outr}
C {lab_pin.sym} 1420 30 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 1420 0 0 0 {name=l80 lab=vss}
T {wire loads} 1780 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1800 -400 0 0 {name=C1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1800 -430 0 0 {name=l81 lab=dl}
C {lab_pin.sym} 1800 -370 0 0 {name=l82 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1900 -400 0 0 {name=C2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1900 -430 0 0 {name=l83 lab=dr}
C {lab_pin.sym} 1900 -370 0 0 {name=l84 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2000 -400 0 0 {name=C3 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 2000 -430 0 0 {name=l85 lab=outl}
C {lab_pin.sym} 2000 -370 0 0 {name=l86 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2100 -400 0 0 {name=C4 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 2100 -430 0 0 {name=l87 lab=outr}
C {lab_pin.sym} 2100 -370 0 0 {name=l88 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1800 -200 0 0 {name=C5 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1800 -230 0 0 {name=l89 lab=tail}
C {lab_pin.sym} 1800 -170 0 0 {name=l90 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1900 -200 0 0 {name=C6 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1900 -230 0 0 {name=l91 lab=clk}
C {lab_pin.sym} 1900 -170 0 0 {name=l92 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2000 -200 0 0 {name=C7 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2000 -230 0 0 {name=l93 lab=q}
C {lab_pin.sym} 2000 -170 0 0 {name=l94 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2100 -200 0 0 {name=C8 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2100 -230 0 0 {name=l95 lab=qb}
C {lab_pin.sym} 2100 -170 0 0 {name=l96 lab=vss}
