Comparator layout
=================

Design
------

The comparator is one cell, mirror-symmetric about a horizontal axis at y = 0. The lower half is the
mirror image of the upper half with the nets of each differential pair exchanged (TIP and TIN, LP and
LN, QP and QN, INP and INN, CALP and CALN). The input pair and the calibration loads are drawn ABBA in
the upper half, so the mirror gives BAAB below the axis. M4 is drawn as the mirror of M3, M7 of M6, M9
of M8, M11 of M10, M13 of M12, M16 of M14 and M17 of M15. The tail switch M5 is the only device drawn
once, as one row across the axis.

The cell holds two blocks side by side. The input block on the left holds, in each half, the
calibration loads M1c/M2c in a row next to the axis, a channel of three tracks over it and the input
pair in a row over the channel, then the TIN/TIP crossing and M5, drawn once as one row across the
axis. The latch block on the right holds M3, M6, M8, M10, M12, M14 and M15 of each half in
standard-cell style. In each half an NMOS row lies away from the axis and a PMOS row next to it, and
one vertical poly is the gate of the NMOS and the PMOS device of a column. The two PMOS rows share
one n-well across the axis, so the cross-coupled gates and drains of the latch meet within 1 um of
the axis.

A p+ tap ring on VSS surrounds both blocks. A column of n+ taps on VDD stands at the right end of the
n-well, and a p+ tap column on VSS stands either side of the stacked rows of the input block.

Both halves share one placement, and each is drawn at its own devices' widths: the lower half is the
mirror of an upper half drawn from the design point in which every device of a pair takes its
partner's width (``mirrored`` in comparator.py). Partners must agree in nf, gate length and flavour,
and a design point that breaks this is refused with a message that names both devices and the
quantity that differs. A point whose halves differ in width is therefore drawn as written, and LVS
holds it to its schematic.

``luslatch.layout.comparator.build(point, gds_path)`` writes the GDS with the top cell
``comparator``, in um with a database unit of 0.001 um and every vertex on the 5 nm grid.
``floorplan(point)`` returns the same width, height and area without writing a file. The code is in
luslatch/layout/: rules.py holds the layer map and the drawn rules, mos.py the rows of the input
block, latch.py the latch block, and comparator.py the input block, the channel, the ring and the
ports. The generator draws from its own connection table (``UPPER`` in comparator.py, ``COLUMNS`` and
``PAIRS`` in latch.py), and LVS compares the result with the netlist that luslatch/topology.py writes.

Figures
~~~~~~~

The figures of this manual were made on 2026-12-26 with the generator of commit 7da1b7b, each point
in a scratch copy of the project whose design point was replaced by it. The commands were
``python -m luslatch.cli build``, a copy of build/netlist/\*.spice into cells/,
``signoff run signoff/luslatch.toml --only drc,lvs,pex``,
``signoff extract signoff/luslatch.toml comparator comparator_top``,
``python -m luslatch.cli wiring build/extracted/comparator_top.spice`` and
``python benchmarks/pair_balance.py build/extracted/comparator.spice``.

.. list-table::
   :header-rows: 1

   * - point
     - file
     - width x height, um
     - area, um2
     - DRC and LVS, comparator and comparator_top
   * - committed
     - designs/comparator.toml
     - 19.70 x 16.39
     - 322.80
     - clean
   * - seed
     - tests/cases/design_layout_seed.toml
     - 19.70 x 15.79
     - 310.98
     - clean
   * - small
     - tests/cases/design_layout_small.toml
     - 18.45 x 16.29
     - 300.55
     - clean
   * - large
     - tests/cases/design_layout_large.toml
     - 20.18 x 20.49
     - 413.49
     - clean
   * - M1 at half width
     - tests/cases/design_layout_m1_half_width.toml
     - 25.13 x 16.39
     - 411.80
     - clean

The area is the bounding box with ring and implants. The specification's limit is 600 um2. The large
point takes the top of the sizer's range for every device, with LVT input pair and latch NMOS. At the
point with M1 at half width the input row stands beside the calibration row instead of over it
(Input block, "Stacked rows").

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

Rows
~~~~

Each half holds two ABBA rows. A is the device of the upper half's nets (M1, M1c) and B its partner
(M2, M2c). A row holds n fingers of each device in units of four (A B B A), and the two halves
together hold 2n fingers of each, each of w/(2n):

.. list-table::
   :header-rows: 1

   * - nf of the design point
     - fingers of each device in a row
     - committed point
   * - a multiple of 4
     - nf/2
     -
   * - even, nf/2 odd
     - nf
     - M1, M2 (7 um in 2 fingers: 2 fingers of 1.75 um a row)
   * - odd
     - 2 nf
     -
   * - any
     - refused where a finger would be under 0.42 um
     - M1c, M2c (1.68 um in 4 fingers: 2 fingers of 0.42 um a row)

