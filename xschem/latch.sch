v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -500 -400 0 0 {name=p1 lab=d}
C {ipin.sym} -500 -370 0 0 {name=p2 lab=db}
C {ipin.sym} -500 -340 0 0 {name=p3 lab=clk}
C {opin.sym} -500 -310 0 0 {name=p4 lab=q}
C {iopin.sym} -500 -280 0 0 {name=p5 lab=VDD}
C {iopin.sym} -500 -250 0 0 {name=p6 lab=VSS}
T {clk low precharges sn and sp to VDD with every tail off} -100 -560 0 0 0.3 0.3 {}
T {both pairs steer their currents into sn and sp, where the NMOS cross-coupled pair regenerates near VDD} -100 -520 0 0 0.3 0.3 {}
T {set and reset inverters} -100 520 0 0 0.3 0.3 {}
T {the first node to fall cuts the pairs, loads and input paths, so a decided latch draws no current} 1700 -560 0 0 0.3 0.3 {}
T {SR latch with static output} 2350 -520 0 0 0.3 0.3 {}
T {estimated wire loads} 3150 -520 0 0 0.3 0.3 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=M1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -100 0 0 {name=l2 lab=sn}
C {lab_pin.sym} 20 -100 0 0 {name=l3 lab=VDD}
T {strong PMOS} 40 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 100 0 0 {name=l4 lab=sn}
C {lab_pin.sym} 20 130 0 0 {name=l5 lab=VSS}
C {lab_pin.sym} 20 100 0 0 {name=l6 lab=VSS}
C {lab_pin.sym} 20 70 0 0 {name=l7 lab=a}
N 20 -70 20 70 {lab=a}
T {trips below the evaluation level} 40 110 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 150 -100 0 0 {name=M3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 170 -130 0 0 {name=l8 lab=VDD}
C {lab_pin.sym} 130 -100 0 0 {name=l9 lab=clk}
C {lab_pin.sym} 170 -100 0 0 {name=l10 lab=VDD}
C {lab_pin.sym} 170 0 0 0 {name=l11 lab=sn}
N 170 -70 170 0 {lab=sn}
T {precharge, small on clk} 190 -160 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 300 -100 0 0 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -130 0 0 {name=l12 lab=VDD}
C {lab_pin.sym} 280 -100 0 0 {name=l13 lab=decided}
C {lab_pin.sym} 320 -100 0 0 {name=l14 lab=VDD}
N 320 -70 320 0 {lab=sn}
T {load, holds sn near VDD} 340 -160 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 450 -100 0 0 {name=M5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 470 -130 0 0 {name=l15 lab=VDD}
C {lab_pin.sym} 430 -100 0 0 {name=l16 lab=sp}
C {lab_pin.sym} 470 -100 0 0 {name=l17 lab=VDD}
N 470 -70 470 0 {lab=sn}
T {keeps the high side} 490 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 100 0 0 {name=M6 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 430 100 0 0 {name=l18 lab=sp}
C {lab_pin.sym} 470 100 0 0 {name=l19 lab=VSS}
N 470 0 470 70 {lab=sn}
N 470 130 470 370 {lab=cn}
T {regeneration, wide for gm} 490 110 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 600 -200 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -200 0 0 {name=l20 lab=d}
C {lab_pin.sym} 620 -200 0 0 {name=l21 lab=VDD}
N 620 -170 620 -130 {lab=p1}
T {P input, as before} 640 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -100 0 0 {name=M8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -100 0 0 {name=l22 lab=decided}
C {lab_pin.sym} 620 -100 0 0 {name=l23 lab=VDD}
N 620 -70 620 0 {lab=sn}
T {cut once decided} 640 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 100 0 0 {name=M9 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 100 0 0 {name=l24 lab=open}
C {lab_pin.sym} 620 100 0 0 {name=l25 lab=VSS}
N 620 0 620 70 {lab=sn}
N 620 130 620 170 {lab=n1}
T {cut once decided} 640 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=M10 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 200 0 0 {name=l26 lab=d}
C {lab_pin.sym} 620 200 0 0 {name=l27 lab=VSS}
N 620 230 620 270 {lab=tn}
T {N input, as before} 640 210 0 0 0.2 0.2 {}
N 170 0 320 0 {lab=sn}
N 320 0 470 0 {lab=sn}
N 470 0 620 0 {lab=sn}

C {sg13g2_pr/sg13_lv_pmos.sym} 750 -300 0 0 {name=M11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 770 -330 0 0 {name=l28 lab=VDD}
C {lab_pin.sym} 730 -300 0 0 {name=l29 lab=decided}
C {lab_pin.sym} 770 -300 0 0 {name=l30 lab=VDD}
N 620 -230 620 -270 {lab=tp}
N 620 -270 770 -270 {lab=tp}
C {lab_pin.sym} 770 -270 0 0 {name=l115 lab=tp}
N 770 -270 920 -270 {lab=tp}
N 920 -270 920 -230 {lab=tp}
T {P tail, off once decided} 790 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 300 0 0 {name=M12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 730 300 0 0 {name=l31 lab=clk}
C {lab_pin.sym} 770 330 0 0 {name=l32 lab=VSS}
C {lab_pin.sym} 770 300 0 0 {name=l33 lab=VSS}
N 620 270 770 270 {lab=tn}
C {lab_pin.sym} 770 270 0 0 {name=l116 lab=tn}
N 770 270 920 270 {lab=tn}
T {limits the N pair at 0.8 VDD} 790 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 400 0 0 {name=M13 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 730 400 0 0 {name=l34 lab=clk}
C {lab_pin.sym} 770 430 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 770 400 0 0 {name=l36 lab=VSS}
N 470 370 770 370 {lab=cn}
C {lab_pin.sym} 770 370 0 0 {name=l117 lab=cn}
N 770 370 1070 370 {lab=cn}
T {regeneration tail} 790 410 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 900 -200 0 0 {name=M14 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 -200 0 0 {name=l37 lab=db}
C {lab_pin.sym} 920 -200 0 0 {name=l38 lab=VDD}
N 920 -170 920 -130 {lab=p2}
T {P input, as before} 940 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -100 0 0 {name=M15 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 -100 0 0 {name=l39 lab=decided}
C {lab_pin.sym} 920 -100 0 0 {name=l40 lab=VDD}
N 920 -70 920 0 {lab=sp}
T {cut once decided} 940 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 100 0 0 {name=M16 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 100 0 0 {name=l41 lab=open}
C {lab_pin.sym} 920 100 0 0 {name=l42 lab=VSS}
N 920 0 920 70 {lab=sp}
N 920 130 920 170 {lab=n2}
T {cut once decided} 940 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 200 0 0 {name=M17 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 200 0 0 {name=l43 lab=db}
C {lab_pin.sym} 920 200 0 0 {name=l44 lab=VSS}
N 920 230 920 270 {lab=tn}
T {N input, as before} 940 210 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 1050 -100 0 0 {name=M18 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1070 -130 0 0 {name=l45 lab=VDD}
C {lab_pin.sym} 1030 -100 0 0 {name=l46 lab=sn}
C {lab_pin.sym} 1070 -100 0 0 {name=l47 lab=VDD}
N 1070 -70 1070 0 {lab=sp}
T {keeps the high side} 1090 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1050 100 0 0 {name=M19 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1030 100 0 0 {name=l48 lab=sn}
C {lab_pin.sym} 1070 100 0 0 {name=l49 lab=VSS}
N 1070 0 1070 70 {lab=sp}
N 1070 130 1070 370 {lab=cn}
T {regeneration, wide for gm} 1090 110 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -100 0 0 {name=M20 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -130 0 0 {name=l50 lab=VDD}
C {lab_pin.sym} 1180 -100 0 0 {name=l51 lab=decided}
C {lab_pin.sym} 1220 -100 0 0 {name=l52 lab=VDD}
N 1220 -70 1220 0 {lab=sp}
T {load, holds sp near VDD} 1240 -160 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 1350 -100 0 0 {name=M21 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1370 -130 0 0 {name=l53 lab=VDD}
C {lab_pin.sym} 1330 -100 0 0 {name=l54 lab=clk}
C {lab_pin.sym} 1370 -100 0 0 {name=l55 lab=VDD}
C {lab_pin.sym} 1370 0 0 0 {name=l56 lab=sp}
N 1370 -70 1370 0 {lab=sp}
T {precharge, small on clk} 1390 -160 0 0 0.2 0.2 {}
N 920 0 1070 0 {lab=sp}
N 1070 0 1220 0 {lab=sp}
N 1220 0 1370 0 {lab=sp}

C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -100 0 0 {name=M22 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -130 0 0 {name=l57 lab=VDD}
C {lab_pin.sym} 1480 -100 0 0 {name=l58 lab=sp}
C {lab_pin.sym} 1520 -100 0 0 {name=l59 lab=VDD}
T {strong PMOS} 1540 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 100 0 0 {name=M23 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 100 0 0 {name=l60 lab=sp}
C {lab_pin.sym} 1520 130 0 0 {name=l61 lab=VSS}
C {lab_pin.sym} 1520 100 0 0 {name=l62 lab=VSS}
C {lab_pin.sym} 1520 70 0 0 {name=l63 lab=b}
N 1520 -70 1520 70 {lab=b}
T {trips below the evaluation level} 1540 110 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -200 0 0 {name=M24 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -230 0 0 {name=l64 lab=VDD}
C {lab_pin.sym} 1780 -200 0 0 {name=l65 lab=a}
C {lab_pin.sym} 1820 -200 0 0 {name=l66 lab=VDD}
N 1820 -170 1820 -130 {lab=ab}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -100 0 0 {name=M25 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 -100 0 0 {name=l67 lab=b}
C {lab_pin.sym} 1820 -100 0 0 {name=l68 lab=VDD}
N 1820 -70 1820 0 {lab=open}
T {NOR stack, timing not critical} 1840 -90 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 0 0 0 {name=l69 lab=open}
T {NOR, timing not critical} 1840 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 100 0 0 {name=M26 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 100 0 0 {name=l70 lab=a}
C {lab_pin.sym} 1820 130 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 1820 100 0 0 {name=l72 lab=VSS}
N 1820 0 1820 70 {lab=open}
T {NOR} 1840 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1950 100 0 0 {name=M27 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1930 100 0 0 {name=l73 lab=b}
C {lab_pin.sym} 1970 130 0 0 {name=l74 lab=VSS}
C {lab_pin.sym} 1970 100 0 0 {name=l75 lab=VSS}
N 1820 0 1970 0 {lab=open}
N 1970 0 1970 70 {lab=open}
T {NOR, timing not critical} 1990 110 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 2150 -100 0 0 {name=M28 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2170 -130 0 0 {name=l76 lab=VDD}
C {lab_pin.sym} 2130 -100 0 0 {name=l77 lab=open}
C {lab_pin.sym} 2170 -100 0 0 {name=l78 lab=VDD}
T {inverter, timing not critical} 2190 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2150 100 0 0 {name=M29 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2130 100 0 0 {name=l79 lab=open}
C {lab_pin.sym} 2170 130 0 0 {name=l80 lab=VSS}
C {lab_pin.sym} 2170 100 0 0 {name=l81 lab=VSS}
C {lab_pin.sym} 2170 70 0 0 {name=l82 lab=decided}
N 2170 -70 2170 70 {lab=decided}
T {inverter} 2190 110 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -100 0 0 {name=M30 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -130 0 0 {name=l83 lab=VDD}
C {lab_pin.sym} 2380 -100 0 0 {name=l84 lab=qb}
C {lab_pin.sym} 2420 -100 0 0 {name=l85 lab=VDD}
N 2420 -70 2420 0 {lab=q}
C {lab_pin.sym} 2420 0 0 0 {name=l86 lab=q}
T {keeper, a quarter of the reset device} 2440 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 100 0 0 {name=M31 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2380 100 0 0 {name=l87 lab=qb}
C {lab_pin.sym} 2420 130 0 0 {name=l88 lab=VSS}
C {lab_pin.sym} 2420 100 0 0 {name=l89 lab=VSS}
N 2420 0 2420 70 {lab=q}
T {keeper} 2440 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2550 100 0 0 {name=M32 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2530 100 0 0 {name=l90 lab=b}
C {lab_pin.sym} 2570 130 0 0 {name=l91 lab=VSS}
C {lab_pin.sym} 2570 100 0 0 {name=l92 lab=VSS}
N 2420 0 2570 0 {lab=q}
N 2570 0 2570 70 {lab=q}
T {reset, overrides the keeper} 2590 110 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 2800 -100 0 0 {name=M33 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 -130 0 0 {name=l93 lab=VDD}
C {lab_pin.sym} 2780 -100 0 0 {name=l94 lab=q}
C {lab_pin.sym} 2820 -100 0 0 {name=l95 lab=VDD}
N 2820 -70 2820 0 {lab=qb}
C {lab_pin.sym} 2820 0 0 0 {name=l96 lab=qb}
T {keeper, a quarter of the set device} 2840 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 100 0 0 {name=M34 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2780 100 0 0 {name=l97 lab=q}
C {lab_pin.sym} 2820 130 0 0 {name=l98 lab=VSS}
C {lab_pin.sym} 2820 100 0 0 {name=l99 lab=VSS}
N 2820 0 2820 70 {lab=qb}
T {keeper} 2840 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2950 100 0 0 {name=M35 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2930 100 0 0 {name=l100 lab=a}
C {lab_pin.sym} 2970 130 0 0 {name=l101 lab=VSS}
C {lab_pin.sym} 2970 100 0 0 {name=l102 lab=VSS}
N 2820 0 2970 0 {lab=qb}
N 2970 0 2970 70 {lab=qb}
T {set, overrides the keeper} 2990 110 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cpara.sym} 3200 -400 0 0 {name=C1 model=cparasitic C=0.3f spiceprefix=X}
C {lab_pin.sym} 3200 -430 0 0 {name=l103 lab=sn}
C {lab_pin.sym} 3200 -370 0 0 {name=l104 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3200 -250 0 0 {name=C2 model=cparasitic C=0.3f spiceprefix=X}
C {lab_pin.sym} 3200 -280 0 0 {name=l105 lab=sp}
C {lab_pin.sym} 3200 -220 0 0 {name=l106 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3200 -100 0 0 {name=C3 model=cparasitic C=0.2f spiceprefix=X}
C {lab_pin.sym} 3200 -130 0 0 {name=l107 lab=a}
C {lab_pin.sym} 3200 -70 0 0 {name=l108 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3200 50 0 0 {name=C4 model=cparasitic C=0.2f spiceprefix=X}
C {lab_pin.sym} 3200 20 0 0 {name=l109 lab=b}
C {lab_pin.sym} 3200 80 0 0 {name=l110 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3200 200 0 0 {name=C5 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 3200 170 0 0 {name=l111 lab=q}
C {lab_pin.sym} 3200 230 0 0 {name=l112 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3200 350 0 0 {name=C6 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 3200 320 0 0 {name=l113 lab=qb}
C {lab_pin.sym} 3200 380 0 0 {name=l114 lab=VSS}

T {At ss_cold the loads hold sn and sp near 0.75 V during evaluation, where the NMOS pair carries about 20 times its mid-rail current.} -100 600 0 0 0.3 0.3 {}
T {Drive q only through a and b. A set device gated by sn itself was faster, but its load on sn followed the state of q} -100 640 0 0 0.3 0.3 {}
T {and on inputs of 5 mV the latch followed its last decision.} -100 670 0 0 0.3 0.3 {}
T {The pairs are cut through their cascodes, because a shared tail leaves a path from the high node to the low one through both inputs.} -100 710 0 0 0.3 0.3 {}
