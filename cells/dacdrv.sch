v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -1400 -1600 0 0 {name=p1 lab=clk}
C {ipin.sym} -1400 -1560 0 0 {name=p2 lab=pd}
C {ipin.sym} -1400 -1520 0 0 {name=p3 lab=tst}
C {ipin.sym} -1400 -1480 0 0 {name=p4 lab=sel0}
C {ipin.sym} -1400 -1440 0 0 {name=p5 lab=sel1}
C {ipin.sym} -1400 -1400 0 0 {name=p6 lab=sel2}
C {ipin.sym} -1400 -1360 0 0 {name=p7 lab=sel3}
C {ipin.sym} -1400 -1320 0 0 {name=p8 lab=sel4}
C {ipin.sym} -1400 -1280 0 0 {name=p9 lab=sel5}
C {ipin.sym} -1400 -1240 0 0 {name=p10 lab=sel6}
C {ipin.sym} -1400 -1200 0 0 {name=p11 lab=sel7}
C {ipin.sym} -1400 -1160 0 0 {name=p12 lab=sel8}
C {ipin.sym} -1400 -1120 0 0 {name=p13 lab=sel9}
C {ipin.sym} -1400 -1080 0 0 {name=p14 lab=sel10}
C {ipin.sym} -1400 -1040 0 0 {name=p15 lab=sel11}
C {ipin.sym} -1400 -1000 0 0 {name=p16 lab=sel12}
C {ipin.sym} -1400 -960 0 0 {name=p17 lab=sel13}
C {ipin.sym} -1400 -920 0 0 {name=p18 lab=sel14}
C {ipin.sym} -1400 -880 0 0 {name=p19 lab=sel15}
C {ipin.sym} -1400 -840 0 0 {name=p20 lab=c0}
C {ipin.sym} -1400 -800 0 0 {name=p21 lab=c1}
C {ipin.sym} -1400 -760 0 0 {name=p22 lab=c2}
C {ipin.sym} -1400 -720 0 0 {name=p23 lab=c3}
C {ipin.sym} -1400 -680 0 0 {name=p24 lab=c4}
C {ipin.sym} -1400 -640 0 0 {name=p25 lab=c5}
C {ipin.sym} -1400 -600 0 0 {name=p26 lab=c6}
C {ipin.sym} -1400 -560 0 0 {name=p27 lab=c7}
C {ipin.sym} -1400 -520 0 0 {name=p28 lab=c8}
C {ipin.sym} -1400 -480 0 0 {name=p29 lab=c9}
C {ipin.sym} -1400 -440 0 0 {name=p30 lab=c10}
C {ipin.sym} -1400 -400 0 0 {name=p31 lab=c11}
C {ipin.sym} -1400 -360 0 0 {name=p32 lab=c12}
C {ipin.sym} -1400 -320 0 0 {name=p33 lab=c13}
C {ipin.sym} -1400 -280 0 0 {name=p34 lab=c14}
C {opin.sym} -1400 -240 0 0 {name=p35 lab=clkg}
C {opin.sym} -1200 -1600 0 0 {name=p36 lab=pdb}
C {opin.sym} -1200 -1560 0 0 {name=p37 lab=d0}
C {opin.sym} -1200 -1520 0 0 {name=p38 lab=d1}
C {opin.sym} -1200 -1480 0 0 {name=p39 lab=d2}
C {opin.sym} -1200 -1440 0 0 {name=p40 lab=d3}
C {opin.sym} -1200 -1400 0 0 {name=p41 lab=d4}
C {opin.sym} -1200 -1360 0 0 {name=p42 lab=d5}
C {opin.sym} -1200 -1320 0 0 {name=p43 lab=d6}
C {opin.sym} -1200 -1280 0 0 {name=p44 lab=d7}
C {opin.sym} -1200 -1240 0 0 {name=p45 lab=d8}
C {opin.sym} -1200 -1200 0 0 {name=p46 lab=d9}
C {opin.sym} -1200 -1160 0 0 {name=p47 lab=d10}
C {opin.sym} -1200 -1120 0 0 {name=p48 lab=d11}
C {opin.sym} -1200 -1080 0 0 {name=p49 lab=d12}
C {opin.sym} -1200 -1040 0 0 {name=p50 lab=d13}
C {opin.sym} -1200 -1000 0 0 {name=p51 lab=d14}
C {opin.sym} -1200 -960 0 0 {name=p52 lab=d15}
C {opin.sym} -1200 -920 0 0 {name=p53 lab=e0}
C {opin.sym} -1200 -880 0 0 {name=p54 lab=e1}
C {opin.sym} -1200 -840 0 0 {name=p55 lab=e2}
C {opin.sym} -1200 -800 0 0 {name=p56 lab=e3}
C {opin.sym} -1200 -760 0 0 {name=p57 lab=e4}
C {opin.sym} -1200 -720 0 0 {name=p58 lab=e5}
C {opin.sym} -1200 -680 0 0 {name=p59 lab=e6}
C {opin.sym} -1200 -640 0 0 {name=p60 lab=e7}
C {opin.sym} -1200 -600 0 0 {name=p61 lab=e8}
C {opin.sym} -1200 -560 0 0 {name=p62 lab=e9}
C {opin.sym} -1200 -520 0 0 {name=p63 lab=e10}
C {opin.sym} -1200 -480 0 0 {name=p64 lab=e11}
C {opin.sym} -1200 -440 0 0 {name=p65 lab=e12}
C {opin.sym} -1200 -400 0 0 {name=p66 lab=e13}
C {opin.sym} -1200 -360 0 0 {name=p67 lab=e14}
C {iopin.sym} -1200 -320 0 0 {name=p68 lab=vdd}
C {iopin.sym} -1200 -280 0 0 {name=p69 lab=vss}
T {delay clk for the gate} -800 -1680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 -1600 0 0 {name=M1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -780 -1630 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -820 -1600 0 0 {name=l2 lab=clk}
C {lab_pin.sym} -780 -1570 0 0 {name=l3 lab=clkb}
C {lab_pin.sym} -780 -1600 0 0 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 -1500 0 0 {name=M2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -780 -1530 0 0 {name=l5 lab=clkb}
C {lab_pin.sym} -820 -1500 0 0 {name=l6 lab=clk}
C {lab_pin.sym} -780 -1470 0 0 {name=l7 lab=vss}
C {lab_pin.sym} -780 -1500 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -560 -1600 0 0 {name=M3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -540 -1630 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} -580 -1600 0 0 {name=l10 lab=clkb}
C {lab_pin.sym} -540 -1570 0 0 {name=l11 lab=clkd}
C {lab_pin.sym} -540 -1600 0 0 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -560 -1500 0 0 {name=M4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -540 -1530 0 0 {name=l13 lab=clkd}
C {lab_pin.sym} -580 -1500 0 0 {name=l14 lab=clkb}
C {lab_pin.sym} -540 -1470 0 0 {name=l15 lab=vss}
C {lab_pin.sym} -540 -1500 0 0 {name=l16 lab=vss}
T {minimum, these toggle in power-down} -750 -1650 0 0 0.2 0.2 {}
T {open the pd latch only while clk and clkd are low} -320 -1680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -320 -1600 0 0 {name=M5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -300 -1630 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} -340 -1600 0 0 {name=l18 lab=clk}
C {lab_pin.sym} -300 -1570 0 0 {name=l19 lab=lt_p}
C {lab_pin.sym} -300 -1600 0 0 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -320 -1500 0 0 {name=M6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -300 -1530 0 0 {name=l21 lab=lt_p}
C {lab_pin.sym} -340 -1500 0 0 {name=l22 lab=clkd}
C {lab_pin.sym} -300 -1470 0 0 {name=l23 lab=lt}
C {lab_pin.sym} -300 -1500 0 0 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -320 -1400 0 0 {name=M7 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -300 -1430 0 0 {name=l25 lab=lt}
C {lab_pin.sym} -340 -1400 0 0 {name=l26 lab=clk}
C {lab_pin.sym} -300 -1370 0 0 {name=l27 lab=vss}
C {lab_pin.sym} -300 -1400 0 0 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -1400 0 0 {name=M8 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 -1430 0 0 {name=l29 lab=lt}
C {lab_pin.sym} -220 -1400 0 0 {name=l30 lab=clkd}
C {lab_pin.sym} -180 -1370 0 0 {name=l31 lab=vss}
C {lab_pin.sym} -180 -1400 0 0 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -80 -1600 0 0 {name=M9 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -60 -1630 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} -100 -1600 0 0 {name=l34 lab=lt}
C {lab_pin.sym} -60 -1570 0 0 {name=l35 lab=ltb}
C {lab_pin.sym} -60 -1600 0 0 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -80 -1500 0 0 {name=M10 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -60 -1530 0 0 {name=l37 lab=ltb}
C {lab_pin.sym} -100 -1500 0 0 {name=l38 lab=lt}
C {lab_pin.sym} -60 -1470 0 0 {name=l39 lab=vss}
C {lab_pin.sym} -60 -1500 0 0 {name=l40 lab=vss}
T {minimum} -270 -1650 0 0 0.2 0.2 {}
T {latch pd} 160 -1680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 -1600 0 0 {name=M11 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 -1630 0 0 {name=l41 lab=pd}
C {lab_pin.sym} 140 -1600 0 0 {name=l42 lab=lt}
C {lab_pin.sym} 180 -1570 0 0 {name=l43 lab=gx}
C {lab_pin.sym} 180 -1600 0 0 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -1500 0 0 {name=M12 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -1530 0 0 {name=l45 lab=pd}
C {lab_pin.sym} 140 -1500 0 0 {name=l46 lab=ltb}
C {lab_pin.sym} 180 -1470 0 0 {name=l47 lab=gx}
C {lab_pin.sym} 180 -1500 0 0 {name=l48 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -1600 0 0 {name=M13 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -1630 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 380 -1600 0 0 {name=l50 lab=gx}
C {lab_pin.sym} 420 -1570 0 0 {name=l51 lab=en}
C {lab_pin.sym} 420 -1600 0 0 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -1500 0 0 {name=M14 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -1530 0 0 {name=l53 lab=en}
C {lab_pin.sym} 380 -1500 0 0 {name=l54 lab=gx}
C {lab_pin.sym} 420 -1470 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 420 -1500 0 0 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 -1600 0 0 {name=M15 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 -1630 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 620 -1600 0 0 {name=l58 lab=en}
C {lab_pin.sym} 660 -1570 0 0 {name=l59 lab=gq}
C {lab_pin.sym} 660 -1600 0 0 {name=l60 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 -1500 0 0 {name=M16 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 -1530 0 0 {name=l61 lab=gq}
C {lab_pin.sym} 620 -1500 0 0 {name=l62 lab=en}
C {lab_pin.sym} 660 -1470 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 660 -1500 0 0 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 -1600 0 0 {name=M17 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 -1630 0 0 {name=l65 lab=gq}
C {lab_pin.sym} 860 -1600 0 0 {name=l66 lab=ltb}
C {lab_pin.sym} 900 -1570 0 0 {name=l67 lab=gx}
C {lab_pin.sym} 900 -1600 0 0 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 -1500 0 0 {name=M18 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 900 -1530 0 0 {name=l69 lab=gq}
C {lab_pin.sym} 860 -1500 0 0 {name=l70 lab=lt}
C {lab_pin.sym} 900 -1470 0 0 {name=l71 lab=gx}
C {lab_pin.sym} 900 -1500 0 0 {name=l72 lab=vdd}
T {minimum} 210 -1650 0 0 0.2 0.2 {}
T {gate the delayed clock} 1120 -1680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 -1600 0 0 {name=M19 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 -1630 0 0 {name=l73 lab=vdd}
C {lab_pin.sym} 1100 -1600 0 0 {name=l74 lab=clkd}
C {lab_pin.sym} 1140 -1570 0 0 {name=l75 lab=gn}
C {lab_pin.sym} 1140 -1600 0 0 {name=l76 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 -1600 0 0 {name=M20 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 -1630 0 0 {name=l77 lab=vdd}
C {lab_pin.sym} 1220 -1600 0 0 {name=l78 lab=en}
C {lab_pin.sym} 1260 -1570 0 0 {name=l79 lab=gn}
C {lab_pin.sym} 1260 -1600 0 0 {name=l80 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 -1500 0 0 {name=M21 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 -1530 0 0 {name=l81 lab=gn}
C {lab_pin.sym} 1100 -1500 0 0 {name=l82 lab=clkd}
C {lab_pin.sym} 1140 -1470 0 0 {name=l83 lab=gn_n}
C {lab_pin.sym} 1140 -1500 0 0 {name=l84 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 -1400 0 0 {name=M22 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 -1430 0 0 {name=l85 lab=gn_n}
C {lab_pin.sym} 1100 -1400 0 0 {name=l86 lab=en}
C {lab_pin.sym} 1140 -1370 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 1140 -1400 0 0 {name=l88 lab=vss}
T {series pair at 1.5 times minimum} 1170 -1650 0 0 0.2 0.2 {}
T {The gate opens on clkd, two inverters after the pd latch has closed on clk, and closes before the latch reopens. A pd edge near either clock edge therefore passes a whole pulse or none.} -800 -1760 0 0 0.2 0.2 {}
T {buffer the gated clock} -800 -1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 -1100 0 0 {name=M23 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -780 -1130 0 0 {name=l89 lab=vdd}
C {lab_pin.sym} -820 -1100 0 0 {name=l90 lab=gn}
C {lab_pin.sym} -780 -1070 0 0 {name=l91 lab=ck}
C {lab_pin.sym} -780 -1100 0 0 {name=l92 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 -1000 0 0 {name=M24 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -780 -1030 0 0 {name=l93 lab=ck}
C {lab_pin.sym} -820 -1000 0 0 {name=l94 lab=gn}
C {lab_pin.sym} -780 -970 0 0 {name=l95 lab=vss}
C {lab_pin.sym} -780 -1000 0 0 {name=l96 lab=vss}
T {latch clocks, 32 gates and 15 fF} -750 -1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -560 -1100 0 0 {name=M25 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -540 -1130 0 0 {name=l97 lab=vdd}
C {lab_pin.sym} -580 -1100 0 0 {name=l98 lab=ck}
C {lab_pin.sym} -540 -1070 0 0 {name=l99 lab=ckb}
C {lab_pin.sym} -540 -1100 0 0 {name=l100 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -560 -1000 0 0 {name=M26 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -540 -1030 0 0 {name=l101 lab=ckb}
C {lab_pin.sym} -580 -1000 0 0 {name=l102 lab=ck}
C {lab_pin.sym} -540 -970 0 0 {name=l103 lab=vss}
C {lab_pin.sym} -540 -1000 0 0 {name=l104 lab=vss}
T {as above} -510 -1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -320 -1100 0 0 {name=M27 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -300 -1130 0 0 {name=l105 lab=vdd}
C {lab_pin.sym} -340 -1100 0 0 {name=l106 lab=ck}
C {lab_pin.sym} -300 -1070 0 0 {name=l107 lab=clkgn}
C {lab_pin.sym} -300 -1100 0 0 {name=l108 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -320 -1000 0 0 {name=M28 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -300 -1030 0 0 {name=l109 lab=clkgn}
C {lab_pin.sym} -340 -1000 0 0 {name=l110 lab=ck}
C {lab_pin.sym} -300 -970 0 0 {name=l111 lab=vss}
C {lab_pin.sym} -300 -1000 0 0 {name=l112 lab=vss}
T {taper 1:4} -270 -1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -80 -1100 0 0 {name=M29 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -60 -1130 0 0 {name=l113 lab=vdd}
C {lab_pin.sym} -100 -1100 0 0 {name=l114 lab=clkgn}
C {lab_pin.sym} -60 -1070 0 0 {name=l115 lab=clkg}
C {lab_pin.sym} -60 -1100 0 0 {name=l116 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -80 -1000 0 0 {name=M30 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -60 -1030 0 0 {name=l117 lab=clkg}
C {lab_pin.sym} -100 -1000 0 0 {name=l118 lab=clkgn}
C {lab_pin.sym} -60 -970 0 0 {name=l119 lab=vss}
C {lab_pin.sym} -60 -1000 0 0 {name=l120 lab=vss}
T {300 fF of comparator clock and wire} -30 -1150 0 0 0.2 0.2 {}
T {buffer pdb} 400 -1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -1100 0 0 {name=M31 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -1130 0 0 {name=l121 lab=vdd}
C {lab_pin.sym} 380 -1100 0 0 {name=l122 lab=pd}
C {lab_pin.sym} 420 -1070 0 0 {name=l123 lab=pdx}
C {lab_pin.sym} 420 -1100 0 0 {name=l124 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -1000 0 0 {name=M32 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -1030 0 0 {name=l125 lab=pdx}
C {lab_pin.sym} 380 -1000 0 0 {name=l126 lab=pd}
C {lab_pin.sym} 420 -970 0 0 {name=l127 lab=vss}
C {lab_pin.sym} 420 -1000 0 0 {name=l128 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 -1100 0 0 {name=M33 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 -1130 0 0 {name=l129 lab=vdd}
C {lab_pin.sym} 620 -1100 0 0 {name=l130 lab=pdx}
C {lab_pin.sym} 660 -1070 0 0 {name=l131 lab=pdy}
C {lab_pin.sym} 660 -1100 0 0 {name=l132 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 -1000 0 0 {name=M34 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 -1030 0 0 {name=l133 lab=pdy}
C {lab_pin.sym} 620 -1000 0 0 {name=l134 lab=pdx}
C {lab_pin.sym} 660 -970 0 0 {name=l135 lab=vss}
C {lab_pin.sym} 660 -1000 0 0 {name=l136 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 -1100 0 0 {name=M35 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 900 -1130 0 0 {name=l137 lab=vdd}
C {lab_pin.sym} 860 -1100 0 0 {name=l138 lab=pdy}
C {lab_pin.sym} 900 -1070 0 0 {name=l139 lab=pdb}
C {lab_pin.sym} 900 -1100 0 0 {name=l140 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 -1000 0 0 {name=M36 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 -1030 0 0 {name=l141 lab=pdb}
C {lab_pin.sym} 860 -1000 0 0 {name=l142 lab=pdy}
C {lab_pin.sym} 900 -970 0 0 {name=l143 lab=vss}
C {lab_pin.sym} 900 -1000 0 0 {name=l144 lab=vss}
T {taper 1:2:6 into 150 fF} 450 -1150 0 0 0.2 0.2 {}
T {pass the test bit to the test unit} 1120 -1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 -1100 0 0 {name=M37 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 -1130 0 0 {name=l145 lab=vdd}
C {lab_pin.sym} 1100 -1100 0 0 {name=l146 lab=sel15}
C {lab_pin.sym} 1140 -1070 0 0 {name=l147 lab=sel15b}
C {lab_pin.sym} 1140 -1100 0 0 {name=l148 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 -1000 0 0 {name=M38 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 -1030 0 0 {name=l149 lab=sel15b}
C {lab_pin.sym} 1100 -1000 0 0 {name=l150 lab=sel15}
C {lab_pin.sym} 1140 -970 0 0 {name=l151 lab=vss}
C {lab_pin.sym} 1140 -1000 0 0 {name=l152 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 -1100 0 0 {name=M39 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 -1130 0 0 {name=l153 lab=t}
C {lab_pin.sym} 1340 -1100 0 0 {name=l154 lab=sel15}
C {lab_pin.sym} 1380 -1070 0 0 {name=l155 lab=d15}
C {lab_pin.sym} 1380 -1100 0 0 {name=l156 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 -1000 0 0 {name=M40 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 -1030 0 0 {name=l157 lab=t}
C {lab_pin.sym} 1340 -1000 0 0 {name=l158 lab=sel15b}
C {lab_pin.sym} 1380 -970 0 0 {name=l159 lab=d15}
C {lab_pin.sym} 1380 -1000 0 0 {name=l160 lab=vdd}
T {as in every mux} 1170 -1150 0 0 0.2 0.2 {}
T {Exactly one select must be high. With none, d15 floats, and with two, the code bits fight on d15.} 1120 -800 0 0 0.2 0.2 {}
T {clkg carries its 60 fF of wire here, so a parent adds only the comparator clock inputs.} -800 -800 0 0 0.2 0.2 {}
T {wire loads} -800 -730 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -800 -650 0 0 {name=C1 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} -800 -680 0 0 {name=l161 lab=clkd}
C {lab_pin.sym} -800 -620 0 0 {name=l162 lab=vss}
C {sg13g2_pr/cap_cpara.sym} -680 -650 0 0 {name=C2 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} -680 -680 0 0 {name=l163 lab=lt}
C {lab_pin.sym} -680 -620 0 0 {name=l164 lab=vss}
C {sg13g2_pr/cap_cpara.sym} -560 -650 0 0 {name=C3 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} -560 -680 0 0 {name=l165 lab=ltb}
C {lab_pin.sym} -560 -620 0 0 {name=l166 lab=vss}
C {sg13g2_pr/cap_cpara.sym} -440 -650 0 0 {name=C4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} -440 -680 0 0 {name=l167 lab=gn}
C {lab_pin.sym} -440 -620 0 0 {name=l168 lab=vss}
C {sg13g2_pr/cap_cpara.sym} -320 -650 0 0 {name=C5 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} -320 -680 0 0 {name=l169 lab=ck}
C {lab_pin.sym} -320 -620 0 0 {name=l170 lab=vss}
C {sg13g2_pr/cap_cpara.sym} -200 -650 0 0 {name=C6 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} -200 -680 0 0 {name=l171 lab=ckb}
C {lab_pin.sym} -200 -620 0 0 {name=l172 lab=vss}
C {sg13g2_pr/cap_cpara.sym} -80 -650 0 0 {name=C7 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} -80 -680 0 0 {name=l173 lab=clkgn}
C {lab_pin.sym} -80 -620 0 0 {name=l174 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 40 -650 0 0 {name=C8 model=cparasitic C=60f spiceprefix=X}
C {lab_pin.sym} 40 -680 0 0 {name=l175 lab=clkg}
C {lab_pin.sym} 40 -620 0 0 {name=l176 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 160 -650 0 0 {name=C9 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 160 -680 0 0 {name=l177 lab=t}
C {lab_pin.sym} 160 -620 0 0 {name=l178 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 280 -650 0 0 {name=C10 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 280 -680 0 0 {name=l179 lab=d15}
C {lab_pin.sym} 280 -620 0 0 {name=l180 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 400 -650 0 0 {name=C11 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 400 -680 0 0 {name=l181 lab=pdb}
C {lab_pin.sym} 400 -620 0 0 {name=l182 lab=vss}
T {latch the code and the test bit} -800 -450 0 0 0.2 0.2 {}
C {dacdrv_latch.sym} -800 -350 0 0 {name=xl0}
C {lab_pin.sym} -880 -390 0 0 {name=l183 lab=c0}
C {lab_pin.sym} -880 -370 0 0 {name=l184 lab=ck}
C {lab_pin.sym} -880 -350 0 0 {name=l185 lab=ckb}
C {lab_pin.sym} -720 -390 0 0 {name=l186 lab=e0}
C {lab_pin.sym} -880 -330 0 0 {name=l187 lab=vdd}
C {lab_pin.sym} -880 -310 0 0 {name=l188 lab=vss}
C {dacdrv_latch.sym} -500 -350 0 0 {name=xl1}
C {lab_pin.sym} -580 -390 0 0 {name=l189 lab=c1}
C {lab_pin.sym} -580 -370 0 0 {name=l190 lab=ck}
C {lab_pin.sym} -580 -350 0 0 {name=l191 lab=ckb}
C {lab_pin.sym} -420 -390 0 0 {name=l192 lab=e1}
C {lab_pin.sym} -580 -330 0 0 {name=l193 lab=vdd}
C {lab_pin.sym} -580 -310 0 0 {name=l194 lab=vss}
C {dacdrv_latch.sym} -200 -350 0 0 {name=xl2}
C {lab_pin.sym} -280 -390 0 0 {name=l195 lab=c2}
C {lab_pin.sym} -280 -370 0 0 {name=l196 lab=ck}
C {lab_pin.sym} -280 -350 0 0 {name=l197 lab=ckb}
C {lab_pin.sym} -120 -390 0 0 {name=l198 lab=e2}
C {lab_pin.sym} -280 -330 0 0 {name=l199 lab=vdd}
C {lab_pin.sym} -280 -310 0 0 {name=l200 lab=vss}
C {dacdrv_latch.sym} 100 -350 0 0 {name=xl3}
C {lab_pin.sym} 20 -390 0 0 {name=l201 lab=c3}
C {lab_pin.sym} 20 -370 0 0 {name=l202 lab=ck}
C {lab_pin.sym} 20 -350 0 0 {name=l203 lab=ckb}
C {lab_pin.sym} 180 -390 0 0 {name=l204 lab=e3}
C {lab_pin.sym} 20 -330 0 0 {name=l205 lab=vdd}
C {lab_pin.sym} 20 -310 0 0 {name=l206 lab=vss}
C {dacdrv_latch.sym} 400 -350 0 0 {name=xl4}
C {lab_pin.sym} 320 -390 0 0 {name=l207 lab=c4}
C {lab_pin.sym} 320 -370 0 0 {name=l208 lab=ck}
C {lab_pin.sym} 320 -350 0 0 {name=l209 lab=ckb}
C {lab_pin.sym} 480 -390 0 0 {name=l210 lab=e4}
C {lab_pin.sym} 320 -330 0 0 {name=l211 lab=vdd}
C {lab_pin.sym} 320 -310 0 0 {name=l212 lab=vss}
C {dacdrv_latch.sym} 700 -350 0 0 {name=xl5}
C {lab_pin.sym} 620 -390 0 0 {name=l213 lab=c5}
C {lab_pin.sym} 620 -370 0 0 {name=l214 lab=ck}
C {lab_pin.sym} 620 -350 0 0 {name=l215 lab=ckb}
C {lab_pin.sym} 780 -390 0 0 {name=l216 lab=e5}
C {lab_pin.sym} 620 -330 0 0 {name=l217 lab=vdd}
C {lab_pin.sym} 620 -310 0 0 {name=l218 lab=vss}
C {dacdrv_latch.sym} 1000 -350 0 0 {name=xl6}
C {lab_pin.sym} 920 -390 0 0 {name=l219 lab=c6}
C {lab_pin.sym} 920 -370 0 0 {name=l220 lab=ck}
C {lab_pin.sym} 920 -350 0 0 {name=l221 lab=ckb}
C {lab_pin.sym} 1080 -390 0 0 {name=l222 lab=e6}
C {lab_pin.sym} 920 -330 0 0 {name=l223 lab=vdd}
C {lab_pin.sym} 920 -310 0 0 {name=l224 lab=vss}
C {dacdrv_latch.sym} 1300 -350 0 0 {name=xl7}
C {lab_pin.sym} 1220 -390 0 0 {name=l225 lab=c7}
C {lab_pin.sym} 1220 -370 0 0 {name=l226 lab=ck}
C {lab_pin.sym} 1220 -350 0 0 {name=l227 lab=ckb}
C {lab_pin.sym} 1380 -390 0 0 {name=l228 lab=e7}
C {lab_pin.sym} 1220 -330 0 0 {name=l229 lab=vdd}
C {lab_pin.sym} 1220 -310 0 0 {name=l230 lab=vss}
C {dacdrv_latch.sym} -800 -50 0 0 {name=xl8}
C {lab_pin.sym} -880 -90 0 0 {name=l231 lab=c8}
C {lab_pin.sym} -880 -70 0 0 {name=l232 lab=ck}
C {lab_pin.sym} -880 -50 0 0 {name=l233 lab=ckb}
C {lab_pin.sym} -720 -90 0 0 {name=l234 lab=e8}
C {lab_pin.sym} -880 -30 0 0 {name=l235 lab=vdd}
C {lab_pin.sym} -880 -10 0 0 {name=l236 lab=vss}
C {dacdrv_latch.sym} -500 -50 0 0 {name=xl9}
C {lab_pin.sym} -580 -90 0 0 {name=l237 lab=c9}
C {lab_pin.sym} -580 -70 0 0 {name=l238 lab=ck}
C {lab_pin.sym} -580 -50 0 0 {name=l239 lab=ckb}
C {lab_pin.sym} -420 -90 0 0 {name=l240 lab=e9}
C {lab_pin.sym} -580 -30 0 0 {name=l241 lab=vdd}
C {lab_pin.sym} -580 -10 0 0 {name=l242 lab=vss}
C {dacdrv_latch.sym} -200 -50 0 0 {name=xl10}
C {lab_pin.sym} -280 -90 0 0 {name=l243 lab=c10}
C {lab_pin.sym} -280 -70 0 0 {name=l244 lab=ck}
C {lab_pin.sym} -280 -50 0 0 {name=l245 lab=ckb}
C {lab_pin.sym} -120 -90 0 0 {name=l246 lab=e10}
C {lab_pin.sym} -280 -30 0 0 {name=l247 lab=vdd}
C {lab_pin.sym} -280 -10 0 0 {name=l248 lab=vss}
C {dacdrv_latch.sym} 100 -50 0 0 {name=xl11}
C {lab_pin.sym} 20 -90 0 0 {name=l249 lab=c11}
C {lab_pin.sym} 20 -70 0 0 {name=l250 lab=ck}
C {lab_pin.sym} 20 -50 0 0 {name=l251 lab=ckb}
C {lab_pin.sym} 180 -90 0 0 {name=l252 lab=e11}
C {lab_pin.sym} 20 -30 0 0 {name=l253 lab=vdd}
C {lab_pin.sym} 20 -10 0 0 {name=l254 lab=vss}
C {dacdrv_latch.sym} 400 -50 0 0 {name=xl12}
C {lab_pin.sym} 320 -90 0 0 {name=l255 lab=c12}
C {lab_pin.sym} 320 -70 0 0 {name=l256 lab=ck}
C {lab_pin.sym} 320 -50 0 0 {name=l257 lab=ckb}
C {lab_pin.sym} 480 -90 0 0 {name=l258 lab=e12}
C {lab_pin.sym} 320 -30 0 0 {name=l259 lab=vdd}
C {lab_pin.sym} 320 -10 0 0 {name=l260 lab=vss}
C {dacdrv_latch.sym} 700 -50 0 0 {name=xl13}
C {lab_pin.sym} 620 -90 0 0 {name=l261 lab=c13}
C {lab_pin.sym} 620 -70 0 0 {name=l262 lab=ck}
C {lab_pin.sym} 620 -50 0 0 {name=l263 lab=ckb}
C {lab_pin.sym} 780 -90 0 0 {name=l264 lab=e13}
C {lab_pin.sym} 620 -30 0 0 {name=l265 lab=vdd}
C {lab_pin.sym} 620 -10 0 0 {name=l266 lab=vss}
C {dacdrv_latch.sym} 1000 -50 0 0 {name=xl14}
C {lab_pin.sym} 920 -90 0 0 {name=l267 lab=c14}
C {lab_pin.sym} 920 -70 0 0 {name=l268 lab=ck}
C {lab_pin.sym} 920 -50 0 0 {name=l269 lab=ckb}
C {lab_pin.sym} 1080 -90 0 0 {name=l270 lab=e14}
C {lab_pin.sym} 920 -30 0 0 {name=l271 lab=vdd}
C {lab_pin.sym} 920 -10 0 0 {name=l272 lab=vss}
C {dacdrv_latch.sym} 1300 -50 0 0 {name=xl15}
C {lab_pin.sym} 1220 -90 0 0 {name=l273 lab=tstg}
C {lab_pin.sym} 1220 -70 0 0 {name=l274 lab=ck}
C {lab_pin.sym} 1220 -50 0 0 {name=l275 lab=ckb}
C {lab_pin.sym} 1380 -90 0 0 {name=l276 lab=t}
C {lab_pin.sym} 1220 -30 0 0 {name=l277 lab=vdd}
C {lab_pin.sym} 1220 -10 0 0 {name=l278 lab=vss}
T {select the bit of each unit} -800 300 0 0 0.2 0.2 {}
C {dacdrv_mux.sym} -800 400 0 0 {name=xm0}
C {lab_pin.sym} -880 360 0 0 {name=l279 lab=sel0}
C {lab_pin.sym} -880 380 0 0 {name=l280 lab=e0}
C {lab_pin.sym} -880 400 0 0 {name=l281 lab=t}
C {lab_pin.sym} -720 360 0 0 {name=l282 lab=d0}
C {lab_pin.sym} -720 380 0 0 {name=l283 lab=d15}
C {lab_pin.sym} -880 420 0 0 {name=l284 lab=vdd}
C {lab_pin.sym} -880 440 0 0 {name=l285 lab=vss}
C {dacdrv_mux.sym} -500 400 0 0 {name=xm1}
C {lab_pin.sym} -580 360 0 0 {name=l286 lab=sel1}
C {lab_pin.sym} -580 380 0 0 {name=l287 lab=e1}
C {lab_pin.sym} -580 400 0 0 {name=l288 lab=t}
C {lab_pin.sym} -420 360 0 0 {name=l289 lab=d1}
C {lab_pin.sym} -420 380 0 0 {name=l290 lab=d15}
C {lab_pin.sym} -580 420 0 0 {name=l291 lab=vdd}
C {lab_pin.sym} -580 440 0 0 {name=l292 lab=vss}
C {dacdrv_mux.sym} -200 400 0 0 {name=xm2}
C {lab_pin.sym} -280 360 0 0 {name=l293 lab=sel2}
C {lab_pin.sym} -280 380 0 0 {name=l294 lab=e2}
C {lab_pin.sym} -280 400 0 0 {name=l295 lab=t}
C {lab_pin.sym} -120 360 0 0 {name=l296 lab=d2}
C {lab_pin.sym} -120 380 0 0 {name=l297 lab=d15}
C {lab_pin.sym} -280 420 0 0 {name=l298 lab=vdd}
C {lab_pin.sym} -280 440 0 0 {name=l299 lab=vss}
C {dacdrv_mux.sym} 100 400 0 0 {name=xm3}
C {lab_pin.sym} 20 360 0 0 {name=l300 lab=sel3}
C {lab_pin.sym} 20 380 0 0 {name=l301 lab=e3}
C {lab_pin.sym} 20 400 0 0 {name=l302 lab=t}
C {lab_pin.sym} 180 360 0 0 {name=l303 lab=d3}
C {lab_pin.sym} 180 380 0 0 {name=l304 lab=d15}
C {lab_pin.sym} 20 420 0 0 {name=l305 lab=vdd}
C {lab_pin.sym} 20 440 0 0 {name=l306 lab=vss}
C {dacdrv_mux.sym} 400 400 0 0 {name=xm4}
C {lab_pin.sym} 320 360 0 0 {name=l307 lab=sel4}
C {lab_pin.sym} 320 380 0 0 {name=l308 lab=e4}
C {lab_pin.sym} 320 400 0 0 {name=l309 lab=t}
C {lab_pin.sym} 480 360 0 0 {name=l310 lab=d4}
C {lab_pin.sym} 480 380 0 0 {name=l311 lab=d15}
C {lab_pin.sym} 320 420 0 0 {name=l312 lab=vdd}
C {lab_pin.sym} 320 440 0 0 {name=l313 lab=vss}
C {dacdrv_mux.sym} 700 400 0 0 {name=xm5}
C {lab_pin.sym} 620 360 0 0 {name=l314 lab=sel5}
C {lab_pin.sym} 620 380 0 0 {name=l315 lab=e5}
C {lab_pin.sym} 620 400 0 0 {name=l316 lab=t}
C {lab_pin.sym} 780 360 0 0 {name=l317 lab=d5}
C {lab_pin.sym} 780 380 0 0 {name=l318 lab=d15}
C {lab_pin.sym} 620 420 0 0 {name=l319 lab=vdd}
C {lab_pin.sym} 620 440 0 0 {name=l320 lab=vss}
C {dacdrv_mux.sym} 1000 400 0 0 {name=xm6}
C {lab_pin.sym} 920 360 0 0 {name=l321 lab=sel6}
C {lab_pin.sym} 920 380 0 0 {name=l322 lab=e6}
C {lab_pin.sym} 920 400 0 0 {name=l323 lab=t}
C {lab_pin.sym} 1080 360 0 0 {name=l324 lab=d6}
C {lab_pin.sym} 1080 380 0 0 {name=l325 lab=d15}
C {lab_pin.sym} 920 420 0 0 {name=l326 lab=vdd}
C {lab_pin.sym} 920 440 0 0 {name=l327 lab=vss}
C {dacdrv_mux.sym} 1300 400 0 0 {name=xm7}
C {lab_pin.sym} 1220 360 0 0 {name=l328 lab=sel7}
C {lab_pin.sym} 1220 380 0 0 {name=l329 lab=e7}
C {lab_pin.sym} 1220 400 0 0 {name=l330 lab=t}
C {lab_pin.sym} 1380 360 0 0 {name=l331 lab=d7}
C {lab_pin.sym} 1380 380 0 0 {name=l332 lab=d15}
C {lab_pin.sym} 1220 420 0 0 {name=l333 lab=vdd}
C {lab_pin.sym} 1220 440 0 0 {name=l334 lab=vss}
C {dacdrv_mux.sym} -800 700 0 0 {name=xm8}
C {lab_pin.sym} -880 660 0 0 {name=l335 lab=sel8}
C {lab_pin.sym} -880 680 0 0 {name=l336 lab=e8}
C {lab_pin.sym} -880 700 0 0 {name=l337 lab=t}
C {lab_pin.sym} -720 660 0 0 {name=l338 lab=d8}
C {lab_pin.sym} -720 680 0 0 {name=l339 lab=d15}
C {lab_pin.sym} -880 720 0 0 {name=l340 lab=vdd}
C {lab_pin.sym} -880 740 0 0 {name=l341 lab=vss}
C {dacdrv_mux.sym} -500 700 0 0 {name=xm9}
C {lab_pin.sym} -580 660 0 0 {name=l342 lab=sel9}
C {lab_pin.sym} -580 680 0 0 {name=l343 lab=e9}
C {lab_pin.sym} -580 700 0 0 {name=l344 lab=t}
C {lab_pin.sym} -420 660 0 0 {name=l345 lab=d9}
C {lab_pin.sym} -420 680 0 0 {name=l346 lab=d15}
C {lab_pin.sym} -580 720 0 0 {name=l347 lab=vdd}
C {lab_pin.sym} -580 740 0 0 {name=l348 lab=vss}
C {dacdrv_mux.sym} -200 700 0 0 {name=xm10}
C {lab_pin.sym} -280 660 0 0 {name=l349 lab=sel10}
C {lab_pin.sym} -280 680 0 0 {name=l350 lab=e10}
C {lab_pin.sym} -280 700 0 0 {name=l351 lab=t}
C {lab_pin.sym} -120 660 0 0 {name=l352 lab=d10}
C {lab_pin.sym} -120 680 0 0 {name=l353 lab=d15}
C {lab_pin.sym} -280 720 0 0 {name=l354 lab=vdd}
C {lab_pin.sym} -280 740 0 0 {name=l355 lab=vss}
C {dacdrv_mux.sym} 100 700 0 0 {name=xm11}
C {lab_pin.sym} 20 660 0 0 {name=l356 lab=sel11}
C {lab_pin.sym} 20 680 0 0 {name=l357 lab=e11}
C {lab_pin.sym} 20 700 0 0 {name=l358 lab=t}
C {lab_pin.sym} 180 660 0 0 {name=l359 lab=d11}
C {lab_pin.sym} 180 680 0 0 {name=l360 lab=d15}
C {lab_pin.sym} 20 720 0 0 {name=l361 lab=vdd}
C {lab_pin.sym} 20 740 0 0 {name=l362 lab=vss}
C {dacdrv_mux.sym} 400 700 0 0 {name=xm12}
C {lab_pin.sym} 320 660 0 0 {name=l363 lab=sel12}
C {lab_pin.sym} 320 680 0 0 {name=l364 lab=e12}
C {lab_pin.sym} 320 700 0 0 {name=l365 lab=t}
C {lab_pin.sym} 480 660 0 0 {name=l366 lab=d12}
C {lab_pin.sym} 480 680 0 0 {name=l367 lab=d15}
C {lab_pin.sym} 320 720 0 0 {name=l368 lab=vdd}
C {lab_pin.sym} 320 740 0 0 {name=l369 lab=vss}
C {dacdrv_mux.sym} 700 700 0 0 {name=xm13}
C {lab_pin.sym} 620 660 0 0 {name=l370 lab=sel13}
C {lab_pin.sym} 620 680 0 0 {name=l371 lab=e13}
C {lab_pin.sym} 620 700 0 0 {name=l372 lab=t}
C {lab_pin.sym} 780 660 0 0 {name=l373 lab=d13}
C {lab_pin.sym} 780 680 0 0 {name=l374 lab=d15}
C {lab_pin.sym} 620 720 0 0 {name=l375 lab=vdd}
C {lab_pin.sym} 620 740 0 0 {name=l376 lab=vss}
C {dacdrv_mux.sym} 1000 700 0 0 {name=xm14}
C {lab_pin.sym} 920 660 0 0 {name=l377 lab=sel14}
C {lab_pin.sym} 920 680 0 0 {name=l378 lab=e14}
C {lab_pin.sym} 920 700 0 0 {name=l379 lab=t}
C {lab_pin.sym} 1080 660 0 0 {name=l380 lab=d14}
C {lab_pin.sym} 1080 680 0 0 {name=l381 lab=d15}
C {lab_pin.sym} 920 720 0 0 {name=l382 lab=vdd}
C {lab_pin.sym} 920 740 0 0 {name=l383 lab=vss}
T {hold the test bit low in power-down, so a test bit that keeps toggling stays out of the open tst latch and the test unit} 1600 -1210 0 0 0.2 0.2 {}
T {NAND of tst and pdb, minimum: one gate load on the tst pin} 1600 -1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -1100 0 0 {name=M41 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -1130 0 0 {name=l600 lab=vdd}
C {lab_pin.sym} 1580 -1100 0 0 {name=l601 lab=tst}
C {lab_pin.sym} 1620 -1070 0 0 {name=l602 lab=tstn}
C {lab_pin.sym} 1620 -1100 0 0 {name=l603 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1840 -1100 0 0 {name=M42 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1860 -1130 0 0 {name=l604 lab=vdd}
C {lab_pin.sym} 1820 -1100 0 0 {name=l605 lab=pdb}
C {lab_pin.sym} 1860 -1070 0 0 {name=l606 lab=tstn}
C {lab_pin.sym} 1860 -1100 0 0 {name=l607 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -1000 0 0 {name=M43 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -1030 0 0 {name=l608 lab=tstn}
C {lab_pin.sym} 1580 -1000 0 0 {name=l609 lab=tst}
C {lab_pin.sym} 1620 -970 0 0 {name=l610 lab=tsts}
C {lab_pin.sym} 1620 -1000 0 0 {name=l611 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1840 -1000 0 0 {name=M44 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1860 -1030 0 0 {name=l612 lab=tsts}
C {lab_pin.sym} 1820 -1000 0 0 {name=l613 lab=pdb}
C {lab_pin.sym} 1860 -970 0 0 {name=l614 lab=vss}
C {lab_pin.sym} 1860 -1000 0 0 {name=l615 lab=vss}
T {inverter, drives one latch input} 2080 -1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 -1100 0 0 {name=M45 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 -1130 0 0 {name=l616 lab=vdd}
C {lab_pin.sym} 2060 -1100 0 0 {name=l617 lab=tstn}
C {lab_pin.sym} 2100 -1070 0 0 {name=l618 lab=tstg}
C {lab_pin.sym} 2100 -1100 0 0 {name=l619 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 -1000 0 0 {name=M46 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 -1030 0 0 {name=l620 lab=tstg}
C {lab_pin.sym} 2060 -1000 0 0 {name=l621 lab=tstn}
C {lab_pin.sym} 2100 -970 0 0 {name=l622 lab=vss}
C {lab_pin.sym} 2100 -1000 0 0 {name=l623 lab=vss}
