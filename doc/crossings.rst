Block crossings
===============

The three corners of the sign-off pair slow transistors with low supply and cold, fast transistors with high supply and heat, and each with passives of its own side. We also run each block's shortest bench once at the five crossings that the ranges allow (1.08 to 1.32 V, -20 to 85 C, sg13_lv devices). These runs are not part of CI. They show where a block stops working before the corners count as closed. Every figure below comes from the schematic netlists.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Transistors
     - VDD
     - Temperature
     - res, cap, hbt
   * - ss_hot
     - ss
     - 1.08 V
     - 85 C
     - wcs
   * - ff_cold
     - ff
     - 1.32 V
     - -20 C
     - bcs
   * - ff_hot_low
     - ff
     - 1.08 V
     - 85 C
     - bcs
   * - ff_wcs
     - ff
     - 1.32 V
     - 85 C
     - wcs
   * - ss_bcs
     - ss
     - 1.08 V
     - -20 C
     - bcs

Running them
------------

The configuration signoff/crossings/tdc.toml includes signoff/tdc.toml and adds the five crossings as corners, so the crossings use the same cells, models and simulator options as the sign-off. It sits in a folder of its own because the signoff target of the Makefile runs every `signoff/*.toml` and would otherwise pick it up in CI. `make crossings` runs, after the build, each bench once at each crossing with

::

   signoff sim signoff/crossings/tdc.toml BENCH --corner CROSSING --samples 0 -j 1 --out build/crossings/BENCH/CROSSING

and keeps what it prints in build/crossings/BENCH/CROSSING.log. The benches are stage, startup, cpbuf, ring and hold, and make runs them in that order, so with `make -j 2 crossings` the long hold runs come last. Every run is nominal, without mismatch samples. The locked rows are judged at the crossing too, so a missed row makes signoff exit 1. The target still keeps such a run as a result. It fails on a run for which signoff printed no line of its bench and on a run that ngspice aborted. The figures and the verdicts of the rows are collected in build/crossings/figures.txt.

Figures
-------

