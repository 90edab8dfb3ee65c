* wiring case: subcells under other instance names, TIP just past its bound
.subckt comparator_top INP INN CK CALP CALN QP QN STR1 STR2 VDD VCLK VSS
X0 xcomp_ln xcomp_lp xcomp_tip VSS sky130_fd_pr__nfet_01v8 ad=0.42 pd=3.28 as=0.87 ps=6.58 w=3 l=0.15
Cw1 xcomp_tail xcomp_tip 2.101e-15
Cw2 xcomp_tip VSS 1.0e-15
Cw3 xcomp_tin xcomp_tail 2.0e-15
Cw4 xcomp_tin VSS 1.0e-15
Cw5 xcomp_ln xcomp_lp 0.6e-15
Cw6 xcomp_lp VDD 0.6e-15
Cw7 VDD xcomp_ln 0.6e-15
Cw8 QP VDD 0.5e-15
Cw9 QN VDD 0.5e-15
Cw10 STR1 VSS 1.6e-15
Cw11 STR2 VSS 1.4e-15
Cw12 xclk_s1b VSS 0.6e-15
Cw13 xclk_s2b VSS 0.5e-15
.ends comparator_top
