# luslatch comparator: design notes

## Hand sizing

Design point: `designs/comparator.toml`. Schematic netlist, SKY130 tt/ss/ff/sf/fs, 27 C, VCM = VDD/2,
10 fF on each output, 500 MHz. Figures from ngspice-45, one thread a run, on 2026-12-25.

### What limits the delay: ss, 1.62 V

- At ss the latch devices have Vth near 0.75 V (nfet_01v8, 2 um finger, L 0.15 um) and |Vth| near
  0.71-0.78 V (pfet_01v8). Vtn + |Vtp| is about 1.5 V, against VDD 1.62 V.
- After STR2 rises, QN and QP fall together to about 0.78 V. There both latch devices run near
  threshold (about 50 mV of overdrive each), and regeneration crawls.
- Measured regeneration time constant at that point: about 50 ps (4 um to 6 um latch devices).
  tt 1.8 V: about 2.2 times faster in all.
- The seed that enters this phase is about 10 mV at dVin 1 mV. The rest of the delay is
  tau * ln(0.81 V / 10 mV), about 4.4 tau, about 220 ps.
- A larger latch does not help beyond 4 um. Its own gate and drain capacitance grows as fast as its gm.

### Rows: device, size, why

| device | W / L / nf | why |
|---|---|---|
| M1, M2 | 10 um / 0.15 um / 4 | W*L 1.5 um2 (floor 0.9 um2); nf even for the ABBA rows. Wider input pair: more gm, and TIP/TIN fall sooner. 6 -> 12 um took 45 ps off ss 1.62 V. |
| M1c, M2c | 0.5 / 0.15 / 1 | Unchanged. Off in these benches (CALP = CALN = 0). Sized with the charge pump later. |
| M3, M4 | 0.7 / 0.15 / 1 | TIP/TIN hold no memory of the last decision: M12/M13 pull both to VSS. 1 um against 2 um made no difference in delay; smaller saves STR1 load. |
| M5 | 4 / 0.15 / 2 | 4 -> 6 um gained about 5 ps at ss 1.62 V and costs about 6 fJ of STR1 load. |
| M6, M7 | 4 / 0.15 / 2 | 4 um better than 2, 6 or 8 um at ss 1.62 V. L 0.2 or 0.25 um was 50-130 ps slower. |
| M8, M9 | 5 / 0.15 / 5 | 1 um fingers: pfet_01v8 has its lowest |Vth| near 1 um finger width (0.71 V at ss, against 0.78 V at 4 um). 1 um fingers took 20 ps off ss 1.62 V against 3 um fingers. |
| M10, M11 | 1.5 / 0.15 / 2 | They reset QN/QP. 1 um failed with latches of 4 um and up (see below). 1.5 um decides at every corner. Wider costs STR2 load and QN/QP capacitance. |
| M12, M13 | 3 / 0.15 / 2 | The latch's pull-down path. Wider was faster (2 -> 3 um took 10 ps off), at about 8 fJ a um of STR2 load. |
| dSTR | 22 ps at tt (no slow pair) | On near points at ss 1.62 V: 521 ps at dSTR -14 ps against 452 ps at 56 ps (M1 8 um); 414 ps at 56 ps against 448 ps at 129 ps (M1 6 um). The optimum lies near the shortest line. Risk to the noise row: less dSTR, less first-stage gain. |

### Why larger latches failed at ss 1.62 V

- The delay bench decides the opposite sign in cycle 1, then the measured sign in cycle 2.
- With M10/M11 at 1 um and latch devices at 4 um and up, QN/QP do not return to VDD within the reset.
  At ss 1.62 V: M10 on-resistance about 5 kOhm, QN/QP about 22 fF, recovery time constant about 105 ps.
- STR2 falls first. STR1 falls about 150 ps later. Until STR1 falls, M7 (gate QN high, source TIN held
  low by M2/M5) holds QP near 0.3 V against M11.
- At the next STR1 edge, QP is still a few mV below QN. That residue is larger than the seed from
  1 mV, so cycle 2 repeats cycle 1's sign and the bench prints failed.
