Layout record
=============

The layout generator of the comparator went through four versions on 2026-12-25, each brought by one
commit. This record keeps the figures measured on each version, the working goals of each round and
the statements of earlier notes that no longer describe the cell. The cell as it is now is described
in the Comparator layout.

.. list-table::
   :header-rows: 1

   * - commit
     - generator
   * - 05164b2
     - First generator. Own MOS rows, the input pair ABBA over BAAB with dummies, guard rings and
       labelled ports, two rows a half and a channel router.
   * - 787f213
     - One row a half (the compact layout).
   * - b51d245
     - Input-pair letters as pairs of fingers, so that the end dummies sit on TAIL. A tail too short for
       the via of its VSS track is refused.
   * - cc2b32b
     - Identical VSS shields around each crossing pair and a TAIL bus mirrored about the INP/INN
       crossing (the mirror-exact layout). The generator of b38a5eb is this one.

One row a half (787f213)
------------------------

Figures of the design point committed in 05164b2, drawn by the generator of 787f213. The notes of that
time give this table without its command. Its wiring figures are those of the "after" column of the
next table.

.. list-table::
   :header-rows: 1

   * - figure
     - value
     - condition
   * - bounding box
     - 16.45 um x 8.67 um
     - rings, dummies and implants included
   * - area
     - 142.7 um2
     - bound 600 um2. 336.0 um2 before the one-row floorplan.
   * - wiring capacitance
     - 40.72 fF
     - signoff pex, parasitics "c". 66.29 fF before.
   * - C(TIP) - C(TIN)
     - 0.45 % of 6.84 fF
     - extracted wiring, all couplings summed
   * - C(QP) - C(QN)
     - 0.001 % of 6.35 fF
     - extracted wiring
   * - C(INP) - C(INN)
     - 0.54 % of 4.34 fF
     - extracted wiring
   * - second point (every width x 1.5, nf of M5 and M6/M7 odd)
     - 17.95 um x 10.16 um, 48.17 fF
     - drc, lvs, pex pass

Wiring capacitance per net, as the sum of every Cw line that touches the net, in fF. Command
``signoff run signoff/luslatch.toml --only drc,lvs,pex -v`` (build/signoff/luslatch/netlists/comparator.spice),
2026-12-25, designs/comparator.toml of that day. "Before" is the generator of 05164b2 (two rows a half,
channel router), "after" the generator of 787f213 (one row a half). The goals were the working goals
of that round. They were replaced by the goal of at most 3 fF on each signal net of the second
structure (Comparator layout, "Wiring capacitance per net").

.. list-table::
   :header-rows: 1

   * - net
     - before
     - after
     - working goal
   * - TIP
     - 11.73
     - 6.81
     - at most 5
   * - TIN
     - 11.73
     - 6.84
     - at most 5
   * - TAIL
     - 14.23
     - 4.93
     - at most 6
   * - STR1
     - 10.14
     - 3.96
     - at most 4
   * - STR2
     - 8.06
     - 4.32
     - at most 4
   * - QP
     - 6.86
     - 6.35
     - at most 3.5
   * - QN
     - 6.86
     - 6.35
     - at most 3.5
   * - switching nets, summed
     - 69.60
     - 39.55
     - at most 34.80 (half)
   * - INP
     - 5.07
     - 4.34
     -
   * - INN
     - 5.05
     - 4.31
     -
   * - CALP
     - 0.40
     - 0.38
     -
   * - CALN
     - 0.40
     - 0.39
     -
   * - VDD
     - 19.29
     - 11.44
     -
   * - VSS
     - 32.78
     - 21.02
     -
   * - all Cw lines
     - 66.29
     - 40.72
     -

Same command, 2026-12-25, at the design point of the working tree that day (M1/M2 10 um nf 4, M8/M9
5 um nf 5, dSTR 22 ps). "Before" is the generator of 05164b2, "after" that of 787f213. Both pass drc
and lvs. Figures in fF unless marked.

