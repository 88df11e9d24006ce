# low-ring

An 8-bit self-calibrating time-to-digital converter with a 100 ps LSB on IHP SG13G2 (sg13_lv devices only, 1.08 to 1.32 V, -20 to 85 C), for the all-digital PLL of an optical-link transceiver. A gated ring of four pseudo-differential current-starved stages with cross-coupled regenerative pairs gives eight phases 100 ps apart at 1.25 GHz. A 5-bit TSPC counter counts ring periods and eight regenerative latches resolve the phase, so the code is 8 x count + position. A calibration in SystemVerilog, clocked by the 156.25 MHz reference, sets the starve current by a binary search on a voltage held on a cap_cmim capacitor, within a microsecond of enable, and keeps that voltage through power-down.

```
 start stop --> gate --run/rst/smp/clr/done--+
      ^ cstart/cstop, mode                   v
      |                 +------------- ring ---------------+  p0..p7  +---------+
 ref -+-> tdc_ctrl.sv --+ bias (V->I, floor leg, preset)   +--------->| latch x8|--lat[7:0]--+
 en --+   (calibration, | stage x4 + wire inversion        |  ck0     +---------+            |
 cal -+    encoder)     | 8 equal phase taps, Schmitt on p0+--------> counter (TSPC x5) -cnt-+
      | up/dn/half/pre/iso/cpen                            |                                 |
      +--> cp + cpbuf --> hold (cap_cmim 10 pF) -- vhold --+                                 |
           code[7:0], ovf, ready <-----------------------------------------------------------+
```

## Results

The figures below come from `.ci/run` of commit c6ff8c7 in a fresh clone, that is `signoff run` on signoff/ring.toml and signoff/tdc.toml, which ended SIGNOFF OPEN for both. Corners: tt (1.2 V, 27 C), ss_cold (ss, 1.08 V, -20 C, passives wcs) and ff_hot (ff, 1.32 V, 85 C, passives bcs). The logic runs in Verilator through d_cosim. The converter's rows are judged on the schematic netlists, with the ring core's schematic, because the drawn core still misses rows that the schematic meets (see the ring core layout note). Only ring_startup of the drawn core is judged on its extracted netlist. Rows marked model come from the real-number model with parameters from transistor runs of the schematic. `signoff sim signoff/tdc.toml BENCH --corner CORNER` repeats any of these runs. The datasheet (doc/datasheet.rst) gives the same table with the converter's operation and its curves.

| Row | Limit | tt | ss_cold | ff_hot | Netlist | Bench | Status |
|---|---|---|---|---|---|---|---|
| LSB after calibration | 96 to 104 ps | 100.25 | 141.56 | 74.47 | schematic | tdc | missed at every corner on the extracted core, on which the specification takes this row; the figures shown are the core's schematic |
| Enable to lock | at most 1000 ns | 778.9 | 778.9 | 804.4 | schematic | tdc | met |
| 10.0 ns interval against 10 ns / LSB | within 1 code | +0.25 | +1.36 | -1.28 | schematic | tdc | missed at ss_cold and ff_hot |
| Worst conversion error, typical corner | at most 1 code | 0.661 | | | schematic | tdc | met |
| Worst conversion error, every corner | at most 1 code | 0.661 | 1.82 | 1.44 | schematic | tdc | missed at ss_cold and ff_hot |
| LSB drift over a 20 us hold | within 2 % | | | no value | schematic | hold | not measured, see below |
| Power with the ring running | at most 1.2 mW | 0.979 | | | schematic | power | met |
| Power-down current, reference running | at most 200 nA | 191.8 | | | schematic and routed logic | power | met: 83.8 analog, 108.0 logic |
| Model's locked LSB against the transistors' | within 2 % | -0.12 | -0.04 | +0.08 | model and schematic | model | met |
| DNL, worst of 10 mismatch samples | at most 0.5 LSB | 0.187 | | | model | linearity | met |
| INL, worst of 10 mismatch samples | at most 1 LSB | 0.219 | | | model | linearity | met |
| Stage hysteresis at the floor current | at most 5 mV | 0.25 | 0.00 | 0.25 | schematic | stage | met |
| Same, worst of 10 mismatch samples | at most 5 mV | 0.25 | | | schematic | stage | met |
| Stage hysteresis, worst over vhold held every 50 mV from 0.2 V to the supply | at most 5 mV | 10 | 154 | 0.5 | schematic | stage | missed at tt and ss_cold |
| Same, worst of 10 mismatch samples at tt and at ss_cold | at most 5 mV | 19 | 174 | | schematic | stage | missed at tt and ss_cold |
| Ring periods within 50 ns of start-up | at least 10 | 30 | none | 82 | schematic | startup | missed at ss_cold |
| Same, drawn core | at least 10 | 9 | none | 20 | extracted | startup (ring.toml) | missed at tt and ss_cold |
| Pump buffer phase margin, worst of both vhold ends | at least 60 deg | 90.8 | 88.3 | 86.5 | schematic | cpbuf | met |
| Phase latch, slowest decision on 20 mV from 0.2 to 0.8 VDD | at most 0.5 ns | 0.290 | 0.423 | 0.233 | schematic | latch | met |
| Phase latch cases not resolved or not held | none | 0 | 0 | 0 | schematic | latch | met |
| Logic bench failures | none | 0 of 5449 | | | model and RTL | logic | met |
| Unknown outputs after reset | none | 0 | | | model and RTL | logic | met |
| Flow: worst setup and hold slack, slow and fast corners, 5 % derate | at least 0 ns | +0.283, +0.126 | | | routed logic | flow | met |
| Flow: routing, DRC and antenna violations | none | 0 | | | routed logic | flow | met |
| Drawn core: DRC errors, LVS | zero, match | 0, match | | | layout | ring.toml | met |
| Lock within 500 ns (stretch) | at most 500 ns | 778.9 | 778.9 | 804.4 | schematic | tdc | missed, gates nothing |
| DNL within 0.25 LSB (stretch) | at most 0.25 LSB | 0.187 | | | model | linearity | met, gates nothing |

