* A parameter that lost its equals sign

.subckt mirror out vbn VSS
xm1 vbn vbn VSS VSS sg13_lv_nmos w=2u l=0.2u ng=1 m=1
xm2 out vbn VSS VSS sg13_lv_nmos w=2u l0.2u ng=1 m=1
.ends mirror