.. list-table::
   :header-rows: 1

   * - net
     - before
     - after
   * - TIP / TIN
     - 14.27 / 14.27
     - 9.69 / 9.72
   * - TAIL
     - 17.18
     - 7.09
   * - STR1
     - 11.36
     - 4.43
   * - STR2
     - 9.58
     - 5.36
   * - QP / QN
     - 9.52 / 9.52
     - 9.11 / 9.11
   * - switching nets, summed
     - 85.68
     - 54.51
   * - all Cw lines
     - 86.36
     - 59.28
   * - area
     - 439.4 um2
     - 226.9 um2

Where the wiring capacitance of the generator of 787f213 came from ("after" above). The notes of that
time do not say which of the two points it was read at.

.. list-table::
   :header-rows: 1

   * - coupling
     - fF
     - cause
   * - TIP-VSS
     - 2.0
     - the VSS bus under the TIP bus from M5 to the p ring, and M12's source beside TIP in the latch row
   * - TIP-TAIL
     - 1.5
     - neighbouring regions of the input rows
   * - TIP-TIN
     - 1.3
     - the TIN stub under the TIP bus, and the crossing lanes side by side
   * - QN-VDD, QP-VDD
     - 1.4 each
     - QN regions between VDD regions in the PMOS row, and the QN bus over the VDD bus
   * - QN-QP
     - 1.1
     - the two crossing lanes side by side, 3.8 um each
   * - QN-VSS, QP-VSS
     - about 1 each
     - the crossing lanes between the shield and the p ring
   * - STR1-STR2
     - 1.2
     - parallel gate buses from the tail and latch to the PMOS
   * - a met1 or met2 line 0.26 um wide
     - about 0.09 fF/um to ground
     - plus coupling to lines up to several um away

Changes of 2026-12-25, afternoon (b51d245)
------------------------------------------

.. list-table::
   :header-rows: 1

   * - change
     - reason
     - figure
   * - With an even number of input-pair fingers a half, each letter of ABBA is a pair of fingers
       around a shared drain.
     - The row ends on TAIL, so the end dummies sit on TAIL and not on TIP or TIN.
     - TIP wiring 8.4 fF before, 7.2 fF after, and two dummy gates and one end diffusion a side off TIP
       (``signoff run --only drc,lvs,pex``, 2026-12-25, M1 7.5 um nf 4).
   * - A tail (M5) whose straps end short of the VSS track's via is refused with a message.
     - A 1 um M5 had passed through the sizing runs (which run no DRC) with via.4a and via.5a errors.
       The straps of a straddling finger end at about 505 nm whatever the width, up to about 2 um.
     - M5 of 2 um, nf 1, drawn. 1.6 um refused.

Changes of 2026-12-25, evening (cc2b32b)
----------------------------------------

.. list-table::
   :header-rows: 1

   * - change
     - reason
     - figure
   * - Every crossing pair stands between two equal shields (li1 under met1, 0.26 um), 0.40 um outside
       its lanes.
     - TIP's lane saw the input row's TAIL strap and TIN's the calibration row's TIP strap. INP's lane
       saw the ring and INN's a met1 shield.
     - TIP-TAIL 3.6 % apart before, 0.0001 fF after.
   * - The shields carry li1 under their met1.
     - Without it INP-VSS stayed 0.016 fF (0.8 %) apart. The lanes' fringe reached the ring on one side
       and the input row on the other.
     - The run is not named.
   * - The TAIL bus runs on to the left over the INP/INN lanes, to the mirror of its start about the
       pair.
     - The bus's end stood beside the INN lane only.
     - INP-TAIL 0.0019 fF apart before this, 0.0009 fF after.
   * - The p ring's inner side lies 0.03 um further from the first and last shield.
     - li.3 between the shields' li1 and the ring's li1.
     - The cell is 0.06 um wider.

Pair balance before and after the evening changes
-------------------------------------------------

