* Stage hysteresis at the floor current

.include ../build/netlist/stage.spice
.include ../build/netlist/tap.spice
.include ../build/netlist/bias.spice
.include ../spice/mirror.spice

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
rhold vdd vhold 10k
ren vdd en 1k
renb enb 0 1k
rpre pre 0 1k
xbias vhold en enb pre vbp vbn icp ibuf vpre vdd 0 bias
xmirror vbp vbn en enb vdd 0 mirror
xicp icp icp 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1
xibuf ibuf ibuf 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1

* DIFFERENTIAL DRIVE AROUND MID-SUPPLY
vcm cm 0 {vdd/2}
vdiff diff 0 0
bp ps 0 v=v(cm)+v(diff)/2
bn ns 0 v=v(cm)-v(diff)/2
rp ps inp 1k
rn ns inn 1k

* STAGE UNDER TEST AND ITS LOADS
rrun vdd run 1k
rrunb runb 0 1k
rrst rst 0 1k
rrstb vdd rstb 1k
xdut inp inn outp outn vbp vbn run runb rst rstb vdd 0 stage
xnext outp outn op2 on2 vbp vbn run runb rst rstb vdd 0 stage
xparkp outp 0 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xparkn outn 0 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xtapp outp tp vdd 0 tap
xtapn outn tn vdd 0 tap
xtapp2 op2 tp2 vdd 0 tap
xtapn2 on2 tn2 vdd 0 tap

.save v(outp) v(outn) v(diff)

* A latching stage keeps its state over a sweep, so each sweep starts from the state that the
* nodeset gives and a stage that never flips reads as a threshold beyond the sweep. A threshold
* is the first sweep point past which the output has changed sign.
.nodeset v(outp)=0 v(outn)={vdd}

.control
set num_threads=1
dc vdiff -0.5 0.5 0.25m
let high = (v(outp) - v(outn)) gt 0
let up = vecmin(v(diff) * high + 1 - high)
dc vdiff 0.5 -0.5 -0.25m
let low = (v(outp) - v(outn)) lt 0
let down = vecmax(v(diff) * low - 1 + low)
let hyst_mv = 1000 * abs(dc1.up - down)
let offset_mv = 500 * (dc1.up + down)
print hyst_mv
print offset_mv
.endc

.end
