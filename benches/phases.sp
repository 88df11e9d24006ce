phases: free run of the ring at one vhold, with the gate, counter and latches of the top level as loads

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

.param hold_pct=60                ; vhold in % of vdd
.param edges=12                   ; rising edges of p0 to run for
.param release=0.2n edge=50p
.csparam supply={vdd}
.csparam edges_wanted={edges}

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

* START
vstart startsrc 0 pwl(0 0 {release} 0 {release+edge} {vdd})
rstart startsrc startin 1k
xstart start startin vdd 0 sg13g2_buf_1
rstop stopin 0 1k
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
set wr_singlescale
set wr_vecnames
let half = supply / 2

* RUN UNTIL ENOUGH EDGES
* The run pauses every few ns, and ends once p0 has risen edges_wanted times, or as stalled when fewer
* than three edges came in the first 40 ns. A stop on time holds once met, so each pause deletes it.
save v(start) v(vhold) v(ck0) v(p0) v(p1) v(p2) v(p3) v(p4) v(p5) v(p6) v(p7)
stop when time > 5n
tran 5p 400n 0 100p
let done = 0
while done eq 0
  let above = v(p0) gt half
  let last = length(above) - 1
  let later = above[1, last]
  let earlier = above[0, last - 1]
  let rises = mean(later gt earlier) * last
  let now = time[last]
  if rises ge edges_wanted or now ge 399n or (now ge 40n and rises lt 3)
    let done = 1
  else
    let next_stop = now + 5n
    delete all
    stop when time > $&next_stop
    resume
  end
end
wrdata phases.txt v(start) v(vhold) v(ck0) v(p0) v(p1) v(p2) v(p3) v(p4) v(p5) v(p6) v(p7)
.endc

.end
