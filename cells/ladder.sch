v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {rsil reference ladder, 30 equal segments} -400 -460 0 0 0.4 0.4 {}
T {156 ohm segments, about 0.1 mA from the references} 80 -120 0 0 0.2 0.2 {}
T {power-down switch, wide so that its drop is about 0.4 % of the string} 2980 -300 0 0 0.2 0.2 {}
T {tap wire loads} 80 260 0 0 0.2 0.2 {}
T {tap isolation to 1.76 kohm with 0.17 pF. Each pair of reference gates then kicks its tap as far and as long as 15 signal gates kick y2 (200 ohm, 1.5 pF), which keeps the end thresholds in place} 80 460 0 0 0.2 0.2 {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=vrefp}
C {ipin.sym} -400 -360 0 0 {name=p2 lab=vrefn}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=pd}
C {opin.sym} -400 -280 0 0 {name=p4 lab=t1}
C {opin.sym} -400 -240 0 0 {name=p5 lab=t3}
C {opin.sym} -400 -200 0 0 {name=p6 lab=t5}
C {opin.sym} -400 -160 0 0 {name=p7 lab=t7}
C {opin.sym} -400 -120 0 0 {name=p8 lab=t9}
C {opin.sym} -400 -80 0 0 {name=p9 lab=t11}
C {opin.sym} -400 -40 0 0 {name=p10 lab=t13}
C {opin.sym} -400 0 0 0 {name=p11 lab=t15}
C {opin.sym} -400 40 0 0 {name=p12 lab=t17}
C {opin.sym} -400 80 0 0 {name=p13 lab=t19}
C {opin.sym} -400 120 0 0 {name=p14 lab=t21}
C {opin.sym} -400 160 0 0 {name=p15 lab=t23}
C {opin.sym} -400 200 0 0 {name=p16 lab=t25}
C {opin.sym} -400 240 0 0 {name=p17 lab=t27}
C {opin.sym} -400 280 0 0 {name=p18 lab=t29}
C {iopin.sym} -400 320 0 0 {name=p19 lab=vdd}
C {iopin.sym} -400 360 0 0 {name=p20 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 -200 0 0 {name=M1 l=0.13u w=200u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 -230 0 0 {name=l1 lab=vrefp}
C {lab_pin.sym} 3180 -200 0 0 {name=l2 lab=pd}
C {lab_pin.sym} 3220 -170 0 0 {name=l3 lab=s30}
C {lab_pin.sym} 3220 -200 0 0 {name=l4 lab=vdd}
C {sg13g2_pr/rsil.sym} 100 0 0 0 {name=R1 w=1e-6 l=21e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 -30 0 0 {name=l5 lab=s1}
C {lab_pin.sym} 100 30 0 0 {name=l6 lab=vrefn}
C {sg13g2_pr/rsil.sym} 200 0 0 0 {name=R2 w=1e-6 l=21e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -30 0 0 {name=l7 lab=s2}
C {lab_pin.sym} 200 30 0 0 {name=l8 lab=s1}
C {sg13g2_pr/rsil.sym} 300 0 0 0 {name=R3 w=1e-6 l=21e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -30 0 0 {name=l9 lab=s3}
C {lab_pin.sym} 300 30 0 0 {name=l10 lab=s2}
C {sg13g2_pr/rsil.sym} 400 0 0 0 {name=R4 w=1e-6 l=21e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -30 0 0 {name=l11 lab=s4}
C {lab_pin.sym} 400 30 0 0 {name=l12 lab=s3}
C {sg13g2_pr/rsil.sym} 500 0 0 0 {name=R5 w=1e-6 l=21e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 -30 0 0 {name=l13 lab=s5}
C {lab_pin.sym} 500 30 0 0 {name=l14 lab=s4}
C {sg13g2_pr/rsil.sym} 600 0 0 0 {name=R6 w=1e-6 l=21e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -30 0 0 {name=l15 lab=s6}
C {lab_pin.sym} 600 30 0 0 {name=l16 lab=s5}
C {sg13g2_pr/rsil.sym} 700 0 0 0 {name=R7 w=1e-6 l=21e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 -30 0 0 {name=l17 lab=s7}
C {lab_pin.sym} 700 30 0 0 {name=l18 lab=s6}
C {sg13g2_pr/rsil.sym} 800 0 0 0 {name=R8 w=1e-6 l=21e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -30 0 0 {name=l19 lab=s8}
C {lab_pin.sym} 800 30 0 0 {name=l20 lab=s7}
C {sg13g2_pr/rsil.sym} 900 0 0 0 {name=R9 w=1e-6 l=21e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 -30 0 0 {name=l21 lab=s9}
C {lab_pin.sym} 900 30 0 0 {name=l22 lab=s8}
C {sg13g2_pr/rsil.sym} 1000 0 0 0 {name=R10 w=1e-6 l=21e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 -30 0 0 {name=l23 lab=s10}
C {lab_pin.sym} 1000 30 0 0 {name=l24 lab=s9}
C {sg13g2_pr/rsil.sym} 1100 0 0 0 {name=R11 w=1e-6 l=21e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1100 -30 0 0 {name=l25 lab=s11}
C {lab_pin.sym} 1100 30 0 0 {name=l26 lab=s10}
C {sg13g2_pr/rsil.sym} 1200 0 0 0 {name=R12 w=1e-6 l=21e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -30 0 0 {name=l27 lab=s12}
C {lab_pin.sym} 1200 30 0 0 {name=l28 lab=s11}
C {sg13g2_pr/rsil.sym} 1300 0 0 0 {name=R13 w=1e-6 l=21e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 -30 0 0 {name=l29 lab=s13}
C {lab_pin.sym} 1300 30 0 0 {name=l30 lab=s12}
C {sg13g2_pr/rsil.sym} 1400 0 0 0 {name=R14 w=1e-6 l=21e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 -30 0 0 {name=l31 lab=s14}
C {lab_pin.sym} 1400 30 0 0 {name=l32 lab=s13}
C {sg13g2_pr/rsil.sym} 1500 0 0 0 {name=R15 w=1e-6 l=21e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 -30 0 0 {name=l33 lab=s15}
C {lab_pin.sym} 1500 30 0 0 {name=l34 lab=s14}
C {sg13g2_pr/rsil.sym} 1600 0 0 0 {name=R16 w=1e-6 l=21e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 -30 0 0 {name=l35 lab=s16}
C {lab_pin.sym} 1600 30 0 0 {name=l36 lab=s15}
C {sg13g2_pr/rsil.sym} 1700 0 0 0 {name=R17 w=1e-6 l=21e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1700 -30 0 0 {name=l37 lab=s17}
C {lab_pin.sym} 1700 30 0 0 {name=l38 lab=s16}
C {sg13g2_pr/rsil.sym} 1800 0 0 0 {name=R18 w=1e-6 l=21e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 -30 0 0 {name=l39 lab=s18}
C {lab_pin.sym} 1800 30 0 0 {name=l40 lab=s17}
C {sg13g2_pr/rsil.sym} 1900 0 0 0 {name=R19 w=1e-6 l=21e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1900 -30 0 0 {name=l41 lab=s19}
C {lab_pin.sym} 1900 30 0 0 {name=l42 lab=s18}
C {sg13g2_pr/rsil.sym} 2000 0 0 0 {name=R20 w=1e-6 l=21e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 -30 0 0 {name=l43 lab=s20}
C {lab_pin.sym} 2000 30 0 0 {name=l44 lab=s19}
C {sg13g2_pr/rsil.sym} 2100 0 0 0 {name=R21 w=1e-6 l=21e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 -30 0 0 {name=l45 lab=s21}
C {lab_pin.sym} 2100 30 0 0 {name=l46 lab=s20}
C {sg13g2_pr/rsil.sym} 2200 0 0 0 {name=R22 w=1e-6 l=21e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2200 -30 0 0 {name=l47 lab=s22}
C {lab_pin.sym} 2200 30 0 0 {name=l48 lab=s21}
C {sg13g2_pr/rsil.sym} 2300 0 0 0 {name=R23 w=1e-6 l=21e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2300 -30 0 0 {name=l49 lab=s23}
C {lab_pin.sym} 2300 30 0 0 {name=l50 lab=s22}
C {sg13g2_pr/rsil.sym} 2400 0 0 0 {name=R24 w=1e-6 l=21e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 -30 0 0 {name=l51 lab=s24}
C {lab_pin.sym} 2400 30 0 0 {name=l52 lab=s23}
C {sg13g2_pr/rsil.sym} 2500 0 0 0 {name=R25 w=1e-6 l=21e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2500 -30 0 0 {name=l53 lab=s25}
C {lab_pin.sym} 2500 30 0 0 {name=l54 lab=s24}
C {sg13g2_pr/rsil.sym} 2600 0 0 0 {name=R26 w=1e-6 l=21e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2600 -30 0 0 {name=l55 lab=s26}
C {lab_pin.sym} 2600 30 0 0 {name=l56 lab=s25}
C {sg13g2_pr/rsil.sym} 2700 0 0 0 {name=R27 w=1e-6 l=21e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2700 -30 0 0 {name=l57 lab=s27}
C {lab_pin.sym} 2700 30 0 0 {name=l58 lab=s26}
C {sg13g2_pr/rsil.sym} 2800 0 0 0 {name=R28 w=1e-6 l=21e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2800 -30 0 0 {name=l59 lab=s28}
C {lab_pin.sym} 2800 30 0 0 {name=l60 lab=s27}
C {sg13g2_pr/rsil.sym} 2900 0 0 0 {name=R29 w=1e-6 l=21e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2900 -30 0 0 {name=l61 lab=s29}
C {lab_pin.sym} 2900 30 0 0 {name=l62 lab=s28}
C {sg13g2_pr/rsil.sym} 3000 0 0 0 {name=R30 w=1e-6 l=21e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3000 -30 0 0 {name=l63 lab=s30}
C {lab_pin.sym} 3000 30 0 0 {name=l64 lab=s29}
C {sg13g2_pr/cap_cpara.sym} 100 350 0 0 {name=C1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 100 320 0 0 {name=l65 lab=t1}
C {lab_pin.sym} 100 380 0 0 {name=l66 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 300 350 0 0 {name=C2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 300 320 0 0 {name=l67 lab=t3}
C {lab_pin.sym} 300 380 0 0 {name=l68 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 500 350 0 0 {name=C3 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 500 320 0 0 {name=l69 lab=t5}
C {lab_pin.sym} 500 380 0 0 {name=l70 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 700 350 0 0 {name=C4 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 700 320 0 0 {name=l71 lab=t7}
C {lab_pin.sym} 700 380 0 0 {name=l72 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 900 350 0 0 {name=C5 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 900 320 0 0 {name=l73 lab=t9}
C {lab_pin.sym} 900 380 0 0 {name=l74 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1100 350 0 0 {name=C6 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1100 320 0 0 {name=l75 lab=t11}
C {lab_pin.sym} 1100 380 0 0 {name=l76 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1300 350 0 0 {name=C7 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1300 320 0 0 {name=l77 lab=t13}
C {lab_pin.sym} 1300 380 0 0 {name=l78 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1500 350 0 0 {name=C8 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1500 320 0 0 {name=l79 lab=t15}
C {lab_pin.sym} 1500 380 0 0 {name=l80 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1700 350 0 0 {name=C9 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1700 320 0 0 {name=l81 lab=t17}
C {lab_pin.sym} 1700 380 0 0 {name=l82 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1900 350 0 0 {name=C10 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1900 320 0 0 {name=l83 lab=t19}
C {lab_pin.sym} 1900 380 0 0 {name=l84 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2100 350 0 0 {name=C11 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2100 320 0 0 {name=l85 lab=t21}
C {lab_pin.sym} 2100 380 0 0 {name=l86 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2300 350 0 0 {name=C12 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2300 320 0 0 {name=l87 lab=t23}
C {lab_pin.sym} 2300 380 0 0 {name=l88 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2500 350 0 0 {name=C13 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2500 320 0 0 {name=l89 lab=t25}
C {lab_pin.sym} 2500 380 0 0 {name=l90 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2700 350 0 0 {name=C14 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2700 320 0 0 {name=l91 lab=t27}
C {lab_pin.sym} 2700 380 0 0 {name=l92 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2900 350 0 0 {name=C15 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2900 320 0 0 {name=l93 lab=t29}
C {lab_pin.sym} 2900 380 0 0 {name=l94 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 100 550 0 0 {name=C16 model=cap_cmim w=10.6e-6 l=10.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 100 520 0 0 {name=l95 lab=t1}
C {lab_pin.sym} 100 580 0 0 {name=l96 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 300 550 0 0 {name=C17 model=cap_cmim w=10.6e-6 l=10.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 520 0 0 {name=l97 lab=t3}
C {lab_pin.sym} 300 580 0 0 {name=l98 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 500 550 0 0 {name=C18 model=cap_cmim w=10.6e-6 l=10.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 500 520 0 0 {name=l99 lab=t5}
C {lab_pin.sym} 500 580 0 0 {name=l100 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 700 550 0 0 {name=C19 model=cap_cmim w=10.6e-6 l=10.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 700 520 0 0 {name=l101 lab=t7}
C {lab_pin.sym} 700 580 0 0 {name=l102 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 900 550 0 0 {name=C20 model=cap_cmim w=10.6e-6 l=10.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 520 0 0 {name=l103 lab=t9}
C {lab_pin.sym} 900 580 0 0 {name=l104 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1100 550 0 0 {name=C21 model=cap_cmim w=10.6e-6 l=10.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1100 520 0 0 {name=l105 lab=t11}
C {lab_pin.sym} 1100 580 0 0 {name=l106 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1300 550 0 0 {name=C22 model=cap_cmim w=10.6e-6 l=10.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1300 520 0 0 {name=l107 lab=t13}
C {lab_pin.sym} 1300 580 0 0 {name=l108 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1500 550 0 0 {name=C23 model=cap_cmim w=10.6e-6 l=10.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 520 0 0 {name=l109 lab=t15}
C {lab_pin.sym} 1500 580 0 0 {name=l110 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1700 550 0 0 {name=C24 model=cap_cmim w=10.6e-6 l=10.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1700 520 0 0 {name=l111 lab=t17}
C {lab_pin.sym} 1700 580 0 0 {name=l112 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1900 550 0 0 {name=C25 model=cap_cmim w=10.6e-6 l=10.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1900 520 0 0 {name=l113 lab=t19}
C {lab_pin.sym} 1900 580 0 0 {name=l114 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2100 550 0 0 {name=C26 model=cap_cmim w=10.6e-6 l=10.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2100 520 0 0 {name=l115 lab=t21}
C {lab_pin.sym} 2100 580 0 0 {name=l116 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2300 550 0 0 {name=C27 model=cap_cmim w=10.6e-6 l=10.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2300 520 0 0 {name=l117 lab=t23}
C {lab_pin.sym} 2300 580 0 0 {name=l118 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2500 550 0 0 {name=C28 model=cap_cmim w=10.6e-6 l=10.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2500 520 0 0 {name=l119 lab=t25}
C {lab_pin.sym} 2500 580 0 0 {name=l120 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2700 550 0 0 {name=C29 model=cap_cmim w=10.6e-6 l=10.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2700 520 0 0 {name=l121 lab=t27}
C {lab_pin.sym} 2700 580 0 0 {name=l122 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2900 550 0 0 {name=C30 model=cap_cmim w=10.6e-6 l=10.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2900 520 0 0 {name=l123 lab=t29}
C {lab_pin.sym} 2900 580 0 0 {name=l124 lab=vss}
C {sg13g2_pr/rsil.sym} 100 750 0 0 {name=R31 w=1e-6 l=228.6e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 720 0 0 {name=l125 lab=s1}
C {lab_pin.sym} 100 780 0 0 {name=l126 lab=t1}
C {sg13g2_pr/rsil.sym} 300 750 0 0 {name=R32 w=1e-6 l=190.0e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 720 0 0 {name=l127 lab=s3}
C {lab_pin.sym} 300 780 0 0 {name=l128 lab=t3}
C {sg13g2_pr/rsil.sym} 500 750 0 0 {name=R33 w=1e-6 l=157.3e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 720 0 0 {name=l129 lab=s5}
C {lab_pin.sym} 500 780 0 0 {name=l130 lab=t5}
C {sg13g2_pr/rsil.sym} 700 750 0 0 {name=R34 w=1e-6 l=130.6e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 720 0 0 {name=l131 lab=s7}
C {lab_pin.sym} 700 780 0 0 {name=l132 lab=t7}
C {sg13g2_pr/rsil.sym} 900 750 0 0 {name=R35 w=1e-6 l=109.7e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 720 0 0 {name=l133 lab=s9}
C {lab_pin.sym} 900 780 0 0 {name=l134 lab=t9}
C {sg13g2_pr/rsil.sym} 1100 750 0 0 {name=R36 w=1e-6 l=94.9e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1100 720 0 0 {name=l135 lab=s11}
C {lab_pin.sym} 1100 780 0 0 {name=l136 lab=t11}
C {sg13g2_pr/rsil.sym} 1300 750 0 0 {name=R37 w=1e-6 l=86.0e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 720 0 0 {name=l137 lab=s13}
C {lab_pin.sym} 1300 780 0 0 {name=l138 lab=t13}
C {sg13g2_pr/rsil.sym} 1500 750 0 0 {name=R38 w=1e-6 l=83.0e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 720 0 0 {name=l139 lab=s15}
C {lab_pin.sym} 1500 780 0 0 {name=l140 lab=t15}
C {sg13g2_pr/rsil.sym} 1700 750 0 0 {name=R39 w=1e-6 l=86.0e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1700 720 0 0 {name=l141 lab=s17}
C {lab_pin.sym} 1700 780 0 0 {name=l142 lab=t17}
C {sg13g2_pr/rsil.sym} 1900 750 0 0 {name=R40 w=1e-6 l=94.9e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1900 720 0 0 {name=l143 lab=s19}
C {lab_pin.sym} 1900 780 0 0 {name=l144 lab=t19}
C {sg13g2_pr/rsil.sym} 2100 750 0 0 {name=R41 w=1e-6 l=109.7e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 720 0 0 {name=l145 lab=s21}
C {lab_pin.sym} 2100 780 0 0 {name=l146 lab=t21}
C {sg13g2_pr/rsil.sym} 2300 750 0 0 {name=R42 w=1e-6 l=130.6e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2300 720 0 0 {name=l147 lab=s23}
C {lab_pin.sym} 2300 780 0 0 {name=l148 lab=t23}
C {sg13g2_pr/rsil.sym} 2500 750 0 0 {name=R43 w=1e-6 l=157.3e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2500 720 0 0 {name=l149 lab=s25}
C {lab_pin.sym} 2500 780 0 0 {name=l150 lab=t25}
C {sg13g2_pr/rsil.sym} 2700 750 0 0 {name=R44 w=1e-6 l=190.0e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2700 720 0 0 {name=l151 lab=s27}
C {lab_pin.sym} 2700 780 0 0 {name=l152 lab=t27}
C {sg13g2_pr/rsil.sym} 2900 750 0 0 {name=R45 w=1e-6 l=228.6e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2900 720 0 0 {name=l153 lab=s29}
C {lab_pin.sym} 2900 780 0 0 {name=l154 lab=t29}
