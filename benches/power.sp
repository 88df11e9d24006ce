power: lock, supply power with the ring running and at one conversion per reference cycle, then power-down current with the reference running
.param vdd=1.2
.param t_en=150n t_down=1100n t_up=2 t_cal_off=3 ref_cycles=1e6 ref_restart=1

.include ../build/stimulus/power.spice
.include harness.spice
.include ../spice/top.spice

.save v(ready) v(xtdc.p0) vsupply#branch
.tran 50p 1700n 0 1n

* ring running inside the 24 ns conversion from 1000 ns
.meas tran irun avg vsupply#branch from=1003n to=1022n
.meas tran run_mw param='-irun * vdd * 1e3'
* ten conversions, one on each reference rising edge from 1031.2 ns
.meas tran iconv avg vsupply#branch from=1031.2n to=1095.2n
.meas tran conversion_mw param='-iconv * vdd * 1e3'
* power-down, 400 ns after en fell
.meas tran ipd avg vsupply#branch from=1500n to=1700n
.meas tran pd_na param='-ipd * 1e9'
.meas tran ready_at when v(ready)='vdd/2' rise=1
.end
