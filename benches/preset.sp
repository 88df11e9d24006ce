preset: vhold from 0 V through the preset, with bias, pump, buffer and hold as in the top level

.include ../build/netlist/bias.spice
.include ../build/netlist/cp.spice
.include ../build/netlist/cpbuf.spice
.include ../build/netlist/hold.spice
.include ../spice/mirror.spice
.include sg13g2_stdcell.spice

.param edge=50p t_pre=5n

* SUPPLY AND CONTROLS
* As in a cold calibration, the bias wakes with the preset, and the pump is enabled and joined to the
* hold with it: en, pre, iso and cpen rise together.
vdd vdd 0 {vdd}
vpresrc presrc 0 pwl(0 0 {t_pre} 0 {t_pre+edge} {vdd})
xben en presrc vdd 0 sg13g2_buf_1
xienb enb presrc vdd 0 sg13g2_inv_1
xbpre pre presrc vdd 0 sg13g2_buf_1
xbiso iso presrc vdd 0 sg13g2_buf_1
xbcpen cpen presrc vdd 0 sg13g2_buf_1
rup up 0 10k
rdn dn 0 10k
rhalf half 0 10k

* BLOCKS
xbias vhold en enb pre vbp vbn icp ibuf vpre vdd 0 bias
xmirror vbp vbn en enb vdd 0 mirror
xcp up dn half cpen icp vcp vdum vdd 0 cp
xbuf vcp vdum ibuf cpen vdd 0 cpbuf
xhold vhold vcp vpre pre iso en vdd 0 hold

.ic v(vhold)=0
.save v(vhold) v(pre)
.tran 20p 300n 0 200p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata preset.txt v(pre) v(vhold)
.endc

.end
