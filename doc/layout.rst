Comparator layout
=================

Design
------

The comparator is one cell, mirror-symmetric about a horizontal axis at y = 0. The lower half is the
mirror image of the upper half with the nets of each differential pair exchanged (TIP and TIN, LP and
LN, QP and QN, INP and INN, CALP and CALN). M2 is therefore drawn as the mirror of M1, M2c of M1c, M4
of M3, M7 of M6, M9 of M8, M11 of M10, M13 of M12, M16 of M14 and M17 of M15. The tail switch M5 is
the only device drawn once, as one row across the axis.

The cell holds two blocks side by side. The input block on the left holds the input pair, the
calibration loads and M5 in columns, joined by met2 buses in a channel along the axis. The latch
block on the right holds M3, M6, M8, M10, M12, M14 and M15 of each half in standard-cell style. In
each half an NMOS row lies away from the axis and a PMOS row next to it, and one vertical poly is the
gate of the NMOS and the PMOS device of a column. The two PMOS rows share one n-well across the axis,
so the cross-coupled gates and drains of the latch meet within 1 um of the axis.

A p+ tap ring on VSS surrounds both blocks. A column of n+ taps on VDD stands at the right end of the
n-well.

``luslatch.layout.comparator.build(point, gds_path)`` writes the GDS with the top cell
``comparator``, in um with a database unit of 0.001 um and every vertex on the 5 nm grid.
``floorplan(point)`` returns the same width, height and area without writing a file. The code is in
luslatch/layout/: rules.py holds the layer map and the drawn rules, mos.py the rows of the input
block, latch.py the latch block, and comparator.py the input block, the channel, the ring and the
ports. The generator draws from its own connection table (``UPPER`` in comparator.py, ``COLUMNS`` and
``PAIRS`` in latch.py), and LVS compares the result with the netlist that luslatch/topology.py writes.
Mirrored devices of the input block must agree in W, L, nf and model. The partners in the latch
block must agree in nf, L and model, and may differ in width. A design point that breaks either rule
is refused with a message, because the lower half would hold the wrong device.

Figures
~~~~~~~

