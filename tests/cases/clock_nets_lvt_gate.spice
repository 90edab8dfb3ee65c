* a low-Vt gate and a standard gate of the same size on STR1
.subckt lvt_gate STR1 A B VSS
X0 A STR1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
X1 B STR1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends lvt_gate
