# luslatch comparator: design notes

## Hand sizing

Design point: `designs/comparator.toml`. Clock drivers: `benches/clocks.spice`. Figures from signoff's
own extraction of the layout that `luslatch build` draws from this point (20.86 um x 12.67 um, 264.4 um2).
SKY130 tt/ss/ff/sf/fs, 27 C, VCM = VDD/2, 10 fF on each output, 500 MHz, ngspice-45, one thread a run.
The committed point is attempt l1 (rows 111 on of "Attempts"): the memory-free f02 grown on the
mirror-exact layout (docs/layout.md, "Pair balance"): M1/M2 14 um, M5 6 um in one finger, M6/M7 6 um,
M8/M9 5 um, M3/M4 1.7 um nf 2, M10/M11 2.0 um nf 2, M12/M13 4 um.
- The tables under "Extracted figures of f02 (the earlier generator)" are those of f02 on an earlier generator.

### The committed point, l1

Commands, 2026-12-25: `.venv/bin/python -m luslatch.cli build designs/comparator.toml --out build`, then
`signoff run signoff/luslatch.toml` (the whole sign-off run; figures from
build/signoff/luslatch/spec/values.csv and the run logs). Extracted netlist, 264.4 um2, 27 C.

| corner | delay_ps | dstr_ps | STR1 falls after STR2, ps |
|---|---|---|---|
| tt 1.80 V | 285.6 | 86.7 | 109.3 |
| ss 1.62 V | 518.1 (over 450 ps) | 122.8 | 157.7 |
| ss 1.98 V | 266.5 | 83.5 | 109.0 |
| ff 1.62 V | 320.3 | 95.0 | 112.1 |
| ff 1.98 V | 198.4 | 69.4 | 82.0 |
| sf 1.62 V | 399.1 | 113.8 | 136.2 |
| sf 1.98 V | 221.4 | 78.9 | 96.5 |
| fs 1.62 V | 415.1 | 101.3 | 131.6 |
| fs 1.98 V | 235.9 | 71.7 | 92.9 |

- Every corner decides right in all four histories.
- Stretch row delay_temperature: 733.5 ps at ss 1.62 V, -40 C; 504.0 ps at sf 1.62 V, -40 C; 494.9 ps at
  fs 1.62 V, -40 C; the other 15 within 450 ps.
- Energy at tt: 657.0 fJ per decision: 428.9 fJ from VDD, 228.1 fJ from VCLK, of which 147.6 fJ charges
  the cell's STR1 and STR2 nets.
- The trade-off: from g4 (531.7 fJ) to l1 the worst delay fell from 645 ps (h1, mirror-exact layout) to
  518 ps for 125 fJ more; l4 reached 504 ps for 742 fJ.

### Earlier: g4, before the mirror-exact layout


Commands, 2026-12-25: `.venv/bin/python -m luslatch.cli build designs/comparator.toml --out build`, then
`signoff sim signoff/luslatch.toml delay --corner C` for each corner and
`signoff sim signoff/luslatch.toml energy --corner tt`. Extracted netlist, 212.6 um2, 27 C.

| corner | delay_ps | note |
|---|---|---|
| tt 1.80 V | 372.2 | |
| ss 1.62 V | 812.6 | over 450 ps |
| ss 1.98 V | 350.7 | |
| ff 1.62 V | 417.5 | |
| ff 1.98 V | 253.4 | |
| sf 1.62 V | 518.7 | over 450 ps |
| sf 1.98 V | 283.4 | |
| fs 1.62 V | no value | -1 mV decides right in 452 ps in both histories; +1 mV decides wrong in both (QP - QN at the end of evaluation: -0.47 V after -1 mV, -0.14 V after +1 mV) |
| fs 1.98 V | 309.3 | |

- Energy at tt: 531.7 fJ per decision: 316.7 fJ from VDD, 215.0 fJ from VCLK, of which 134.1 fJ charges
  the cell's STR1 and STR2 nets.
- The schematic of the same point decides all four histories at fs 1.62 V in 362.2 ps
  (`signoff sim ... delay --corner fs_1v62 --schematic`). The extracted cell's failure there is a
  systematic offset of more than 1 mV, not memory: the wrong sign comes after either history.

### Systematic offset of the extracted layout

