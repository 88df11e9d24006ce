* Mirror across two cells, fingers of at most 10 um

.subckt bias vb vp VDD VSS
xm1 vb vb VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1 m=1
xm2 vp vb VSS VSS sg13_lv_nmos w=8u l=0.5u ng=4 m=1
xm3 vp vp VDD VDD sg13_lv_pmos w=10u l=0.5u ng=1 m=1
xr1 VDD vb VSS rppd w=0.5e-6 l=20e-6 m=1 b=0
.ends bias

.subckt cell in out vb vp VDD VSS
xm4 out vb VSS VSS sg13_lv_nmos w=6u l=0.5u
+ ng=3 m=1
xm5 out vp VDD VDD sg13_lv_pmos w=160u l=0.5u ng=16 m=1
xm6 out vp in VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xc1 out VSS cparasitic C=2f
.ends cell

.subckt top in out VDD VSS
xbias vb vp VDD VSS bias
xcell in out vb vp VDD VSS cell
.ends top
