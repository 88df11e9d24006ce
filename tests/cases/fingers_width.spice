* A tail one level down whose fingers are wider than its diode

.subckt stage out vbn VSS
xm1 out vbn VSS VSS sg13_lv_nmos w=16u l=0.2u ng=1 m=1
.ends stage

.subckt ring out0 out1 VSS
xm2 vbn vbn VSS VSS sg13_lv_nmos w=2u l=0.2u ng=1 m=1
xs0 out0 vbn VSS stage
xm3 out1 vbn VSS VSS sg13_lv_nmos w=16u l=0.2u ng=8 m=1
.ends ring
