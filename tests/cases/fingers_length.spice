* A tail of the diode's finger width but a shorter length

.subckt mirror out vbp VDD
xm1 vbp vbp VDD VDD sg13_lv_pmos w=4u l=0.2u ng=1 m=1
xm2 out vbp VDD VDD sg13_lv_pmos w=8u l=0.13u ng=2 m=1
.ends mirror
