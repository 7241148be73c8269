v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 40 0 0 {name=p2 lab=inn}
C {opin.sym} -400 80 0 0 {name=p3 lab=outp}
C {opin.sym} -400 120 0 0 {name=p4 lab=outn}
C {ipin.sym} -400 160 0 0 {name=p5 lab=vcm}
C {iopin.sym} -400 200 0 0 {name=p6 lab=ibias}
C {ipin.sym} -400 240 0 0 {name=p7 lab=pd}
C {ipin.sym} -400 280 0 0 {name=p8 lab=pdb}
C {iopin.sym} -400 320 0 0 {name=p9 lab=vdd}
C {iopin.sym} -400 360 0 0 {name=p10 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=1u w=80u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=dp}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=inp}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=tail}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {input pair, large W*L for 1/f noise} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 0 0 0 {name=M2 l=1u w=80u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -30 0 0 {name=l5 lab=dn}
C {lab_pin.sym} 340 0 0 0 {name=l6 lab=inn}
C {lab_pin.sym} 380 30 0 0 {name=l7 lab=tail}
C {lab_pin.sym} 380 0 0 0 {name=l8 lab=vss}
T {input pair, matches M1} 400 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 0 0 0 {name=M3 l=0.5u w=64u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 -30 0 0 {name=l9 lab=tail}
C {lab_pin.sym} 700 0 0 0 {name=l10 lab=ibias}
C {lab_pin.sym} 740 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 740 0 0 0 {name=l12 lab=vss}
T {tail 16x} 760 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 0 0 0 {name=M4 l=0.5u w=20u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 30 0 0 {name=l13 lab=dp}
C {lab_pin.sym} 1060 0 0 0 {name=l14 lab=pcm}
C {lab_pin.sym} 1100 -30 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 1100 0 0 0 {name=l16 lab=vdd}
T {first-stage load, CMFB mirror, wider for pcm headroom at ss 85 C} 1120 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 0 0 0 {name=M5 l=0.5u w=20u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 30 0 0 {name=l17 lab=dn}
C {lab_pin.sym} 1420 0 0 0 {name=l18 lab=pcm}
C {lab_pin.sym} 1460 -30 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 1460 0 0 0 {name=l20 lab=vdd}
T {first-stage load, matches M4} 1480 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=M6 l=0.3u w=96u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 30 0 0 {name=l21 lab=outp}
C {lab_pin.sym} 1780 0 0 0 {name=l22 lab=dp}
C {lab_pin.sym} 1820 -30 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 1820 0 0 0 {name=l24 lab=vdd}
T {output pmos, sized so dp leaves the loads in saturation} 1840 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 260 0 0 {name=M7 l=0.3u w=96u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 290 0 0 {name=l25 lab=outn}
C {lab_pin.sym} -20 260 0 0 {name=l26 lab=dn}
C {lab_pin.sym} 20 230 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 20 260 0 0 {name=l28 lab=vdd}
T {output pmos, matches M6} 40 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 260 0 0 {name=M8 l=0.5u w=64u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 230 0 0 {name=l29 lab=outp}
C {lab_pin.sym} 340 260 0 0 {name=l30 lab=gp}
C {lab_pin.sym} 380 290 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 380 260 0 0 {name=l32 lab=vss}
T {class-AB nmos, 16x quiescent} 400 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 260 0 0 {name=M9 l=0.5u w=64u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 230 0 0 {name=l33 lab=outn}
C {lab_pin.sym} 700 260 0 0 {name=l34 lab=gn}
C {lab_pin.sym} 740 290 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 740 260 0 0 {name=l36 lab=vss}
T {class-AB nmos, matches M8} 760 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 260 0 0 {name=M20 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 290 0 0 {name=l37 lab=dp}
C {lab_pin.sym} 1060 260 0 0 {name=l38 lab=dn}
C {lab_pin.sym} 1100 230 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 1100 260 0 0 {name=l40 lab=vdd}
T {cross-coupled, raises first-stage gain} 1120 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 260 0 0 {name=M21 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 290 0 0 {name=l41 lab=dn}
C {lab_pin.sym} 1420 260 0 0 {name=l42 lab=dp}
C {lab_pin.sym} 1460 230 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 1460 260 0 0 {name=l44 lab=vdd}
T {cross-coupled, matches M20} 1480 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 260 0 0 {name=M10 l=0.5u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 230 0 0 {name=l45 lab=ibias}
C {lab_pin.sym} 1780 260 0 0 {name=l46 lab=ibias}
C {lab_pin.sym} 1820 290 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 1820 260 0 0 {name=l48 lab=vss}
T {reference diode, 2 um fingers at 1/2 density so every nmos mirror keeps about 60 mV more vds than vdsat} 1840 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 520 0 0 {name=M11 l=0.5u w=36u ng=9 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 0 {name=l49 lab=pcm}
C {lab_pin.sym} -20 520 0 0 {name=l50 lab=cmg}
C {lab_pin.sym} 20 550 0 0 {name=l51 lab=sa}
C {lab_pin.sym} 20 520 0 0 {name=l52 lab=vss}
T {CMFB pair, sense side, 3/4 of the tail at the density of M12, wide so ctail stays above vdsat of M13} 40 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 520 0 0 {name=M12 l=0.5u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 490 0 0 {name=l53 lab=dp}
C {lab_pin.sym} 340 520 0 0 {name=l54 lab=vcmg}
C {lab_pin.sym} 380 550 0 0 {name=l55 lab=sb}
C {lab_pin.sym} 380 520 0 0 {name=l56 lab=vss}
T {CMFB reference half into dp, 1/8 of the tail, pulls outputs up from a low state} 400 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 520 0 0 {name=M13 l=0.5u w=32u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 490 0 0 {name=l57 lab=ctail}
C {lab_pin.sym} 700 520 0 0 {name=l58 lab=ibias}
C {lab_pin.sym} 740 550 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 740 520 0 0 {name=l60 lab=vss}
T {CMFB tail 8x, the large diode current puts the pcm pole well above the CM crossing} 760 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 520 0 0 {name=M14 l=0.5u w=13.75u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 550 0 0 {name=l61 lab=pcm}
C {lab_pin.sym} 1060 520 0 0 {name=l62 lab=pcm}
C {lab_pin.sym} 1100 490 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 1100 520 0 0 {name=l64 lab=vdd}
T {CMFB diode, ratio 1.45 balances dp at cms = vcm} 1120 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 520 0 0 {name=M15 l=0.5u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 490 0 0 {name=l65 lab=dn}
C {lab_pin.sym} 1420 520 0 0 {name=l66 lab=vcmg}
C {lab_pin.sym} 1460 550 0 0 {name=l67 lab=sb}
C {lab_pin.sym} 1460 520 0 0 {name=l68 lab=vss}
T {CMFB reference half into dn, matches M12} 1480 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 520 0 0 {name=M16 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 490 0 0 {name=l69 lab=ibias}
C {lab_pin.sym} 1780 520 0 0 {name=l70 lab=pd}
C {lab_pin.sym} 1820 550 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 1820 520 0 0 {name=l72 lab=vss}
T {power-down, mirror gate to vss} 1840 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 780 0 0 {name=M17 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 810 0 0 {name=l73 lab=pcm}
C {lab_pin.sym} -20 780 0 0 {name=l74 lab=pdb}
C {lab_pin.sym} 20 750 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 20 780 0 0 {name=l76 lab=vdd}
T {power-down, load gate to vdd} 40 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 780 0 0 {name=M18 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 810 0 0 {name=l77 lab=dp}
C {lab_pin.sym} 340 780 0 0 {name=l78 lab=pdb}
C {lab_pin.sym} 380 750 0 0 {name=l79 lab=vdd}
C {lab_pin.sym} 380 780 0 0 {name=l80 lab=vdd}
T {power-down, output gate to vdd} 400 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 780 0 0 {name=M19 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 810 0 0 {name=l81 lab=dn}
C {lab_pin.sym} 700 780 0 0 {name=l82 lab=pdb}
C {lab_pin.sym} 740 750 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 740 780 0 0 {name=l84 lab=vdd}
T {power-down, output gate to vdd} 760 820 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1080 780 0 0 {name=R7 w=1.5u l=1u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1080 750 0 0 {name=l85 lab=sa}
C {lab_pin.sym} 1080 810 0 0 {name=l86 lab=ctail}
T {degeneration, a third of R8 so both sides drop alike} 1120 820 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1440 780 0 0 {name=R8 w=0.5u l=1u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1440 750 0 0 {name=l87 lab=sb}
C {lab_pin.sym} 1440 810 0 0 {name=l88 lab=ctail}
T {degeneration, sets CM loop gain} 1480 820 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 780 0 0 {name=C1 model=cap_cmim w=21u l=21u m=1 spiceprefix=X}
C {lab_pin.sym} 1800 750 0 0 {name=l89 lab=dp}
C {lab_pin.sym} 1800 810 0 0 {name=l90 lab=zp}
T {Miller cap, sets UGF with gm of M1} 1840 820 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1040 0 0 {name=C2 model=cap_cmim w=21u l=21u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1010 0 0 {name=l91 lab=dn}
C {lab_pin.sym} 0 1070 0 0 {name=l92 lab=zn}
T {Miller cap, matches C1} 40 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 360 1040 0 0 {name=R1 w=2u l=1u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 1010 0 0 {name=l93 lab=zp}
C {lab_pin.sym} 360 1070 0 0 {name=l94 lab=outp}
T {nulling resistor, about 1/gm of output} 400 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 720 1040 0 0 {name=R2 w=2u l=1u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 1010 0 0 {name=l95 lab=zn}
C {lab_pin.sym} 720 1070 0 0 {name=l96 lab=outn}
T {nulling resistor, matches R1} 760 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1080 1040 0 0 {name=C3 model=cap_cmim w=14u l=14u m=1 spiceprefix=X}
C {lab_pin.sym} 1080 1010 0 0 {name=l97 lab=dp}
C {lab_pin.sym} 1080 1070 0 0 {name=l98 lab=gp}
T {class-AB coupling, large vs Cgs of M8} 1120 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1440 1040 0 0 {name=C4 model=cap_cmim w=14u l=14u m=1 spiceprefix=X}
C {lab_pin.sym} 1440 1010 0 0 {name=l99 lab=dn}
C {lab_pin.sym} 1440 1070 0 0 {name=l100 lab=gn}
T {class-AB coupling, matches C3} 1480 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 1040 0 0 {name=R3 w=0.5u l=40u model=rppd body=vss spiceprefix=X b=4 m=1}
C {lab_pin.sym} 1800 1010 0 0 {name=l101 lab=ibias}
C {lab_pin.sym} 1800 1070 0 0 {name=l102 lab=gp}
T {class-AB bias, settles in tens of ns} 1840 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1300 0 0 {name=R4 w=0.5u l=40u model=rppd body=vss spiceprefix=X b=4 m=1}
C {lab_pin.sym} 0 1270 0 0 {name=l103 lab=ibias}
C {lab_pin.sym} 0 1330 0 0 {name=l104 lab=gn}
T {class-AB bias, matches R3} 40 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 360 1300 0 0 {name=R5 w=0.5u l=60u model=rppd body=vss spiceprefix=X b=4 m=1}
C {lab_pin.sym} 360 1270 0 0 {name=l105 lab=outp}
C {lab_pin.sym} 360 1330 0 0 {name=l106 lab=cms}
T {CM sense, light load on output} 400 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 720 1300 0 0 {name=R6 w=0.5u l=60u model=rppd body=vss spiceprefix=X b=4 m=1}
C {lab_pin.sym} 720 1270 0 0 {name=l107 lab=outn}
C {lab_pin.sym} 720 1330 0 0 {name=l108 lab=cms}
T {CM sense, matches R5} 760 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1080 1300 0 0 {name=C5 model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {lab_pin.sym} 1080 1270 0 0 {name=l109 lab=outp}
C {lab_pin.sym} 1080 1330 0 0 {name=l110 lab=cms}
T {CM sense bypass, phase lead} 1120 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1440 1300 0 0 {name=C6 model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {lab_pin.sym} 1440 1270 0 0 {name=l111 lab=outn}
C {lab_pin.sym} 1440 1330 0 0 {name=l112 lab=cms}
T {CM sense bypass, matches C5} 1480 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1800 1300 0 0 {name=C7 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1800 1270 0 0 {name=l113 lab=dp}
C {lab_pin.sym} 1800 1330 0 0 {name=l114 lab=vss}
T {wire} 1840 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1560 0 0 {name=C8 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 0 1530 0 0 {name=l115 lab=dn}
C {lab_pin.sym} 0 1590 0 0 {name=l116 lab=vss}
T {wire} 40 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 360 1560 0 0 {name=C9 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 360 1530 0 0 {name=l117 lab=tail}
C {lab_pin.sym} 360 1590 0 0 {name=l118 lab=vss}
T {wire} 400 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 720 1560 0 0 {name=C10 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 720 1530 0 0 {name=l119 lab=ibias}
C {lab_pin.sym} 720 1590 0 0 {name=l120 lab=vss}
T {wire} 760 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1080 1560 0 0 {name=C11 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1080 1530 0 0 {name=l121 lab=pcm}
C {lab_pin.sym} 1080 1590 0 0 {name=l122 lab=vss}
T {wire} 1120 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1440 1560 0 0 {name=C12 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1440 1530 0 0 {name=l123 lab=cms}
C {lab_pin.sym} 1440 1590 0 0 {name=l124 lab=vss}
T {wire} 1480 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 1560 0 0 {name=R9 w=1u l=1u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 1530 0 0 {name=l125 lab=cms}
C {lab_pin.sym} 1800 1590 0 0 {name=l126 lab=cmg}
T {gate feed, gives the CM loop a break point for testbenches} 1840 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2160 1560 0 0 {name=R10 w=0.5u l=20u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2160 1530 0 0 {name=l200 lab=vcm}
C {lab_pin.sym} 2160 1590 0 0 {name=l201 lab=vcmg}
T {vcm gate feed, keeps first-stage kick off the shared vcm line} 2200 1600 0 0 0.2 0.2 {}
