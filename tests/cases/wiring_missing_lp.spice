* wiring case: LP is missing, as in a layout that left the latch node out
.subckt comparator INP INN STR1 STR2 CALP CALN QP QN VDD VSS
X0 ln lp tip VSS sky130_fd_pr__nfet_01v8 ad=0.42 pd=3.28 as=0.87 ps=6.58 w=3 l=0.15
Cw1 tail tip 2.0e-15
Cw2 tip VSS 1.0e-15
Cw3 tin tail 2.0e-15
Cw4 ln VSS 1.5e-15
Cw5 QP VDD 0.8e-15
Cw6 QN VDD 0.8e-15
Cw7 STR1 VSS 1.2e-15
Cw8 STR2 VSS 1.3e-15
Cw9 ln VSS 0.2e-15
.ends comparator
