* delay: clock-to-output delay of the comparator at dVin +1 mV and -1 mV; prints delay_ps, the slowest.
* Four instances, each with its own clock drivers, one for each history of the measured decision:
* cycle 1 decides the same sign as cycle 2 or the opposite one, since the last decision can leave an
* imbalance either way (docs/design.md, "Decision memory"). Cycle 2 is measured. The delay runs from
* STR1 rising through VDD/2 until the outputs differ by VDD/2 with the right sign. A wrong sign, or a
* decision not made within the evaluation half-period, prints delay_ps = failed: never a value.
* It also prints dstr_ps, the measured STR1-to-STR2 delay, and str_fall_order_ps (STR1's fall after
* STR2's), both from the transistor-level clock drivers at this corner. Clocks whose STR1 falls before
* STR2, or STR2 rising before STR1, break the bench's conditions: delay_ps = failed (fault
* str1_falls_first).
* Counts (docs/budget.md): 1 transient, 2.25 cycles of 1/fclk, 4 decisions measured.

.include benches/clocks.spice
.include build/netlist/dstr.spice

.param dvin = 1m
.param tedge = 20p
* The inputs step during cycle 2's reset half, a quarter period before STR1 rises.
.param tstep = {1.25/fclk}

VDDA vdd 0 {vdd}
VCLK vclk 0 {vdd}
VCK ck 0 pulse(0 {vdd} {0.5/fclk} {tedge} {tedge} {0.5/fclk - tedge} {1/fclk})
VCAL cal 0 0

* Instance names give the sign of cycle 1, then of cycle 2 (the measured one):
* pn: +1 mV then -1 mV; np: -1 mV then +1 mV; pp: +1 mV twice; nn: -1 mV twice.
VINP_NP inp_np 0 pwl(0 {vcm - dvin/2} {tstep} {vcm - dvin/2} {tstep + tedge} {vcm + dvin/2})
VINN_NP inn_np 0 pwl(0 {vcm + dvin/2} {tstep} {vcm + dvin/2} {tstep + tedge} {vcm - dvin/2})
VINP_PN inp_pn 0 pwl(0 {vcm + dvin/2} {tstep} {vcm + dvin/2} {tstep + tedge} {vcm - dvin/2})
VINN_PN inn_pn 0 pwl(0 {vcm - dvin/2} {tstep} {vcm - dvin/2} {tstep + tedge} {vcm + dvin/2})
VINP_PP inp_pp 0 {vcm + dvin/2}
VINN_PP inn_pp 0 {vcm - dvin/2}
VINP_NN inp_nn 0 {vcm - dvin/2}
VINN_NN inn_nn 0 {vcm + dvin/2}

XCK_NP ck str1_np str2_np vclk 0 lus_clockgen
XCK_PN ck str1_pn str2_pn vclk 0 lus_clockgen
XCK_PP ck str1_pp str2_pp vclk 0 lus_clockgen
XCK_NN ck str1_nn str2_nn vclk 0 lus_clockgen
XDUT_NP inp_np inn_np str1_np str2_np cal cal qp_np qn_np vdd 0 comparator
XDUT_PN inp_pn inn_pn str1_pn str2_pn cal cal qp_pn qn_pn vdd 0 comparator
XDUT_PP inp_pp inn_pp str1_pp str2_pp cal cal qp_pp qn_pp vdd 0 comparator
XDUT_NN inp_nn inn_nn str1_nn str2_nn cal cal qp_nn qn_nn vdd 0 comparator
CQP_NP qp_np 0 {cload}
CQN_NP qn_np 0 {cload}
CQP_PN qp_pn 0 {cload}
CQN_PN qn_pn 0 {cload}
CQP_PP qp_pp 0 {cload}
CQN_PP qn_pp 0 {cload}
CQP_NN qp_nn 0 {cload}
CQN_NN qn_nn 0 {cload}

* The period as a node, so that the control script reads {fclk} too.
VTPER tper 0 {1/fclk}
.tran 1p {2.25/fclk}

.control
run
let vh = 0.5 * v(vdd)[0]
let tp = v(tper)[0]
let t0 = 1.25 * tp
let tend = 2 * tp
let tsign = 1.975 * tp
* The right sense: INP above INN makes QN fall, so QP - QN rises for a positive dVin.
let right_np = v(qp_np) - v(qn_np)
let right_pp = v(qp_pp) - v(qn_pp)
let right_pn = v(qn_pn) - v(qp_pn)
let right_nn = v(qn_nn) - v(qp_nn)
let ok = 1
let delay_ps = 0
* The four instances share one clock, and their drivers are equal, so STR1 of instance np times all.
meas tran t1 when v(str1_np)=$&vh rise=1 td=$&t0
meas tran tg_np when right_np=$&vh rise=1 td=$&t0
meas tran tg_pn when right_pn=$&vh rise=1 td=$&t0
meas tran tg_pp when right_pp=$&vh rise=1 td=$&t0
meas tran tg_nn when right_nn=$&vh rise=1 td=$&t0
* The sign is read again at the end of the evaluation half-period: a latch does not turn back once decided.
meas tran ve_np find right_np at=$&tsign
meas tran ve_pn find right_pn at=$&tsign
meas tran ve_pp find right_pp at=$&tsign
meas tran ve_nn find right_nn at=$&tsign
let tg = vector(4)
let ve = vector(4)
let tg[0] = tg_np
let tg[1] = tg_pn
let tg[2] = tg_pp
let tg[3] = tg_nn
let ve[0] = ve_np
let ve[1] = ve_pn
let ve[2] = ve_pp
let ve[3] = ve_nn
let k = 0
while k < 4
  if tg[k] > tend
    let ok = 0
  end
  if ve[k] < vh
    let ok = 0
  end
  let dk = (tg[k] - t1) * 1e12
  if dk > delay_ps
    let delay_ps = dk
  end
  let k = k + 1
end
meas tran tr2 when v(str2_np)=$&vh rise=1 td=$&t0
let dstr_ps = (tr2 - t1) * 1e12
* STR2 before STR1 is no phase 1 at all: the bench's conditions do not hold.
if dstr_ps < 0
  let ok = 0
end
* The order of the falling edges: STR1 must fall after STR2 (a positive figure), or TIP/TIN would be
* recharged under a live latch.
meas tran tf2 when v(str2_np)=$&vh fall=1 td=$&t0
meas tran tf1 when v(str1_np)=$&vh fall=1 td=$&t0
let str_fall_order_ps = (tf1 - tf2) * 1e12
if str_fall_order_ps < 0
  let ok = 0
end
if ok = 1
  print delay_ps
  print dstr_ps
  print str_fall_order_ps
else
  echo "delay_ps = failed"
end
.endc
.end
