v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -300 0 0 {name=pinp lab=inp}
C {ipin.sym} -400 -270 0 0 {name=pinn lab=inn}
C {opin.sym} -400 -240 0 0 {name=poutp lab=outp}
C {opin.sym} -400 -210 0 0 {name=poutn lab=outn}
C {ipin.sym} -400 -180 0 0 {name=pvbp lab=vbp}
C {ipin.sym} -400 -150 0 0 {name=pvbn lab=vbn}
C {ipin.sym} -400 -120 0 0 {name=prun lab=run}
C {ipin.sym} -400 -90 0 0 {name=prunb lab=runb}
C {ipin.sym} -400 -60 0 0 {name=prst lab=rst}
C {ipin.sym} -400 -30 0 0 {name=prstb lab=rstb}
C {iopin.sym} -400 0 0 0 {name=pVDD lab=VDD}
C {iopin.sym} -400 30 0 0 {name=pVSS lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 0 {name=M1 l=0.2u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -430 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -400 0 0 {name=l2 lab=vbp}
C {lab_pin.sym} 20 -370 0 0 {name=l3 lab=tpa}
C {lab_pin.sym} 20 -400 0 0 {name=l4 lab=VDD}
T {PMOS tail source} 40 -390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -280 0 0 {name=M2 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -310 0 0 {name=l5 lab=tpa}
C {lab_pin.sym} -20 -280 0 0 {name=l6 lab=runb}
C {lab_pin.sym} 20 -250 0 0 {name=l7 lab=tp}
C {lab_pin.sym} 20 -280 0 0 {name=l8 lab=VDD}
T {run switch} 40 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=M3 l=0.2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l9 lab=tna}
C {lab_pin.sym} -20 400 0 0 {name=l10 lab=vbn}
C {lab_pin.sym} 20 430 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 20 400 0 0 {name=l12 lab=VSS}
T {NMOS tail source} 40 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 280 0 0 {name=M4 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 250 0 0 {name=l13 lab=tn}
C {lab_pin.sym} -20 280 0 0 {name=l14 lab=run}
C {lab_pin.sym} 20 310 0 0 {name=l15 lab=tna}
C {lab_pin.sym} 20 280 0 0 {name=l16 lab=VSS}
T {run switch} 40 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -100 0 0 {name=M5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -130 0 0 {name=l17 lab=tp}
C {lab_pin.sym} 280 -100 0 0 {name=l18 lab=inp}
C {lab_pin.sym} 320 -70 0 0 {name=l19 lab=outn}
C {lab_pin.sym} 320 -100 0 0 {name=l20 lab=VDD}
T {delay inverter} 340 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 100 0 0 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 70 0 0 {name=l21 lab=outn}
C {lab_pin.sym} 280 100 0 0 {name=l22 lab=inp}
C {lab_pin.sym} 320 130 0 0 {name=l23 lab=tn}
C {lab_pin.sym} 320 100 0 0 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -100 0 0 {name=M7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -130 0 0 {name=l25 lab=tp}
C {lab_pin.sym} 580 -100 0 0 {name=l26 lab=inn}
C {lab_pin.sym} 620 -70 0 0 {name=l27 lab=outp}
C {lab_pin.sym} 620 -100 0 0 {name=l28 lab=VDD}
T {delay inverter} 640 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 100 0 0 {name=M8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 70 0 0 {name=l29 lab=outp}
C {lab_pin.sym} 580 100 0 0 {name=l30 lab=inn}
C {lab_pin.sym} 620 130 0 0 {name=l31 lab=tn}
C {lab_pin.sym} 620 100 0 0 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -100 0 0 {name=M9 l=0.195u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -130 0 0 {name=l33 lab=tp}
C {lab_pin.sym} 880 -100 0 0 {name=l34 lab=outp}
C {lab_pin.sym} 920 -70 0 0 {name=l35 lab=outn}
C {lab_pin.sym} 920 -100 0 0 {name=l36 lab=VDD}
T {pair 1/20 of delay inv} 940 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 100 0 0 {name=M10 l=0.39u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 70 0 0 {name=l37 lab=outn}
C {lab_pin.sym} 880 100 0 0 {name=l38 lab=outp}
C {lab_pin.sym} 920 130 0 0 {name=l39 lab=tn}
C {lab_pin.sym} 920 100 0 0 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -100 0 0 {name=M11 l=0.195u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -130 0 0 {name=l41 lab=tp}
C {lab_pin.sym} 1180 -100 0 0 {name=l42 lab=outn}
C {lab_pin.sym} 1220 -70 0 0 {name=l43 lab=outp}
C {lab_pin.sym} 1220 -100 0 0 {name=l44 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 100 0 0 {name=M12 l=0.39u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 70 0 0 {name=l45 lab=outp}
C {lab_pin.sym} 1180 100 0 0 {name=l46 lab=outn}
C {lab_pin.sym} 1220 130 0 0 {name=l47 lab=tn}
C {lab_pin.sym} 1220 100 0 0 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -100 0 0 {name=M13 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -130 0 0 {name=l49 lab=VDD}
C {lab_pin.sym} 1480 -100 0 0 {name=l50 lab=rstb}
C {lab_pin.sym} 1520 -70 0 0 {name=l51 lab=outp}
C {lab_pin.sym} 1520 -100 0 0 {name=l52 lab=VDD}
T {reset outp high} 1540 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 100 0 0 {name=M14 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 70 0 0 {name=l53 lab=outn}
C {lab_pin.sym} 1480 100 0 0 {name=l54 lab=rst}
C {lab_pin.sym} 1520 130 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 1520 100 0 0 {name=l56 lab=VSS}
T {reset outn low} 1540 110 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1800 0 0 0 {name=C1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1800 -30 0 0 {name=l57 lab=outp}
C {lab_pin.sym} 1800 30 0 0 {name=l58 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1920 0 0 0 {name=C2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1920 -30 0 0 {name=l59 lab=outn}
C {lab_pin.sym} 1920 30 0 0 {name=l60 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2040 0 0 0 {name=C3 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2040 -30 0 0 {name=l61 lab=tp}
C {lab_pin.sym} 2040 30 0 0 {name=l62 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2160 0 0 0 {name=C4 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2160 -30 0 0 {name=l63 lab=tn}
C {lab_pin.sym} 2160 30 0 0 {name=l64 lab=VSS}
T {wire estimate} 1800 -80 0 0 0.2 0.2 {}