Every Cw line of signoff's pex netlist summed per net pair, in fF, compared as in (Comparator layout,
"Pair balance"). Command ``signoff run signoff/luslatch.toml --only drc,lvs,pex -v``, then
``.venv/bin/python benchmarks/pair_balance.py`` (build/signoff/luslatch/netlists/comparator.spice),
2026-12-25, designs/comparator.toml of the working tree at 5438e9f (Sizing record, attempt g4).
"Before" is the generator of 5438e9f (that of b51d245), "after" that of cc2b32b. Both pass drc, lvs and
pex.

.. list-table::
   :header-rows: 1

   * - figure
     - before
     - after
   * - C(TIP) / C(TIN)
     - 7.665 / 7.589 (+0.076, 1.0 %)
     - 8.207 / 8.207 (+0.0001)
   * - TIP-TAIL / TIN-TAIL
     - 2.385 / 2.299 (+0.086, 3.6 %)
     - 2.266 / 2.266 (+0.0001)
   * - TIP-VSS / TIN-VSS
     - 2.203 / 2.212 (-0.009)
     - 2.728 / 2.728 (+0.0000)
   * - C(QP) / C(QN)
     - 8.222 / 8.222 (-0.0000)
     - 8.493 / 8.493 (-0.0004)
   * - QP-STR2 / QN-STR2
     - 0.923 / 0.924 (-0.0008)
     - 0.972 / 0.973 (-0.0006)
   * - C(INP) / C(INN)
     - 4.222 / 4.192 (+0.030, 0.7 %)
     - 4.324 / 4.326 (-0.0013)
   * - INP-VSS / INN-VSS
     - 1.965 / 1.924 (+0.042, 2.1 %)
     - 2.043 / 2.043 (+0.0000)
   * - INP-TAIL / INN-TAIL
     - 0.294 / 0.305 (-0.011)
     - 0.350 / 0.351 (-0.0009)
   * - C(CALP) / C(CALN)
     - 0.388 / 0.387 (+0.0004)
     - 0.400 / 0.400 (+0.0000)
   * - largest imbalance
     - TIP-TAIL, +0.086 fF, 3.6 %
     - C(INP) - C(INN), -0.0013 fF, 0.03 %
   * - rows outside tolerance
     - 6 of 41
     - 0 of 36 (fewer neighbour nets)
   * - every width x 1.5, nf kept, largest imbalance
     - TIP-TAIL, +0.104 fF, 3.2 % (6 rows outside), 241.2 um2
     - C(INP) - C(INN), -0.0013 fF (0 rows outside), 262.1 um2, drc, lvs and pex pass
   * - second point of tests/test_layout.py, largest imbalance
     - not measured
     - C(INP) - C(INN), -0.0014 fF (0 rows outside), 199.2 um2, drc, lvs and pex pass
   * - area
     - 212.6 um2 (19.20 um x 11.07 um)
     - 231.0 um2 (20.86 um x 11.07 um)
   * - all Cw lines
     - 54.48 fF
     - 57.57 fF

Wiring per net of the same runs, in fF.

.. list-table::
   :header-rows: 1

   * - net
     - before
     - after
   * - TIP / TIN
     - 7.66 / 7.59
     - 8.21 / 8.21
   * - QP / QN
     - 8.22 / 8.22
     - 8.49 / 8.49
   * - INP / INN
     - 4.22 / 4.19
     - 4.32 / 4.33
   * - TAIL
     - 8.71
     - 9.66
   * - STR1
     - 4.70
     - 4.90
   * - STR2
     - 5.79
     - 6.02
   * - VDD
     - 19.35
     - 19.35
   * - VSS
     - 29.52
     - 32.35

Delay of the extracted cell, ``signoff sim signoff/luslatch.toml delay --corner CORNER -j 4``,
2026-12-25, same point, dvin 1 mV, four histories (np, pn, pp, nn). The delay row asks at most 450 ps.

