Design failures
===============

Each note gives what failed, its cause and the fix. Unless a note names a bench of the project, its figures come from scratch block decks run at the corner it names with the kit's models, which are not kept in the repository.

Netlisting
----------

- xschem exited with status 10 and a complete netlist when two labels sat on one pin of a standard cell. The gate schematic had labels on both the X and the Y offset of an and2 cell, which share a point. One label per pin fixed it, and the Makefile now fails on any non-zero xschem status.

Charge pump and hold
--------------------

- A single sg13_lv NMOS current sink changed its current by 18 to 23 % between 0.2 V and 0.95 V of drain voltage, even at L = 8 um, which gave 17 to 29 % up/down mismatch. Self-cascode sinks and diodes, with a 3 % wider PMOS diode, brought the mismatch within 4.1 % over the vhold range at every corner.
- A PMOS input pair alone cannot follow the pump node above about VDD - 0.6 V at ss_cold. An NMOS-input half was placed in parallel, with both outputs tied, and the phase margin stays above 86 degrees at both ends of the range.
- A 1 um isolation switch dropped 30 mV at 16 uA near 0.2 V, and the charge of the sink node then cut the down step by 16 %. Three times wider isolation switches halved the loss. A 3.2 ns step at 0.2 V is still 8 % (tt) to 13 % (ff_hot) larger up than down.
- Preset switches of 2 um and 4 um gave a 43 ns time constant on the hold capacitor at tt. Four times wider switches cut it, at the cost of raising the power-down leakage into vhold at 0.3 V from 57 pA to 210 pA at ff_hot.
- At ff_hot the pump leaked 131 nA and the buffer 210 nA in power-down through their off mirrors and tails. Pulling the buffer's mirror gates to the rails brought the buffer to 147 nA. The pd_current row is judged at tt, where the three blocks leak 11 nA.

Logic, latch and counter
------------------------

- The first phase latch, an NMOS StrongARM with precharged internal nodes and a 0.8 um input pair, did not resolve 50 mV within 1 ns at ss_cold with the inputs at mid-rail, because the pair at 0.54 V could not discharge the precharged nodes. Dropping that precharge, shrinking the regeneration and SR devices and widening the pair to 1.5 um brought it to 0.64 to 0.98 ns. With both inputs low (0.35 VDD) it still does not resolve at ss_cold, which is open.
- An inverter preamplifier ahead of the StrongARM was pulled by up to 0.4 V by kickback and settled in about 1 ns at mid-rail, so it was removed.
- The latch deck (`signoff sim signoff/tdc.toml latch --corner CORNER`) drives 20 mV of both signs at 0.2, 0.35, 0.5 and 0.8 VDD. On the NMOS StrongARM it left 10 of 24 cases unresolved at tt and 12 at ss_cold, all at 0.2 and 0.35 VDD, and 13 at ff_hot, most of them at 0.2 and 0.8 VDD, and it loads each phase node with 1.37 fF.
- A double-tail latch with both input polarities, an NMOS and a PMOS first stage each reset to its own rail and feeding NMOS pull-downs of one StrongARM core (the NMOS stage through an inverter), resolved every case at ss_cold but took 1.39 ns at mid-rail there. Each first-stage node must swing about a threshold before the core sees it, and at 0.54 V the pairs carry only about 2 uA/um (NMOS) and 1.3 uA/um (PMOS). Pairs of twice the width reached 1.01 ns at 3.8 fF of input load. At 0.2 VDD at ff_hot the PMOS stage turned both pull-downs fully on within 100 ps, so the core decided on the state-dependent load of the SR latch rather than on the input, and 8 of 24 cases went the wrong way. Tails of 1 um length left 2 wrong there and slowed ss_cold to 1.73 ns. These figures come from scratch copies of the latch deck with hand-written netlists, run with the kit's corner libraries outside signoff and not kept.
- The second latch steers both pairs into one core whose nodes are equalized while clk is low. An equalizer of 0.3 um left 80 mV of the last decision on the core at ss_cold, and the next decision repeated it. Equalizing switches of 1 um clear it.
- A set path from sn straight to q, one gate shorter than through qb, brought the latch in time for the ring deck's first read at tt, but it let the state of q kick back into sn. With the sn device next to q the first decision at 0.2 VDD at ss_cold went against the input, and with the clkb device next to q the latches with d below db went against their input at ff_hot (12 of 24 cases, latch deck). The path was removed and the set and reset gates were widened instead.
- The equalized-core latch resolves every case at every corner and holds q until the next clk, within 0.463 ns at tt and 0.300 ns at ff_hot. At ss_cold it needs 1.075 ns at mid-rail (0.70 to 0.97 ns elsewhere in the range), because both pairs and the core run near threshold there. Precharging the core to VDD instead of equalizing it gave 0.93 ns in a scratch run but lets the core's own mismatch decide, so it was not kept. Each phase node now carries 2.16 fF of latch input at tt (1.98 fF at ss_cold, 2.39 fF at ff_hot), against 1.37 fF before, and the ring deck at tt gives the same LSB (lock point 746.7 mV against 746.0 mV, 100.05 ps).
- In the ring deck at tt the equalized-core latch settles 231 to 305 ps after smp, so the deck's first read at smp + 0.3 ns finds undecided bits in 7 of 8 stops and counts 8 freeze misses (3 before, all of them ck0 toggles). At ss_cold it settles 390 to 504 ps after smp, and that read finds the bits of the previous conversion, which q holds until the new decision, so every stop reads one position low and then the right one (8 misses before and after). The logic captures the latches about 1.0 ns after smp at tt and 1.2 ns at ss_cold, so neither reaches the code, but the freeze figure of the ring deck now mixes the latch's decision time with the ring's movement. The ring deck now reads the latches 1.0 ns after smp.
- With the redrawn latch the tdc deck at ss_cold (`signoff sim signoff/tdc.toml tdc --corner ss_cold`) locks at 114.54 ps in 881.24 ns as before, but the 10 ns interval reads +2.694 codes (+1.76 before) and is now the worst conversion (2.694 codes, 2.67 before). The line through the conversions has an offset of +2.21 codes and a gain of 1.003. The 10 ns conversion moved by about one code, and its cause is not yet found.
- At ss_cold (1.08 V) both thresholds lie near VDD/2, so a CMOS cross-coupled pair that regenerates from mid-rail is slow whatever it is built from. An unloaded pair of 0.5 um NMOS and 1 um PMOS devices, started 1 mV apart, took 518 ps to move a node by 60 mV there, a time constant of about 0.1 ns, close to what the equalized core showed. The attempts below were run in scratch copies of the latch deck with hand-written netlists, through the kit's corner libraries, and are not kept.
- A two-stage latch, whose pairs integrated on precharged nodes that steered a ratioed second stage armed on clkb, reached 0.547 ns at mid-rail at ss_cold but 1.10 ns at 0.8 VDD. The NMOS pair discharged both first-stage nodes within about 100 ps, before clkb armed the second stage, which then had to regenerate from mid-rail. Limiting the first stage's tail brought every case to 0.54 to 0.64 ns, still over the row.
- A StrongARM as the second stage, fired on clk or two inverters later, stalled with its outputs near 0.7 V in 19 to 21 of 24 cases at ss_cold, because the first-stage nodes fell below its input threshold before it had decided.
- An NMOS cross-coupled pair on the precharged nodes with nothing to hold them up let the common mode fall to about 0.65 V within 100 ps, where both sides sat near threshold again (1.07 ns at mid-rail at ss_cold).
- The kept latch adds PMOS loads that hold both nodes near 0.75 V during evaluation at ss_cold, where the NMOS pair carries about 20 times its current per um at mid-rail and regenerates with a time constant of about 30 ps. Its first version drove q up through a PMOS gated by sn itself, one stage instead of three, and decided within 0.37 ns at ss_cold. That device's load on sn depended on the state of q, however. With 5 mV held for two clk edges, 16 of 32 cases at tt and at ss_cold followed the last state against the input, and in the latch deck the first decision after the operating point went the wrong way (1 case unresolved at ss_cold). Devices of 0.15 um to 0.3 um still left 1 to 3 cases wrong on 5 mV. q is now set and reset only through the inverters a and b, and the latch then decides 5 mV correctly in every case at every corner.
- Cutting the pairs through their shared tails still left 22 uA per latch at 0.8 VDD at ss_cold once decided, because the high node fed the low one through both input devices of a pair. Each input now reaches the core through its own cascode, which the decision turns off. The latch deck then gives 0.12 uA from 1 ns after clk until clk falls at ss_cold (0.095 uA at tt, 0.150 uA at ff_hot), against 35.3, 75.7 and 124.8 uA with the equalized core.
- The kept latch decides within 0.423 ns at ss_cold, 0.290 ns at tt and 0.233 ns at ff_hot (latch deck, `signoff sim signoff/tdc.toml latch --corner CORNER`), with 2.11, 2.21 and 2.29 fF of input load on each phase node against 1.98, 2.16 and 2.39 fF before. Its regeneration starts at clk with no delay for the inputs, so in silicon the core's own mismatch and the kickback of a faster partner on the same phases can decide a close case. With 10 kOhm sources the deck shows a decided latch pulling its inputs about 20 mV the other way within 0.2 ns. An offset of tens of millivolts moves the decision by about a picosecond of ring time, which the LSB does not see. The ring deck at tt (`signoff sim signoff/tdc.toml ring --corner tt`) locks at vhold 739.46 mV with 100.02 ps and counts 2 freeze misses in 8 stops, as before.
- The half-cycle pump pulse written as up_q AND ref glitched at the rising edge that closes the slot, because up_q falls after ref rises. A flop on the falling edge of ref now blocks the pulse once its high phase is over, and the logic testbench counts pulses.
- The port named ref does not compile, because ref is a SystemVerilog keyword. The logic port is ref_clk.