- In the sweep, M10/M11 of 2 um or more removed every failure with latch devices of 4 to 8 um.

### Expected and simulated delay (schematic)

- Estimate at ss 1.62 V, from the waveform of a near point (M1 8 um, M6 6 um): first stage and the
  common fall of QN/QP take about 180 ps after STR1, then about 4.4 tau at tau about 50 ps. Total
  about 400 ps. Simulated for this point: 426 ps.

| corner | VDD | delay_ps | dstr_ps | STR1 fall after STR2 fall, ps |
|---|---|---|---|---|
| tt | 1.80 | 224.7 | 22.1 | 77.3 |
| ss | 1.62 | 426.2 | 32.9 | 110.5 |
| ss | 1.98 | 206.7 | 14.9 | 79.0 |
| ff | 1.62 | 258.9 | 29.4 | 75.7 |
| ff | 1.98 | 155.2 | 17.3 | 57.0 |
| sf | 1.62 | 322.3 | 35.1 | 89.6 |
| sf | 1.98 | 173.0 | 18.5 | 66.0 |
| fs | 1.62 | 333.0 | 26.3 | 97.2 |
| fs | 1.98 | 181.3 | 13.6 | 70.1 |

- Made by: `/tmp/sizing/signfig.py` (benches/delay.sp and benches/energy.sp after `.lib
  sky130.lib.spice CORNER`, `.param vdd=VDD vcm={vdd/2} cload=10f fclk=500e6`, `.temp 27` and the
  cell netlist of designs/comparator.toml), 2026-12-25. The same harness gave 460.8 ps at tt for the
  previous point, as signoff's own run of that point did.
- The delay row's margin (382 ps) is missed at ss 1.62 V by 44 ps. The aim (320 ps) is missed by 106 ps.
- ss 1.62 V with nfet_01v8_lvt in M6/M7 only (a study, not the design): 338 ps. topology.py fixes the
  models, so this is a question for the owner of the topology.

### Energy at tt (schematic)

- Simulated: energy_fj 405.0 fJ. VDD 239.1 fJ, VCLK 165.9 fJ. Of VCLK, 66.7 fJ charges the cell's STR1
  and STR2 nets; 99.2 fJ goes to the drivers and the line.
- The energy row's margin (255 fJ) is missed by 150 fJ. The bound (300 fJ) is missed by 105 fJ.
- Hand estimate, VDD, per decision:
  - TIP and TIN, about 12 fF each, both to VSS: 2 * 12 fF * (1.8 V)^2 = 78 fJ. Charge through M3 + M4
    in simulation: 78 fJ.
  - QN/QP, about 22 fF each: the losing side from VDD to VSS, 71 fJ; the winning side dips to about
    1.0 V, about 32 fJ.
  - Crowbar while STR2 is low and STR1 still high (77 ps at tt): VDD -> M10 -> M6 -> M1 -> M5 -> VSS
    and the same through M11/M7/M2. Measured on a near point (M1 6 um, 105 ps): 41 fJ of VDD.
  - Sum about 220 fJ; simulated 239 fJ.
- Hand estimate, VCLK: every node of the clock drivers switches once a cycle, E = C * VDD^2. The fixed
  gates (two input inverters, two line inverters, NAND, NOR) switch about 25 fF, about 80 fJ, even at
  minimum widths. The cell's clock nets: 66.7 fJ.
- What was tried against energy (tt): clock drivers at fan-out 4 and minimum widths saved 20-50 fJ of
  VCLK. The smallest drivers tried (all 0.42/0.84 um) made ss 1.62 V fail: STR2 edges too slow.
- Across about 120 points swept: energy 320-510 fJ, ss 1.62 V delay 380-550 ps. Delay falls about
  1 ps for each 1.5 fJ spent. No point swept meets both the delay bound (450 ps) and the energy bound
  (300 fJ); the smallest points near 320 fJ take about 520 ps at ss 1.62 V.

### Offset contributions (estimate, A_VT about 5 mV*um for both device types)

