v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -800 -300 0 0 {name=pvhold lab=vhold}
C {ipin.sym} -800 -270 0 0 {name=pen lab=en}
C {ipin.sym} -800 -240 0 0 {name=penb lab=enb}
C {ipin.sym} -800 -210 0 0 {name=ppre lab=pre}
C {opin.sym} -800 -180 0 0 {name=pvbp lab=vbp}
C {opin.sym} -800 -150 0 0 {name=pvbn lab=vbn}
C {opin.sym} -800 -120 0 0 {name=picp lab=icp}
C {opin.sym} -800 -90 0 0 {name=pibuf lab=ibuf}
C {opin.sym} -800 -60 0 0 {name=pvpre lab=vpre}
C {iopin.sym} -800 -30 0 0 {name=pVDD lab=VDD}
C {iopin.sym} -800 0 0 0 {name=pVSS lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -300 0 0 {name=M1 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 -330 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -420 -300 0 0 {name=l2 lab=vpg}
C {lab_pin.sym} -380 -270 0 0 {name=l3 lab=vpg}
C {lab_pin.sym} -380 -300 0 0 {name=l4 lab=VDD}
T {reference mirror} -360 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -300 0 0 {name=M2 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 -330 0 0 {name=l5 lab=VDD}
C {lab_pin.sym} -220 -300 0 0 {name=l6 lab=vpg}
C {lab_pin.sym} -180 -270 0 0 {name=l7 lab=vng}
C {lab_pin.sym} -180 -300 0 0 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 0 0 0 {name=M3 l=1u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 -30 0 0 {name=l9 lab=vpg}
C {lab_pin.sym} -420 0 0 0 {name=l10 lab=vng}
C {lab_pin.sym} -380 30 0 0 {name=l11 lab=vref}
C {lab_pin.sym} -380 0 0 0 {name=l12 lab=VSS}
T {K = 4} -360 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 0 0 0 {name=M4 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 -30 0 0 {name=l13 lab=vng}
C {lab_pin.sym} -220 0 0 0 {name=l14 lab=vng}
C {lab_pin.sym} -180 30 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} -180 0 0 0 {name=l16 lab=VSS}
C {sg13g2_pr/rppd.sym} -400 150 0 0 {name=R1 w=0.5e-6 l=38e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -400 120 0 0 {name=l17 lab=vref}
C {lab_pin.sym} -400 180 0 0 {name=l18 lab=VSS}
T {sets gm of M4} -380 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 -150 0 0 {name=M5 l=8u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -580 -180 0 0 {name=l19 lab=VDD}
C {lab_pin.sym} -620 -150 0 0 {name=l20 lab=enb}
C {lab_pin.sym} -580 -120 0 0 {name=l21 lab=kick}
C {lab_pin.sym} -580 -150 0 0 {name=l22 lab=VDD}
T {weak pull-up} -560 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 100 0 0 {name=M6 l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -580 70 0 0 {name=l23 lab=kick}
C {lab_pin.sym} -620 100 0 0 {name=l24 lab=vng}
C {lab_pin.sym} -580 130 0 0 {name=l25 lab=VSS}
C {lab_pin.sym} -580 100 0 0 {name=l26 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -750 100 0 0 {name=M7 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -730 70 0 0 {name=l27 lab=kick}
C {lab_pin.sym} -770 100 0 0 {name=l28 lab=enb}
C {lab_pin.sym} -730 130 0 0 {name=l29 lab=VSS}
C {lab_pin.sym} -730 100 0 0 {name=l30 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 300 0 0 {name=M8 l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -580 270 0 0 {name=l31 lab=vpg}
C {lab_pin.sym} -620 300 0 0 {name=l32 lab=kick}
C {lab_pin.sym} -580 330 0 0 {name=l33 lab=VSS}
C {lab_pin.sym} -580 300 0 0 {name=l34 lab=VSS}
T {start-up} -560 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -500 0 0 {name=M9 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 -530 0 0 {name=l35 lab=VDD}
C {lab_pin.sym} -420 -500 0 0 {name=l36 lab=en}
C {lab_pin.sym} -380 -470 0 0 {name=l37 lab=vpg}
C {lab_pin.sym} -380 -500 0 0 {name=l38 lab=VDD}
T {power-down clamps} -360 -490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 300 0 0 {name=M10 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 270 0 0 {name=l39 lab=vng}
C {lab_pin.sym} -220 300 0 0 {name=l40 lab=enb}
C {lab_pin.sym} -180 330 0 0 {name=l41 lab=VSS}
C {lab_pin.sym} -180 300 0 0 {name=l42 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -300 0 0 {name=M11 l=1u w=12u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -330 0 0 {name=l43 lab=VDD}
C {lab_pin.sym} 80 -300 0 0 {name=l44 lab=vpg}
C {lab_pin.sym} 120 -270 0 0 {name=l45 lab=vbn}
C {lab_pin.sym} 120 -300 0 0 {name=l46 lab=VDD}
T {floor leg} 140 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -300 0 0 {name=M12 l=1u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -330 0 0 {name=l47 lab=VDD}
C {lab_pin.sym} 280 -300 0 0 {name=l48 lab=vpg}
C {lab_pin.sym} 320 -270 0 0 {name=l49 lab=icp}
C {lab_pin.sym} 320 -300 0 0 {name=l50 lab=VDD}
T {16 uA to the pump} 340 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -300 0 0 {name=M13 l=1u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -330 0 0 {name=l51 lab=VDD}
C {lab_pin.sym} 480 -300 0 0 {name=l52 lab=vpg}
C {lab_pin.sym} 520 -270 0 0 {name=l53 lab=ibuf}
C {lab_pin.sym} 520 -300 0 0 {name=l54 lab=VDD}
T {8 uA to the buffer} 540 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -500 0 0 {name=M14 l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -530 0 0 {name=l55 lab=VDD}
C {lab_pin.sym} 780 -500 0 0 {name=l56 lab=enb}
C {lab_pin.sym} 820 -470 0 0 {name=l57 lab=vis}
C {lab_pin.sym} 820 -500 0 0 {name=l58 lab=VDD}
T {cut in power-down} 840 -490 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 -350 0 0 {name=R2 w=4e-6 l=20e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -380 0 0 {name=l59 lab=vis}
C {lab_pin.sym} 800 -320 0 0 {name=l60 lab=vir}
T {degeneration} 820 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -200 0 0 {name=M15 l=0.5u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -230 0 0 {name=l61 lab=vir}
C {lab_pin.sym} 780 -200 0 0 {name=l62 lab=vhold}
C {lab_pin.sym} 820 -170 0 0 {name=l63 lab=vbn}
C {lab_pin.sym} 820 -200 0 0 {name=l64 lab=VDD}
T {V->I, gate on the hold node} 840 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -500 0 0 {name=M21 l=0.13u w=32u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -530 0 0 {name=l85 lab=VDD}
C {lab_pin.sym} 1580 -500 0 0 {name=l86 lab=enb}
C {lab_pin.sym} 1620 -470 0 0 {name=l87 lab=rps}
C {lab_pin.sym} 1620 -500 0 0 {name=l88 lab=VDD}
T {replica of M14, M15, R2} 1640 -490 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 -350 0 0 {name=R3 w=16e-6 l=20e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 -380 0 0 {name=l89 lab=rps}
C {lab_pin.sym} 1600 -320 0 0 {name=l90 lab=rpr}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -200 0 0 {name=M22 l=0.5u w=160u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -230 0 0 {name=l91 lab=rpr}
C {lab_pin.sym} 1580 -200 0 0 {name=l92 lab=vpre}
C {lab_pin.sym} 1620 -170 0 0 {name=l93 lab=vpre}
C {lab_pin.sym} 1620 -200 0 0 {name=l94 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 100 0 0 {name=M23 l=0.13u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 70 0 0 {name=l95 lab=vpre}
C {lab_pin.sym} 1580 100 0 0 {name=l96 lab=pre}
C {lab_pin.sym} 1620 130 0 0 {name=l97 lab=rpn}
C {lab_pin.sym} 1620 100 0 0 {name=l98 lab=VSS}
T {replica on} 1640 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 300 0 0 {name=M24 l=1u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 270 0 0 {name=l99 lab=rpn}
C {lab_pin.sym} 1580 300 0 0 {name=l100 lab=vng}
C {lab_pin.sym} 1620 330 0 0 {name=l101 lab=VSS}
C {lab_pin.sym} 1620 300 0 0 {name=l102 lab=VSS}
T {nominal V->I current x scale} 1640 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 -200 0 0 {name=M25 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 -230 0 0 {name=l103 lab=VDD}
C {lab_pin.sym} 1880 -200 0 0 {name=l104 lab=pre}
C {lab_pin.sym} 1920 -170 0 0 {name=l105 lab=vpre}
C {lab_pin.sym} 1920 -200 0 0 {name=l106 lab=VDD}
T {park vpre} 1940 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1100 -700 0 0 {name=C1 model=cap_cmim w=51.6u l=51.6u m=1 spiceprefix=X}
C {lab_pin.sym} 1100 -730 0 1 {name=l107 lab=VDD}
C {lab_pin.sym} 1100 -670 0 1 {name=l108 lab=vbp}
C {sg13g2_pr/cap_cmim.sym} 1100 400 0 0 {name=C2 model=cap_cmim w=51.6u l=51.6u m=1 spiceprefix=X}
C {lab_pin.sym} 1100 370 0 1 {name=l109 lab=vbn}
C {lab_pin.sym} 1100 430 0 1 {name=l110 lab=VSS}
T {4 pF each: hold vbp and vbn still when the tails steer at stop and re-arm} 1140 -690 0 0 0.2 0.2 {}
T {V->I four times the first cut's, so the mirrors with their decaps settle within the 3 ns rest} 840 -160 0 0 0.2 0.2 {}
