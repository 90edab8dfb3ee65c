* wiring case: top cell with the comparator's inner nets prefixed xc_, and TIP just past the goal
.subckt comparator_top INP INN STR1 STR2 CALP CALN QP QN VDD VSS
X0 xc_ln xc_lp xc_tip VSS sky130_fd_pr__nfet_01v8 ad=0.42 pd=3.28 as=0.87 ps=6.58 w=3 l=0.15
Cw1 tail xc_tip 2.001e-15
Cw2 xc_tip VSS 1.0e-15
Cw3 xc_tin tail 2.0e-15
Cw4 xc_ln xc_lp 1.5e-15
Cw5 QP VDD 0.8e-15
Cw6 QN VDD 0.8e-15
Cw7 STR1 VSS 1.2e-15
Cw8 STR2 VSS 1.3e-15
Cw9 xc_ln VSS 0.2e-15
.ends comparator_top
