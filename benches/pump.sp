pump: charge pump currents against vhold, hold capacitance and leakage, and the preset's settling

.include ../build/netlist/bias.spice
.include ../build/netlist/cp.spice
.include ../build/netlist/cpbuf.spice
.include ../build/netlist/hold.spice
.include ../spice/mirror.spice
.include sg13g2_stdcell.spice

.param hold_frac=0.5              ; forced vhold of the current runs, in vdd
.param edge=50p
.csparam supply={vdd}

* SUPPLY
vdd vdd 0 {vdd}

* CONTROLS THROUGH KIT BUFFERS
* The pump runs from the operating point on, since its mirrors take tens of ns to settle, as they have
* from the preset on in the calibration. Up at 40 ns and down at 60 ns at full current; half current from
* 80 ns, with up at 140 ns and down at 160 ns; from 180 ns the pump is off and the hold isolated, for its
* leakage. The hold is also isolated for the first 2 ns, where the ac run takes C.
vcpen cpensrc 0 pwl(0 {vdd} 180n {vdd} {180n+edge} 0)
viso isosrc 0 pwl(0 0 2n 0 {2n+edge} {vdd} 180n {vdd} {180n+edge} 0)
vup upsrc 0 pwl(0 0 40n 0 {40n+edge} {vdd} 60n {vdd} {60n+edge} 0 140n 0 {140n+edge} {vdd} 160n {vdd} {160n+edge} 0)
vdn dnsrc 0 pwl(0 0 60n 0 {60n+edge} {vdd} 80n {vdd} {80n+edge} 0 160n 0 {160n+edge} {vdd} 180n {vdd} {180n+edge} 0)
vhalf halfsrc 0 pwl(0 0 80n 0 {80n+edge} {vdd} 180n {vdd} {180n+edge} 0)
xbcpen cpen cpensrc vdd 0 sg13g2_buf_1
xbiso iso isosrc vdd 0 sg13g2_buf_1
xbup up upsrc vdd 0 sg13g2_buf_1
xbdn dn dnsrc vdd 0 sg13g2_buf_1
xbhalf half halfsrc vdd 0 sg13g2_buf_1
ren vdd en 10k
renb enb 0 10k

* PUMP INTO A FORCED vhold
* The pump drives vcp, which the hold's isolation switch joins to vhold; vhold is forced, so the
* current through vforce is the pump's.
vforce vhold 0 dc {hold_frac*vdd} ac 1
rpre pre 0 10k
xbias vhold en enb pre vbp vbn icp ibuf vpre vdd 0 bias
xcp up dn half cpen icp vcp vdum vdd 0 cp
xbuf vcp vdum ibuf cpen vdd 0 cpbuf
xhold vhold vcp vpre pre iso en vdd 0 hold
xmirror vbp vbn en enb vdd 0 mirror

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* HOLD CAPACITANCE, ISOLATED
ac lin 1 1meg 1meg
let cap_pf = -imag(i(vforce)) / (2 * pi * 1meg) * 1e12
print cap_pf

* PUMP CURRENTS AND LEAKAGE
foreach point 0.1 0.3 0.5 0.7 0.9
  alterparam hold_frac = $point
  reset
  save i(vforce) v(vhold) v(up) v(dn) v(half) v(cpen) v(iso)
  tran 20p 240n 0 100p
  wrdata pump_{$point}.txt i(vforce) v(vhold) v(up) v(dn) v(half) v(cpen) v(iso)
end
.endc

.end
