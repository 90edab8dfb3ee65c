# Layout of the comparator

`luslatch.layout.comparator.build(point, gds_path)` writes `build/gds/comparator.gds` from the design point.
`floorplan(point)` gives the same width, height and area without writing a file.
Top cell `comparator`; units um; dbu 0.001 um; every vertex on the 5 nm grid.
The code is in `luslatch/layout/`: `rules.py` (layers, rules), `mos.py` (MOS rows), `comparator.py` (placement, wiring, rings, ports).
The wiring follows the layout's own connection table (`UPPER` in `comparator.py`), not `luslatch/topology.py`.

## Figures (committed designs/comparator.toml of 05164b2)

The committed point l1 of 2026-12-25 draws 20.86 um x 12.67 um = 264.4 um2 with 67.5 fF of wiring
(`signoff run signoff/luslatch.toml --only pex -v`, 2026-12-25). The table below is that of 05164b2.

| figure | value | condition |
|---|---|---|
| bounding box | 16.45 um x 8.67 um | rings, dummies and implants included |
| area | 142.7 um2 | bound 600 um2; 336.0 um2 before the one-row floorplan |
| wiring capacitance | 40.72 fF | signoff pex, parasitics "c"; 66.29 fF before |
| C(TIP) - C(TIN) | 0.45 % of 6.84 fF | extracted wiring, all couplings summed |
| C(QP) - C(QN) | 0.001 % of 6.35 fF | extracted wiring |
| C(INP) - C(INN) | 0.54 % of 4.34 fF | extracted wiring |
| second point (every width x 1.5, nf of M5 and M6/M7 odd) | 17.95 um x 10.16 um, 48.17 fF | drc, lvs, pex pass |

## Wiring capacitance per net

Sum of every Cw line that touches the net, fF. Command: `signoff run signoff/luslatch.toml --only drc,lvs,pex -v`
(build/signoff/luslatch/netlists/comparator.spice), 2026-12-25, designs/comparator.toml.

| net | before (two rows a half, channel router) | after (one row a half) | goal |
|---|---|---|---|
| TIP | 11.73 | 6.81 | at most 5 |
| TIN | 11.73 | 6.84 | at most 5 |
| TAIL | 14.23 | 4.93 | at most 6 |
| STR1 | 10.14 | 3.96 | at most 4 |
| STR2 | 8.06 | 4.32 | at most 4 |
| QP | 6.86 | 6.35 | at most 3.5 |
| QN | 6.86 | 6.35 | at most 3.5 |
| switching nets, summed | 69.60 | 39.55 | at most 34.80 (half) |
| INP | 5.07 | 4.34 | |
| INN | 5.05 | 4.31 | |
| CALP | 0.40 | 0.38 | |
| CALN | 0.40 | 0.39 | |
| VDD | 19.29 | 11.44 | |
| VSS | 32.78 | 21.02 | |
| all Cw lines | 66.29 | 40.72 | |

Same command, 2026-12-25, at the design point of the working tree that day (M1/M2 10 um nf 4, M8/M9 5 um nf 5, dSTR 22 ps),
before = the committed generator (05164b2), after = this one; both pass drc and lvs.

| net | before | after |
|---|---|---|
| TIP / TIN | 14.27 / 14.27 | 9.69 / 9.72 |
| TAIL | 17.18 | 7.09 |
| STR1 | 11.36 | 4.43 |
| STR2 | 9.58 | 5.36 |
| QP / QN | 9.52 / 9.52 | 9.11 / 9.11 |
| switching nets, summed | 85.68 | 54.51 |
| all Cw lines | 86.36 | 59.28 |
| area | 439.4 um2 | 226.9 um2 |

## Where the capacitance comes from (after)

| source | fF |
|---|---|
| TIP-VSS | 2.0: VSS bus under the TIP bus from M5 to the p ring; M12's source beside TIP in the latch row |
| TIP-TAIL | 1.5: neighbouring regions of the input rows |
| TIP-TIN | 1.3: TIN stub under the TIP bus; crossing lanes side by side |
| QN-VDD, QP-VDD | 1.4 each: QN regions between VDD regions in the PMOS row; QN bus over the VDD bus |
| QN-QP | 1.1: the two crossing lanes side by side, 3.8 um each |
| QN-VSS, QP-VSS | about 1 each: the crossing lanes between the shield and the p ring |
| STR1-STR2 | 1.2: parallel gate buses from the tail and latch to the PMOS |
| a met1 or met2 line 0.26 um wide | about 0.09 fF/um to ground, plus coupling to lines up to several um away |

## Layers

