jitter: estimate from .noise of the ring's edge, period and full-scale jitter at the lock point

.include ../build/netlist/stage.spice
.include ../build/netlist/tap.spice
.include ../build/netlist/schmitt.spice
.include ../build/netlist/bias.spice
.include ../spice/mirror.spice
.include ../spice/ring.spice

* KLU breaks .noise, so the deck keeps the sparse solver whatever the default.
.option sparse

.csparam supply={vdd}

* SUPPLY AND CONTROLS
* Ideal sources hold every control and the stage's inputs, so only the stage, its loads, the bias
* and the mirror make noise. The control section moves vhold to the lock point.
vdd vdd 0 {vdd}
vhold vhold 0 {vdd/2}
ven en 0 {vdd}
venb enb 0 0
vpre pre 0 0
vrun run 0 {vdd}
vrunb runb 0 0
vrst rst 0 0
vrstb rstb 0 {vdd}

* BIAS AND STARVE MIRROR
xbias vhold en enb pre vbp vbn icp ibuf vpre vdd 0 bias
xmirror vbp vbn en enb vdd 0 mirror
xicp icp icp 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1
xibuf ibuf ibuf 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1

* INPUTS AT THE SWITCHING POINT
vcm cm 0 {vdd/2}
vdiff diff 0 0 ac 1
bp inp 0 v=v(cm)+v(diff)/2
bn inn 0 v=v(cm)-v(diff)/2

* STAGE UNDER TEST AND ITS LOADS
* vtail feeds the stage alone, for its current at the crossing.
vtail vdd vstage 0
xdut inp inn outp outn vbp vbn run runb rst rstb vstage 0 stage
xnext outp outn op2 on2 vbp vbn run runb vdd 0 vdd 0 stage
xparkp outp 0 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xparkn outn 0 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xtapp outp tp vdd 0 tap
xtapn outn tn vdd 0 tap
xkp tp kp vdd 0 schmitt
xkn tn kn vdd 0 schmitt
xwp outp 0 cparasitic C=2f
xwn outn 0 cparasitic C=2f
xwtp tp 0 cparasitic C=2f
xwtn tn 0 cparasitic C=2f
xtapp2 op2 tp2 vdd 0 tap
xtapn2 on2 tn2 vdd 0 tap

* RUNNING RING
vrelease rrst 0 pwl(0 {vdd} 0.2n {vdd} 0.25n 0)
vreleaseb rrstb 0 pwl(0 0 0.2n 0 0.25n {vdd})
xring vhold en enb pre run runb rrst rrstb p0 p1 p2 p3 p4 p5 p6 p7 ck0 ricp ribuf rvpre vdd 0 ring
xricp ricp ricp 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1
xribuf ribuf ribuf 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1

* RESISTOR NOISE CHECK
* A kit rppd against an ideal resistor of its own value, since a poly resistor that made no noise
* would leave the bias quiet and the estimate low.
ichk 0 nchk dc 1u ac 1
xrchk nchk 0 0 rppd w=0.5e-6 l=10e-6 m=1 b=0
iref 0 nref dc 1u ac 1
rref nref 0 1k

.control
set num_threads=1
set numdgt=6

* RESISTOR NOISE
* Each noise run opens a spectrum plot and a plot of totals, so results pass on as variables.
op
let rppd_ohm = v(nchk) / 1u
alter rref = $&rppd_ohm
noise v(nchk) ichk lin 3 0.9g 1.1g
setplot previous
let density = onoise_spectrum[1]
set rppd_density = $&density
noise v(nref) iref lin 3 0.9g 1.1g
setplot previous
let rppd_noise_ratio = $rppd_density / onoise_spectrum[1]
print rppd_noise_ratio
if rppd_noise_ratio lt 0.5 or rppd_noise_ratio gt 2
  echo "Error: the rppd resistor makes $&rppd_noise_ratio of its thermal noise"
  quit 1
end

* LOCK POINT
* vhold where the running ring's LSB is 100 ps, by bisection, or the end of the range nearer to it
* where the ring is slower even at 0 or faster even at vdd. A ring with fewer than ten periods in
* 12 ns counts as slow. Each run opens a plot that hides the vectors of the last, so the search
* keeps its state in variables.
set low = 0
let top = supply
set high = $&top
set found = 0
set done = 0
save v(xring.op1) v(xring.on1)
foreach index 0 1 2 3 4 5 6 7 8
  if $done eq 0
    if $index eq 0
      set probe = $low
    end
    if $index eq 1
      set probe = $high
    end
    if $index ge 2
      let middle = ($low + $high) / 2
      set probe = $&middle
    end
    alter vhold dc = $probe
    tran 10p 12n 0 20p
    let d = v(xring.op1) - v(xring.on1)
    let above = d gt 0
    let last = length(above) - 1
    let rises = mean(above[1, last] gt above[0, last - 1]) * last
    let slow = 1
    if rises ge 10
      meas tran first when d=0 rise=6 > /dev/null
      meas tran fifth when d=0 rise=10 > /dev/null
      let slow = (fifth - first) / 32 gt 100p
    end
    if $index eq 0 and slow eq 1
      set lock = $low
      set found = 1
      set done = 1
    end
    if $index eq 1 and slow eq 0
      set lock = $high
      set found = 1
      set done = 1
    end
    if $index ge 2 and slow eq 1
      set high = $probe
    end
    if $index ge 2 and slow eq 0
      set low = $probe
    end
  end