- Input pair M1/M2: W*L 1.5 um2. sigma(dVth) = sqrt(2) * 5 / sqrt(1.5) = 5.8 mV at the input.
- Latch NMOS M6/M7: W*L 0.6 um2. sigma(dVth) = 9.1 mV at the latch, divided by the first-stage gain.
  The gain at this short dSTR is about 3 (TIP-TIN peak over dVin, simulated on a near point). About 3 mV at the input.
- Latch PMOS M8/M9: W*L 0.75 um2. sigma(dVth) = 8.2 mV at the latch; over a gain of about 3, about 2.7 mV.
- M1c/M2c are off; M3/M4, M10/M11 are off during evaluation.
- Sum of squares: about 7.1 mV against the 11.6 mV target. The latch terms depend on a gain that a
  short dSTR keeps low; they are rough. A_beta terms are not counted.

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
- What does flow: the crowbar in the time STR2 is low and STR1 still high (section "Clock drivers").

## Clock drivers

- benches/clocks.spice, one lus_clockgen per comparator, on VCLK at {vdd}. Every gate is transistor level.
- STR1 = CKP OR STR2: NOR of CKP and STR2, then an inverter.
- STR2 = CKP AND DP: NAND of CKP and the dSTR line's output DP, then an inverter.
- Ordering of the falling edges: STR1 cannot fall until the NOR sees STR2 low. So STR2 always falls
  before STR1, at every corner and for any size. Measured lag, STR1's fall after STR2's: 57 ps
  (ff 1.98 V) to 110 ps (ss 1.62 V).
- Cost of the lag: VDD feeds M10 -> M6 -> M1 -> M5 while it lasts (about 41 fJ at 105 ps, tt). The
  NOR's PMOS are 2.52 um to keep it short.
- Rising edges: STR1 rises two gates after CKP. STR2 rises after the line, the NAND and the inverter.
- Sizes: XI0, XI1 at 0.42/0.84 um. NAND 0.84/0.84 um. XI2 1.04/2.08 um into STR2 (about 16 fF).
  NOR 0.42/2.52 um. XI3 0.58/0.87 um into STR1 (about 10 fF).
- The dSTR line (luslatch/clocking.py): two clock-size inverters, with pairs of lus_inv_slow
  (0.42/0.84 um at L 0.25 um) between them. dSTR follows the corner as a gate delay does.
- The design point uses no slow pair. Each pair adds 94.8 ps at tt.

dSTR measured with benches/char/dstr_line.sp (lus_clockgen into this design point's comparator), 2026-12-25:

| corner | VDD | slow pairs | dstr_ps | STR1 fall after STR2 fall, ps |
|---|---|---|---|---|
| tt | 1.80 | 0 | 22.1 | 77.3 |
| tt | 1.80 | 1 | 118.9 | 78.0 |
| tt | 1.80 | 2 | 211.6 | 78.0 |
| ss | 1.62 | 0 | 32.9 | 110.5 |
| ss | 1.62 | 1 | 174.7 | 111.7 |
| ss | 1.98 | 0 | 14.9 | 79.0 |
| ff | 1.62 | 0 | 29.4 | 75.7 |
| ff | 1.98 | 0 | 17.3 | 57.0 |
| ff | 1.98 | 1 | 88.0 | 57.4 |
| sf | 1.62 | 0 | 35.1 | 89.6 |
| sf | 1.98 | 0 | 18.5 | 66.0 |
| fs | 1.62 | 0 | 26.3 | 97.2 |
| fs | 1.98 | 0 | 13.6 | 70.1 |

- Command: `/tmp/sizing/char.py` runs the deck after `.lib sky130.lib.spice CORNER`, `.param vdd=VDD
  vcm={vdd/2} cload=10f fclk=500e6`, `.temp 27` and the cell netlist; ngspice-45 -b, one thread.
- The rows with 0 pairs agree with the delay bench's dstr_ps at each corner to 0.1 ps.
- Step of one slow pair: 96.8 ps at tt, 141.8 ps at ss 1.62 V, 70.7 ps at ff 1.98 V.
