* clock_order: the shared clock drivers into the comparator, at the corner and {vdd} it is run at.
* Prints dstr_ps (STR2's rise after STR1's, at VDD/2 on the cell's pins) and str_fall_order_ps (STR1's
* fall after STR2's). Both must be positive: STR2 before STR1 is no phase 1, and STR1 = 0 with STR2 = 1
* would recharge TIP/TIN under a live latch (the second review's case 3).
* Counts (docs/budget.md): 1 transient, 2 cycles of 1/fclk.

.include benches/clocks.spice
.include build/netlist/dstr.spice

.param tedge = 20p
VDDA vdd 0 {vdd}
VCLK vclk 0 {vdd}
VCK ck 0 pulse(0 {vdd} {0.5/fclk} {tedge} {tedge} {0.5/fclk - tedge} {1/fclk})
VCAL cal 0 0
* Inputs 1 mV apart, so that the cell decides and loads the clocks as it does in the delay bench.
VINP inp 0 {vcm + 0.5m}
VINN inn 0 {vcm - 0.5m}
XCK ck str1 str2 vclk 0 lus_clockgen
XDUT inp inn str1 str2 cal cal qp qn vdd 0 comparator
CQP qp 0 {cload}
CQN qn 0 {cload}
VTPER tper 0 {1/fclk}
.tran 1p {2/fclk}

.control
run
let vh = 0.5 * v(vdd)[0]
let t0 = v(tper)[0]
meas tran t1r when v(str1)=$&vh rise=1 td=$&t0
meas tran t2r when v(str2)=$&vh rise=1 td=$&t0
meas tran t2f when v(str2)=$&vh fall=1 td=$&t0
meas tran t1f when v(str1)=$&vh fall=1 td=$&t0
let dstr_ps = (t2r - t1r) * 1e12
let str_fall_order_ps = (t1f - t2f) * 1e12
print dstr_ps
print str_fall_order_ps
.endc
.end
