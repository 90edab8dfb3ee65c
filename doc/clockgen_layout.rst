Clock drivers and top cell layout
=================================

Clock drivers
-------------

The clock drivers (cell ``clockgen``) are drawn from their own table of logic gates in
luslatch/layout/clockgen.py, apart from the schematic's table, so that LVS compares two independent
descriptions. Each gate is one line of that table, with its output, its inputs and the NMOS and PMOS
on each input. The dSTR line adds ``line_pairs`` pairs of inverters (W 0.42/0.84 um, L 0.25 um) from
STR1 to the NAND's DP input. With no pair the NAND reads STR1 itself.

The NMOS devices stand in one row inside a p+ tap ring on VSS. The PMOS devices stand in one row to
the right, inside an n+ tap ring on VCLK in their own n-well. VCLK is kept apart from the comparator's
VDD. Both rows list the devices outward from the well boundary in the same order (MN3, MN2, MN1, MN6,
MN5, MN4, then the line with its last inverter first), so that each net crosses the boundary where its
devices sit closest. Neighbouring devices of equal finger width share diffusion where their nets allow
(MP1 and MP2 share X1). Each diffusion run is drawn on its own, so its gate contacts sit just above its
own diffusion.

Source and drain straps run down to met2 tracks under the rows, and gate contacts run up to met2 tracks
above them. A net with both kinds of pin joins its two tracks on a met1 lane at the right end of the
NMOS row, inside the p ring. VSS and VCLK straps run straight down onto the bottom side of their rings.
STR1 and STR2 take the lowest tracks, the shorter of the two at the bottom, so that the top cell can
leave both downwards. CK, STR1 and STR2 are labelled on met2 (CK on its gate track, STR1 and STR2 on
their lower tracks), and VSS and VCLK on the met1 of their rings.

A device whose finger width or length is off the 5 nm grid is refused with its name, because snapping
it would draw another device than the schematic holds.

Top cell
--------

The top cell ``comparator_top`` reads build/gds/comparator.gds and build/gds/clockgen.gds and places
one instance of each. The comparator stays at the origin. The clock drivers stand above it, because the
comparator's STR1 and STR2 buses are its topmost gate buses.

Both cells are read back from their GDS. Every pin is found from its label (text on 69/5 or 68/5 over
a pin box on 69/16 or 68/16). For STR1 and STR2, the placer lists the x ranges where a met2 strap can
leave the comparator's pin straight upwards, and the clock drivers' pin straight downwards, with m2.2
kept to every other met2 shape. The clock drivers are shifted sideways until both nets find such a
range in both cells, at least one track pitch apart, and the shift that gives the smallest outline is
kept. Each of STR1 and STR2 is then one straight met2 strap from the comparator's bus to the clock
drivers' track, with no via. A layout in which no shift gives both straps is refused.

The gap between the two cells is at least 0.4 um, which clears the implants, and is widened until the
VCLK well stands 1.27 um from the VDD well (nwell.2a). VSS of both cells is one net, joined by a met1
bridge of up to 2 um between the top side of the comparator's p ring and the bottom side of the clock
drivers' p ring, clear of the STR1 and STR2 straps. Every port of the top cell is labelled on metal in
the top cell: STR1 and STR2 on their straps in the gap, and the others over the pins of the cell that
carries them.

.. list-table:: Ports of comparator_top
   :header-rows: 1

   * - Port
     - Labelled on
   * - INP, INN, CALP, CALN, QP, QN
     - comparator's met2 buses
   * - VDD, VSS
     - comparator's ring sides, met1
   * - CK
     - clock drivers' gate track, met2
   * - VCLK
     - clock drivers' n ring, met1
   * - STR1, STR2
     - straps between the cells, met2

Figures
-------

The figures below are from ``signoff run CONFIG --only drc,lvs`` and ``signoff extract CONFIG
comparator_top comparator``, 2026-12-25, with the clock drivers at commit 461d879. The comparator in
those runs is the first structure (cells/comparator.spice and its layout generator at commit f093c43),
because the second structure's layout did not yet exist. DRC (KLayout and Magic) and LVS were clean for
``clockgen``, ``comparator`` and ``comparator_top`` with 0, 1 and 2 line pairs.

.. list-table:: Outlines
   :header-rows: 1

   * - Line pairs
     - clockgen (um)
     - comparator_top (um)
     - Gap (um)
   * - 0
     - 15.70 x 7.71
     - 20.87 x 21.66
     - 1.275
   * - 1
     - 19.88 x 8.62
     - 20.87 x 22.57
     - 1.275
   * - 2
     - 24.06 x 9.82
     - 24.06 x 23.77
     - 1.275

The wiring of each net is the sum of the extracted Cw lines that touch it in ``comparator_top``. STR1
and STR2 include the comparator's own buses, which hold 5.14 fF and 6.64 fF in the comparator
extracted alone. With no line pair, DP is STR1.

.. list-table:: Extracted wiring in comparator_top (fF)
   :header-rows: 1

   * - Line pairs
     - STR1
     - STR2
     - S1B
     - S2B
     - X1
     - X2
     - DP
   * - 0
     - 12.23
     - 14.64
     - 6.50
     - 8.34
     - 1.02
     - 2.68
     - (STR1)
   * - 1
     - 14.52
     - 15.90
     - 7.28
     - 8.88
     - 1.05
     - 3.09
     - 10.57
   * - 2
     - 15.94
     - 17.39
     - 7.98
     - 9.39
     - 1.05
     - 3.50
     - 11.00

Limits
------

Every net with NMOS and PMOS pins spans from its NMOS pins through the well boundary to its PMOS pins,
so the inner nets carry 6 to 11 fF of wiring. The dSTR line sits at the outer ends of both rows, and
each of its nets crosses the whole cell. The gap between the cells is set by the two wells, because the
clock drivers' n-well lies over the comparator's VDD well in x.