Further figures of the same run: the open-loop LSB at the preset is 110.66 ps at tt, 177.96 ps at ss_cold and 69.78 ps at ff_hot. A straight line through the conversions has an offset of +0.21 codes at tt, +1.30 at ss_cold and -0.68 at ff_hot, with gains of 0.998, 0.999 and 0.998. vhold moves 9.1 mV in the preset's last two reference cycles at tt. The model locks at 739.4, 393.8 and 1296.5 mV, the transistors at 739.7, 401.9 and 1248.9 mV; at ss_cold and ff_hot both end where the search's reach or the ring's floor stops them, so there the agreement shows that the model follows the preset, the pump and the range, not a lock at 100 ps. The hold deck at ff_hot gives no drift figure: the ring cannot be slowed to 800 ps there, so the warm resume finds the count outside 62 to 65 and recalibrates (preset pulses 21.2 us after the power-down), which the hold measurement rejects. In the `.ci/run` of commit aa99096 its waveform showed vhold falling 17.3 mV over the power-down from 1.24 V, about 8 nA on 9.2 pF, against the 1.5 nA that the hold budget allows. Synthesis gives the logic 813 cells on 10145 um2, and the flow estimates it at 0.50 mW while it calibrates with ref_clk running and 1.02 mW converting once per reference cycle after lock (OpenROAD's estimate, typical corner); neither is in run_mw, where the logic runs in d_cosim, and after ready the input stage stops ref_clk. The faults stage_sizes_exchanged (no_latch), crossed_taps (dnl), last_pulse_full (logic_bench) and tap_wrong_phase (lvs of the drawn core) are caught.

The ring deck (`signoff sim signoff/tdc.toml ring --corner CORNER`) prints the stage's design figures: the LSB across the vhold range, the slope S at the lock point, the start offset, the output skew, the eight tap intervals and the freeze check. It is run while designing and is not run by `signoff run`, since no locked row reads it. Its figures here come from `signoff sim signoff/tdc.toml ring --corner tt,ss_cold,ff_hot` before the logic's ninth step and the gated reference, neither of which acts in that deck. At tt it locks at vhold 739.5 mV with S = 0.145 %/mV, a start offset of 0.11 LSB over the first ten periods, 3.1 ps of skew between the two outputs of a stage, tap intervals within 0.7 % of each other, and 2 freeze misses in 8 stops, both toggles of the raw ck0 after smp, which the counter's held clock keeps from the count. At ss_cold the LSB is 107.9 ps even at vhold 0 and the ring stalls from 75 % of VDD up; at ff_hot it is 74.5 ps at the floor, so 100 ps lies outside the range at both (1 and 2 freeze misses in 8). The jitter deck (`signoff sim signoff/tdc.toml jitter --corner tt,ss_cold,ff_hot`, run on the stage and bias netlists of the same commit) gives an estimate from .noise, since ngspice has no periodic noise analysis: 276 fs of period jitter at tt (128 fs at ss_cold, 291 fs at ff_hot), and 1.56 ps accumulated over a full-scale conversion of 32 periods at tt. Runs outside CI (pump mismatch, ring mismatch) and the block crossings have notes of their own under doc/. Every open row and part stands in signoff/pending with its reason.

