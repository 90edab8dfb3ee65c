* delay bench

.param dvin = 1m
.param tedge = 20p
* inputs step a quarter period before cycle 2's STR1 rises
.param tstep = {1.25/fclk}

VDDA vdd 0 {vdd}
VCLK vclk 0 {vdd}
VCK ck 0 pulse(0 {vdd} {0.5/fclk} {tedge} {tedge} {0.5/fclk - tedge} {1/fclk})
VCAL cal 0 0

* four histories, named by the sign of cycle 1 then of the measured cycle 2 (pn is +1 mV then -1 mV)
VINP_NP inp_np 0 pwl(0 {vcm - dvin/2} {tstep} {vcm - dvin/2} {tstep + tedge} {vcm + dvin/2})
VINN_NP inn_np 0 pwl(0 {vcm + dvin/2} {tstep} {vcm + dvin/2} {tstep + tedge} {vcm - dvin/2})
VINP_PN inp_pn 0 pwl(0 {vcm + dvin/2} {tstep} {vcm + dvin/2} {tstep + tedge} {vcm - dvin/2})
VINN_PN inn_pn 0 pwl(0 {vcm - dvin/2} {tstep} {vcm - dvin/2} {tstep + tedge} {vcm + dvin/2})
VINP_PP inp_pp 0 {vcm + dvin/2}
VINN_PP inn_pp 0 {vcm - dvin/2}
VINP_NN inp_nn 0 {vcm - dvin/2}
VINN_NN inn_nn 0 {vcm + dvin/2}

* first decision after a settled reset: the transient starts from the operating point with CK low, as
* after a stopped clock, and cycle 1 is measured. Each input comes through 100 ohm with 20 fF at the pin.
VINP_FP inp_fp_s 0 {vcm + dvin/2}
VINN_FP inn_fp_s 0 {vcm - dvin/2}
VINP_FN inp_fn_s 0 {vcm - dvin/2}
VINN_FN inn_fn_s 0 {vcm + dvin/2}
RINP_FP inp_fp_s inp_fp 100
RINN_FP inn_fp_s inn_fp 100
RINP_FN inp_fn_s inp_fn 100
RINN_FN inn_fn_s inn_fn 100
CINP_FP inp_fp 0 20f
CINN_FP inn_fp 0 20f
CINP_FN inp_fn 0 20f
CINN_FN inn_fn 0 20f

* six top cells, each with its own clock drivers
XDUT_NP inp_np inn_np ck cal cal qp_np qn_np str1_np str2_np vdd vclk 0 comparator_top
XDUT_PN inp_pn inn_pn ck cal cal qp_pn qn_pn str1_pn str2_pn vdd vclk 0 comparator_top
XDUT_PP inp_pp inn_pp ck cal cal qp_pp qn_pp str1_pp str2_pp vdd vclk 0 comparator_top
XDUT_NN inp_nn inn_nn ck cal cal qp_nn qn_nn str1_nn str2_nn vdd vclk 0 comparator_top
XDUT_FP inp_fp inn_fp ck cal cal qp_fp qn_fp str1_fp str2_fp vdd vclk 0 comparator_top
XDUT_FN inp_fn inn_fn ck cal cal qp_fn qn_fn str1_fn str2_fn vdd vclk 0 comparator_top
CQP_NP qp_np 0 {cload}
CQN_NP qn_np 0 {cload}
CQP_PN qp_pn 0 {cload}
CQN_PN qn_pn 0 {cload}
CQP_PP qp_pp 0 {cload}
CQN_PP qn_pp 0 {cload}
CQP_NN qp_nn 0 {cload}
CQN_NN qn_nn 0 {cload}
CQP_FP qp_fp 0 {cload}
CQN_FP qn_fp 0 {cload}
CQP_FN qp_fn 0 {cload}
CQN_FN qn_fn 0 {cload}

* the period as a node, so that the control script can read it
VTPER tper 0 {1/fclk}
.tran 1p {2.25/fclk}

.control
run
let vh = 0.5 * v(vdd)[0]
let tp = v(tper)[0]
let t0 = 1.25 * tp
let tend = 2 * tp
let tsign = 1.975 * tp
* right sense: INP above INN makes QP rise, and QP - QN rises for a positive dVin
let right_np = v(qp_np) - v(qn_np)
let right_pp = v(qp_pp) - v(qn_pp)
let right_pn = v(qn_pn) - v(qp_pn)
let right_nn = v(qn_nn) - v(qp_nn)
let right_fp = v(qp_fp) - v(qn_fp)
let right_fn = v(qn_fn) - v(qp_fn)
let ok = 1
let delay_ps = 0
* the four drivers are equal and share CK, so STR1 of np times all four
meas tran t1 when v(str1_np)=$&vh rise=1 td=$&t0
meas tran tg_np when right_np=$&vh rise=1 td=$&t0
meas tran tg_pn when right_pn=$&vh rise=1 td=$&t0
meas tran tg_pp when right_pp=$&vh rise=1 td=$&t0
meas tran tg_nn when right_nn=$&vh rise=1 td=$&t0
* sign read again at the end of the evaluation half (a decided latch does not turn back)
meas tran ve_np find right_np at=$&tsign
meas tran ve_pn find right_pn at=$&tsign
meas tran ve_pp find right_pp at=$&tsign
meas tran ve_nn find right_nn at=$&tsign
* cycle 1 of the first-decision cells, each from its own STR1
let tf0 = 0.5 * tp
let tfend = tp
let tfsign = 0.975 * tp
meas tran t1_fp when v(str1_fp)=$&vh rise=1
meas tran t1_fn when v(str1_fn)=$&vh rise=1
meas tran tg_fp when right_fp=$&vh rise=1 td=$&tf0
meas tran tg_fn when right_fn=$&vh rise=1 td=$&tf0
meas tran ve_fp find right_fp at=$&tfsign
meas tran ve_fn find right_fn at=$&tfsign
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
if tg_fp > tfend
  let ok = 0
end
if tg_fn > tfend
  let ok = 0
end
if ve_fp < vh
  let ok = 0
end
if ve_fn < vh
  let ok = 0
end
let first_delay_ps = (tg_fp - t1_fp) * 1e12
if (tg_fn - t1_fn) * 1e12 > first_delay_ps
  let first_delay_ps = (tg_fn - t1_fn) * 1e12
end
if first_delay_ps > delay_ps
  let delay_ps = first_delay_ps
end
meas tran tr2 when v(str2_np)=$&vh rise=1 td=$&t0
let dstr_ps = (tr2 - t1) * 1e12
* STR2 before STR1 leaves no phase 1
if dstr_ps < 0
  let ok = 0
end
* STR1 must fall after STR2, or TIP/TIN are recharged under a live latch. Both falls of cycle 1 are
* read from CK's fall, because at ss 1.62 V STR1 can fall later than a quarter period after it.
meas tran tf2 when v(str2_np)=$&vh fall=1 td=$&tp
meas tran tf1 when v(str1_np)=$&vh fall=1 td=$&tp
let str_fall_order_ps = (tf1 - tf2) * 1e12
if str_fall_order_ps < 0
  let ok = 0
end
if ok = 1
  print delay_ps
  print first_delay_ps
  print dstr_ps
  print str_fall_order_ps
else
  echo "delay_ps = failed"
end
.endc
.end
