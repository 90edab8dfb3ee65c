* a device line whose width is not a number
X0 A STR1 VSS VSS sky130_fd_pr__nfet_01v8 w=wide l=0.15
