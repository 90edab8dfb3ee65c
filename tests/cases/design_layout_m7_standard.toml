# designs/comparator.toml with M7 a standard device beside the LVT M6

cell = "comparator"

[device.M1]
w_um = 7
l_um = 0.15
nf = 2
flavour = "lvt"

[device.M2]
w_um = 7
l_um = 0.15
nf = 2
flavour = "lvt"

[device.M1c]
w_um = 1.68
l_um = 0.505
nf = 4

[device.M2c]
w_um = 1.68
l_um = 0.505
nf = 4

[device.M3]
w_um = 0.84
l_um = 0.15
nf = 2

[device.M4]
w_um = 0.84
l_um = 0.15
nf = 2

[device.M5]
w_um = 4.5
l_um = 0.15
nf = 1

[device.M6]
w_um = 1.3
l_um = 0.15
nf = 2
flavour = "lvt"

[device.M7]
w_um = 1.3
l_um = 0.15
nf = 2

[device.M8]
w_um = 0.84
l_um = 0.15
nf = 2

[device.M9]
w_um = 0.84
l_um = 0.15
nf = 2

[device.M10]
w_um = 0.84
l_um = 0.15
nf = 2

[device.M11]
w_um = 0.84
l_um = 0.15
nf = 2

[device.M12]
w_um = 0.84
l_um = 0.15
nf = 2

[device.M13]
w_um = 0.84
l_um = 0.15
nf = 2

[device.M14]
w_um = 0.5
l_um = 0.15
nf = 1

[device.M15]
w_um = 1.5
l_um = 0.15
nf = 2

[device.M16]
w_um = 0.5
l_um = 0.15
nf = 1

[device.M17]
w_um = 1.5
l_um = 0.15
nf = 2

[clockgen]
line_pairs = 0

[clockgen.device.MN1]
w_um = 0.5
l_um = 0.15
nf = 1

[clockgen.device.MN2]
w_um = 0.42
l_um = 0.15
nf = 1

[clockgen.device.MP1]
w_um = 1.2
l_um = 0.15
nf = 1

[clockgen.device.MP2]
w_um = 1.2
l_um = 0.15
nf = 1

[clockgen.device.MN3]
w_um = 0.6
l_um = 0.15
nf = 1

[clockgen.device.MP3]
w_um = 1.5
l_um = 0.15
nf = 1

[clockgen.device.MN4]
w_um = 0.6
l_um = 0.15
nf = 1

[clockgen.device.MN5]
w_um = 1
l_um = 0.15
nf = 1

[clockgen.device.MP4]
w_um = 0.42
l_um = 0.15
nf = 1

[clockgen.device.MP5]
w_um = 0.6
l_um = 0.15
nf = 1

[clockgen.device.MN6]
w_um = 0.42
l_um = 0.15
nf = 1

[clockgen.device.MP6]
w_um = 1.3
l_um = 0.15
nf = 1
