Comparator layout
=================

Design
------

The comparator is one cell, mirror-symmetric about a horizontal axis at y = 0. Each half holds one
row of devices in each column. A row faces the axis with its source/drain side and has its gates on
the side away from it. The lower half is the mirror image of the upper half with the nets of each
differential pair exchanged (TIP and TIN, QP and QN, INP and INN, CALP and CALN). M2 is therefore
drawn as the mirror of M1, M2c of M1c, M4 of M3, M7 of M6, M9 of M8, M11 of M10 and M13 of M12. The
tail switch M5 is the only device drawn once, as one row that straddles the axis.

The source/drain buses run in met2 along the axis, in a channel that both halves share. The gate buses
run in met2 above the rows. Each differential net crosses the axis once, on a met1 lane of its own,
from its bus in the upper half to the mirror of its partner's bus. These six lanes are the only
shapes off the mirror. They stand in pairs, and each pair stands between two VSS shields.

The NMOS columns lie inside a p+ tap ring on VSS. The PMOS column lies inside an n+ tap ring on VDD,
in one n-well that spans the axis. Each ring carries li1 and a closed met1 ring over its tap.

The committed design point is attempt l1 (designs/comparator.toml). The figures below come from
``make test`` (which runs ``signoff run signoff/luslatch.toml``) on 2026-12-25 at commit b38a5eb.
That run's extracted netlist is build/signoff/luslatch/netlists/comparator.spice, and every figure of
l1 in this manual is taken from it unless another run is named.

