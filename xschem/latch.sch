v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -300 0 0 {name=p1 lab=d}
C {ipin.sym} -600 -270 0 0 {name=p2 lab=db}
C {ipin.sym} -600 -240 0 0 {name=p3 lab=clk}
C {opin.sym} -600 -210 0 0 {name=p4 lab=q}
C {iopin.sym} -600 -180 0 0 {name=p5 lab=VDD}
C {iopin.sym} -600 -150 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l1 lab=tail}
C {lab_pin.sym} -20 400 0 0 {name=l2 lab=clk}
C {lab_pin.sym} 20 430 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 20 400 0 0 {name=l4 lab=VSS}
T {tail, input pair limits the current} 40 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 250 0 0 {name=M2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 220 0 0 {name=l5 lab=x1}
C {lab_pin.sym} -220 250 0 0 {name=l6 lab=d}
C {lab_pin.sym} -180 280 0 0 {name=l7 lab=tail}
C {lab_pin.sym} -180 250 0 0 {name=l8 lab=VSS}
T {input pair, small for 3 fF} -160 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 250 0 0 {name=M3 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 220 0 0 {name=l9 lab=x2}
C {lab_pin.sym} 180 250 0 0 {name=l10 lab=db}
C {lab_pin.sym} 220 280 0 0 {name=l11 lab=tail}
C {lab_pin.sym} 220 250 0 0 {name=l12 lab=VSS}
T {input pair, small for 3 fF} 240 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 100 0 0 {name=M4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 70 0 0 {name=l13 lab=sn}
C {lab_pin.sym} -220 100 0 0 {name=l14 lab=sp}
C {lab_pin.sym} -180 130 0 0 {name=l15 lab=x1}
C {lab_pin.sym} -180 100 0 0 {name=l16 lab=VSS}
T {regeneration, small for low node load} -160 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=M5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 70 0 0 {name=l17 lab=sp}
C {lab_pin.sym} 180 100 0 0 {name=l18 lab=sn}
C {lab_pin.sym} 220 130 0 0 {name=l19 lab=x2}
C {lab_pin.sym} 220 100 0 0 {name=l20 lab=VSS}
T {regeneration, small for low node load} 240 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -50 0 0 {name=M6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 -20 0 0 {name=l21 lab=sn}
C {lab_pin.sym} -220 -50 0 0 {name=l22 lab=sp}
C {lab_pin.sym} -180 -80 0 0 {name=l23 lab=VDD}
C {lab_pin.sym} -180 -50 0 0 {name=l24 lab=VDD}
T {regeneration, small for low node load} -160 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -50 0 0 {name=M7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -20 0 0 {name=l25 lab=sp}
C {lab_pin.sym} 180 -50 0 0 {name=l26 lab=sn}
C {lab_pin.sym} 220 -80 0 0 {name=l27 lab=VDD}
C {lab_pin.sym} 220 -50 0 0 {name=l28 lab=VDD}
T {regeneration, small for low node load} 240 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -50 0 0 {name=M8 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 -20 0 0 {name=l29 lab=sn}
C {lab_pin.sym} -420 -50 0 0 {name=l30 lab=clk}
C {lab_pin.sym} -380 -80 0 0 {name=l31 lab=VDD}
C {lab_pin.sym} -380 -50 0 0 {name=l32 lab=VDD}
T {precharge} -360 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -50 0 0 {name=M9 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -20 0 0 {name=l33 lab=sp}
C {lab_pin.sym} 380 -50 0 0 {name=l34 lab=clk}
C {lab_pin.sym} 420 -80 0 0 {name=l35 lab=VDD}
C {lab_pin.sym} 420 -50 0 0 {name=l36 lab=VDD}
T {precharge} 440 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -200 0 0 {name=M12 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -170 0 0 {name=l37 lab=q}
C {lab_pin.sym} 780 -200 0 0 {name=l38 lab=sn}
C {lab_pin.sym} 820 -230 0 0 {name=l39 lab=VDD}
C {lab_pin.sym} 820 -200 0 0 {name=l40 lab=VDD}
T {set} 840 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -200 0 0 {name=M13 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -170 0 0 {name=l41 lab=q}
C {lab_pin.sym} 980 -200 0 0 {name=l42 lab=qb}
C {lab_pin.sym} 1020 -230 0 0 {name=l43 lab=VDD}
C {lab_pin.sym} 1020 -200 0 0 {name=l44 lab=VDD}
T {hold} 1040 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -50 0 0 {name=M14 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -80 0 0 {name=l45 lab=q}
C {lab_pin.sym} 780 -50 0 0 {name=l46 lab=sn}
C {lab_pin.sym} 820 -20 0 0 {name=l47 lab=nq}
C {lab_pin.sym} 820 -50 0 0 {name=l48 lab=VSS}
T {set, next to the output} 840 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 100 0 0 {name=M15 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 70 0 0 {name=l49 lab=nq}
C {lab_pin.sym} 780 100 0 0 {name=l50 lab=qb}
C {lab_pin.sym} 820 130 0 0 {name=l51 lab=VSS}
C {lab_pin.sym} 820 100 0 0 {name=l52 lab=VSS}
T {hold} 840 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 250 0 0 {name=M16 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 280 0 0 {name=l53 lab=qb}
C {lab_pin.sym} 780 250 0 0 {name=l54 lab=sp}
C {lab_pin.sym} 820 220 0 0 {name=l55 lab=VDD}
C {lab_pin.sym} 820 250 0 0 {name=l56 lab=VDD}
T {reset} 840 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 250 0 0 {name=M17 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 280 0 0 {name=l57 lab=qb}
C {lab_pin.sym} 980 250 0 0 {name=l58 lab=q}
C {lab_pin.sym} 1020 220 0 0 {name=l59 lab=VDD}
C {lab_pin.sym} 1020 250 0 0 {name=l60 lab=VDD}
T {hold} 1040 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 400 0 0 {name=M18 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 370 0 0 {name=l61 lab=qb}
C {lab_pin.sym} 780 400 0 0 {name=l62 lab=sp}
C {lab_pin.sym} 820 430 0 0 {name=l63 lab=nqb}
C {lab_pin.sym} 820 400 0 0 {name=l64 lab=VSS}
T {reset, next to the output} 840 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 550 0 0 {name=M19 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 520 0 0 {name=l65 lab=nqb}
C {lab_pin.sym} 780 550 0 0 {name=l66 lab=q}
C {lab_pin.sym} 820 580 0 0 {name=l67 lab=VSS}
C {lab_pin.sym} 820 550 0 0 {name=l68 lab=VSS}
T {hold} 840 560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 -100 0 0 {name=C1 model=cparasitic C=0.2f spiceprefix=X}
C {lab_pin.sym} 1200 -130 0 0 {name=l69 lab=sn}
C {lab_pin.sym} 1200 -70 0 0 {name=l70 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1200 50 0 0 {name=C2 model=cparasitic C=0.2f spiceprefix=X}
C {lab_pin.sym} 1200 20 0 0 {name=l71 lab=sp}
C {lab_pin.sym} 1200 80 0 0 {name=l72 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1200 200 0 0 {name=C3 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 1200 170 0 0 {name=l73 lab=q}
C {lab_pin.sym} 1200 230 0 0 {name=l74 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1200 350 0 0 {name=C4 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 1200 320 0 0 {name=l75 lab=qb}
C {lab_pin.sym} 1200 380 0 0 {name=l76 lab=VSS}
T {sense amplifier, clk low precharges} -400 -200 0 0 0.3 0.3 {}
T {NAND SR latch, static output} 750 -300 0 0 0.3 0.3 {}
T {The NMOS pair is near threshold at mid-rail at ss_cold, which sets the resolution time there.} -400 550 0 0 0.3 0.3 {}
T {Inputs that both sit below about 0.4 V are not resolved at ss_cold.} -400 590 0 0 0.3 0.3 {}
T {estimated wire loads} 1150 -200 0 0 0.3 0.3 {}
