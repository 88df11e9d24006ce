* Drawn ring core: starve mirror, four stages, parking, eight phase taps and Schmitt buffers

.subckt core vbp vbn en enb run runb rst rstb op0 op1 op2 op3 on0 on1 on2 on3 p0 p1 p2 p3 p4 p5 p6 p7 ck0 VDD VSS

* STARVE MIRROR
xmirror vbp vbn en enb VDD VSS mirror

* STAGES
* Stage 3 closes the loop with its outputs crossed. Only stage 0 is reset, the reset devices of
* stages 1 to 3 are tied off so that every phase carries the same load.
xs0 on3 op3 op0 on0 vbp vbn run runb rst rstb VDD VSS stage
xs1 op0 on0 op1 on1 vbp vbn run runb VSS VDD VDD VSS stage
xs2 op1 on1 op2 on2 vbp vbn run runb VSS VDD VDD VSS stage
xs3 op2 on2 op3 on3 vbp vbn run runb VSS VDD VDD VSS stage

* POWER-DOWN PARKING
* Every ring node is pulled to VSS while enb is high. With all inputs low and the PMOS tails off
* no stage, tap or Schmitt has a static path.
xpk0p op0 enb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xpk0n on0 enb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xpk1p op1 enb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xpk1n on1 enb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xpk2p op2 enb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xpk2n on2 enb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xpk3p op3 enb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xpk3n on3 enb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1

* PHASE TAPS
xt0 on3 p0 VDD VSS tap
xt1 op0 p1 VDD VSS tap
xt2 op1 p2 VDD VSS tap
xt3 op2 p3 VDD VSS tap
xt4 op3 p4 VDD VSS tap
xt5 on0 p5 VDD VSS tap
xt6 on1 p6 VDD VSS tap
xt7 on2 p7 VDD VSS tap

* SCHMITT AND DUMMIES
xk0 p0 ck0 VDD VSS schmitt
xk1 p1 dummy1 VDD VSS schmitt
xk2 p2 dummy2 VDD VSS schmitt
xk3 p3 dummy3 VDD VSS schmitt
xk4 p4 dummy4 VDD VSS schmitt
xk5 p5 dummy5 VDD VSS schmitt
xk6 p6 dummy6 VDD VSS schmitt
xk7 p7 dummy7 VDD VSS schmitt

.ends core
