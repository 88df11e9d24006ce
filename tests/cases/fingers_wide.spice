* One PMOS tail drawn as a single 24 um finger

.subckt tail in out vb VDD
xm1 vb vb VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 m=1
xm2 out vb VDD VDD sg13_lv_pmos w=24u l=0.13u ng=6 m=1
xm3 out in VDD VDD sg13_lv_pmos w=24u l=0.13u ng=1 m=1
.ends tail
