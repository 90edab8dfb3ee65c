* gates
.subckt lus_inv A Y VCLK VSS wn=0.42 wp=0.84
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 W={wn} L=0.15 nf=1
XMP Y A VCLK VCLK sky130_fd_pr__pfet_01v8 W={wp} L=0.15 nf=1
.ends lus_inv

* A next to the output, B next to VSS
.subckt lus_nand2 A B Y VCLK VSS wna=0.84 wnb=0.84 wpa=0.84 wpb=0.84
XMNA Y A X VSS sky130_fd_pr__nfet_01v8 W={wna} L=0.15 nf=1
XMNB X B VSS VSS sky130_fd_pr__nfet_01v8 W={wnb} L=0.15 nf=1
XMPA Y A VCLK VCLK sky130_fd_pr__pfet_01v8 W={wpa} L=0.15 nf=1
XMPB Y B VCLK VCLK sky130_fd_pr__pfet_01v8 W={wpb} L=0.15 nf=1
.ends lus_nand2

* A's PMOS next to VCLK, B's next to the output
.subckt lus_nor2 A B Y VCLK VSS wna=0.42 wnb=0.42 wpa=1.68 wpb=1.68
XMNA Y A VSS VSS sky130_fd_pr__nfet_01v8 W={wna} L=0.15 nf=1
XMNB Y B VSS VSS sky130_fd_pr__nfet_01v8 W={wnb} L=0.15 nf=1
XMPA X A VCLK VCLK sky130_fd_pr__pfet_01v8 W={wpa} L=0.15 nf=1
XMPB Y B X VCLK sky130_fd_pr__pfet_01v8 W={wpb} L=0.15 nf=1
.ends lus_nor2

* clock drivers
.subckt lus_clockgen CK STR1 STR2 VCLK VSS
* sizes (Comparator design, "Clock drivers"). Gates on CK, the ideal system clock, cost VCLK nothing
* and are wide. Gates on STR1, STR2 and the inner nodes cost VCLK energy every cycle and are small.
* STR1 = CK OR STR2: it rises with CK and falls only once STR2 is low.
* the NOR's PMOS and XI3's NMOS set STR1's fall. A short gap after STR2's fall leaves M10 less time to
* charge the losing TIP or TIN and gives M3/M4 a longer reset (Comparator design, "Decision memory").
XNO CK STR2 S1B VCLK VSS lus_nor2 wna=1.0 wnb=0.42 wpa=2.52 wpb=2.52
* XI3's PMOS makes STR1's rising edge, which starts both the delay and dSTR
XI3 S1B STR1 VCLK VSS lus_inv wn=1.4 wp=2.4
* STR2 = CK AND delayed STR1. The line starts at the cell's own STR1 net, so STR2 cannot rise before
* STR1 has risen there, whatever the extracted loads.
XDL STR1 DP VCLK VSS lus_dstr_line
* DP, the late input, takes the NMOS next to the output, because the NMOS on CK has already emptied the
* node between them. The CK NMOS is wide (its gate is free) and the DP PMOS minimum (it loads STR1).
XNA DP CK S2B VCLK VSS lus_nand2 wna=1.6 wnb=4.0 wpa=0.42 wpb=0.84
XI2 S2B STR2 VCLK VSS lus_inv wn=1.0 wp=3.0
.ends lus_clockgen

* dSTR line inverter. L is 0.25 um because at 0.5 um the kit's pfet_01v8 has |Vth| near 0.95 V and a
* pair added 280 ps at tt, too coarse a step for dSTR.
.subckt lus_inv_slow A Y VCLK VSS
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.25 nf=1
XMP Y A VCLK VCLK sky130_fd_pr__pfet_01v8 W=0.84 L=0.25 nf=1
.ends lus_inv_slow
