Datasheet
=========

low-ring is an 8-bit time-to-digital converter with a 100 ps LSB on IHP SG13G2, for the all-digital PLL of an optical-link transceiver. It uses sg13_lv devices only and works from 1.08 to 1.32 V and from -20 to 85 C. A gated ring of four pseudo-differential current-starved stages with cross-coupled regenerative pairs gives eight phases 100 ps apart. A 5-bit TSPC counter counts ring periods and eight phase latches resolve the position, so the code is 8 x count + position. The converter calibrates its own LSB after enable, on the 156.25 MHz reference, and keeps the control voltage on a 10 pF cap_cmim capacitor through power-down.

Every figure below comes from the CI run named in the table caption, unless a line names another run. A figure is marked schematic where the transistor netlists of the schematics were simulated, extracted where the drawn ring core was extracted, and model where it comes from the real-number model.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 14 10 76

   * - Pin
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - 1.08 to 1.32 V
   * - ref
     - in
     - 156.25 MHz reference, 50 +- 5 % duty, the clock of the calibration logic
   * - en
     - in
     - 1 runs the converter, 0 powers it down with the control voltage held
   * - cal
     - in
     - sampled at en rising: 1 calibrates from the preset, 0 resumes on the held voltage after one check
   * - start, stop
     - in
     - rising edges bound the interval
   * - code[7:0]
     - out
     - round(T / LSB), valid from the capture strobe after stop until the next conversion's capture
   * - ovf
     - out
     - the interval passed full scale (count reached 32)
   * - ready
     - out
     - loop open and LSB locked, conversions allowed

Operation
---------

- After en rises with cal high, the logic wakes the bias, presets the control voltage vhold through a replica of the V->I converter for eight reference cycles, and then runs nine search steps. Each step runs the ring for eight reference cycles (51.2 ns), compares the count with 64, and pulses the charge pump up (ring fast) or down for 8, 4, 2, 2, 1, 1/2, 1/2, 1/2 and 1/2 reference cycles, the last two at half current. ready rises 123 reference cycles after en.
- With cal low at en rising, the logic makes one measurement on the held voltage and asserts ready only for a count of 62 to 65, 18 reference cycles after en. Any other count runs the full calibration.
- Once ready is high, the enable-gated input stage stops the reference into the logic, which then changes state only on a capture or on en.
- A conversion starts on a rising edge of start and ends on a rising edge of stop. The ring runs from start, freezes at stop, and the latches sample 100 ps later; the logic captures count and latches into static registers about 1.6 ns after stop (2.1 ns at ss_cold).
- en low powers the converter down: bias, pump and buffer are cut, every ring node is parked at a rail, and every switch on vhold is held in super cut-off.

Timing
------

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Parameter
     - Value
   * - Interval range
     - 0 to 25.5 ns (codes 0 to 255), ovf above
   * - Start and stop both low before the next start
     - at least 2 ns
   * - Cold calibration, en to ready
     - 123 reference cycles (787 ns)
   * - Warm resume, en to ready
     - 18 reference cycles (115 ns)
   * - Capture after stop
     - about 1.6 ns at tt, 2.1 ns at ss_cold

Performance
-----------

The rows of the specification, judged by `signoff run signoff/tdc.toml` and `signoff run signoff/ring.toml` in the `.ci/run` of commit c6ff8c7 in a fresh clone. Corners: tt (1.2 V, 27 C), ss_cold (ss, 1.08 V, -20 C, passives wcs) and ff_hot (ff, 1.32 V, 85 C, passives bcs). `signoff sim signoff/tdc.toml BENCH --corner CORNER` repeats any entry. The converter's transistor rows are taken on the schematic netlists, with the ring core's schematic: the drawn core is extracted and judged alone, but it is still too slow to carry the converter (see the ring core layout note).

