v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=vhold}
C {iopin.sym} -300 40 0 0 {name=p2 lab=vcp}
C {iopin.sym} -300 80 0 0 {name=p3 lab=vpre}
C {ipin.sym} -300 120 0 0 {name=p4 lab=pre}
C {ipin.sym} -300 160 0 0 {name=p5 lab=iso}
C {ipin.sym} -300 200 0 0 {name=p6 lab=en}
C {iopin.sym} -300 240 0 0 {name=p7 lab=VDD}
C {iopin.sym} -300 280 0 0 {name=p8 lab=VSS}
T {CONTROL, GATED BY en} 0 -90 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l9 lab=pre_n}
C {lab_pin.sym} -20 0 0 0 {name=l10 lab=pre}
C {lab_pin.sym} 20 -30 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 20 0 0 1 {name=l12 lab=VDD}
T {nand2} -30 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 0 0 0 {name=M2 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 30 0 1 {name=l13 lab=pre_n}
C {lab_pin.sym} 240 0 0 0 {name=l14 lab=en}
C {lab_pin.sym} 280 -30 0 1 {name=l15 lab=VDD}
C {lab_pin.sym} 280 0 0 1 {name=l16 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=M3 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 1 {name=l17 lab=pre_n}
C {lab_pin.sym} 500 0 0 0 {name=l18 lab=pre}
C {lab_pin.sym} 540 30 0 1 {name=l19 lab=pre_x}
C {lab_pin.sym} 540 0 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 0 0 0 {name=M4 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 -30 0 1 {name=l21 lab=pre_x}
C {lab_pin.sym} 760 0 0 0 {name=l22 lab=en}
C {lab_pin.sym} 800 30 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 800 0 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 0 0 0 {name=M5 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 30 0 1 {name=l25 lab=pre_on}
C {lab_pin.sym} 1020 0 0 0 {name=l26 lab=pre_n}
C {lab_pin.sym} 1060 -30 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 1060 0 0 1 {name=l28 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 0 0 0 {name=M6 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 1 {name=l29 lab=pre_on}
C {lab_pin.sym} 1280 0 0 0 {name=l30 lab=pre_n}
C {lab_pin.sym} 1320 30 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 1320 0 0 1 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 220 0 0 {name=M7 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 250 0 1 {name=l33 lab=iso_n}
C {lab_pin.sym} -20 220 0 0 {name=l34 lab=iso}
C {lab_pin.sym} 20 190 0 1 {name=l35 lab=VDD}
C {lab_pin.sym} 20 220 0 1 {name=l36 lab=VDD}
T {nand2} -30 265 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 220 0 0 {name=M8 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 250 0 1 {name=l37 lab=iso_n}
C {lab_pin.sym} 240 220 0 0 {name=l38 lab=en}
C {lab_pin.sym} 280 190 0 1 {name=l39 lab=VDD}
C {lab_pin.sym} 280 220 0 1 {name=l40 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 220 0 0 {name=M9 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 190 0 1 {name=l41 lab=iso_n}
C {lab_pin.sym} 500 220 0 0 {name=l42 lab=iso}
C {lab_pin.sym} 540 250 0 1 {name=l43 lab=iso_x}
C {lab_pin.sym} 540 220 0 1 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 220 0 0 {name=M10 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 190 0 1 {name=l45 lab=iso_x}
C {lab_pin.sym} 760 220 0 0 {name=l46 lab=en}
C {lab_pin.sym} 800 250 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 800 220 0 1 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 220 0 0 {name=M11 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 250 0 1 {name=l49 lab=iso_on}
C {lab_pin.sym} 1020 220 0 0 {name=l50 lab=iso_n}
C {lab_pin.sym} 1060 190 0 1 {name=l51 lab=VDD}
C {lab_pin.sym} 1060 220 0 1 {name=l52 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 220 0 0 {name=M12 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 190 0 1 {name=l53 lab=iso_on}
C {lab_pin.sym} 1280 220 0 0 {name=l54 lab=iso_n}
C {lab_pin.sym} 1320 250 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 1320 220 0 1 {name=l56 lab=VSS}
T {HOLD CAPACITOR, 2 x 5 pF} 0 350 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 440 0 0 {name=C1 model=cap_cmim w=57.7u l=57.7u m=1 spiceprefix=X}
C {lab_pin.sym} 0 410 0 1 {name=l57 lab=vhold}
C {lab_pin.sym} 0 470 0 1 {name=l58 lab=VSS}
T {3329 um2 each} -30 485 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 260 440 0 0 {name=C2 model=cap_cmim w=57.7u l=57.7u m=1 spiceprefix=X}
C {lab_pin.sym} 260 410 0 1 {name=l59 lab=vhold}
C {lab_pin.sym} 260 470 0 1 {name=l60 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 520 440 0 0 {name=C3 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 520 410 0 1 {name=l61 lab=vhold}
C {lab_pin.sym} 520 470 0 1 {name=l62 lab=VSS}
T {runs to bias and pump} 490 485 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 780 440 0 0 {name=C4 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 780 410 0 1 {name=l63 lab=vcp}
C {lab_pin.sym} 780 470 0 1 {name=l64 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1040 440 0 0 {name=C5 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1040 410 0 1 {name=l65 lab=vpre}
C {lab_pin.sym} 1040 470 0 1 {name=l66 lab=VSS}
T {PRESET, NMOS LEG} 0 570 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 660 0 0 {name=M20 w=8u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l67 lab=vpre}
C {lab_pin.sym} -20 660 0 0 {name=l68 lab=pre_on}
C {lab_pin.sym} 20 690 0 1 {name=l69 lab=pre_nx}
C {lab_pin.sym} 20 660 0 1 {name=l70 lab=VSS}
T {outer gate} -30 705 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 660 0 0 {name=M21 w=16u l=0.13u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 690 0 1 {name=l71 lab=vpre}
C {lab_pin.sym} 240 660 0 0 {name=l72 lab=pre_n}
C {lab_pin.sym} 280 630 0 1 {name=l73 lab=pre_nx}
C {lab_pin.sym} 280 660 0 1 {name=l74 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 660 0 0 {name=M22 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 690 0 1 {name=l75 lab=pre_nx}
C {lab_pin.sym} 500 660 0 0 {name=l76 lab=pre_on}
C {lab_pin.sym} 540 630 0 1 {name=l77 lab=VDD}
C {lab_pin.sym} 540 660 0 1 {name=l78 lab=VDD}
T {park at VDD} 490 705 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 660 0 0 {name=M23 w=8u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 630 0 1 {name=l79 lab=pre_nx}
C {lab_pin.sym} 760 660 0 0 {name=l80 lab=pre_on}
C {lab_pin.sym} 800 690 0 1 {name=l81 lab=vhold}
C {lab_pin.sym} 800 660 0 1 {name=l82 lab=VSS}
T {inner, vgs = -vhold when open} 750 705 0 0 0.2 0.2 {}
T {PRESET, PMOS LEG} 0 790 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 880 0 0 {name=M24 w=8u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 850 0 1 {name=l83 lab=vpre}
C {lab_pin.sym} -20 880 0 0 {name=l84 lab=pre_on}
C {lab_pin.sym} 20 910 0 1 {name=l85 lab=pre_px}
C {lab_pin.sym} 20 880 0 1 {name=l86 lab=VSS}
T {outer gate} -30 925 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 880 0 0 {name=M25 w=16u l=0.13u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 910 0 1 {name=l87 lab=vpre}
C {lab_pin.sym} 240 880 0 0 {name=l88 lab=pre_n}
C {lab_pin.sym} 280 850 0 1 {name=l89 lab=pre_px}
C {lab_pin.sym} 280 880 0 1 {name=l90 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 880 0 0 {name=M26 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 850 0 1 {name=l91 lab=pre_px}
C {lab_pin.sym} 500 880 0 0 {name=l92 lab=pre_n}
C {lab_pin.sym} 540 910 0 1 {name=l93 lab=VSS}
C {lab_pin.sym} 540 880 0 1 {name=l94 lab=VSS}
T {park at VSS} 490 925 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 880 0 0 {name=M27 w=16u l=0.13u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 910 0 1 {name=l95 lab=pre_px}
C {lab_pin.sym} 760 880 0 0 {name=l96 lab=pre_n}
C {lab_pin.sym} 800 850 0 1 {name=l97 lab=vhold}
C {lab_pin.sym} 800 880 0 1 {name=l98 lab=VDD}
T {inner, vsg = vhold - VDD when open} 750 925 0 0 0.2 0.2 {}
T {ISOLATION} 0 1010 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1100 0 0 {name=M30 w=6u l=0.13u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1070 0 1 {name=l99 lab=vcp}
C {lab_pin.sym} -20 1100 0 0 {name=l100 lab=iso_on}
C {lab_pin.sym} 20 1130 0 1 {name=l101 lab=iso_nx}
C {lab_pin.sym} 20 1100 0 1 {name=l102 lab=VSS}
T {outer gate} -30 1145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 1100 0 0 {name=M31 w=12u l=0.13u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1130 0 1 {name=l103 lab=vcp}
C {lab_pin.sym} 240 1100 0 0 {name=l104 lab=iso_n}
C {lab_pin.sym} 280 1070 0 1 {name=l105 lab=iso_nx}
C {lab_pin.sym} 280 1100 0 1 {name=l106 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1100 0 0 {name=M32 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1130 0 1 {name=l107 lab=iso_nx}
C {lab_pin.sym} 500 1100 0 0 {name=l108 lab=iso_on}
C {lab_pin.sym} 540 1070 0 1 {name=l109 lab=VDD}
C {lab_pin.sym} 540 1100 0 1 {name=l110 lab=VDD}
T {park at VDD} 490 1145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1100 0 0 {name=M33 w=3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 1070 0 1 {name=l111 lab=iso_nx}
C {lab_pin.sym} 760 1100 0 0 {name=l112 lab=iso_on}
C {lab_pin.sym} 800 1130 0 1 {name=l113 lab=vhold}
C {lab_pin.sym} 800 1100 0 1 {name=l114 lab=VSS}
T {inner NMOS} 750 1145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1100 0 0 {name=M34 w=6u l=0.13u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1130 0 1 {name=l115 lab=vcp}
C {lab_pin.sym} 1020 1100 0 0 {name=l116 lab=iso_n}
C {lab_pin.sym} 1060 1070 0 1 {name=l117 lab=vhold}
C {lab_pin.sym} 1060 1100 0 1 {name=l118 lab=VDD}
T {inner PMOS, vcp is its park} 1010 1145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1100 0 0 {name=M35 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 1070 0 1 {name=l119 lab=vcp}
C {lab_pin.sym} 1280 1100 0 0 {name=l120 lab=iso_n}
C {lab_pin.sym} 1320 1130 0 1 {name=l121 lab=VSS}
C {lab_pin.sym} 1320 1100 0 1 {name=l122 lab=VSS}
T {park vcp at VSS} 1270 1145 0 0 0.2 0.2 {}
