* every pair balanced, nets in either order on a line
.subckt comparator INP INN STR1 STR2 CALP CALN QP QN VDD VSS
X0 tip INP tail VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
Cw0 tail tip 1.0e-15
Cw1 TIN tail 1.0e-15
Cw2 tip VSS 2.0e-15
Cw3 VSS tin 2.0e-15
Cw4 tip tin 0.5e-15
Cw5 QN tip 1.2e-15
Cw6 tin QP 1.2e-15
Cw7 INP tip 0.15e-15
Cw8 INN tin 0.15e-15
Cw9 INP VSS 1.9e-15
Cw10 VSS INN 1.9e-15
Cw11 CALP tip 0.07e-15
Cw12 tin CALN 0.07e-15
.ends comparator