.. list-table::
   :header-rows: 1

   * - figure
     - value
     - source in that run
   * - width x height
     - 20.86 um x 12.67 um
     - output of ``luslatch build``
   * - area
     - 264.36 um2 (the specification's limit is 600 um2)
     - signoff figure comparator.area_um2, bounding box with rings, dummies and implants
   * - wiring capacitance, all Cw lines
     - 67.50 fF
     - signoff pex, parasitics "c"
   * - DRC
     - no violation
     - signoff drc
   * - LVS
     - 15 devices and 10 ports match
     - signoff lvs

``luslatch build`` calls ``luslatch.layout.comparator.build(point, gds_path)``, which writes
build/gds/comparator.gds with the top cell ``comparator``, in um with a database unit of 0.001 um and
every vertex on the 5 nm grid. ``floorplan(point)`` returns the same width, height and area without
writing a file. The code is in luslatch/layout/: rules.py holds the layer map and the drawn rules,
mos.py the MOS rows, comparator.py the placement, wiring, rings and ports. The generator draws from
its own connection table (``UPPER`` in comparator.py), and LVS compares the result with the netlist
that luslatch/topology.py writes.

The generator reads the sizes of the upper-half devices (M1, M1c, M3, M5, M6, M8, M10, M12) and those
of M2 for the input rows. The lower half is their mirror, so the design point must give both devices
of a pair the same W, L and nf.

Placement
---------

The columns of the upper half at l1 are listed from left to right below. A diffusion is written as
its regions from left to right, with the devices between them. Neighbouring devices of a column share
one diffusion where their finger widths are equal and their nets allow it. Otherwise each device gets
its own diffusion, 0.33 um from the next.

.. list-table::
   :header-rows: 1

   * - column
     - upper half at l1
     - finger width
     - lower half
   * - INP/INN crossing
     - shield, INP lane, INN lane, shield
     -
     - the same lanes and shields (the lanes cross the axis)
   * - input pair
     - TAIL (dummy) TAIL (M1) TIP (M1) TAIL (M2) TIN (M2) TAIL (dummy) TAIL
     - 3.5 um
     - dummy, M2, M2, M1, M1, dummy
   * - TIP/TIN crossing
     - shield, TIP lane, TIN lane, shield
     -
     - the same lanes and shields
   * - calibration load
     - TIP (dummy) TIP (M1c) TAIL (dummy) TAIL. The left dummy is tied to TIP, the right one to TAIL.
     - 0.5 um
     - dummy, M2c, dummy. The left dummy is tied to TIN, the right one to TAIL.
   * - tail switch
     - VSS (M5) TAIL, one finger across the axis
     - 6 um, 3 um of it above the axis
     - the same row
   * - latch NMOS
     - TIP (M6) QN (M6) TIP, then VSS (M12) TIP (M12) VSS on a second diffusion
     - 3 um (M6), 2 um (M12)
     - M7 and M13
   * - QN/QP crossing
     - shield, QN lane, QP lane, shield
     -
     - the same lanes and shields
   * - rings
     - right side of the p ring, left side of the n ring
     -
     -
   * - PMOS
     - VDD (M3) TIP (M3) VDD, VDD (M10) QN (M10) VDD, VDD (M8) QN (M8) VDD on three diffusions
     - 0.85 um (M3), 1.0 um (M10), 2.5 um (M8)
     - M4, M11 and M9

Each row other than that of M5 sits at least 0.24 um above the axis, and higher where one of its
straps must reach a track above that. At l1 the source/drain edge of the input rows and of the latch NMOS lies 0.24 um from the
axis, that of the calibration rows 0.565 um and that of the PMOS 0.37 um.

Input pair
~~~~~~~~~~

M1 and M2 form common-centroid rows, ABBA above the axis and BAAB below it, because the mirror
exchanges A and B. With an even nf, each half holds nf/2 fingers of each device at the full finger
width w/nf. When
nf/2 is even, each letter is a pair of fingers around a shared drain, so the row ends on TAIL and both
end dummies sit on TAIL. At l1 (nf 4) each half holds one letter of each device, so the upper row is
M1 M1 M2 M2 and the lower row M2 M2 M1 M1, and the centroids of M1 and M2 meet on the axis.

An odd nf draws all nf fingers in each half at half the finger width, w/(2 nf), and a half finger
below 0.42 um is refused with a message. When nf is odd or nf/2 is odd (nf 2 or 6, for example), each
letter is one finger and the row starts on a TIP region, so its end dummies sit on TIP and TIN.

Calibration loads
~~~~~~~~~~~~~~~~~

M1c is drawn above the axis and M2c below it, as a mirror pair beside the input pair, with a dummy at
each end. Only an odd nf is drawn (l1 has nf 1). The row starts on the drain, so its left end is a TIP
region (TIN below) and its right end a TAIL region. An even nf is refused with a message, because a
common-centroid row would need a CALP/CALN gate crossing, which is not drawn.

Dummies
~~~~~~~

A dummy is an end finger of the width and length of its neighbour. Its gate, drain and source are
tied in li1 to the outer diffusion region, so LVS drops it as a shorted device. At l1 the cell holds
eight dummies. The four of the input rows (3.5 um) are tied to TAIL. Of the four of the calibration
rows (0.5 um), the two at the right ends, beside M5, are tied to TAIL. The two at the left ends are
tied to TIP (upper row) and TIN (lower row), and the extracted netlist shows them as the devices
``tip tip tip`` and ``tin tin tin``.

Tail switch
~~~~~~~~~~~

M5 is one row across the axis with nf fingers of the full width w/nf. Its gate pads lie above and
below the row, and its contacts are centred on the axis so that the mirror completes them. The row
joins TAIL and STR1 of the two halves. Its source/drain straps run up from the axis to the top of the
half finger and must reach the via of the VSS track (0.56 um above the axis at l1). A tail whose
straps end short of it is refused with a message. This sets a smallest M5 finger of about 2 um
(Layout record, "Changes of 2026-12-25, afternoon (b51d245)").

Guard rings and wells
~~~~~~~~~~~~~~~~~~~~~

The p+ tap ring (psdm) surrounds the NMOS columns and the crossing lanes and is tied to VSS. The n+ tap
ring (nsdm) surrounds the PMOS column inside the n-well and is tied to VDD. The NMOS area inside the p
ring is covered by nsdm and the PMOS area inside the n ring by psdm. The nsdm of the n ring reaches
over to the p ring's psdm, so the two implants abut along the whole gap between the rings. The VSS
bus ends on the right side of the p ring and the VDD bus on the right side of the n ring, each through
a via.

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
     - TAIL on the axis, since it is its own mirror. The other source/drain buses take tracks from 0.40 um
       up, 0.40 um apart, by first fit in the order TIN, VSS, VDD, TIP, QN. Each bus spans only its
       pins and lanes.
   * - TAIL bus, left end
     - The bus runs on to the left over the INP/INN lanes. Its left end is the mirror, about the lanes'
       centre line, of the point where it would otherwise end over the input row, so that both lanes
       see the same TAIL above them.
   * - gates
     - One li1 segment per gate net and gate level, and one met1 pad per segment, at its middle finger,
       up to the net's met2 bus. Segments closer than one finger take different levels, 0.47 um apart.
   * - gate buses
     - Each bus lies 0.25 um or more above the highest gate contact of the rows it passes over. Tracks
       are taken by first fit in the order STR1, QP, STR2, INP, INN, CALP.
   * - STR1 and TAIL
     - Joined across the axis by M5 itself.
   * - STR2
     - The poly of M12 and M10 runs down to the axis and meets that of M13 and M11, with no lane.
   * - crossings
     - INP/INN left of the input pair, TIP/TIN between the input pair and M1c, QN/QP between the latch
       NMOS and the p ring. One met1 lane per net runs from its bus in the upper half to the mirror of
       its partner's bus.
   * - crossing pair
     - The two lanes lie 0.40 um apart and are images of each other under the half-turn about the
       pair's centre on the axis.
   * - shields
     - Two per crossing pair, each 0.40 um outside a lane. A shield is li1 under met1, both 0.26 um wide
       and full height, joined to the top and bottom sides of the p ring (VSS). The li1 takes the lanes'
       fringe field that would otherwise reach the rows and the ring.

The buses of the upper half at l1 are listed below, with y from the axis. The lower half holds their
mirror images with the differential nets exchanged. At l1 the lanes' centre line of the INP/INN pair
lies 1.19 um and the left end of the TAIL bus 0.30 um from the outer left edge of the p ring.

.. list-table::
   :header-rows: 1

   * - bus
     - y, um
     - joins
   * - TAIL
     - 0
     - input row, calibration row, M5
   * - TIN
     - 0.40
     - the M2 drains of the input row, to the TIP/TIN lanes
   * - VSS
     - 0.40
     - M5 and M12 sources, to the right side of the p ring
   * - VDD
     - 0.40
     - PMOS sources, to the right side of the n ring
   * - TIP
     - 0.80
     - input row, calibration row, latch NMOS, M3
   * - QN
     - 1.20
     - M6, M10 and M8 drains
   * - CALP
     - 2.205
     - the M1c gate pad
   * - STR1
     - 4.605
     - gates of M5 and M3
   * - QP
     - 5.005
     - gates of M6 and M8
   * - INP
     - 5.005
     - gates of M1
   * - STR2
     - 5.405
     - gates of M12 and M10
   * - INN
     - 5.405
     - gates of M2

The lanes of each crossing pair at l1 run between these ends (y in um).

.. list-table::
   :header-rows: 1

   * - lane
     - upper end
     - lower end
   * - INP
     - INP gate bus, 5.005
     - mirror of the INN gate bus, -5.405
   * - INN
     - INN gate bus, 5.405
     - mirror of the INP gate bus, -5.005
   * - TIP
     - TIP channel bus, 0.80
     - mirror of the TIN channel bus, -0.40
   * - TIN
     - TIN channel bus, 0.40
     - mirror of the TIP channel bus, -0.80
   * - QN
     - QN channel bus, 1.20
     - mirror of the QP gate bus, -5.005
   * - QP
     - QP gate bus, 5.005
     - mirror of the QN channel bus, -1.20

Ports
-----

Every port is labelled in the top cell on the metal that carries it. A signal port's pin and label sit
on the longest met2 bus of its net in either half.

.. list-table::
   :header-rows: 1

   * - port
     - pin and label
     - shape at l1
   * - INP
     - met2 69/16, 69/5
     - INP gate bus of the lower half, y = -5.405 um
   * - INN
     - met2 69/16, 69/5
     - INN gate bus, y = 5.405 um
   * - STR1
     - met2 69/16, 69/5
     - STR1 gate bus, y = 4.605 um
   * - STR2
     - met2 69/16, 69/5
     - STR2 gate bus, y = 5.405 um
   * - CALP
     - met2 69/16, 69/5
     - CALP gate bus, y = 2.205 um
   * - CALN
     - met2 69/16, 69/5
     - CALN gate bus of the lower half, y = -2.205 um
   * - QP
     - met2 69/16, 69/5
     - QP gate bus, y = 5.005 um
   * - QN
     - met2 69/16, 69/5
     - QN channel bus, y = 1.20 um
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
     - source/drain strips, gate segments, dummy ties, rings, shields
   * - mcon
     - 67/44
     - li1 to met1
   * - met1
     - 68/20
     - source/drain straps, gate pads, crossing lanes, shields, rings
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
     - licon 0.25 um above the diffusion
     - licon.14 (0.19 um), kept clear of the implant edge (0.125 um)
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
   * - met1 lane pitch
     - 0.40 um
     - via.4a, m1.2
   * - lane to diffusion edge
     - 0.30 um
     - strap inset 0.02 um, m1.2, half a lane
   * - shield to lane
     - 0.40 um
     - m1.2 between 0.26 um lines. This is also the lane pitch, so a shield stands where a lane would.
   * - first and last shield to the p ring
     - 0.17 um of li1 (first), 0.19 um (last)
     - li.3 (0.17 um) between the shield's li1 and the ring's li1
   * - row above the axis
     - at least 0.24 um
     - poly.2 between the end caps of a row and of its mirror, more where a strap must reach its track
   * - contacts of M5
     - centred on the axis, 0.34 um (licon) and 0.36 um (mcon) pitch
     - licon.2, ct.2. The mirror completes the squares on the axis.
   * - gate bus above the rows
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
   * - NMOS diffusion to the p ring
     - at least 0.25 um from the tap, 0.30 um past the nearest lane
     - nsd.5a, psd.5a, difftap.3
   * - PMOS diffusion to the n ring
     - 0.50 um
     - a margin of the generator, not a single rule
   * - wiring to the ring
     - 0.30 um from the highest met2 to the ring's tap
     - a margin of the generator, not a single rule

Pair balance
------------

The balance of each differential pair is read from signoff's pex netlist. Every Cw line is summed per
pair of nets, in fF. For each net X and its partner X', the total of X is compared with that of X',
and each coupling X-Y with X'-Y', where Y' is the partner of Y or Y itself. A row is within tolerance
when the two values differ by at most 0.002 fF or 0.05 % of the larger, whichever is larger. The
tolerance follows from the estimate in (Comparator design, "Offset"), by which a 1 % difference on
TIP is about 1.5 mV at the input. 0.05 % is then about 0.08 mV, near the 0.05 mV budget for the
systematic offset.

The figures below come from ``.venv/bin/python benchmarks/pair_balance.py`` on the extracted netlist of
the run of b38a5eb. None of the 35 rows lies outside tolerance. The largest imbalance is
C(INP) - C(INN) = -0.0014 fF (0.03 %).

.. list-table::
   :header-rows: 1

   * - pair
     - total of X, fF
     - total of X', fF
   * - TIP / TIN
     - 10.2146
     - 10.2145
   * - QP / QN
     - 9.3095
     - 9.3103
   * - INP / INN
     - 5.3723
     - 5.3736
   * - CALP / CALN
     - 0.4040
     - 0.4040

The largest couplings of TIP and QP in the same netlist are listed below. TIN and QN carry the
mirrored couplings within the tolerance above.

.. list-table::
   :header-rows: 1

   * - coupling
     - fF
   * - TIP-TAIL
     - 3.51
   * - TIP-VSS
     - 2.86
   * - TIP-QN
     - 1.82
   * - TIP-VDD
     - 0.45
   * - QP-VDD
     - 2.44
   * - QP-VSS
     - 2.03
   * - QP-TIN
     - 1.82
   * - QP-STR1
     - 0.97
   * - QP-STR2
     - 0.98

Wiring capacitance per net
--------------------------

Each figure is the sum of every Cw line that touches the net, in the extracted netlist of the run of
b38a5eb. The goal column gives the wiring goal of at most 3 fF on each of TIP, TIN, LP, LN, QP, QN,
STR1 and STR2. That goal belongs to the comparator's second structure, with output inverters driven
from the latch nodes LP and LN, which is not built. The present cell has no LP or LN, and none of its
six nets under the goal meets it yet.

.. list-table::
   :header-rows: 1

   * - net
     - fF
     - goal, fF
   * - VSS
     - 37.185
     -
   * - VDD
     - 21.587
     -
   * - TAIL
     - 13.84
     -
   * - TIP
     - 10.215
     - at most 3, not met
   * - TIN
     - 10.215
     - at most 3, not met
   * - QN
     - 9.31
     - at most 3, not met
   * - QP
     - 9.31
     - at most 3, not met
   * - STR2
     - 6.636
     - at most 3, not met
   * - INN
     - 5.374
     -
   * - INP
     - 5.372
     -
   * - STR1
     - 5.144
     - at most 3, not met
   * - CALP
     - 0.404
     -
   * - CALN
     - 0.404
     -
   * - all Cw lines
     - 67.50
     -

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
     - signoff drops a device only when its drain, gate and source are on one net. A dummy with its gate
       on VSS is kept and fails LVS, so each dummy is tied to its own outer diffusion.
   * - bodies
     - NMOS bodies reach VSS through the p+ ring, PMOS bodies VDD through the n+ ring.
   * - result at l1
     - 15 devices and 10 ports match (run of b38a5eb).
   * - planted fault tail_short
     - The patch ties TAIL to VSS in metal. The run of b38a5eb caught it by lvs (12 nets in the layout,
       13 in the schematic).

Not drawn yet
-------------

.. list-table::
   :header-rows: 1

   * - item
     - state
   * - second structure
     - Output inverters on LP and LN, a smaller first stage and the clock drivers beside the cell are
       not drawn.
   * - wiring goal of 3 fF
     - Not met. At l1 TIP and TIN carry 10.215 fF each, QP and QN 9.31 fF each, STR2 6.636 fF and STR1
       5.144 fF.
   * - calibration-row dummies
     - With an odd nf one end of each calibration row is a TIP region (TIN below), so one dummy of
       each row sits on TIP or TIN and loads it.
   * - input pair with nf or nf/2 odd
     - The end dummies sit on TIP and TIN. M1 and M2 in 2 fingers are drawn wrong (Listed misses).
   * - M1c/M2c at even nf
     - Refused with a message. A common-centroid row needs a CALP/CALN gate crossing.
   * - M1c/M2c centroid at odd nf
     - They are a mirror pair, M1c above the axis and M2c below, so their centroids do not coincide.
   * - crossings
     - The six crossing lanes are the only parts off the mirror. Each pair is balanced by its half-turn
       symmetry and its shields, not by the mirror.
   * - systematic offset of the extracted cell
     - Measured at 0.025 mV at tt, the offset bench's smallest reading (Comparator design, "Offset").
       The bench cannot resolve it further against the 0.05 mV budget.
   * - LEF, xschem symbol, Verilog model
     - Not built.
   * - own checks (centroid, guard ring) and their planted faults
     - Not built.
   * - density and antenna rules
     - Not run by signoff on this cell (notes of the run of b38a5eb).
   * - wire resistance
     - Not extracted. The pex runs with parasitics "c".
