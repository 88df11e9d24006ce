* Bit k+1 toggles on the rising edge of qb of bit k, so the count goes up.
* A low-active latch passes ck to the ripple only while hold (smp) is low. A tap frozen near its trip
* point can let ck flip up to 1 ns after smp; held here, count, ck0 and the phase latches are one
* snapshot and the ripple has settled before done.
.subckt counter ck hold clr ckq q0 q1 q2 q3 q4 VDD VSS
xhold ckq ck hold VDD VDD VSS sg13g2_dllrq_1
xb0 ckq clr q0 qb0 VDD VSS tspc
xb1 qb0 clr q1 qb1 VDD VSS tspc
xb2 qb1 clr q2 qb2 VDD VSS tspc
xb3 qb2 clr q3 qb3 VDD VSS tspc
xb4 qb3 clr q4 qb4 VDD VSS tspc
.ends
