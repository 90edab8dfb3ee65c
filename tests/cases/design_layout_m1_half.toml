# committed point of attempt l1 with M1 at 7 um in 2 fingers against M2's 14 um in 4, which the mirror drew
# with both at 10.5 um
cell = "comparator"
dstr_ps = 80

[device.M1]
w_um = 7.0
l_um = 0.15
nf = 2

[device.M2]
w_um = 14.0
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
w_um = 1.7
l_um = 0.15
nf = 2

[device.M4]
w_um = 1.7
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