- The budget is 0.05 mV (architecture section 2). The extracted cell of g4 misses it by more than 20 times.
- Its wiring is not exactly mirrored (signoff's pex netlist, Cw lines summed per pair of nets, 2026-12-25):
  TIP 7.665 fF against TIN 7.589 fF; TAIL-TIP 2.385 fF against TAIL-TIN 2.299 fF; INP-VSS 1.965 fF
  against INN-VSS 1.924 fF. Devices and their diffusions are mirrored exactly.
- TIP carries 1 % more capacitance, so it falls later, as if INN were higher: it favours a negative
  decision, as seen at fs 1.62 V. At a first-stage gain near 2, 1 % of a 0.3 V swing is about 1.5 mV
  at the input.
- Part of what the sizing rounds took for decision memory may be this offset: it decides the same way
  whatever the history, and the slow corners, where the latch starts from the smallest seed, show it first.
- Mended in the layout (docs/layout.md, "Pair balance"): identical VSS shields around each crossing and a
  TAIL bus mirrored about the input crossing. Every pair's extracted wiring now agrees within 0.002 fF
  (benchmarks/pair_balance.py on the pex netlist of l1: largest imbalance INP/INN -0.0014 fF, 0.03 %).
  g4 on that layout (h1) decided every history right at every corner. The offset itself is not measured:
  the offset bench is not built.

### Extracted figures of f02 (the earlier generator)

Commands, 2026-12-25: `.venv/bin/python -m luslatch.cli build designs/comparator.toml --out build`, then
`taskset -c 2-5 signoff sim signoff/luslatch.toml delay --corner tt,ss_1v62,ss_1v98,ff_1v62,ff_1v98,sf_1v62,sf_1v98,fs_1v62,fs_1v98`
and `taskset -c 2-5 signoff sim signoff/luslatch.toml energy --corner tt`. Delay bench with four
histories (benches/delay.sp: +1/-1, -1/+1, +1/+1, -1/-1 mV; the slowest of the four). Extracted netlists,
not a sign-off.

| corner | VDD | delay_ps | dstr_ps | STR1 fall after STR2 fall, ps | delay_ps at -40 C | delay_ps at 125 C |
|---|---|---|---|---|---|---|
| tt | 1.80 | 346.2 | 80.3 | 102.8 | 368.5 | 343.4 |
| ss | 1.62 | 681.7 | 113.6 | 148.7 | failed | 548.0 |
| ss | 1.98 | 328.7 | 77.4 | 102.5 | 330.0 | 338.9 |
| ff | 1.62 | 383.8 | 87.4 | 105.5 | 436.6 | 366.5 |
| ff | 1.98 | 239.5 | 64.0 | 77.0 | 229.4 | 257.6 |
| sf | 1.62 | 513.7 | 105.1 | 128.7 | failed | 425.7 |
| sf | 1.98 | 269.3 | 72.8 | 90.7 | 265.8 | 281.1 |
| fs | 1.62 | 518.8 | 93.7 | 123.6 | 686.7 | 460.3 |
| fs | 1.98 | 286.0 | 66.6 | 87.1 | 277.3 | 304.7 |

- Every history decides with the right sign at all nine corners at 27 C. No figure rests on the
  memory of the last decision ("Decision memory").
- Delay row (450 ps): missed at ss 1.62 V (681.7 ps), fs 1.62 V (518.8 ps) and sf 1.62 V (513.7 ps).
  Met at the other six corners.
- Slowest history: -1 mV after +1 mV (pn) at ss and sf 1.62 V, -1 mV twice (nn) at fs 1.62 V. The four
  histories lie within 71 ps of each other at ss 1.62 V.
- Delay at -40 C and 125 C (stretch row): ss 1.62 V and sf 1.62 V at -40 C give no value. All four
  histories decide with the right sign there, but not to VDD/2 within the evaluation half-period.
- The previous point (0.7 um M3/M4, attempt m02) read 380.8 ps worst under the two-history bench. Under
  the four-history bench it gives no value at tt: its figures rested on the memory.

Energy at tt, 1.8 V (same command, energy bench):

| part | fJ per decision |
|---|---|
| energy_fj (VDD and VCLK) | 558.1 |
| from VDD | 344.2 |
| from VCLK | 213.9 |
| of VCLK, into the cell's STR1 and STR2 nets | 132.9 |

- Energy row (300 fJ): missed by 258 fJ. Margin (255 fJ): missed by 303 fJ.
- Against the previous point (450.1 fJ): 108 fJ more. M3/M4, M5, M8/M9 and M12/M13 load the clock nets
  (STR1 and STR2 charge 85.3 -> 132.9 fJ) and add diffusion on TIP/TIN and QP/QN.

### Where the energy goes (tt, 1.8 V, extracted; the previous point m02, not re-measured)

Made by: the energy bench's deck from signoff's run directory, with 0 V ammeters on the VDD side of each
PMOS group and a supply of its own for each clock gate; ngspice-45, one thread, 2026-12-25.

| sink | fJ | note |
|---|---|---|
| VDD through M3/M4: TIP, TIN from VSS to VDD | 122.1 | about 18.8 fF each; M12/M13 empty both every cycle |
| VDD through M10/M11: the losing output, and the gap | 118.6 | QN/QP: 10 fF load, 7.2 fF wire, latch gates and drains |
| VDD through M8/M9: the winning output's dip | 57.1 | both outputs fall together before they part |
| VCLK into the cell's STR2 net (M10-M13 gates, 5.4 fF wire) | 54.9 | about 17 fF |
| VCLK into the cell's STR1 net (M3-M5 gates, 4.3 fF wire) | 30.4 | about 9 fF |
| VCLK, NAND (its output node and XI2's gate) | 32.5 | |
| VCLK, NOR (its output node and XI3's gate) | 19.8 | |
| VCLK, XI2 and XI3 themselves (drains, crossover) | 14.8 | |

- The phase-1 current VDD -> M10 -> M6 -> TIP -> M1 -> M5 is negligible here: VDD gives no net charge
  during dSTR (62.6 ps at tt). TIP has not fallen a threshold below VDD before STR2 rises, so M6 stays off.
- The reset gap costs no energy either: M5 carries almost no charge in it. Gaps of 100 ps and 73 ps
  at tt drew 375.3 fJ and 374.5 fJ from VDD (attempts c04 and d02).
- Extracted wiring: TIP 8.4 fF, QN 7.2 fF, STR2 5.4 fF, STR1 4.3 fF. TIP also carries 7.5 um2 of
  diffusion (M1 drains, the dummies tied to TIP, M6 source, M12 and M3 drains).

### What limits the energy

- All devices at the smallest size the generator draws (M1 6/0.15 um, M5 1 um, the rest 0.84 um, M3/M4
  0.42 um) and minimum clock gates: 300.2 fJ at tt (VDD 211.1 fJ, VCLK 89.2 fJ). That point takes
  619.8 ps at tt and makes no decision at ss 1.62 V or fs 1.62 V (attempt g01).
- So no sizing of this circuit, layout and clock structure meets the energy row (300 fJ) and the delay
  row (450 ps) together. The margin (255 fJ) lies below that floor.
- The floor: TIP and TIN swing fully every cycle (M12/M13 pull both to VSS), the losing output swings
  fully and the winning one dips, the 10 fF loads are fixed, and each clock net swings fully through
  two driver stages.
- Near the design point every size that saves energy costs 1.5 to 2.5 ps a fJ at the worst corner.
  Clock-driver sizes bought 3 to 5 ps a fJ; the tail, the latch PMOS and the NOR output node gave both.

### Rows: device, size, why (l1)

| device | W / L / nf | why |
|---|---|---|
| M1, M2 | 14 um / 0.15 um / 4 | W*L 2.1 um2 (floor 0.9 um2); nf even for the ABBA rows, 2 fingers a letter so the dummies sit on TAIL. 10 -> 14 um: 564 -> 549 ps at ss 1.62 V (j4, k1); 20 um: slower (l2). |
| M1c, M2c | 0.5 / 0.15 / 1 | Off in these benches (CALP = CALN = 0). Sized with the charge pump later. |
| M3, M4 | 1.7 / 0.15 / 2 | Precharge ends before phase 1 ("Decision memory"). 0.7 um: same sign twice fails (h4). 2.0 um: slower (k5). |
| M5 | 6.0 / 0.15 / 1 | 4 -> 6 um: 528 -> 518 ps at ss 1.62 V (k3, l1). The generator refuses tail fingers under about 2 um. |
| M6, M7 | 6 / 0.15 / 2 | 3 -> 5 um: 645 -> 593 ps at ss 1.62 V (h1, j1). 4 um in 1 um fingers: slower (j5). |
| M8, M9 | 5 / 0.15 / 2 | With M6/M7 6 um and M1/M2 14 um: 549 -> 528 ps (k1, k3). |
| M10, M11 | 2.0 / 0.15 / 2 | 1.5 um: no value at ss 1.62 V before the mirror-exact layout (g1); 2.5 um no faster (i6) and, with M12/M13 at 6 um, the memory returns (l5). |
| M12, M13 | 4 / 0.15 / 2 | The pull-down path that STR2 opens. 6 um: no faster (i5). |
| dSTR | 86.7 ps at tt (no slow pair) | Set by the clock drivers. One slow pair: 63 ps slower at ss 1.62 V (i1). |

### Offset contributions (estimate for l1, A_VT about 5 mV*um for both device types)

- Input pair M1/M2: W*L 2.1 um2. sigma(dVth) = sqrt(2) * 5 / sqrt(2.1) = 4.9 mV at the input.
- Latch NMOS M6/M7: W*L 0.9 um2. 7.5 mV at the latch; over a first-stage gain of about 1.9 (measured on
  an earlier point, not re-measured), 3.9 mV.
- Latch PMOS M8/M9: W*L 0.75 um2. 8.2 mV at the latch; over the same gain, 4.3 mV.
- Sum of squares: about 7.6 mV against the 11.6 mV target. The latch terms rest on a rough gain.
- Not counted: A_beta terms, and M3/M4 mismatch, which sets the unfinished precharge of TIP/TIN apart
  ("Decision memory").

### Why larger latches failed at ss 1.62 V (previous point, schematic)

- The delay bench decides the opposite sign in cycle 1, then the measured sign in cycle 2.
- With M10/M11 at 1 um and latch devices at 4 um and up, QN/QP did not return to VDD within the reset.
- STR2 falls first. Until STR1 falls, M7 (gate QN high, source TIN held low by M2/M5) holds QP low
  against M11; the residue at the next STR1 edge outweighed the seed from 1 mV.
- At this point M10/M11 at 1.5 um decide at every corner; 1.0 um did not (attempt e07).

### Decision memory

- The previous decision stays on TIP/TIN. In the gap, M10 recharges the losing output through M6 into
  TIP (M5 carries almost nothing then). M3/M4 at 0.7 um do not finish the precharge within the reset.
- So TIP and TIN start phase 1 unequal, and the imbalance favours the opposite of the previous decision.
- Measured with benches/char/dstr_line.sp (+1 mV held every cycle) on the extracted previous point
  (attempt m02, M3/M4 0.7 um), 2026-12-25: TIN - TIP at STR1's rise (10 % of VDD) of cycle 2, and the sign cycle 2 decides.

| corner | VDD | TIP below VDD, mV | TIN - TIP, mV | cycle 2 with +1 mV repeated |
|---|---|---|---|---|
| tt | 1.80 | -2.7 | -13.9 | wrong sign |
| ss | 1.62 | 72.7 | -174.0 | wrong sign |
| ss | 1.98 | 3.1 | -26.4 | wrong sign |
| ff | 1.62 | -4.6 | -9.1 | wrong sign |
| ff | 1.98 | -7.2 | -0.8 | right sign |
| sf | 1.62 | 18.5 | -63.4 | wrong sign |
| sf | 1.98 | -5.9 | -6.0 | right sign |
| fs | 1.62 | 5.5 | -34.4 | wrong sign |
| fs | 1.98 | -5.1 | -4.6 | right sign |

- The point before it (attempt a00, M3/M4 0.7 um, old clocks) shows the same: -19.3 mV and a wrong sign at tt,
  -154.3 mV and a wrong sign at ss 1.62 V. With -1 mV repeated, cycle 2 is wrong too; cycle 3 is right.
  The comparator alternates under a held input of 1 mV.
- The delay bench now measures all four histories (benches/delay.sp). With M3/M4 at 0.7 um it gives no
  value at tt: +1 mV twice and -1 mV twice decide the wrong sign.

### What fixed it (the design point, attempt f02)

- M3/M4 1.4 um (nf 2): the precharge of TIP/TIN nearly ends within the reset.
- A shorter reset gap: NOR PMOS 1.0 -> 2.52 um, XI3 NMOS 0.7 -> 1.4 um. STR1 falls 102.8 ps after STR2 at
  tt (147.4 ps before). M10 has less time to charge the losing side's TIP or TIN through M6/M7.
- A second memory has the other sign. When QP/QN are not fully recharged, the last decision is
  favoured again: the alternating histories then decide the wrong sign. M10/M11 at 1.0 or 1.2 um (q07,
  r04) and M8/M9 with M12/M13 at 6 um (s03) show it. M10/M11 at 2.0 um strengthen the first memory
  instead (t02). M10/M11 stay at 1.5 um.

TIN - TIP at STR1's rise (10 % of VDD) of the measured cycle, by the last decision. Made by: signoff's
delay deck of each corner (build/signoff/luslatch.sim.delay/spec/delay/CORNER/run.sp, the extracted
design point) with `meas` of v(xdut_*.tip) and v(xdut_*.tin) added, `ngspice -b`, one thread, 2026-12-25.
Last decision +1 mV: instances pp and pn. Last decision -1 mV: nn and np. A negative TIN - TIP favours a
negative decision.

| corner | VDD | TIP above VDD, mV (pp) | TIN - TIP after +1 mV, mV (pp / pn) | TIN - TIP after -1 mV, mV (nn / np) | all four histories |
|---|---|---|---|---|---|
| tt | 1.80 | 9.2 | -0.05 / -0.07 | 0.05 / 0.06 | right sign |
| ss | 1.62 | 4.0 | -5.55 / -5.57 | 5.45 / 5.48 | right sign |
| ss | 1.98 | 9.4 | -0.17 / -0.18 | 0.16 / 0.17 | right sign |
| ff | 1.62 | 8.9 | -0.02 / -0.04 | 0.02 / 0.04 | right sign |
| ff | 1.98 | 10.7 | 0.00 / -0.01 | -0.01 / 0.01 | right sign |
| sf | 1.62 | 9.1 | -0.67 / -0.68 | 0.64 / 0.65 | right sign |
| sf | 1.98 | 11.6 | -0.02 / -0.03 | 0.02 / 0.02 | right sign |
| fs | 1.62 | 7.1 | -0.34 / -0.37 | 0.34 / 0.36 | right sign |
| fs | 1.98 | 8.7 | 0.00 / -0.02 | 0.00 / 0.02 | right sign |

- TIP starts above VDD at 10 % of STR1: STR1's edge couples through the gate-drain capacitance of M3.
- ss 1.62 V keeps 5.5 mV of memory at 10 % of STR1. It still decides right: M3/M4 conduct through most
  of STR1's slow rise there and pull TIP/TIN closer before M5 draws current. It is the thinnest case:
  1.2 um M3/M4 (r05) and M10/M11 2.0 um (t02) fail there.
- At -40 C the delay bench gives no value at ss 1.62 V and sf 1.62 V. All four histories decide with
  the right sign but too slowly (ss 1.62 V: QP - QN at 0.11 to 0.98 V at the end of the half-period).

## M12/M13

- Connection: M12 drain TIP, gate STR2, source VSS; M13 drain TIN, gate STR2, source VSS; body VSS.
- Reading of Section II.B.b: "an extra pull down path to shorten the regeneration time after the
  regeneration process begins", opened by STR2. It bypasses the input pair and the tail, so the latch
  NMOS M6/M7 get their sources pulled to VSS directly.
- The other reading: Section II.A counts M12/M13 among the "back-to-back dynamic inverters", which fits
  a cross-coupled NMOS pair on QN/QP. With the cell's ports (STR2 only, no inverted STR2) that pair needs
  a tail switch, an added device, and it pulls both outputs down together from VDD before they part.
  A first trial of it (schematic, tt and ss 1.62 V, 2026-12-25) was no faster; that trial also had the
  weak M10/M11 later found to carry the decision over, so it does not settle the question.
- No static current after the decision (QN = 0, QP = VDD; the reverse is the mirror image):
  - STR1 = STR2 = VDD: M3, M4 (gate STR1) and M10, M11 (gate STR2) are off.
  - M8 (gate QP = VDD) is off. M7 (gate QN = 0) is off.
  - M6 is on with QN = TIP = 0: no voltage across it. M9 is on with QP = VDD: no voltage across it.
  - M12, M13 are on with TIP = TIN = 0. M1, M2, M5 are on with TIP = TIN = TAIL = 0.
  - No path from VDD to VSS has every device on: VDD reaches only QP (through M9), and QP's path to
    VSS is M7, which is off.
- What does flow after the decision: in the gap (STR2 low, STR1 high) M10 recharges the losing output through M6 into TIP. M5 carries almost no current then (TIP and TAIL are near VSS); the charge stays on TIP and is the decision memory (section "Decision memory").

## Clock drivers

- benches/clocks.spice, one lus_clockgen per comparator, on VCLK at {vdd}. Every gate is transistor level.
- STR1 = CK OR STR2: NOR of CK and STR2, then XI3.
- STR2 = DP AND CK: NAND of the dSTR line's output DP (STR1 at the cell) and CK, then XI2.
- dSTR > 0: STR2 cannot rise before the NAND sees STR1 rise at the cell's own net.
- STR2 falls before STR1: the NOR holds STR1 high until it sees STR2 low. Lag, STR1's fall after STR2's:
  77.0 ps (ff 1.98 V) to 148.7 ps (ss 1.62 V) at the design point.
- CK is the ideal system clock. Gates on CK cost VCLK nothing. So the NMOS on CK are wide (NAND 4.0 um,
  NOR 1.0 um). Gates on STR1, STR2, S1B and S2B cost VCLK^2 a cycle each, so those are small.
- NAND input order: DP on the NMOS next to the output, CK on the NMOS next to VSS. The node between
  them is already empty when DP rises. This order, with the NAND sizes of attempt c01, took 16 ps off
  fs 1.62 V at no energy.
- NOR: PMOS 2.52 um each, XI3 NMOS 1.4 um. They make STR1's fall, so the reset gap is short (102.8 ps
  at tt) and M3/M4 get a longer reset ("Decision memory"). NOR PMOS 3.5 um with XI3 NMOS 2.0 um: 20 ps
  slower at ss 1.62 V (u03). XI2 1.4/4.0 um: 3 ps slower there (s04).
- Fan-out (loads of the previous point): XI3 (0.7/2.4 um) into STR1 about 9 fF of cell and the NAND's DP input; XI2 (1.0/3.0 um) into
  STR2 about 17 fF and the NOR's STR2 input. About 2 to 3. The previous drivers, near fan-out 4, made
  dSTR 131 ps at tt (attempt a00). A smaller XI3 cost 2 ps a fJ (attempt h02).
- Sizes, um (wn / wp; NAND and NOR per device):

| gate | devices |
|---|---|
| XNO (NOR) | NMOS on CK 1.0, NMOS on STR2 0.42, PMOS on CK 2.52 (to VCLK), PMOS on STR2 2.52 (to S1B) |
| XI3 | 1.4 / 2.4 |
| XNA (NAND) | NMOS on DP 1.6 (to S2B), NMOS on CK 4.0 (to VSS), PMOS on DP 0.42, PMOS on CK 0.84 |
| XI2 | 1.0 / 3.0 |

- The dSTR line (luslatch/clocking.py): pairs of lus_inv_slow (0.42/0.84 um at L 0.25 um), or a wire at
  no pair. The design point uses no pair. l1's dSTR at every corner is in "The committed point, l1".

dSTR of f02 (M3/M4 1.4 um; the loads before l1), measured with benches/char/dstr_line.sp (lus_clockgen
into the extracted comparator), 2026-12-25:

| corner | VDD | slow pairs | dstr_ps | STR1 fall after STR2 fall, ps |
|---|---|---|---|---|
| tt | 1.80 | 0 | 80.3 | 102.8 |
| tt | 1.80 | 1 | 181.0 | 102.9 |
| tt | 1.80 | 2 | 276.1 | 102.9 |
| ss | 1.62 | 0 | 113.6 | 148.7 |
| ss | 1.62 | 1 | 260.3 | 148.7 |
| ss | 1.62 | 2 | 398.9 | 148.7 |
| ff | 1.98 | 0 | 64.4 | 77.0 |
| ff | 1.98 | 1 | 139.2 | 77.1 |
| ff | 1.98 | 2 | 208.9 | 77.1 |

- Command: the deck after the header of signoff's own run of that corner
  (build/signoff/luslatch.sim.delay/spec/delay/CORNER/run.sp up to its cells include: models, `.temp 27`,
  `.param vdd=VDD vcm=VDD/2 cload=1e-14 fclk=500000000.0`) and signoff's extracted cell of
  designs/comparator.toml; `ngspice -b`, one thread. Lines of 0, 1 and 2 pairs written by
  luslatch.clocking.line in a copy.
- The rows with 0 pairs agree with the delay bench's dstr_ps at each corner to 0.4 ps.
- Step of one slow pair: 97.9 ps at tt, 142.7 ps at ss 1.62 V, 72.3 ps at ff 1.98 V (mean of two steps).
- luslatch/clocking.py holds the tt figures: PS_AT_NO_PAIR_TT 80.3, PS_PER_PAIR_TT 97.9.

## Attempts

- Each row: one point, built and extracted by signoff, 2026-12-25. Delay: the delay bench at 4 corners
  (tt, ss 1.62 V, fs 1.62 V, sf 1.62 V; screening) or all 9; the worst of them. Energy: the energy bench
  at tt. Commands as in "Hand sizing". Runs kept in the working copy only.
- Names: K1, F3, G, J1 are the cumulative points the rows start from.

| # | id | what changed | corners | worst delay, ps | energy at tt, fJ | note |
|---|---|---|---|---|---|---|
| 1 | a00 | the previous point and clocks | 9 | 420.4 (fs 1.62 V) | 541.2 |  |
| 2 | b01 | M1/M2 10 -> 6 um | 4 | 487.3 (ss 1.62 V) | 503.5 |  |
| 3 | b02 | M12/M13 3 -> 2 um | 4 | 452.5 (fs 1.62 V) | 526.2 |  |
| 4 | b03 | M6/M7 4 -> 3 um | 4 | 447.1 (fs 1.62 V) | 524.0 |  |
| 5 | b04 | XI3 0.58/0.87 -> 1.0/2.0 um | 4 | 402.4 (fs 1.62 V) | 550.7 |  |
| 6 | b05 | XI2 1.04/2.08 -> 1.6/3.2 um | 4 | 412.2 (fs 1.62 V) | 552.2 |  |
| 7 | b06 | M5 4 -> 3 um (kept from here on) | 4 | 420.8 (fs 1.62 V) | 534.4 |  |
| 8 | c01 | NAND: DP next to the output; NMOS DP 0.84, CK 1.68; PMOS DP 0.42, CK 0.84 | 4 | 404.8 (fs 1.62 V) | 534.4 |  |
| 9 | c02 | c01 + XI3 0.7/2.0 um | 4 | 378.8 (fs 1.62 V) | 542.0 |  |
| 10 | c03 | c02 + NOR NMOS on CK 1.0 um, PMOS on CK 3.0 um | 4 | 365.0 (fs 1.62 V) | 541.9 |  |
| 11 | c04 | c03 + XI2 1.2/3.0 um | 4 | 347.4 (fs 1.62 V) | 548.6 |  |
| 12 | d01 | c04 + XI3 NMOS 1.4 um | 4 | 362.9 (fs 1.62 V) | 553.2 | gap 82 ps at tt |
| 13 | d02 | d01 + NOR PMOS 4 um each | 4 | 370.5 (fs 1.62 V) | 562.0 | gap 73 ps at tt; VDD energy unchanged |
| 14 | d03 | c04 + XI3 PMOS 3.0 um | 4 | 334.1 (fs 1.62 V) | 555.1 |  |
| 15 | d04 | c04 + XI2 1.4/4.0 um | 4 | 339.5 (fs 1.62 V) | 555.1 |  |
| 16 | d05 | c04 + NAND NMOS DP 1.2, CK 2.4 um | 4 | 331.2 (fs 1.62 V) | 552.3 |  |
| 17 | e00 | clocks K1 = c04 + d03 + d04 + d05 | 4 | 307.6 (fs 1.62 V) | 565.4 |  |
| 18 | e01 | K1 + M1/M2 6 um | 4 | 383.3 (sf 1.62 V) | 531.0 |  |
| 19 | e02 | K1 + M1/M2 8 um | 4 | 332.9 (sf 1.62 V) | 548.9 |  |
| 20 | e03 | K1 + M1/M2 nf 8 | 4 | 337.2 (sf 1.62 V) | 546.1 |  |
| 21 | e04 | K1 + M6/M7 3 um | 4 | 332.8 (fs 1.62 V) | 549.2 |  |
| 22 | e05 | K1 + M8/M9 3 um, nf 3 | 4 | 301.2 (fs 1.62 V) | 545.6 |  |
| 23 | e06 | K1 + M12/M13 2 um | 4 | 339.5 (fs 1.62 V) | 549.9 |  |
| 24 | e07 | K1 + M10/M11 1.0 um | 4 | 344.8 (fs 1.62 V); 3 of 4 undecided | failed | no decision at tt, ss 1.62 V, sf 1.62 V; energy bench failed |
| 25 | e08 | K1 + M3/M4 0.42 um | 4 | 247.7 (fs 1.62 V) | 528.3 | rejected: TIP 386 mV short of VDD at ss 1.62 V |
| 26 | e09 | K1 + M5 2 um | 4 | 310.3 (fs 1.62 V) | 558.8 |  |
| 27 | f01 | K1 + M1 8, M5 2, M6 3, M8 3 (nf 3), M12 2 um | 4 | 392.8 (fs 1.62 V) | 491.0 |  |
| 28 | f02 | K1 + M1 6, M5 2, M6 2, M8 2, M12 1.5 um | 4 | 566.2 (fs 1.62 V) | 436.1 |  |
| 29 | f03 | f01 with M8/M9 2 um, nf 2 (F3) | 4 | 392.8 (fs 1.62 V) | 478.6 |  |
| 30 | g01 | floor: all devices and clock gates at the smallest drawable size | 4 | 619.8 (tt); 2 of 4 undecided | 300.2 | no decision at ss 1.62 V, fs 1.62 V |
| 31 | g02 | near-floor: M3 0.7, M10 1.5, others 1.0 um, minimum clocks | 4 | 778.8 (sf 1.62 V); 2 of 4 undecided | 334.4 | no decision at ss 1.62 V, fs 1.62 V |
| 32 | h01 | F3 + XI2 1.0/3.0 um (kept) | 4 | 397.6 (fs 1.62 V) | 470.2 |  |
| 33 | h02 | F3 + XI3 PMOS 2.4 um | 4 | 400.5 (fs 1.62 V) | 474.8 |  |
| 34 | h03 | F3 + NOR PMOS 1.68 um each (kept) | 4 | 379.3 (fs 1.62 V) | 474.7 |  |
| 35 | h04 | F3 + NAND NMOS DP 1.6, CK 3.0 um | 4 | 379.8 (fs 1.62 V) | 482.6 |  |
| 36 | h05 | F3 + M12/M13 2.5 um | 4 | 375.6 (fs 1.62 V) | 486.2 |  |
| 37 | h06 | F3 + M6/M7 2.5 um | 4 | 419.3 (fs 1.62 V) | 471.9 |  |
| 38 | h07 | F3 + M1/M2 9 um | 4 | 383.0 (fs 1.62 V) | 483.1 |  |
| 39 | h08 | F3 + M5 1.5 um, nf 1 (kept) | 4 | 397.2 (fs 1.62 V) | 472.7 |  |
| 40 | h09 | F3 + M10/M11 1.2 um | 4 | 395.7 (fs 1.62 V) | 476.3 | not kept: carry-over risk |
| 41 | h10 | F3 + M8/M9 1 um, nf 1 | 4 | 417.0 (fs 1.62 V) | 470.2 |  |
| 42 | i00 | G = F3 + h01 + h03 + h08 | 4 | 387.2 (fs 1.62 V) | 459.9 |  |
| 43 | i01 | G + NOR PMOS 1.0 um each | 4 | 372.8 (fs 1.62 V) | 459.2 |  |
| 44 | i02 | G + NOR NMOS on CK 1.5 um | 4 | 381.5 (fs 1.62 V) | 460.7 |  |
| 45 | i03 | G + XI3 NMOS 0.5 um | 4 | 375.8 (fs 1.62 V) | 459.3 | TIP 76 mV short at ss 1.62 V |
| 46 | i04 | G + NAND PMOS on CK 0.42 um | 4 | 350.6 (fs 1.62 V); 1 of 4 undecided | 454.5 | no decision at ss 1.62 V (STR2 falls late) |
| 47 | i05 | G + XI2 NMOS 0.6 um | 4 | 359.7 (fs 1.62 V) | 455.5 | TIP 97 mV short at ss 1.62 V: gain from a shorter reset |
| 48 | i06 | G + NAND NMOS DP 1.6, CK 3.0 um | 4 | 376.0 (fs 1.62 V) | 463.8 |  |
| 49 | i07 | G + NAND NMOS DP 1.6, CK 4.0 um | 4 | 371.8 (fs 1.62 V) | 465.2 |  |
| 50 | j01 | J1 = G + i01 + i07 | 4 | 357.7 (fs 1.62 V) | 464.3 |  |
| 51 | j02 | J1 + M3/M4 1.0 um | 4 | 456.4 (fs 1.62 V) | 478.2 | precharge complete (15 mV short at ss 1.62 V) |
| 52 | j03 | J1 + XI3 NMOS 0.5 um | 4 | 354.2 (fs 1.62 V) | 463.9 | TIP 110 mV short at ss 1.62 V |
| 53 | j04 | J1 + M3/M4 1.0 um + XI3 NMOS 0.5 um | 4 | 443.8 (fs 1.62 V) | 478.5 |  |
| 54 | j05 | J1 + M3/M4 1.0 um + M12/M13 2.5 um | 4 | 436.6 (fs 1.62 V) | 486.1 |  |
| 55 | k01 | J1 + M5 1.0 um | 4 | 360.1 (fs 1.62 V) | 458.9 |  |
| 56 | k02 | k01 + XI3 PMOS 2.4 um | 4 | 366.9 (fs 1.62 V) | 455.1 |  |
| 57 | k03 | k01 + M1/M2 7 um | 4 | 384.0 (fs 1.62 V) | 449.3 |  |
| 58 | k04 | k01 + M12/M13 1.5 um | 4 | 394.9 (fs 1.62 V) | 450.1 |  |
| 59 | k05 | k02 + M1/M2 7 um | 4 | 390.8 (fs 1.62 V) | 445.5 |  |
| 60 | m01 | k02, all nine corners | 9 | 370.1 (ff 1.62 V) | 455.1 |  |
| 61 | m02 | k02 + M1/M2 7.5 um, all nine corners: the design point | 9 | 380.8 (ff 1.62 V) | 450.1 |  |
| 62 | n01 | m02 + M3/M4 1.4 um (nf 2), NOR PMOS 2.52 um, XI3 NMOS 1.4 um | 4 | 767.1 (ss 1.62 V) | 480.6 | no decision memory; 2 temperature runs failed |
| 63 | n02 | n01 with M3/M4 1.0 um | 4 | 557.7 (fs 1.62 V) | 473.0 | memory 14.9 mV, wrong sign at ss 1.62 V |
| 64 | n03 | n01 with M3/M4 2.0 um (nf 2) | 4 | 620.3 (fs 1.62 V); 1 of 4 undecided | 488.5 | no decision at ss 1.62 V |
| 65 | p01 | n01 + one slow pair (dSTR 165 ps at tt) | 4 | 794.5 (ss 1.62 V) | 494.4 |  |
| 66 | p02 | n01 + two slow pairs (dSTR 260 ps at tt) | 4 | 739.5 (fs 1.62 V); 1 of 4 undecided | 512.4 | no decision at ss 1.62 V |
| 67 | p03 | p01 + M1 10, M6 4, M8 3 (nf 3), M12 3, M5 2 um | 4 | 632.4 (ss 1.62 V) | 576.0 |  |
| 68 | q00 | n01 under the four-history bench | 5 | 824.7 (ss 1.62 V) | 480.6 | memory-free at 5 corners; ss 1.62 V -40 C no value |
| 69 | q01 | n01 + XI3 PMOS 4.0 um | 5 | 827.3 (ss 1.62 V) | 489.7 | memory-free; gap longer (149 ps at ss 1.62 V) |
| 70 | q02 | n01 + M6/M7 4 um, M8/M9 and M12/M13 3 um nf 3 | 5 | 573.7 (fs 1.62 V); 2 of 5 no value | 538.5 | ss 1.62 V: pn undecided; sf 1.62 V: pn wrong sign |
| 71 | q03 | n01 + M6/M7 5 um, M8/M9 and M12/M13 4 um nf 4 | 5 | 537.9 (fs 1.62 V); 2 of 5 no value | 585.0 | ss, sf 1.62 V: np, pn wrong sign (same-sign memory) |
| 72 | q04 | n01 + M8/M9 and M12/M13 1.0 um nf 1 | 5 | 761.1 (fs 1.62 V); 1 of 5 no value | 451.0 | ss 1.62 V: no history decided in time |
| 73 | q05 | n01 + M8/M9 and M12/M13 3 um nf 2 | 5 | 812.0 (ss 1.62 V) | 507.6 | memory-free |
| 74 | q06 | n01 + M5 2 um nf 2 | 5 | 765.5 (ss 1.62 V) | 487.0 | memory-free |
| 75 | q07 | n01 + M10/M11 1.0 um | 5 | 487.4 (ff 1.62 V); 3 of 5 no value | 480.8 | ss, sf 1.62 V: np, pn wrong sign; fs 1.62 V: pn |
| 76 | q08 | n01 + M1/M2 10 um | 5 | 689.4 (fs 1.62 V); 1 of 5 no value | 508.3 | ss 1.62 V: nn wrong sign |
| 77 | r01 | q06 + M8/M9 and M12/M13 3 um nf 2 | 5 | 723.0 (ss 1.62 V) | 512.8 | memory-free |
| 78 | r02 | n01 + M5 4 um nf 4 | 5 | 738.7 (ss 1.62 V) | 502.8 | memory-free |
| 79 | r04 | q06 + M10/M11 1.2 um | 5 | 590.0 (fs 1.62 V); 2 of 5 no value | 484.7 | ss 1.62 V: np, pn wrong sign; sf 1.62 V: pn |
| 80 | r05 | q06 with M3/M4 1.2 um | 5 | 591.6 (fs 1.62 V); 1 of 5 no value | 483.8 | ss 1.62 V: nn wrong sign, pp undecided |
| 81 | s01 | r02 + M8/M9 and M12/M13 3 um nf 2 | 5 | 706.4 (ss 1.62 V) | 527.7 | memory-free |
| 82 | s02 | r02 + M8/M9 and M12/M13 4 um nf 2 | 5 | 681.7 (ss 1.62 V) | 558.1 | memory-free |
| 83 | s03 | r02 + M8/M9 and M12/M13 6 um nf 4 | 5 | 521.9 (fs 1.62 V); 2 of 5 no value | 614.6 | ss, sf 1.62 V: np or pn wrong sign |
| 84 | s04 | s02 + XI2 1.4/4.0 um | 5 | 684.6 (ss 1.62 V) | 567.6 | memory-free |
| 85 | t01 | s02 with M8/M9, M12/M13 6 um nf 4, M10/M11 2.0 um | 5 | 536.2 (fs 1.62 V); 1 of 5 no value | 621.3 | ss 1.62 V: pp, nn wrong sign |
| 86 | t02 | s02 + M10/M11 2.0 um | 5 | 528.1 (fs 1.62 V); 1 of 5 no value | 565.5 | ss 1.62 V: pp undecided, nn wrong sign |
| 87 | t03 | s02 + one slow pair (dstr_ps 160) | 5 | 769.7 (ss 1.62 V) | 569.7 | memory-free |
| 88 | t04 | s02 with M8/M9 and M12/M13 3 um nf 3 | 5 | 707.1 (ss 1.62 V) | 540.7 | memory-free |
| 89 | t05 | s02 + M6/M7 4 um | 5 | 714.1 (ss 1.62 V) | 572.2 | memory-free |
| 90 | t06 | s02 + M1/M2 10 um | 5 | 802.9 (ss 1.62 V) | 586.9 | memory-free |
| 91 | u01 | s02 + M3/M4 1.7 um, M10/M11 2.0 um | 5 | 697.6 (ss 1.62 V) | 568.8 | memory-free |
| 92 | u02 | s02 + M3/M4 2.0 um, M10/M11 2.0 um, M8/M9 and M12/M13 6 um nf 4 | 5 | 682.0 (ss 1.62 V) | 627.1 | memory-free |
| 93 | u03 | s02 + NOR PMOS 3.5 um each, XI3 NMOS 2.0 um | 5 | 701.6 (ss 1.62 V) | 566.3 | memory-free; gap 140 ps at ss 1.62 V |
| 94 | v01 | s02 + M1/M2 6 um nf 4 | 5 | 812.8 (ss 1.62 V) | 541.3 | memory-free |
| 95 | v02 | r02 + M1/M2 6 um nf 2, M12/M13 4 um | 5 | 560.1 (fs 1.62 V); 1 of 5 no value | 541.5 | ss 1.62 V no value |
| 96 | v03 | r02 + M1/M2 6 um nf 4, M8/M9 3 um nf 3, M12/M13 4 um | 5 | 757.2 (ss 1.62 V) | 534.8 | memory-free |
| 97 | w01 | r02 + M8/M9 4 um nf 2 | 5 | 708.5 (ss 1.62 V) | 523.6 | memory-free |
| 98 | w02 | r02 + M12/M13 4 um nf 2 | 5 | 552.8 (fs 1.62 V); 1 of 5 no value | 538.4 | ss 1.62 V no value |
| 99 | f02 | s02, all nine corners: the design point | 9 | 681.7 (ss 1.62 V) | 558.1 | memory-free at 9 corners; -40 C no value at ss, sf 1.62 V |

- Names: rows 2-7 start from row 1; rows 8 on start from row 7 (M5 3 um).
- Rows 68 on: the delay bench with four histories (benches/delay.sp), screened at 5 corners (tt, ss, sf,
  fs, ff at 1.62 V) or all 9; energy bench at tt. Sizes: W um, nf; L 0.15 um throughout. Memory-free:
  every history decides with the right sign at every corner run at 27 C. np: -1 mV then +1 mV; pn: +1 mV
  then -1 mV; pp, nn: the same sign twice.
- Rows 70-73, 77, 81-83, 85, 88, 92: M8/M9 and M12/M13 moved together. A fault of the editing script
  (both blocks had the same text) set both; the rows give the sizes that were run. w01 and w02 part them.
- Runs kept in /tmp/mem-work/x/ID only.
- Points the layout generator could not draw or signoff could not extract (no simulation):
  - M5 0.84 um or 1.0 um with nf 2 (fingers 0.42-0.5 um, half fingers under 0.25 um): extraction stops,
    "the ports STR1 and VSS are shorted".
  - M5 1.4 um or 1.68 um with nf 2: LVS finds one nfet more in the layout than in the schematic.
  - M5 with nf 1 at 1.0 um and 1.5 um draws and extracts.
  - M1/M2 8 um with nf 2: the layout grows to 13.47 um tall and signoff's extraction writes no netlist.
  - The generator raised no message in any of these cases. They are bugs of luslatch/layout/ to report.

### Rows 100 on: the current layout generator (input-pair dummies on TAIL, M5 fingers of 2 um or more)

Screened at tt, ss 1.62 V, sf 1.62 V, fs 1.62 V and ff 1.62 V with the four-history delay bench
(`/tmp/var/try.sh`, which builds a copy, copies the netlist into cells/ and runs `signoff sim` at each
corner), 2026-12-25. Sizes: W um, nf.

| # | id | what changed from f02 | worst delay, ps | tt delay, ps | note |
|---|---|---|---|---|---|
| 100 | c01 | M5 4, 4 (f02 as it was) | refused | | the generator refuses M5 fingers of 1 um |
| 101 | a | M5 4, 1; M10/M11 2.0, 2 | no value at ss and fs 1.62 V | 371.4 | sf 1.62 V 517.0 |
| 102 | b | M5 4, 1; M10/M11 2.5, 2 | 737.6 (fs 1.62 V); ss 1.62 V no value | 372.3 | |
| 103 | c | M5 4, 1; M3/M4 1.0, 1 | 776.9 (ss 1.62 V); fs 1.62 V no value (pp) | 366.0 | |
| 104 | d | M5 4, 1; M10/M11 2.0, 2; M3/M4 1.0, 1 | no value at ss and fs 1.62 V (pp) | 367.9 | |
| 105 | g1 | M5 4, 1; M3/M4 1.4, 2 (f02's) | no value at ss and fs 1.62 V (np) | 370.6 | sf 1.62 V 598.5 |
| 106 | g2 | g1 with M10/M11 2.0, 2 | no value at ss and fs 1.62 V | 371.4 | |
| 107 | g3 | M5 4, 1; M3/M4 1.7, 2 | no value at ss and fs 1.62 V (np) | 371.2 | |
| 108 | g4 | g3 with M10/M11 2.0, 2: the committed point | 812.6 (ss 1.62 V); fs 1.62 V no value (np, pp) | 372.2 | 531.7 fJ at tt; see "The committed point, g4" |
| 109 | g5 | M5 4, 1; M3/M4 2.0, 2 | no value at ss and fs 1.62 V (np) | 372.0 | |
| 110 | g6 | g5 with M10/M11 2.0, 2 | 817.3 (ss 1.62 V); fs 1.62 V no value (np, pp) | 371.5 | |

### Rows 111 on: the mirror-exact layout (docs/layout.md, "Pair balance")

Same method as rows 100 on. Each row starts from the row named in "from"; sizes W um, nf.

| # | id | from | what changed | ss 1.62 V, ps | sf / fs 1.62 V, ps | tt, ps | note |
|---|---|---|---|---|---|---|---|
| 111 | h1 | g4 | none: g4 on the new layout | 645.1 | 470.2 / 500.4 | 339.7 | no offset: all histories right |
| 112 | h2 | g4 | M3/M4 1.4, 2; M10/M11 1.5, 2 | 766.7 | 495.7 / 496.9 | 336.1 | |
| 113 | h3 | g4 | M3/M4 1.0, 1; M10/M11 1.5, 2 | 644.7 | 488.5 / 495.5 | 332.9 | |
| 114 | h4 | g4 | M3/M4 0.7, 1; M10/M11 1.5; M8/M9 and M12/M13 2.0, 2 | no value (pp, nn) | 615.3 / 617.6 | 368.5 | the memory is real: same sign twice fails |
| 115 | i1 | h1 | one slow pair (dstr_ps 178) | 707.7 | 524.5 / 572.4 | 391.2 | |
| 116 | i2 | h1 | M6/M7 4.0, 2 | 602.0 | 448.6 / 469.8 | 322.0 | |
| 117 | i3 | h1 | M1/M2 10, 4 | 619.2 | 455.4 / 484.7 | 331.4 | |
| 118 | i4 | h1 | M8/M9 3.0, 2 | 647.6 | 474.9 / 505.6 | 344.3 | |
| 119 | i5 | h1 | M12/M13 6.0, 2 | 644.2 | 472.3 / 499.9 | 341.6 | |
| 120 | i6 | h1 | M10/M11 2.5, 2 | 647.1 | 470.3 / 501.9 | 341.0 | |
| 121 | j1 | h1 | M6/M7 5.0, 2 | 593.0 | 445.8 / 461.5 | 317.1 | |
| 122 | j2 | h1 | M6/M7 6.0, 2 | 597.7 | 449.6 / 459.9 | 316.2 | |
| 123 | j3 | h1 | M6/M7 4.0, 2; M1/M2 10, 4 | 575.2 | 433.5 / 454.7 | 313.6 | |
| 124 | j4 | h1 | M6/M7 5.0, 2; M1/M2 10, 4 | 563.9 | 430.2 / 446.2 | 308.4 | |
| 125 | j5 | h1 | M6/M7 4.0, 4 | 684.4 | 475.7 / 523.0 | 342.1 | 1 um latch fingers are slower |
| 126 | j6 | h1 | M6/M7 6, 2; M1/M2 10, 4; M8/M9 5, 2 | 565.9 | 429.0 / 437.1 | 302.2 | |
| 127 | k1 | j4 | M1/M2 14, 4 | 549.4 | 413.2 / 431.3 | 299.4 | |
| 128 | k2 | j4 | M1/M2 12, 4; M12/M13 6, 2 | 556.2 | 420.3 / 433.4 | 302.6 | |
| 129 | k3 | j4 | M1/M2 14, 4; M6/M7 6, 2; M8/M9 5, 2 | 528.5 | 413.0 / 422.6 | 293.8 | 643.9 fJ at tt |
| 130 | k4 | j4 | M5 6, 1 | 550.8 | 418.6 / 440.0 | 301.6 | |
| 131 | k5 | j4 | M3/M4 2.0, 2 | 569.3 | 429.0 / 445.8 | 307.9 | |
| 132 | k6 | j4 | M1/M2 14, 4; M5 6, 1 | 536.9 | 399.4 / 423.0 | 290.9 | |
| 133 | l1 | k3 | M5 6, 1: the committed point | 518.1 | 399.1 / 415.1 | 285.6 | 657.0 fJ at tt; 264.4 um2 |
| 134 | l2 | l1 | M1/M2 20, 4 | 553.0 | 381.5 / 404.0 | 277.2 | |
| 135 | l3 | l1 | M6/M7 8, 2; M8/M9 6, 2 | 547.6 | 424.5 / 412.7 | 284.2 | |
| 136 | l4 | l1 | M1/M2 20, 4; M6/M7 8, 2; M8/M9 6, 2 | 503.7 | 406.3 / 400.6 | 275.5 | 742.3 fJ at tt; 331.1 um2 |
| 137 | l5 | l4 | M12/M13 6, 2; M10/M11 2.5, 2 | no value (pp, nn) | 383.1 / 405.7 | 275.1 | the memory comes back |
| 138 | l6 | l4 | M5 8, 1 | 504.1 | 394.1 / 396.5 | 269.5 | |

- ff 1.62 V stayed within 450 ps in every row (299.6 to 430.5 ps).
- l1 is kept over l4: 14 ps slower at ss 1.62 V for 85 fJ and 67 um2 less.

### Rows 139 on: the clock drivers, from l1

Same method as rows 100 on; XI3 and XI2 sizes are wn / wp in um (l1: XI3 1.4 / 2.4, XI2 1.0 / 3.0).

| # | id | what changed from l1 | ss 1.62 V, ps | sf / fs 1.62 V, ps | tt, ps | note |
|---|---|---|---|---|---|---|
| 139 | m1 | XI3 2.0 / 3.6 | 507.8 | 394.4 / 406.8 | 280.4 | |
| 140 | m2 | XI2 1.6 / 4.5 | 514.2 | 394.0 / 407.2 | 279.4 | |
| 141 | m3 | XI3 2.0 / 3.6; XI2 1.6 / 4.5 | 500.5 | 389.9 / 398.3 | 273.6 | 683.6 fJ at tt |
| 142 | m4 | M10/M11 1.7, 2 | 622.4 | 427.6 / 413.4 | 283.5 | |
| 143 | m5 | M12/M13 3.0, 2 | 525.3 | 403.0 / 424.8 | 289.3 | |
| 144 | m6 | M3/M4 1.4, 2 | no value (pp, nn) | 393.8 / 419.2 | 285.1 | the memory returns |
| 145 | n1 | XI3 3.0 / 5.4; XI2 2.4 / 6.8 | 492.8 | 397.9 / 389.9 | 267.3 | |
| 146 | n2 | XI3 4.0 / 7.2; XI2 3.2 / 9.0 | 497.3 | 426.3 / 388.9 | 266.3 | the NOR and NAND now drive too much |
| 147 | n3 | n1 with M1/M2 20, 4; M6/M7 8, 2; M8/M9 6, 2 | 462.4 | no value (np, pn) / 372.8 | 255.1 | the memory of the alternating histories returns at sf 1.62 V |
| 148 | n4 | n2 with the sizes of n3 | 477.9 | no value (np, pn) / 373.2 | 253.9 | |

- No row met 450 ps at ss 1.62 V with every history deciding right at every screened corner. The best
  that did, n1, is 25 ps faster than l1; m3 cost 27 fJ more than l1 for 18 ps. l1 stays the committed point.
- With rows 1-148 the delay row at ss 1.62 V has three recorded rounds of attempts (rows 68-99, 100-110,
  111-148) that miss it; the energy row has rows 1-67, whose smallest point (about 300 fJ) made no decision
  at ss 1.62 V.
