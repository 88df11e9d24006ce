v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -800 -300 0 0 {name=p1 lab=d}
C {ipin.sym} -800 -270 0 0 {name=p2 lab=db}
C {ipin.sym} -800 -240 0 0 {name=p3 lab=clk}
C {opin.sym} -800 -210 0 0 {name=p4 lab=q}
C {iopin.sym} -800 -180 0 0 {name=p5 lab=VDD}
C {iopin.sym} -800 -150 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 600 0 0 {name=M1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 570 0 0 {name=l1 lab=clkb}
C {lab_pin.sym} -420 600 0 0 {name=l2 lab=clk}
C {lab_pin.sym} -380 630 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} -380 600 0 0 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 450 0 0 {name=M2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 420 0 0 {name=l5 lab=VDD}
C {lab_pin.sym} -420 450 0 0 {name=l6 lab=clk}
C {lab_pin.sym} -380 480 0 0 {name=l7 lab=clkb}
C {lab_pin.sym} -380 450 0 0 {name=l8 lab=VDD}
T {clkb drives the P tails, equalizer and set gates} -360 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=M3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l9 lab=tn}
C {lab_pin.sym} -20 600 0 0 {name=l10 lab=clk}
C {lab_pin.sym} 20 630 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 20 600 0 0 {name=l12 lab=VSS}
T {narrow tail keeps the pair below the core at the ends of the range} 40 610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 450 0 0 {name=M4 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 420 0 0 {name=l13 lab=sn}
C {lab_pin.sym} -220 450 0 0 {name=l14 lab=d}
C {lab_pin.sym} -180 480 0 0 {name=l15 lab=tn}
C {lab_pin.sym} -180 450 0 0 {name=l16 lab=VSS}
T {N pair for the upper half of the range} -160 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 450 0 0 {name=M5 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 420 0 0 {name=l17 lab=sp}
C {lab_pin.sym} 180 450 0 0 {name=l18 lab=db}
C {lab_pin.sym} 220 480 0 0 {name=l19 lab=tn}
C {lab_pin.sym} 220 450 0 0 {name=l20 lab=VSS}
T {N pair for the upper half of the range} 240 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=M6 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 0 {name=l21 lab=VDD}
C {lab_pin.sym} -20 -300 0 0 {name=l22 lab=clkb}
C {lab_pin.sym} 20 -270 0 0 {name=l23 lab=tp}
C {lab_pin.sym} 20 -300 0 0 {name=l24 lab=VDD}
T {narrow tail keeps the pair below the core at the ends of the range} 40 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -150 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 -180 0 0 {name=l25 lab=tp}
C {lab_pin.sym} -220 -150 0 0 {name=l26 lab=d}
C {lab_pin.sym} -180 -120 0 0 {name=l27 lab=sn}
C {lab_pin.sym} -180 -150 0 0 {name=l28 lab=VDD}
T {P pair for the lower half, wider for the weaker PMOS} -160 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -150 0 0 {name=M8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -180 0 0 {name=l29 lab=tp}
C {lab_pin.sym} 180 -150 0 0 {name=l30 lab=db}
C {lab_pin.sym} 220 -120 0 0 {name=l31 lab=sp}
C {lab_pin.sym} 220 -150 0 0 {name=l32 lab=VDD}
T {P pair for the lower half, wider for the weaker PMOS} 240 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=M9 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l33 lab=cn}
C {lab_pin.sym} -20 300 0 0 {name=l34 lab=clk}
C {lab_pin.sym} 20 330 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 20 300 0 0 {name=l36 lab=VSS}
T {core tails sink and source far more than the pairs} 40 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M10 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l37 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l38 lab=clkb}
C {lab_pin.sym} 20 30 0 0 {name=l39 lab=cp}
C {lab_pin.sym} 20 0 0 0 {name=l40 lab=VDD}
T {core tails sink and source far more than the pairs} 40 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 150 0 0 {name=M11 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 120 0 0 {name=l41 lab=sn}
C {lab_pin.sym} -220 150 0 0 {name=l42 lab=sp}
C {lab_pin.sym} -180 180 0 0 {name=l43 lab=cn}
C {lab_pin.sym} -180 150 0 0 {name=l44 lab=VSS}
T {regeneration} -160 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 150 0 0 {name=M12 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 120 0 0 {name=l45 lab=sp}
C {lab_pin.sym} 180 150 0 0 {name=l46 lab=sn}
C {lab_pin.sym} 220 180 0 0 {name=l47 lab=cn}
C {lab_pin.sym} 220 150 0 0 {name=l48 lab=VSS}
T {regeneration} 240 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 0 0 0 {name=M13 l=0.13u w=1.35u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 -30 0 0 {name=l49 lab=cp}
C {lab_pin.sym} -220 0 0 0 {name=l50 lab=sp}
C {lab_pin.sym} -180 30 0 0 {name=l51 lab=sn}
C {lab_pin.sym} -180 0 0 0 {name=l52 lab=VDD}
T {regeneration} -160 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=M14 l=0.13u w=1.35u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l53 lab=cp}
C {lab_pin.sym} 180 0 0 0 {name=l54 lab=sn}
C {lab_pin.sym} 220 30 0 0 {name=l55 lab=sp}
C {lab_pin.sym} 220 0 0 0 {name=l56 lab=VDD}
T {regeneration} 240 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 150 0 0 {name=M15 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 120 0 0 {name=l57 lab=sn}
C {lab_pin.sym} 380 150 0 0 {name=l58 lab=clkb}
C {lab_pin.sym} 420 180 0 0 {name=l59 lab=sp}
C {lab_pin.sym} 420 150 0 0 {name=l60 lab=VSS}
T {equalizer, wide enough to clear the last decision} 440 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=M16 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l61 lab=sp}
C {lab_pin.sym} 380 0 0 0 {name=l62 lab=clk}
C {lab_pin.sym} 420 30 0 0 {name=l63 lab=sn}
C {lab_pin.sym} 420 0 0 0 {name=l64 lab=VDD}
T {equalizer, wide enough to clear the last decision} 440 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -350 0 0 {name=M17 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -380 0 0 {name=l65 lab=VDD}
C {lab_pin.sym} 780 -350 0 0 {name=l66 lab=clkb}
C {lab_pin.sym} 820 -320 0 0 {name=l67 lab=a1}
C {lab_pin.sym} 820 -350 0 0 {name=l68 lab=VDD}
T {set gate} 840 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -200 0 0 {name=M18 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -230 0 0 {name=l69 lab=a1}
C {lab_pin.sym} 780 -200 0 0 {name=l70 lab=sn}
C {lab_pin.sym} 820 -170 0 0 {name=l71 lab=a}
C {lab_pin.sym} 820 -200 0 0 {name=l72 lab=VDD}
T {set gate} 840 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -50 0 0 {name=M19 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -80 0 0 {name=l73 lab=a}
C {lab_pin.sym} 780 -50 0 0 {name=l74 lab=sn}
C {lab_pin.sym} 820 -20 0 0 {name=l75 lab=VSS}
C {lab_pin.sym} 820 -50 0 0 {name=l76 lab=VSS}
T {set gate, low trip point ignores the equalized level} 840 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -50 0 0 {name=M20 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -80 0 0 {name=l77 lab=a}
C {lab_pin.sym} 980 -50 0 0 {name=l78 lab=clkb}
C {lab_pin.sym} 1020 -20 0 0 {name=l79 lab=VSS}
C {lab_pin.sym} 1020 -50 0 0 {name=l80 lab=VSS}
T {set gate} 1040 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 150 0 0 {name=M21 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 120 0 0 {name=l81 lab=VDD}
C {lab_pin.sym} 780 150 0 0 {name=l82 lab=clkb}
C {lab_pin.sym} 820 180 0 0 {name=l83 lab=b1}
C {lab_pin.sym} 820 150 0 0 {name=l84 lab=VDD}
T {reset gate} 840 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 300 0 0 {name=M22 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 270 0 0 {name=l85 lab=b1}
C {lab_pin.sym} 780 300 0 0 {name=l86 lab=sp}
C {lab_pin.sym} 820 330 0 0 {name=l87 lab=b}
C {lab_pin.sym} 820 300 0 0 {name=l88 lab=VDD}
T {reset gate} 840 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 450 0 0 {name=M23 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 420 0 0 {name=l89 lab=b}
C {lab_pin.sym} 780 450 0 0 {name=l90 lab=sp}
C {lab_pin.sym} 820 480 0 0 {name=l91 lab=VSS}
C {lab_pin.sym} 820 450 0 0 {name=l92 lab=VSS}
T {reset gate, low trip point ignores the equalized level} 840 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 450 0 0 {name=M24 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 420 0 0 {name=l93 lab=b}
C {lab_pin.sym} 980 450 0 0 {name=l94 lab=clkb}
C {lab_pin.sym} 1020 480 0 0 {name=l95 lab=VSS}
C {lab_pin.sym} 1020 450 0 0 {name=l96 lab=VSS}
T {reset gate} 1040 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -350 0 0 {name=M25 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -380 0 0 {name=l97 lab=VDD}
C {lab_pin.sym} 1380 -350 0 0 {name=l98 lab=b}
C {lab_pin.sym} 1420 -320 0 0 {name=l99 lab=q1}
C {lab_pin.sym} 1420 -350 0 0 {name=l100 lab=VDD}
T {reset} 1440 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -200 0 0 {name=M26 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -230 0 0 {name=l101 lab=q1}
C {lab_pin.sym} 1380 -200 0 0 {name=l102 lab=qb}
C {lab_pin.sym} 1420 -170 0 0 {name=l103 lab=q}
C {lab_pin.sym} 1420 -200 0 0 {name=l104 lab=VDD}
T {hold} 1440 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -50 0 0 {name=M27 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -80 0 0 {name=l105 lab=q}
C {lab_pin.sym} 1380 -50 0 0 {name=l106 lab=b}
C {lab_pin.sym} 1420 -20 0 0 {name=l107 lab=VSS}
C {lab_pin.sym} 1420 -50 0 0 {name=l108 lab=VSS}
T {reset} 1440 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -50 0 0 {name=M28 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -80 0 0 {name=l109 lab=q}
C {lab_pin.sym} 1580 -50 0 0 {name=l110 lab=qb}
C {lab_pin.sym} 1620 -20 0 0 {name=l111 lab=VSS}
C {lab_pin.sym} 1620 -50 0 0 {name=l112 lab=VSS}
T {hold} 1640 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 150 0 0 {name=M29 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 120 0 0 {name=l113 lab=VDD}
C {lab_pin.sym} 1380 150 0 0 {name=l114 lab=a}
C {lab_pin.sym} 1420 180 0 0 {name=l115 lab=r1}
C {lab_pin.sym} 1420 150 0 0 {name=l116 lab=VDD}
T {set} 1440 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 300 0 0 {name=M30 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 270 0 0 {name=l117 lab=r1}
C {lab_pin.sym} 1380 300 0 0 {name=l118 lab=q}
C {lab_pin.sym} 1420 330 0 0 {name=l119 lab=qb}
C {lab_pin.sym} 1420 300 0 0 {name=l120 lab=VDD}
T {hold} 1440 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 450 0 0 {name=M31 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 420 0 0 {name=l121 lab=qb}
C {lab_pin.sym} 1380 450 0 0 {name=l122 lab=a}
C {lab_pin.sym} 1420 480 0 0 {name=l123 lab=VSS}
C {lab_pin.sym} 1420 450 0 0 {name=l124 lab=VSS}
T {set} 1440 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 450 0 0 {name=M32 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 420 0 0 {name=l125 lab=qb}
C {lab_pin.sym} 1580 450 0 0 {name=l126 lab=q}
C {lab_pin.sym} 1620 480 0 0 {name=l127 lab=VSS}
C {lab_pin.sym} 1620 450 0 0 {name=l128 lab=VSS}
T {hold} 1640 460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2200 -200 0 0 {name=C1 model=cparasitic C=0.3f spiceprefix=X}
C {lab_pin.sym} 2200 -230 0 0 {name=l129 lab=sn}
C {lab_pin.sym} 2200 -170 0 0 {name=l130 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2200 -50 0 0 {name=C2 model=cparasitic C=0.3f spiceprefix=X}
C {lab_pin.sym} 2200 -80 0 0 {name=l131 lab=sp}
C {lab_pin.sym} 2200 -20 0 0 {name=l132 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2200 100 0 0 {name=C3 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 2200 70 0 0 {name=l133 lab=q}
C {lab_pin.sym} 2200 130 0 0 {name=l134 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2200 250 0 0 {name=C4 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 2200 220 0 0 {name=l135 lab=qb}
C {lab_pin.sym} 2200 280 0 0 {name=l136 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2200 400 0 0 {name=C5 model=cparasitic C=0.2f spiceprefix=X}
C {lab_pin.sym} 2200 370 0 0 {name=l137 lab=a}
C {lab_pin.sym} 2200 430 0 0 {name=l138 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2200 550 0 0 {name=C6 model=cparasitic C=0.2f spiceprefix=X}
C {lab_pin.sym} 2200 520 0 0 {name=l139 lab=b}
C {lab_pin.sym} 2200 580 0 0 {name=l140 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2200 700 0 0 {name=C7 model=cparasitic C=0.3f spiceprefix=X}
C {lab_pin.sym} 2200 670 0 0 {name=l141 lab=clkb}
C {lab_pin.sym} 2200 730 0 0 {name=l142 lab=VSS}
T {clk low equalizes sn and sp with every tail off} -400 -500 0 0 0.3 0.3 {}
T {complementary pairs steer their currents into one regenerative core} -400 -460 0 0 0.3 0.3 {}
T {set and reset gates, held low while clk is low} 750 -500 0 0 0.3 0.3 {}
T {NOR SR latch, static output} 1350 -500 0 0 0.3 0.3 {}
T {estimated wire loads} 2150 -300 0 0 0.3 0.3 {}
T {Charge sharing leaves sn and sp between the rails, so the core starts near its trip point.} -400 750 0 0 0.3 0.3 {}
T {At ss_cold both pairs and the core run near threshold at mid-rail, which sets the slowest decision (about 1.1 ns).} -400 790 0 0 0.3 0.3 {}
T {Drive q only through the set and reset gates. A path from sn straight to q lets the state of q kick back into sn.} -400 830 0 0 0.3 0.3 {}