## Ports

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| ref | in | 156.25 MHz reference, 50 +- 5 % duty, the clock of the logic |
| en | in | 1 runs the converter, 0 powers it down with the control voltage held |
| cal | in | sampled at en rising: 1 calibrates from the preset, 0 resumes on the held voltage after a check |
| start, stop | in | rising edges bound the interval |
| code[7:0] | out | round(T / LSB), valid from the capture strobe, 1.6 ns after stop at tt and 2.14 ns at ss_cold (scratch copy of the ring deck, see the design failures, count snapshot), until the next conversion's capture |
| ovf | out | the interval passed full scale (count reached 32) |
| ready | out | loop open and LSB locked, conversions allowed |

Conversions take 0 to 25.5 ns. Start and stop must both be low together for at least 2 ns before the next start.

## Operation

- With start and stop low the gate resets stage 0 differentially with the tails on, so the ring rests at position 0, and the counter is cleared.
- Each stage output has its own PMOS and NMOS tail, shared by the delay inverter and the pair half that drive that output, and a diode load that conducts only while the stage input is switching. No node joins the two outputs when the tails are steered away. At the floor current the tails limit the stage and it shows no DC hysteresis, but at the higher starve currents where the calibration works the tails sit in triode at the switching point and the pair latches the stage: 10 mV at tt and 154 mV at ss_cold in the nominal stage (stage deck, see the pending list).
- Start rising releases the ring. Each rising edge of phase 0, after a Schmitt buffer, advances the counter. Stop rising steers the tail currents into dummy branches held near the tail level and freezes the ring, the latches sample 100 ps later, and the logic captures count, ck0 and latch bits into static registers about 1.6 ns after stop.
- Each phase latch has an NMOS and a PMOS input pair, each input on its own cascode, feeding two nodes that an NMOS cross-coupled pair regenerates, so it decides from 0.2 VDD to 0.8 VDD of common mode. While smp is low both nodes are precharged to VDD and every tail is off. During evaluation PMOS loads hold the nodes high (near 0.75 V at ss_cold), where the NMOS pair is strong. The first node to fall cuts the loads and the cascodes through an inverter and a NOR, so a decided latch draws no current, and the same inverters set and reset a static SR latch. The gate holds smp low in power-down.
- A latch, transparent until smp, passes the Schmitt output to the counter and to the sampled ck0, so a tap frozen near its trip point cannot move the count after the capture. The encoder takes the position from the latches. The held ck0 lags the latched position by up to four positions, and never leads it, so ck0 low with the ring in positions 0 to 3 means the count has not yet taken this period's wrap, and the encoder adds 8 there.
- The calibration presets vhold from a replica of the V->I and runs nine steps of one 51.2 ns measurement and one pump pulse, of 8, 4, 2, 2, 1 and 1/2 reference cycles, a second 1/2, and two last 1/2 at half current. The repeated steps take out the error that an up/down mismatch leaves, and with one pump current 10 % strong the lock stays within one last step of 100 ps. Lock takes 123 reference cycles (785 ns in the tdc deck).
- With cal low at en rising, the logic makes one measurement on the held voltage and asserts ready only for a count of 62 to 65, and otherwise runs the full calibration.
- Once ready is high, the enable-gated input stage also stops the reference into the logic, which then changes state only on a capture or on en. Clocked, the routed logic would draw about 0.50 mW (the flow's estimate in `.ci/run` of commit c6ff8c7).

## Layout of the repository

| Path | Contents |
|---|---|
| xschem/ | leaf cells: stage, bias, tap, schmitt, latch, tspc, gate, cp, cpbuf, hold |
| spice/ | core, mirror, ring, counter and the top level tdc, hand-written SPICE above the leaf cells |
| layout/ | Magic script of the drawn ring core |
| rtl/ | tdc_ctrl.sv, its single-vector wrapper for d_cosim, and tdc_model.sv, the real-number model of gate, ring, counter, latches, pump and hold |
| benches/ | ngspice decks: tdc, hold, power, leak, stage, startup, cpbuf, latch, ring, jitter, and the block decks of the model (phases, pump, preset, calibrate); model.sv, the calibration and code-density bench of the model |
| flow/ | configuration and constraints of the logic for the stock OpenROAD flow |
| scripts/ | Tcl measurements of the decks' waveforms, the finger and mirror check of the netlists, the model and linearity benches, the power bench, the logic bench runner, the flow script and its netlist converter, the datasheet plots, the generator of the start/stop stimulus, and the generator of the stage schematic |
| tests/ | tcltest cases of the measurements and plots, the finger and mirror test over the built ring core and bias, the logic testbench and reset test around the model, the planted faults |
| signoff/ | the sign-off configurations of the converter and of the drawn ring core, the locked limits, the pending list, and in crossings/ the configuration of the block crossings |
| doc/ | datasheet, design review table, design failures, block crossings, runs outside CI and the ring core layout |

## Building and testing

The project needs the sign-off tool `signoff`, which judges every row of the specification over the corners. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending, which lists every unmet row with its best figure and every part not built yet.

It also needs ngspice 45 with d_cosim, xschem, Magic, Verilator, Icarus Verilog, OpenROAD with Yosys and the OpenROAD flow scripts under FLOW_HOME, tclsh with tcltest, and the IHP SG13G2 kit under PDK_ROOT. The datasheet's plots need gnuplot, which CI does not use.

- `make` netlists the schematics, draws the ring core in Magic, builds the logic for d_cosim, takes the logic through the stock flow and converts its routed netlist to kit cells, and runs the tdc deck at the typical corner. `make picture` redraws doc/core.png, and `make plots RUN=build/signoff/tdc/spec` redraws the datasheet's plots from a run.
- `make test` runs the Tcl measurement tests, the finger and mirror test, the logic testbench and reset test, `signoff run` on each configuration in signoff/, and prints signoff/pending. This is the test command of CI (.ci/run).
- `make -j2 pump-mismatch` converts at tt with the pump's up or down current 10 % strong, and `make ring-mismatch` runs the ring deck at tt over ten mismatch samples; both stay outside CI and their figures are recorded in the note on runs outside CI.
- `make -j 2 crossings` runs the stage, startup, cpbuf, ring and hold benches once at each of the five block crossings, outside CI, with the configuration in signoff/crossings/. Its figures are recorded in the Block crossings note under doc/.

## Run times

`.ci/run` of commit 9b2a77b in a fresh clone on this 8-core machine took 2688 s of wall time (44.8 min, above the 30-minute aim) and ended SIGNOFF OPEN for both configurations, with 3033 project tests passed and none failed. Of that, the build with the stock flow took about 6 minutes, the drawn core's configuration about 3, the converter's rows 30.6 and its planted faults 7.5, the crossed taps rerunning the ten linearity samples. Eight runs share the cores at once, so the long transistor runs took longer than alone: 14.9 min (tdc at ss_cold), 16.0 (model at ss_cold), 19.0 (power at tt), 20.2 (tdc at tt), 21.1 (model at tt), 24.4 (tdc at ff_hot) and 24.4 (model at ff_hot), 140 min in all; the hold run at ff_hot stopped after 28 s in that run and takes about 20 min when it runs through. A linearity sample takes under 2 minutes. The next `.ci/run`, of commit aa99096, with the same figures and the hold deck now running through, took 2509 s (41.8 min): tdc 16.8, 12.0 and 21.8 min at tt, ss_cold and ff_hot, model 19.9, 14.7 and 23.0, power 15.9 and hold 23.5 at ff_hot. The `.ci/run` of commit a6e4268 (2602 s) failed on dnl and inl, 3.16 and 2.45 LSB in every sample, because the model read every tap's fall fraction as 0 (see the design failure notes, Model). With the loader fixed, `.ci/run` of commit 2382ee6 in a fresh clone took 3276 s of wall time (54.6 min, above the 30-minute aim), passed 5617 project tests with none failed and ended SIGNOFF OPEN for both configurations: dnl 0.187 LSB and inl 0.219 LSB over the ten samples at tt, and the planted faults caught. On a 2-core machine the whole run would take about 110 minutes of wall time, close to CI's 120-minute limit; that is an estimate from the sum of the run times, not a run. `.ci/run` of commit c6ff8c7, the first with the stage deck's sweep over the held voltages, took 4194 s of wall time (69.9 min, above the 30-minute aim), passed 5617 project tests with none failed and ended SIGNOFF OPEN for both configurations. The converter's rows took 50.1 min and its planted faults 9.7 min. The long runs took 28.2, 21.0 and 35.8 min (tdc at tt, ss_cold and ff_hot), 31.0, 22.0 and 36.4 (model), 27.8 (power at tt) and 36.4 (hold at ff_hot). The sweep adds 23 stage runs of about a minute each and the stage fault's three reruns, about 25 minutes of CPU, so a 2-core machine would now come close to or beyond CI's 120-minute limit; no run on 2 cores was made. Run times are taken from the start and last write of each run's files in the CI clone.