The figures of this manual were made on 2026-12-25 with the generator of commit 9933e7e, each point
in a scratch copy of the project whose design point was replaced by it, except those of the
committed point, which were made the same way in the project itself after the search had chosen it
(the later commit 767cd0b only tidies the generator's code). The commands were
``python -m luslatch.cli build``, a copy of build/netlist/\*.spice into cells/,
``signoff extract signoff/luslatch.toml comparator comparator_top``,
``python -m luslatch.cli wiring build/extracted/comparator.spice``,
``python benchmarks/pair_balance.py build/extracted/comparator.spice`` and
``signoff run signoff/luslatch.toml --only drc,lvs,pex``.

.. list-table::
   :header-rows: 1

   * - point
     - file
     - width x height, um
     - area, um2
     - DRC and LVS, comparator and comparator_top
   * - seed
     - tests/cases/design_layout_seed.toml
     - 16.21 x 8.71
     - 141.23
     - clean
   * - committed
     - designs/comparator.toml
     - 16.21 x 8.71
     - 141.23
     - clean
   * - small
     - tests/cases/design_layout_small.toml
     - 14.97 x 10.91
     - 163.32
     - clean
   * - large
     - tests/cases/design_layout_large.toml
     - 16.70 x 15.91
     - 265.70
     - clean

The area is the bounding box with ring and implants. The specification's limit is 600 um2. The large
point takes the top of the sizer's range for every device, with LVT input pair and latch NMOS.

Latch block
-----------

Columns
~~~~~~~

The columns of the upper half are listed from left to right. Each column alternates between its two
pairs of regions, written as NMOS region over PMOS region, so that the regions of LN and QP that
both rows share stand one above the other.

.. list-table::
   :header-rows: 1

   * - column
     - gate
     - NMOS, PMOS
     - regions
   * - precharge
     - STR1
     - none, M3
     - TIP and VDD, VDD at both ends in two fingers
   * - latch
     - LP
     - M6, M8
     - LN over LN, TIP over VDD
   * - assist and reset
     - STR2
     - M12, M10
     - TIP over VDD, VSS over LN
   * - inverter
     - LN
     - M14, M15
     - QP over QP, VSS over VDD

Every column ends on a TIP over VDD region where it can, so that the next column shares it. Two
neighbouring columns share a region only where the nets, flavours and finger widths of both rows
agree, the widths in both halves, and a row may be missing from the shared region only in a column
that has no device in that row (M3). Otherwise each column gets its own diffusions, 0.27 um apart. At the seed point M3 and the
latch share their VDD region, and the latch and the assist column do not, since M6 is LVT.

A device in one finger beside one in two fingers takes the first poly of the column, and the second
poly is a gate in the other row only. M14 is drawn in one finger under the second finger of a
two-finger M15.

Halves
~~~~~~

``latch.build`` draws the upper half, or with ``half="lower"`` the lower half in the upper half's
coordinates, each device in the place of its upper partner (M7 in that of M6, and so on). Every
region, poly, height, rail, pad, bar, well and implant is placed alike in both halves, with the row
heights set by the larger finger width of each pair. A narrower device has its diffusion, contacts
and straps drawn at its own width from the same row edge, and its polys keep the longer end caps
of the wider partner. The comparator mirrors the lower half's shapes below the axis and takes the
shapes drawn once (wells, implants, tap column, twist) from the upper half.

Heights
~~~~~~~

.. list-table::
   :header-rows: 1

   * - shape of the upper half
     - y from the axis
   * - LP poly bar of the twist
     - 0.25 um, centre
   * - LN line (met1, 0.14 um wide)
     - 0.70 um, centre
   * - PMOS row
     - from 1.06 um
   * - VDD rail (met2)
     - 1.27 um
   * - TIP track (met2)
     - 0.38 um above the highest PMOS diffusion
   * - NMOS row
     - from 0.58 um above the highest PMOS diffusion
   * - VSS rail (met2)
     - 0.21 um above the bottom of the NMOS row
   * - STR1 pad of M3
     - 0.43 um above the TIP track
   * - STR2 pad
     - licon 0.25 um above the NMOS diffusion of the STR2 column

Wiring
~~~~~~

.. list-table::
   :header-rows: 1

   * - net
     - drawn
   * - LN, QP
     - A straight met1 strap from the NMOS region across the gap to the PMOS region under it.
   * - LN
     - Every PMOS LN strap runs down to the LN line, which also holds the contact of the inverter's
       gate bar. The line, the LN straps outside their contacts and the twist strips carry no via and
       are drawn 0.14 um wide (m1.1), which takes capacitance off LP and LN.
   * - TIP
     - The NMOS TIP straps run down and the TIP straps of M3 up to the TIP track in the gap between the
       rows. The track runs left to the TIP lane of the input block.
   * - VDD
     - Every PMOS VDD strap has a via to the VDD rail, which ends on the n+ tap column.
   * - VSS
     - Every NMOS VSS strap has a via to the VSS rail, which ends on the right side of the ring.
   * - STR2
     - The last STR2 poly runs down across the axis into that of the lower half, and the others end
       past their own rows. In the upper half the bar over the NMOS row holds a pad, a via and a met2
       pin box. The lower half's bar has no pad, since the poly that crosses the axis drives it.
   * - STR1
     - The M3 polys run up to a bar whose pad reaches the STR1 bus of the input block in met1.

Twist
~~~~~

LP and LN cross the axis without lanes. The LP polys of the upper half run down past the PMOS row to a
poly bar 0.25 um above the axis. The mirror gives the LN polys of the lower half a bar 0.25 um below
it. Let x be the middle of the latch column. A contact at x - 0.2 um on the upper bar carries a met1
strip down across the axis into the LP line of the lower half. A contact at x + 0.2 um on the lower
bar carries a met1 strip up into the LN line of the upper half. The twist is therefore its own image
under a half turn about (x, 0), and LP and LN see the same shapes near the axis. One npc rectangle
covers both contacts.

Input block
-----------

The input block keeps the rows, channel and crossings of the earlier generator, with the channel
tracks 0.60 um apart instead of 0.40 um. Its columns are, from left to right, the
INP/INN crossing, the input pair (ABBA above the axis and BAAB below, with dummies on TAIL), the
calibration loads (M1c above the axis and M2c below, between dummies on TAIL), M5 in one row across
the axis, and the TIN/TIP crossing. Each row faces the axis with its source/drain side and has its
gates on the side away from it.

.. list-table::
   :header-rows: 1

   * - part
     - drawn
   * - input pair
     - When nf is a multiple of 4, each half holds nf/2 fingers of each device at the full finger
       width. When nf/2 is odd, each half holds nf fingers of each device at half the finger width,
       and a half finger under 0.42 um is refused. An odd nf is refused.
   * - calibration loads
     - Odd nf only. An even nf is refused, because a common-centroid row would need a CALP/CALN gate
       crossing.
   * - dummies
     - Eight, all on TAIL, each tied in li1 to its outer region so that LVS drops it.
   * - tail switch
     - nf fingers of the full width, contacts centred on the axis, gate pads above and below the row.
   * - axis channel
     - TAIL on the axis, then VSS, TIN and TIP by first fit from 0.40 um, 0.60 um apart. VSS ends on
       the left side of the ring.
   * - gate buses
     - STR1, INP, INN and CALP by first fit above the gate contacts of their rows. STR1 lies at or
       above the pad of M3 and runs on to it.
   * - crossings
     - Two met1 lanes 0.80 um apart, joined at the axis by a twist whose bridges differ only in
       layer (one in li1, one in met1). The TIP lane runs up to the TIP track of the latch block.

Ports
-----

Every port is labelled in the top cell on the metal that carries it.

.. list-table::
   :header-rows: 1

   * - port
     - pin and label
     - shape
   * - INP, INN, CALP, CALN
     - met2 69/16, 69/5
     - the longest bus of the net in either half
   * - STR1
     - met2 69/16, 69/5
     - the STR1 gate bus
   * - STR2
     - met2 69/16, 69/5
     - the box over the STR2 pad above the NMOS row of the upper half
   * - QP, QN
     - met1 68/16, 68/5
     - the middle of the straight QP strap, and its mirror
   * - VSS
     - met1 68/16, 68/5
     - left side of the ring, middle half of its height
   * - VDD
     - met1 68/16, 68/5
     - the n+ tap column, middle half of its height

luslatch/layout/top.py places the clock drivers above the comparator and drops their STR1 and STR2
straps in met2 onto these pins, unchanged for this layout. At the seed point STR1 drops
straight, and STR2 jogs sideways in met2 between the two cells (from x = 11.635 um at the clock
drivers to 12.585 um).

Rules that set the latch block
------------------------------

Rule names are those of the kit (sky130A_mr.drc and Magic's sky130A.tech). The input block keeps the
pitches of mos.py and rules.py.

.. list-table::
   :header-rows: 1

   * - dimension
     - value
     - set by
   * - finger pitch
     - L + 0.28 um
     - licon.11 on both sides of a licon.1 contact
   * - region at a row's end
     - 0.29 um, and 0.075 um more beside a poly that passes the row without a gate in it
     - licon.11 + licon.1 + licon.5, poly.4
   * - LP bar to the STR2 polys
     - at least 0.21 um, by widening the region between them
     - poly.2
   * - the two twist bars
     - 0.50 um apart, centres
     - poly.2 across the axis
   * - twist strips
     - 0.40 um apart, centres, 0.14 um wide
     - m1.2 between the 0.26 um pads of the twist
   * - LN line to the twist pads
     - 0.215 um
     - m1.2
   * - PMOS row to the LN line
     - 0.14 um from a PMOS strap to the line
     - m1.2
   * - NMOS row to PMOS row
     - 0.58 um
     - difftap.9 (0.34 um) with the n-well 0.18 um past the PMOS
   * - strap length
     - at least 0.33 um
     - m1.6 (0.083 um2)
   * - n+ tap column
     - 0.27 um from the PMOS, 0.10 um short of the PMOS tops, licon 0.12 um from its ends
     - difftap.3, nsdm.1 to the NMOS implant, licon.7
   * - gate pads
     - li1 and met1 along the bar, across it at the twist
     - li.3 to the diffusion contacts, m1.2 to the other twist strip
   * - n-well to the ring
     - 0.30 um
     - a margin of the generator, not a single rule

Range of sizes
--------------

The sizer's range is M1/M2 5 to 14 um in 2 or 4 fingers, M1c/M2c 0.42 to 1 um in one finger, M3/M4
0.84 to 2 um, M5 2 to 7 um in one finger, M6/M7 1 to 6 um, M8/M9 0.84 to 4 um, M10/M11 0.84 to 2.5 um,
M12/M13 0.84 to 4 um, M14/M16 0.42 to 1 um in one finger and M15/M17 0.84 to 4 um, the latch devices
in 1 or 2 fingers of at least 0.42 um. On 2026-12-25, 1,000 random points of that range (seed 11 of a
scratch script, M1/M2 and M6/M7 each LVT in three points of ten) were all drawn by ``floorplan``,
from 161.38 um2 to 411.98 um2. The first 24 of them, 13 with an LVT device, passed DRC and LVS of
comparator and comparator_top with the commands above.

Refused with a message (ValueError):

- mirrored devices of the input block that differ in W, L, nf or model;
- latch partners that differ in nf, L or model, named with the quantity that differs;
- an odd nf of M1/M2, or a half finger of the input pair under 0.42 um;
- an even nf of M1c/M2c;
- a latch device in more than 2 fingers, or M14 in more than one;
- latch devices of unequal gate length;
- a tail whose straps cannot reach the VSS track below its gate pads.

Wiring capacitance per net
--------------------------

Each figure is the sum of every Cw line that touches the net, as ``luslatch wiring`` prints it. The
goal is at most 3 fF on each of TIP, TIN, LP, LN, QP, QN, STR1 and STR2.

.. list-table::
   :header-rows: 1

   * - net
     - seed, fF
     - committed, fF
     - small, fF
     - large, fF
   * - TIP
     - 5.593
     - 6.225
     - 5.630
     - 9.943
   * - TIN
     - 5.654
     - 6.286
     - 5.691
     - 10.006
   * - LP
     - 2.549
     - 2.549
     - 2.725
     - 4.518
   * - LN
     - 2.547
     - 2.548
     - 2.738
     - 4.518
   * - QP
     - 0.556
     - 0.556
     - 0.645
     - 1.281
   * - QN
     - 0.556
     - 0.556
     - 0.645
     - 1.281
   * - STR1
     - 2.436
     - 2.184
     - 1.869
     - 2.480
   * - STR2
     - 1.679
     - 1.680
     - 1.248
     - 2.415

At the seed and small points only TIP and TIN miss the goal. The largest couplings of TIP at the seed
point are TIP-TAIL 1.48 fF (the straps of the input row), TIP-VSS 1.35 fF (substrate under the channel
track, the lane and the TIP track) and TIP-TIN 1.22 fF (the channel tracks, the lanes and the twist),
all in the input block. At the large point LP and LN also miss it, because their straps cover fingers of
2 to 3 um.

Pair balance
------------

``benchmarks/pair_balance.py`` sums every Cw line per pair of nets and compares each net X with its
partner X', both the totals and each coupling X-Y with X'-Y'. A row is within tolerance when the two
values differ by at most 0.002 fF or 0.05 % of the larger.

.. list-table::
   :header-rows: 1

   * - pair
     - seed, X - X', fF
     - committed, X - X', fF
     - largest row outside tolerance at the seed point
   * - TIP / TIN
     - -0.061
     - -0.061
     - TIP-VSS / TIN-VSS, -0.047 fF
   * - LP / LN
     - +0.001
     - +0.001
     - LP-VDD / LN-VDD, -0.018 fF
   * - QP / QN
     - 0.000
     - 0.000
     - none
   * - INP / INN
     - +0.043
     - +0.038
     - INP-VSS / INN-VSS, +0.063 fF
   * - CALP / CALN
     - 0.000
     - 0.000
     - none

The twists of the input block put one net's bridge in li1 and the other's in met1, and this leaves
most of the TIP/TIN and INP/INN difference, to VSS. The LP/LN twist is its own image under a half
turn, not under the mirror, so TIP and TIN see its two nets from different sides (TIP-LP / TIN-LN
+0.012 fF, TIP-VDD / TIN-VDD -0.014 fF). The totals of LP and LN agree within tolerance at the seed,
committed and large points, and differ by 0.013 fF at the small point. 14 of 49 rows lie outside
tolerance at the seed point and 14 of 48 at the committed point. Without mismatch the extracted top
cell of the committed point reads -0.175 mV on the offset bench (Comparator design, "Offset"),
three and a half times the 0.05 mV budget of the systematic offset.

LVS
---

.. list-table::
   :header-rows: 1

   * - fact
     - seen
   * - fingers
     - signoff reads W of the schematic as the total width and ignores nf. Magic extracts one device per
       finger, and parallel fingers merge by summing W.
   * - shorted dummy
     - signoff drops a device only when its drain, gate and source are on one net.
   * - bodies
     - NMOS bodies reach VSS through the p+ ring, PMOS bodies VDD through the n+ tap column.
   * - planted fault tail_short
     - The patch ties TAIL to VSS in met2. In a patched copy of commit 9933e7e lvs failed with 14 nets
       in the layout and 15 in the schematic (``signoff run signoff/luslatch.toml --only lvs``,
       2026-12-25), and ``signoff run signoff/luslatch.toml --only faults`` on an unpatched copy
       counted the fault as caught.

Not drawn yet
-------------

.. list-table::
   :header-rows: 1

   * - item
     - state
   * - wiring goal of 3 fF
     - Missed by TIP and TIN at every point, and by LP and LN at the large point.
       The input block still routes TIP and TIN through the axis channel.
   * - pair balance
     - TIP and TIN differ by about 0.06 fF (1.1 %) at every point drawn.
   * - M1c/M2c at even nf, and their centroid
     - Refused, and a mirror pair whose centroids do not coincide.
   * - LEF, xschem symbol, Verilog model, own centroid and guard-ring checks
     - Not built.
   * - density and antenna rules
     - Not run by signoff on this cell.
   * - wire resistance
     - Not extracted. The pex runs with parasitics "c".