The fingers of one row share diffusion, so the upper row reads TIP A TAIL B TIN B TAIL A TIP. Where the
widths of A and B differ the row breaks between them, and each piece keeps its regions, so that TAIL
faces every break. A dummy finger stands at each end of a row on its own diffusion, 0.27 um from the
row, with gate, drain and source joined in li1 on VSS, so no dummy adds junction to TIP, TIN or TAIL.
The dummy copies the width, length and flavour of the finger next to it. Its li1 tie runs on to the
p+ tap column on its side of the rows, which joins it to the substrate. Because signoff drops a
device whose drain, gate and source are on one net, LVS never sees the dummies.

The straps of TIP and TIN are li1 only, without met1 over the contacts, which keeps their wiring low.
Each runs to its channel track, where an mcon, a met1 pad of 0.26 x 0.32 um and a via join the met2
track. The straps of TAIL carry the tail current and are li1 and met1.

Stacked rows
~~~~~~~~~~~~

From the axis up each half holds the CALP and CALN buses (met2, from 0.45 um, 0.40 um apart), the
calibration row drawn upside down with its gates towards the axis, the channel, the input row with
its gates up, and the buses STR1, INP and INN. The CALP/CALN crossing is therefore short, and the
channel lies near the height of the latch block's TIP track.

.. list-table::
   :header-rows: 1

   * - channel track, from the calibration row up
     - layer
     - height at the committed point
   * - TIN
     - met2
     - 2.62 um
   * - TAIL
     - met1
     - 3.32 um
   * - TIP
     - met2
     - 4.02 um

The tracks are 0.70 um apart. The first is 0.21 um from the calibration row's diffusion, and more
where a pad of the other row would stand beside the row's own contacts. The calibration row's straps
come up at its finger pitch (L + 0.28 um) and the input row's come down at theirs, so the input row is
placed at the offset nearest to the middle of the calibration row at which no strap, pad or cut of one
row comes too close to one of the other (``Layout._stack``, which checks shorts, m1.2, li.3 and merged
cuts, up to 2 um either way in 5 nm steps). Where no offset serves, as with M1 at half the width of
M2, the input row stands beside the calibration row, and the channel runs under both.

Tail switch
~~~~~~~~~~~

M5 stands right of the TIN/TIP crossing, next to M3 of the latch block, so that the STR1 bus from its
gate pad to M3's is 1.4 um long. Its fingers run across the axis with their contacts centred on it
and the gate pads above and below. The TAIL strap steps 0.40 um left at its top, clear of the gate
pad, and a met1 riser takes it up to the TAIL track. The source straps have a via on the axis to a
met2 bar that runs right along the axis to the ring, under which only the latch's twist lies. With
more than one finger, the TAIL straps are joined in met2 0.45 um from the axis, and the gate pads are
raised for the straps of a short finger to reach that bar.

Crossings
~~~~~~~~~

Every net that appears in both halves crosses the axis in a pair of met1 lanes 0.80 um apart, joined
by a twist near the axis. The twist carries the left net's bridge in li1 under the right net's met1.

.. list-table::
   :header-rows: 1

   * - pair, left to right
     - stands
     - lanes reach
   * - INP, INN
     - left of the rows
     - the input buses over the input row
   * - CALP, CALN
     - left of the rows
     - the calibration buses under the calibration row
   * - TIN, TIP
     - between the rows and M5
     - TIN its track; TIP the latch block's TIP track and its own track, in met2 above a step under
       the TAIL track

