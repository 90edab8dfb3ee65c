* a low-Vt gate on STR1, whose gate data the hand calculation does not hold
.subckt lvt_gate STR1 A VSS
X0 A STR1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
.ends lvt_gate