Ring core
---------

- Stage 0's reset devices lost against the tail current at ss_cold and the ring stuck in a common-mode state. The reset devices must carry the full tail current, so they were raised to 1.5 um (P) and 0.75 um (N).
- With the pair at 1/25 of the delay inverters or weaker, outp and outn of a stage switched up to 100 ps apart, and at 1/80 the ring latched after 1.5 ns. The single-ended path through the four stages and the wire inversion is a loop of eight inverters, which is bistable by itself, and only the pairs hold the ring in its differential mode. The pair was set to exactly 1/20 and the PMOS tails to 3/4 of the NMOS tails, which keeps the two outputs within 10 to 20 ps.
- At the floor current the 1/20 pair gives DC hysteresis (76 mV at tt, 321 mV at ss_cold), because the delay inverters' output conductance at their switching point is far below the pair's transconductance. It fell to 11 mV at 1/40 and 0 at 1/80, which the ring does not tolerate. This is open.
- Larger stages with a high tail current fell into the even mode at ss_cold (p_k and p_k+4 nearly in phase). The kept stage reaches 1.03 ns at best at ss_cold, so the ring does not lock there yet.
- The preset replica is fed from the constant-gm reference, whose current falls to 0.7x at ss_cold and rises to 1.5x at ff_hot, while the ring needs the opposite. The open-loop LSB at the preset is +61 % at ss_cold and -35 % at ff_hot.
- A floor leg of 30 % of the typical nominal current already gave 824 ps at ff_hot, so the floor leg was cut to 1.8 um.
- The power-down current of the ring core was 36 to 46 uA while stages 1 to 3 were parked high through their reset devices, because stage 0's inputs then opposed its own state and current flowed through the shared tail nodes. Every ring node is now parked at VSS by an NMOS gated by enb, the resets of stages 1 to 3 are tied off, and the gate holds stage 0's reset off in power-down.
- Tail sources and switches twice as wide let the ring reach 806 ps at ss_cold, and diode loads the size of the pair, from the tail nodes to each output, removed the DC hysteresis at every corner and in every mismatch sample. That stage was taken out again. With the tails cut, the diode loads connect the high output of a stage to its low output through the floating tail node, so the ring does not freeze: phase 0 kept toggling for 2 ns after stop, the counter kept counting, and the calibration read low counts and searched the wrong way (LSB 64 ps at tt). A stage that is both free of hysteresis and freezes cleanly is open.
- The current needed at ss_cold is about five times that at tt, because the three-device stack at 1.08 V limits the stage, so no V->I places all three lock points with a good sensitivity.
- A floor reference of Vgs over R was flat over corners but oscillated, because its positive loop through the PMOS mirror is faster than its negative loop through the 71 kOhm resistor, and it did not settle within 50 ns of enable even with a MOS capacitor and a start-up kick. The floor stays on the constant-gm reference.
- The stop path cut the NMOS tails 85 ps before the PMOS tails, because runb came from an or2 cell with one more stage than run, and smp fired before the PMOS tails were off. In a scratch run of gate, ring, counter and latches at tt (not kept in the repository) both outputs of stage 3 stood near 0.9 V when smp rose, and the conversions at tt read 0.5 to 2.1 codes high. run and runb now come from one gate each, 18 ps apart, and smp follows runb. The conversions still read high after this change (0.6 to 2.0 codes at tt), so the drift was not their only cause, and the conversion offset is open.
- Conversions read high by up to 2 codes at tt and 5 codes at ff_hot. A scratch deck of gate, ring, counter and latches with vhold held at the ff_hot lock point (0.975 V), run through signoff sim at ff_hot and not kept in the repository, shows the cause: after each release the ring period starts at 679 ps and settles to 811 ps only over about eight periods, so the starve current overshoots after every re-arm. The calibration averages this start over 64 periods, the short conversions do not. The bias lines vbp and vbn carry no decoupling, and the tail switches turning on at re-arm are the likely kick, which is not yet verified. Decoupling vbp and vbn, or switching the tails on the rail side of the sources, is the next step and is open.

