Runs outside CI
===============

These runs are make targets that CI does not call. Each figure below names its command. All of them use the schematic netlists of the commit that added this note.

Pump mismatch
-------------

The calibration repeats the W = 2 and W = 1/2 steps so that an up/down mismatch of the pump cannot leave vhold outside the last step. We check it with copies of the pump netlist whose up sources (M44, M45) or down sinks (M40 to M43) are 10 % wider, converted by the whole tdc deck at tt (`make -j2 pump-mismatch`, which runs `signoff sim signoff/tdc.toml tdc --corner tt -D pump=pump_up` and `pump_down`).

.. list-table::
   :header-rows: 1

   * - Pump
     - lsb_ps
     - err_10ns_codes
     - err_max_codes
     - vhold_lock_mv
   * - as drawn
     - 100.14
     - +0.14
     - 0.647
     - 745.2
   * - up 10 % strong
     - 99.85
     - -0.15
     - 0.611
     - 743.2
   * - down 10 % strong
     - 99.78
     - -0.22
     - 0.810
     - 742.7

Every case holds the lsb row (96 to 104 ps), interval_10ns and function_tt. Lock takes 714.8 ns in all three. The ss_cold and ff_hot corners were not run with a mismatched pump, because the lsb row is already missed there with the pump as drawn.

Ring mismatch
-------------

`make ring-mismatch` runs the ring deck at tt over ten mismatch samples (`signoff sim signoff/tdc.toml ring --corner tt --samples 10 -j 4`, 9.2 min of wall time, 30.7 min of CPU). The deck prints the mean time from each ring node's crossing to the next node's in phase order (tap0_ps to tap7_ps), which is one stage delay for one edge, so these eight intervals are the phase steps that the model draws.

.. list-table::
   :header-rows: 1

   * - Figure
     - Over the ten samples
   * - Tap interval, all 80
     - mean 99.99 ps, sigma 2.08 ps (2.08 %), 95.35 to 104.60 ps
   * - Spread of the eight intervals within a sample (tap_sigma_pct)
     - 0.46 to 3.49 %
   * - Largest interval step from the mean (tap_step_max_lsb)
     - 0.0075 to 0.0463 LSB
   * - Lock point (vhold_lock_mv)
     - 714.6 to 756.0 mV
   * - Slope S (slope_pct_per_mv)
     - 0.126 to 0.167 %/mV
   * - Start offset (offset_lsb)
     - 0.068 to 0.124 LSB
   * - Output skew of a stage (skew_ps)
     - 4.8 to 19.5 ps
   * - Freeze misses in 8 stops
     - 2 to 8, all raw ck0 toggles after smp, which the counter's held clock keeps from the count

The start offset exceeds the 0.1 LSB target in four samples (0.103 to 0.124 LSB), and the skew comes within 0.5 ps of its 20 ps target in one. The slope falls below the 0.15 %/mV that the step budget assumes in five samples. At 0.126 %/mV the eight steps reach 181 mV x 0.126 %/mV, 23 % of the LSB, or 17 % with the pump current 20 % low and the capacitor 10 % high, which is short of the 19 % that the budget asks. At tt the preset lies within 1 % of 100 ps (lsb_preset_ps 100.87), so the lock does not need that reach there.
