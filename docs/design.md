# luslatch comparator: design notes

## Hand sizing

Design point: `designs/comparator.toml`. Clock drivers: `benches/clocks.spice`. Figures from signoff's
own extraction of the layout that `luslatch build` draws from this point (18.77 um x 9.47 um, 177.8 um2).
SKY130 tt/ss/ff/sf/fs, 27 C, VCM = VDD/2, 10 fF on each output, 500 MHz, ngspice-45, one thread a run.

### Extracted figures at the design point

Commands, 2026-12-25: `.venv/bin/python -m luslatch.cli build designs/comparator.toml --out build`, then
`taskset -c 2-5 signoff sim signoff/luslatch.toml delay --corner tt,ss_1v62,ss_1v98,ff_1v62,ff_1v98,sf_1v62,sf_1v98,fs_1v62,fs_1v98`
and `taskset -c 2-5 signoff sim signoff/luslatch.toml energy --corner tt`. Extracted netlists, not a sign-off.

| corner | VDD | delay_ps | dstr_ps | STR1 fall after STR2 fall, ps | delay_ps at -40 C | delay_ps at 125 C |
|---|---|---|---|---|---|---|
| tt | 1.80 | 332.9 | 62.6 | 147.4 | 327.0 | 347.1 |
| ss | 1.62 | 297.4 | 88.2 | 214.7 | 264.7 | 347.8 |
| ss | 1.98 | 297.0 | 60.8 | 148.9 | 280.4 | 320.2 |
| ff | 1.62 | 380.8 | 67.5 | 152.0 | 386.9 | 386.9 |
| ff | 1.98 | 278.6 | 49.6 | 111.7 | 266.1 | 300.3 |
| sf | 1.62 | 330.5 | 80.5 | 185.9 | 277.4 | 362.1 |
| sf | 1.98 | 294.3 | 56.2 | 130.9 | 284.2 | 312.5 |
| fs | 1.62 | 380.5 | 73.4 | 178.3 | 366.5 | 394.0 |
| fs | 1.98 | 308.8 | 52.6 | 126.9 | 297.1 | 330.5 |

- Delay row (450 ps): met at every corner by the delay bench. Margin (382 ps): met; worst 380.8 ps at ff 1.62 V.
- Delay at -40 C and 125 C (stretch row, 450 ps): worst 394.0 ps at fs 1.62 V, 125 C.
- ss 1.62 V is faster than tt. That is not a property of the devices: see "Decision memory".

Energy at tt, 1.8 V (same command, energy bench):

| part | fJ per decision |
|---|---|
| energy_fj (VDD and VCLK) | 450.1 |
| from VDD | 297.7 |
| from VCLK | 152.3 |
| of VCLK, into the cell's STR1 and STR2 nets | 85.3 |

- Energy row (300 fJ): missed by 150 fJ. Margin (255 fJ): missed by 195 fJ.
- Against the previous point (541.2 fJ; 420.4 ps at fs 1.62 V): 91 fJ and 40 ps less.

### Where the energy goes (tt, 1.8 V, extracted)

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

### Rows: device, size, why