.. list-table::
   :header-rows: 1

   * - corner
     - before
     - after
   * - fs_1v62, 27 C
     - No value. np and pp decide wrong (ve -0.47 V, -0.14 V), pn and nn 452 ps.
     - 500.4 ps, the four histories within 2.4 ps
   * - fs_1v62, -40 C
     - no value (np, pp wrong)
     - 644.8 ps
   * - fs_1v62, 125 C
     - 570.2 ps (np 570, pn 411)
     - 446.3 ps
   * - ss_1v62, 27 C
     - 812.6 ps (np 812, pn 578)
     - 645.1 ps, the four histories within 7 ps
   * - ss_1v62, -40 C
     - No value. np and pp at 0.02 V at the sampling time.
     - No value. All four are right in sign, 0.32 V to 0.35 V at the sampling time. Each crosses half
       VDD about 945 ps after STR1, past the bench's window (4.0 ns).
   * - ss_1v62, 125 C
     - 603.2 ps
     - 515.9 ps

Compact top cell (2026-12-26)
-----------------------------

The second structure was drawn again to cut its wiring, with its sizes unchanged apart from M1c and
M2c, which became four fingers of 0.42 um at L 0.505 um (the W/L of the earlier 0.5/0.15 um) so that
they can stand ABBA. The input block became two stacked ABBA rows with dummies on VSS, the latch block
and the clock drivers were trimmed, and each half is drawn at its own widths. The figures below are
from ``signoff sim`` on the extracted top cell at tt (energy), ss_1v62 (delay) and tt without mismatch
(``offset --samples 0``), and from ``luslatch wiring``; the offset bench resolves 0.05 mV.

.. list-table::
   :header-rows: 1

   * - build
     - TIP, TIN, fF
     - LP, LN, fF
     - STR1, STR2, fF
     - S1B + S2B, fF
     - energy, fJ
     - delay, ps
     - offset, mV
   * - 95aa9b5, the cell before
     - 6.22, 6.29
     - 2.55, 2.55
     - 3.44, 2.97
     - 2.39
     - 342.4
     - 434.9
     - -0.175
   * - f233a30, input block stacked (input row near the axis)
     - 6.80, 6.87
     - 2.62, 2.62
     - 3.55, 3.21
     - 2.38
     - 343.7
     - 487.5
     - -0.425
   * - 2d6fc75, calibration row near the axis, input row over the channel
     - 6.22, 6.30
     - 2.62, 2.62
     - 3.57, 3.21
     - 2.38
     - 343.7
     - 459.5
     - -0.325
   * - b7930ad, latch block alone (on 051951e)
     - 6.21, 6.27
     - 2.44, 2.44
     - 3.44, 2.61
     - 2.39
     - 340.4
     - 430.1
     - not run
   * - 02640cb, clock drivers alone (on 051951e)
     - 6.22, 6.29
     - 2.55, 2.55
     - 3.35, 2.89
     - 2.21
     - 339.4
     - 432.5
     - not run
   * - merge of the three
     - 6.21, 6.28
     - 2.50, 2.49
     - 3.47, 2.81
     - 2.20
     - 338.7
     - 450.0
     - -0.325
   * - 60a0dcf, TIN/TIP twist with TIP's stub (the layout of 7da1b7b, committed)
     - 6.27, 6.30
     - 2.50, 2.49
     - 3.47, 2.81
     - 2.20
     - 338.5
     - 440.1
     - -0.025
   * - 53d9c1e, the repaired sizes with TIP's stub at 0.29 um (committed; Sizing record, "Repairs of
       the second structure")
     - 6.01, 6.07
     - 2.53, 2.53
     - 3.58, 2.50
     - 2.19
     - 318.7
     - 444.1
     - -0.025

