* Shared clock drivers of every luslatch bench (one include; design review O1 and the second review's case 3).
* STR1 and STR2 come from one clock CK through transistor-level gates on their own supply VCLK, so the
* clock energy is drawn from VCLK and the edges are real.
* - STR1 rises two gates after CK (NOR, inverter).
* - STR2 rises after STR1 has risen at the cell, through the dSTR line (lus_dstr_line, generated from
*   the design point into build/netlist/dstr.spice), a NAND and an inverter: dSTR follows the corner
*   and the extracted loads as gate delays do, and is never negative.
* - STR2 falls two gates after CK falls; STR1 falls only once STR2 is low (NOR of CK and STR2),
*   so the state STR1 = 0 with STR2 = 1, which would recharge TIP/TIN under a live latch, never occurs.
* - CK drives only the NOR and NAND inputs: the bench's clock stands for the system clock, and the
*   gates that make STR1 and STR2 from it are the clock drivers whose energy VCLK counts.
* XI2 and XI3 drive the comparator's clock loads at a fan-out of about 2 to 3 (STR1 about 11 fF, STR2
* about 17 fF on the extracted cell): at fan-out 4 the slower edges cost more delay than they saved.

.subckt lus_inv A Y VCLK VSS wn=0.42 wp=0.84
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 W={wn} L=0.15 nf=1
XMP Y A VCLK VCLK sky130_fd_pr__pfet_01v8 W={wp} L=0.15 nf=1
.ends lus_inv

* A next to the output, B next to VSS; each device sized on its own.
.subckt lus_nand2 A B Y VCLK VSS wna=0.84 wnb=0.84 wpa=0.84 wpb=0.84
XMNA Y A X VSS sky130_fd_pr__nfet_01v8 W={wna} L=0.15 nf=1
XMNB X B VSS VSS sky130_fd_pr__nfet_01v8 W={wnb} L=0.15 nf=1
XMPA Y A VCLK VCLK sky130_fd_pr__pfet_01v8 W={wpa} L=0.15 nf=1
XMPB Y B VCLK VCLK sky130_fd_pr__pfet_01v8 W={wpb} L=0.15 nf=1
.ends lus_nand2

* A's PMOS next to VCLK, B's next to the output; each device sized on its own.
.subckt lus_nor2 A B Y VCLK VSS wna=0.42 wnb=0.42 wpa=1.68 wpb=1.68
XMNA Y A VSS VSS sky130_fd_pr__nfet_01v8 W={wna} L=0.15 nf=1
XMNB Y B VSS VSS sky130_fd_pr__nfet_01v8 W={wnb} L=0.15 nf=1
XMPA X A VCLK VCLK sky130_fd_pr__pfet_01v8 W={wpa} L=0.15 nf=1
XMPB Y B X VCLK sky130_fd_pr__pfet_01v8 W={wpb} L=0.15 nf=1
.ends lus_nor2

* CK: the bench's clock, 0 to {vdd}, with the edge its source gives. STR1, STR2: to the comparator.
.subckt lus_clockgen CK STR1 STR2 VCLK VSS
* Sizes (docs/design.md, "Clock drivers"). CK is the ideal system clock: gates on CK cost VCLK nothing,
* so the devices that CK drives are the wide ones. Gates on STR1, STR2 and the internal nodes cost
* VCLK^2 a cycle each, so they are small.
* STR1 = CK OR STR2: it rises with CK and falls only once STR2 is low.
* The NOR's PMOS (2.52 um) and XI3's NMOS (1.4 um) make STR1's fall: a short gap after STR2's fall
* leaves M10 less time to charge the losing side's TIP or TIN through M6/M7 while M3/M4 are off, and
* gives M3/M4 a longer reset (docs/design.md, "Decision memory"). A still shorter gap (3.5 um, 2.0 um)
* was 20 ps slower at ss 1.62 V (attempt u03).
XNO CK STR2 S1B VCLK VSS lus_nor2 wna=1.0 wnb=0.42 wpa=2.52 wpb=2.52
* XI3's PMOS makes STR1's rising edge, which starts both the delay and dSTR.
XI3 S1B STR1 VCLK VSS lus_inv wn=1.4 wp=2.4
* STR2 = CK AND (STR1 through the dSTR line). The line starts at the cell's own STR1 net, so STR2
* rises only after STR1 has risen there, whatever the extracted load of either net: dSTR > 0.
XDL STR1 DP VCLK VSS lus_dstr_line
* DP, the late input, on the NMOS next to the output: the NMOS on CK has already emptied the node
* between them. The NMOS on CK is wide (its gate is free); the PMOS on DP is minimum (it loads STR1).
XNA DP CK S2B VCLK VSS lus_nand2 wna=1.6 wnb=4.0 wpa=0.42 wpb=0.84
XI2 S2B STR2 VCLK VSS lus_inv wn=1.0 wp=3.0
.ends lus_clockgen

* One inverter of the dSTR line (luslatch/clocking.py sets the number of pairs). L 0.25 um rather than
* 0.5 um: the kit's pfet_01v8 at L 0.5 um has |Vth| near 0.95 V, and a pair of those added 280 ps at tt,
* too coarse a step for dSTR. PMOS twice the NMOS width for even edges.
.subckt lus_inv_slow A Y VCLK VSS
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.25 nf=1
XMP Y A VCLK VCLK sky130_fd_pr__pfet_01v8 W=0.84 L=0.25 nf=1
.ends lus_inv_slow