| layer | GDS | use |
|---|---|---|
| diff | 65/20 | source, channel and drain of each row |
| tap | 65/44 | p+ ring (VSS) and n+ ring (VDD) |
| nwell | 64/20 | one well under the PMOS column and its n+ ring |
| poly | 66/20 | gates, gate pads |
| licon | 66/44 | diffusion, tap and poly contacts |
| npc | 95/20 | one rectangle over each row's poly contacts |
| nsdm | 93/44 | NMOS area inside the p+ ring; the n+ ring |
| psdm | 94/20 | the p+ ring; PMOS area inside the n+ ring |
| li1 | 67/20 | source/drain strips, gate-pad segments, dummy ties, rings |
| mcon | 67/44 | li1 to met1 |
| met1 | 68/20 | source/drain straps, gate pads, vertical lanes, rings |
| via | 68/44 | met1 to met2 |
| met2 | 69/20 | horizontal buses |
| met1 label/pin | 68/5, 68/16 | VDD, VSS on the rings |
| met2 label/pin | 69/5, 69/16 | INP INN STR1 STR2 CALP CALN QP QN on their buses |

## Rules that set each pitch

| pitch | value | set by |
|---|---|---|
| finger pitch | L + 0.28 um | licon.11 (0.055 um contact to gate) twice, licon.1 (0.17 um) |
| row end | 0.29 um of diffusion past the last gate | licon.11 + licon.1 + licon.5 (0.06 um), over poly.7 (0.25 um) |
| contacts in a source/drain | 0.34 um pitch, 0.06 um inside diffusion | licon.1, licon.2, licon.5 |
| first gate level | licon 0.25 um above diffusion | licon.14 (0.19 um), clear of the implant edge |
| gate level pitch | 0.47 um | poly.2 (0.21 um) across the diagonal of pads of neighbouring fingers |
| gate pad | 0.27 um x 0.33 um | licon.8 (0.05 um), licon.8a (0.08 um) |
| gate li segment | at least 0.35 um long | li.6 (0.0561 um2) |
| met1 strap and pad width | 0.26 um | via.4a (0.055 um each side of the via) |
| met1 strap end | 0.04 um past diffusion at most | m1.2 (0.14 um) to the gate pads above |
| met2 track pitch | 0.40 um | m2.4 (0.26 um wide), m2.2 (0.14 um); 0.5 um and 0.6 um in the axis channel gave no gain (TIP -0.4 fF, lanes +0.4 fF) |
| met1 lane pitch | 0.40 um | via.4a, m1.2 |
| lane to diffusion edge | 0.30 um | strap inset 0.02 um, m1.2, half a lane |
| shield to lane | 0.40 um | m1.2 (0.14 um) between 0.26 um lines; also the lane pitch, so a shield stands where a lane would |
| first and last shield to the p ring | 0.17 um of li1 | li.3 (0.17 um) between the shield's li1 and the ring's li1 |
| row above the axis | at least 0.24 um | poly.2 between the end caps of a row and its mirror; higher where a strap must reach its track |
| contacts of M5 | centred on the axis, 0.34 um (licon) and 0.36 um (mcon) pitch | the mirror completes the squares on the axis |
| via end | 0.085 um of metal past the via | via.5a, m2.5 |
| ring tap | 0.29 um wide | licon.1 with 0.06 um each side; 0.12 um at the ends (licon.7) |
| implant | 0.125 um past diffusion and tap | nsd.5a, psd.5a; nsdm and psdm abut, never overlap |
| n-well | 0.18 um past the n+ ring tap | difftap.10 |
| rows to ring | 0.25 um of diffusion inside the ring's implant edge at least; 0.3 um past the nearest lane | nsd.5a, psd.5a, difftap.3 |

## Placement

| part | drawn |
|---|---|
| mirror axis | horizontal, y = 0; the lower half is the upper half mirrored with TIP/TIN, QP/QN, INP/INN, CALP/CALN swapped |
| rows | one row a half, source/drain side towards the axis, gates away from it |
| columns, left to right | shield, INP/INN lanes, shield; input pair; shield, TIP/TIN lanes, shield; M1c; M5; latch NMOS; shield, QN/QP lanes, shield; p ring side; n ring side; PMOS |
| input pair | row above the axis: dummy M1 M2 M2 M1 dummy (TIP A TAIL B TIN B TAIL A TIP); row below: dummy M2 M1 M1 M2 dummy |
| input pair, other nf | nf/2 fingers of each per row, pattern ABBAABBA...; an odd nf draws nf fingers of half width per row |
| M1c, M2c | nf odd (now nf = 1): M1c above the axis, M2c below, beside the input pair, a dummy at each end; nf even fails with a message |
| dummies | end fingers; gate, drain and source tied in li1 to the outer diffusion (TIP, TIN or TAIL) |
| M5 | one row across the axis: nf fingers of full width w/nf, gate pads above and below; it joins TAIL and STR1 of the two halves |
| latch NMOS | M6 and M12 on one diffusion (TIP QN TIP VSS now); M7 and M13 mirrored below |
| PMOS | M3, M10 and M8 on one diffusion (TIP VDD QN VDD QN now), TIP next to the NMOS; M4, M11, M9 mirrored; one n-well across the axis |
| guard rings | p+ tap ring (psdm) around the NMOS, VSS; n+ tap ring (nsdm) in the n-well around the PMOS, VDD; each with li1 and a closed met1 ring |
| supplies | the VSS bus ends on the p ring's right side, the VDD bus on the n ring's right side, each through a via |

