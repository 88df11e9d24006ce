tdc: cold calibration from power-up, free-running LSB and a set of conversions
.param vdd=1.2
.param t_en=150n t_down=1 t_up=2 t_cal_off=3 ref_cycles=1e6 ref_restart=1

.include ../build/stimulus/tdc.spice
.include harness.spice
.include ../spice/top.spice

.save v(start) v(stop) v(code) v(ready) v(ovf) v(en) v(xtdc.cstart) v(xtdc.p0) v(xtdc.vhold)
.tran 50p 1222n 0 1n

.control
run
set wr_singlescale
set wr_vecnames
wrdata tdc.txt v(start) v(stop) v(code) v(ready) v(ovf) v(en) v(xtdc.cstart) v(xtdc.p0) v(xtdc.vhold)
.endc
.end