end
if $found eq 0
  let middle = ($low + $high) / 2
  set lock = $&middle
end
let vhold_mv = 1000 * $lock
print vhold_mv
alter vhold dc = $lock

* SLEW AND STAGE DELAY OF THE RUNNING RING
* Edges 6 to 9 of each sign, once the periods after release have settled. The save list holds
* for the ring runs alone, since the noise runs need every vector.
tran 1p 12n 0 2p
let d = v(xring.op1) - v(xring.on1)
let above = d gt 0
let last = length(above) - 1
let rises = mean(above[1, last] gt above[0, last - 1]) * last
if rises lt 10
  echo "Error: the ring makes $&rises periods in 12 ns at vhold $lock V"
  quit 1
end
let slope = deriv(d)
let total = 0
let k = 6
while k le 9
  meas tran up when d=0 rise=$&k > /dev/null
  meas tran down when d=0 fall=$&k > /dev/null
  meas tran up_slew find slope at=up > /dev/null
  meas tran down_slew find slope at=down > /dev/null
  let total = total + abs(up_slew) + abs(down_slew)
  let k = k + 1
end
meas tran first when d=0 rise=6 > /dev/null
meas tran fifth when d=0 rise=10 > /dev/null
meas tran crossing find v(xring.op1) at=first > /dev/null
let slew_v_per_ns = total / 8 * 1e-9
let lsb_ps = (fifth - first) / 32 * 1e12
let ring_cross_mv = 1000 * crossing
print slew_v_per_ns lsb_ps ring_cross_mv
set slew = $&slew_v_per_ns
set delay_ps = $&lsb_ps
set crossing = $&crossing
delete all

* SWITCHING POINT
* Both inputs on the level that puts both outputs at the running ring's crossing. At the floor
* current at ff_hot the stage latches in this sweep for common modes of about 0.50 to 0.62 V, so the
* level is taken where the outputs last fall through the crossing, and a split output fails.
dc vcm 0 $&supply 1m
if vecmin(v(outp)) gt $crossing or vecmax(v(outp)) lt $crossing
  echo "Error: no common mode of the inputs puts the outputs at $crossing V"
  quit 1
end
meas dc input_v find v(cm) when v(outp)=$crossing fall=last > /dev/null
alter vcm dc = $&input_v
op
let input_mv = 1000 * v(cm)
let cross_mv = 1000 * v(outp)
let split_mv = 1000 * (v(outp) - v(outn))
let stage_ua = 1e6 * i(vtail)
print input_mv cross_mv split_mv stage_ua
if abs(split_mv) gt 10
  echo "Error: the stage's outputs split by $&split_mv mV with equal inputs"
  quit 1
end

* OUTPUT NOISE
* The band runs from 1/(2 pi^2 td), td the stage delay, to 10 GHz. Above that frequency the output
* is a capacitor, and its white noise there equals what the stage's noise current puts on it in one
* stage delay. Below it the stage's DC gain at the crossing, 57 at tt, would swell the flicker noise,
* and no edge lasts long enough for that gain to build.
let band_low_mhz = 1e6 / (2 * pi^2 * $delay_ps)
print band_low_mhz
let low = band_low_mhz * 1e6
noise v(outp,outn) vdiff dec 50 $&low 10g
setplot previous
let f = frequency
let last = length(f) - 1
let power = onoise_spectrum * onoise_spectrum
let band = 0.5 * (power[1, last] + power[0, last - 1]) * (f[1, last] - f[0, last - 1])
let noise_uv = 1e6 * sqrt(mean(band) * length(band))
print noise_uv
if noise_uv le 0
  echo "Error: the stage's output makes no noise"
  quit 1
end

* TIMING SIGMAS
* Eight independent edges a period, and 32 periods over a full-scale conversion of 256 LSB.
let edge_fs = noise_uv * 1e-6 / ($slew * 1e9) * 1e15
let period_fs = sqrt(8) * edge_fs
let fullscale_fs = sqrt(32) * period_fs
print edge_fs period_fs fullscale_fs
.endc

.end
