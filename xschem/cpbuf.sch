v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=vin}
C {opin.sym} -300 40 0 0 {name=p2 lab=vout}
C {iopin.sym} -300 80 0 0 {name=p3 lab=ibuf}
C {ipin.sym} -300 120 0 0 {name=p4 lab=en}
C {iopin.sym} -300 160 0 0 {name=p5 lab=VDD}
C {iopin.sym} -300 200 0 0 {name=p6 lab=VSS}
T {BIAS} 0 -90 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l7 lab=en_n}
C {lab_pin.sym} -20 0 0 0 {name=l8 lab=en}
C {lab_pin.sym} 20 -30 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 20 0 0 1 {name=l10 lab=VDD}
T {min inverter} -30 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 0 0 0 {name=M2 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -30 0 1 {name=l11 lab=en_n}
C {lab_pin.sym} 240 0 0 0 {name=l12 lab=en}
C {lab_pin.sym} 280 30 0 1 {name=l13 lab=VSS}
C {lab_pin.sym} 280 0 0 1 {name=l14 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=M3 w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 1 {name=l15 lab=ibuf}
C {lab_pin.sym} 500 0 0 0 {name=l16 lab=en}
C {lab_pin.sym} 540 30 0 1 {name=l17 lab=nbias}
C {lab_pin.sym} 540 0 0 1 {name=l18 lab=VSS}
T {enable in series with diode} 490 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 0 0 0 {name=M4 w=4u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 -30 0 1 {name=l19 lab=nbias}
C {lab_pin.sym} 760 0 0 0 {name=l20 lab=nbias}
C {lab_pin.sym} 800 30 0 1 {name=l21 lab=VSS}
C {lab_pin.sym} 800 0 0 1 {name=l22 lab=VSS}
T {8 uA diode} 750 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 0 0 0 {name=M5 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 1 {name=l23 lab=nbias}
C {lab_pin.sym} 1020 0 0 0 {name=l24 lab=en_n}
C {lab_pin.sym} 1060 30 0 1 {name=l25 lab=VSS}
C {lab_pin.sym} 1060 0 0 1 {name=l26 lab=VSS}
T {off: gate to VSS} 1010 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 0 0 0 {name=M6 w=4u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 1 {name=l27 lab=pbias}
C {lab_pin.sym} 1280 0 0 0 {name=l28 lab=nbias}
C {lab_pin.sym} 1320 30 0 1 {name=l29 lab=VSS}
C {lab_pin.sym} 1320 0 0 1 {name=l30 lab=VSS}
T {8 uA to PMOS diode} 1270 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 220 0 0 {name=M7 w=8u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 250 0 1 {name=l31 lab=pbias}
C {lab_pin.sym} -20 220 0 0 {name=l32 lab=pbias}
C {lab_pin.sym} 20 190 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 20 220 0 1 {name=l34 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 220 0 0 {name=M8 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 250 0 1 {name=l35 lab=pbias}
C {lab_pin.sym} 240 220 0 0 {name=l36 lab=en}
C {lab_pin.sym} 280 190 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 280 220 0 1 {name=l38 lab=VDD}
T {off: gate to VDD} 230 265 0 0 0.2 0.2 {}
T {PMOS INPUT HALF, LOWER RANGE} 0 350 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 440 0 0 {name=M10 w=32u l=1u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 1 {name=l39 lab=tail_p}
C {lab_pin.sym} -20 440 0 0 {name=l40 lab=pbias}
C {lab_pin.sym} 20 410 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 20 440 0 1 {name=l42 lab=VDD}
T {4x, 32 uA covers 16 uA load} -30 485 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 440 0 0 {name=M11 w=16u l=0.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 470 0 1 {name=l43 lab=mir_n}
C {lab_pin.sym} 240 440 0 0 {name=l44 lab=vin}
C {lab_pin.sym} 280 410 0 1 {name=l45 lab=tail_p}
C {lab_pin.sym} 280 440 0 1 {name=l46 lab=VDD}
T {pair in weak inversion} 230 485 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 440 0 0 {name=M12 w=16u l=0.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 470 0 1 {name=l47 lab=vout}
C {lab_pin.sym} 500 440 0 0 {name=l48 lab=vout}
C {lab_pin.sym} 540 410 0 1 {name=l49 lab=tail_p}
C {lab_pin.sym} 540 440 0 1 {name=l50 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 440 0 0 {name=M13 w=8u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 410 0 1 {name=l51 lab=mir_n}
C {lab_pin.sym} 760 440 0 0 {name=l52 lab=mir_n}
C {lab_pin.sym} 800 470 0 1 {name=l53 lab=VSS}
C {lab_pin.sym} 800 440 0 1 {name=l54 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 440 0 0 {name=M14 w=8u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 410 0 1 {name=l55 lab=vout}
C {lab_pin.sym} 1020 440 0 0 {name=l56 lab=mir_n}
C {lab_pin.sym} 1060 470 0 1 {name=l57 lab=VSS}
C {lab_pin.sym} 1060 440 0 1 {name=l58 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 440 0 0 {name=M15 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 410 0 1 {name=l59 lab=mir_n}
C {lab_pin.sym} 1280 440 0 0 {name=l60 lab=en_n}
C {lab_pin.sym} 1320 470 0 1 {name=l61 lab=VSS}
C {lab_pin.sym} 1320 440 0 1 {name=l62 lab=VSS}
T {off: cuts the leakage path} 1270 485 0 0 0.2 0.2 {}
T {NMOS INPUT HALF, UPPER RANGE} 0 570 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 660 0 0 {name=M20 w=16u l=1u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l63 lab=tail_n}
C {lab_pin.sym} -20 660 0 0 {name=l64 lab=nbias}
C {lab_pin.sym} 20 690 0 1 {name=l65 lab=VSS}
C {lab_pin.sym} 20 660 0 1 {name=l66 lab=VSS}
T {4x, 32 uA covers 16 uA load} -30 705 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 660 0 0 {name=M21 w=8u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 630 0 1 {name=l67 lab=mir_p}
C {lab_pin.sym} 240 660 0 0 {name=l68 lab=vin}
C {lab_pin.sym} 280 690 0 1 {name=l69 lab=tail_n}
C {lab_pin.sym} 280 660 0 1 {name=l70 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 660 0 0 {name=M22 w=8u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 630 0 1 {name=l71 lab=vout}
C {lab_pin.sym} 500 660 0 0 {name=l72 lab=vout}
C {lab_pin.sym} 540 690 0 1 {name=l73 lab=tail_n}
C {lab_pin.sym} 540 660 0 1 {name=l74 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 660 0 0 {name=M23 w=16u l=1u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 690 0 1 {name=l75 lab=mir_p}
C {lab_pin.sym} 760 660 0 0 {name=l76 lab=mir_p}
C {lab_pin.sym} 800 630 0 1 {name=l77 lab=VDD}
C {lab_pin.sym} 800 660 0 1 {name=l78 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 660 0 0 {name=M24 w=16u l=1u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 690 0 1 {name=l79 lab=vout}
C {lab_pin.sym} 1020 660 0 0 {name=l80 lab=mir_p}
C {lab_pin.sym} 1060 630 0 1 {name=l81 lab=VDD}
C {lab_pin.sym} 1060 660 0 1 {name=l82 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 660 0 0 {name=M25 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 690 0 1 {name=l83 lab=mir_p}
C {lab_pin.sym} 1280 660 0 0 {name=l84 lab=en}
C {lab_pin.sym} 1320 630 0 1 {name=l85 lab=VDD}
C {lab_pin.sym} 1320 660 0 1 {name=l86 lab=VDD}
T {off: cuts the leakage path} 1270 705 0 0 0.2 0.2 {}
T {OUTPUT POLE} 0 790 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 880 0 0 {name=C1 model=cap_cmim w=25.8u l=25.8u m=1 spiceprefix=X}
C {lab_pin.sym} 0 850 0 1 {name=l87 lab=vout}
C {lab_pin.sym} 0 910 0 1 {name=l88 lab=VSS}
T {1 pF sets the dominant pole} -30 925 0 0 0.2 0.2 {}
