* tdc: ring, counter, latches, gate, pump and hold around the calibration logic

.include mirror.spice
.include ring.spice
.include counter.spice

.subckt tdc ref en cal start stop code7 code6 code5 code4 code3 code2 code1 code0 ovf ready VDD VSS

* LOGIC
* The logic runs in Verilator through d_cosim. Every signal that reaches an analog block from it,
* or leaves one for it, passes a kit inverter simulated as transistors; the bridges undo the inversion.
.model ctrl d_cosim simulation="$ROOT/build/cosim/tdc_cosim.so" delay=20p
.model sense adc_bridge in_low={0.35*vdd} in_high={0.65*vdd} rise_delay=5p fall_delay=5p
.model drive dac_bridge out_low=0 out_high={vdd} t_rise=30p t_fall=30p
actrl [~d_ref ~d_en ~d_cal ~d_rst ~d_done ~d_ck0 ~d_q4 ~d_q3 ~d_q2 ~d_q1 ~d_q0 ~d_l7 ~d_l6 ~d_l5 ~d_l4 ~d_l3 ~d_l2 ~d_l1 ~d_l0]
+ [d_aen d_pre d_iso d_cpen d_up d_dn d_half d_mode d_cstart d_cstop d_ready d_band1 d_band0 d_ovf d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0] ctrl

* The reference enters through an enable-gated stage, so it toggles nothing in power-down, and stops once
* ready is up: the locked logic changes state only on done or en, and a running ref_clk would cost about
* 0.45 mW in its clock tree and flops (the flow's estimate).
xreadyb readyb ready VDD VSS sg13g2_inv_1
xrefg refg_n readyb en ref VDD VSS sg13g2_nand3_1
xenb en_s en VDD VSS sg13g2_inv_1
xcalb cal_s cal VDD VSS sg13g2_inv_1

* analog to logic
* The counter's low bits and ck0 pass only while the ring is halted (smp high), so their toggling at
* the ring rate raises no event in the logic; bit 4 clocks the count extension and passes at all times
* (the counter holds its clock from smp on, so no bit moves while smp is high).
xsrst rst_s rst VDD VSS sg13g2_inv_1
xsdone done_s done VDD VSS sg13g2_inv_1
xsck0 ck0_s ck0q smp VDD VSS sg13g2_nand2_1
xsq4 q4_s q4 VDD VSS sg13g2_inv_1
xsq3 q3_s q3 smp VDD VSS sg13g2_nand2_1
xsq2 q2_s q2 smp VDD VSS sg13g2_nand2_1
xsq1 q1_s q1 smp VDD VSS sg13g2_nand2_1
xsq0 q0_s q0 smp VDD VSS sg13g2_nand2_1
xsl7 l7_s lat7 VDD VSS sg13g2_inv_1
xsl6 l6_s lat6 VDD VSS sg13g2_inv_1
xsl5 l5_s lat5 VDD VSS sg13g2_inv_1
xsl4 l4_s lat4 VDD VSS sg13g2_inv_1
xsl3 l3_s lat3 VDD VSS sg13g2_inv_1
xsl2 l2_s lat2 VDD VSS sg13g2_inv_1
xsl1 l1_s lat1 VDD VSS sg13g2_inv_1
xsl0 l0_s lat0 VDD VSS sg13g2_inv_1
asense [refg_n en_s cal_s rst_s done_s ck0_s q4_s q3_s q2_s q1_s q0_s l7_s l6_s l5_s l4_s l3_s l2_s l1_s l0_s]
+ [d_ref d_en d_cal d_rst d_done d_ck0 d_q4 d_q3 d_q2 d_q1 d_q0 d_l7 d_l6 d_l5 d_l4 d_l3 d_l2 d_l1 d_l0] sense

* logic to analog
adrive [~d_aen ~d_pre ~d_iso ~d_cpen ~d_up ~d_dn ~d_half ~d_mode ~d_cstart ~d_cstop ~d_band1 ~d_band0]
+ [aen_l pre_l iso_l cpen_l up_l dn_l half_l mode_l cstart_l cstop_l band1_l band0_l] drive
xden aen aen_l VDD VSS sg13g2_inv_1
xdenb aenb aen VDD VSS sg13g2_inv_1
xdpre pre pre_l VDD VSS sg13g2_inv_1
xdiso iso iso_l VDD VSS sg13g2_inv_1
xdcpen cpen cpen_l VDD VSS sg13g2_inv_1
xdup up up_l VDD VSS sg13g2_inv_1
xddn dn dn_l VDD VSS sg13g2_inv_1
xdhalf half half_l VDD VSS sg13g2_inv_1
xdmode mode mode_l VDD VSS sg13g2_inv_1
xdcstart cstart cstart_l VDD VSS sg13g2_inv_1
xdcstop cstop cstop_l VDD VSS sg13g2_inv_1
xdband1 band1 band1_l VDD VSS sg13g2_inv_1
xdband0 band0 band0_l VDD VSS sg13g2_inv_1

* outputs of the logic
aout [d_ready d_ovf d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0] [ready ovf code7 code6 code5 code4 code3 code2 code1 code0] drive

* CONVERTER
xgate start stop cstart cstop mode aen run runb rst rstb smp clr done VDD VSS gate
xring vhold aen aenb pre run runb rst rstb p0 p1 p2 p3 p4 p5 p6 p7 ck0 icp ibuf vpre VDD VSS ring
xcount ck0 smp clr ck0q q0 q1 q2 q3 q4 VDD VSS counter
xlat0 p0 p4 smp lat0 VDD VSS latch
xlat1 p1 p5 smp lat1 VDD VSS latch
xlat2 p2 p6 smp lat2 VDD VSS latch
xlat3 p3 p7 smp lat3 VDD VSS latch
xlat4 p4 p0 smp lat4 VDD VSS latch
xlat5 p5 p1 smp lat5 VDD VSS latch
xlat6 p6 p2 smp lat6 VDD VSS latch
xlat7 p7 p3 smp lat7 VDD VSS latch

* CALIBRATION LOOP
xcp up dn half cpen icp vcp vdum VDD VSS cp
xbuf vcp vdum ibuf cpen VDD VSS cpbuf
xhold vhold vcp vpre pre iso aen VDD VSS hold
.ends tdc
