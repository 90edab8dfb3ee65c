* STR2 drives no gate, which the hand calculation must report
X0 A STR1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
Cw0 STR2 VSS 1f
