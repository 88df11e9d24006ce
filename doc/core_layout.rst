Ring core layout
================

The core cell holds the four stages, the eight parking devices, the eight phase taps with their Schmitt buffers, and the starve mirror (M16 to M20, moved out of bias). Its schematic is spice/core.spice with the mirror in spice/mirror.spice. The bias keeps the V->I, the constant-gm reference, the floor leg, the preset and the 4 pF decaps on vbp and vbn.

.. image:: core.png

Floorplan
---------

We draw the core with layout/core.tcl, which Magic runs in batch from `make layout` and which writes build/layout/core.gds. Devices come from the kit's own Magic procedures, one cell per size, and are placed and wired by the script.

- Every leaf has a row of NMOS devices over a VSS rail with substrate taps, a channel of horizontal Metal3 tracks, and a row of PMOS devices under a VDD rail with well taps. PMOS terminals drop on Metal2 to their track, NMOS terminals rise on Metal4, so the two never meet in a column.
- A stage is two mirrored halves of exactly one drawing, outp on the left and outn on the right. The reset device sits in the PMOS row of the outp half and in the NMOS row of the outn half. The two outputs cross over at the middle of the stage, where the four ports rise to the phase bus.
- The four stages abut in one row 200 um long, with the mirror at its right end. The resets of stages 1 to 3 are tied to the rails between the stages.
- Eight phase tracks run the full length of the row on Metal3 at 2 um pitch, in tap order, between a VDD and a VSS shield. Every phase has one driver drop, one receiver drop and one tap drop, and every drop crosses the whole bus.
- Eight slices over the bus hold a parking device, a tap and a Schmitt buffer each.
- M16 and M17 share one diffusion in the order A A B B B B A A, with a dummy finger tied to VSS at each end. M18 has a dummy finger tied to VDD at each end.

Fingers
-------

The wide devices are drawn in fingers. The schematics keep single fingers of the same total width, which LVS matches after merging the parallel fingers. With the schematics fingered to match, the stage deck showed 9 mV of hysteresis at tt and 164 mV at ss_cold, because the model applies its narrow-width terms per finger, so the stage stays judged on the single-finger devices it was sized with, and the extracted core carries the drawn fingers.

.. list-table::
   :header-rows: 1
   :widths: 50 15 15

   * - Device
     - Width
     - Fingers
   * - PMOS tails MP1, MN1
     - 24 um
     - 8
   * - steering PMOS MP2, MP3, MN2, MN3
     - 12 um
     - 4
   * - NMOS tails MP5, MN5
     - 16 um
     - 8
   * - steering NMOS MP6, MP7, MN6, MN7
     - 8 um
     - 4
   * - PMOS diode loads MP8, MN8, delay inverters MP9, MN9
     - 4 um
     - 2
   * - mirror diode and mirror M16, M17 (L 0.2 um)
     - 2 um
     - 4
   * - PMOS diode M18 (L 0.2 um)
     - 4 um
     - 2

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 20 10 10 60

   * - Port
     - Dir
     - Metal
     - Function
   * - vbp, vbn
     - in
     - Metal3
     - starve bias lines from the bias
   * - en, enb
     - in
     - Metal3
     - enable and its complement, clamps and parking
   * - run, runb
     - in
     - Metal3
     - tail steering
   * - rst, rstb
     - in
     - Metal3
     - reset of stage 0
   * - op0..op3, on0..on3
     - out
     - Metal3
     - ring nodes on the phase bus
   * - p0..p7
     - out
     - Metal3
     - phase taps
   * - ck0
     - out
     - Metal3
     - Schmitt output of phase 0
   * - VDD, VSS
     - supply
     - Metal1
     - rails, joined at the ends of the core

Results
-------

We judge the core alone with `signoff run signoff/ring.toml` (DRC, LVS, extraction, start-up at three corners and the planted tap fault). The converter's configuration, signoff/tdc.toml, still simulates the core's schematic, because the extracted core misses rows that the schematic meets. The ring and tdc figures below come from `signoff sim signoff/tdc.toml BENCH --corner tt` with the core listed with its layout, on the extracted core and with `--schematic`, in a working copy where the schematic carried the drawn fingers and no wire loads.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - Extracted core
     - Schematic
     - Bench
   * - DRC errors (kit's KLayout deck)
     - 0
     -
     - ring.toml drc
   * - LVS
     - match
     -
     - ring.toml lvs
   * - Area
     - 9740 um2
     -
     - ring.toml lvs
   * - Wiring capacitance of each phase
     - 56.7 to 56.9 fF
     - 2 fF estimated before
     - signoff extract
   * - ring_startup at tt, ff_hot, ss_cold
     - 10, 20, none
     - 29, 83, none
     - startup
   * - LSB range at tt (top to floor)
     - 173.3 to 511.7 ps
     - 55.3 to 120.5 ps
     - ring
   * - Lock point at tt (vhold, S)
     - none in range
     - 801.9 mV, 0.236 %/mV
     - ring
   * - Start offset, skew at tt
     - 17.8 ps (0.103 LSB), 3.05 ps
     - 0.38 ps (0.004 LSB), 2.81 ps
     - ring
   * - Freeze misses at tt
     - 4 of 8
     - 2 of 8
     - ring
   * - lsb_ps, err_10ns_codes, err_max_codes at tt
     - 183.4 ps, 1.47, 1.47
     - 100.0 ps, -0.03, 0.63 before the fingers
     - tdc

The phase loads are equal to 0.2 fF, but at 57 fF each they are far above the 2 fF estimate, and the ring cannot reach 100 ps at tt. The fingers also brought back the stage's DC hysteresis in the model (9 mV at tt, 164 mV at ss_cold). The core needs a phase bus of about a quarter of this length, and so a narrower stage, before the converter can be simulated on it. Both stand in signoff/pending (ring_layout).
