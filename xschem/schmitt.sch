v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -60 0 0 {name=pa lab=a}
C {opin.sym} -300 -30 0 0 {name=py lab=y}
C {iopin.sym} -300 0 0 0 {name=pVDD lab=VDD}
C {iopin.sym} -300 30 0 0 {name=pVSS lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -240 0 0 {name=M1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -270 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -240 0 0 {name=l2 lab=a}
C {lab_pin.sym} 20 -210 0 0 {name=l3 lab=sp}
C {lab_pin.sym} 20 -240 0 0 {name=l4 lab=VDD}
T {input stack} 40 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -120 0 0 {name=M2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -150 0 0 {name=l5 lab=sp}
C {lab_pin.sym} -20 -120 0 0 {name=l6 lab=a}
C {lab_pin.sym} 20 -90 0 0 {name=l7 lab=yb}
C {lab_pin.sym} 20 -120 0 0 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 120 0 0 {name=M3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 90 0 0 {name=l9 lab=yb}
C {lab_pin.sym} -20 120 0 0 {name=l10 lab=a}
C {lab_pin.sym} 20 150 0 0 {name=l11 lab=sn}
C {lab_pin.sym} 20 120 0 0 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 240 0 0 {name=M4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 210 0 0 {name=l13 lab=sn}
C {lab_pin.sym} -20 240 0 0 {name=l14 lab=a}
C {lab_pin.sym} 20 270 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 20 240 0 0 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -180 0 0 {name=M5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -210 0 0 {name=l17 lab=sp}
C {lab_pin.sym} 280 -180 0 0 {name=l18 lab=yb}
C {lab_pin.sym} 320 -150 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 320 -180 0 0 {name=l20 lab=VDD}
T {feedback sets upper trip} 340 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 180 0 0 {name=M6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 150 0 0 {name=l21 lab=VDD}
C {lab_pin.sym} 280 180 0 0 {name=l22 lab=yb}
C {lab_pin.sym} 320 210 0 0 {name=l23 lab=sn}
C {lab_pin.sym} 320 180 0 0 {name=l24 lab=VSS}
T {feedback sets lower trip} 340 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -80 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -110 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} 580 -80 0 0 {name=l26 lab=yb}
C {lab_pin.sym} 620 -50 0 0 {name=l27 lab=y}
C {lab_pin.sym} 620 -80 0 0 {name=l28 lab=VDD}
T {output inverter} 640 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 80 0 0 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 50 0 0 {name=l29 lab=y}
C {lab_pin.sym} 580 80 0 0 {name=l30 lab=yb}
C {lab_pin.sym} 620 110 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 620 80 0 0 {name=l32 lab=VSS}
