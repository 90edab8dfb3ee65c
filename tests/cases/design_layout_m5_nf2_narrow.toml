# The committed design point of 2026-12-25 with M5 at 1.0 um in 2 fingers of 0.5 um: the layout
# generator once drew it so that STR1 touched VSS; it now refuses it with a message.
cell = "comparator"
# The shortest line (no slow pair), 62.6 ps at tt on the extracted cell: each slow pair made the delay
# longer at every corner tried (docs/design.md, "Attempts").
dstr_ps = 63

# Input pair: W*L 1.125 um2 (floor 0.9 um2), nf even for the ABBA rows. 7.5 um: each um less saves
# about 5 fJ and costs about 10 ps at ff 1.62 V.
[device.M1]
w_um = 7.5
l_um = 0.15
nf = 4

[device.M2]
w_um = 7.5
l_um = 0.15
nf = 4

[device.M1c]
w_um = 0.5
l_um = 0.15
nf = 1

[device.M2c]
w_um = 0.5
l_um = 0.15
nf = 1

# Precharge: at 0.7 um TIP/TIN stay up to 73 mV short of VDD at ss 1.62 V, and the previous decision
# shows in them (docs/design.md, "Decision memory"). 1.4 um removes that and is 380 ps slower there.
[device.M3]
w_um = 0.7
l_um = 0.15
nf = 1

[device.M4]
w_um = 0.7
l_um = 0.15
nf = 1

# Tail: one 1 um finger. Smaller widths cost almost no delay; M5 with nf 2 and fingers under 1 um
# breaks the layout generator (docs/design.md, "Attempts").
[device.M5]
w_um = 1.0
l_um = 0.15
nf = 2

[device.M6]
w_um = 3.0
l_um = 0.15
nf = 2

[device.M7]
w_um = 3.0
l_um = 0.15
nf = 2

# Latch PMOS in 1 um fingers: the kit's pfet_01v8 has its lowest |Vth| near 1 um finger width.
# 2 um was faster and cheaper than 3 um and 5 um; 1 um was 24 ps slower.
[device.M8]
w_um = 2.0
l_um = 0.15
nf = 2

[device.M9]
w_um = 2.0
l_um = 0.15
nf = 2

[device.M10]
w_um = 1.5
l_um = 0.15
nf = 2

[device.M11]
w_um = 1.5
l_um = 0.15
nf = 2

[device.M12]
w_um = 2.0
l_um = 0.15
nf = 2

[device.M13]
w_um = 2.0
l_um = 0.15
nf = 2
