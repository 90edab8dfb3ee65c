* dSTR line characterisation

.include benches/clocks.spice
.include build/netlist/dstr.spice

.param tedge = 20p
VDDA vdd 0 {vdd}
VCLK vclk 0 {vdd}
VCK ck 0 pulse(0 {vdd} {0.5/fclk} {tedge} {tedge} {0.5/fclk - tedge} {1/fclk})
VCAL cal 0 0
* inputs 1 mV apart, so that the cell decides and loads the clocks as in the delay bench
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
* +1 mV is held, so cycle 2 repeats cycle 1's sign. repeat_sign_right = 0 shows the last decision
* outweighing 1 mV (Comparator design, "Decision memory").
let dq = v(qp) - v(qn)
let tsign = 1.975 * t0
meas tran dqend find dq at=$&tsign
let repeat_sign_right = 0
if dqend > vh
  let repeat_sign_right = 1
end
print dstr_ps
print str_fall_order_ps
print repeat_sign_right
.endc
.end
