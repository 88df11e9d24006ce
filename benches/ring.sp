ring: LSB against vhold, lock point, release offset, stage skew and freeze of the ring core

.include ../build/netlist/stage.spice
.include ../build/netlist/bias.spice
.include ../build/netlist/tap.spice
.include ../build/netlist/schmitt.spice
.include ../build/netlist/gate.spice
.include ../build/netlist/latch.spice
.include ../build/netlist/tspc.spice
.include ../spice/mirror.spice
.include ../spice/ring.spice
.include ../spice/counter.spice
.include sg13g2_stdcell.spice

.option noinit

* TIMING
* The control section sets hold_pct, lsb and run_time for the lock run. The default run_time puts
* every stop beyond the end of the sweep runs, so those see start rise once and the ring run free.
.param hold_pct=0                 ; vhold in % of vdd
.param lsb=100p                   ; LSB at the lock point, steps the stops
.param run_time=1                 ; free run of the lock run, start to start falling
.param release=0.2n edge=50p
.param gap=2n hold=9n rearm=2.1n
.param span={gap+8*lsb+hold} cycle={span+rearm}
.param base={release+run_time+rearm}
.csparam supply={vdd}
.csparam lock_end={base+8*cycle}

* SUPPLY AND CONTROLS
vdd vdd 0 {vdd}
ren vdd en 10k
xenb enb en vdd 0 sg13g2_inv_1
rmode mode 0 10k
rcstart cstart 0 10k
rcstop cstop 0 10k
rpre pre 0 10k

* CONTROL VOLTAGE
vhset hset 0 {hold_pct/100*vdd}
rhset hset vhold 5k
chold vhold 0 1p

* START AND STOP
* One free run from release, then eight conversions whose stops step by one LSB from gap.
vstart startsrc 0 pwl(0 0 {release} 0 {release+edge} {vdd} {release+run_time} {vdd} {release+run_time+edge} 0
+ {base} 0 {base+edge} {vdd} {base+span} {vdd} {base+span+edge} 0
+ {base+cycle} 0 {base+cycle+edge} {vdd} {base+cycle+span} {vdd} {base+cycle+span+edge} 0
+ {base+2*cycle} 0 {base+2*cycle+edge} {vdd} {base+2*cycle+span} {vdd} {base+2*cycle+span+edge} 0
+ {base+3*cycle} 0 {base+3*cycle+edge} {vdd} {base+3*cycle+span} {vdd} {base+3*cycle+span+edge} 0
+ {base+4*cycle} 0 {base+4*cycle+edge} {vdd} {base+4*cycle+span} {vdd} {base+4*cycle+span+edge} 0
+ {base+5*cycle} 0 {base+5*cycle+edge} {vdd} {base+5*cycle+span} {vdd} {base+5*cycle+span+edge} 0
+ {base+6*cycle} 0 {base+6*cycle+edge} {vdd} {base+6*cycle+span} {vdd} {base+6*cycle+span+edge} 0
+ {base+7*cycle} 0 {base+7*cycle+edge} {vdd} {base+7*cycle+span} {vdd} {base+7*cycle+span+edge} 0)
vstop stopsrc 0 pwl(0 0
+ {base+gap} 0 {base+gap+edge} {vdd} {base+span} {vdd} {base+span+edge} 0
+ {base+cycle+gap+lsb} 0 {base+cycle+gap+lsb+edge} {vdd} {base+cycle+span} {vdd} {base+cycle+span+edge} 0
+ {base+2*cycle+gap+2*lsb} 0 {base+2*cycle+gap+2*lsb+edge} {vdd} {base+2*cycle+span} {vdd} {base+2*cycle+span+edge} 0
+ {base+3*cycle+gap+3*lsb} 0 {base+3*cycle+gap+3*lsb+edge} {vdd} {base+3*cycle+span} {vdd} {base+3*cycle+span+edge} 0
+ {base+4*cycle+gap+4*lsb} 0 {base+4*cycle+gap+4*lsb+edge} {vdd} {base+4*cycle+span} {vdd} {base+4*cycle+span+edge} 0
+ {base+5*cycle+gap+5*lsb} 0 {base+5*cycle+gap+5*lsb+edge} {vdd} {base+5*cycle+span} {vdd} {base+5*cycle+span+edge} 0
+ {base+6*cycle+gap+6*lsb} 0 {base+6*cycle+gap+6*lsb+edge} {vdd} {base+6*cycle+span} {vdd} {base+6*cycle+span+edge} 0
+ {base+7*cycle+gap+7*lsb} 0 {base+7*cycle+gap+7*lsb+edge} {vdd} {base+7*cycle+span} {vdd} {base+7*cycle+span+edge} 0)
rstart startsrc startin 1k
xstart start startin vdd 0 sg13g2_buf_1
rstop stopsrc stopin 1k
xstop stop stopin vdd 0 sg13g2_buf_1