A li1 bridge carries about 0.07 fF more to the substrate than a met1 one, and an offset bench run
without mismatch moves by about 7 mV a fF of imbalance of TIP to VSS (Layout record, "Compact top
cell"). TIP's met1 bar in the TIN/TIP twist therefore runs on along the axis past the pair
(``TWIST_STUB``), 0.29 um at the committed point, which brings the flip point of the extracted top
cell without mismatch to -0.002 mV on the memory bench at tt (-0.025 mV, the midpoint of a 0.05 mV
step, on the offset bench). The stub moves the flip point about 0.6 uV a nm and is tuned again
for each design point (Design review table, V3).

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
straps in met2 onto these pins (Clock drivers and top cell layout).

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

The sizer's range is M1/M2 5 to 14 um in 2 or 4 fingers, M1c/M2c in four fingers of at least
0.42 um at the length that keeps their W/L, M3/M4 0.84 to 2 um, M5 2 to 7 um in one finger, M6/M7 1
to 6 um, M8/M9 0.84 to 4 um, M10/M11 0.84 to 2.5 um, M12/M13 0.84 to 4 um, M14/M16 0.42 to 1 um in
one finger and M15/M17 0.84 to 4 um, the latch devices in 1 or 2 fingers of at least 0.42 um. The
points of tests/cases/design_layout_*.toml that the generator draws (the committed, seed, small,
large, LVT latch, short-strip, M1 at half width, M4, M6 and M8 wide, M5 in two fingers and M1/M2 in
two fingers of 4 um) pass LVS of comparator in ``tests/test_layout_lvs_cases.py``. The random study
of the earlier generator was not repeated on this one.

Refused with a message (ValueError):

- partners that differ in nf, gate length or flavour, named with the quantity that differs;
- an input or calibration finger under 0.42 um in the ABBA rows;
- a latch device in more than 2 fingers, or M14 in more than one;
- latch devices of unequal gate length;
- stacked rows whose straps clash at every offset and side by side.

Wiring capacitance per net
--------------------------

Each figure is the sum of every Cw line that touches the net in the extracted top cell, as
``luslatch wiring`` prints it beside its bound (Design review table, row T1). S1B and S2B are the
clock drivers' nets and share one bound.

.. list-table::
   :header-rows: 1

   * - net
     - bound, fF
     - committed, fF
     - seed, fF
     - small, fF
     - large, fF
     - M1 at half width, fF
   * - TIP
     - 3.1
     - 6.013
     - 6.039
     - 5.938
     - 9.515
     - 7.011
   * - TIN
     - 3.1
     - 6.068
     - 6.061
     - 5.942
     - 9.511
     - 7.505
   * - LP
     - 1.3
     - 2.527
     - 2.495
     - 2.695
     - 4.484
     - 2.495
   * - LN
     - 1.3
     - 2.527
     - 2.493
     - 2.711
     - 4.481
     - 2.493
   * - STR1
     - 1.7
     - 3.576
     - 3.808
     - 3.547
     - 4.250
     - 3.473
   * - STR2
     - 1.5
     - 2.497
     - 2.935
     - 2.869
     - 3.788
     - 2.813
   * - S1B + S2B
     - 1.2
     - 2.194
     - 2.236
     - 2.456
     - 2.459
     - 2.199
   * - TAIL
     - 5.3
     - 6.372
     - 5.701
     - 6.424
     - 8.784
     - 7.907
   * - QP, QN
     - 0.556 each
     - 0.542
     - 0.553
     - 0.643
     - 1.281
     - 0.553

The committed column is that of ``make extract`` in the CI run of the repaired point (Comparator
design, "Figures"), whose sizes and TIP stub differ from those of the other columns; the others are
of 7da1b7b. At the committed point only QP and QN
keep their bounds. The Layout record ("Compact top cell")
holds what each change of this generator gave and where the rest of each net's wiring lies.

Pair balance
------------

``benchmarks/pair_balance.py`` sums every Cw line per pair of nets and compares each net X with its
partner X', both the totals and each coupling X-Y with X'-Y'. A row is within tolerance when the two
values differ by at most 0.002 fF or 0.05 % of the larger. At the committed point 12 of 46 rows lie
outside it (``python benchmarks/pair_balance.py build/extracted/comparator.spice`` after ``make
extract`` of commit 53d9c1e, 2026-12-26).

.. list-table::
   :header-rows: 1

   * - pair
     - X - X', fF
   * - TIP / TIN
     - -0.053
   * - LP / LN
     - -0.001
   * - QP / QN
     - 0.000
   * - INP / INN
     - +0.064
   * - CALP / CALN
     - +0.069

TIP and TIN are not balanced pair by pair: the stub of the TIN/TIP twist gives TIP some coupling to
TAIL and the substrate that TIN's li1 bridge has to the substrate, tuned on a bench rather than on
the sums. The input and calibration nets carry their own twists' li1/met1 difference, which
no bench is sensitive to, since both inputs are driven.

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
   * - a source tied only through a tap
     - signoff refuses a device terminal that reaches its net only through the substrate ("join them
       with metal"), seen on M5's source tied to a local tap. The dummies, which LVS drops, may be
       tied that way; M5's source has its met2 bar to the ring.
   * - planted fault tail_short
     - The patch puts a via on M5's TAIL strap under the VSS bar on the axis and runs the bar over it.
       ``signoff run signoff/luslatch.toml --only faults`` at commit 7da1b7b with the patch of the next
       commit caught it by lvs (14 nets in the layout, 15 in the schematic).

Not drawn yet
-------------

.. list-table::
   :header-rows: 1

   * - item
     - state
   * - wiring bounds
     - Missed by eight of ten nets at the committed point (Wiring capacitance per net).
   * - LEF, xschem symbol, Verilog model, own centroid and guard-ring checks
     - Not built.
   * - density and antenna rules
     - Not run by signoff on this cell.
   * - wire resistance
     - Not extracted. The pex runs with parasitics "c". The TIP and TIN straps are li1 only (about
       12.5 ohm a square), which a resistive extraction would show.
