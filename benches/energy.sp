* energy bench

.param dvin = 1m
.param tedge = 20p

VDDA vdd 0 {vdd}
VCLK vclk 0 {vdd}
* CK comes from a bench inverter on its own source VCKD; an equal inverter with no load beside it
* gives the inverters' own energy, so that the difference is the CK pin's (ck_energy_fj)
VCKD vckd 0 {vdd}
VCKB ckb 0 pulse({vdd} 0 {0.5/fclk} {tedge} {tedge} {0.5/fclk - tedge} {1/fclk})
XCKN ck ckb 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1
XCKP ck ckb vckd vckd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1
XIDN idle ckb 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1
XIDP idle ckb vckd_idle vckd_idle sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1
VCKD_IDLE vckd_idle 0 {vdd}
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
meas tran qck integ i(vckd) from=$&ta to=$&tb
meas tran qidle integ i(vckd_idle) from=$&ta to=$&tb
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
  let ck_energy_fj = -vs * (qck - qidle) / 8 * 1e15
  print ck_energy_fj
else
  echo "energy_fj = failed"
end
.endc
.end
