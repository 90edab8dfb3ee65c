# Budget

Counts are fixed in each deck and written here before the bench is written. Times are measured on the
extracted netlist of the comparator (signoff's pex, parasitics "c") and name the run that made them.

## Counts of each bench

| bench | deck | runs per whole signoff run | transients a run | cycles of 1/fclk a run | decisions measured a run |
|---|---|---|---|---|---|
| delay | benches/delay.sp | 27: 9 corners at 27 C (row delay) and 18 at -40 C and 125 C (stretch row delay_temperature) | 1 | 2.25, two instances | 2 (+1 mV and -1 mV, after a decision of the opposite sign) |
| energy | benches/energy.sp | 1: tt | 1 | 10 | 8 (alternating sign, after 2 cycles of settling) |
| offset (not built) | | 40: tt, one mismatch sample each | 1 | at most 12 coarse decisions and a fine ramp of at most 0.1 mV steps over the last coarse step | planned |
| calibration (not built) | | 40: tt, one mismatch sample each | 1 | at most 70 calibration cycles, then the offset search | planned |
| noise (not built) | | 1 or more: tt | planned | about 1,050 decisions at 9 points | planned |
