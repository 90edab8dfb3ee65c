* a 5 V gate on STR1, whose gate data the hand calculation does not hold
.subckt hv_gate STR1 A VSS
X0 A STR1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
.ends hv_gate
