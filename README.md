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

RESULTS_TABLE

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

CI_TIMES