.. list-table::
   :header-rows: 1
   :widths: 26 14 8 8 8 12 10 14

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Source
     - Bench
     - Status
   * - LSB after calibration
     - 96 to 104 ps
     - 100.25
     - 141.56
     - 74.47
     - schematic
     - tdc
     - missed at every corner on the extracted core, on which the specification takes this row; the figures shown are the core's schematic
   * - Enable to lock
     - at most 1000 ns
     - 778.9
     - 778.9
     - 804.4
     - schematic
     - tdc
     - met
   * - 10.0 ns interval against 10 ns / LSB
     - within 1 code
     - +0.25
     - +1.36
     - -1.28
     - schematic
     - tdc
     - missed at ss_cold and ff_hot
   * - Worst conversion error
     - at most 1 code
     - 0.661
     - 1.82
     - 1.44
     - schematic
     - tdc
     - met at tt, missed at ss_cold and ff_hot
   * - LSB drift over a 20 us hold
     - within 2 %
     -
     -
     - no value
     - schematic
     - hold
     - not measured: the warm resume recalibrates at ff_hot
   * - Power with the ring running
     - at most 1.2 mW
     - 0.979
     -
     -
     - schematic
     - power
     - met
   * - Power-down current, reference running
     - at most 200 nA
     - 191.8
     -
     -
     - schematic and routed logic
     - power
     - met (83.8 analog, 108.0 logic)
   * - Model's locked LSB against the transistors'
     - within 2 %
     - -0.12
     - -0.04
     - +0.08
     - model and schematic
     - model
     - met
   * - DNL, worst of 10 mismatch samples
     - at most 0.5 LSB (stretch 0.25)
     - 0.187
     -
     -
     - model
     - linearity
     - met, stretch met
   * - INL, worst of 10 mismatch samples
     - at most 1 LSB
     - 0.219
     -
     -
     - model
     - linearity
     - met
   * - Stage hysteresis at the floor current, and worst of 10 samples at tt
     - at most 5 mV
     - 0.25
     - 0.00
     - 0.25
     - schematic
     - stage
     - met
   * - Stage hysteresis, worst over vhold held every 50 mV from 0.2 V to the supply, and worst of 10 samples at tt and ss_cold
     - at most 5 mV
     - 10, 19
     - 154, 174
     - 0.5
     - schematic
     - stage
     - missed at tt and ss_cold
   * - Ring periods within 50 ns of start-up
     - at least 10
     - 30
     - none
     - 82
     - schematic
     - startup
     - missed at ss_cold
   * - Same, drawn core
     - at least 10
     - 9
     - none
     - 20
     - extracted
     - startup (ring.toml)
     - missed at tt and ss_cold
   * - Pump buffer phase margin
     - at least 60 deg
     - 90.8
     - 88.3
     - 86.5
     - schematic
     - cpbuf
     - met
   * - Phase latch, slowest decision
     - at most 0.5 ns
     - 0.290
     - 0.423
     - 0.233
     - schematic
     - latch
     - met
   * - Logic bench failures, unknown outputs after reset
     - none
     - 0, 0
     -
     -
     - model and RTL
     - logic
     - met
   * - Flow: setup and hold slack, violations
     - at least 0 ns, none
     - +0.283, +0.126, 0
     -
     -
     - routed logic
     - flow
     - met
   * - Drawn core: DRC errors, LVS
     - zero, match
     - 0, match
     -
     -
     - layout
     - ring.toml
     - met
   * - Lock within 500 ns (stretch)
     - at most 500 ns
     - 778.9
     - 778.9
     - 804.4
     - schematic
     - tdc
     - missed, gates nothing


Further figures
---------------

- The open-loop LSB at the preset is 110.66 ps at tt, 177.96 ps at ss_cold and 69.78 ps at ff_hot (tdc bench). A straight line through the conversions has an offset of +0.21 codes at tt, +1.30 at ss_cold and -0.68 at ff_hot, with gains of 0.998, 0.999 and 0.998.
- At ss_cold and ff_hot, 100 ps lies outside the ring's range: the top of the range at ss_cold is 107.9 ps and the floor at ff_hot 74.5 ps (ring deck, `signoff sim signoff/tdc.toml ring --corner ss_cold,ff_hot`). The LSB, interval and error rows there follow from it.
- Jitter, an estimate from .noise, since ngspice has no periodic noise analysis: 97 fs per edge, 276 fs per period and 1.56 ps over a full-scale conversion of 32 periods at tt (128 fs and 291 fs per period at ss_cold and ff_hot). The jitter deck (`signoff sim signoff/tdc.toml jitter --corner tt,ss_cold,ff_hot`) integrates the stage's output noise at its switching point over the band from about 0.5 GHz to 10 GHz and divides it by the slew of the running ring.
- Power of the calibration logic, OpenROAD's estimate at the typical corner for the routed netlist: 0.50 mW while it calibrates with ref_clk running, and 1.02 mW converting once per reference cycle after lock. Neither is in the power row, where the logic runs in d_cosim. After ready the input stage stops ref_clk, so between conversions the logic only leaks.
- Synthesis gives the logic 813 cells on 10145 um2, routed with fill cells only. Its leakage in power-down, 108.0 nA, is simulated as kit cells in transistors and is part of the power-down row.

Curves
------

The plots are drawn by `make plots RUN=build/signoff/tdc/spec` (scripts/plots.tcl with gnuplot) from the bench outputs of the `.ci/run` of commit 9b2a77b. They were not redrawn from the run of the table above, because gnuplot is not on this machine.

.. figure:: transfer.png

   Code against interval, tdc bench, schematic, at tt, ss_cold and ff_hot.

.. figure:: linearity.png

   DNL and INL of the ten mismatch samples, linearity bench at tt, model on each sample's ring runs.

.. figure:: lsb_vhold.png

   LSB of the free-running ring against vhold, model bench's ring runs, schematic, at each corner.

.. figure:: calibration.png

   vhold from power-up to lock, tdc bench, schematic, at each corner.

.. figure:: hold.png

   vhold over the 20 us power-down at ff_hot, hold bench, schematic, from the `.ci/run` of the next commit, aa99096, where the hold deck steps by at most 1 ns.

The hold bench gives no drift figure at ff_hot, because the ring cannot be slowed to 800 ps there and the warm resume recalibrates. Its waveform shows vhold falling 17.3 mV over the power-down from 1.24 V, about 8 nA on the 9.2 pF of the bcs corner, against the 1.5 nA that the hold budget allows. At a slope of 0.15 %/mV that would move a locked LSB by 2.6 %.

Open limits
-----------

Every unmet row and every part not yet built stands in the pending list of the sign-off configuration (signoff/pending), with its best figure and reason. The main ones are the ring's range at ss_cold and ff_hot, which holds back the LSB, interval, conversion error and hold rows there, the start-up at ss_cold and the drawn core, on which the specification takes the LSB.
