* Stage hysteresis at the floor current and at every held voltage of the calibration

.include ../build/netlist/stage.spice
.include ../build/netlist/tap.spice
.include ../build/netlist/bias.spice
.include ../spice/mirror.spice

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
vheld held 0 {vdd}
rhold held vhold 10k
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

.save v(outp) v(outn) v(diff) v(vdd)

* A latching stage keeps its state over a sweep, so each sweep starts from the state that the
* nodeset gives and a stage that never flips reads as a threshold beyond the sweep. A threshold
* is the first sweep point past which the output has changed sign.
.nodeset v(outp)=0 v(outn)={vdd}

.control
set num_threads=1

* FLOOR CURRENT
dc vdiff -0.5 0.5 0.25m
let high = (v(outp) - v(outn)) gt 0
let up = vecmin(v(diff) * high + 1 - high)
let top = v(vdd)[0]
set supply = "$&top"
dc vdiff 0.5 -0.5 -0.25m
let low = (v(outp) - v(outn)) lt 0
let down = vecmax(v(diff) * low - 1 + low)
let hyst_mv = 1000 * abs(dc1.up - down)
let offset_mv = 500 * (dc1.up + down)
print hyst_mv
print offset_mv

* HELD VOLTAGES
* The search can leave vhold anywhere in the pump's range, 0.2 V to VDD - 0.25 V, at any corner, so
* every 50 mV from 0.2 V up to the supply is swept. Each point starts from the state that the last
* sweep left, so a latching stage keeps it and reads as a threshold beyond the sweep.
set held = 0.2
set worst = 0
set worst_at = 0
while $held < $supply + 1e-6
  alter vheld dc = $held
  dc vdiff -0.25 0.25 0.5m
  let high = (v(outp) - v(outn)) gt 0
  let up = vecmin(v(diff) * high + 1 - high)
  set rise = "$&up"
  dc vdiff 0.25 -0.25 -0.5m
  let low = (v(outp) - v(outn)) lt 0
  let down = vecmax(v(diff) * low - 1 + low)
  let point_mv = 1000 * abs($rise - down)
  echo "held $held V: hysteresis $&point_mv mV"
  if point_mv > $worst
    set worst = "$&point_mv"
    let where = 1000 * $held
    set worst_at = "$&where"
  end
  let next = $held + 0.05
  set held = "$&next"
end
let span_hyst_mv = $worst
let span_vhold_mv = $worst_at
print span_hyst_mv
print span_vhold_mv
.endc

.end