The delay rose with the systematic offset, not with the wiring: at f233a30 the decision after a
negative one at -1 mV took 3.6514 ns against 3.5655 ns for the opposite history, since -0.425 mV of
offset leaves 0.6 mV of the 1 mV input. Delay at every corner of 7da1b7b
(``signoff sim signoff/luslatch.toml delay clock_order``): at most 440.2 ps (ss_1v62), and 491.7 ps at
ss_1v62 and -40 C (the stretch row delay_temperature).

Offset sensitivity
~~~~~~~~~~~~~~~~~~

A capacitor added to the extracted top cell of f233a30 moved the offset bench without mismatch by the
amounts below (scratch copies of one run folder of ``signoff sim offset --samples 0``, 0.05 fF each
unless stated; the base read -0.425 mV).

.. list-table::
   :header-rows: 1

   * - added between
     - offset, mV
     - per fF
   * - TIP and VSS
     - -0.075
     - +7 mV
   * - TIN and VSS
     - -0.825
     - -8 mV
   * - TIP and STR1
     - +0.225 (+2.275 with 0.2 fF)
     - +13 mV
   * - TIP and STR2
     - +0.075
     - +10 mV
   * - TIP and TAIL
     - -0.175
     - +5 mV
   * - TIP and VDD
     - -0.075
     - +7 mV
   * - TIP and LN
     - -0.475
     - -1 mV
   * - LP and VSS
     - -0.675
     - -5 mV
   * - LP and VDD
     - -0.675
     - -5 mV
   * - LP and STR2
     - -1.075
     - -13 mV

So the 0.05 mV budget asks TIP and TIN to agree within about 0.007 fF to each quiet net and 0.004 fF
to each strobe.

The TIN/TIP twist
~~~~~~~~~~~~~~~~~

In the merged build every coupling of TIP and TIN agreed within 0.004 fF but that to VSS, where TIP
carried 0.071 fF less. The twist alone, drawn with its lanes in a scratch layout and extracted by
Magic, gave the li1 bridge's net 0.467 fF to the substrate and the met1 bridge's 0.389 fF. Attempts:

.. list-table::
   :header-rows: 1

   * - attempt
     - result
     - kept
   * - a second TIP/TIN crossing left of the rows, with the bridges the other way round
     - offset +0.075 mV, but TIP 8.21 fF, energy 344.5 fJ and delay 512.5 ps (the same-sign history
       slowed by the heavier precharge)
     - no
   * - the li1 bridge drawn in met2 over the met1 bar
     - TIP-VSS still 0.049 fF under TIN-VSS, and TIP-TAIL, TIP-VDD apart by 0.01 fF
     - no
   * - B's bar along the axis with A's li1 only where it crosses (scratch layout)
     - 0.462 against 0.372 fF to the substrate
     - no
   * - TIP's met1 bar run on left along the axis by 500, 600, 700, 800, 900, 1000, 1100 and 1200 nm
     - offset -0.175, -0.075, -0.025, +0.025, +0.075, +0.125, +0.175, +0.225 mV
     - 750 nm

Other attempts of this round
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - part
     - attempt
     - result
   * - input block
     - TIP and TIN tracks at 0.45 and 1.05 um beside the rows, with the rows side by side
     - TIP 7.72 fF, TIP-TIN 2.59 fF: the tracks faced their mirror images across the axis
   * - input block
     - channel pitch 0.5, 0.6, 0.7 and 0.9 um
     - TIP within 0.06 fF of 6.2 fF at each
   * - input block
     - the TAIL riser 0.8 um left of M5 instead of 0.4 um
     - TIP 6.234 fF, STR1 3.516 fF
   * - latch block
     - PMOS row 0.135 um nearer the axis
     - LP and LN -0.015 fF, QP and QN up to 0.568 fF, and DRC faults (licon.14) under QP
   * - latch block
     - LN line shortened at its left end
     - LP and LN 0.014 fF apart
   * - clock drivers
     - channel edge 0.32 and 0.28 um
     - DRC faults (li.3, licon.9) and CK pin load up to 6.932 fF
   * - clock drivers
     - the gate orders NAND, INV, NOR, INV; INV, NOR, NAND, INV; NOR, INV, INV, NAND and INV, NAND,
       NOR, INV
     - each raised STR1, STR2 or S1B + S2B above the order kept

