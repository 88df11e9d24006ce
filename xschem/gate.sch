v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p0 lab=start}
C {ipin.sym} -400 30 0 0 {name=p1 lab=stop}
C {ipin.sym} -400 60 0 0 {name=p2 lab=cstart}
C {ipin.sym} -400 90 0 0 {name=p3 lab=cstop}
C {ipin.sym} -400 120 0 0 {name=p4 lab=mode}
C {ipin.sym} -400 150 0 0 {name=p5 lab=en}
C {opin.sym} -400 180 0 0 {name=p6 lab=run}
C {opin.sym} -400 210 0 0 {name=p7 lab=runb}
C {opin.sym} -400 240 0 0 {name=p8 lab=rst}
C {opin.sym} -400 270 0 0 {name=p9 lab=rstb}
C {opin.sym} -400 300 0 0 {name=p10 lab=smp}
C {opin.sym} -400 330 0 0 {name=p11 lab=clr}
C {opin.sym} -400 360 0 0 {name=p12 lab=done}
C {iopin.sym} -400 390 0 0 {name=p13 lab=VDD}
C {iopin.sym} -400 420 0 0 {name=p14 lab=VSS}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 0 0 0 {name=x1 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} -40 0 0 0 {name=l1 sig_type=std_logic lab=stop}
C {lab_pin.sym} 40 0 0 0 {name=l2 sig_type=std_logic lab=stop_n}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 150 0 0 0 {name=x2 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 110 0 0 0 {name=l3 sig_type=std_logic lab=stop_n}
C {lab_pin.sym} 190 0 0 0 {name=l4 sig_type=std_logic lab=stop_lag}
C {sg13g2_stdcells/sg13g2_mux2_1.sym} 350 -200 0 0 {name=x3 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 310 -220 0 0 {name=l5 sig_type=std_logic lab=start}
C {lab_pin.sym} 310 -180 0 0 {name=l6 sig_type=std_logic lab=cstart}
C {lab_pin.sym} 310 -140 0 0 {name=l7 sig_type=std_logic lab=mode}
C {lab_pin.sym} 390 -200 0 0 {name=l8 sig_type=std_logic lab=go}
C {sg13g2_stdcells/sg13g2_mux2_1.sym} 350 0 0 0 {name=x4 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 310 -20 0 0 {name=l9 sig_type=std_logic lab=stop_lag}
C {lab_pin.sym} 310 20 0 0 {name=l10 sig_type=std_logic lab=cstop}
C {lab_pin.sym} 310 60 0 0 {name=l11 sig_type=std_logic lab=mode}
C {lab_pin.sym} 390 0 0 0 {name=l12 sig_type=std_logic lab=halt}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 350 200 0 0 {name=x5 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 310 200 0 0 {name=l13 sig_type=std_logic lab=en}
C {lab_pin.sym} 390 200 0 0 {name=l14 sig_type=std_logic lab=enb}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 600 -200 0 0 {name=x6 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 540 -220 0 0 {name=l15 sig_type=std_logic lab=go}
C {lab_pin.sym} 540 -180 0 0 {name=l16 sig_type=std_logic lab=halt}
C {lab_pin.sym} 660 -200 0 0 {name=l17 sig_type=std_logic lab=idle}
C {sg13g2_stdcells/sg13g2_nand2_2.sym} 800 -250 0 0 {name=x7 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 740 -270 0 0 {name=l18 sig_type=std_logic lab=idle}
C {lab_pin.sym} 740 -230 0 0 {name=l19 sig_type=std_logic lab=en}
C {lab_pin.sym} 860 -250 0 0 {name=l20 sig_type=std_logic lab=rstb}
C {sg13g2_stdcells/sg13g2_and2_2.sym} 800 -150 0 0 {name=x8 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 740 -170 0 0 {name=l21 sig_type=std_logic lab=idle}
C {lab_pin.sym} 740 -130 0 0 {name=l22 sig_type=std_logic lab=en}
C {lab_pin.sym} 860 -150 0 0 {name=l23 sig_type=std_logic lab=rst}
C {sg13g2_stdcells/sg13g2_or2_2.sym} 800 -50 0 0 {name=x9 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 740 -70 0 0 {name=l24 sig_type=std_logic lab=idle}
C {lab_pin.sym} 740 -30 0 0 {name=l25 sig_type=std_logic lab=enb}
C {lab_pin.sym} 860 -50 0 0 {name=l26 sig_type=std_logic lab=clr}
C {sg13g2_stdcells/sg13g2_nor2_2.sym} 600 0 0 0 {name=x10 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 540 -20 0 0 {name=l27 sig_type=std_logic lab=halt}
C {lab_pin.sym} 540 20 0 0 {name=l28 sig_type=std_logic lab=enb}
C {lab_pin.sym} 660 0 0 0 {name=l29 sig_type=std_logic lab=r0}
C {sg13g2_stdcells/sg13g2_buf_16.sym} 800 50 0 0 {name=x19 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 760 50 0 0 {name=l30 sig_type=std_logic lab=r0}
C {lab_pin.sym} 840 50 0 0 {name=l31 sig_type=std_logic lab=run}
C {sg13g2_stdcells/sg13g2_inv_16.sym} 800 120 0 0 {name=x11 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 760 120 0 0 {name=l32 sig_type=std_logic lab=r0}
C {lab_pin.sym} 840 120 0 0 {name=l34 sig_type=std_logic lab=runb}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 600 250 0 0 {name=x12 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 540 230 0 0 {name=l35 sig_type=std_logic lab=en}
C {lab_pin.sym} 540 270 0 0 {name=l33 sig_type=std_logic lab=runb}
C {lab_pin.sym} 660 250 0 0 {name=l36 sig_type=std_logic lab=halt_d}
T {smp low in power-down: an evaluating latch draws about 100 uA from its parked inputs} 560 290 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_8.sym} 800 250 0 0 {name=x13 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 760 250 0 0 {name=l37 sig_type=std_logic lab=halt_d}
C {lab_pin.sym} 840 250 0 0 {name=l38 sig_type=std_logic lab=smp}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 600 400 0 0 {name=x14 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 560 400 0 0 {name=l39 sig_type=std_logic lab=halt}
C {lab_pin.sym} 640 400 0 0 {name=l40 sig_type=std_logic lab=hd1}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 750 400 0 0 {name=x15 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 710 400 0 0 {name=l41 sig_type=std_logic lab=hd1}
C {lab_pin.sym} 790 400 0 0 {name=l42 sig_type=std_logic lab=hd2}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 900 400 0 0 {name=x16 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 860 400 0 0 {name=l43 sig_type=std_logic lab=hd2}
C {lab_pin.sym} 940 400 0 0 {name=l44 sig_type=std_logic lab=hd3}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 1050 400 0 0 {name=x17 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1010 400 0 0 {name=l45 sig_type=std_logic lab=hd3}
C {lab_pin.sym} 1090 400 0 0 {name=l46 sig_type=std_logic lab=hd4}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 1200 400 0 0 {name=x18 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1160 400 0 0 {name=l47 sig_type=std_logic lab=hd4}
C {lab_pin.sym} 1240 400 0 0 {name=l48 sig_type=std_logic lab=done}
C {sg13g2_pr/cap_cpara.sym} 1200 -250 0 0 {name=C1 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 1200 -280 0 0 {name=l49 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 1200 -220 0 0 {name=l50 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1250 -250 0 0 {name=C2 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 1250 -280 0 0 {name=l51 sig_type=std_logic lab=rst}
C {lab_pin.sym} 1250 -220 0 0 {name=l52 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1300 -250 0 0 {name=C3 model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 1300 -280 0 0 {name=l53 sig_type=std_logic lab=run}
C {lab_pin.sym} 1300 -220 0 0 {name=l54 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1350 -250 0 0 {name=C4 model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 1350 -280 0 0 {name=l55 sig_type=std_logic lab=runb}
C {lab_pin.sym} 1350 -220 0 0 {name=l56 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1400 -250 0 0 {name=C5 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1400 -280 0 0 {name=l57 sig_type=std_logic lab=smp}
C {lab_pin.sym} 1400 -220 0 0 {name=l58 sig_type=std_logic lab=VSS}
T {stop lags start by two inverters, about half an LSB} -40 -60 0 0 0.2 0.2 {}
T {run and runb from one gate through x16 drivers, so the steering lines of all four stages switch in one fast edge} 450 40 0 0 0.2 0.2 {}
T {smp follows runb; at ff_hot the ring still moves until about smp, so the encoder allows for a held ck0 up to four positions behind} 600 200 0 0 0.2 0.2 {}
T {stage 0 reset off in power-down, where the ring parks low; counter held clear} 700 -320 0 0 0.2 0.2 {}
T {four-stage tail run lines, about 60 um each} 1200 -320 0 0 0.2 0.2 {}
T {smp runs to eight latches} 1380 -200 0 0 0.2 0.2 {}
