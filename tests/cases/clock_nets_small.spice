* two gates and one wiring capacitor on STR1, one gate on STR2
.subckt small STR1 STR2 A B VDD VSS
X0 A STR1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
X1 B STR1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
X2 A STR2 VSS VSS sky130_fd_pr__nfet_01v8 w=1
+ l=0.15 m=2
Cw0 STR1 VSS 1.5f
Cw1 A B 3f
.ends small