Stage with a tail per output
----------------------------

The stage was redrawn with a PMOS and an NMOS tail for each output, each steered between the stage and a dummy branch by run and runb, so no node that stop leaves floating joins the two outputs. The figures below come from scratch ring decks of the ring core with eight latches as load and vhold set through 1 kOhm (not kept in the repository), run at tt, ss_cold and ff_hot with the kit's corner libraries, and from `signoff sim signoff/tdc.toml stage` and `startup` on the schematic netlists.

- Always-on diode loads (P 0.6 um, N 0.3 um, from each output to its own tail node) with the pair at 1/8 removed the DC hysteresis at every corner and in 10 mismatch samples at every corner (0.25 mV, the sweep step). The ring fell into the even mode (p(k) equal to p(k+4), all stages static) at low currents: at ss_cold for vhold of 0.5 V and above, and at tt at the floor. The loads carry the whole tail current while the ring rests, so the high output sits one NMOS Vgs above the NMOS tail node (0.6 V at ss_cold at the floor, VDD 1.08 V) and the next stage barely switches. With 0.3 um and 0.15 um loads the startup deck counted 0 periods at every corner.
- Loads smaller than the pair kept the ring running but brought the latch back (pair 1.2/0.6 um with loads 0.6/0.3 um: 202 mV at ss_cold). Loads larger than the pair removed it but stopped the ring at the floor. A PMOS load alone gave 154 mV at ss_cold.
- Without loads, the tail per output alone removed the nominal hysteresis at every corner (0.25 mV), because the pair and the delay inverter of one output share that output's tail, so the pair only redistributes a current that the tail fixes. Mismatch brought it back (9.75 mV worst of 10 samples at tt, 67.75 mV at ss_cold), and the ring at the tt floor stopped after four periods in the startup deck.
- Gating each diode load with a device driven by the stage input, so a load conducts only around the switching point and draws no current at rest, kept the hysteresis at 0.25 mV at every corner and in all 10 samples at tt (stage deck), and let the outputs swing fully. With 24 um and 16 um steering switches the ring rests with its tail nodes at the rails, and after release the scratch ring deck at tt counted the first ten periods 765 ps short of ten settled periods (7.6 LSB), with the first period 11 % fast.
- Steering switches and tails of half that width cut the start offset to within 5 ps at the tt lock point and let the startup deck count 15 periods at ss_cold, but brought the hysteresis back (38.5 mV at tt, 222 mV at ss_cold), and neither a floor leg of twice the current nor larger loads removed it. The hysteresis follows the tail transistors' width, not their current.
- The kept stage has 24 um and 16 um tails, 12 um and 8 um steering switches and the pair at 1/10 of the delay inverter. Its hysteresis is 0.25 mV at every corner and in all 10 samples at tt (a pair at 1/8 gave 5.75 mV in one sample), and the scratch ring deck at tt counts the first ten periods within 19 ps of ten settled periods at vhold 0.7 V and 0.8 V, around the lock point. The startup deck counts 50 periods at tt and 86 at ff_hot and none at ss_cold, where the ring does not swing fully at the floor.
- Mirror diodes of 0.5 um and 0.75 um against tail fingers of 24 um and 16 um set the tail currents by narrow-width and DIBL effects as much as by the ratio. Diodes of one tail finger each made the mirrors exact but stopped the ring at the floor at every corner with the first loads, so the first mirrors were kept for now.
- The ring's period at the floor spreads far more over corners than the constant-gm current does. With the floor leg at 3 um the scratch ring deck gives 3.3 ns at ss_cold and 913 ps at tt, and already with 2.2 um it gave 489 ps at ff_hot, so the lock point of 800 ps lies below the floor at ff_hot and the ring cannot be slowed to it there. The floor needs a current that rises at ss_cold and falls at ff_hot, which is open.
- The tails and their steering switches are 24 um (P) and 16 um (N) at minimum length. Half that reached 874 ps at ss_cold at the top of the range, three times that 747 ps. A stage with its switches at half the tail width reaches 889 ps there (scratch ring deck, vhold 0), short of the 700 ps of the stage targets.
- With the kept stage the calibration locks at 100.7 ps at tt, but the conversions read 2.2 to 3.8 codes low there (offset of the fitted line -2.28 codes), +2.46 codes high at ss_cold and 3.8 codes low at ff_hot (tdc deck in one `.ci/run`). The gate's start and stop paths were sized for the first cut's release and coasting and are not yet balanced against the redrawn stage, which is open.
- At ff_hot the ring cannot be slowed to 800 ps (LSB 70.8 ps after calibration), so after the hold the warm-resume check finds a count outside 62 to 65 and recalibrates, and the hold deck gives no drift figure. It waits on the floor current.

Gate, bias and counter against the redrawn stage
------------------------------------------------

The notes below come from a scratch deck of gate, ring, counter and latches with vhold held at the tt lock point (0.773 V), run with the kit's tt libraries and not kept in the repository, unless they name a bench.