Where the wiring lies
~~~~~~~~~~~~~~~~~~~~~

TIP at 2d6fc75, split into pieces by leaving out vias and mcons in a scratch copy (pieces touch each
other, so their sum exceeds the net by about 1 fF): the latch block's straps 1.52 fF, the TIP tracks
2.01 fF, the lanes and twist 0.97 fF, the input row's straps 0.43, 0.43 and 0.75 fF, the calibration
row's 0.31 and 0.37 fF. A lone wire of li1, met1 or met2 carries 0.08 to 0.09 fF a um in this
extraction, so 3.1 fF allows about 35 um of TIP in all, straps included. In the latch block at
b7930ad the largest parts of LN were the M6/M8 strap (0.70 fF), the lower gate polys and bar (0.69 fF),
the LN line (0.63 fF), the inverter gate (0.40 fF), the M10 strap (0.25 fF) and the twist strip
(0.24 fF). Of STR1 and STR2 outside the comparator, 1.17 and 1.21 fF at 02640cb, 0.46 and 0.58 fF are
to VSS along the drops from the clock drivers to the comparator's pins, which stand near the axis
while the clock drivers sit over the cell.

Superseded statements
---------------------

Statements of the earlier notes and manuals that no longer hold, or that name no run, are listed below.

.. list-table::
   :header-rows: 1

   * - part
     - statement then
     - now
   * - input pair
     - Row above the axis dummy M1 M2 M2 M1 dummy (TIP A TAIL B TIN B TAIL A TIP), row below dummy M2
       M1 M1 M2 dummy.
     - Since b51d245 each letter is a pair of fingers when nf/2 is even. At l1 the rows are M1 M1 M2 M2
       and M2 M2 M1 M1 with the dummies on TAIL.
   * - latch NMOS
     - M6 and M12 on one diffusion (TIP QN TIP VSS at the point of that time).
     - At l1 their finger widths differ (3 um and 2 um), so they sit on two diffusions.
   * - PMOS
     - M3, M10 and M8 on one diffusion (TIP VDD QN VDD QN at the point of that time), TIP next to the
       NMOS.
     - At l1 their finger widths differ, so they sit on three diffusions, M3 first.
   * - met2 track pitch
     - A pitch of 0.5 um and 0.6 um in the axis channel gave no gain (TIP -0.4 fF, lanes +0.4 fF).
     - The run is not named. The pitch stays 0.40 um.
   * - shorted dummy
     - A dummy with its gate on VSS was kept and failed LVS (12 NMOS against 9).
     - The run is not named. Each dummy is now tied to its outer diffusion.
   * - TAIL bus, left end (notes of cc2b32b)
     - The bus runs on to the mirror of its start about the pair's centre line (x = 0.30 um).
     - At l1 0.30 um is the bus's left end. The centre line of the INP/INN lanes lies at 1.19 um.
   * - shields to the p ring (notes of cc2b32b)
     - 0.17 um of li1 for the first and the last shield.
     - The generator keeps 0.17 um at the first shield and 0.19 um at the last.

Open items of the notes before l1. They are kept for their figures. The goals were working goals of
those rounds.

.. list-table::
   :header-rows: 1

   * - item
     - state then
   * - TIP, TIN goal (5 fF)
     - 6.8 fF
   * - QP, QN goal (3.5 fF)
     - 8.49 fF at the working tree's point (2026-12-25). The crossing lanes and the two shields cost about
       2.3 fF of it.
   * - STR2 goal (4 fF)
     - 4.32 fF
   * - switching nets halved
     - 39.55 fF against 34.80 fF
   * - systematic offset of the extracted cell
     - not measured after the change. The offset bench without mismatch was not run.
