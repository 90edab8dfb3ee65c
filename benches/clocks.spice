* Shared clock drivers of every luslatch bench (one include; design review O1 and the second review's case 3).
* STR1 and STR2 come from one clock CK through transistor-level gates on their own supply VCLK, so the
* clock energy is drawn from VCLK and the edges are real.
* - STR1 rises two gates after CKP (NOR, inverter).
* - STR2 rises after the dSTR delay line (lus_dstr_line, generated from the design point into
*   build/netlist/dstr.spice), then a NAND and an inverter: dSTR follows the corner as a gate delay does.
* - STR2 falls two gates after CKP falls; STR1 falls only once STR2 is low (NOR of CKP and STR2),
*   so the state STR1 = 0 with STR2 = 1, which would recharge TIP/TIN under a live latch, never occurs.
* Gate sizes give a fan-out of about 4 at each stage into the comparator's clock loads.

.subckt lus_inv A Y VCLK VSS wn=0.42 wp=0.84
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 W={wn} L=0.15 nf=1
XMP Y A VCLK VCLK sky130_fd_pr__pfet_01v8 W={wp} L=0.15 nf=1
.ends lus_inv

.subckt lus_nand2 A B Y VCLK VSS wn=0.84 wp=0.84
XMNA Y A X VSS sky130_fd_pr__nfet_01v8 W={wn} L=0.15 nf=1
XMNB X B VSS VSS sky130_fd_pr__nfet_01v8 W={wn} L=0.15 nf=1
XMPA Y A VCLK VCLK sky130_fd_pr__pfet_01v8 W={wp} L=0.15 nf=1
XMPB Y B VCLK VCLK sky130_fd_pr__pfet_01v8 W={wp} L=0.15 nf=1
.ends lus_nand2

.subckt lus_nor2 A B Y VCLK VSS wn=0.42 wp=1.68
XMNA Y A VSS VSS sky130_fd_pr__nfet_01v8 W={wn} L=0.15 nf=1
XMNB Y B VSS VSS sky130_fd_pr__nfet_01v8 W={wn} L=0.15 nf=1
XMPA X A VCLK VCLK sky130_fd_pr__pfet_01v8 W={wp} L=0.15 nf=1
XMPB Y B X VCLK sky130_fd_pr__pfet_01v8 W={wp} L=0.15 nf=1
.ends lus_nor2

* CK: the bench's clock, 0 to {vdd}. STR1, STR2: to the comparator.
.subckt lus_clockgen CK STR1 STR2 VCLK VSS
XI0 CK CKB VCLK VSS lus_inv wn=0.42 wp=0.84
XI1 CKB CKP VCLK VSS lus_inv wn=0.84 wp=1.68
XDL CKP DP VCLK VSS lus_dstr_line
XNA CKP DP S2B VCLK VSS lus_nand2 wn=0.84 wp=0.84
XI2 S2B STR2 VCLK VSS lus_inv wn=1.26 wp=2.52
XNO CKP STR2 S1B VCLK VSS lus_nor2 wn=0.42 wp=1.68
XI3 S1B STR1 VCLK VSS lus_inv wn=1.68 wp=3.36
.ends lus_clockgen

* One inverter of the dSTR line (luslatch/clocking.py sets the number of pairs).
.subckt lus_inv_slow A Y VCLK VSS
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1
XMP Y A VCLK VCLK sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1
.ends lus_inv_slow
