* Ring: bias and the drawn core

.include core.spice

.subckt ring vhold en enb pre run runb rst rstb p0 p1 p2 p3 p4 p5 p6 p7 ck0 icp ibuf vpre VDD VSS
xbias vhold en enb pre vbp vbn icp ibuf vpre VDD VSS bias
xcore vbp vbn en enb run runb rst rstb op0 op1 op2 op3 on0 on1 on2 on3 p0 p1 p2 p3 p4 p5 p6 p7 ck0 VDD VSS core

* WIRE ESTIMATES
* The core's schematic carries no wire loads, since LVS refuses them, so the estimates of its stage,
* tap and Schmitt outputs sit here. On the extracted core they add 2 fF to the drawn 57 fF.
xcw0p op0 VSS cparasitic C=2f
xcw0n on0 VSS cparasitic C=2f
xcw1p op1 VSS cparasitic C=2f
xcw1n on1 VSS cparasitic C=2f
xcw2p op2 VSS cparasitic C=2f
xcw2n on2 VSS cparasitic C=2f
xcw3p op3 VSS cparasitic C=2f
xcw3n on3 VSS cparasitic C=2f
xcwt0 p0 VSS cparasitic C=2f
xcwt1 p1 VSS cparasitic C=2f
xcwt2 p2 VSS cparasitic C=2f
xcwt3 p3 VSS cparasitic C=2f
xcwt4 p4 VSS cparasitic C=2f
xcwt5 p5 VSS cparasitic C=2f
xcwt6 p6 VSS cparasitic C=2f
xcwt7 p7 VSS cparasitic C=2f
xcwk0 ck0 VSS cparasitic C=2f
.ends ring
