v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=up}
C {ipin.sym} -300 40 0 0 {name=p2 lab=dn}
C {ipin.sym} -300 80 0 0 {name=p3 lab=half}
C {ipin.sym} -300 120 0 0 {name=p4 lab=en}
C {iopin.sym} -300 160 0 0 {name=p5 lab=icp}
C {iopin.sym} -300 200 0 0 {name=p6 lab=vcp}
C {iopin.sym} -300 240 0 0 {name=p7 lab=vdum}
C {iopin.sym} -300 280 0 0 {name=p8 lab=VDD}
C {iopin.sym} -300 320 0 0 {name=p9 lab=VSS}
T {CONTROL GATES} 0 -90 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l10 lab=en_n}
C {lab_pin.sym} -20 0 0 0 {name=l11 lab=en}
C {lab_pin.sym} 20 -30 0 1 {name=l12 lab=VDD}
C {lab_pin.sym} 20 0 0 1 {name=l13 lab=VDD}
T {min inverter} -30 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 0 0 0 {name=M2 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -30 0 1 {name=l14 lab=en_n}
C {lab_pin.sym} 240 0 0 0 {name=l15 lab=en}
C {lab_pin.sym} 280 30 0 1 {name=l16 lab=VSS}
C {lab_pin.sym} 280 0 0 1 {name=l17 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 0 0 0 {name=M3 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 30 0 1 {name=l18 lab=half_n}
C {lab_pin.sym} 500 0 0 0 {name=l19 lab=half}
C {lab_pin.sym} 540 -30 0 1 {name=l20 lab=VDD}
C {lab_pin.sym} 540 0 0 1 {name=l21 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 0 0 0 {name=M4 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 -30 0 1 {name=l22 lab=half_n}
C {lab_pin.sym} 760 0 0 0 {name=l23 lab=half}
C {lab_pin.sym} 800 30 0 1 {name=l24 lab=VSS}
C {lab_pin.sym} 800 0 0 1 {name=l25 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 0 0 0 {name=M5 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 30 0 1 {name=l26 lab=up_n}
C {lab_pin.sym} 1020 0 0 0 {name=l27 lab=up}
C {lab_pin.sym} 1060 -30 0 1 {name=l28 lab=VDD}
C {lab_pin.sym} 1060 0 0 1 {name=l29 lab=VDD}
T {nand2, off when en=0} 1010 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 0 0 0 {name=M6 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 30 0 1 {name=l30 lab=up_n}
C {lab_pin.sym} 1280 0 0 0 {name=l31 lab=en}
C {lab_pin.sym} 1320 -30 0 1 {name=l32 lab=VDD}
C {lab_pin.sym} 1320 0 0 1 {name=l33 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 220 0 0 {name=M7 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 190 0 1 {name=l34 lab=up_n}
C {lab_pin.sym} -20 220 0 0 {name=l35 lab=up}
C {lab_pin.sym} 20 250 0 1 {name=l36 lab=up_x}
C {lab_pin.sym} 20 220 0 1 {name=l37 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 220 0 0 {name=M8 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 190 0 1 {name=l38 lab=up_x}
C {lab_pin.sym} 240 220 0 0 {name=l39 lab=en}
C {lab_pin.sym} 280 250 0 1 {name=l40 lab=VSS}
C {lab_pin.sym} 280 220 0 1 {name=l41 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 220 0 0 {name=M9 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 250 0 1 {name=l42 lab=up_d}
C {lab_pin.sym} 500 220 0 0 {name=l43 lab=up_n}
C {lab_pin.sym} 540 190 0 1 {name=l44 lab=VDD}
C {lab_pin.sym} 540 220 0 1 {name=l45 lab=VDD}
T {nand2} 490 265 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 220 0 0 {name=M10 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 250 0 1 {name=l46 lab=up_d}
C {lab_pin.sym} 760 220 0 0 {name=l47 lab=en}
C {lab_pin.sym} 800 190 0 1 {name=l48 lab=VDD}
C {lab_pin.sym} 800 220 0 1 {name=l49 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 220 0 0 {name=M11 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 190 0 1 {name=l50 lab=up_d}
C {lab_pin.sym} 1020 220 0 0 {name=l51 lab=up_n}
C {lab_pin.sym} 1060 250 0 1 {name=l52 lab=up_y}
C {lab_pin.sym} 1060 220 0 1 {name=l53 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 220 0 0 {name=M12 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 190 0 1 {name=l54 lab=up_y}
C {lab_pin.sym} 1280 220 0 0 {name=l55 lab=en}
C {lab_pin.sym} 1320 250 0 1 {name=l56 lab=VSS}
C {lab_pin.sym} 1320 220 0 1 {name=l57 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 440 0 0 {name=M13 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 1 {name=l58 lab=dn_n}
C {lab_pin.sym} -20 440 0 0 {name=l59 lab=dn}
C {lab_pin.sym} 20 410 0 1 {name=l60 lab=VDD}
C {lab_pin.sym} 20 440 0 1 {name=l61 lab=VDD}
T {nand2} -30 485 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 440 0 0 {name=M14 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 470 0 1 {name=l62 lab=dn_n}
C {lab_pin.sym} 240 440 0 0 {name=l63 lab=en}
C {lab_pin.sym} 280 410 0 1 {name=l64 lab=VDD}
C {lab_pin.sym} 280 440 0 1 {name=l65 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 440 0 0 {name=M15 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 410 0 1 {name=l66 lab=dn_n}
C {lab_pin.sym} 500 440 0 0 {name=l67 lab=dn}
C {lab_pin.sym} 540 470 0 1 {name=l68 lab=dn_x}
C {lab_pin.sym} 540 440 0 1 {name=l69 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 440 0 0 {name=M16 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 410 0 1 {name=l70 lab=dn_x}
C {lab_pin.sym} 760 440 0 0 {name=l71 lab=en}
C {lab_pin.sym} 800 470 0 1 {name=l72 lab=VSS}
C {lab_pin.sym} 800 440 0 1 {name=l73 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 440 0 0 {name=M17 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 470 0 1 {name=l74 lab=dn_on}
C {lab_pin.sym} 1020 440 0 0 {name=l75 lab=dn_n}
C {lab_pin.sym} 1060 410 0 1 {name=l76 lab=VDD}
C {lab_pin.sym} 1060 440 0 1 {name=l77 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 440 0 0 {name=M18 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 410 0 1 {name=l78 lab=dn_on}
C {lab_pin.sym} 1280 440 0 0 {name=l79 lab=dn_n}
C {lab_pin.sym} 1320 470 0 1 {name=l80 lab=VSS}
C {lab_pin.sym} 1320 440 0 1 {name=l81 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 660 0 0 {name=M60 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 690 0 1 {name=l82 lab=dn_y}
C {lab_pin.sym} -20 660 0 0 {name=l83 lab=dn_on}
C {lab_pin.sym} 20 630 0 1 {name=l84 lab=VDD}
C {lab_pin.sym} 20 660 0 1 {name=l85 lab=VDD}
T {nor2, off when en=0} -30 705 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 660 0 0 {name=M61 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 690 0 1 {name=l86 lab=dn_off}
C {lab_pin.sym} 240 660 0 0 {name=l87 lab=en_n}
C {lab_pin.sym} 280 630 0 1 {name=l88 lab=dn_y}
C {lab_pin.sym} 280 660 0 1 {name=l89 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 660 0 0 {name=M62 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 630 0 1 {name=l90 lab=dn_off}
C {lab_pin.sym} 500 660 0 0 {name=l91 lab=dn_on}
C {lab_pin.sym} 540 690 0 1 {name=l92 lab=VSS}
C {lab_pin.sym} 540 660 0 1 {name=l93 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 660 0 0 {name=M63 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 630 0 1 {name=l94 lab=dn_off}
C {lab_pin.sym} 760 660 0 0 {name=l95 lab=en_n}
C {lab_pin.sym} 800 690 0 1 {name=l96 lab=VSS}
C {lab_pin.sym} 800 660 0 1 {name=l97 lab=VSS}
T {REFERENCE DIODE AND ENABLE} 0 790 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 880 0 0 {name=M20 w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 850 0 1 {name=l98 lab=icp}
C {lab_pin.sym} -20 880 0 0 {name=l99 lab=en}
C {lab_pin.sym} 20 910 0 1 {name=l100 lab=nref}
C {lab_pin.sym} 20 880 0 1 {name=l101 lab=VSS}
T {enable in series with diode} -30 925 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 880 0 0 {name=M21 w=128u l=1u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 850 0 1 {name=l102 lab=nref}
C {lab_pin.sym} 240 880 0 0 {name=l103 lab=nref}
C {lab_pin.sym} 280 910 0 1 {name=l104 lab=nref_x}
C {lab_pin.sym} 280 880 0 1 {name=l105 lab=VSS}
T {self-cascode diode, 16 uA} 230 925 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 880 0 0 {name=M22 w=16u l=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 850 0 1 {name=l106 lab=nref_x}
C {lab_pin.sym} 500 880 0 0 {name=l107 lab=nref}
C {lab_pin.sym} 540 910 0 1 {name=l108 lab=VSS}
C {lab_pin.sym} 540 880 0 1 {name=l109 lab=VSS}
T {W/L 8 holds nref_x near 0.15 V} 490 925 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 880 0 0 {name=M23 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 850 0 1 {name=l110 lab=nref}
C {lab_pin.sym} 760 880 0 0 {name=l111 lab=en_n}
C {lab_pin.sym} 800 910 0 1 {name=l112 lab=VSS}
C {lab_pin.sym} 800 880 0 1 {name=l113 lab=VSS}
T {off: mirror gate to VSS} 750 925 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 880 0 0 {name=M24 w=128u l=1u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 850 0 1 {name=l114 lab=pref}
C {lab_pin.sym} 1020 880 0 0 {name=l115 lab=nref}
C {lab_pin.sym} 1060 910 0 1 {name=l116 lab=pmir_x}
C {lab_pin.sym} 1060 880 0 1 {name=l117 lab=VSS}
T {copies 16 uA into PMOS diode} 1010 925 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 880 0 0 {name=M25 w=16u l=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 850 0 1 {name=l118 lab=pmir_x}
C {lab_pin.sym} 1280 880 0 0 {name=l119 lab=nref}
C {lab_pin.sym} 1320 910 0 1 {name=l120 lab=VSS}
C {lab_pin.sym} 1320 880 0 1 {name=l121 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1100 0 0 {name=M26 w=99u l=3u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1130 0 1 {name=l122 lab=pref}
C {lab_pin.sym} -20 1100 0 0 {name=l123 lab=pref}
C {lab_pin.sym} 20 1070 0 1 {name=l124 lab=VDD}
C {lab_pin.sym} 20 1100 0 1 {name=l125 lab=VDD}
T {3% wide, centres up on down over vcp} -30 1145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 1100 0 0 {name=M27 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1130 0 1 {name=l126 lab=pref}
C {lab_pin.sym} 240 1100 0 0 {name=l127 lab=en}
C {lab_pin.sym} 280 1070 0 1 {name=l128 lab=VDD}
C {lab_pin.sym} 280 1100 0 1 {name=l129 lab=VDD}
T {off: mirror gate to VDD} 230 1145 0 0 0.2 0.2 {}
T {HALF CURRENT} 0 1230 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1320 0 0 {name=M30 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1290 0 1 {name=l130 lab=nref}
C {lab_pin.sym} -20 1320 0 0 {name=l131 lab=half_n}
C {lab_pin.sym} 20 1350 0 1 {name=l132 lab=nhalf}
C {lab_pin.sym} 20 1320 0 1 {name=l133 lab=VSS}
T {passes nref when half=0} -30 1365 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1320 0 0 {name=M31 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1290 0 1 {name=l134 lab=nhalf}
C {lab_pin.sym} 240 1320 0 0 {name=l135 lab=half}
C {lab_pin.sym} 280 1350 0 1 {name=l136 lab=VSS}
C {lab_pin.sym} 280 1320 0 1 {name=l137 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1320 0 0 {name=M32 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1350 0 1 {name=l138 lab=pref}
C {lab_pin.sym} 500 1320 0 0 {name=l139 lab=half}
C {lab_pin.sym} 540 1290 0 1 {name=l140 lab=phalf}
C {lab_pin.sym} 540 1320 0 1 {name=l141 lab=VDD}
T {passes pref when half=0} 490 1365 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 1320 0 0 {name=M33 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 1350 0 1 {name=l142 lab=phalf}
C {lab_pin.sym} 760 1320 0 0 {name=l143 lab=half_n}
C {lab_pin.sym} 800 1290 0 1 {name=l144 lab=VDD}
C {lab_pin.sym} 800 1320 0 1 {name=l145 lab=VDD}
T {SOURCES AND SINKS} 0 1450 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1540 0 0 {name=M40 w=64u l=1u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1510 0 1 {name=l146 lab=sink}
C {lab_pin.sym} -20 1540 0 0 {name=l147 lab=nref}
C {lab_pin.sym} 20 1570 0 1 {name=l148 lab=sink_a}
C {lab_pin.sym} 20 1540 0 1 {name=l149 lab=VSS}
T {fixed half, top W/L 64 in weak inversion} -30 1585 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1540 0 0 {name=M41 w=8u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1510 0 1 {name=l150 lab=sink_a}
C {lab_pin.sym} 240 1540 0 0 {name=l151 lab=nref}
C {lab_pin.sym} 280 1570 0 1 {name=l152 lab=VSS}
C {lab_pin.sym} 280 1540 0 1 {name=l153 lab=VSS}
T {self-cascode keeps 0.2 V headroom} 230 1585 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1540 0 0 {name=M42 w=64u l=1u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1510 0 1 {name=l154 lab=sink}
C {lab_pin.sym} 500 1540 0 0 {name=l155 lab=nhalf}
C {lab_pin.sym} 540 1570 0 1 {name=l156 lab=sink_b}
C {lab_pin.sym} 540 1540 0 1 {name=l157 lab=VSS}
T {switched half} 490 1585 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1540 0 0 {name=M43 w=8u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 1510 0 1 {name=l158 lab=sink_b}
C {lab_pin.sym} 760 1540 0 0 {name=l159 lab=nhalf}
C {lab_pin.sym} 800 1570 0 1 {name=l160 lab=VSS}
C {lab_pin.sym} 800 1540 0 1 {name=l161 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1540 0 0 {name=M44 w=48u l=3u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1570 0 1 {name=l162 lab=source}
C {lab_pin.sym} 1020 1540 0 0 {name=l163 lab=pref}
C {lab_pin.sym} 1060 1510 0 1 {name=l164 lab=VDD}
C {lab_pin.sym} 1060 1540 0 1 {name=l165 lab=VDD}
T {fixed half, L=3u for output resistance} 1010 1585 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 1540 0 0 {name=M45 w=48u l=3u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 1570 0 1 {name=l166 lab=source}
C {lab_pin.sym} 1280 1540 0 0 {name=l167 lab=phalf}
C {lab_pin.sym} 1320 1510 0 1 {name=l168 lab=VDD}
C {lab_pin.sym} 1320 1540 0 1 {name=l169 lab=VDD}
T {switched half} 1270 1585 0 0 0.2 0.2 {}
T {STEERING} 0 1670 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1760 0 0 {name=M50 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1790 0 1 {name=l170 lab=vcp}
C {lab_pin.sym} -20 1760 0 0 {name=l171 lab=up_n}
C {lab_pin.sym} 20 1730 0 1 {name=l172 lab=source}
C {lab_pin.sym} 20 1760 0 1 {name=l173 lab=VDD}
T {up to vcp, 2u keeps the drop small} -30 1805 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 1760 0 0 {name=M51 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1790 0 1 {name=l174 lab=vdum}
C {lab_pin.sym} 240 1760 0 0 {name=l175 lab=up_d}
C {lab_pin.sym} 280 1730 0 1 {name=l176 lab=source}
C {lab_pin.sym} 280 1760 0 1 {name=l177 lab=VDD}
T {up to dummy} 230 1805 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1760 0 0 {name=M52 w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1730 0 1 {name=l178 lab=vcp}
C {lab_pin.sym} 500 1760 0 0 {name=l179 lab=dn_on}
C {lab_pin.sym} 540 1790 0 1 {name=l180 lab=sink}
C {lab_pin.sym} 540 1760 0 1 {name=l181 lab=VSS}
T {down from vcp} 490 1805 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1760 0 0 {name=M53 w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 1730 0 1 {name=l182 lab=vdum}
C {lab_pin.sym} 760 1760 0 0 {name=l183 lab=dn_off}
C {lab_pin.sym} 800 1790 0 1 {name=l184 lab=sink}
C {lab_pin.sym} 800 1760 0 1 {name=l185 lab=VSS}
T {down from dummy} 750 1805 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1040 1760 0 0 {name=C1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1040 1730 0 1 {name=l186 lab=vcp}
C {lab_pin.sym} 1040 1790 0 1 {name=l187 lab=VSS}
T {wire to hold} 1010 1805 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1300 1760 0 0 {name=C2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1300 1730 0 1 {name=l188 lab=vdum}
C {lab_pin.sym} 1300 1790 0 1 {name=l189 lab=VSS}
T {wire to cpbuf} 1270 1805 0 0 0.2 0.2 {}
