leak: supply current of the routed calibration logic in power-down
.param vdd=1.2

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../build/flow/tdc_ctrl_routed.spice

vlogic vdd 0 {vdd}

* POWER-DOWN LEVELS
* en low resets every register and the enable-gated input stage holds ref_clk low. With the gate idle,
* smp low holds ck0 and cnt[3:0] at 0 and clr clears cnt[4]; done and rst are low, cal stays high as in the
* power deck, and the phase latches keep the last conversion's position 0 (lat 1110_0001).

* aen band[0:1] cal ck0 cnt[0:4] code[0:7] cpen cstart cstop dn done en half iso lat[0:7] mode ovf pre ready ref_clk rst up
xlogic aen band0 band1 vdd 0 0 0 0 0 0
+ code0 code1 code2 code3 code4 code5 code6 code7
+ cpen cstart cstop dn 0 0 half iso
+ vdd 0 0 0 0 vdd vdd vdd
+ mode ovf pre ready 0 0 up
+ vdd 0 tdc_ctrl_routed

.save i(vlogic)
.tran 1n 100n

* leakage, once the transient has settled what the operating point left
.meas tran ilogic avg i(vlogic) from=50n to=100n
.meas tran pd_logic_na param='-ilogic * 1e9'
.end