* CONVERTER CORE AS IN THE TOP LEVEL
xgate start stop cstart cstop mode en run runb rst rstb smp clr done vdd 0 gate
xring vhold en enb pre run runb rst rstb p0 p1 p2 p3 p4 p5 p6 p7 ck0 icp ibuf vpre vdd 0 ring
xcount ck0 smp clr ck0q q0 q1 q2 q3 q4 vdd 0 counter
xlat0 p0 p4 smp lat0 vdd 0 latch
xlat1 p1 p5 smp lat1 vdd 0 latch
xlat2 p2 p6 smp lat2 vdd 0 latch
xlat3 p3 p7 smp lat3 vdd 0 latch
xlat4 p4 p0 smp lat4 vdd 0 latch
xlat5 p5 p1 smp lat5 vdd 0 latch
xlat6 p6 p2 smp lat6 vdd 0 latch
xlat7 p7 p3 smp lat7 vdd 0 latch

* LOADS OF THE TOP LEVEL
xicp icp icp 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1
xibuf ibuf ibuf 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
xsck0 ck0_s ck0q smp vdd 0 sg13g2_nand2_1
xsq4 q4_s q4 vdd 0 sg13g2_inv_1
xsq3 q3_s q3 smp vdd 0 sg13g2_nand2_1
xsq2 q2_s q2 smp vdd 0 sg13g2_nand2_1
xsq1 q1_s q1 smp vdd 0 sg13g2_nand2_1
xsq0 q0_s q0 smp vdd 0 sg13g2_nand2_1
xsl7 l7_s lat7 vdd 0 sg13g2_inv_1
xsl6 l6_s lat6 vdd 0 sg13g2_inv_1
xsl5 l5_s lat5 vdd 0 sg13g2_inv_1
xsl4 l4_s lat4 vdd 0 sg13g2_inv_1
xsl3 l3_s lat3 vdd 0 sg13g2_inv_1
xsl2 l2_s lat2 vdd 0 sg13g2_inv_1
xsl1 l1_s lat1 vdd 0 sg13g2_inv_1
xsl0 l0_s lat0 vdd 0 sg13g2_inv_1

.control
set num_threads=1
set numdgt=10
set wr_singlescale
set wr_vecnames
let half = supply / 2
let target = 100p
let step_pct = 1 / supply

* LSB SWEEP
* A free run pauses at times set from its edges so far, until the eighth rising edge of p0 is in, of
* which the fourth to eighth give its LSB. A run with fewer than three edges 20 ns after release
* has stalled. Reset drops the save list and the stops, so both follow every reset. A stop on time
* holds once met and would pause every later step, so each pause deletes it before the next.
* ngspice may report a pause with the text of the last step it cut, "Too many iterations without
* convergence", which is no failure of the run.
set points = ( )
set lsbs = ( )
foreach pct 0 15 30 45 60 75 90 100
  alterparam hold_pct = $pct
  reset
  save v(start) v(p0) v(vhold)
  stop when time > 2n
  tran 10p 60n 0 100p
  let done = 0
  while done eq 0
    let above = v(p0) gt half
    let last = length(above) - 1
    let later = above[1, last]
    let earlier = above[0, last - 1]
    let rises = mean(later gt earlier) * last
    let now = time[last]
    if rises ge 8 or now ge 59.9n or (now ge 20n and rises lt 3)
      let done = 1
    else
      let next_stop = now + 2n
      if rises ge 2
        let before = rises - 1
        meas tran previous when v(p0)=$&half rise=$&before > /dev/null
        meas tran latest when v(p0)=$&half rise=$&rises > /dev/null
        let next_stop = latest + (8.3 - rises) * (latest - previous) * 1.05
        if next_stop lt now + 100p
          let next_stop = now + 100p
        end
      end
      delete all
      stop when time > $&next_stop
      resume
    end
  end
  wrdata ring_sweep_{$pct}.txt v(start) v(p0) v(vhold)
  if rises ge 8
    meas tran rise4 when v(p0)=$&half rise=4 > /dev/null
    meas tran rise8 when v(p0)=$&half rise=8 > /dev/null
    let lsb_point = (rise8 - rise4) / 32
    set points = ( $points $pct )
    set lsbs = ( $lsbs $&lsb_point )
  else
    echo "the ring stalls with vhold at $pct % of vdd"
  end
end

* LOCK POINT FROM THE SWEEP
* The first crossing of 100 ps from vhold = 0 up among the running points, by linear interpolation,
* or else the running end nearer to it.
if $#points lt 2
  echo "Error: the ring runs at fewer than two sweep points"
  quit 1
