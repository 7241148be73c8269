v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -1200 -800 0 0 {name=p1 lab=clkg}
C {ipin.sym} -1200 -760 0 0 {name=p2 lab=pd}
C {opin.sym} -1200 -720 0 0 {name=p3 lab=rst1}
C {opin.sym} -1200 -680 0 0 {name=p4 lab=rst1b}
C {opin.sym} -1200 -640 0 0 {name=p5 lab=rst2}
C {opin.sym} -1200 -600 0 0 {name=p6 lab=rst2b}
C {iopin.sym} -1200 -560 0 0 {name=p7 lab=vdd}
C {iopin.sym} -1200 -520 0 0 {name=p8 lab=vss}
T {stop the clock after count 17} -800 -880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 -800 0 0 {name=M1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -780 -830 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -820 -800 0 0 {name=l2 lab=clkg}
C {lab_pin.sym} -780 -770 0 0 {name=l3 lab=ckb0}
C {lab_pin.sym} -780 -800 0 0 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -680 -800 0 0 {name=M2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -660 -830 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} -700 -800 0 0 {name=l6 lab=rst1}
C {lab_pin.sym} -660 -770 0 0 {name=l7 lab=ckb0}
C {lab_pin.sym} -660 -800 0 0 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 -700 0 0 {name=M3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -780 -730 0 0 {name=l9 lab=ckb0}
C {lab_pin.sym} -820 -700 0 0 {name=l10 lab=clkg}
C {lab_pin.sym} -780 -670 0 0 {name=l11 lab=ckb0_n}
C {lab_pin.sym} -780 -700 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 -600 0 0 {name=M4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -780 -630 0 0 {name=l13 lab=ckb0_n}
C {lab_pin.sym} -820 -600 0 0 {name=l14 lab=rst1}
C {lab_pin.sym} -780 -570 0 0 {name=l15 lab=vss}
C {lab_pin.sym} -780 -600 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -560 -800 0 0 {name=M5 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -540 -830 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} -580 -800 0 0 {name=l18 lab=ckb0}
C {lab_pin.sym} -540 -770 0 0 {name=l19 lab=ck0}
C {lab_pin.sym} -540 -800 0 0 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -560 -700 0 0 {name=M6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -540 -730 0 0 {name=l21 lab=ck0}
C {lab_pin.sym} -580 -700 0 0 {name=l22 lab=ckb0}
C {lab_pin.sym} -540 -670 0 0 {name=l23 lab=vss}
C {lab_pin.sym} -540 -700 0 0 {name=l24 lab=vss}
T {minimum, the pulse that sets rst1 is cut once q0 has settled} -750 -850 0 0 0.2 0.2 {}
T {decode the release} -320 -880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -320 -800 0 0 {name=M7 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -300 -830 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} -340 -800 0 0 {name=l26 lab=qb4}
C {lab_pin.sym} -300 -770 0 0 {name=l27 lab=rst1b_p}
C {lab_pin.sym} -300 -800 0 0 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -320 -700 0 0 {name=M8 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -300 -730 0 0 {name=l29 lab=rst1b_p}
C {lab_pin.sym} -340 -700 0 0 {name=l30 lab=qb0}
C {lab_pin.sym} -300 -670 0 0 {name=l31 lab=rst1b}
C {lab_pin.sym} -300 -700 0 0 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -320 -600 0 0 {name=M9 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -300 -630 0 0 {name=l33 lab=rst1b}
C {lab_pin.sym} -340 -600 0 0 {name=l34 lab=qb4}
C {lab_pin.sym} -300 -570 0 0 {name=l35 lab=vss}
C {lab_pin.sym} -300 -600 0 0 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -600 0 0 {name=M10 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 -630 0 0 {name=l37 lab=rst1b}
C {lab_pin.sym} -220 -600 0 0 {name=l38 lab=qb0}
C {lab_pin.sym} -180 -570 0 0 {name=l39 lab=vss}
C {lab_pin.sym} -180 -600 0 0 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -80 -800 0 0 {name=M11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -60 -830 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} -100 -800 0 0 {name=l42 lab=rst1b}
C {lab_pin.sym} -60 -770 0 0 {name=l43 lab=rst1}
C {lab_pin.sym} -60 -800 0 0 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -80 -700 0 0 {name=M12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -60 -730 0 0 {name=l45 lab=rst1}
C {lab_pin.sym} -100 -700 0 0 {name=l46 lab=rst1b}
C {lab_pin.sym} -60 -670 0 0 {name=l47 lab=vss}
C {lab_pin.sym} -60 -700 0 0 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -800 0 0 {name=M13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -830 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 140 -800 0 0 {name=l50 lab=qb4}
C {lab_pin.sym} 180 -770 0 0 {name=l51 lab=rst2b}
C {lab_pin.sym} 180 -800 0 0 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 -700 0 0 {name=M14 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 -730 0 0 {name=l53 lab=rst2b}
C {lab_pin.sym} 140 -700 0 0 {name=l54 lab=qb4}
C {lab_pin.sym} 180 -670 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 180 -700 0 0 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -800 0 0 {name=M15 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -830 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 380 -800 0 0 {name=l58 lab=rst2b}
C {lab_pin.sym} 420 -770 0 0 {name=l59 lab=rst2}
C {lab_pin.sym} 420 -800 0 0 {name=l60 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -700 0 0 {name=M16 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -730 0 0 {name=l61 lab=rst2}
C {lab_pin.sym} 380 -700 0 0 {name=l62 lab=rst2b}
C {lab_pin.sym} 420 -670 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 420 -700 0 0 {name=l64 lab=vss}
T {about 15 fF of switch gates and wire} -270 -850 0 0 0.2 0.2 {}
T {invert pd for the masters} 640 -880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 -800 0 0 {name=M17 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 -830 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} 620 -800 0 0 {name=l66 lab=pd}
C {lab_pin.sym} 660 -770 0 0 {name=l67 lab=pdb}
C {lab_pin.sym} 660 -800 0 0 {name=l68 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 -700 0 0 {name=M18 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 -730 0 0 {name=l69 lab=pdb}
C {lab_pin.sym} 620 -700 0 0 {name=l70 lab=pd}
C {lab_pin.sym} 660 -670 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 660 -700 0 0 {name=l72 lab=vss}
T {minimum} 690 -850 0 0 0.2 0.2 {}
T {wire loads} 940 -880 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 940 -800 0 0 {name=C1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 940 -830 0 0 {name=l73 lab=ck0}
C {lab_pin.sym} 940 -770 0 0 {name=l74 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1060 -800 0 0 {name=C2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1060 -830 0 0 {name=l75 lab=ckb0}
C {lab_pin.sym} 1060 -770 0 0 {name=l76 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1180 -800 0 0 {name=C3 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1180 -830 0 0 {name=l77 lab=pd}
C {lab_pin.sym} 1180 -770 0 0 {name=l78 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1300 -800 0 0 {name=C4 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1300 -830 0 0 {name=l79 lab=pdb}
C {lab_pin.sym} 1300 -770 0 0 {name=l80 lab=vss}
T {count bit 0, the master set and the slave cleared by pd} -800 -430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 -350 0 0 {name=M19 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -780 -380 0 0 {name=l81 lab=qb0}
C {lab_pin.sym} -820 -350 0 0 {name=l82 lab=ckb0}
C {lab_pin.sym} -780 -320 0 0 {name=l83 lab=m0}
C {lab_pin.sym} -780 -350 0 0 {name=l84 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 -250 0 0 {name=M20 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -780 -280 0 0 {name=l85 lab=qb0}
C {lab_pin.sym} -820 -250 0 0 {name=l86 lab=ck0}
C {lab_pin.sym} -780 -220 0 0 {name=l87 lab=m0}
C {lab_pin.sym} -780 -250 0 0 {name=l88 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -560 -350 0 0 {name=M21 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -540 -380 0 0 {name=l89 lab=vdd}
C {lab_pin.sym} -580 -350 0 0 {name=l90 lab=m0}
C {lab_pin.sym} -540 -320 0 0 {name=l91 lab=mb0}
C {lab_pin.sym} -540 -350 0 0 {name=l92 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -440 -350 0 0 {name=M22 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -420 -380 0 0 {name=l93 lab=vdd}
C {lab_pin.sym} -460 -350 0 0 {name=l94 lab=pdb}
C {lab_pin.sym} -420 -320 0 0 {name=l95 lab=mb0}
C {lab_pin.sym} -420 -350 0 0 {name=l96 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -560 -250 0 0 {name=M23 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -540 -280 0 0 {name=l97 lab=mb0}
C {lab_pin.sym} -580 -250 0 0 {name=l98 lab=m0}
C {lab_pin.sym} -540 -220 0 0 {name=l99 lab=mb0_n}
C {lab_pin.sym} -540 -250 0 0 {name=l100 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -560 -150 0 0 {name=M24 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -540 -180 0 0 {name=l101 lab=mb0_n}
C {lab_pin.sym} -580 -150 0 0 {name=l102 lab=pdb}
C {lab_pin.sym} -540 -120 0 0 {name=l103 lab=vss}
C {lab_pin.sym} -540 -150 0 0 {name=l104 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -320 -350 0 0 {name=M25 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -300 -380 0 0 {name=l105 lab=vdd}
C {lab_pin.sym} -340 -350 0 0 {name=l106 lab=mb0}
C {lab_pin.sym} -300 -320 0 0 {name=l107 lab=mf0}
C {lab_pin.sym} -300 -350 0 0 {name=l108 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -320 -250 0 0 {name=M26 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -300 -280 0 0 {name=l109 lab=mf0}
C {lab_pin.sym} -340 -250 0 0 {name=l110 lab=mb0}
C {lab_pin.sym} -300 -220 0 0 {name=l111 lab=vss}
C {lab_pin.sym} -300 -250 0 0 {name=l112 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -80 -350 0 0 {name=M27 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -60 -380 0 0 {name=l113 lab=mf0}
C {lab_pin.sym} -100 -350 0 0 {name=l114 lab=ck0}
C {lab_pin.sym} -60 -320 0 0 {name=l115 lab=m0}
C {lab_pin.sym} -60 -350 0 0 {name=l116 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -80 -250 0 0 {name=M28 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -60 -280 0 0 {name=l117 lab=mf0}
C {lab_pin.sym} -100 -250 0 0 {name=l118 lab=ckb0}
C {lab_pin.sym} -60 -220 0 0 {name=l119 lab=m0}
C {lab_pin.sym} -60 -250 0 0 {name=l120 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 -350 0 0 {name=M29 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 -380 0 0 {name=l121 lab=mb0}
C {lab_pin.sym} 140 -350 0 0 {name=l122 lab=ck0}
C {lab_pin.sym} 180 -320 0 0 {name=l123 lab=s0}
C {lab_pin.sym} 180 -350 0 0 {name=l124 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -250 0 0 {name=M30 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -280 0 0 {name=l125 lab=mb0}
C {lab_pin.sym} 140 -250 0 0 {name=l126 lab=ckb0}
C {lab_pin.sym} 180 -220 0 0 {name=l127 lab=s0}
C {lab_pin.sym} 180 -250 0 0 {name=l128 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -350 0 0 {name=M31 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -380 0 0 {name=l129 lab=vdd}
C {lab_pin.sym} 380 -350 0 0 {name=l130 lab=s0}
C {lab_pin.sym} 420 -320 0 0 {name=l131 lab=q0_p}
C {lab_pin.sym} 420 -350 0 0 {name=l132 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -250 0 0 {name=M32 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -280 0 0 {name=l133 lab=q0_p}
C {lab_pin.sym} 380 -250 0 0 {name=l134 lab=pd}
C {lab_pin.sym} 420 -220 0 0 {name=l135 lab=q0}
C {lab_pin.sym} 420 -250 0 0 {name=l136 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -150 0 0 {name=M33 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -180 0 0 {name=l137 lab=q0}
C {lab_pin.sym} 380 -150 0 0 {name=l138 lab=s0}
C {lab_pin.sym} 420 -120 0 0 {name=l139 lab=vss}
C {lab_pin.sym} 420 -150 0 0 {name=l140 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 -150 0 0 {name=M34 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -180 0 0 {name=l141 lab=q0}
C {lab_pin.sym} 500 -150 0 0 {name=l142 lab=pd}
C {lab_pin.sym} 540 -120 0 0 {name=l143 lab=vss}
C {lab_pin.sym} 540 -150 0 0 {name=l144 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 -350 0 0 {name=M35 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 -380 0 0 {name=l145 lab=vdd}
C {lab_pin.sym} 620 -350 0 0 {name=l146 lab=q0}
C {lab_pin.sym} 660 -320 0 0 {name=l147 lab=qb0}
C {lab_pin.sym} 660 -350 0 0 {name=l148 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 -250 0 0 {name=M36 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 -280 0 0 {name=l149 lab=qb0}
C {lab_pin.sym} 620 -250 0 0 {name=l150 lab=q0}
C {lab_pin.sym} 660 -220 0 0 {name=l151 lab=vss}
C {lab_pin.sym} 660 -250 0 0 {name=l152 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 -350 0 0 {name=M37 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 -380 0 0 {name=l153 lab=qb0}
C {lab_pin.sym} 860 -350 0 0 {name=l154 lab=ckb0}
C {lab_pin.sym} 900 -320 0 0 {name=l155 lab=s0}
C {lab_pin.sym} 900 -350 0 0 {name=l156 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 -250 0 0 {name=M38 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 900 -280 0 0 {name=l157 lab=qb0}
C {lab_pin.sym} 860 -250 0 0 {name=l158 lab=ck0}
C {lab_pin.sym} 900 -220 0 0 {name=l159 lab=s0}
C {lab_pin.sym} 900 -250 0 0 {name=l160 lab=vdd}
T {minimum} -750 -400 0 0 0.2 0.2 {}
T {wire loads} 1120 -430 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1120 -300 0 0 {name=C5 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1120 -330 0 0 {name=l161 lab=m0}
C {lab_pin.sym} 1120 -270 0 0 {name=l162 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1240 -300 0 0 {name=C6 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1240 -330 0 0 {name=l163 lab=mb0}
C {lab_pin.sym} 1240 -270 0 0 {name=l164 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1360 -300 0 0 {name=C7 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1360 -330 0 0 {name=l165 lab=s0}
C {lab_pin.sym} 1360 -270 0 0 {name=l166 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1480 -300 0 0 {name=C8 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1480 -330 0 0 {name=l167 lab=q0}
C {lab_pin.sym} 1480 -270 0 0 {name=l168 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1600 -300 0 0 {name=C9 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1600 -330 0 0 {name=l169 lab=qb0}
C {lab_pin.sym} 1600 -270 0 0 {name=l170 lab=vss}
T {count bit 1, the master set and the slave cleared by pd} -800 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 100 0 0 {name=M39 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -780 70 0 0 {name=l171 lab=qb1}
C {lab_pin.sym} -820 100 0 0 {name=l172 lab=q0}
C {lab_pin.sym} -780 130 0 0 {name=l173 lab=m1}
C {lab_pin.sym} -780 100 0 0 {name=l174 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 200 0 0 {name=M40 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -780 170 0 0 {name=l175 lab=qb1}
C {lab_pin.sym} -820 200 0 0 {name=l176 lab=qb0}
C {lab_pin.sym} -780 230 0 0 {name=l177 lab=m1}
C {lab_pin.sym} -780 200 0 0 {name=l178 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -560 100 0 0 {name=M41 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -540 70 0 0 {name=l179 lab=vdd}
C {lab_pin.sym} -580 100 0 0 {name=l180 lab=m1}
C {lab_pin.sym} -540 130 0 0 {name=l181 lab=mb1}
C {lab_pin.sym} -540 100 0 0 {name=l182 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -440 100 0 0 {name=M42 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -420 70 0 0 {name=l183 lab=vdd}
C {lab_pin.sym} -460 100 0 0 {name=l184 lab=pdb}
C {lab_pin.sym} -420 130 0 0 {name=l185 lab=mb1}
C {lab_pin.sym} -420 100 0 0 {name=l186 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -560 200 0 0 {name=M43 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -540 170 0 0 {name=l187 lab=mb1}
C {lab_pin.sym} -580 200 0 0 {name=l188 lab=m1}
C {lab_pin.sym} -540 230 0 0 {name=l189 lab=mb1_n}
C {lab_pin.sym} -540 200 0 0 {name=l190 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -560 300 0 0 {name=M44 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -540 270 0 0 {name=l191 lab=mb1_n}
C {lab_pin.sym} -580 300 0 0 {name=l192 lab=pdb}
C {lab_pin.sym} -540 330 0 0 {name=l193 lab=vss}
C {lab_pin.sym} -540 300 0 0 {name=l194 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -320 100 0 0 {name=M45 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -300 70 0 0 {name=l195 lab=vdd}
C {lab_pin.sym} -340 100 0 0 {name=l196 lab=mb1}
C {lab_pin.sym} -300 130 0 0 {name=l197 lab=mf1}
C {lab_pin.sym} -300 100 0 0 {name=l198 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -320 200 0 0 {name=M46 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -300 170 0 0 {name=l199 lab=mf1}
C {lab_pin.sym} -340 200 0 0 {name=l200 lab=mb1}
C {lab_pin.sym} -300 230 0 0 {name=l201 lab=vss}
C {lab_pin.sym} -300 200 0 0 {name=l202 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -80 100 0 0 {name=M47 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -60 70 0 0 {name=l203 lab=mf1}
C {lab_pin.sym} -100 100 0 0 {name=l204 lab=qb0}
C {lab_pin.sym} -60 130 0 0 {name=l205 lab=m1}
C {lab_pin.sym} -60 100 0 0 {name=l206 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -80 200 0 0 {name=M48 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -60 170 0 0 {name=l207 lab=mf1}
C {lab_pin.sym} -100 200 0 0 {name=l208 lab=q0}
C {lab_pin.sym} -60 230 0 0 {name=l209 lab=m1}
C {lab_pin.sym} -60 200 0 0 {name=l210 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 100 0 0 {name=M49 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 70 0 0 {name=l211 lab=mb1}
C {lab_pin.sym} 140 100 0 0 {name=l212 lab=qb0}
C {lab_pin.sym} 180 130 0 0 {name=l213 lab=s1}
C {lab_pin.sym} 180 100 0 0 {name=l214 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 200 0 0 {name=M50 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 170 0 0 {name=l215 lab=mb1}
C {lab_pin.sym} 140 200 0 0 {name=l216 lab=q0}
C {lab_pin.sym} 180 230 0 0 {name=l217 lab=s1}
C {lab_pin.sym} 180 200 0 0 {name=l218 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 100 0 0 {name=M51 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 70 0 0 {name=l219 lab=vdd}
C {lab_pin.sym} 380 100 0 0 {name=l220 lab=s1}
C {lab_pin.sym} 420 130 0 0 {name=l221 lab=q1_p}
C {lab_pin.sym} 420 100 0 0 {name=l222 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 200 0 0 {name=M52 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 0 {name=l223 lab=q1_p}
C {lab_pin.sym} 380 200 0 0 {name=l224 lab=pd}
C {lab_pin.sym} 420 230 0 0 {name=l225 lab=q1}
C {lab_pin.sym} 420 200 0 0 {name=l226 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=M53 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 270 0 0 {name=l227 lab=q1}
C {lab_pin.sym} 380 300 0 0 {name=l228 lab=s1}
C {lab_pin.sym} 420 330 0 0 {name=l229 lab=vss}
C {lab_pin.sym} 420 300 0 0 {name=l230 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 300 0 0 {name=M54 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 270 0 0 {name=l231 lab=q1}
C {lab_pin.sym} 500 300 0 0 {name=l232 lab=pd}
C {lab_pin.sym} 540 330 0 0 {name=l233 lab=vss}
C {lab_pin.sym} 540 300 0 0 {name=l234 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 100 0 0 {name=M55 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 70 0 0 {name=l235 lab=vdd}
C {lab_pin.sym} 620 100 0 0 {name=l236 lab=q1}
C {lab_pin.sym} 660 130 0 0 {name=l237 lab=qb1}
C {lab_pin.sym} 660 100 0 0 {name=l238 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 200 0 0 {name=M56 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 170 0 0 {name=l239 lab=qb1}
C {lab_pin.sym} 620 200 0 0 {name=l240 lab=q1}
C {lab_pin.sym} 660 230 0 0 {name=l241 lab=vss}
C {lab_pin.sym} 660 200 0 0 {name=l242 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 100 0 0 {name=M57 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 70 0 0 {name=l243 lab=qb1}
C {lab_pin.sym} 860 100 0 0 {name=l244 lab=q0}
C {lab_pin.sym} 900 130 0 0 {name=l245 lab=s1}
C {lab_pin.sym} 900 100 0 0 {name=l246 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 200 0 0 {name=M58 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 900 170 0 0 {name=l247 lab=qb1}
C {lab_pin.sym} 860 200 0 0 {name=l248 lab=qb0}
C {lab_pin.sym} 900 230 0 0 {name=l249 lab=s1}
C {lab_pin.sym} 900 200 0 0 {name=l250 lab=vdd}
T {minimum} -750 50 0 0 0.2 0.2 {}
T {wire loads} 1120 20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1120 150 0 0 {name=C10 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1120 120 0 0 {name=l251 lab=m1}
C {lab_pin.sym} 1120 180 0 0 {name=l252 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1240 150 0 0 {name=C11 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1240 120 0 0 {name=l253 lab=mb1}
C {lab_pin.sym} 1240 180 0 0 {name=l254 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1360 150 0 0 {name=C12 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1360 120 0 0 {name=l255 lab=s1}
C {lab_pin.sym} 1360 180 0 0 {name=l256 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1480 150 0 0 {name=C13 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1480 120 0 0 {name=l257 lab=q1}
C {lab_pin.sym} 1480 180 0 0 {name=l258 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1600 150 0 0 {name=C14 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1600 120 0 0 {name=l259 lab=qb1}
C {lab_pin.sym} 1600 180 0 0 {name=l260 lab=vss}
T {count bit 2, the master set and the slave cleared by pd} -800 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 550 0 0 {name=M59 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -780 520 0 0 {name=l261 lab=qb2}
C {lab_pin.sym} -820 550 0 0 {name=l262 lab=q1}
C {lab_pin.sym} -780 580 0 0 {name=l263 lab=m2}
C {lab_pin.sym} -780 550 0 0 {name=l264 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 650 0 0 {name=M60 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -780 620 0 0 {name=l265 lab=qb2}
C {lab_pin.sym} -820 650 0 0 {name=l266 lab=qb1}
C {lab_pin.sym} -780 680 0 0 {name=l267 lab=m2}
C {lab_pin.sym} -780 650 0 0 {name=l268 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -560 550 0 0 {name=M61 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -540 520 0 0 {name=l269 lab=vdd}
C {lab_pin.sym} -580 550 0 0 {name=l270 lab=m2}
C {lab_pin.sym} -540 580 0 0 {name=l271 lab=mb2}
C {lab_pin.sym} -540 550 0 0 {name=l272 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -440 550 0 0 {name=M62 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -420 520 0 0 {name=l273 lab=vdd}
C {lab_pin.sym} -460 550 0 0 {name=l274 lab=pdb}
C {lab_pin.sym} -420 580 0 0 {name=l275 lab=mb2}
C {lab_pin.sym} -420 550 0 0 {name=l276 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -560 650 0 0 {name=M63 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -540 620 0 0 {name=l277 lab=mb2}
C {lab_pin.sym} -580 650 0 0 {name=l278 lab=m2}
C {lab_pin.sym} -540 680 0 0 {name=l279 lab=mb2_n}
C {lab_pin.sym} -540 650 0 0 {name=l280 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -560 750 0 0 {name=M64 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -540 720 0 0 {name=l281 lab=mb2_n}
C {lab_pin.sym} -580 750 0 0 {name=l282 lab=pdb}
C {lab_pin.sym} -540 780 0 0 {name=l283 lab=vss}
C {lab_pin.sym} -540 750 0 0 {name=l284 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -320 550 0 0 {name=M65 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -300 520 0 0 {name=l285 lab=vdd}
C {lab_pin.sym} -340 550 0 0 {name=l286 lab=mb2}
C {lab_pin.sym} -300 580 0 0 {name=l287 lab=mf2}
C {lab_pin.sym} -300 550 0 0 {name=l288 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -320 650 0 0 {name=M66 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -300 620 0 0 {name=l289 lab=mf2}
C {lab_pin.sym} -340 650 0 0 {name=l290 lab=mb2}
C {lab_pin.sym} -300 680 0 0 {name=l291 lab=vss}
C {lab_pin.sym} -300 650 0 0 {name=l292 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -80 550 0 0 {name=M67 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -60 520 0 0 {name=l293 lab=mf2}
C {lab_pin.sym} -100 550 0 0 {name=l294 lab=qb1}
C {lab_pin.sym} -60 580 0 0 {name=l295 lab=m2}
C {lab_pin.sym} -60 550 0 0 {name=l296 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -80 650 0 0 {name=M68 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -60 620 0 0 {name=l297 lab=mf2}
C {lab_pin.sym} -100 650 0 0 {name=l298 lab=q1}
C {lab_pin.sym} -60 680 0 0 {name=l299 lab=m2}
C {lab_pin.sym} -60 650 0 0 {name=l300 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 550 0 0 {name=M69 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 520 0 0 {name=l301 lab=mb2}
C {lab_pin.sym} 140 550 0 0 {name=l302 lab=qb1}
C {lab_pin.sym} 180 580 0 0 {name=l303 lab=s2}
C {lab_pin.sym} 180 550 0 0 {name=l304 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 650 0 0 {name=M70 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 620 0 0 {name=l305 lab=mb2}
C {lab_pin.sym} 140 650 0 0 {name=l306 lab=q1}
C {lab_pin.sym} 180 680 0 0 {name=l307 lab=s2}
C {lab_pin.sym} 180 650 0 0 {name=l308 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 550 0 0 {name=M71 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 520 0 0 {name=l309 lab=vdd}
C {lab_pin.sym} 380 550 0 0 {name=l310 lab=s2}
C {lab_pin.sym} 420 580 0 0 {name=l311 lab=q2_p}
C {lab_pin.sym} 420 550 0 0 {name=l312 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 650 0 0 {name=M72 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 620 0 0 {name=l313 lab=q2_p}
C {lab_pin.sym} 380 650 0 0 {name=l314 lab=pd}
C {lab_pin.sym} 420 680 0 0 {name=l315 lab=q2}
C {lab_pin.sym} 420 650 0 0 {name=l316 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 750 0 0 {name=M73 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 720 0 0 {name=l317 lab=q2}
C {lab_pin.sym} 380 750 0 0 {name=l318 lab=s2}
C {lab_pin.sym} 420 780 0 0 {name=l319 lab=vss}
C {lab_pin.sym} 420 750 0 0 {name=l320 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 750 0 0 {name=M74 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 720 0 0 {name=l321 lab=q2}
C {lab_pin.sym} 500 750 0 0 {name=l322 lab=pd}
C {lab_pin.sym} 540 780 0 0 {name=l323 lab=vss}
C {lab_pin.sym} 540 750 0 0 {name=l324 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 550 0 0 {name=M75 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 520 0 0 {name=l325 lab=vdd}
C {lab_pin.sym} 620 550 0 0 {name=l326 lab=q2}
C {lab_pin.sym} 660 580 0 0 {name=l327 lab=qb2}
C {lab_pin.sym} 660 550 0 0 {name=l328 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 650 0 0 {name=M76 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 620 0 0 {name=l329 lab=qb2}
C {lab_pin.sym} 620 650 0 0 {name=l330 lab=q2}
C {lab_pin.sym} 660 680 0 0 {name=l331 lab=vss}
C {lab_pin.sym} 660 650 0 0 {name=l332 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 550 0 0 {name=M77 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 520 0 0 {name=l333 lab=qb2}
C {lab_pin.sym} 860 550 0 0 {name=l334 lab=q1}
C {lab_pin.sym} 900 580 0 0 {name=l335 lab=s2}
C {lab_pin.sym} 900 550 0 0 {name=l336 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 650 0 0 {name=M78 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 900 620 0 0 {name=l337 lab=qb2}
C {lab_pin.sym} 860 650 0 0 {name=l338 lab=qb1}
C {lab_pin.sym} 900 680 0 0 {name=l339 lab=s2}
C {lab_pin.sym} 900 650 0 0 {name=l340 lab=vdd}
T {minimum} -750 500 0 0 0.2 0.2 {}
T {wire loads} 1120 470 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1120 600 0 0 {name=C15 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1120 570 0 0 {name=l341 lab=m2}
C {lab_pin.sym} 1120 630 0 0 {name=l342 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1240 600 0 0 {name=C16 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1240 570 0 0 {name=l343 lab=mb2}
C {lab_pin.sym} 1240 630 0 0 {name=l344 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1360 600 0 0 {name=C17 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1360 570 0 0 {name=l345 lab=s2}
C {lab_pin.sym} 1360 630 0 0 {name=l346 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1480 600 0 0 {name=C18 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1480 570 0 0 {name=l347 lab=q2}
C {lab_pin.sym} 1480 630 0 0 {name=l348 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1600 600 0 0 {name=C19 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1600 570 0 0 {name=l349 lab=qb2}
C {lab_pin.sym} 1600 630 0 0 {name=l350 lab=vss}
T {count bit 3, the master set and the slave cleared by pd} -800 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 1000 0 0 {name=M79 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -780 970 0 0 {name=l351 lab=qb3}
C {lab_pin.sym} -820 1000 0 0 {name=l352 lab=q2}
C {lab_pin.sym} -780 1030 0 0 {name=l353 lab=m3}
C {lab_pin.sym} -780 1000 0 0 {name=l354 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 1100 0 0 {name=M80 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -780 1070 0 0 {name=l355 lab=qb3}
C {lab_pin.sym} -820 1100 0 0 {name=l356 lab=qb2}
C {lab_pin.sym} -780 1130 0 0 {name=l357 lab=m3}
C {lab_pin.sym} -780 1100 0 0 {name=l358 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -560 1000 0 0 {name=M81 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -540 970 0 0 {name=l359 lab=vdd}
C {lab_pin.sym} -580 1000 0 0 {name=l360 lab=m3}
C {lab_pin.sym} -540 1030 0 0 {name=l361 lab=mb3}
C {lab_pin.sym} -540 1000 0 0 {name=l362 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -440 1000 0 0 {name=M82 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -420 970 0 0 {name=l363 lab=vdd}
C {lab_pin.sym} -460 1000 0 0 {name=l364 lab=pdb}
C {lab_pin.sym} -420 1030 0 0 {name=l365 lab=mb3}
C {lab_pin.sym} -420 1000 0 0 {name=l366 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -560 1100 0 0 {name=M83 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -540 1070 0 0 {name=l367 lab=mb3}
C {lab_pin.sym} -580 1100 0 0 {name=l368 lab=m3}
C {lab_pin.sym} -540 1130 0 0 {name=l369 lab=mb3_n}
C {lab_pin.sym} -540 1100 0 0 {name=l370 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -560 1200 0 0 {name=M84 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -540 1170 0 0 {name=l371 lab=mb3_n}
C {lab_pin.sym} -580 1200 0 0 {name=l372 lab=pdb}
C {lab_pin.sym} -540 1230 0 0 {name=l373 lab=vss}
C {lab_pin.sym} -540 1200 0 0 {name=l374 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -320 1000 0 0 {name=M85 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -300 970 0 0 {name=l375 lab=vdd}
C {lab_pin.sym} -340 1000 0 0 {name=l376 lab=mb3}
C {lab_pin.sym} -300 1030 0 0 {name=l377 lab=mf3}
C {lab_pin.sym} -300 1000 0 0 {name=l378 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -320 1100 0 0 {name=M86 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -300 1070 0 0 {name=l379 lab=mf3}
C {lab_pin.sym} -340 1100 0 0 {name=l380 lab=mb3}
C {lab_pin.sym} -300 1130 0 0 {name=l381 lab=vss}
C {lab_pin.sym} -300 1100 0 0 {name=l382 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -80 1000 0 0 {name=M87 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -60 970 0 0 {name=l383 lab=mf3}
C {lab_pin.sym} -100 1000 0 0 {name=l384 lab=qb2}
C {lab_pin.sym} -60 1030 0 0 {name=l385 lab=m3}
C {lab_pin.sym} -60 1000 0 0 {name=l386 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -80 1100 0 0 {name=M88 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -60 1070 0 0 {name=l387 lab=mf3}
C {lab_pin.sym} -100 1100 0 0 {name=l388 lab=q2}
C {lab_pin.sym} -60 1130 0 0 {name=l389 lab=m3}
C {lab_pin.sym} -60 1100 0 0 {name=l390 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 1000 0 0 {name=M89 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 970 0 0 {name=l391 lab=mb3}
C {lab_pin.sym} 140 1000 0 0 {name=l392 lab=qb2}
C {lab_pin.sym} 180 1030 0 0 {name=l393 lab=s3}
C {lab_pin.sym} 180 1000 0 0 {name=l394 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 1100 0 0 {name=M90 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 1070 0 0 {name=l395 lab=mb3}
C {lab_pin.sym} 140 1100 0 0 {name=l396 lab=q2}
C {lab_pin.sym} 180 1130 0 0 {name=l397 lab=s3}
C {lab_pin.sym} 180 1100 0 0 {name=l398 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1000 0 0 {name=M91 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 970 0 0 {name=l399 lab=vdd}
C {lab_pin.sym} 380 1000 0 0 {name=l400 lab=s3}
C {lab_pin.sym} 420 1030 0 0 {name=l401 lab=q3_p}
C {lab_pin.sym} 420 1000 0 0 {name=l402 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1100 0 0 {name=M92 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1070 0 0 {name=l403 lab=q3_p}
C {lab_pin.sym} 380 1100 0 0 {name=l404 lab=pd}
C {lab_pin.sym} 420 1130 0 0 {name=l405 lab=q3}
C {lab_pin.sym} 420 1100 0 0 {name=l406 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1200 0 0 {name=M93 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1170 0 0 {name=l407 lab=q3}
C {lab_pin.sym} 380 1200 0 0 {name=l408 lab=s3}
C {lab_pin.sym} 420 1230 0 0 {name=l409 lab=vss}
C {lab_pin.sym} 420 1200 0 0 {name=l410 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1200 0 0 {name=M94 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1170 0 0 {name=l411 lab=q3}
C {lab_pin.sym} 500 1200 0 0 {name=l412 lab=pd}
C {lab_pin.sym} 540 1230 0 0 {name=l413 lab=vss}
C {lab_pin.sym} 540 1200 0 0 {name=l414 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 1000 0 0 {name=M95 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 970 0 0 {name=l415 lab=vdd}
C {lab_pin.sym} 620 1000 0 0 {name=l416 lab=q3}
C {lab_pin.sym} 660 1030 0 0 {name=l417 lab=qb3}
C {lab_pin.sym} 660 1000 0 0 {name=l418 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1100 0 0 {name=M96 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 1070 0 0 {name=l419 lab=qb3}
C {lab_pin.sym} 620 1100 0 0 {name=l420 lab=q3}
C {lab_pin.sym} 660 1130 0 0 {name=l421 lab=vss}
C {lab_pin.sym} 660 1100 0 0 {name=l422 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 1000 0 0 {name=M97 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 970 0 0 {name=l423 lab=qb3}
C {lab_pin.sym} 860 1000 0 0 {name=l424 lab=q2}
C {lab_pin.sym} 900 1030 0 0 {name=l425 lab=s3}
C {lab_pin.sym} 900 1000 0 0 {name=l426 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 1100 0 0 {name=M98 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 900 1070 0 0 {name=l427 lab=qb3}
C {lab_pin.sym} 860 1100 0 0 {name=l428 lab=qb2}
C {lab_pin.sym} 900 1130 0 0 {name=l429 lab=s3}
C {lab_pin.sym} 900 1100 0 0 {name=l430 lab=vdd}
T {minimum} -750 950 0 0 0.2 0.2 {}
T {wire loads} 1120 920 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1120 1050 0 0 {name=C20 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1120 1020 0 0 {name=l431 lab=m3}
C {lab_pin.sym} 1120 1080 0 0 {name=l432 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1240 1050 0 0 {name=C21 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1240 1020 0 0 {name=l433 lab=mb3}
C {lab_pin.sym} 1240 1080 0 0 {name=l434 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1360 1050 0 0 {name=C22 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1360 1020 0 0 {name=l435 lab=s3}
C {lab_pin.sym} 1360 1080 0 0 {name=l436 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1480 1050 0 0 {name=C23 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1480 1020 0 0 {name=l437 lab=q3}
C {lab_pin.sym} 1480 1080 0 0 {name=l438 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1600 1050 0 0 {name=C24 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1600 1020 0 0 {name=l439 lab=qb3}
C {lab_pin.sym} 1600 1080 0 0 {name=l440 lab=vss}
T {count bit 4, the master set and the slave cleared by pd} -800 1370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 1450 0 0 {name=M99 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -780 1420 0 0 {name=l441 lab=qb4}
C {lab_pin.sym} -820 1450 0 0 {name=l442 lab=q3}
C {lab_pin.sym} -780 1480 0 0 {name=l443 lab=m4}
C {lab_pin.sym} -780 1450 0 0 {name=l444 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 1550 0 0 {name=M100 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -780 1520 0 0 {name=l445 lab=qb4}
C {lab_pin.sym} -820 1550 0 0 {name=l446 lab=qb3}
C {lab_pin.sym} -780 1580 0 0 {name=l447 lab=m4}
C {lab_pin.sym} -780 1550 0 0 {name=l448 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -560 1450 0 0 {name=M101 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -540 1420 0 0 {name=l449 lab=vdd}
C {lab_pin.sym} -580 1450 0 0 {name=l450 lab=m4}
C {lab_pin.sym} -540 1480 0 0 {name=l451 lab=mb4}
C {lab_pin.sym} -540 1450 0 0 {name=l452 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -440 1450 0 0 {name=M102 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -420 1420 0 0 {name=l453 lab=vdd}
C {lab_pin.sym} -460 1450 0 0 {name=l454 lab=pdb}
C {lab_pin.sym} -420 1480 0 0 {name=l455 lab=mb4}
C {lab_pin.sym} -420 1450 0 0 {name=l456 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -560 1550 0 0 {name=M103 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -540 1520 0 0 {name=l457 lab=mb4}
C {lab_pin.sym} -580 1550 0 0 {name=l458 lab=m4}
C {lab_pin.sym} -540 1580 0 0 {name=l459 lab=mb4_n}
C {lab_pin.sym} -540 1550 0 0 {name=l460 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -560 1650 0 0 {name=M104 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -540 1620 0 0 {name=l461 lab=mb4_n}
C {lab_pin.sym} -580 1650 0 0 {name=l462 lab=pdb}
C {lab_pin.sym} -540 1680 0 0 {name=l463 lab=vss}
C {lab_pin.sym} -540 1650 0 0 {name=l464 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -320 1450 0 0 {name=M105 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -300 1420 0 0 {name=l465 lab=vdd}
C {lab_pin.sym} -340 1450 0 0 {name=l466 lab=mb4}
C {lab_pin.sym} -300 1480 0 0 {name=l467 lab=mf4}
C {lab_pin.sym} -300 1450 0 0 {name=l468 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -320 1550 0 0 {name=M106 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -300 1520 0 0 {name=l469 lab=mf4}
C {lab_pin.sym} -340 1550 0 0 {name=l470 lab=mb4}
C {lab_pin.sym} -300 1580 0 0 {name=l471 lab=vss}
C {lab_pin.sym} -300 1550 0 0 {name=l472 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -80 1450 0 0 {name=M107 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -60 1420 0 0 {name=l473 lab=mf4}
C {lab_pin.sym} -100 1450 0 0 {name=l474 lab=qb3}
C {lab_pin.sym} -60 1480 0 0 {name=l475 lab=m4}
C {lab_pin.sym} -60 1450 0 0 {name=l476 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -80 1550 0 0 {name=M108 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -60 1520 0 0 {name=l477 lab=mf4}
C {lab_pin.sym} -100 1550 0 0 {name=l478 lab=q3}
C {lab_pin.sym} -60 1580 0 0 {name=l479 lab=m4}
C {lab_pin.sym} -60 1550 0 0 {name=l480 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 1450 0 0 {name=M109 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 1420 0 0 {name=l481 lab=mb4}
C {lab_pin.sym} 140 1450 0 0 {name=l482 lab=qb3}
C {lab_pin.sym} 180 1480 0 0 {name=l483 lab=s4}
C {lab_pin.sym} 180 1450 0 0 {name=l484 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 1550 0 0 {name=M110 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 1520 0 0 {name=l485 lab=mb4}
C {lab_pin.sym} 140 1550 0 0 {name=l486 lab=q3}
C {lab_pin.sym} 180 1580 0 0 {name=l487 lab=s4}
C {lab_pin.sym} 180 1550 0 0 {name=l488 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1450 0 0 {name=M111 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1420 0 0 {name=l489 lab=vdd}
C {lab_pin.sym} 380 1450 0 0 {name=l490 lab=s4}
C {lab_pin.sym} 420 1480 0 0 {name=l491 lab=q4_p}
C {lab_pin.sym} 420 1450 0 0 {name=l492 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1550 0 0 {name=M112 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1520 0 0 {name=l493 lab=q4_p}
C {lab_pin.sym} 380 1550 0 0 {name=l494 lab=pd}
C {lab_pin.sym} 420 1580 0 0 {name=l495 lab=q4}
C {lab_pin.sym} 420 1550 0 0 {name=l496 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1650 0 0 {name=M113 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1620 0 0 {name=l497 lab=q4}
C {lab_pin.sym} 380 1650 0 0 {name=l498 lab=s4}
C {lab_pin.sym} 420 1680 0 0 {name=l499 lab=vss}
C {lab_pin.sym} 420 1650 0 0 {name=l500 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1650 0 0 {name=M114 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1620 0 0 {name=l501 lab=q4}
C {lab_pin.sym} 500 1650 0 0 {name=l502 lab=pd}
C {lab_pin.sym} 540 1680 0 0 {name=l503 lab=vss}
C {lab_pin.sym} 540 1650 0 0 {name=l504 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 1450 0 0 {name=M115 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 1420 0 0 {name=l505 lab=vdd}
C {lab_pin.sym} 620 1450 0 0 {name=l506 lab=q4}
C {lab_pin.sym} 660 1480 0 0 {name=l507 lab=qb4}
C {lab_pin.sym} 660 1450 0 0 {name=l508 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1550 0 0 {name=M116 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 1520 0 0 {name=l509 lab=qb4}
C {lab_pin.sym} 620 1550 0 0 {name=l510 lab=q4}
C {lab_pin.sym} 660 1580 0 0 {name=l511 lab=vss}
C {lab_pin.sym} 660 1550 0 0 {name=l512 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 1450 0 0 {name=M117 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 1420 0 0 {name=l513 lab=qb4}
C {lab_pin.sym} 860 1450 0 0 {name=l514 lab=q3}
C {lab_pin.sym} 900 1480 0 0 {name=l515 lab=s4}
C {lab_pin.sym} 900 1450 0 0 {name=l516 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 1550 0 0 {name=M118 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 900 1520 0 0 {name=l517 lab=qb4}
C {lab_pin.sym} 860 1550 0 0 {name=l518 lab=qb3}
C {lab_pin.sym} 900 1580 0 0 {name=l519 lab=s4}
C {lab_pin.sym} 900 1550 0 0 {name=l520 lab=vdd}
T {minimum} -750 1400 0 0 0.2 0.2 {}
T {wire loads} 1120 1370 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1120 1500 0 0 {name=C25 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1120 1470 0 0 {name=l521 lab=m4}
C {lab_pin.sym} 1120 1530 0 0 {name=l522 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1240 1500 0 0 {name=C26 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1240 1470 0 0 {name=l523 lab=mb4}
C {lab_pin.sym} 1240 1530 0 0 {name=l524 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1360 1500 0 0 {name=C27 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1360 1470 0 0 {name=l525 lab=s4}
C {lab_pin.sym} 1360 1530 0 0 {name=l526 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1480 1500 0 0 {name=C28 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1480 1470 0 0 {name=l527 lab=q4}
C {lab_pin.sym} 1480 1530 0 0 {name=l528 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1600 1500 0 0 {name=C29 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1600 1470 0 0 {name=l529 lab=qb4}
C {lab_pin.sym} 1600 1530 0 0 {name=l530 lab=vss}
T {Each stage clocks on the complementary outputs of the one below. Keep the 1 fF loads on the storage nodes, because without them a 0.5 ns trapezoidal step at the slow corner flipped a master on that edge and the count skipped eight.} -800 -1000 0 0 0.2 0.2 {}