## Wiring

| part | drawn |
|---|---|
| source/drain | one licon column, li1 strip and met1 strap per region; the strap reaches its bus in the axis channel, over the row where it can |
| axis channel | y = 0: TAIL; tracks from 0.4 um: TIN stub, VSS, VDD (shared by x), TIP, QN; first fit, each bus only as long as its pins and lanes span |
| TAIL bus, left end | runs on over the INP/INN lanes to the mirror of its start about the pair's centre line (x = 0.30 um), so that both lanes see the same TAIL above them |
| gates | one li1 segment per net and level; one met1 pad per segment up to its met2 bus |
| gate buses | each just above the gate contacts of the rows it passes over; order STR1, QP, STR2, INP, INN, CALP |
| STR2 | the poly of M12 and M10 runs down to the axis and meets that of M13 and M11; no lane |
| STR1, TAIL | joined across the axis by M5 itself |
| crossings | INP/INN left of the input pair, TIP/TIN between the input pair and M1c, QN/QP between the latch and the p ring; one met1 lane a net, each from its upper bus to the mirror of its partner's bus |
| crossing pair | its two lanes are images of each other under the half-turn about the pair's centre on the axis (0.40 um apart) |
| shields | two a crossing pair, 0.40 um outside each lane: li1 under met1, 0.26 um wide, full height, joined to the p ring's top and bottom sides (VSS) |
| why li1 in a shield | without it INP-VSS stayed 0.016 fF (0.8 %) apart: the lanes' fringe reached the ring on one side and the input row on the other |

## LVS facts found

| fact | seen |
|---|---|
| nf | signoff reads W of the schematic as the total width and ignores nf; Magic extracts one device per finger; parallel fingers merge by summing W |
| shorted dummy | signoff drops a device only when drain, gate and source are on one net; a dummy with its gate on VSS is kept and fails LVS (12 NMOS against 9) |
| bodies | NMOS bodies reach VSS through the p+ ring, PMOS bodies VDD through the n+ ring |

## Not done yet

| item | state |
|---|---|
| TIP, TIN goal (5 fF) | 6.8 fF |
| QP, QN goal (3.5 fF) | 8.49 fF at the working tree's point (2026-12-25); the crossing lanes and the two shields cost about 2.3 fF of it |
| STR2 goal (4 fF) | 4.32 fF |
| switching nets halved | 39.55 fF against 34.80 fF |
| M1c/M2c at even nf | fails with a message: a common-centroid row needs a CALP/CALN gate crossing |
| M1c/M2c common centroid at nf = 1 | a mirror pair: their centroids lie 2 rows apart in y |
| crossings | the six crossing lanes are the only parts off the mirror; each pair is balanced by its half-turn symmetry and its shields, not by the mirror |
| systematic offset of the extracted cell | not measured after the change; the offset bench without mismatch was not run |
| LEF, xschem symbol, Verilog model | not built |
| own checks (centroid, guard ring) and the planted faults | not built (luslatch/checks/) |
| density, antennas | not checked by signoff for this cell |

## Changes of 2026-12-25, afternoon

| change | why | figure |
|---|---|---|
| With an even number of input-pair fingers a half, each letter of ABBA is a pair of fingers around a shared drain | the row ends on TAIL, so the end dummies sit on TAIL, not on TIP/TIN | TIP wiring 8.4 fF before, 7.2 fF after, and two dummy gates and one end diffusion a side off TIP (signoff run --only drc,lvs,pex, 2026-12-25, M1 7.5 um nf 4) |
| A tail (M5) whose straps end short of the VSS track's via is refused with a message | a 1 um M5 had passed through the sizing runs (which run no DRC) with via.4a and via.5a errors; the straps of a straddling finger end at about 505 nm whatever the width up to about 2 um | M5 of 2 um, nf 1, drawn; 1.6 um refused |

## Pair balance

