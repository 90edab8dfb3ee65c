* memory bench: the flip point after a positive and after a negative decision, without mismatch

.param tedge = 20p
* the decision before every trial, at the end of the range, so that every flip point in the range is read
.param dprior = 2m
* bisection range, both ends of +-drange
.param drange = 2m

VDDA vdd 0 {vdd}
VCLK vclk 0 {vdd}
VCK ck 0 pulse(0 {vdd} {0.5/fclk} {tedge} {tedge} {0.5/fclk - tedge} {1/fclk})
VCAL cal 0 0
* two top cells: XP decides positive before each trial, XN negative. The control script moves the
* inputs with alter, a quarter period into each reset half.
VINP_P inp_p 0 {vcm + dprior/2}
VINN_P inn_p 0 {vcm - dprior/2}
VINP_N inp_n 0 {vcm - dprior/2}
VINN_N inn_n 0 {vcm + dprior/2}
XP inp_p inn_p ck cal cal qp_p qn_p str1_p str2_p vdd vclk 0 comparator_top
XN inp_n inn_n ck cal cal qp_n qn_n str1_n str2_n vdd vclk 0 comparator_top
CQP_P qp_p 0 {cload}
CQN_P qn_p 0 {cload}
CQP_N qp_n 0 {cload}
CQN_N qn_n 0 {cload}

.csparam tp = {1/fclk}
.csparam vc = {vcm}
.csparam vs = {vdd}
.csparam dr = {drange}
.csparam dpr = {dprior}
* 1 settling cycle, then 12 trials of two cycles each: the decision of the chosen sign, then the trial
.tran 1p {26/fclk}

.control
let vh = 0.5 * vs
* trial 0 at -drange, trial 1 at +drange, then 10 halvings: 4 mV / 2^10 = 3.9 uV
let ntrials = 12
let lo_p = -dr
let hi_p = dr
let lo_n = -dr
let hi_n = dr
let d_p = -dr
let d_n = -dr
let ok = 1
let trial = 0
let memory_decisions = 0

* cycle 0 settles at the prior inputs, and decides like a prior
let m = 0
while trial < ntrials
  * cycle m + 1: the decision of the chosen sign
  let m = m + 1
  let tmove = (m + 0.25) * tp
  let tread = (m + 0.975) * tp
  let xp = vc + 0.5 * dpr
  let xn = vc - 0.5 * dpr
  if m > 1
    delete all
    stop when time > $&tmove
    resume
    alter vinp_p dc = $&xp
    alter vinn_p dc = $&xn
    alter vinp_n dc = $&xn
    alter vinn_n dc = $&xp
    delete all
    stop when time > $&tread
    resume
  else
    stop when time > $&tread
    run
  end
  let n = length(time) - 1
  let qp_end = v(qp_p)[n] - v(qn_p)[n]
  let qn_end = v(qp_n)[n] - v(qn_n)[n]
  let memory_decisions = memory_decisions + 2
  if qp_end < vh
    let ok = 0
  end
  if qn_end > -vh
    let ok = 0
  end

  * cycle m + 1: the trial
  let m = m + 1
  let tmove = (m + 0.25) * tp
  let tread = (m + 0.975) * tp
  let xpp = vc + 0.5 * d_p
  let xpn = vc - 0.5 * d_p
  let xnp = vc + 0.5 * d_n
  let xnn = vc - 0.5 * d_n
  delete all
  stop when time > $&tmove
  resume
  alter vinp_p dc = $&xpp
  alter vinn_p dc = $&xpn
  alter vinp_n dc = $&xnp
  alter vinn_n dc = $&xnn
  delete all
  stop when time > $&tread
  resume
  let n = length(time) - 1
  let qp_end = v(qp_p)[n] - v(qn_p)[n]
  let qn_end = v(qp_n)[n] - v(qn_n)[n]
  let memory_decisions = memory_decisions + 2
  * the range's ends must decide, and with the input's sign. A trial near the flip point may not have
  * decided by the read, and its sign then tells the side it is leaving for.
  if trial < 2
    if abs(qp_end) < vh
      let ok = 0
    end
    if abs(qn_end) < vh
      let ok = 0
    end
  end
  if trial = 0
    if qp_end > 0
      let ok = 0
    end
    if qn_end > 0
      let ok = 0
    end
    let d_p = dr
    let d_n = dr
  end
  if trial = 1
    if qp_end < 0
      let ok = 0
    end
    if qn_end < 0
      let ok = 0
    end
  end
  if trial > 1
    if qp_end > 0
      let hi_p = d_p
    else
      let lo_p = d_p
    end
    if qn_end > 0
      let hi_n = d_n
    else
      let lo_n = d_n
    end
  end
  if trial > 0
    let d_p = 0.5 * (lo_p + hi_p)
    let d_n = 0.5 * (lo_n + hi_n)
  end
  let trial = trial + 1
end

if ok = 1
  let flip_pos_mv = d_p * 1e3
  let flip_neg_mv = d_n * 1e3
  let memory_mv = flip_pos_mv - flip_neg_mv
  print flip_pos_mv
  print flip_neg_mv
  print memory_mv
else
  echo "memory_mv = failed"
end
print memory_decisions
.endc
.end