- The conversions read about 3 codes low at tt because vbp and vbn were kicked when the tails steered at stop and re-armed. vbp fell 74 mV at stop and still stood 48 mV high at the next start, 3 ns later. The first conversion after a long rest read +1.4 codes and the later ones -2.3 to -3.9 codes. Decoupling of 1 pF, 2 pF and 4 pF on each line cut the kick step by step, but with the first cut's V->I current the lines then settled too slowly within the 3 ns rest. The V->I, its degeneration, its power-down switch, the floor leg and the mirror diodes were scaled by four, so the diodes keep their ratio to the tails, and each line carries 4 pF of cap_cmim.
- run fell over about 600 ps because one nor2_2 drove the steering gates of all four stages (about 0.3 pF), so the ring coasted almost a full period after stop. run and runb now come from one nor2_2 through a buf_16 and an inv_16.
- A tap that freezes near its trip point let the Schmitt output flip up to 1 ns after smp. The ripple counter then settled after done, and the 10 ns conversions read 16 to 32 codes low. A sg13g2_dllrq_1 latch, transparent while smp is low, now passes the counter clock, so count, ck0 and the phase latches are one snapshot. The ring deck still reports such late toggles of the raw ck0 as freeze misses (3 of 8 stops at tt).
- With these three changes, and with the encoder and conversion set of that step, the tdc deck at tt (`signoff sim signoff/tdc.toml tdc --corner tt`, schematic netlists) locks at 100.01 ps in 881.2 ns and converts every interval within 0.631 codes; the 10 ns interval reads 0.009 codes off, and the line through the conversions has an offset of 0.466 codes and a gain of 0.995. The ring draws 0.980 mW while running (power deck at tt), up from 0.817 mW.
- The kit's models give a wide single finger a very different current from narrow fingers at minimum length (scratch operating-point decks of one tail and its mirror diode at each corner). A PMOS of 24 um in one finger carries 1.5 times the current of a 4 um one at tt and 0.5 times at ss, where 6 times is expected; an NMOS of 16 um in one finger carries 14 to 19 times that of a 2 um one, where 8 times is expected. This sets much of the corner spread of the floor and the top. With fingered tails (4 um P, 2 um N fingers) and one-finger mirror diodes at L 0.13 um, the scratch ring deck (ring, bias, gate and eight latches) brought 100 ps inside the range at tt (64.7 to 313 ps) and at ff_hot (45.7 to 119 ps) and reached 103.6 ps at the top at ss_cold, but the stage latched again (18.5 mV at tt, 209 mV at ss_cold, stage deck). A PMOS tail of one 4 um finger removed the latch (0.25 mV at tt and ff_hot, 0 at ss_cold) but slowed the ring (178 ps at the top at ss_cold, 145 ps with three times the V->I current, where 47.5 mV of hysteresis came back). The hysteresis follows the ratio of the PMOS to the NMOS tail current, and about 1/8 or less is needed at ss_cold. The fingered stage was not kept.
- Fingered tails with the 4 pF decoupling and the floor leg at 3 um did not start in the startup deck at any corner: at that low floor current the bias lines with their decoupling charged too slowly.
- An ss_cold tdc run of an earlier state of these changes stopped at 43 ns with a timestep too small, and its cause was not found. With the changes, and the encoder and conversion set of that step, the ss_cold run completes (`signoff sim signoff/tdc.toml tdc --corner ss_cold`: LSB 114.62 ps, preset 177.03 ps, lock 881.24 ns, worst error 2.6 codes, 10 ns interval +1.76 codes, offset of the line +2.24 codes, gain 0.998), and so does ff_hot (`--corner ff_hot`: LSB 73.52 ps, preset 67.16 ps, worst error 8.78 codes, 10 ns interval -1.02 codes, offset -2.29 codes, gain 0.995). Both LSBs stay outside 96 to 104 ps, because 800 ps still lies outside the stage's range at those corners.

Floor current
-------------

The figures below come from scratch copies of the startup deck, with the ring released at 700 ns or 1500 ns instead of 300 ns so that the bias has settled, and the floor leg's width changed in the bias netlist, run through `signoff sim signoff/tdc.toml startup --corner CORNER`; the copies are not kept in the repository.

- With the V->I and the diodes scaled by four and 4 pF on each bias line, the floor leg of 12 um charges the lines slowly at ss_cold: 300 ns after the supply ramp starts, at the release of the startup deck, vbn stands at 0.52 V and vbp at 1.0 V, and they settle to 0.54 V and 0.49 V only after about 500 ns. Even settled, the ring at the ss_cold floor runs a 22.5 ns period, two periods in 50 ns. The startup deck at tt counts 29 periods (51 before the scaling).
- Floor leg widths against the settled ring period: at ss_cold 12 um 22.5 ns, 24 um 1.64 ns (the swing then collapsed within 50 ns), 48 um 1.21 ns (39 periods in 50 ns); at ff_hot 12 um 586 ps, 6 um 643 ps, 3 um 876 ps, 2 um 1.09 ns (16 periods, then the ring stopped); at tt 3 um fewer than 12 periods in 50 ns and 2 um none. The stage deck keeps its hysteresis at 0.25 mV at tt and ff_hot and 0 at ss_cold with a 2 um leg.
- So the constant-gm floor would have to be about 16 times stronger at ss_cold than at ff_hot, where it is about half as strong. No width serves all three corners: 3 um or less would let the ring be slowed to 800 ps at ff_hot but stops it at tt, and 24 um or more would start it at ss_cold but make ff_hot faster still. The 12 um leg was kept, and a floor current that rises at ss_cold and falls at ff_hot is still open.

Count snapshot
--------------

The figures below come from a scratch copy of the ring deck (ring, bias, gate, counter and latches with their top-level loads) with 24 conversions 35 ps apart from 5.9 ns, vhold held at 62 % of VDD at tt (the lock point), 0 at ss_cold and VDD at ff_hot, run through `signoff sim` at each corner and not kept in the repository. Each conversion's code is formed from the count, ck0 and the latches as the encoder forms it.

- At ff_hot the tdc deck read the conversions from 6.35 to 6.38 ns 8 codes low. The ring then stops at position 6 and the encoder subtracts 8 because the sampled ck0 is still high. The sampled ck0 and the counter's clock lag tap 0 by 394 ps at tt, 622 ps at ss_cold and 282 ps at ff_hot (182, 283 and 134 ps of it in the Schmitt buffer, the rest in the hold latch), while the ring still moves for 480 ps (tt) to 665 ps (ss_cold) after stop, close to when smp rises (545 and 868 ps). So the held ck0 and the count show tap 0 two to four positions before the latched position, and the encoder's corrections (ck0 high with position 6 or 7, ck0 low with position 0 or 1) hold only for a lag under about two positions. The scratch deck shows the same miss at every corner: with the hold at smp, conversions that stop at position 6 read 8 codes low at tt (6.151 and 6.190 ns) and at ss_cold, and the tdc deck's set had no such conversion at tt. It now converts 6.17 and 6.20 ns for this case.
- Closing the hold one dlygate4sd3 after smp (440 ps at tt, 585 ps at ss_cold, 366 ps at ff_hot) let the held ck0 and the count show the frozen ring: every conversion over a whole period read within 1.3 codes of the interval at ff_hot, and the position-6 misses went at tt and ss_cold. But the last ck0 edge then reaches the counter up to 1 ns after stop, and a carry through four TSPC bits takes 800 ps at tt and 1.32 ns at ss_cold, so the logic read the count mid-ripple at done, 32 to 64 codes low.
- Clocking the counter through a gate (nor2b) instead of through the latch saved 210 to 370 ps, and done one dlygate4sd3 later (1.95 ns after stop at tt, 2.59 ns at ss_cold) let every carry from 7 to 8 settle. Done a further dlygate4sd1 later still left the carry from 15 to 16, through five bits, unsettled at ss_cold (three conversions near 13.55 ns read 0), and one conversion at tt read 8 low at the 15 to 16 edge. Done cannot move much later, since start falls 3 ns after stop in the decks and clears the counter. None of these was kept, and the count snapshot stays as it was: a later hold would need a counter whose carries settle well within done at every corner.
- The encoder was changed instead. The held ck0 lags the latched position by up to four positions and never leads it, since it lags tap 0 through the Schmitt buffer and the hold latch, so ck0 low with the ring in positions 0 to 3 means the count has not yet taken this period's wrap; the encoder now adds 8 there and never subtracts. Applied to the scratch deck's conversions with the hold at smp, every conversion over a whole period reads within 0.7 codes of the fitted line at tt, ss_cold and ff_hot. The tdc deck at tt (`signoff sim signoff/tdc.toml tdc --corner tt`, schematic netlists) then reads 6.17 and 6.20 ns 0.28 and 0.02 codes off, where the earlier rule read them 7.72 and 8.02 codes low, and the 3 ps steps across the count edge (6.336 to 6.348 ns) within 0.56 codes; the worst error is 0.626 codes.