The corner columns repeat the figures of the last CI run and of the ring deck at the corners. An empty corner cell is a figure that was not recorded there. "none" means that the bench's measure found nothing to count, or in the hold row that the measurement rejected the run (see the notes).

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit or target
     - tt
     - ss_cold
     - ff_hot
     - ss_hot
     - ff_cold
     - ff_hot_low
     - ff_wcs
     - ss_bcs
   * - stage.hyst_mv
     - at most 5 mV
     - 0.25
     - 0
     - 0.25
     - 12.5
     - 0
     - 0.25
     - 0.25
     - 15
   * - stage.offset_mv
     -
     -
     -
     -
     - 0
     - 0
     - -0.125
     - -0.125
     - 0
   * - startup.periods
     - at least 10
     - 29
     - none
     - 83
     - none
     - 66
     - 58
     - 79
     - none
   * - startup.period_ns
     -
     -
     -
     -
     - none
     - 0.722
     - 0.834
     - 0.612
     - none
   * - cpbuf.pm_deg, low and high vhold
     - at least 60 deg
     - 90.8
     - 88.3
     - 86.5
     - 92.8, 97.9
     - 87.2, 89.6
     - 88.0, 89.5
     - 86.6, 87.7
     - 87.1, 95.3
   * - cpbuf.ugf_mhz, low and high vhold
     -
     -
     -
     -
     - 23.7, 24.3
     - 40.3, 49.4
     - 35.9, 39.7
     - 33.6, 36.9
     - 34.2, 43.4
   * - ring.lsb_top_ps (vhold 0)
     - at most 87.5 ps at a slow point
     -
     - 107.9
     -
     - 103.76
     - 42.98
     - 64.22
     - 45.98
     - 104.36
   * - ring.lsb_floor_ps (vhold at VDD)
     - at least 125 ps at a fast point
     -
     -
     - 73.6
     - 185.35
     - 90.51
     - 104.57
     - 77.59
     - 381.66
   * - ring.stalled_points, of 8
     - 0
     -
     - 3
     -
     - 0
     - 0
     - 0
     - 0
     - 0
   * - ring.lock_in_range
     - 1
     - 1
     - 0
     - 0
     - 0
     - 0
     - 1
     - 0
     - 0
   * - ring.vhold_lock_mv
     -
     - 746
     -
     -
     - 0
     - 1320
     - 820.55
     - 1320
     - 0
   * - ring.lsb_lock_ps
     - 100 ps
     -
     -
     -
     - 103.78
     - 91.22
     - 99.76
     - 77.55
     - 104.36
   * - ring.slope_pct_per_mv
     - 0.15 to 0.30 %/mV
     - 0.144
     -
     -
     - 0.0014
     - -0.0002
     - 0.0592
     - -0.0022
     - 0.0059
   * - ring.offset_lsb
     - within 0.1 LSB
     - 0.085
     -
     -
     - 0.216
     - 0.650
     - 0.078
     - 0.112
     - 0.175
   * - ring.first_dev_pct
     -
     -
     -
     -
     - -1.837
     - -1.351
     - -1.075
     - -1.329
     - -1.692
   * - ring.second_dev_pct
     - within 0.5 %
     -
     -
     -
     - -0.514
     - -1.302
     - -0.143
     - -0.383
     - -0.440
   * - ring.drift_pct
     -
     -
     -
     -
     - -0.023
     - 0.376
     - -0.068
     - -0.063
     - 0.002
   * - ring.skew_ps
     - within 20 ps
     - 2.7
     -
     -
     - 2.88
     - 27.73
     - 3.80
     - 10.30
     - 1.50
   * - ring.freeze_misses, of 8 stops
     - 0
     - 3
     - 8
     - 2
     - 8
     - 3
     - 5
     - 4
     - 8
   * - ring.freeze_phases, idle_stops
     -
     -
     -
     -
     - 0, 0
     - 5, 0
     - 7, 0
     - 7, 0
     - 0, 0
   * - hold.drift_pct
     - within 2 %
     -
     -
     - none
     - none
     - none
     - none
     - none
     - aborted

Notes on the figures:

- The range targets apply to the top of the starve range at the slow points and to its floor at the fast points. They are the stage targets of 700 ps or less and 1000 ps or more, written as an LSB (period / 8).
- Where 100 ps lies outside the range, the ring deck locks at the nearer end and takes the slope there, so the slope at ss_hot, ff_cold, ff_wcs and ss_bcs is not a slope at a lock point.
- At ss_hot the startup deck's measures rise12 and period_ns fail, and signoff prints no periods. Phase 0 stays at VDD for the first 55 ns after release and makes its first full swing 56.9 ns after it, so the measurement script counts 0 periods in the 50 ns window (`SIGNOFF_VDD=1.08 tclsh scripts/measure.tcl startup build/crossings/startup/ss_hot/spec/startup/ss_hot/startup.txt`). At ss_bcs phase 0 stays at VDD for the whole 60 ns after release.
- The hold deck gives no drift where the warm resume recalibrates, because its measurement rejects a run with preset or pump pulses after power-down. At every crossing where the run ended, the preset pulses again at 21.40 us, about 100 ns after en rises again.
- At ss_bcs ngspice stopped the hold run during the calibration with 'Timestep too small' at 0.880 us, so `make crossings` has no figure there and fails on that run. A scratch copy of the configuration with `reltol=1e-4` in place of 2e-4 and the ss_bcs corner alone, run with `signoff sim` as above and not kept, ran to the end. It locked at 105.9 ps, and the warm resume recalibrated.

The hold runs were read further from their waveforms with the procedures of the measurement script, in a scratch script that is not kept. The locked LSB is the ring period over the conversion before power-down, divided by 8. The ring edges are rising edges of phase 0 between en rising at 21.3 us and the preset pulse at 21.40 us, while the logic makes its warm-resume measurement.

