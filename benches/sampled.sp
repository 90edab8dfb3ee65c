* sampled-input bench: decisions at 1 mV with each input held on 20 fF after a sampling switch

.param dvin = 1m
.param tedge = 20p
.param csample = 20f
* the switch opens this long before STR1 rises through VDD/2 at the cell's pins: about 80 to 150 ps
* before CK rises, where the reset must be complete
.param tlead = 250p

VDDA vdd 0 {vdd}
VCLK vclk 0 {vdd}
VCK ck 0 pulse(0 {vdd} {0.5/fclk} {tedge} {tedge} {0.5/fclk - tedge} {1/fclk})
VCAL cal 0 0
* the sampled sources; the control script moves them with alter, a quarter period into each reset half
VSP srcp 0 {vcm - dvin/2}
VSN srcn 0 {vcm + dvin/2}
* ideal switches of 100 Ohm, closed while the control node is at 1 V
VSW swc 0 1
SP srcp inp swc 0 sampler
SN srcn inn swc 0 sampler
.model sampler sw vt=0.5 vh=0.1 ron=100 roff=1e12
CHP inp 0 {csample}
CHN inn 0 {csample}

XDUT inp inn ck cal cal qp qn str1 str2 vdd vclk 0 comparator_top
CQP qp 0 {cload}
CQN qn 0 {cload}

.csparam tp = {1/fclk}
.csparam vc = {vcm}
.csparam vs = {vdd}
.csparam dv = {dvin}
.csparam lead = {tlead}
* 1 settling cycle at -1 mV, then six decisions
.tran 1p {7/fclk}

.control
let vh = 0.5 * vs
* signs of the six decisions
let signs = vector(6)
let signs[0] = 1
let signs[1] = 1
let signs[2] = 1
let signs[3] = -1
let signs[4] = -1
let signs[5] = 1
let wrong_decisions = 0
let worst_held_mv = 0

* cycle 0 decides with the switch closed, and times STR1 after CK at the cell's pins
let tread = 0.975 * tp
stop when time > $&tread
run
let tck = 0.5 * tp
meas tran ts1 when v(str1)=$&vh rise=1
let d1 = ts1 - tck

let k = 0
while k < 6
  * cycle m: close at CK's fall, move the sources, open the lead before STR1, read before CK falls
  let m = k + 1
  let tclose = m * tp
  let tmove = (m + 0.25) * tp
  let topen = (m + 0.5) * tp + d1 - lead
  let tread = (m + 0.975) * tp
  let xp = vc + 0.5 * dv * signs[k]
  let xn = vc - 0.5 * dv * signs[k]
  delete all
  stop when time > $&tclose
  resume
  alter vsw dc = 1
  delete all
  stop when time > $&tmove
  resume
  alter vsp dc = $&xp
  alter vsn dc = $&xn
  delete all
  stop when time > $&topen
  resume
  alter vsw dc = 0
  delete all
  stop when time > $&tread
  resume
  let n = length(time) - 1
  let dq = (v(qp)[n] - v(qn)[n]) * signs[k]
  if dq < vh
    let wrong_decisions = wrong_decisions + 1
  end
  * the held difference as STR1 rises, against the source's
  let ts = (m + 0.5) * tp + d1
  meas tran held find v(inp) at=$&ts
  meas tran heln find v(inn) at=$&ts
  let err = abs((held - heln) - dv * signs[k]) * 1e3
  if err > worst_held_mv
    let worst_held_mv = err
  end
  let k = k + 1
end

print wrong_decisions
print worst_held_mv
.endc
.end
