# Review table

Each finding of the plan's design review ("Design review of the luslatch plan") and each case of the
second review of the plan (issue 4), with the test or run that answers it and its state.
States: answered (a test or run holds it), open (the part is not built yet; its pending row is named).

## Design review of the plan

| id | finding | answered by | state |
|---|---|---|---|
| O1 = B3 | The energy bench misses the clock drivers' energy. | benches/energy.sp counts VDD and VCLK; STR1/STR2 come from transistor-level gates in benches/clocks.spice on VCLK; tests/test_clock_energy.py compares the clock-load part with C_gate * VDD^2 of the extracted STR1/STR2 nets | answered |
| O2 | The model has no dSTR, yet the sizer picks dSTR. | the model and sizer are not built; dSTR is in the design point and sets the delay line of the clock drivers | open: unbuilt:model:gmid, unbuilt:model:sizing |
| O3 | The noise bench and the model leave out the latch and reset noise. | the noise bench is not built; its rule stands in its pending row | open: unbuilt:bench:noise |
| O4 | The sizer holds tt-only rows at the worst of all nine corners. | the sizer is not built | open: unbuilt:model:sizing |
| O5 | The area row would be met before dummies and guard ring exist. | the first layout draws dummies and the guard ring (docs/layout.md); signoff's lvs gives comparator.area_um2 | answered |
| L1 | A locked pending list refuses `unbuilt:` rows the project adds. | signoff lock passes on the project's copy, which only drops and narrows rows | answered |
| L2 = B5 | A wrong decision at the 0.1 mV slope point voids the binding delay run. | benches/delay.sp holds only the 1 mV points; the slope bench is not built | answered for delay; open: unbuilt:bench:slope |
| L3 | The residual cannot be measured by restarting the offset search. | the calibration bench is not built | open: unbuilt:bench:calibration |
| L4 | A noise-free calibration bench hides noise at the stop. | the calibration bench is not built | open: unbuilt:bench:calibration |
| L5 | Hold leakage at hot corners is never run. | the hold bench is not built | open: unbuilt:bench:hold |
| B1 | CI does not fit 60 minutes on 2 cores as the calibration bench was written. | docs/budget.md: measured stage times of this first extracted netlist and the projection for the 40-sample benches | answered for the projection; open until the offset and calibration benches run |
| B2 | The pump step and the hold do not fit the residual rows as planned. | the charge pump is not built | open: unbuilt:cell:charge_pump |
| B4 | The noise figure's statistical error eats the margin. | the noise bench and sizer are not built | open: unbuilt:bench:noise |

## Second review of the plan (issue 4)

| case | finding | answered by | state |
|---|---|---|---|
| 1 | The noise bench leaves out M6/M7 and M10/M11, which conduct in phase 1. | The case holds: between STR1 and STR2 rising, M6 carries 13.7 uA on average against M1's 123 uA (schematic, tt, benches/delay.sp with current probes on M1, M6, M10, ngspice-45, 2026-12-25). The noise bench is not built; its pending row carries the rule: sources of M6, M7, M10, M11 on through phase 1, sized at a point late in dSTR with M6/M7 conducting, and that point in the static check | open: unbuilt:bench:noise |
| 2 | The residual rows can pass with a charge pump that has no layout. | the charge pump is not built; its pending row and the residual rows' rows carry the rule: the residual rows stay pending until the calibration bench runs the extracted pump with the extracted comparator | open: unbuilt:cell:charge_pump |
| 3 | dSTR is an ideal interval, equal at every corner, and no circuit makes it; the falling edges are undefined. | The case held for the plan. benches/clocks.spice now makes STR2 from the cell's own STR1 net through a transistor-level delay line (lus_dstr_line, from the design point), a NAND and an inverter, so dSTR follows the corner and the extracted loads and is never negative; STR1 is the OR of the clock and STR2, so STR2 always falls first; all of it draws from VCLK. The case is kept as two rows of the project's own configuration (signoff/luslatch.toml): clock_dstr_positive and clock_fall_order, binding at every corner on the extracted cell (benches/clock_order.sp). benches/delay.sp also fails a run where either figure is negative. The [[fault]] str1_falls_first plants clocks whose STR1 falls first; signoff's run of 2026-12-25 caught it by spec:clock_fall_order (-170 ps at ss_1v62) | answered |

## Findings of the project's own runs

| id | finding | answered by | state |
|---|---|---|---|
| P1 | The comparator remembers its last decision: an incomplete precharge of TIP/TIN after the reset gap favours the opposite sign next cycle. The first delay bench alternated the sign only, the case this memory helps, so its slow-corner figures were optimistic (found in the second sizing round, 2026-12-25; docs/design.md, "Decision memory"). | benches/delay.sp measures all four histories (same sign and opposite sign before each measured decision) and fails a run with any wrong decision | answered for the bench; the sizing against it is in docs/design.md |
| P2 | The layout generator drew some finger counts wrong (M5 fingers under about 2 um; M1/M2 in 2 fingers) instead of refusing them, and a 1 um M5 failed DRC (via.4a) unnoticed by the bench-only sizing runs. | tests/test_layout_lvs_cases.py: a short tail is now refused with a message; M1/M2 in 2 fingers stays a listed miss in docs/misses.md | open for M1/M2 in 2 fingers |
| P3 | The extracted layout had a systematic offset of more than 1 mV against the 0.05 mV budget: its TIP/TIN wiring differed by 1 % where the axis crossings broke the mirror. At fs 1.62 V +1 mV decided wrong in both histories while the schematic decided all four in 362 ps (signoff sim delay, 2026-12-25). | identical VSS shields around each crossing and a mirrored TAIL bus; benchmarks/pair_balance.py finds every pair within 0.002 fF on the pex netlist; tests/test_layout.py checks the crossings' symmetry in the GDS; afterwards every corner decides every history right (signoff run, 2026-12-25) | answered for the wiring; the offset itself waits for the offset bench (unbuilt:bench:offset) |
