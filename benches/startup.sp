* Ring start-up from a supply ramp at the floor current

.include ../build/netlist/stage.spice
.include ../build/netlist/tap.spice
.include ../build/netlist/schmitt.spice
.include ../build/netlist/bias.spice
.include ../spice/mirror.spice
.include ../spice/ring.spice
.include sg13g2_stdcell.spice

.param release=300n

* SUPPLY RAMP
vsupply supply 0 pwl(0 0 200n {vdd})
rsupply supply vdd 0.5

* CONTROLS
ren vdd en 10k
xenb enb en vdd 0 sg13g2_inv_1
xrun run en vdd 0 sg13g2_buf_1
xrunb runb en vdd 0 sg13g2_inv_1
vrst rststim 0 pwl(0 0 200n {vdd} {release} {vdd} {release+50p} 0)
rrst rststim rstin 1k
xrst rst rstin vdd 0 sg13g2_buf_1
xrstb rstb rstin vdd 0 sg13g2_inv_1
rhold vdd vhold 10k
rpre pre 0 10k

* RING AND ITS LOADS
xring vhold en enb pre run runb rst rstb p0 p1 p2 p3 p4 p5 p6 p7 ck0 icp ibuf vpre vdd 0 ring
xicp icp icp 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1
xibuf ibuf ibuf 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
xck ckout ck0 vdd 0 sg13g2_buf_1
xl0 p0 0 cparasitic C=8f
xl1 p1 0 cparasitic C=8f
xl2 p2 0 cparasitic C=8f
xl3 p3 0 cparasitic C=8f
xl4 p4 0 cparasitic C=8f
xl5 p5 0 cparasitic C=8f
xl6 p6 0 cparasitic C=8f
xl7 p7 0 cparasitic C=8f

.save v(p0) v(rst)
.tran 20p 360n 0 20p

* PERIOD COUNT
.meas tran first when v(p0)='0.8*vdd' rise=1 td=release
.meas tran rise2 when v(p0)='0.8*vdd' rise=2 td=release
.meas tran rise12 when v(p0)='0.8*vdd' rise=12 td=release
.meas tran lastlow when v(p0)='0.2*vdd' fall=last
.meas tran period_ns param='(rise12-rise2)/10*1e9'
.meas tran periods param='floor((release+50n-first)/(period_ns*1e-9))'

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata startup.txt v(rst) v(p0)
quit
.endc

.end