end
compose pcts values $points
compose sweep values $lsbs
let lock_pct = -1
let lock_lsb = target
let low_pct = 0
let high_pct = 100
let k = 1
while k lt length(pcts)
  if lock_pct lt 0 and (sweep[k-1] - target) * (sweep[k] - target) le 0 and sweep[k] ne sweep[k-1]
    let lock_pct = pcts[k-1] + (pcts[k] - pcts[k-1]) * (target - sweep[k-1]) / (sweep[k] - sweep[k-1])
    let low_pct = pcts[k-1]
    let high_pct = pcts[k]
  end
  let k = k + 1
end
let in_range = lock_pct ge 0
if lock_pct lt 0
  let last = length(pcts) - 1
  if abs(sweep[0] - target) le abs(sweep[last] - target)
    let lock_pct = pcts[0]
    let lock_lsb = sweep[0]
  else
    let lock_pct = pcts[last]
    let lock_lsb = sweep[last]
  end
end

* SLOPE RUNS AT -+ 10 MV
* Each run opens a new plot that hides the vectors of the last, so the settings pass as variables.
let minus_pct = lock_pct - step_pct
let plus_pct = lock_pct + step_pct
if minus_pct lt 0
  let minus_pct = 0
end
if plus_pct gt 100
  let plus_pct = 100
end
set minus_pct = $&minus_pct
set plus_pct = $&plus_pct
set sweep_pct = $&lock_pct
set low_pct = $&low_pct
set high_pct = $&high_pct
set in_range = $&in_range
set lock_lsb = $&lock_lsb

set side = minus
set where = below
set slopes = ( )
foreach pct $minus_pct $plus_pct
  alterparam hold_pct = $pct
  reset
  save v(start) v(p0) v(vhold)
  stop when time > 2n
  tran 10p 60n 0 100p
  let done = 0
  while done eq 0
    let above = v(p0) gt half
    let last = length(above) - 1
    let later = above[1, last]
    let earlier = above[0, last - 1]
    let rises = mean(later gt earlier) * last
    let now = time[last]
    if rises ge 8 or now ge 59.9n or (now ge 20n and rises lt 3)
      let done = 1
    else
      let next_stop = now + 2n
      if rises ge 2
        let before = rises - 1
        meas tran previous when v(p0)=$&half rise=$&before > /dev/null
        meas tran latest when v(p0)=$&half rise=$&rises > /dev/null
        let next_stop = latest + (8.3 - rises) * (latest - previous) * 1.05
        if next_stop lt now + 100p
          let next_stop = now + 100p
        end
      end
      delete all
      stop when time > $&next_stop
      resume
    end
  end
  wrdata ring_{$side}.txt v(start) v(p0) v(vhold)
  if rises ge 8
    meas tran rise4 when v(p0)=$&half rise=4 > /dev/null
    meas tran rise8 when v(p0)=$&half rise=8 > /dev/null
    let lsb_point = (rise8 - rise4) / 32
    set slopes = ( $slopes $&lsb_point )
  else
    echo "the ring stalls 10 mV $where the lock point"
    set slopes = ( $slopes 0 )
  end
  set side = plus
  set where = above
end

* LOCK POINT
* Eight points leave the sweep's interpolation several mV off where the curve bends, so the line
* through the slope runs places the lock, kept within the sweep points around the crossing. A stalled
* slope run leaves the sweep's point.
compose slope values $slopes
let minus_lsb = slope[0]
let plus_lsb = slope[1]
let lock_pct = $sweep_pct
if $in_range gt 0 and minus_lsb gt 0 and plus_lsb gt 0 and plus_lsb ne minus_lsb
  let lock_pct = $minus_pct + ($plus_pct - $minus_pct) * (target - minus_lsb) / (plus_lsb - minus_lsb)
  if lock_pct lt $low_pct
    let lock_pct = $low_pct
  end
  if lock_pct gt $high_pct
    let lock_pct = $high_pct
  end
end
let lock_run = 2n + 17 * 8 * $lock_lsb
set lock_pct = $&lock_pct
set lock_run = $&lock_run

* LOCK RUN
* Sixteen periods of free run for the release offset and the skew, then eight frozen conversions.
alterparam hold_pct = $lock_pct
alterparam lsb = $lock_lsb
alterparam run_time = $lock_run
reset
save v(start) v(stop) v(smp) v(ck0) v(p0) v(vhold) v(lat0) v(lat1) v(lat2) v(lat3) v(lat4) v(lat5) v(lat6) v(lat7)
+ v(xring.op0) v(xring.op1) v(xring.op2) v(xring.op3) v(xring.on0) v(xring.on1) v(xring.on2) v(xring.on3)
tran 10p $&lock_end 0 250p
wrdata ring.txt v(start) v(stop) v(smp) v(ck0) v(p0) v(vhold) v(lat0) v(lat1) v(lat2) v(lat3) v(lat4) v(lat5) v(lat6) v(lat7)
+ v(xring.op0) v(xring.op1) v(xring.op2) v(xring.op3) v(xring.on0) v(xring.on1) v(xring.on2) v(xring.on3)
.endc

.end
