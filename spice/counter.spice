* Bit k+1 toggles on the rising edge of qb of bit k, so the count goes up.
.subckt counter ck clr q0 q1 q2 q3 q4 VDD VSS
xb0 ck clr q0 qb0 VDD VSS tspc
xb1 qb0 clr q1 qb1 VDD VSS tspc
xb2 qb1 clr q2 qb2 VDD VSS tspc
xb3 qb2 clr q3 qb3 VDD VSS tspc
xb4 qb3 clr q4 qb4 VDD VSS tspc
.ends