Preset settling
---------------

The figures below come from the tdc deck at each corner (`signoff sim signoff/tdc.toml tdc --corner CORNER`) and from a scratch copy of it cut at 260 ns, with vpre and pre saved, run the same way and not kept in the repository.

- vhold was still rising at the end of the preset at every corner: 21 mV over the last two reference cycles at tt (preset_settle_mv), with a fitted time constant of 22 to 25 ns at tt, 14 to 16 ns at ff_hot and 20 to 43 ns at ss_cold, against the 10 ns that the preset needs to settle within 5 % of the search's reach.
- A replica of twice the width and current (M21 64 um, R3 32 um wide, M22 320 um, M23 and M24 20 um) cut the time constant at tt only to 18 to 21 ns and moved the preset point by 35 mV. The scratch deck shows why: vhold trails vpre by 27 mV while it charges at 3 mV/ns, so the hold's two T-switches in series (about 0.9 kOhm) carry half the time constant, and the replica's own conductance at its weak-inversion current the other half. The change was not kept. Faster settling needs wider T-switches, whose leakage counts against hold_drift, or a buffer that drives vhold to vpre, which is open.
- The incomplete settling does not stop the lock at tt, where the preset gives 100.9 ps open-loop and the search moves vhold by 10 mV from 755 mV to 745 mV.

Block crossings
---------------

These figures come from `make crossings`, the stage, startup, cpbuf, ring and hold benches run once at each crossing through signoff/crossings/tdc.toml on the schematic netlists. No block was changed for them.

