# committed point of attempt l1 with M4 at 3 um against M3's 1.7 um
cell = "comparator"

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

[device.M3]
w_um = 1.7
l_um = 0.15
nf = 2

[device.M4]
w_um = 3.0
l_um = 0.15
nf = 2

[device.M5]
w_um = 6.0
l_um = 0.15
nf = 1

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

[device.M12]
w_um = 4.0
l_um = 0.15
nf = 2

[device.M13]
w_um = 4.0
l_um = 0.15
nf = 2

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
line_pairs = 0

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
