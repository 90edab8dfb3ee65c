Comparator layout
=================

Design
------

The comparator is one cell, mirror-symmetric about a horizontal axis at y = 0. Each half holds one
row of devices in each column. A row faces the axis with its source/drain side and has its gates on
the side away from it. The lower half is the mirror image of the upper half with the nets of each
differential pair exchanged (TIP and TIN, LP and LN, QP and QN, INP and INN, CALP and CALN). M2 is
therefore drawn as the mirror of M1, M2c of M1c, M4 of M3, M7 of M6, M9 of M8, M11 of M10, M13 of
M12, M16 of M14 and M17 of M15. The tail switch M5 is the only device drawn once, as one row that
straddles the axis.

The output inverter of the upper half (M14, M15) drives QP from LN, and LN is a drain net of the same
half. QP and QN therefore stay in their own halves, and only INP/INN, TIP/TIN and LP/LN cross the
axis. The source/drain buses run in met2 along the axis, in a channel that both halves share, and the
gate buses run in met2 above the rows. Each crossing pair has two met1 lanes that meet in a twist at
the axis. Outside the twist the lanes of a pair are mirror images of each other, so no shield is
drawn.

The NMOS columns lie inside a p+ tap ring on VSS. The PMOS column lies inside an n+ tap ring on VDD,
in one n-well that spans the axis. Each ring carries li1 and a closed met1 ring over its tap.

``luslatch.layout.comparator.build(point, gds_path)`` writes the GDS with the top cell
``comparator``, in um with a database unit of 0.001 um and every vertex on the 5 nm grid.
``floorplan(point)`` returns the same width, height and area without writing a file, in about 1 ms,
and a build takes about 16 ms. The code is in luslatch/layout/: rules.py holds the layer map and the
drawn rules, mos.py the MOS rows, comparator.py the placement, wiring, rings and ports. The generator
draws from its own connection table (``UPPER`` in comparator.py), and LVS compares the result with
the netlist that luslatch/topology.py writes.

The generator reads the sizes of the upper-half devices (M1, M1c, M3, M5, M6, M8, M10, M12, M14,
M15) and those of M2 for the input rows. A design point whose mirrored devices differ in W, L, nf or
model is refused with a message, because the lower half would hold the wrong device.

Figures
~~~~~~~

The figures of this manual were made on 2026-12-25 with the generator of commit c173b3e, in a scratch
copy of the project whose cells/comparator.spice was written by ``luslatch.netlist.write`` and whose
build/gds/comparator.gds by ``luslatch.layout.comparator.build``. ``luslatch build`` itself also
writes the clock drivers and the top cell, which are not drawn yet. The commands were
``signoff run signoff/luslatch.toml --only drc,lvs``, ``signoff extract signoff/luslatch.toml
comparator`` and ``python -m luslatch.cli wiring build/extracted/comparator.spice``. The committed
point is designs/comparator.toml. The small point is tests/cases/design_layout_small.toml (M1 6 um
in 2 fingers, M6 1.5 um, M8, M3, M10, M12 and M15 1 um, M14 0.42 um, each in one finger). The LVT
point is tests/cases/design_layout_lvt_latch.toml, the committed point with M6 and M7 as
``sky130_fd_pr__nfet_01v8_lvt``.

.. list-table::
   :header-rows: 1

   * - point
     - width x height, um
     - area, um2
     - DRC
     - LVS
   * - committed
     - 22.785 x 12.67
     - 288.69
     - no violation
     - 19 devices and 10 ports match
   * - small
     - 18.945 x 11.48
     - 217.49
     - no violation
     - 19 devices and 10 ports match
   * - LVT latch
     - 22.785 x 12.67
     - 288.69
     - no violation
     - 19 devices and 10 ports match

The area is the bounding box with rings and implants. The specification's limit is 600 um2.

Placement
---------

The columns of the upper half at the committed point are listed from left to right below. A
diffusion is written as its regions from left to right, with the devices between them. Neighbouring
devices of a column share one diffusion where their finger widths, flavours and nets allow it.
Otherwise each device gets its own diffusion, 0.33 um from the next.

