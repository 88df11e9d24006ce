Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, working concrete cases by hand. A second reading of the plan and the specification added cases R1 to R6, and the review of the first cut and of the revised plan added F1 to F12. L1 comes from the stage deck's sweep over the held voltages. Each row gives the failing case, its severity, the fix or the reason for none, and the test or run that covers it. A row marked pending names a test that is not built yet; it stands in the pending list. The later findings F13 to F28, on fingered devices, the coarse band and the compact core, are not in this table yet.

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 28 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - With LSB 99.0 ps a 10.0 ns interval is 101.01 LSB. A start/stop offset of -0.3 LSB truncates it to code 100, an error of -1.01 code.
     - blocks interval_10ns, function
     - The external stop path in the gate lags the start path by two inverters (half an LSB), so the code rounds.
     - tdc deck: 13 conversions whose fractional parts spread over the LSB, rows interval_10ns, function_tt, function
   * - 2
     - A mid-supply preset leaves the PMOS V->I off at ss_cold, so the open-loop LSB is several times 100 ps and the lock point is beyond the reach of the search.
     - blocks lsb at ss_cold
     - The preset drives vhold from a diode-connected replica of the V->I carrying the nominal current, so the preset tracks VDD, the PMOS threshold and the resistor.
     - tdc deck prints lsb_preset_ps at every corner; the block crossings do not run the tdc deck, so the preset is not checked at the crossings
   * - 3
     - Resetting one output of stage 0 leaves the ring common-mode, so the first edge after release is decided by mismatch and the code moves by 4.
     - blocks interval_10ns, function
     - Stage 0 is reset differentially with the tails on. Every stage carries the same reset devices, tied off outside stage 0.
     - tdc deck: the 10.0 ns interval converted twice, and a 0.35 ns interval
   * - 4
     - Clearing the TSPC counter drops bit 4 and clocks the extension counter, so a measurement of 58 makes the next one of 62 read 94 and the search walks the wrong way.
     - blocks lsb
     - The extension counter is held in clear while the ring is in reset.
     - logic testbench (counts 48 to 63 in a row); tdc deck lock at every corner; a 13.72 ns conversion (count 17) followed by a 0.35 ns one
   * - 5
     - The search can raise vhold until the V->I is off, so the ring stops and the no-latch point is a stage with no current.
     - blocks ring_startup
     - A fixed floor leg of about 30 % of the nominal current from the constant-gm reference, period below 4 ns at every corner.
     - stage and startup decks at the floor current (vhold at VDD), every corner
   * - 6
     - A regenerative pair at 1/4 of the delay inverters folds the DC transfer in weak inversion, about 10 mV of hysteresis.
     - blocks no_latch
     - The pair has at most 1/20 of the delay inverters' drive, checked at the floor current.
     - stage deck, rows no_latch and no_latch_mismatch; planted fault with the sizes exchanged
   * - 7
     - A warm resume asserted ready on whatever vhold held (after en dropped mid-search, after a first power-up with cal low, or after a long sleep).
     - design error
     - The resume makes one measurement and asserts ready only for a count of 62 to 65, otherwise it runs the full calibration.
     - logic testbench cases; hold deck
   * - 8
     - The stock flow fills with decap cells, whose gate leakage (about 170 nA at 40 % utilisation) the power deck, running the logic in d_cosim, never sees.
     - blocks pd_current on silicon
     - Fill cells only and the routed logic simulated as transistors in the power-down part of the power bench.
     - flow bench (rows flow_setup, flow_hold, flow_routed, fill cells only); power bench, whose leakage deck simulates the routed netlist as kit cells in power-down and adds it to pd_na
   * - 9
     - The step budget left out the MIM corner, the up/down mismatch and the duty cycle, so the final step at ff_hot was 2.25 % of LSB.
     - eats margin of lsb
     - A last step halves the half-cycle pulse by halving the pump current.
     - tdc deck at ss_cold and ff_hot, rows lsb and lock_time
   * - 10
     - About 500 MOSFETs and a 21 us hold deck with the reference running put CI at 35 to 45 minutes.
     - misses the CI aim
     - The reference is stopped during the hold and the maximum step is set. The model is compared open-loop.
     - CI wall time and the CPU time of each long run are recorded in the README
   * - 11
     - In power-down the ring nodes drift to mid-rail and the taps can conduct, and switches on vhold leak unless their outer nodes are held.
     - blocks pd_current, eats hold_drift
     - Every ring node and every outer switch node is parked at a rail in power-down, and the V->I is cut at its source.
     - power deck (pd_current), hold deck (hold_drift)
   * - 12
     - At ss_cold the lock point is near 0.3 V, below what an NMOS-input buffer can follow.
     - eats margin of lsb
     - The pump buffer has a PMOS input pair, and the pump works from 0.2 V to VDD - 0.25 V.
     - cpbuf deck at both ends of the vhold range, row cp_buffer_stability
   * - R1
     - The halving search has no overlap. With the preset near lock, six down steps meant to total 161 mV give 145 mV with the down current 10 % low, and vhold ends 19 mV high (2.8 to 5.6 % of LSB).
     - blocks lsb
     - The W = 2 and W = 1/2 steps are repeated as correction steps, and the last two steps run at half current. With eight steps one current 10 % strong still left the lock up to 1.18 last steps from 100 ps (logic testbench around the model), so a ninth step at half current was added. The search runs nine steps from W = 8 and locks in 123 reference cycles.
     - logic bench around the model (row logic_bench), with one current 10 % strong in either direction and the currents split 5 % either side; tdc deck at tt with the pump's up or down current 10 % strong (`make pump-mismatch`), recorded with eight steps in the note on runs outside CI
   * - R2
     - If leakage moves the held LSB by 6 %, the warm-resume check fails, the logic recalibrates, and the hold deck measures the recalibrated LSB as about 0 % drift.
     - hides a failed hold_drift
     - The hold measurement fails when a preset, up or down pulse occurs after power-down, so the second LSB is always taken on the untouched held voltage.
     - hold deck; measurement test hold-recalibrated
   * - R3
     - A model command that forces the model's lock voltage onto the transistor ring checks its own curve fit and cannot see a 3 % disagreement from pump asymmetry or injection.
     - hides a failed model_agreement
     - The model bench runs the transistor calibration at each corner and compares the two locked LSBs.
     - model bench (row model_agreement at every corner), which takes its parameters from its own block runs and calibrates the whole converter on transistors in the same run
   * - R4
     - The count sits in dynamic TSPC nodes that need to last only 13 ns, and the port table gave no end to the validity of code, so a late read can be 8 to 128 codes off.
     - design error
     - The logic captures count, ck0 and latch bits in static registers on a strobe about 2 ns after stop, and holds them until the next conversion.
     - tdc deck reads each code 2.9 ns after stop; logic testbench
   * - R5
     - Stop can freeze tap 0 at mid-level, so the counter clock does not toggle while the encoder's gate reads ck0 as 1, an 8-code error.
     - blocks function
     - A Schmitt buffer after tap 0 drives both the counter clock and ck0.
     - tdc deck: five intervals 3 ps apart across the count edge at the tt lock point, near 6.34 ns
   * - R6
     - With stop falling 1.9 ns after start and start rising again 2.0 ns later, the ring has 0.1 ns to reset, because stop keeps the tails off.
     - design error
     - Start and stop must both be low together for at least 2 ns before the next start, as the port table states.
     - tdc deck: a conversion with stop falling last, the next start exactly 2.0 ns after both are low
   * - F1
     - Conversions read 2.03 codes high at tt and 5.22 at ff_hot, because the ring's first periods after release ran fast (790 ps settling to 818 ps at tt) and a short conversion holds that whole gain.
     - blocks function_tt, function, interval_10ns
     - Tails steer into a dummy branch at stop, vbp and vbn carry 4 pF each from a V->I scaled by four, and run and runb are driven by x16 cells so the ring does not coast. The tdc deck prints the offset and gain of a line through its conversions: +0.45 codes and 1.000 at tt, +1.66 codes at ss_cold and -0.87 codes at ff_hot, where the LSB is out of range (tdc deck, schematic, last `.ci/run`).
     - ring deck (offset_ps, first_dev_pct), tdc deck (offset_codes, gain), rows function_tt, function, interval_10ns
   * - F2
     - The stage latched at DC at the floor (76 mV at tt, 321 mV at ss_cold), and diode loads on shared tails joined the outputs at stop so the ring did not freeze.
     - blocks no_latch, function
     - A tail per output, with that output's delay inverter and pair half on it, and diode loads gated by the stage input. No node joins the two outputs at stop.
     - stage deck (rows no_latch, no_latch_mismatch); ring deck (skew_ps, freeze_misses); fault stage_sizes_exchanged
   * - F3
     - The three-device stack reached 1.03 ns at best at ss_cold against 800 ps needed.
     - blocks lsb at ss_cold
     - Wide tails and steering switches at minimum length. The stage still reaches only about 890 ps at ss_cold, which is open.
     - ring deck (lsb_top_ps at ss_cold); tdc deck at ss_cold; pending
   * - F4
     - The preset replica is fed from the constant-gm current, so the open-loop LSB at the preset was 61 % high at ss_cold and 35 % low at ff_hot.
     - eats margin of lock_time
     - Not fixed yet. The preset source must track the ring's need.
     - tdc deck (lsb_preset_ps); pending (preset_tracking)
   * - F5
     - The NMOS-input phase latch does not resolve inputs near 0.35 VDD at ss_cold.
     - blocks function at ss_cold
     - Complementary input pairs steer into two nodes precharged to VDD, which PMOS loads hold high while an NMOS cross-coupled pair regenerates. Every case from 0.2 VDD to 0.8 VDD resolves at every corner, within 0.423 ns at ss_cold.
     - latch deck (rows latch_resolution, latch_unresolved)
   * - F6
     - Long runs took 22 to 38 minutes of CPU and CI 39 minutes on 8 cores.
     - misses the CI aim
     - Runs are timed and recorded. The lock now takes 112 cycles and the conversions start at 1000 ns. In the last `.ci/run` the five long runs took 11.1 to 21.0 minutes, 82.2 in all, and CI 1396 s on 8 cores, within its aim; the tdc and hold runs at ff_hot stay above 20 minutes. The conversion set is not cut.
     - README run times; pending (cpu_time)
   * - F7
     - The fault stage_sizes_exchanged could not turn no_latch from pass to fail while no_latch already failed.
     - leaves a planted fault unproven
     - Comes with F2. With the kept stage the fault reads 500 mV at tt.
     - signoff faults (stage_sizes_exchanged)
   * - F8
     - A preset through the V->I in diode connection settles with a time constant of about 67 ns on 10 pF.
     - blocks lsb and lock_time
     - The preset drives vhold from a replica of four times the V->I. It still settles with about 22 to 25 ns at tt, because the hold's T-switches carry half the time constant, and a replica of twice the size cut that only to about 19 ns. vhold moves 21 mV in the preset's last two cycles at tt, well within the search's reach of 181 mV. Open.
     - tdc deck (lsb_preset_ps, vhold_preset_mv, preset_settle_mv); pending (preset_tracking)
   * - F9
     - The LSB's slope S against vhold cannot be held within 0.15 to 0.30 %/mV over corners.
     - blocks lsb
     - The ring deck measures S at each corner, 0.144 %/mV at tt and 0.126 to 0.167 %/mV over ten mismatch samples there. The eight steps run from W = 8 at every corner, and the widths do not follow S where the lock point lies outside the starve range (ss_cold, ff_hot).
     - ring deck (slope_pct_per_mv); `make ring-mismatch`; pending (step_widths_on_slope)
   * - F10
     - A decoupling capacitor that holds a cut tail's kick to 1 mV settles in about 18 ns, far beyond the 2 ns re-arm time.
     - blocks interval_10ns
     - Tails steer into a dummy branch held near the tail level instead of being cut. Steering alone still let vbp fall 74 mV at stop and stand 48 mV high at the next start (scratch conversion deck at tt), so the V->I and the mirror diodes were scaled by four, which lowers the lines' impedance, and each line carries 4 pF; the 10 ns interval then read 0.03 codes off at tt (tdc deck). It reads +0.68 codes in the last `.ci/run`, after the latch was redrawn and the core's schematic lost the 1 fF wire estimates on its tail nodes.
     - ring deck (offset_ps); tdc deck (offset_codes)
   * - F11
     - A tap frozen at its trip point leaves the counter and ck0 one count apart, 8 codes.
     - blocks function
     - The Schmitt buffer regenerates tap 0 for both, and a latch transparent only while smp is low passes ck0 to the counter, so a late flip of the Schmitt output after smp reaches neither the count nor the sampled ck0. The held ck0 lags the latched position by two to four positions and never leads it, so the encoder adds 8 when ck0 is low with the ring in positions 0 to 3 and never subtracts; its earlier rule (subtract 8 for ck0 high at positions 6 and 7) read conversions that stop at position 6 8 codes low. The tdc deck steps 3 ps across the count edge at the tt lock point and converts two intervals that stop at position 6 at tt.
     - tdc deck (rows function_tt, function); logic testbench (encoder cases)
   * - F12
     - With the shorter lock each long run still takes 19 to 33 minutes and CI overruns its 30 minute aim.
     - misses the CI aim
     - The slowest corner is timed and recorded against the aim: tdc at ff_hot, 21.0 minutes in the last `.ci/run`, and hold at ff_hot, 20.5 minutes.
     - README run times; pending (cpu_time)
   * - L1
     - Held at the search's voltages, the stage latches (10 mV at tt, 154 mV at ss_cold), its tails in triode.
     - blocks no_latch_span
     - Open: loads or pair limiters that stop it spoil the tt floor's release.
     - stage deck (no_latch_span rows)
