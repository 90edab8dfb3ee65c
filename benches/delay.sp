* delay: clock-to-output delay of the comparator at dVin +1 mV and -1 mV; prints delay_ps, the slower.
* Two instances, each with its own clock drivers. Cycle 1 decides the opposite sign (the worst memory
* of the last decision); cycle 2 decides the measured sign. The delay runs from STR1 rising through
* VDD/2 until the outputs differ by VDD/2 with the right sign. A wrong sign, or a decision not made
* within the evaluation half-period, prints delay_ps = failed: never a value.
* It also prints dstr_ps, the measured STR1-to-STR2 delay, and str_fall_order_ps (STR1's fall after
* STR2's), both from the transistor-level clock drivers at this corner. Clocks whose STR1 falls before
* STR2 break the bench's conditions: delay_ps = failed (fault str1_falls_first).
* Counts (docs/budget.md): 1 transient, 2 cycles of 1/fclk, 2 decisions measured.

.include benches/clocks.spice
.include build/netlist/dstr.spice

.param dvin = 1m
.param tper = {1/fclk}
.param tedge = 20p
* The inputs step during cycle 2's reset half, a quarter period before STR1 rises.
.param tstep = {1.25/fclk}

VDDA vdd 0 {vdd}
VCLK vclk 0 {vdd}
VCK ck 0 pulse(0 {vdd} {0.5/fclk} {tedge} {tedge} {0.5/fclk - tedge} {1/fclk})
VCAL cal 0 0

* Instance P: -1 mV then +1 mV. Instance N: +1 mV then -1 mV.
VINPP inpp 0 pwl(0 {vcm - dvin/2} {tstep} {vcm - dvin/2} {tstep + tedge} {vcm + dvin/2})
VINNP innp 0 pwl(0 {vcm + dvin/2} {tstep} {vcm + dvin/2} {tstep + tedge} {vcm - dvin/2})
VINPN inpn 0 pwl(0 {vcm + dvin/2} {tstep} {vcm + dvin/2} {tstep + tedge} {vcm - dvin/2})
VINNN innn 0 pwl(0 {vcm - dvin/2} {tstep} {vcm - dvin/2} {tstep + tedge} {vcm + dvin/2})

XCKP ck str1p str2p vclk 0 lus_clockgen
XCKN ck str1n str2n vclk 0 lus_clockgen
XDUTP inpp innp str1p str2p cal cal qpp qnp vdd 0 comparator
XDUTN inpn innn str1n str2n cal cal qpn qnn vdd 0 comparator
CQPP qpp 0 {cload}
CQNP qnp 0 {cload}
CQPN qpn 0 {cload}
CQNN qnn 0 {cload}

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
let dqp = v(qpp) - v(qnp)
let dqn = v(qnn) - v(qpn)
* STR1's rise of cycle 2, then the first time after it that the outputs part by VDD/2 each way.
meas tran t1p when v(str1p)=$&vh rise=1 td=$&t0
meas tran t1n when v(str1n)=$&vh rise=1 td=$&t0
meas tran tgoodp when dqp=$&vh rise=1 td=$&t0
meas tran tgoodn when dqn=$&vh rise=1 td=$&t0
* The sign is read at the end of the evaluation half-period: a latch does not turn back once decided.
meas tran vendp find dqp at=$&tsign
meas tran vendn find dqn at=$&tsign
let ok = 1
if tgoodp > tend
  let ok = 0
end
if tgoodn > tend
  let ok = 0
end
if vendp < vh
  let ok = 0
end
if vendn < vh
  let ok = 0
end
let dpos = (tgoodp - t1p) * 1e12
let dneg = (tgoodn - t1n) * 1e12
meas tran dstrrise when v(str2p)=$&vh rise=1 td=$&t0
let dstr_ps = (dstrrise - t1p) * 1e12
* STR2 before STR1 is no phase 1 at all: the bench's conditions do not hold.
if dstr_ps < 0
  let ok = 0
end
* The order of the falling edges: STR1 must fall after STR2 (a positive figure), or TIP/TIN would be
* recharged under a live latch.
meas tran t2fall when v(str2p)=$&vh fall=1 td=$&t0
meas tran t1fall when v(str1p)=$&vh fall=1 td=$&t0
let str_fall_order_ps = (t1fall - t2fall) * 1e12
if str_fall_order_ps < 0
  let ok = 0
end
if ok = 1
  let delay_ps = dpos
  if dneg > dpos
    let delay_ps = dneg
  end
  print delay_ps
  print dstr_ps
  print str_fall_order_ps
else
  echo "delay_ps = failed"
end
.endc
.end
