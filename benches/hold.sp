hold: lock, LSB, 20 us power-down at ff_hot with the reference stopped, warm resume, LSB
.param vdd=1.2
.param t_en=150n t_down=1100n t_up=21100n t_cal_off=5u ref_cycles=170 ref_restart=21050n

.include ../build/stimulus/hold.spice
.include harness.spice
.include ../spice/top.spice

.save v(start) v(stop) v(code) v(ready) v(en) v(xtdc.pre) v(xtdc.up) v(xtdc.dn) v(xtdc.p0) v(xtdc.vhold)
* A step of at most 1 ns: with 2 ns ngspice stopped with a time step too small at 0.183 us at ff_hot.
.tran 50p 21340n 0 1n

.control
run
set wr_singlescale
set wr_vecnames
wrdata hold.txt v(start) v(stop) v(code) v(ready) v(en) v(xtdc.pre) v(xtdc.up) v(xtdc.dn) v(xtdc.p0) v(xtdc.vhold)
.endc
.end