.. list-table::
   :header-rows: 1

   * - column
     - upper half at the committed point
     - finger width
   * - INP/INN crossing
     - INP lane, INN lane
     -
   * - input pair
     - TAIL (dummy) TAIL (M1) TIP (M1) TAIL (M2) TIN (M2) TAIL (dummy) TAIL
     - 3.5 um
   * - calibration load
     - TAIL (dummy) TAIL (M1c) TIP, then a dummy on a diffusion of its own, all on TAIL
     - 0.5 um
   * - tail switch
     - VSS (M5) TAIL, one finger across the axis
     - 6 um, 3 um of it above the axis
   * - latch NMOS
     - VSS (M12) TIP (M12) VSS, then LN (M6) TIP (M6) LN
     - 2 um (M12), 3 um (M6)
   * - TIP/TIN crossing
     - TIN lane, TIP lane
     -
   * - inverter NMOS
     - VSS (M14) QP
     - 0.5 um
   * - LN/LP crossing
     - LN lane, LP lane
     -
   * - rings
     - right side of the p ring, left side of the n ring
     -
   * - PMOS
     - M3, M15, M8 and M10 on four diffusions, each VDD (device) drain (device) VDD
     - 0.85 um (M3), 1.0 um (M15), 2.5 um (M8), 1.0 um (M10)

M3 is the first PMOS, next to the rings, so that the TIP bus ends there. The inverter NMOS has a
column of its own, so that its narrow fingers can rise to reach the QP track without lifting the
latch rows. Each row other than that of M5 sits at least 0.24 um above the axis, and higher where one
of its straps must reach a track above that. At the committed point the input and latch rows sit
0.24 um above the axis, the inverter NMOS 0.565 um, the PMOS 0.77 um and the calibration rows
0.965 um.

Input pair
~~~~~~~~~~

M1 and M2 form common-centroid rows, ABBA above the axis and BAAB below it, because the mirror
exchanges A and B. Each letter is a pair of fingers around a shared drain, so every row starts and
ends on TAIL and both end dummies sit on TAIL. When nf is a multiple of 4, each half holds nf/2
fingers of each device at the full finger width w/nf. When nf/2 is odd (nf 2 or 6), each half holds nf
fingers of each device at half the finger width, w/(2 nf), and a half finger under 0.42 um is refused.
An odd nf is refused with a message. At the committed point (nf 4) the upper row is M1 M1 M2 M2 and
the lower row M2 M2 M1 M1. At the small point (6 um in 2 fingers) each half holds two fingers of
1.5 um of each device.

Calibration loads
~~~~~~~~~~~~~~~~~

M1c is drawn above the axis and M2c below it, as a mirror pair beside the input pair. Only an odd nf
is drawn, and an even nf is refused with a message, because a common-centroid row would need a
CALP/CALN gate crossing. The row starts on TAIL, so it ends on a TIP region (TIN below). The dummy
at that end stands on a diffusion of its own, 0.33 um away, with its gate and both regions on TAIL.

Dummies
~~~~~~~

A dummy is an end finger of the width and length of its neighbour. Its gate, drain and source are
tied in li1 to its outer diffusion region, so LVS drops it as a shorted device. The cell holds eight
dummies, all on TAIL: two at the ends of each input row and two in each calibration row. No dummy
touches TIP, TIN, LP, LN, QP or QN.

Tail switch
~~~~~~~~~~~

M5 is one row across the axis with nf fingers of the full width w/nf. Its gate pads lie above and
below the row, and its contacts are centred on the axis so that the mirror completes them. The row
joins TAIL and STR1 of the two halves. Its source/drain straps run up from the axis and reach the via
of the VSS track, 0.56 um above the axis. A finger whose half is shorter than that gets a strap that
runs on past its diffusion. The gate contacts of M5 therefore lie at least 0.76 um from the axis.

LVT devices
~~~~~~~~~~~

A device whose design point gives ``flavour = "lvt"`` is drawn with lvtn (125/44) over its gates,
0.18 um past each gate (lvtn.4b). An LVT device never shares a diffusion with a standard one, so the
next standard gate lies at least 0.91 um away (lvtn.3b asks 0.415 um). The lvtn of a row and that of
its mirror merge across the axis where they would stand closer than 0.38 um (lvtn.2). At the
committed point with M6 and M7 as LVT, the extracted netlist holds exactly their four fingers as
``sky130_fd_pr__nfet_01v8_lvt``.

Guard rings and wells
~~~~~~~~~~~~~~~~~~~~~

