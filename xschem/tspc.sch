v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -300 0 0 {name=p1 lab=clk}
C {ipin.sym} -600 -270 0 0 {name=p2 lab=clr}
C {opin.sym} -600 -240 0 0 {name=p3 lab=q}
C {opin.sym} -600 -210 0 0 {name=p4 lab=qb}
C {iopin.sym} -600 -180 0 0 {name=p5 lab=VDD}
C {iopin.sym} -600 -150 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=M1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -170 0 0 {name=l1 lab=x1a}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=qn}
C {lab_pin.sym} 20 -230 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 20 -200 0 0 {name=l4 lab=VDD}
T {stage 1} 40 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -50 0 0 {name=M2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -20 0 0 {name=l5 lab=x1}
C {lab_pin.sym} -20 -50 0 0 {name=l6 lab=clk}
C {lab_pin.sym} 20 -80 0 0 {name=l7 lab=x1a}
C {lab_pin.sym} 20 -50 0 0 {name=l8 lab=VDD}
T {stage 1 clock} 40 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=M3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 0 {name=l9 lab=x1}
C {lab_pin.sym} -20 100 0 0 {name=l10 lab=qn}
C {lab_pin.sym} 20 130 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 20 100 0 0 {name=l12 lab=VSS}
T {stage 1} 40 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 -200 0 0 {name=M4 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 270 -170 0 0 {name=l13 lab=x2a}
C {lab_pin.sym} 230 -200 0 0 {name=l14 lab=clr}
C {lab_pin.sym} 270 -230 0 0 {name=l15 lab=VDD}
C {lab_pin.sym} 270 -200 0 0 {name=l16 lab=VDD}
T {clear cuts the precharge} 290 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 -50 0 0 {name=M5 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 270 -20 0 0 {name=l17 lab=x2}
C {lab_pin.sym} 230 -50 0 0 {name=l18 lab=clk}
C {lab_pin.sym} 270 -80 0 0 {name=l19 lab=x2a}
C {lab_pin.sym} 270 -50 0 0 {name=l20 lab=VDD}
T {precharge} 290 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 100 0 0 {name=M6 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 70 0 0 {name=l21 lab=x2}
C {lab_pin.sym} 230 100 0 0 {name=l22 lab=x1}
C {lab_pin.sym} 270 130 0 0 {name=l23 lab=x2b}
C {lab_pin.sym} 270 100 0 0 {name=l24 lab=VSS}
T {evaluate} 290 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 250 0 0 {name=M7 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 220 0 0 {name=l25 lab=x2b}
C {lab_pin.sym} 230 250 0 0 {name=l26 lab=clk}
C {lab_pin.sym} 270 280 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 270 250 0 0 {name=l28 lab=VSS}
T {evaluate clock} 290 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 250 0 0 {name=M8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 220 0 0 {name=l29 lab=x2}
C {lab_pin.sym} 380 250 0 0 {name=l30 lab=clr}
C {lab_pin.sym} 420 280 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 420 250 0 0 {name=l32 lab=VSS}
T {clear holds x2 low} 440 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -200 0 0 {name=M9 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -170 0 0 {name=l33 lab=qn}
C {lab_pin.sym} 480 -200 0 0 {name=l34 lab=x2}
C {lab_pin.sym} 520 -230 0 0 {name=l35 lab=VDD}
C {lab_pin.sym} 520 -200 0 0 {name=l36 lab=VDD}
T {stage 3} 540 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -50 0 0 {name=M10 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -80 0 0 {name=l37 lab=qn}
C {lab_pin.sym} 480 -50 0 0 {name=l38 lab=clk}
C {lab_pin.sym} 520 -20 0 0 {name=l39 lab=x3}
C {lab_pin.sym} 520 -50 0 0 {name=l40 lab=VSS}
T {stage 3 clock} 540 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 100 0 0 {name=M11 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 70 0 0 {name=l41 lab=x3}
C {lab_pin.sym} 480 100 0 0 {name=l42 lab=x2}
C {lab_pin.sym} 520 130 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 520 100 0 0 {name=l44 lab=VSS}
T {stage 3} 540 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 -200 0 0 {name=M12 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 770 -170 0 0 {name=l45 lab=q}
C {lab_pin.sym} 730 -200 0 0 {name=l46 lab=qn}
C {lab_pin.sym} 770 -230 0 0 {name=l47 lab=VDD}
C {lab_pin.sym} 770 -200 0 0 {name=l48 lab=VDD}
T {q buffer, drives buf_1} 790 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 -50 0 0 {name=M13 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 770 -80 0 0 {name=l49 lab=q}
C {lab_pin.sym} 730 -50 0 0 {name=l50 lab=qn}
C {lab_pin.sym} 770 -20 0 0 {name=l51 lab=VSS}
C {lab_pin.sym} 770 -50 0 0 {name=l52 lab=VSS}
T {q buffer} 790 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -200 0 0 {name=M14 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -170 0 0 {name=l53 lab=qb}
C {lab_pin.sym} 980 -200 0 0 {name=l54 lab=q}
C {lab_pin.sym} 1020 -230 0 0 {name=l55 lab=VDD}
C {lab_pin.sym} 1020 -200 0 0 {name=l56 lab=VDD}
T {qb buffer, clocks the next bit} 1040 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -50 0 0 {name=M15 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -80 0 0 {name=l57 lab=qb}
C {lab_pin.sym} 980 -50 0 0 {name=l58 lab=q}
C {lab_pin.sym} 1020 -20 0 0 {name=l59 lab=VSS}
C {lab_pin.sym} 1020 -50 0 0 {name=l60 lab=VSS}
T {qb buffer} 1040 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 700 250 0 0 {name=C1 model=cparasitic C=0.3f spiceprefix=X}
C {lab_pin.sym} 700 220 0 0 {name=l61 lab=qn}
C {lab_pin.sym} 700 280 0 0 {name=l62 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 950 250 0 0 {name=C2 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 950 220 0 0 {name=l63 lab=q}
C {lab_pin.sym} 950 280 0 0 {name=l64 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1200 250 0 0 {name=C3 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 1200 220 0 0 {name=l65 lab=qb}
C {lab_pin.sym} 1200 280 0 0 {name=l66 lab=VSS}
T {TSPC toggle flop, clr forces q low} -200 -350 0 0 0.3 0.3 {}
T {estimated wire loads} 750 170 0 0 0.3 0.3 {}
