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
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -80 0 0 {name=M1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -110 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -80 0 0 {name=l2 lab=a}
C {lab_pin.sym} 20 -50 0 0 {name=l3 lab=y}
C {lab_pin.sym} 20 -80 0 0 {name=l4 lab=VDD}
T {drives two latch inputs and a Schmitt} 40 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 80 0 0 {name=M2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 50 0 0 {name=l5 lab=y}
C {lab_pin.sym} -20 80 0 0 {name=l6 lab=a}
C {lab_pin.sym} 20 110 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 20 80 0 0 {name=l8 lab=VSS}