- The stage bench shows 12.5 mV of hysteresis at ss_hot (ss, 1.08 V, 85 C) and 15 mV at ss_bcs (ss, 1.08 V, -20 C, passives bcs), where ss_cold shows none. ss_bcs differs from ss_cold only in its passives, and a DC sweep does not see the capacitors, so the change comes through the bias resistors and the floor current they set. At the balanced input the stage bench draws 71.9 uA from VDD at ss_cold, 85.2 uA at ss_bcs and 106.6 uA at ss_hot (operating points of scratch copies of the bench's decks), so the hysteresis comes with a higher floor current, not a lower one. The cause is not analysed further and the rows are open.
- The startup bench counts no periods at ss_hot or ss_bcs. Phase 0 stays at VDD after release, for 55 ns at ss_hot and for the whole 60 ns at ss_bcs, as at ss_cold.
- The ring deck reaches 100 ps only at ff_hot_low, and there with a slope of 0.059 %/mV at the lock point. At the slow crossings the top of the range gives 103.8 and 104.4 ps, at ff_cold and ff_wcs the floor gives 90.5 and 77.6 ps. This is the range problem of the corners, which the crossings make no smaller.
- In the hold bench at ff_cold, ff_hot_low and ff_wcs the ring makes no edge while the logic checks the held voltage after the 20 us power-down, and phase 0 stays near VDD. At ff_hot_low the loop had locked at 99.8 ps and vhold had moved only 1.5 mV, so the resume recalibrated for this reason alone. The hold deck at ff_hot shows the same, a lock at 73.6 ps and no ring edge during the check. The deck saves no node of the bias or the gate, and the cause is open.
- At ss_bcs ngspice stopped the hold run with 'Timestep too small' at 0.880 us, during the calibration. A scratch run with reltol 1e-4 in place of 2e-4 ran to the end, locked at 105.9 ps and recalibrated at the resume. The crossings keep the sign-off's options, so `make crossings` still fails on that run.

Ring core layout
----------------

The core (stages, parking devices, taps, Schmitt buffers and the starve mirror) is drawn by layout/core.tcl. The figures below come from `signoff sim` at tt on the schematic netlists before and after each change, and from `signoff extract signoff/ring.toml core` and `signoff sim signoff/ring.toml startup --corner tt` on the extracted core.

- Fingering the wide devices moved the stage. With the tails, steering switches, diode loads and delay inverters split into 2 um and 3 um fingers (ng 2 to 8) and the mirror diodes into 0.5 um and 2 um fingers, the stage deck's hysteresis rose from 0.25 mV to 9 mV at tt and 164 mV at ss_cold (0.25 mV at ff_hot), and its worst mismatch sample at tt from 0.25 mV to 16.5 mV. The ring deck's range at tt moved from 64.4 to 125.2 ps to 59.4 to 132.7 ps (lock at vhold 771 mV instead of 746 mV, S 0.277 instead of 0.144 %/mV). The PSP model takes ng as the number of fingers and applies its narrow-width terms to w/ng, so a fingered device is a different device, and the extracted netlist has one device per finger anyway. The fingers of the stage alone gave 3 mV at tt and 165.5 mV at ss_cold, those of the mirror alone 0.25 mV and 0.5 mV. Wider fingers (6 um and 4 um tails, 1 um mirror diodes) gave 11 mV at tt, so the hysteresis sits on an edge that a few percent of tail current crosses. The schematic keeps single fingers, so no_latch is still judged on the device that the stage was sized with, and LVS matches the drawn fingers to it after merging parallel devices. The extracted core carries the drawn fingers, which is one more reason why the tdc configuration does not simulate it yet.
- The first phase bus, eight tracks at 0.5 um pitch with each phase beside its complement, loaded every phase with 98 fF, of which 35 fF to its complement. The startup deck saw a 9.4 ns period at the floor at tt (6 rises in 60 ns). Putting the tracks in tap order, so a phase runs beside its neighbours and never its complement, and a 1 um pitch gave 62 fF and 9 periods. A 2 um pitch, and quiet tracks (run, runb, the reset line) between the output, cross and input tracks in each stage's channel, gave 56.8 fF per phase, equal within 0.2 fF over the eight phases, and 10 periods.
- The estimated wire load of 2 fF per output is far from the drawn 57 fF. The startup deck counts 10 periods at tt on the extracted core against 29 on the schematic, and the ring deck's range at tt no longer reaches 100 ps (173 to 512 ps on the extracted core against 55 to 120 ps on the schematic, ring deck at tt). A bus of a quarter of the length needs a narrower stage, which is open.
- KLayout found 114 Metal1 area errors (M1.d, 0.09 um2) on the via pads of 0.3 um and 0.6 um devices, whose contact strip and pad together cover only 0.078 um2. Each strip with a via now grows 0.36 um away from its gate row. A single-terminal track (en in the mirror) broke the Metal3 area rule (M3.d) until it was run on to the enb column.
- signoff's LVS refused labels that sat in the top cell over metal drawn only in a subcell ("no label on a drawn shape of the top cell"). Every port label now has its own small pad in the top cell.

Eight calibration steps
-----------------------

The search now runs eight steps from W = 8 (112 reference cycles), as the preset within 15 % would allow. The figures come from the tdc deck (`signoff sim signoff/tdc.toml tdc --corner CORNER`, schematic netlists, before the latch was redrawn).

- At tt the lock takes 714.8 ns and the LSB is 100.14 ps (99.97 ps with nine steps), with the 10 ns interval 0.14 codes off and the worst conversion 0.65 codes off. The conversions now start at 1000 ns instead of 1200 ns, which shortens every long run by 200 ns of running ring.
- At ss_cold the LSB after calibration is 127.6 ps, against 114.6 ps with nine steps from W = 16. The preset lands at 177 ps there, and the shorter search moves vhold only from 459 mV to 345 mV. The row was missed with both searches, because the ring reaches only about 108 ps at the top of its range, and the eight steps were kept for the shorter lock. At ff_hot the LSB stays 73.5 ps, at the floor of the range.

Stage mismatch at ss_cold
-------------------------

- The stage deck over ten mismatch samples at ss_cold (`signoff sim signoff/tdc.toml stage --corner tt,ss_cold,ff_hot`, which draws the samples at each listed corner) gives up to 90.5 mV of hysteresis, 4 samples above 5 mV, where tt and ff_hot stay at 0.25 mV in all ten. The row no_latch_mismatch is judged at tt only and is met, but the stage's margin against latching at ss_cold is small under mismatch.

Latch current in power-down
---------------------------

- The first `.ci/run` with the redrawn latch read 813.6 uA of power-down current at tt (power deck, limit 200 nA), against 78.3 nA just before the latch was merged (`signoff sim signoff/tdc.toml power --corner tt`). smp followed runb, which is high in power-down, so all eight latches sat in evaluation with their inputs parked at VDD, and each input pair's tail drew about 100 uA through the side of the core that had gone high. The latch deck did not show it, because it measures decisions, not supply current.
- smp now comes from an and2 of runb and en in the gate, so the latches are equalized with their tails off in power-down. A latch still draws that current while smp is high after each stop (about 3 ns per conversion, 6.4 ns per calibration measurement), which the run_power row does not see, since its window lies inside a conversion. The redrawn latch cuts its pairs once it has decided (see Logic, latch and counter).
- The power deck now also converts once on each rising edge of ref for ten reference cycles from 1031.2 ns (intervals of 0.62 to 1.29 ns, each held 3 ns after stop) and prints conversion_mw, the average power over those cycles. It reads 2.79 mW at tt against 0.983 mW of run_mw (`signoff sim signoff/tdc.toml power --corner tt`), so converting costs far more than running. A scratch copy of that deck with the blocks on separate supply sources puts 1.99 mA in the ring, 0.21 mA in the gate, 0.12 mA in all eight latches and 0.013 mA in the counter. While the ring is stopped every tail flows into its dummy branch, and the ring draws 3.45 mA, against 0.74 mA running and 0.48 mA at rest, for the 3 ns that each conversion stays stopped.

Conversion offset after the merges
----------------------------------

- The 10 ns interval at tt read +0.14 codes with eight steps (tdc deck, before the latch was redrawn), +0.087 codes with the redrawn latch, and +0.68 codes in the next `.ci/run`, after the core became its own cell. That change dropped the 1 fF wire estimates on the stages' tail nodes and the 2 fF on the dummy Schmitt outputs, since LVS refuses estimates inside a drawn cell and the ring level only carries those of the core's ports. The cause of the 0.6 code step is not verified. The row stays met at tt (within 1 code) and the worst conversion there is 0.80 codes.

Search with a one-sided pump mismatch
-------------------------------------

- With eight steps, the logic testbench around the model ended 2 of its 36 cold locks with one pump current 10 % strong outside the largest last step, at 0.30 ps/mV: 100.867 ps and 99.128 ps against a last step of 0.845 ps. A strong half-cycle step just before the last can overshoot by 2.2 nominal last steps, and the last step takes back only one. The locks with the currents split 5 % either side all landed within it. A scratch calculation of the search over presets from 80 to 120 ps, slopes of 0.15 to 0.30 ps/mV and one current 10 % strong in either direction (not kept) gave a worst error of 1.18 last steps for the eight steps, 1.45 with the seventh step at half current, 1.55 with a second W = 1, and 1.00 with a ninth step at half current. The calibration now runs nine steps, the last two at half current, and locks in 123 reference cycles, still before the first conversion at 1000 ns in the long decks.

Reset of the count extension
----------------------------

- In the reset test, with every register of the logic unknown and the ring resting, up and dn were unknown during the first pulse. The extension's asynchronous clear, rst or not en, was already high at power-up, so en falling gave it no edge and it stayed unknown through the first measurement. The clear is now released during the two cycles of the enable synchroniser, while the ring rests, so en_sync rising clears it. In silicon the clear acts as a level, so this showed only in simulation.

Model
-----

- The model first took tap 0's Schmitt output as rising count_frac after every whole period, the release included, so a conversion stopped within the first 0.2 period read ck0 low at position 0 and gained 8 codes. The code-density run showed codes 0 and 1 nearly empty and codes 8 and 9 at 1.4 to 1.7 times their share. Tap 0 is high from the reset on, so its first rising edge is the wrap into the second period.
- Taking the start latency of the phases deck (start buffer, gate and release, 417 ps at tt) as the model's conversion offset put every short conversion ahead of the ring's phase 0, and the model read positions 4 to 7 there. The block runs time the release but neither path of the gate, so the model takes the two paths as equal apart from the external stop path's half LSB, and its offset is what the first periods gain. The tdc deck's line through the conversions remains the measured offset.
- A ramp of 64 conversions per LSB left the nominal sample's DNL at exactly 0, or at 1/64 where the ramp fell differently, since each code's count is exact within one conversion. 256 conversions per LSB resolve 0.004 LSB, and the nominal ring at tt gives 0.0078 LSB.
- When the band entered the parameter file, the model's loader reused the name of a real variable for the band index, an integer, and the tap lines then read every fall fraction into it, so each tap's fall fell to 0. The latches held a high window of up to a whole period, the encoder saw patterns of five and six ones, and the code-density run of `.ci/run` on commit a6e4268 gave a DNL of 3.16 LSB and an INL of 2.45 LSB in every sample, with codes 5 to 7 of each period empty and code 4 taking their hits. The tap line now reads into a real variable and stops the run unless it gives all three values. The nominal sample at tt reads a DNL of 0.0039 LSB again (parameters of `signoff sim signoff/tdc.toml linearity --corner tt --samples 0`, model rerun after the fix).
- The pump deck first enabled the pump 18 ns before its first up slot and read no up current there, because the pump's PMOS mirror takes tens of ns to settle after cpen rises. The calibration enables the pump with the preset, eight cycles before the first pulse, so the deck now runs the pump from its operating point and holds each state for 20 ns, and the half-current setting for 60 ns before its pulses.

Reference gate
--------------

- With the reference stopped at ready by a three-input NAND whose first input took ref, the tdc, power and model benches at tt stopped with a time step too small at 30.8 ns, during the supply ramp, in `.ci/run`, while ss_cold and ff_hot ran. The same deck converged with ref on the gate's third input (scratch copy of the tdc deck cut to 80 ns, `signoff sim signoff/tdc.toml tdc --corner tt`), and so did the two-input gate it replaced. ref now drives the third input. With ref on the third input, the hold deck at ff_hot stopped the same way at 0.183 us, during the calibration, in the next `.ci/run`. A copy of the deck cut to 300 ns ran through with a largest time step of 1 ns instead of 2 ns, and so did one at reltol 1e-4 (`signoff sim signoff/tdc.toml hold --corner ff_hot`), so the hold deck now steps by at most 1 ns.

Stage on fingered devices with a band
-------------------------------------

We tried a stage drawn entirely in fingers the kit's model describes, with each tail split into groups of 1, 4 and 3 fingers that band[1:0] parks at their gates (8, 4 and 1 fingers enabled), and a starve mirror whose diodes are one finger of the tails. The attempts ran on scratch copies outside the project (ring free runs with the real bias, and `signoff sim signoff/tdc.toml stage` and `startup` on copies of the project); the stage in the project is still the single-finger one.

- Tails of 4 um by 0.13 um with two-finger steering switches reached only 898 ps of period at the top at ss_cold, limited by the stack. Eight-finger switches brought it to 773 ps, smaller reset devices to 738 ps, and tails of 8 um by 0.26 um to 700 ps. The wire estimates of 5 fF and 10 fF were in place.
- With the smaller reset devices the ring started in its common-mode state (both outputs of stage 0 near 1.04 V), because the reset could not beat a strong tail. Holding stage 0's tails on the dummy side while rst is high, through a per-stage steering driver, cured it at every current.
- With a floor leg of two reference fingers, the bands spanned 670 to 1670 ps at ss_cold (band 00), 494 to 1009 ps at tt (band 01) and 457 to 1408 ps at ff_hot (band 11), so the range targets were met, but the floor of band 00 at tt sat at 758 ps, too close to 800 ps for the count thresholds to tell apart.
- The stage latched at the floor current at ss_cold: 125 to 185 mV with a pair of 0.4 um by 0.2 um, 119 mV at the smallest width, 14 to 92 mV with pair lengths of 0.5 to 1 um or delay inverters two to six times wider, and 0.25 mV only with a pair of 0.15 um by 2 um, which no longer kept the ring differential (no oscillation at the floors, no start-up at ss_cold). Without the pair there was no hysteresis at all. Each output's tail current goes to the output whichever device on the tail node conducts, so the pair can carry the whole tail of the other side at the floor, and loads between the tail node and the output add no conductance there.
- The next attempt must give the pair a current it cannot exceed at the floor, or a load to a fixed node, before the band and the preset can be closed on fingers.

A second series of attempts ran on scratch decks outside the project: the DC hysteresis sweep of the stage deck (one stage loaded by the next, step 0.5 mV) at the floor (vhold at VDD) with the real bias, and ring free runs with the real bias, the 5 fF and 10 fF wire estimates and stage 0's tails steered off during reset. The tails were 8 fingers of 8 um by 0.26 um (PMOS) and 4 um by 0.26 um (NMOS).

- A run-gated transmission gate of 0.15 um by 1 um between the two outputs removed the hysteresis (0.5 mV, the sweep step, at ss_cold, tt and ff_hot in the strongest and weakest band; 40 to 52 mV at ss_cold with 2 um of length), but the ring then settled in its common-mode state at the floor at tt, both outputs of stage 0 at 0.17 V. A conductance between the outputs lowers only the differential gain, so the eight-inverter common-mode loop wins.
- With the shared-tail pair, NMOS tails 1.5 to 8 times the PMOS tails left 149 to 207 mV at ss_cold. At 1.08 V and -20 C both delay devices are below threshold with their gates at mid-rail, so a pair whose gates swing rail to rail holds the stage there.
- The pair on tails of its own, at 1/128 to 1/8 of the delay tail: 0.5 to 1 mV up to 1/16, 8 mV at 1/11 and 12 mV at 1/8 at ss_cold. Up to 1/16 the ring settled in common mode at the tt floor, while at 1/11 and 1/8 it ran (80 and 96 ps of LSB). A pair current below the tail's cannot lift an output that the delay inverter pulls low with its whole tail, so the common-mode state stays stable.
- Common-mode stacks were added next: two series devices gated by both outputs, fed from each output's tail node, so that they conduct only while both outputs sit on the same side. With the pair on its own tails at 1/16, no diode loads, no hold switches, 0.35 um stacks, and NMOS tails of 6 fingers against 8 PMOS fingers, the hysteresis was 0.5 to 1 mV at ss_cold. The LSB ran from 86.6 ps at the top to 214 ps at the floor at ss_cold (strongest band), and from 55.8 to 97 ps at tt. A band made by switching the starve mirror's diode fingers (1, 2 and 8) left the top almost unchanged, since the stack limits it there. In the weakest band the ring stopped below about 490 uA at tt and 1.1 mA at ff_hot, with the outputs of stage 1 settling near mid-rail in reset, so ff_hot reached only 75 ps at the floor of the middle band. Asymmetric stacks, on one output only, did not restart the weakest band at ff_hot either.
- Still untried: a band made of tail finger groups, with the pair's own tails in the same groups, on the stage with common-mode stacks; and a common-mode breaker that cannot settle both outputs at mid-rail.


Stage hysteresis at the held voltages
-------------------------------------

The stage deck now also holds vhold every 50 mV from 0.2 V to the supply (`signoff sim signoff/tdc.toml stage --corner CORNER`, schematic netlists). The attempts below ran in scratch copies of the project with edited stage netlists, through `signoff sim` with the stage deck (then every 25 mV or 100 mV of vhold), the ring, startup and tdc decks, and are not kept.

- The stage latches at the starve currents where the calibration works: 9 to 10 mV at tt with vhold from 0.2 V to 0.7 V (none from 0.8 V up, and 2.5 to 19 mV over ten samples), 154 mV at ss_cold at 0.5 V and over 100 mV from 0.6 V down (132 to 174 mV in all ten samples), none at ff_hot. At the floor current the tails limit the stage, and it does not latch there. Above it the tails sit in triode at the switching point (an operating point at ss_cold with vhold at 0.5 V puts 7 mV across the PMOS tail at 5.3 uA), so they fix no current. The pair, with its gates at the rails, then holds a state against delay inverters whose inputs sit at mid-rail, where at ss_cold a 4 um PMOS carries only 4.7 uA. The gated loads cannot take that current, since their gates sit at mid-rail too.
- The smallest pair, 0.15 um of both types, still left 100 mV at ss_cold.
- With the pair's sources moved onto the gated loads' nodes, so the pair conducts only while its own input does, the hysteresis went at every corner, but the ring deck found no point where the ring ran. It settled in the common-mode state, p(k) equal to p(k+4), because the pair no longer drew on the tail while the delay inverter was off.
- With the pair replaced by devices gated by the other output in series with the diode loads, which conduct only while both outputs sit on one side, the hysteresis went too and the ring again settled in the common-mode state. Stage 0's reset against the tail current left op0 at 0.6 V at 30 % of VDD at tt, and the next stage passed that level on instead of regenerating it, as the present pair does.
- Always-on diode loads from each output to its own tail nodes in place of the gated ones (P 0.6 um and N 0.3 um, down to 0.3 um and 0.15 um) removed the hysteresis at every held voltage and corner and moved ss_cold's top from 107.9 ps to 94 ps, but they carry the tail current through every settled half-period. The high output sat at 0.91 V at the tt lock point (1.12 V before), the skew rose to 30 to 35 ps, the start offset to 0.34 to 0.68 LSB, and the floor at ff_hot fell from 74.6 ps to 57 to 58 ps. The tdc deck at tt read the 10 ns interval 1.10 codes low and the worst conversion 1.30 codes off (0.25 and 0.66 on the present stage). A smaller floor leg stopped that ring at ff_hot instead of slowing it.
- Keeping the gated loads and adding always-on diode loads of the smallest width, 0.15 um by 0.2 um, removed the hysteresis at every held voltage at every corner, in all ten samples at tt and within 1.5 mV in all ten at ss_cold, and left the ring deck close to the present stage (tt lock at 770.9 mV with 0.130 %/mV, start offset 0.173 LSB, skew 19 ps; ss_cold top 107.6 ps; ff_hot floor 68.9 ps). But from power-up at the tt floor the startup deck found the ring in the common-mode state, because at that current every device runs in weak inversion, where a diode's conductance at the tail current matches the delay inverter's transconductance whatever its width. The tdc deck read the 10 ns interval -0.81 codes off at tt, against +0.25 on the present stage, and -1.27 codes at ff_hot, against -1.28. With the P loads alone the ring started (32 periods) but ss_cold kept about 100 mV; with the N loads alone ss_cold kept 23 mV.
- Fed through limiters on vbp and vbn at a sixteenth of the tail, the same loads let the ring start at the tt floor (19 periods) but left 42 to 55 mV at ss_cold with vhold at 0.5 V and 0.6 V. Limiters of an eighth or a quarter, and long-channel limiters of 0.5 um and 1 um, cleared ss_cold and kept the ring from starting at the tt floor.
- A second series limited the pair instead of loading the outputs: a device in series with each pair half, between it and its own tail node (stage deck at ss_cold with ten samples, startup deck at tt, scratch copies as above). Limiters on vbp and vbn of 2 um and 1.2 um, and of 1 um and 0.6 um, left 96 mV and 60 mV at ss_cold; of 0.3 um and 0.2 um, 1 mV nominal but 0.5 to 7.5 mV over the samples, and the ring did not start at the tt floor; of 0.15 um by 0.5 um, no hysteresis at any corner, and no start at tt or ff_hot.
- Limiters with their gates at the rails, so that they cap the pair at a fixed current: with P 0.15 um by 0.13 um and N by 0.26 um the ring started (30 periods) but ss_cold kept 50 mV; at 0.18 um and 0.36 um, 26 periods and 32 mV; at 0.25 um and 0.5 um, 25 periods and 17 mV (2 to 23 mV over the samples); at 0.35 um and 0.7 um, 3 mV nominal and up to 9 mV over the samples, and no start; at 0.5 um and 1 um, no hysteresis at ss_cold in any sample, and no start; longer ones (up to 4 um and 8 um) did not start either, and at 1 um and 2 um one sample did not simulate. Limiting one half only, the other behind a 4 um device with its gate at the rail: the N half at 0.15 um by 0.5, 1 or 2 um left 107, 83 and 57 mV at ss_cold (it started only at 0.5 um, 32 periods); the P half at 0.15 um by 1 um left 14 mV (1 to 30.5 mV over the samples) and started with 14 periods.
- Two limiters in parallel per pair half, gated by the stage's two inputs, so that the pair draws on the tail while either input sits at a rail and only weakly with both at mid-rail: no hysteresis at any held voltage at ss_cold in all ten samples with P limiters from 0.2 um to 1 um, nor at tt and ff_hot with those of 1 um, but no start at tt with any of them nor at ff_hot with those of 1 um, and the ring deck at tt found the ring running at fewer than two sweep points.
- The start fails at the release from reset, not in the running ring. A deck with every stage output saved (startup deck at tt) shows why: stage 0 is reset against its own tail currents, so during reset its rising output's P tail node sags to 0.57 V and its falling output's N tail node rises to 0.41 V. At release the falling output drops in about 0.5 ns while the rising one follows its tail node up over about 2 ns, so the two single-ended chains run apart and only the pair, at its full current, pulls the slow one along. On the present stage the second stage's rising output still turned back from 0.37 V to 0.09 V before it recovered. In the two limited stages whose outputs were saved (rail-gated limiters of 1 um and 2 um, input-gated ones of 1 um) the fast chain went round first and the ring settled in the common-mode state. At ss_cold the same node sits at 0.44 V in reset, the delay PMOS barely conducts, and in the deck's 60 ns after release stage 0's rising output never leaves 0 V while the other stages' high outputs sit at 0.64 V, which adds a cause to the ring_startup miss there.
- So the pair must carry the full tail current at release, from the floor up, and must carry less than a delay inverter with its input at mid-rail when the search holds the tails in triode; at ss_cold those two overlap. Steering stage 0's tails into their dummy branches for the length of the reset, as a check of the first need (a behavioural source in a scratch core), left its P tail node at 0.29 V rather than at its running level, and neither the fixed limiters of 0.5 um and 1 um nor the input-gated ones started at tt, nor the present stage at ss_cold; a release from the running tail levels, as the ring's plan asks of the tail nodes in reset, was not tried. The stage is unchanged, and the rows no_latch_span and no_latch_span_mismatch stay in the pending list.