The p+ tap ring (psdm) surrounds the NMOS columns and the crossing lanes and is tied to VSS. The n+
tap ring (nsdm) surrounds the PMOS column inside the n-well and is tied to VDD. The NMOS area inside
the p ring is covered by nsdm and the PMOS area inside the n ring by psdm. The nsdm of the n ring
reaches over to the p ring's psdm, so the two implants abut along the whole gap between the rings.
The VSS bus ends on the right side of the p ring and the VDD bus on the right side of the n ring,
each through a via.

Wiring
------

.. list-table::
   :header-rows: 1

   * - part
     - drawn
   * - source/drain
     - One licon column, li1 strip and met1 strap per region. The strap runs down to its net's track in
       the axis channel and reaches it over the row where it can.
   * - axis channel
     - TAIL on the axis, since it is its own mirror. The other source/drain buses take tracks from
       0.40 um up, 0.40 um apart, by first fit in the order VSS, TIN, TIP, VDD, QP, LN. VSS comes
       first so that M5's straps meet it on the lowest track. Each bus spans only its pins and lanes.
   * - gates
     - One li1 segment per gate net and gate level, and one met1 pad per segment, at its middle finger,
       up to the net's met2 bus. Segments closer than one finger take different levels, 0.47 um apart.
   * - gate buses
     - Each bus lies 0.25 um or more above the highest gate contact of its own pins and one track
       above the channel buses under it. It may pass over taller rows. Tracks are taken by first fit
       in the order LP, LN, STR1, STR2, INP, INN, CALP, and STR1 and STR2 never take neighbouring
       tracks where they run side by side.
   * - STR1 and TAIL
     - Joined across the axis by M5 itself.
   * - STR2
     - The poly of M12 and M10 runs down to the axis and meets that of M13 and M11, with no lane.
   * - LN
     - The drains of M6, M8 and M10 on the channel bus, the gates of M14 and M15 on a gate bus, both
       on the LN lane.
   * - crossings
     - INP/INN left of the input pair, TIP/TIN between the latch NMOS and the inverter NMOS, LN/LP
       between the inverter NMOS and the p ring. The TAIL bus ends at M5, so it runs over none of the
       twists. In each half a lane runs from the axis gap up to every bus of its net.
   * - twist
     - See below.

The buses of the upper half at the committed point are listed below, with y from the axis. The lower
half holds their mirror images with the differential nets exchanged.

.. list-table::
   :header-rows: 1

   * - bus
     - y, um
     - joins
   * - TAIL
     - 0
     - input row, calibration row, M5
   * - VSS
     - 0.40
     - M5, M12 and M14 sources, to the right side of the p ring
   * - VDD
     - 0.40
     - PMOS sources, to the right side of the n ring
   * - TIN
     - 0.80
     - the M2 drains of the input row, to the TIN lane
   * - QP
     - 0.80
     - M14 and M15 drains
   * - TIP
     - 1.20
     - input row, calibration row, M12, M6 and M3
   * - LN
     - 1.60
     - M6, M8 and M10 drains, to the LN lane
   * - CALP
     - 2.605
     - the M1c gate pad
   * - STR1
     - 4.205
     - gates of M5 and M3
   * - LP
     - 4.605
     - gates of M6 and M8, to the LP lane
   * - INP
     - 4.605
     - gates of M1, to the INP lane
   * - LN (gates)
     - 5.005
     - gates of M14 and M15, to the LN lane
   * - INN
     - 5.005
     - gates of M2, to the INN lane
   * - STR2
     - 5.405
     - gates of M12 and M10

Twist
~~~~~

The two lanes of a pair stand 0.80 um apart and end 0.21 um from the axis. Call the net whose upper
lane is the left one A, and the other B. Each lane ends in a met1 arm, 0.26 um high, that runs
towards the pair's centre and stops 0.07 um short of it. A's arms lie upper left and lower right, B's
upper right and lower left, so the four arms are mirror images. B joins its arms with a met1 step
through the centre (two risers and a bar 0.14 um high across the axis). A joins its arms with the
same step drawn in li1, from an mcon at the end of each arm, and passes under B's met1. The two steps
are the only shapes of the pair off the mirror.

Ports
-----

Every port is labelled in the top cell on the metal that carries it. A signal port's pin and label sit
on the longest met2 bus of its net in either half.

