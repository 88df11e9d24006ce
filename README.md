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

Every figure below comes from the schematic netlists (no layout is drawn yet), simulated by the sign-off tool with `signoff sim signoff/tdc.toml BENCH --corner CORNER`, and `signoff run` in CI recomputes the same deterministic runs. Corners: tt (1.2 V, 27 C), ss_cold (ss, 1.08 V, -20 C, passives wcs) and ff_hot (ff, 1.32 V, 85 C, passives bcs). The logic runs in Verilator through d_cosim.

| Row | Limit | tt | ss_cold | ff_hot | Bench | Status |
|---|---|---|---|---|---|---|
| LSB after calibration | 96 to 104 ps | 100.03 | 133.24 | 99.39 | tdc | missed at ss_cold |
| Enable to lock | at most 1000 ns | 881.2 | 881.2 | 881.2 | tdc | met |
| 10.0 ns interval against 10 ns / LSB | within 1 code | +2.03 | +0.95 | +3.38 | tdc | missed |
| Worst conversion error, typical corner | at most 1 code | 2.03 | | | tdc | missed |
| Worst conversion error, every corner | at most 1 code | 2.03 | 1.90 | 5.22 | tdc | missed |
| LSB drift over a 20 us hold | within 2 % | | | -0.005 | hold | met |
| Power with the ring running | at most 1.2 mW | 0.672 | | | power | met |
| Power-down current, reference running | at most 200 nA | 43.0 | | | power | met, logic leakage not included |
| Stage hysteresis at the floor current | at most 5 mV | 76 | 321 | 0.25 | stage | missed |
| Same, worst of 10 mismatch samples | at most 5 mV | 90.5 | | | stage | missed |
| Ring periods within 50 ns of start-up | at least 10 | 26 | 15 | 43 | startup | met |
| Pump buffer phase margin, worst of both vhold ends | at least 60 deg | 90.8 | 88.3 | 86.5 | cpbuf | met |
| DNL, INL, model agreement, logic bench and reset, flow | | | | | | not built |

Further figures of the same runs: the open-loop LSB at the preset is 99.0 ps at tt, 150.6 ps at ss_cold and 70.1 ps at ff_hot (tdc), and the held LSB at ff_hot is 98.96 ps before and 98.95 ps after the hold (hold). The stretch row for lock within 500 ns is missed (881 ns). Every open row and part stands in signoff/pending with its reason.

## Ports

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| ref | in | 156.25 MHz reference, 50 +- 5 % duty, the clock of the logic |
| en | in | 1 runs the converter, 0 powers it down with the control voltage held |
| cal | in | sampled at en rising: 1 calibrates from the preset, 0 resumes on the held voltage after a check |
| start, stop | in | rising edges bound the interval |
| code[7:0] | out | round(T / LSB), valid from 2 ns after stop until the next conversion's capture |
| ovf | out | the interval passed full scale (count reached 32) |
| ready | out | loop open and LSB locked, conversions allowed |

Conversions take 0 to 25.5 ns. Start and stop must both be low together for at least 2 ns before the next start.

## Operation

- With start and stop low the gate resets stage 0 differentially with the tails on, so the ring rests at position 0, and the counter is cleared.
- Start rising releases the ring. Each rising edge of phase 0, after a Schmitt buffer, advances the counter. Stop rising cuts the tail currents and freezes the ring, the latches sample 100 ps later, and the logic captures count, ck0 and latch bits into static registers about 1.6 ns after stop.
- The encoder takes the position from the latches and uses ck0 to correct the count where the latches and the counter disagree next to the phase-0 edge.
- The calibration presets vhold from a replica of the V->I and runs nine steps of one 51.2 ns measurement and one pump pulse, of 16, 8, 4, 2, 2, 1, 1/2 and 1/2 reference cycles and a last 1/2 at half current. The repeated steps take out the error that an up/down mismatch leaves. Lock takes 138 reference cycles (883 ns).
- With cal low at en rising, the logic makes one measurement on the held voltage and asserts ready only for a count of 62 to 65, and otherwise runs the full calibration.

## Layout of the repository

| Path | Contents |
|---|---|
| xschem/ | leaf cells: stage, bias, tap, schmitt, latch, tspc, gate, cp, cpbuf, hold |
| spice/ | ring, counter and the top level tdc, hand-written SPICE above the leaf cells |
| rtl/ | tdc_ctrl.sv and its single-vector wrapper for d_cosim |
| benches/ | ngspice decks: tdc, hold, power, stage, startup, cpbuf |
| scripts/ | Tcl measurements of the decks' waveforms, and the generator of the start/stop stimulus |
| tests/ | tcltest cases of the measurements, the logic testbench, the planted faults |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design review table and design failures |

## Building and testing

The project needs the sign-off tool `signoff`, which judges every row of the specification over the corners. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending, which lists every unmet row with its best figure and every part not built yet.

It also needs ngspice 45 with d_cosim, xschem, Verilator, Icarus Verilog, tclsh with tcltest, and the IHP SG13G2 kit under PDK_ROOT.

- `make` netlists the schematics, builds the logic for d_cosim and runs the tdc deck at the typical corner.
- `make test` runs the Tcl measurement tests, the logic testbench, `signoff run` on each configuration in signoff/, and prints signoff/pending. This is the test command of CI (.ci/run).

## Run times

`.ci/run` in a fresh clone on this 8-core machine took 2339 s of wall time (39 min), above the 30-minute aim, and ended SIGNOFF OPEN. The longest transistor runs on one thread, from `signoff sim signoff/tdc.toml BENCH --corner CORNER`, are the hold deck at ff_hot (37.8 min of CPU) and the tdc deck at ff_hot (36.8 min), at tt 29.7 min and at ss_cold 22.4 min, and the power deck at tt 26.4 min, all above the 20-minute target. About 650 PSP transistors (646 in the top level) run for about 550 ns of ring activity in each deck.
