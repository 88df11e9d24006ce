* Starve mirror: vbn diode, the mirror into the vbp diode, and the power-down clamps

.subckt mirror vbp vbn en enb VDD VSS
xm16 vbn vbn VSS VSS sg13_lv_nmos w=2u l=0.2u ng=1 m=1
xm17 vbp vbn VSS VSS sg13_lv_nmos w=2u l=0.2u ng=1 m=1
xm18 vbp vbp VDD VDD sg13_lv_pmos w=4u l=0.2u ng=1 m=1
xm19 vbn enb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xm20 vbp en VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
.ends mirror