.. list-table::
   :header-rows: 1

   * - port
     - pin and label
     - shape at the committed point
   * - INP
     - met2 69/16, 69/5
     - INP gate bus of the lower half, y = -5.005 um
   * - INN
     - met2 69/16, 69/5
     - INN gate bus, y = 5.005 um
   * - STR1
     - met2 69/16, 69/5
     - STR1 gate bus, y = 4.205 um
   * - STR2
     - met2 69/16, 69/5
     - STR2 gate bus, y = 5.405 um
   * - CALP
     - met2 69/16, 69/5
     - CALP gate bus, y = 2.605 um
   * - CALN
     - met2 69/16, 69/5
     - CALN gate bus of the lower half, y = -2.605 um
   * - QP
     - met2 69/16, 69/5
     - QP channel bus, y = 0.80 um
   * - QN
     - met2 69/16, 69/5
     - QN channel bus of the lower half, y = -0.80 um
   * - VSS
     - met1 68/16, 68/5
     - left side of the p ring, middle half of its height
   * - VDD
     - met1 68/16, 68/5
     - right side of the n ring, middle half of its height

Layers
------

.. list-table::
   :header-rows: 1

   * - layer
     - GDS
     - use
   * - diff
     - 65/20
     - source, channel and drain of each row
   * - tap
     - 65/44
     - p+ ring (VSS) and n+ ring (VDD)
   * - nwell
     - 64/20
     - one well under the PMOS column and its n+ ring
   * - lvtn
     - 125/44
     - over the gates of LVT devices
   * - poly
     - 66/20
     - gates, gate pads, the STR2 poly across the axis
   * - licon
     - 66/44
     - diffusion, tap and poly contacts
   * - npc
     - 95/20
     - one rectangle over each row's poly contacts
   * - nsdm
     - 93/44
     - NMOS area inside the p+ ring, the n+ ring and the gap between the rings
   * - psdm
     - 94/20
     - the p+ ring, PMOS area inside the n+ ring
   * - li1
     - 67/20
     - source/drain strips, gate segments, dummy ties, rings, one step of each twist
   * - mcon
     - 67/44
     - li1 to met1
   * - met1
     - 68/20
     - source/drain straps, gate pads, crossing lanes and twists, rings
   * - via
     - 68/44
     - met1 to met2
   * - met2
     - 69/20
     - horizontal buses
   * - met1 label and pin
     - 68/5, 68/16
     - VDD and VSS on the rings
   * - met2 label and pin
     - 69/5, 69/16
     - INP, INN, STR1, STR2, CALP, CALN, QP and QN on their buses

Rules that set each pitch
-------------------------

