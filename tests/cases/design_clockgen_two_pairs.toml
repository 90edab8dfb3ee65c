# the committed design point with a dSTR line of 2 inverter pairs

cell = "comparator"
# devices of Fig. 1(b) of "A Reconfigurable Low-Noise Dynamic Comparator with Offset Calibration in
# 90nm CMOS", and the output inverters M14 to M17. w_um is the total width over all nf fingers.

# input pair, W*L 2.1 um2 against a floor of 0.9 um2, with even nf for the ABBA rows. On the mirror-exact
# layout 14 um was 26 ps faster than 10 um at ss 1.62 V and 20 um 35 ps slower (Sizing record, attempts
# k1 and l2).
[device.M1]
w_um = 14.0
l_um = 0.15
nf = 4

[device.M2]
w_um = 14.0
l_um = 0.15
nf = 4

[device.M1c]
w_um = 1.68
l_um = 0.505
nf = 4

[device.M2c]
w_um = 1.68
l_um = 0.505
nf = 4

# precharge. At 0.7 um the previous decision stays on TIP/TIN and outweighs 1 mV (Comparator design,
# "Decision memory", and Sizing record, attempt h4). 1.7 um in 2 fingers, with M10/M11 at 2 um, decides
# every history right.
[device.M3]
w_um = 1.7
l_um = 0.15
nf = 2

[device.M4]
w_um = 1.7
l_um = 0.15
nf = 2

# tail in one finger. 6 um was 13 ps faster than 4 um at ss 1.62 V (Sizing record, attempts k4 and l1),
# and the layout generator refuses tail fingers under about 2 um.
[device.M5]
w_um = 6.0
l_um = 0.15
nf = 1

# latch. Larger latches were faster at every step from f02 (Sizing record, attempts i2, j1 and k3).
[device.M6]
w_um = 6.0
l_um = 0.15
nf = 2

[device.M7]
w_um = 6.0
l_um = 0.15
nf = 2

[device.M8]
w_um = 5.0
l_um = 0.15
nf = 2

[device.M9]
w_um = 5.0
l_um = 0.15
nf = 2

[device.M10]
w_um = 2.0
l_um = 0.15
nf = 2

[device.M11]
w_um = 2.0
l_um = 0.15
nf = 2

# assist pull-down. 6 um was no faster (Sizing record, attempt i5), and with M10/M11 at 2.5 um it
# brought the memory back (l5).
[device.M12]
w_um = 4.0
l_um = 0.15
nf = 2

[device.M13]
w_um = 4.0
l_um = 0.15
nf = 2

# output inverters, QP = not LN and QN = not LP. The PMOS drives the winning output up into its load.
[device.M14]
w_um = 0.5
l_um = 0.15
nf = 1

[device.M15]
w_um = 2.0
l_um = 0.15
nf = 2

[device.M16]
w_um = 0.5
l_um = 0.15
nf = 1

[device.M17]
w_um = 2.0
l_um = 0.15
nf = 2

# clock drivers on VCLK, and the dSTR line's slow inverter pairs between STR1 and the NAND
[clockgen]
line_pairs = 2

[clockgen.device.MN1]
w_um = 1.0
l_um = 0.15
nf = 1

[clockgen.device.MN2]
w_um = 0.42
l_um = 0.15
nf = 1

[clockgen.device.MP1]
w_um = 2.52
l_um = 0.15
nf = 1

[clockgen.device.MP2]
w_um = 2.52
l_um = 0.15
nf = 1

[clockgen.device.MN3]
w_um = 1.4
l_um = 0.15
nf = 1

[clockgen.device.MP3]
w_um = 2.4
l_um = 0.15
nf = 1

[clockgen.device.MN4]
w_um = 1.6
l_um = 0.15
nf = 1

[clockgen.device.MN5]
w_um = 4.0
l_um = 0.15
nf = 1

[clockgen.device.MP4]
w_um = 0.42
l_um = 0.15
nf = 1

[clockgen.device.MP5]
w_um = 0.84
l_um = 0.15
nf = 1

[clockgen.device.MN6]
w_um = 1.0
l_um = 0.15
nf = 1

[clockgen.device.MP6]
w_um = 3.0
l_um = 0.15
nf = 1
