* clock order bench


.param tedge = 20p
VDDA vdd 0 {vdd}
VCLK vclk 0 {vdd}
VCK ck 0 pulse(0 {vdd} {0.5/fclk} {tedge} {tedge} {0.5/fclk - tedge} {1/fclk})
VCAL cal 0 0
* inputs 1 mV apart, so that the cell decides and loads the clocks as in the delay bench
VINP inp 0 {vcm + 0.5m}
VINN inn 0 {vcm - 0.5m}
XDUT inp inn ck cal cal qp qn str1 str2 vdd vclk 0 comparator_top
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
* edges at VDD/2 on the cell's pins, both figures positive in a sound clock
let dstr_ps = (t2r - t1r) * 1e12
let str_fall_order_ps = (t1f - t2f) * 1e12
print dstr_ps
print str_fall_order_ps
.endc
.end
