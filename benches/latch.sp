latch: resolution time of the phase latch from 0.2 VDD to 0.8 VDD common mode, and its current once decided

.include ../build/netlist/latch.spice
.include sg13g2_stdcell.spice

.param diff=20m
.param rsource=10k

* SUPPLY
vdd vdd 0 {vdd}

* CLOCK AS IN THE GATE
* smp comes from a buf_8 with 10 fF of wire and also drives the counter's hold latch and five nand2.
* The last judged edge follows 11.5 ns of tracking, as long as a conversion keeps smp low.
vclksrc clksrc 0 pwl(0 0 1n 0 1.05n {vdd} 2.5n {vdd} 2.55n 0 4n 0 4.05n {vdd} 5.5n {vdd} 5.55n 0
+ 7n 0 7.05n {vdd} 8.5n {vdd} 8.55n 0 20n 0 20.05n {vdd} 21.5n {vdd} 21.55n 0 23n 0 23.05n {vdd})
xclk clk clksrc vdd 0 sg13g2_buf_8
cwire clk 0 10f
xhold hq vdd clk vdd vdd 0 sg13g2_dllrq_1
xsmp0 s0 clk vdd vdd 0 sg13g2_nand2_1
xsmp1 s1 clk vdd vdd 0 sg13g2_nand2_1
xsmp2 s2 clk vdd vdd 0 sg13g2_nand2_1
xsmp3 s3 clk vdd vdd 0 sg13g2_nand2_1
xsmp4 s4 clk vdd vdd 0 sg13g2_nand2_1

* INPUT SIGN
* The sign flips while clk is low, so every latch toggles at each clk edge that is judged.
vsign sign 0 pwl(0 1 2.7n 1 2.75n -1 5.7n -1 5.75n 1 8.7n 1 8.75n -1)

* PHASE PAIRS
* Each pair of nodes feeds two latches with d and db swapped, as phases k and k+4 do in the ring.
* rsource is about the large-signal resistance of a tap output at ss_cold (62 uA at 0.54 V).
* Each latch has its own supply source, so its current can be told from the clock and load cells.
.subckt pair sign p n qa qb clk VDD VSS cm=0.5
bp ps VSS v={cm*vdd} + v(sign)*{diff/2}
bn ns VSS v={cm*vdd} - v(sign)*{diff/2}
rp ps p {rsource}
rn ns n {rsource}
va VDD vdda 0
vb VDD vddb 0
xa p n clk qa vdda VSS latch
xb n p clk qb vddb VSS latch
xla qab qa VDD VSS sg13g2_inv_1
xlb qbb qb VDD VSS sg13g2_inv_1
.ends pair

xp20 sign p20 n20 q20a q20b clk vdd 0 pair cm=0.2
xp35 sign p35 n35 q35a q35b clk vdd 0 pair cm=0.35
xp50 sign p50 n50 q50a q50b clk vdd 0 pair cm=0.5
xp80 sign p80 n80 q80a q80b clk vdd 0 pair cm=0.8

* INPUT CAPACITANCE
* A latch held in its tracking phase sees the full swing of a running phase on d and the opposite
* swing on db. The charge drawn from vcin over the swing, divided by vdd, is its load.
vcin cinsrc 0 pwl(0 0 14n 0 15n {vdd})
vcinb cinbsrc 0 pwl(0 {vdd} 14n {vdd} 15n 0)
xcin cinsrc cinbsrc 0 cinq vdd 0 latch

.csparam supply={vdd}
.save v(clk) v(q20a) v(q20b) v(q35a) v(q35b) v(q50a) v(q50b) v(q80a) v(q80b) i(vcin)
.save i(v.xp20.va) i(v.xp20.vb) i(v.xp35.va) i(v.xp35.vb) i(v.xp50.va) i(v.xp50.vb) i(v.xp80.va) i(v.xp80.vb)

.control
set num_threads=1
tran 2p 23.3n 0 5p
let half = supply / 2

* RESOLUTION
* Clk edges 2 to 4 are judged for each of the eight latches. Latch a of a pair sees d below db at
* edges 2 and 4, latch b the opposite. A case resolves when q crosses half the supply the right
* way after clk rises and stays on that side until the next clk edge.
let slowest = 0
let unresolved = 0
let edge = 2
while edge le 4
  let next = edge + 1
  meas tran clk_rise when v(clk)=$&half rise=$&edge > /dev/null
  meas tran next_rise when v(clk)=$&half rise=$&next > /dev/null
  let falls_a = (edge eq 2) or (edge eq 4)
  let count = 0
  foreach name q20a q35a q50a q80a q20b q35b q50b q80b
    let falling = falls_a
    if count ge 4
      let falling = 1 - falls_a
    end
    let count = count + 1
    let sense = 1 - 2 * falling
    let right = (v($name) - half) * sense
    let window = (time gt clk_rise) and (time lt next_rise)
    let before = (time le clk_rise) and (time gt clk_rise - 20p)
    let late = window and (right gt 0)
    if vecmax(before * (right gt 0)) gt 0
      echo "$name already stood on the new side at clk edge $&edge"
      let unresolved = unresolved + 1
    else
      if vecmax(late) eq 0
        echo "$name does not resolve at clk edge $&edge"
        let unresolved = unresolved + 1
      else
        let crossing = 0
        if falling
          meas tran crossing when v($name)=$&half fall=1 td=$&clk_rise > /dev/null
        else
          meas tran crossing when v($name)=$&half rise=1 td=$&clk_rise > /dev/null
        end
        let undone = window and (time gt crossing + 5p) and (right le 0)
        if crossing le clk_rise or crossing ge next_rise or vecmax(undone) gt 0
          echo "$name does not hold after clk edge $&edge"
          let unresolved = unresolved + 1
        else
          let wait_ns = (crossing - clk_rise) * 1e9
          echo "$name resolves at clk edge $&edge in $&wait_ns ns"
          if wait_ns gt slowest
            let slowest = wait_ns
          end
        end
      end
    end
  end
  let edge = edge + 1
end

* EVALUATE CURRENT
* Supply current of each latch from 1 ns after clk rises until clk starts to fall, when every case
* has decided. The largest average over the eight latches and clk edges 2 to 4 is given.
let high = 0.95 * supply
let evaluate = 0
let edge = 2
while edge le 4
  meas tran clk_rise when v(clk)=$&half rise=$&edge > /dev/null
  meas tran clk_fall when v(clk)=$&high fall=$&edge > /dev/null
  let from = clk_rise + 1e-9
  foreach source v.xp20.va v.xp20.vb v.xp35.va v.xp35.vb v.xp50.va v.xp50.vb v.xp80.va v.xp80.vb
    meas tran current avg i($source) from=$&from to=$&clk_fall > /dev/null
    if current gt evaluate
      let evaluate = current
    end
  end
  let edge = edge + 1
end
let evaluate_ua = evaluate * 1e6

* INPUT CAPACITANCE
meas tran charge integ i(vcin) from=13.9n to=15.4n > /dev/null
let cin_ff = -charge / supply * 1e15

* slowest_ns is left out while any case is unresolved, so its row fails instead of judging the
* cases that did resolve.
print unresolved
if unresolved eq 0
  let slowest_ns = slowest
  print slowest_ns
else
  echo "slowest_ns is not given while a case is unresolved"
end
print cin_ff
print evaluate_ua
.endc

.end
