* Supply, reference, enable and pins around the tdc, shared by the tdc, hold and power decks.
* The deck sets t_en, t_down, t_up, t_cal_off, ref_cycles and ref_restart before including it.

* SUPPLY
vsupply vdd_src 0 pwl(0 0 50n {vdd})
rsupply vdd_src vdd 0.2

* REFERENCE
* 156.25 MHz, 50 % duty, 100 ps edges; it stops after ref_cycles and starts again at ref_restart
vref1 ref_src ref_mid pulse(0 {vdd} 20n 100p 100p 3.1n 6.4n {ref_cycles})
vref2 ref_mid 0 pulse(0 {vdd} {ref_restart} 100p 100p 3.1n 6.4n)
rref ref_src ref 100

* ENABLE AND CALIBRATION REQUEST
ven en_src 0 pwl(0 0 {t_en} 0 {t_en+0.2e-9} {vdd} {t_down} {vdd} {t_down+0.2e-9} 0 {t_up} 0 {t_up+0.2e-9} {vdd})
ren en_src en 1k
vcal cal_src 0 pwl(0 0 {t_en-20e-9} 0 {t_en-19.8e-9} {vdd} {t_cal_off} {vdd} {t_cal_off+0.2e-9} 0)
rcal cal_src cal 1k

* START AND STOP
rstart start_src start 50
rstop stop_src stop 50

xtdc ref en cal start stop code7 code6 code5 code4 code3 code2 code1 code0 ovf ready vdd 0 tdc

* code as a number, read by the measurement script
bcode code 0 v='(v(code0) + 2*v(code1) + 4*v(code2) + 8*v(code3) + 16*v(code4) + 32*v(code5) + 64*v(code6) + 128*v(code7)) / vdd'