.. list-table::
   :header-rows: 1

   * - Hold run
     - ss_hot
     - ff_cold
     - ff_hot_low
     - ff_wcs
     - ss_bcs, reltol 1e-4
   * - LSB locked before power-down
     - 106.6 ps
     - 90.7 ps
     - 99.8 ps
     - 77.6 ps
     - 105.9 ps
   * - Ring edges in the resume check
     - 38
     - 0
     - 0
     - 0
     - 54
   * - Phase 0 in the resume check
     - -0.05 to 1.12 V
     - 1.05 to 1.39 V
     - 0.88 to 1.13 V
     - 1.07 to 1.39 V
     - -0.05 to 1.12 V

At ff_hot_low the loop locks at 99.8 ps and vhold moves only from 821.1 mV to 819.6 mV over the 20 us hold, which at the measured slope is a drift of about 0.09 % (an estimate from the slope, not a figure of the deck). Still the resume recalibrates, because the ring does not run during the check at any of the three fast crossings. Phase 0 stays near VDD, so the check counts no period. The hold deck saves no node of the bias or the gate, so the cause is not found.

The same reading of the hold deck at ff_hot (`signoff sim signoff/tdc.toml hold --corner ff_hot --samples 0 -j 1 --out build/signoff/crossings_hold_ff_hot`) gives a lock at 73.6 ps and no ring edge during the check either, with phase 0 between 1.00 and 1.39 V. The stopped ring at the resume is therefore not new at the crossings. It shows at every fast point where the hold deck was run, At the slow crossings the ring runs in the check, and a lock at 106.6 ps (ss_hot) or 105.9 ps (ss_bcs) gives about 60 periods in the 51.2 ns measurement, below the 62 that the check accepts.

Blocks at each crossing
-----------------------

- The stage misses the no-latch row at both slow crossings (12.5 mV at ss_hot, 15 mV at ss_bcs), while it shows 0 mV at ss_cold. It meets the row at the three fast crossings.
- The ring does not start within 50 ns at either slow crossing, as at ss_cold. It starts at the three fast crossings, with 58 to 79 periods.
- The pump buffer is stable at every crossing, with at least 86.6 deg of phase margin, close to the 86.5 deg of ff_hot.
- The ring core reaches 100 ps only at ff_hot_low. At ss_hot and ss_bcs its LSB at the top of the range is 103.8 and 104.4 ps, close to the 107.9 ps of ss_cold. At ff_cold and ff_wcs its LSB at the floor is 90.5 and 77.6 ps, short of 100 ps though less so than the 73.6 ps of ff_hot. None of the five crossings meets the range target. At ff_hot_low the slope at the lock point is 0.059 %/mV, well below the 0.15 %/mV for which the steps are sized.
- The start offset is above 0.1 LSB at every crossing but ff_hot_low, and at ff_cold the second period is 1.3 % short and the outputs of a stage are 27.7 ps apart, the only skew outside 20 ps.
- The freeze check misses in 3 to 8 of 8 stops at every crossing, as at the corners. At ss_hot and ss_bcs it misses in every stop, as at ss_cold.
- The hold row has no figure at any crossing. At ss_hot, ff_cold and ff_wcs the loop cannot lock to 100 ps, so the resume check cannot pass. At the three fast crossings the ring also stays stopped during the check, and at ff_hot_low this alone makes the resume recalibrate. At ss_bcs the run stopped at reltol 2e-4, and at 1e-4 it locked at 105.9 ps, so the resume recalibrated there too.

Every miss above stands in the pending list with its figure. No block was changed for the crossings.

Not run
-------

- The tdc and power benches are whole-circuit runs and were not run at the crossings, so the LSB after calibration, the conversions, the open-loop LSB at the preset and the power are not known there.
- The mismatch samples of the stage bench were left out (`--samples 0`).
- The hold run at ss_bcs did not finish with the sign-off's options, so `make crossings` ends with an error on it until that run passes. Its figures above come from the scratch run at reltol 1e-4.
- Neither the crossing runs nor the scratch reads of the hold deck look at the nodes of the bias or the gate, so the causes of the misses are not found.
