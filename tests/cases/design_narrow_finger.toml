# design point with M6 in fingers of 0.40 um, below the kit's 0.42 um
cell = "comparator"
dstr_ps = 60

[device.M1]
w_um = 4.0
l_um = 0.15
nf = 4

[device.M2]
w_um = 4.0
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

[device.M3]
w_um = 1.0
l_um = 0.15
nf = 1

[device.M4]
w_um = 1.0
l_um = 0.15
nf = 1

[device.M5]
w_um = 4.0
l_um = 0.15
nf = 2

[device.M6]
w_um = 0.8
l_um = 0.15
nf = 2

[device.M7]
w_um = 2.0
l_um = 0.15
nf = 2

[device.M8]
w_um = 2.0
l_um = 0.15
nf = 2

[device.M9]
w_um = 2.0
l_um = 0.15
nf = 2

[device.M10]
w_um = 1.0
l_um = 0.15
nf = 1

[device.M11]
w_um = 1.0
l_um = 0.15
nf = 1

[device.M12]
w_um = 1.0
l_um = 0.15
nf = 1

[device.M13]
w_um = 1.0
l_um = 0.15
nf = 1