Rule names are those of the kit (sky130A_mr.drc and Magic's sky130A.tech).

.. list-table::
   :header-rows: 1

   * - pitch
     - value
     - set by
   * - finger pitch
     - L + 0.28 um
     - licon.11 (0.055 um from contact to gate) on both sides of a licon.1 contact (0.17 um)
   * - row end
     - 0.29 um of diffusion past the last gate
     - licon.11 + licon.1 + licon.5 (0.06 um), above poly.7 (0.25 um)
   * - contacts in a source/drain
     - 0.34 um pitch, 0.06 um inside the diffusion
     - licon.1, licon.2, licon.5
   * - diffusion to diffusion, between runs and columns
     - 0.33 um
     - difftap.3 (0.27 um) with 0.06 um added
   * - first gate level
     - licon 0.25 um above the diffusion, 0.76 um from the axis for M5
     - licon.14 (0.19 um), kept clear of the implant edge (0.125 um). M5's pads keep m1.2 to a strap
       that reaches the first track's via.
   * - gate level pitch
     - 0.47 um
     - poly.2 (0.21 um) across the diagonal between pads of neighbouring fingers
   * - gate pad
     - 0.27 um x 0.33 um
     - licon.8 (0.05 um), licon.8a (0.08 um)
   * - gate li1 segment
     - at least 0.35 um long
     - li.6 (0.0561 um2)
   * - met1 strap and pad width
     - 0.26 um
     - via.4a (0.055 um on each side of the via)
   * - met1 strap end
     - at most 0.04 um past the diffusion
     - m1.2 (0.14 um) to the gate pads above
   * - met2 track pitch
     - 0.40 um
     - m2.4 (0.26 um wide), m2.2 (0.14 um)
   * - first channel track
     - 0.40 um above the axis
     - the axis itself holds TAIL only
   * - lanes of a crossing pair
     - 0.80 um apart
     - room for the twist's arms and steps at m1.2
   * - lane to diffusion edge
     - 0.30 um
     - strap inset 0.02 um, m1.2, half a lane
   * - lane end and twist bar
     - lanes end 0.21 um from the axis, the bar reaches 0.07 um
     - m1.2 between them; a bar of 0.14 um is the met1 minimum width (m1.1)
   * - first and last lane to the p ring
     - 0.15 um
     - m1.2 (0.14 um) with 0.01 um added
   * - row above the axis
     - at least 0.24 um
     - poly.2 between the end caps of a row and of its mirror, more where a strap must reach its track
   * - contacts of M5
     - centred on the axis, 0.34 um (licon) and 0.36 um (mcon) pitch
     - licon.2, ct.2. The mirror completes the squares on the axis.
   * - lvtn
     - 0.18 um past the gates; merged across the axis under 0.38 um
     - lvtn.4b, lvtn.2
   * - gate bus above its pins
     - 0.25 um above the highest gate contact
     - a margin of the generator, not a single rule
   * - via end
     - 0.085 um of metal past the via
     - via.5a, m2.5
   * - ring tap
     - 0.29 um wide
     - licon.1 with 0.06 um on each side, 0.12 um at the ends (licon.7)
   * - implant
     - 0.125 um past diffusion and tap
     - nsd.5a, psd.5a. nsdm and psdm abut and do not overlap.
   * - n-well
     - 0.18 um past the n+ ring's tap
     - difftap.8, difftap.10
   * - PMOS diffusion to the n ring
     - 0.50 um
     - a margin of the generator, not a single rule
   * - wiring to the ring
     - 0.30 um from the highest met2 to the ring's tap
     - a margin of the generator, not a single rule

Range of sizes
--------------

The generator draws every point of the sizer's range: M1/M2 4 to 16 um in 2 or 4 fingers, M1c/M2c
0.42 to 1 um in one finger, M3/M4 0.84 to 2 um, M5 2 to 8 um, M6/M7 1 to 6 um, M8/M9 0.84 to 5 um,
M10/M11 0.84 to 2.5 um, M12/M13 0.84 to 4 um, M14/M16 0.42 to 1 um and M15/M17 0.84 to 4 um, the last
eight in 1 or 2 fingers of at least 0.42 um. On 2026-12-25, 1,000 random points of that range (seed
11 of a scratch script, three in ten with M6/M7 as LVT) were all drawn. 24 of them (7 with LVT), and
the eight corners of the range (all devices at their smallest or largest width, in 1 or 2 fingers,
with and without LVT), passed DRC and LVS with the commands above. The corners span 188.31 um2 (all
smallest, one finger) to 349.14 um2 (all largest, one finger).

Refused with a message (ValueError):

- mirrored devices that differ in W, L, nf or model;
- an odd nf of M1/M2, or a half finger of the input pair under 0.42 um;
- an even nf of M1c/M2c;
- a tail whose straps cannot reach the VSS track below its gate pads, which no point of the range
  reaches.

Pair balance
------------

The balance of each differential pair is read from the extracted netlist with
``benchmarks/pair_balance.py``. Every Cw line is summed per pair of nets, in fF. For each net X and
its partner X', the total of X is compared with that of X', and each coupling X-Y with X'-Y'. A row
is within tolerance when the two values differ by at most 0.002 fF or 0.05 % of the larger,
whichever is larger.

At the committed point 8 of 45 rows lie outside tolerance (run of the figures above). Each twist
puts one net's step in li1, nearer the substrate, and the other's in met1, so the remaining
difference is mostly to VSS. The mirror-exact layout of the first structure, with VSS shields around
each crossing, held every row within tolerance. The systematic offset of this layout is not
simulated yet.

.. list-table::
   :header-rows: 1

   * - pair
     - total of X, fF
     - total of X', fF
     - largest row outside tolerance
   * - TIP / TIN
     - 10.771
     - 10.815
     - TIP-VSS / TIN-VSS, -0.041 fF
   * - LP / LN
     - 12.203
     - 12.253
     - LP-VSS / LN-VSS, -0.046 fF
   * - QP / QN
     - 2.007
     - 2.007
     - none
   * - INP / INN
     - 4.212
     - 4.153
     - INP-VSS / INN-VSS, +0.069 fF
   * - CALP / CALN
     - 0.377
     - 0.376
     - none

Wiring capacitance per net
--------------------------

Each figure is the sum of every Cw line that touches the net, as ``luslatch wiring`` prints it. The
goal is at most 3 fF on each of TIP, TIN, LP, LN, QP, QN, STR1 and STR2. Only QP and QN meet it.
The lvtn layer adds no wiring, so the LVT point gives the committed point's figures.

.. list-table::
   :header-rows: 1

   * - net
     - committed, fF
     - small, fF
     - LVT latch, fF
   * - TIP
     - 10.771
     - 7.080
     - 10.771
   * - TIN
     - 10.815
     - 7.126
     - 10.815
   * - LP
     - 12.203
     - 7.601
     - 12.203
   * - LN
     - 12.253
     - 7.652
     - 12.253
   * - QP
     - 2.007
     - 1.639
     - 2.007
   * - QN
     - 2.007
     - 1.639
     - 2.007
   * - STR1
     - 5.118
     - 4.529
     - 5.118
   * - STR2
     - 7.418
     - 4.893
     - 7.418

At the committed point all Cw lines add up to 73.54 fF. The largest couplings of the nets furthest
from the goal are listed below.

.. list-table::
   :header-rows: 1

   * - coupling
     - fF
     - where
   * - TIP-TAIL
     - 3.37
     - straps of the input rows, 0.17 um apart over 3.5 um fingers
   * - TIP-VSS
     - 2.48
     - substrate under the TIP bus and straps
   * - TIP-LN
     - 1.86
     - M6 straps, and the TIP and LN buses over the latch
   * - LN-VDD
     - 3.09
     - straps of M8 and M10, and LN wiring over the n-well
   * - LN-LP
     - 3.04
     - M6 and M8 drains beside their gates, the LN/LP lanes and twist
   * - STR2-VSS
     - 2.48
     - the STR2 bus from M12 to M10 and its pads
   * - STR2-VDD
     - 2.41
     - the same, over the n-well

Two parts of this wiring do not depend on routing. The source/drain straps run over the whole finger,
so a strap beside straps of other nets at the finger pitch costs about 0.1 fF per um on each side.
The gate buses lie above the tallest rows they serve (M5, M6 and M8 at the committed point), so the
LN and LP lanes are about 5 um long in each half.

LVS
---

.. list-table::
   :header-rows: 1

   * - fact
     - seen
   * - fingers
     - signoff reads W of the schematic as the total width and ignores nf. Magic extracts one device per
       finger, and parallel fingers merge by summing W. An input pair in 2 fingers is therefore drawn
       as 4 fingers of half width in each half.
   * - shorted dummy
     - signoff drops a device only when its drain, gate and source are on one net. Each dummy is tied
       to its own outer diffusion, on TAIL.
   * - bodies
     - NMOS bodies reach VSS through the p+ ring, PMOS bodies VDD through the n+ ring.
   * - result
     - 19 devices and 10 ports match at the committed, small and LVT points.
   * - planted fault tail_short
     - The patch ties TAIL to VSS in met2. In a patched copy at commit 9faa319, lvs failed with 14 nets
       in the layout and 15 in the schematic (``signoff run signoff/luslatch.toml --only drc,lvs``,
       2026-12-25).

Not drawn yet
-------------

.. list-table::
   :header-rows: 1

   * - item
     - state
   * - wiring goal of 3 fF
     - Met on QP and QN only (see "Wiring capacitance per net").
   * - pair balance
     - The twists leave 8 of 45 rows outside tolerance, by up to 0.069 fF.
   * - clock drivers and top cell
     - Not drawn by this generator.
   * - M1c/M2c at even nf
     - Refused with a message. A common-centroid row needs a CALP/CALN gate crossing.
   * - M1c/M2c centroid
     - They are a mirror pair, M1c above the axis and M2c below, so their centroids do not coincide.
   * - LEF, xschem symbol, Verilog model
     - Not built.
   * - own checks (centroid, guard ring) and their planted faults
     - Not built.
   * - density and antenna rules
     - Not run by signoff on this cell.
   * - wire resistance
     - Not extracted. The pex runs with parasitics "c".
