* Ring: bias and the drawn core

.include core.spice

.subckt ring vhold en enb pre run runb rst rstb p0 p1 p2 p3 p4 p5 p6 p7 ck0 icp ibuf vpre VDD VSS
xbias vhold en enb pre vbp vbn icp ibuf vpre VDD VSS bias
xcore vbp vbn en enb run runb rst rstb op0 op1 op2 op3 on0 on1 on2 on3 p0 p1 p2 p3 p4 p5 p6 p7 ck0 VDD VSS core
.ends ring
