v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
N -1100 -600 2100 -600 {lab=vdd}
N -1100 600 2100 600 {lab=vss}
N -960 -330 -960 -600 {lab=vdd}
N -820 -330 -820 -600 {lab=vdd}
N -680 -330 -680 -600 {lab=vdd}
N -480 -330 -480 -600 {lab=vdd}
N -340 -330 -340 -600 {lab=vdd}
N -200 -330 -200 -600 {lab=vdd}
N -960 -270 -960 -200 {lab=dp}
N -960 -200 -820 -200 {lab=dp}
N -820 -270 -820 -200 {lab=dp}
N -820 -200 -680 -200 {lab=dp}
N -680 -270 -680 -200 {lab=dp}
N -680 -200 -680 -130 {lab=dp}
N -480 -270 -480 -200 {lab=dn}
N -480 -200 -480 -130 {lab=dn}
N -480 -200 -340 -200 {lab=dn}
N -340 -270 -340 -200 {lab=dn}
N -340 -200 -200 -200 {lab=dn}
N -200 -270 -200 -200 {lab=dn}
N -680 -70 -680 -40 {lab=tail}
N -680 -40 -580 -40 {lab=tail}
N -580 -40 -480 -40 {lab=tail}
N -480 -40 -480 -70 {lab=tail}
N -580 -40 -580 0 {lab=tail}
N -580 60 -580 600 {lab=vss}
N -1100 -100 -720 -100 {lab=inp}
N 220 -330 220 -600 {lab=vdd}
N 360 -330 360 -600 {lab=vdd}
N 180 -300 150 -300 {lab=pcm}
N 150 -300 150 -240 {lab=pcm}
N 150 -240 220 -240 {lab=pcm}
N 220 -270 220 -240 {lab=pcm}
N 220 -240 220 -130 {lab=pcm}
N 360 -270 360 -240 {lab=pcm}
N 360 -240 220 -240 {lab=pcm}
N 220 -70 220 -30 {lab=sa}
N 420 -70 420 -40 {lab=sb}
N 420 -40 510 -40 {lab=sb}
N 510 -40 600 -40 {lab=sb}
N 600 -40 600 -70 {lab=sb}
N 510 -30 510 -40 {lab=sb}
N 220 30 220 80 {lab=ctail}
N 220 80 360 80 {lab=ctail}
N 360 80 510 80 {lab=ctail}
N 510 80 510 30 {lab=ctail}
N 360 120 360 80 {lab=ctail}
N 360 180 360 600 {lab=vss}
N 380 -100 380 -180 {lab=vcmg}
N 380 -180 510 -180 {lab=vcmg}
N 510 -180 640 -180 {lab=vcmg}
N 640 -180 640 -100 {lab=vcmg}
N 510 -200 510 -180 {lab=vcmg}
N 180 -100 100 -100 {lab=cmg}
N 780 150 780 100 {lab=ibias}
N 780 100 820 100 {lab=ibias}
N 820 120 820 100 {lab=ibias}
N 820 100 820 60 {lab=ibias}
N 960 120 960 100 {lab=ibias}
N 960 100 820 100 {lab=ibias}
N 820 180 820 600 {lab=vss}
N 960 180 960 600 {lab=vss}
N 1220 -330 1220 -600 {lab=vdd}
N 1220 -270 1220 -50 {lab=outp}
N 1220 -50 1220 -20 {lab=outp}
N 1220 -20 1220 70 {lab=outp}
N 1220 130 1220 600 {lab=vss}
N 1100 -230 1100 -300 {lab=dp}
N 1100 -300 1180 -300 {lab=dp}
N 1100 -170 1100 -130 {lab=zp}
N 1100 -70 1100 -50 {lab=outp}
N 1100 -50 1220 -50 {lab=outp}
N 1100 80 1100 100 {lab=gp}
N 1100 100 1180 100 {lab=gp}
N 1000 100 1100 100 {lab=gp}
N 1620 -330 1620 -600 {lab=vdd}
N 1620 -270 1620 -50 {lab=outn}
N 1620 -50 1620 40 {lab=outn}
N 1620 40 1620 70 {lab=outn}
N 1620 130 1620 600 {lab=vss}
N 1500 -230 1500 -300 {lab=dn}
N 1500 -300 1580 -300 {lab=dn}
N 1500 -170 1500 -130 {lab=zn}
N 1500 -70 1500 -50 {lab=outn}
N 1500 -50 1620 -50 {lab=outn}
N 1500 80 1500 100 {lab=gn}
N 1500 100 1580 100 {lab=gn}
N 1400 100 1500 100 {lab=gn}
N 1220 -20 2100 -20 {lab=outp}
N 1620 40 2100 40 {lab=outn}
N 1700 170 1700 -20 {lab=outp}
N 1780 170 1780 40 {lab=outn}
N 1860 170 1860 -20 {lab=outp}
N 1940 170 1940 40 {lab=outn}
N 1700 230 1700 260 {lab=cms}
N 1700 260 1780 260 {lab=cms}
N 1780 230 1780 260 {lab=cms}
N 1780 260 1860 260 {lab=cms}
N 1860 230 1860 260 {lab=cms}
N 1860 260 1940 260 {lab=cms}
N 1940 230 1940 260 {lab=cms}
N -300 430 -300 600 {lab=vss}
N -220 430 -220 600 {lab=vss}
N -140 430 -140 600 {lab=vss}
N -60 430 -60 600 {lab=vss}
N 20 430 20 600 {lab=vss}
N 100 430 100 600 {lab=vss}
C {ipin.sym} -1100 -100 0 0 {name=p1 lab=inp}
C {ipin.sym} -1100 200 0 0 {name=p2 lab=inn}
C {opin.sym} 2100 -20 0 0 {name=p3 lab=outp}
C {opin.sym} 2100 40 0 0 {name=p4 lab=outn}
C {ipin.sym} -1100 260 0 0 {name=p5 lab=vcm}
C {iopin.sym} -1100 320 0 0 {name=p6 lab=ibias}
C {ipin.sym} -1100 380 0 0 {name=p7 lab=pd}
C {ipin.sym} -1100 440 0 0 {name=p8 lab=pdb}
C {iopin.sym} -1100 -600 0 0 {name=p9 lab=vdd}
C {iopin.sym} -1100 600 0 0 {name=p10 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -980 -300 0 0 {name=M18 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1000 -300 0 0 {name=l1 lab=pdb}
C {lab_pin.sym} -960 -300 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} -960 -200 0 0 {name=l3 lab=dp}
T {power-down, output gate to vdd} -1080 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -840 -300 0 0 {name=M20 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -860 -300 0 0 {name=l4 lab=dn}
C {lab_pin.sym} -820 -300 0 1 {name=l5 lab=vdd}
T {cross-coupled, raises first-stage gain} -880 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -700 -300 0 0 {name=M4 l=0.5u w=20u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -720 -300 0 0 {name=l6 lab=pcm}
C {lab_pin.sym} -680 -300 0 1 {name=l7 lab=vdd}
T {first-stage load, CMFB mirror, wider for pcm headroom at ss 85 C} -740 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -460 -300 0 1 {name=M5 l=0.5u w=20u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -440 -300 0 1 {name=l8 lab=pcm}
C {lab_pin.sym} -480 -300 0 0 {name=l9 lab=vdd}
T {first-stage load, matches M4} -520 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -320 -300 0 1 {name=M21 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -300 -300 0 1 {name=l10 lab=dp}
C {lab_pin.sym} -340 -300 0 0 {name=l11 lab=vdd}
T {cross-coupled, matches M20} -380 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -180 -300 0 1 {name=M19 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -160 -300 0 1 {name=l12 lab=pdb}
C {lab_pin.sym} -200 -300 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} -200 -200 0 1 {name=l14 lab=dn}
T {power-down, output gate to vdd} -240 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -700 -100 0 0 {name=M1 l=1u w=80u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -680 -100 0 1 {name=l15 lab=vss}
T {input pair, large W*L for 1/f noise} -1040 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -460 -100 0 1 {name=M2 l=1u w=80u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -440 -100 0 1 {name=l16 lab=inn}
C {lab_pin.sym} -480 -100 0 0 {name=l17 lab=vss}
T {input pair, matches M1} -420 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 30 0 0 {name=M3 l=0.5u w=64u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -620 30 0 0 {name=l18 lab=ibias}
C {lab_pin.sym} -580 30 0 1 {name=l19 lab=vss}
C {lab_pin.sym} -580 -40 0 1 {name=l20 lab=tail}
T {tail 16x} -560 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -300 0 0 {name=M14 l=0.5u w=13u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -300 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 150 -240 0 0 {name=l22 lab=pcm}
T {CMFB diode, ratio 1.54 balances dp at cms = vcm} 40 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 -300 0 0 {name=M17 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -300 0 0 {name=l23 lab=pdb}
C {lab_pin.sym} 360 -300 0 1 {name=l24 lab=vdd}
T {power-down, load gate to vdd} 320 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -100 0 0 {name=M11 l=0.5u w=36u ng=9 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -100 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 180 -100 0 0 {name=l26 lab=cmg}
C {lab_pin.sym} 220 -70 0 1 {name=l27 lab=sa}
T {CMFB pair, sense side, 3/4 of the tail at the density of M12, wide so ctail stays above vdsat of M13} -20 160 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 220 0 0 0 {name=R7 w=1.5u l=1u model=rppd body=vss spiceprefix=X b=0 m=1}
T {degeneration, a third of R8 so both sides drop alike} -20 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -100 0 0 {name=M12 l=0.5u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -130 0 1 {name=l28 lab=dp}
C {lab_pin.sym} 420 -100 0 1 {name=l29 lab=vss}
T {CMFB reference half into dp, 1/8 of the tail, pulls outputs up from a low state} -20 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 -100 0 1 {name=M15 l=0.5u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 600 -130 0 0 {name=l30 lab=dn}
C {lab_pin.sym} 600 -100 0 0 {name=l31 lab=vss}
T {CMFB reference half into dn, matches M12} -20 250 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 510 0 0 0 {name=R8 w=0.5u l=1u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 510 -40 0 1 {name=l32 lab=sb}
T {degeneration, sets CM loop gain} -20 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 150 0 0 {name=M13 l=0.5u w=32u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 150 0 0 {name=l33 lab=ibias}
C {lab_pin.sym} 360 150 0 1 {name=l34 lab=vss}
C {lab_pin.sym} 360 80 0 1 {name=l35 lab=ctail}
T {CMFB tail 8x, the large diode current puts the pcm pole well above the CM crossing} -20 310 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 510 -230 0 0 {name=R10 w=0.5u l=20u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 510 -260 0 0 {name=l36 lab=vcm}
C {lab_pin.sym} 510 -180 0 1 {name=l37 lab=vcmg}
T {vcm gate feed, keeps first-stage kick off the shared vcm line} 540 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 100 -130 0 0 {name=R9 w=1u l=1u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 -160 0 0 {name=l38 lab=cms}
T {gate feed, gives the CM loop a break point for testbenches} -20 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 150 0 0 {name=M10 l=0.5u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 150 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 820 60 0 0 {name=l40 lab=ibias}
T {reference diode, 2 um fingers at 1/2 density so every nmos mirror keeps about 60 mV more vds than vdsat} 700 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 150 0 0 {name=M16 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 150 0 0 {name=l41 lab=pd}
C {lab_pin.sym} 960 150 0 1 {name=l42 lab=vss}
T {power-down, mirror gate to vss} 700 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -300 0 0 {name=M6 l=0.3u w=512u ng=64 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -300 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 1100 -300 0 0 {name=l44 lab=dp}
T {output pmos, as in opamp, which sized it for y1 at 0.26 V a side} 1060 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1100 -200 0 0 {name=C1 model=cap_cmim w=17u l=17u m=1 spiceprefix=X}
T {Miller cap, sets UGF with gm of M1} 900 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1100 -100 0 0 {name=R1 w=0.5u l=5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1100 -130 0 0 {name=l45 lab=zp}
T {nulling resistor, 2.7 kohm, its zero
lifts the UGF with the flash load} 800 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 100 0 0 {name=M8 l=0.5u w=128u ng=64 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 100 0 1 {name=l46 lab=vss}
T {class-AB nmos, 32x quiescent, as in opamp} 1060 360 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1100 50 0 0 {name=C3 model=cap_cmim w=14u l=14u m=1 spiceprefix=X}
C {lab_pin.sym} 1100 20 0 0 {name=l47 lab=dp}
C {lab_pin.sym} 1100 100 0 0 {name=l48 lab=gp}
T {class-AB coupling, large vs Cgs of M8} 1060 390 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 130 0 0 {name=R3 w=0.5u l=40u model=rppd body=vss spiceprefix=X b=4 m=1}
C {lab_pin.sym} 1000 160 0 0 {name=l49 lab=ibias}
T {class-AB bias, settles in tens of ns} 1060 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -300 0 0 {name=M7 l=0.3u w=512u ng=64 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -300 0 1 {name=l50 lab=vdd}
C {lab_pin.sym} 1500 -300 0 0 {name=l51 lab=dn}
T {output pmos, matches M6} 1560 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 -200 0 0 {name=C2 model=cap_cmim w=17u l=17u m=1 spiceprefix=X}
T {Miller cap, matches C1} 1320 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 -100 0 0 {name=R2 w=0.5u l=5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 -130 0 0 {name=l52 lab=zn}
T {nulling resistor, matches R1} 1300 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 100 0 0 {name=M9 l=0.5u w=128u ng=64 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 100 0 1 {name=l53 lab=vss}
T {class-AB nmos, matches M8} 1460 450 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 50 0 0 {name=C4 model=cap_cmim w=14u l=14u m=1 spiceprefix=X}
C {lab_pin.sym} 1500 20 0 0 {name=l54 lab=dn}
C {lab_pin.sym} 1500 100 0 0 {name=l55 lab=gn}
T {class-AB coupling, matches C3} 1460 480 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 130 0 0 {name=R4 w=0.5u l=40u model=rppd body=vss spiceprefix=X b=4 m=1}
C {lab_pin.sym} 1400 160 0 0 {name=l56 lab=ibias}
T {class-AB bias, matches R3} 1460 510 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1700 200 0 0 {name=R5 w=0.5u l=60u model=rppd body=vss spiceprefix=X b=4 m=1}
C {lab_pin.sym} 1700 260 0 0 {name=l57 lab=cms}
T {CM sense, light load on output} 1720 300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1780 200 0 0 {name=R6 w=0.5u l=60u model=rppd body=vss spiceprefix=X b=4 m=1}
T {CM sense, matches R5} 1720 330 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1860 200 0 0 {name=C5 model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
T {CM sense bypass, phase lead} 1720 360 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1940 200 0 0 {name=C6 model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
T {CM sense bypass, matches C5} 1720 390 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -300 400 0 0 {name=C7 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} -300 370 0 0 {name=l58 lab=dp}
C {sg13g2_pr/cap_cpara.sym} -220 400 0 0 {name=C8 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} -220 370 0 0 {name=l59 lab=dn}
C {sg13g2_pr/cap_cpara.sym} -140 400 0 0 {name=C9 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} -140 370 0 0 {name=l60 lab=tail}
C {sg13g2_pr/cap_cpara.sym} -60 400 0 0 {name=C10 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} -60 370 0 0 {name=l61 lab=ibias}
C {sg13g2_pr/cap_cpara.sym} 20 400 0 0 {name=C11 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l62 lab=pcm}
C {sg13g2_pr/cap_cpara.sym} 100 400 0 0 {name=C12 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 100 370 0 0 {name=l63 lab=cms}
T {estimated wire loads} -320 470 0 0 0.2 0.2 {}
