* offset bench


.param tedge = 20p
* search range, both ends of +-drange
.param drange = 51.2m

VDDA vdd 0 {vdd}
VCLK vclk 0 {vdd}
VCK ck 0 pulse(0 {vdd} {0.5/fclk} {tedge} {tedge} {0.5/fclk - tedge} {1/fclk})
VCAL cal 0 0
* the control script moves both inputs with alter, a quarter period into each reset half
VINP inp 0 {vcm - drange/2}
VINN inn 0 {vcm + drange/2}

XDUT inp inn ck cal cal qp qn str1 str2 vdd vclk 0 comparator_top
CQP qp 0 {cload}
CQN qn 0 {cload}

.csparam tp = {1/fclk}
.csparam vc = {vcm}
.csparam vs = {vdd}
.csparam dr = {drange}
* 1 settling cycle and at most 22 decisions
.tran 1p {24/fclk}

.control
let vh = 0.5 * vs
let nhalve = 8
let nramp = 8
* the ramp runs 4 steps past the last coarse step. The last decision moves the threshold by less than
* one step, but a point that decided positive after a positive decision can decide negative on the ramp.
let nover = 4
let lo = -dr
let hi = dr
let d = -dr
let step = 0
let j = 0
let k = 0
* phase 0 low end, 1 high end, 2 halving, 3 ramp, 4 found, 5 failed
let phase = 0
let offset_decisions = 0

* cycle 0 settles, cycle 1 decides first
let m = 1
let tread = (m + 0.975) * tp
stop when time > $&tread
run

while phase < 4
  let n = length(time) - 1
  let dq = v(qp)[n] - v(qn)[n]
  let offset_decisions = offset_decisions + 1
  let pos = 0
  if dq > 0
    let pos = 1
  end

  if abs(dq) < vh
    let phase = 5
  else
    if phase = 3
      if pos = 1
        let phase = 4
      else
        let j = j + 1
        if j > nramp + nover
          let phase = 5
        else
          let d = lo + j * step
        end
      end
    end
    if phase = 2
      if pos = 1
        let hi = d
      else
        let lo = d
      end
      let k = k + 1
      if k < nhalve
        let d = 0.5 * (lo + hi)
      else
        let phase = 3
        let step = (hi - lo) / nramp
        let j = 1
        let d = lo + step
      end
    end
    if phase = 1
      if pos = 1
        let phase = 2
        let d = 0.5 * (lo + hi)
      else
        let phase = 5
      end
    end
    if phase = 0
      if pos = 1
        let phase = 5
      else
        let phase = 1
        let d = dr
      end
    end
  end

  * next input a quarter period into the reset half, read just before CK falls
  if phase < 4
    let m = m + 1
    let tmove = (m + 0.25) * tp
    let tread = (m + 0.975) * tp
    let xp = vc + 0.5 * d
    let xn = vc - 0.5 * d
    delete all
    stop when time > $&tmove
    resume
    alter vinp dc = $&xp
    alter vinn dc = $&xn
    delete all
    stop when time > $&tread
    resume
  end
end

if phase = 4
  let offset_mv = (d - 0.5 * step) * 1e3
  print offset_mv
else
  echo "offset_mv = failed"
end
print offset_decisions
.endc
.end
