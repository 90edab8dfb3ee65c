# Budget

Counts are fixed in each deck and written here before the bench is written. Times are measured on the
extracted netlist of the comparator (signoff's pex, parasitics "c") and name the run that made them.

## Counts of each bench

| bench | deck | runs per whole signoff run | transients a run | cycles of 1/fclk a run | decisions measured a run |
|---|---|---|---|---|---|
| delay | benches/delay.sp | 27: 9 corners at 27 C (row delay) and 18 at -40 C and 125 C (stretch row delay_temperature) | 1 | 2.25, four instances | 4 (+1 mV and -1 mV, each after a decision of the same and of the opposite sign) |
| energy | benches/energy.sp | 1: tt | 1 | 10 | 8 (alternating sign, after 2 cycles of settling) |
| clock_order | benches/clock_order.sp | 9: every corner at 27 C | 1 | 2 | none: the clock edges only |
| offset (not built) | | 40: tt, one mismatch sample each | 1 | at most 12 coarse decisions and a fine ramp of at most 0.1 mV steps over the last coarse step | planned |
| calibration (not built) | | 40: tt, one mismatch sample each | 1 | at most 70 calibration cycles, then the offset search | planned |
| noise (not built) | | 1 or more: tt | planned | about 1,050 decisions at 9 points | planned |

## Measured time of each stage

Measured by `taskset -c 0-3 .venv/bin/python benchmarks/budget.py` on 2026-12-25, on 4 cores of this
machine, on the extracted netlist of the committed point l1 (264.4 um2, mirror-exact layout). Each
`signoff sim` ran on one core (taskset -c 0); a delay run at a corner holds three ngspice runs (27 C,
-40 C, 125 C), each of four instances. The clock_order bench has no row of the specification, so the
script does not time it alone; it runs inside the whole signoff run.

| stage | seconds |
|---|---|
| build (netlist, dSTR line, layout) | 0.2 |
| signoff extract comparator | 1.1 |
| signoff run --only drc | 3.9 |
| signoff run --only lvs | 1.4 |
| signoff run --only pex | 1.6 |
| signoff sim delay --corner tt (one core) | 19.1 |
| signoff sim delay --corner ss_1v62 (one core) | 18.8 |
| signoff sim delay --corner ss_1v98 (one core) | 18.2 |
| signoff sim delay --corner ff_1v62 (one core) | 18.5 |
| signoff sim delay --corner ff_1v98 (one core) | 19.3 |
| signoff sim delay --corner sf_1v62 (one core) | 19.3 |
| signoff sim delay --corner sf_1v98 (one core) | 17.8 |
| signoff sim delay --corner fs_1v62 (one core) | 18.4 |
| signoff sim delay --corner fs_1v98 (one core) | 17.0 |
| signoff sim energy --corner tt (one core) | 5.9 |
| unit tests (pytest) | 47.4 |
| signoff run whole (4 cores) | 56.4 |

| stage | seconds | how it was measured |
|---|---|---|
| whole CI on 2 cores: install of .venv from PyPI with an empty HOME, build, extract, unit tests, signoff run with both faults | 176 | `taskset -c 6,7 bash .ci/run` on a clean clone of main at commit 40a1765, with an empty HOME, 2026-12-25; it ended SIGNOFF OPEN and exit 0 |

## Per-cycle cost and projection (design review B1)

| figure | value | source |
|---|---|---|
| one ngspice run of the delay deck (2.25 cycles, four instances), one core | about 6.2 s | 18.5 s for the three runs of `signoff sim delay --corner` at a corner |
| one ngspice run of the energy deck (10 cycles, one instance), one core | 5.9 s | `signoff sim energy --corner tt` |
| cost of one cycle of one extracted instance, one core | about 0.4 s | energy deck, less about 2 s of model loading, over 10 cycles |
| offset bench, projected: 40 samples of at most 12 coarse decisions and about 8 fine steps | about 40 x (20 x 0.4 s + 2 s) = 400 s of one core; 200 s on 2 cores | planned counts of architecture section 6 |
| calibration bench, projected: 40 samples of at most 70 calibration cycles and the offset search | about 40 x (90 x 0.4 s + 2 s) = 1,520 s of one core; 760 s on 2 cores | planned counts |
| noise bench, projected: about 1,050 decisions | about 420 s of one core; 210 s on 2 cores if split into two runs | planned counts |
| whole CI with the 40-sample benches, projected on 2 cores | about 3 + 3.5 + 13 + 3.5 = 23 minutes | under the 60-minute bound; the calibration bench's count is the one to watch |
