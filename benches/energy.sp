* energy bench

.param dvin = 1m
.param tedge = 20p

VDDA vdd 0 {vdd}
VCLK vclk 0 {vdd}
VCK ck 0 pulse(0 {vdd} {0.5/fclk} {tedge} {tedge} {0.5/fclk - tedge} {1/fclk})
VCAL cal 0 0
* sign alternates, positive in even cycles, and moves a quarter period into each reset half
VINP inp 0 pulse({vcm - dvin/2} {vcm + dvin/2} {0.25/fclk} {tedge} {tedge} {1/fclk - tedge} {2/fclk})
VINN inn 0 pulse({vcm + dvin/2} {vcm - dvin/2} {0.25/fclk} {tedge} {tedge} {1/fclk - tedge} {2/fclk})

XDUT inp inn ck cal cal qp qn str1 str2 vdd vclk 0 comparator_top
CQP qp 0 {cload}
CQN qn 0 {cload}

VTPER tper 0 {1/fclk}
.tran 1p {10/fclk}

.control
run
let vh = 0.5 * v(vdd)[0]
let vs = v(vdd)[0]
let tp = v(tper)[0]
let dq = v(qp) - v(qn)
let ta = 2 * tp
let tb = 10 * tp
meas tran qdd integ i(vdda) from=$&ta to=$&tb
meas tran qclk integ i(vclk) from=$&ta to=$&tb
* sign of each of the 8 decisions
let wrong = 0
let m = 2
while m < 10
  let tchk = (m + 0.975) * tp
  meas tran dend find dq at=$&tchk
  let want = 1 - 2 * (m - 2 * floor(m / 2))
  if dend * want < vh
    let wrong = wrong + 1
  end
  let m = m + 1
end
* mean per decision
if wrong = 0
  let energy_fj = -vs * (qdd + qclk) / 8 * 1e15
  let energy_vdd_fj = -vs * qdd / 8 * 1e15
  let energy_clk_fj = -vs * qclk / 8 * 1e15
  print energy_fj
  print energy_vdd_fj
  print energy_clk_fj
else
  echo "energy_fj = failed"
end
.endc
.end