| device | W / L / nf | why |
|---|---|---|
| M1, M2 | 7.5 um / 0.15 um / 4 | W*L 1.125 um2 (floor 0.9 um2); nf even for the ABBA rows. 8 -> 7.5 um: -5 fJ, +10 ps at ff 1.62 V. nf 8 instead of 4: less TIP diffusion, 19 fJ less but 30 ps slower (narrow fingers). |
| M1c, M2c | 0.5 / 0.15 / 1 | Unchanged. Off in these benches (CALP = CALN = 0). Sized with the charge pump later. |
| M3, M4 | 0.7 / 0.15 / 1 | Unchanged. 0.42 um: 386 mV of TIP precharge missing at ss 1.62 V. 1.0 um and more: 100 ps slower at tt (see "Decision memory"). |
| M5 | 1.0 / 0.15 / 1 | 4 -> 1 um in four steps: about 25 fJ less, about 10 ps more. nf 2 with fingers under 1 um breaks the layout generator. |
| M6, M7 | 3 / 0.15 / 2 | 3 -> 2.5 um saved 7 fJ and cost 27 ps. |
| M8, M9 | 2 / 0.15 / 2 | 1 um fingers (lowest |Vth| of pfet_01v8). 5 -> 3 um: 20 fJ less, 6 ps faster; 3 -> 2 um: 12 fJ less, no slower. 1 um was 24 ps slower. |
| M10, M11 | 1.5 / 0.15 / 2 | Unchanged. 1.0 um failed the delay bench at tt, ss 1.62 V and sf 1.62 V (opposite-sign cycle carried over). |
| M12, M13 | 2 / 0.15 / 2 | The latch's pull-down path. 2.5 um: -17 ps, +8 fJ; 1.5 um: +35 ps, -9 fJ. |
| dSTR | 62.6 ps at tt (no slow pair) | Set by the clock drivers, not the line. Each slow pair made the delay longer (attempts p01, p02). |

- First-stage gain at this dSTR: TIN - TIP grows by about 1.9 mV per mV of input from STR1's rise to
  STR2's at tt (dstr_line deck, 1 mV held). The start imbalance of "Decision memory" makes this rough.
  Less dSTR, less gain: a risk to the noise row and to the latch terms of the offset rows.

### Offset contributions (estimate, A_VT about 5 mV*um for both device types)

- Input pair M1/M2: W*L 1.125 um2. sigma(dVth) = sqrt(2) * 5 / sqrt(1.125) = 6.7 mV at the input.
- Latch NMOS M6/M7: W*L 0.45 um2. 10.5 mV at the latch; over a first-stage gain of about 1.9, 5.5 mV.
- Latch PMOS M8/M9: W*L 0.3 um2. 12.9 mV at the latch; over the same gain, 6.8 mV.
- Sum of squares: about 11.0 mV against the 11.6 mV target. The latch terms rest on a rough gain.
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
- Measured with benches/char/dstr_line.sp (+1 mV held every cycle) on the extracted design point,
  2026-12-25: TIN - TIP at STR1's rise (10 % of VDD) of cycle 2, and the sign cycle 2 decides.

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

- The previous point (M3/M4 0.7 um, old clocks) shows the same: -19.3 mV and a wrong sign at tt,
  -154.3 mV and a wrong sign at ss 1.62 V. With -1 mV repeated, cycle 2 is wrong too; cycle 3 is right.
  The comparator alternates under a held input of 1 mV.
- The delay and energy benches alternate the sign, which is the case this memory helps. Their delay
  figures at the slow corners are optimistic for that reason. The delay bench's comment ("the worst
  memory of the last decision") does not hold for this mechanism. A same-sign case is needed there.
- M3/M4 at 1.4 um (nf 2) with a shorter gap (NOR PMOS 2.52 um, XI3 NMOS 1.4 um) remove it: TIN - TIP
  under 2.1 mV at every 1.62 V corner tried, right sign at tt, ss, fs 1.62 V. That point takes 767 ps at
  ss 1.62 V and 480.6 fJ (attempt n01). Longer dSTR or larger devices did not bring it under 450 ps
  (attempts p01-p03: 632-795 ps).
- The delay row is met only with the memory's help. This is open, and it decides whether the rows can
  be met at all in this topology.

## M12/M13

- Connection: M12 drain TIP, gate STR2, source VSS; M13 drain TIN, gate STR2, source VSS; body VSS.
- Reading of Section II.B.b: "an extra pull down path to shorten the regeneration time after the
  regeneration process begins", opened by STR2. It bypasses the input pair and the tail, so the latch
  NMOS M6/M7 get their sources pulled to VSS directly.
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
  112 ps (ff 1.98 V) to 215 ps (ss 1.62 V).
- CK is the ideal system clock. Gates on CK cost VCLK nothing. So the NMOS on CK are wide (NAND 4.0 um,
  NOR 1.0 um). Gates on STR1, STR2, S1B and S2B cost VCLK^2 a cycle each, so those are small.
