* cpbuf loop gain with the dummy branch of cp as load
.include ../build/netlist/cp.spice
.include ../build/netlist/cpbuf.spice

* OPERATING POINT
* vsel=0 puts vin at 0.2 V, vsel=1 at vdd - 0.25 V
.param vsel=0
vdd vdd 0 {vdd}
ven en 0 {vdd}
vin vin 0 dc {0.2 + vsel*(vdd - 0.45)} ac 1

* BIAS CURRENTS INTO THE BLOCKS' OWN DIODES
iicp vdd icp 16u
iibuf vdd ibuf 8u

* PUMP IDLE, BOTH CURRENTS STEERED INTO vdum
vup up 0 0
vdn dn 0 0
vhalf half 0 0
xpump up dn half en icp vin vdum vdd 0 cp
xbuf vin vdum ibuf en vdd 0 cpbuf

.save v(vin) v(vdum)

* The follower's feedback is inside the cell, so the loop cannot be cut here.
* With vin driven, vdum = T/(1 + T) v(vin), and the loop gain is T = H/(1 - H).
.control
set num_threads=1

* LOW END, vin = 0.2 V
ac dec 50 10k 10g
let loop = v(vdum)/(v(vin) - v(vdum))
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac ugf when loop_db=0
meas ac phase find loop_deg at=$&ugf
let pm_deg = 180 + phase
let ugf_mhz = ugf/1e6
print pm_deg
print ugf_mhz

* HIGH END, vin = vdd - 0.25 V
alterparam vsel=1
reset
ac dec 50 10k 10g
let loop = v(vdum)/(v(vin) - v(vdum))
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac ugf when loop_db=0
meas ac phase find loop_deg at=$&ugf
let pm_deg = 180 + phase
let ugf_mhz = ugf/1e6
print pm_deg
print ugf_mhz
.endc

.end