Every Cw line of signoff's pex netlist summed per net pair, fF; X against its partner X', and X-Y against X'-Y'
(Y' the partner of Y, or Y itself). Tolerance 0.002 fF or 0.05 %, whichever is larger.
Command: `signoff run signoff/luslatch.toml --only drc,lvs,pex -v`, then `.venv/bin/python benchmarks/pair_balance.py`
(build/signoff/luslatch/netlists/comparator.spice), 2026-12-25, designs/comparator.toml of the working tree
(5438e9f); before = the generator of 5438e9f, after = this one. Both pass drc, lvs and pex.

| figure | before | after |
|---|---|---|
| C(TIP) / C(TIN) | 7.665 / 7.589 (+0.076, 1.0 %) | 8.207 / 8.207 (+0.0001) |
| TIP-TAIL / TIN-TAIL | 2.385 / 2.299 (+0.086, 3.6 %) | 2.266 / 2.266 (+0.0001) |
| TIP-VSS / TIN-VSS | 2.203 / 2.212 (-0.009) | 2.728 / 2.728 (+0.0000) |
| C(QP) / C(QN) | 8.222 / 8.222 (-0.0000) | 8.493 / 8.493 (-0.0004) |
| QP-STR2 / QN-STR2 | 0.923 / 0.924 (-0.0008) | 0.972 / 0.973 (-0.0006) |
| C(INP) / C(INN) | 4.222 / 4.192 (+0.030, 0.7 %) | 4.324 / 4.326 (-0.0013) |
| INP-VSS / INN-VSS | 1.965 / 1.924 (+0.042, 2.1 %) | 2.043 / 2.043 (+0.0000) |
| INP-TAIL / INN-TAIL | 0.294 / 0.305 (-0.011) | 0.350 / 0.351 (-0.0009) |
| C(CALP) / C(CALN) | 0.388 / 0.387 (+0.0004) | 0.400 / 0.400 (+0.0000) |
| largest imbalance | TIP-TAIL, +0.086 fF, 3.6 % | C(INP) - C(INN), -0.0013 fF, 0.03 % |
| rows outside tolerance | 6 of 41 | 0 of 36 (fewer neighbour nets) |
| every width x 1.5, nf kept: largest imbalance | TIP-TAIL, +0.104 fF, 3.2 % (6 rows outside); 241.2 um2 | C(INP) - C(INN), -0.0013 fF (0 rows outside); 262.1 um2; drc, lvs, pex pass |
| second point of tests/test_layout.py: largest imbalance | not measured | C(INP) - C(INN), -0.0014 fF (0 rows outside); 199.2 um2; drc, lvs, pex pass |
| area | 212.6 um2 (19.20 um x 11.07 um) | 231.0 um2 (20.86 um x 11.07 um) |
| all Cw lines | 54.48 fF | 57.57 fF |

Wiring per net of the same runs, fF.

| net | before | after |
|---|---|---|
| TIP / TIN | 7.66 / 7.59 | 8.21 / 8.21 |
| QP / QN | 8.22 / 8.22 | 8.49 / 8.49 |
| INP / INN | 4.22 / 4.19 | 4.32 / 4.33 |
| TAIL | 8.71 | 9.66 |
| STR1 | 4.70 | 4.90 |
| STR2 | 5.79 | 6.02 |
| VDD | 19.35 | 19.35 |
| VSS | 29.52 | 32.35 |

Delay of the extracted cell, `signoff sim signoff/luslatch.toml delay --corner CORNER -j 4`, 2026-12-25, same point;
dvin 1 mV, four histories (np, pn, pp, nn). The row asks at most 450 ps.

| corner | before | after |
|---|---|---|
| fs_1v62, 27 C | no value: np and pp decide wrong (ve -0.47 V, -0.14 V); pn, nn 452 ps | 500.4 ps; the four histories within 2.4 ps |
| fs_1v62, -40 C | no value (np, pp wrong) | 644.8 ps |
| fs_1v62, 125 C | 570.2 ps (np 570, pn 411) | 446.3 ps |
| ss_1v62, 27 C | 812.6 ps (np 812, pn 578) | 645.1 ps; the four histories within 7 ps |
| ss_1v62, -40 C | no value: np, pp at 0.02 V at the sampling time | no value: all four right in sign, 0.32 V to 0.35 V at the sampling time; each crosses half VDD about 945 ps after STR1, past the bench's window (4.0 ns) |
| ss_1v62, 125 C | 603.2 ps | 515.9 ps |

## Changes of 2026-12-25, evening

| change | why | figure |
|---|---|---|
| Every crossing pair stands between two equal shields (li1 under met1, 0.26 um), 0.40 um outside its lanes | TIP's lane saw the input row's TAIL strap, TIN's the calibration row's TIP strap; INP's lane saw the ring, INN's a met1 shield | TIP-TAIL 3.6 % apart before, 0.0001 fF after |
| The TAIL bus runs on to the left over the INP/INN lanes, to the mirror of its start about the pair | the bus's end stood beside the INN lane only | INP-TAIL 0.0019 fF apart before this, 0.0009 fF after |
| The p ring's inner side 0.03 um further from the first and last shield | li.3 between the shields' li1 and the ring's li1 | cell 0.06 um wider |