- NAND input order: DP on the NMOS next to the output, CK on the NMOS next to VSS. The node between
  them is already empty when DP rises. This order, with the NAND sizes of attempt c01, took 16 ps off
  fs 1.62 V at no energy.
- NOR: PMOS 1.0 um each. A small output node lets STR1 rise sooner (-14 ps against 1.68 um). The gap
  grows (147 ps at tt), which costs no energy but shortens the reset ("Decision memory").
- Fan-out: XI3 (0.7/2.4 um) into STR1 about 9 fF of cell and the NAND's DP input; XI2 (1.0/3.0 um) into
  STR2 about 17 fF and the NOR's STR2 input. About 2 to 3. The previous drivers, near fan-out 4, made
  dSTR 131 ps at tt (attempt a00). A smaller XI3 cost 2 ps a fJ (attempt h02).
- Sizes, um (wn / wp; NAND and NOR per device):

| gate | devices |
|---|---|
| XNO (NOR) | NMOS on CK 1.0, NMOS on STR2 0.42, PMOS on CK 1.0 (to VCLK), PMOS on STR2 1.0 (to S1B) |
| XI3 | 0.7 / 2.4 |
| XNA (NAND) | NMOS on DP 1.6 (to S2B), NMOS on CK 4.0 (to VSS), PMOS on DP 0.42, PMOS on CK 0.84 |
| XI2 | 1.0 / 3.0 |

- The dSTR line (luslatch/clocking.py): two clock-size inverters with pairs of lus_inv_slow
  (0.42/0.84 um at L 0.25 um) between them. The design point uses no pair: the line is a wire.

dSTR measured with benches/char/dstr_line.sp (lus_clockgen into the extracted comparator of this design
point), 2026-12-25:

| corner | VDD | slow pairs | dstr_ps | STR1 fall after STR2 fall, ps |
|---|---|---|---|---|
| tt | 1.80 | 0 | 62.6 | 147.4 |
| tt | 1.80 | 1 | 160.4 | 147.9 |
| tt | 1.80 | 2 | 256.0 | 147.9 |
| ss | 1.62 | 0 | 88.2 | 214.7 |
| ss | 1.62 | 1 | 231.3 | 215.1 |
| ss | 1.62 | 2 | 370.0 | 215.2 |
| ff | 1.98 | 0 | 49.9 | 111.8 |
| ff | 1.98 | 1 | 122.2 | 112.2 |
| ff | 1.98 | 2 | 193.5 | 112.2 |

- Command: the deck after the header of signoff's own run of that corner
  (build/signoff/luslatch.sim.delay/spec/delay/CORNER/run.sp up to its cells include: models, `.temp 27`,
  `.param vdd=VDD vcm=VDD/2 cload=1e-14 fclk=500000000.0`) and signoff's extracted cell of
  designs/comparator.toml; `ngspice -b`, one thread. Pairs set by dstr_ps = 22, 117, 212 in a copy.
- The rows with 0 pairs agree with the delay bench's dstr_ps at each corner to 0.1 ps.
- Step of one slow pair: 96.7 ps at tt, 140.9 ps at ss 1.62 V, 71.8 ps at ff 1.98 V.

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

- Names: rows 2-7 start from row 1; rows 8 on start from row 7 (M5 3 um).
- Points the layout generator could not draw or signoff could not extract (no simulation):
  - M5 0.84 um or 1.0 um with nf 2 (fingers 0.42-0.5 um, half fingers under 0.25 um): extraction stops,
    "the ports STR1 and VSS are shorted".
  - M5 1.4 um or 1.68 um with nf 2: LVS finds one nfet more in the layout than in the schematic.
  - M5 with nf 1 at 1.0 um and 1.5 um draws and extracts.
  - M1/M2 8 um with nf 2: the layout grows to 13.47 um tall and signoff's extraction writes no netlist.
  - The generator raised no message in any of these cases. They are bugs of luslatch/layout/ to report.
