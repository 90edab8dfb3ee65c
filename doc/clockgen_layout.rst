Clock drivers and top cell layout
=================================

Clock drivers
-------------

The clock drivers (cell ``clockgen``) are drawn in the manner of a standard-cell row. Each logic gate
is a column with its NMOS devices below its PMOS devices, and each input is one vertical poly shared
by the NMOS and the PMOS it drives. The NMOS row stands on a p-tap row on VSS at the bottom of the
cell, and the PMOS row hangs from an n-tap row on VCLK at the top, inside an n-well on VCLK that is
kept apart from the comparator's VDD. Between the two rows lies a channel that holds the gate
contacts and the connections between gates.

The gates are drawn from the cell's own table of logic gates in luslatch/layout/clockgen.py, apart
from the schematic's table, so that LVS compares two independent descriptions. The dSTR line adds
``line_pairs`` pairs of inverters (W 0.42/0.84 um, L 0.25 um) from STR1 to the NAND's DP input. With
no pair the NAND reads STR1 itself. Changing the NOR's inputs in that table to CK and CK is the
planted fault of tests/faults/clockgen_nor_ck_twice.patch, which LVS must catch.

Gate order
~~~~~~~~~~

The gates form a loop (NOR, STR1 inverter, line, NAND, STR2 inverter, back to the NOR). Laid out in
signal order, STR2 would run back across the whole cell to the NOR. The generator therefore folds the
loop, so that it runs from the leftmost gate to the rightmost one and back, and every gap between two
neighbouring gates is crossed by exactly two nets. Of these orders, the twelve with the shortest nets
(STR1 and STR2 counted twice) are placed and routed, and the one with the least estimated wiring is
kept. An
order that puts the STR1 inverter right of the STR2 inverter is not used, because the comparator's
STR1 strap has to pass left of its STR2 bus. With no line pair the order is NAND, STR1 inverter,
STR2 inverter, NOR. Within each gate, the input order and the diffusion's start are chosen so that
the gate has the fewest contacted signal regions and its output sits on the side of its load.

Devices
~~~~~~~

Every device is drawn in one finger. All diffusions of a row end at the channel's edge, so that
every strap into the channel starts there and only the supply straps grow with a narrower device. Neighbouring devices of one gate share diffusion when
their widths are equal. When they differ, the region steps down to the narrower width 0.25 um from
the wider gate (poly.7), and its contact column covers the narrower width only. A series node in shared diffusion (X1, X2) has no
contact. A device in more than one finger, or with a width or length off the 5 nm grid, is refused
with its name. The tests run DRC and LVS with every device at 0.42 um, with every device at 3.5 um,
and with the devices alternately at the two and 2 line pairs. One further run, with widths of 0.42,
0.55, 0.9, 1.235, 2.0 and 3.5 um in turn and 3 line pairs, was also clean. Other widths were not
swept.

Each contact column fills its diffusion region. Supply contacts reach their rail in li. A li strap
into the channel stands at least 0.2 um from the gates beside it, so that it keeps li.3 to their
pads and ct.2 to their mcons. Where the NMOS and PMOS contacts of one net stand in one column, as at
every inverter's output, a single li strap crosses the channel.

Channel
~~~~~~~

Every gate pad and every strap of a net ends on one level of the channel. The levels are 0.4 um
apart, and the outer levels stand 0.35 um from the diffusion edges, which keeps li.3 between a gate
pad's li and the contact columns beside its gate. A net whose pins can be joined without crossing
another net's li is joined by an li jumper on its level. Otherwise it takes a met1 track there, with an mcon on each pin. A net that would cross another net's
li strap through the channel always takes met1. The nets are placed in turn on the lowest level that
keeps li.3, m1.2 and ct.2 to every net placed before, and a level is slipped in under the others when
none fits. With no line pair the channel has two levels, S1B and S2B on met1 and STR1 and STR2 as li
jumpers.

CK is not routed in the channel. Its gate pads stand over the PMOS row, on a met1 track under the
VCLK rail, away from the signal nets. The VCLK contacts beside a CK gate are placed 0.2 um from it to
clear those pads.

STR1 and STR2 each have a met1 pad (0.4 um by 0.26 um) over the lowest contact of their NMOS drain,
which is the point of the net nearest the comparator. The top cell lands its straps there.

.. list-table:: Labels of clockgen
   :header-rows: 1

   * - Port
     - Labelled on
   * - CK
     - met1 track over the PMOS row
   * - STR1, STR2
     - met1 pad on the lowest contact of the NMOS drain
   * - VSS
     - met1 of the bottom rail
   * - VCLK
     - met1 of the top rail

Top cell
--------

The top cell ``comparator_top`` reads build/gds/comparator.gds and build/gds/clockgen.gds and places
one instance of each. The comparator stays at the origin. The clock drivers stand above it, with
their NMOS row and VSS rail facing the comparator, because the comparator's STR1 and STR2 buses are
its topmost gate buses and the clock drivers' n-well is then far from the comparator's.

Every pin of both cells is found from its label (text on 69/5 or 68/5 over a pin box on 69/16 or
68/16). For STR1 and STR2, the placer lists the x ranges where a met2 strap can leave the
comparator's pin straight upwards, with m2.2 kept to its other met2, and the x range where a via can
land on the clock drivers' pad. The clock drivers are shifted sideways so that each strap drops
straight from the comparator's bus to the pad, with a via at its top. A strap that cannot drop
straight at any shift that suits the other jogs sideways in met2 between the cells. The shift with
the least jog is kept, then the one with the smallest outline. The two straps, jogs included, stay a
track pitch (0.4 um) apart, and a layout in which no shift allows that is refused.

VSS of both cells is one net. Where the comparator's top edge is a VSS strip of tap, li and met1
under the whole of the clock drivers' VSS rail, the rail stands directly on it. The rail is raised
just far enough that its licons and mcons keep licon.2 and ct.2 to those of the strip (70 nm with
the present comparator), and the space between is filled with tap, li and met1 under p+ implant. A
jog then runs just above the rail, off the VSS metal. Otherwise the outlines stay at least 0.4 um
apart, which clears the implants, the jog runs in the gap, and a met1 bridge of up to 2 um joins the
comparator's VSS ring to the rail clear of the straps. In both cases the VCLK well must stay 1.27 um
from the VDD well (nwell.2a), and the gap is widened where it would not. Every port of the top cell
is labelled on metal in the top cell.

.. list-table:: Ports of comparator_top
   :header-rows: 1

   * - Port
     - Labelled on
   * - INP, INN, CALP, CALN, QP, QN
     - comparator's met2 buses
   * - VDD, VSS
     - comparator's ring sides, met1
   * - CK
     - clock drivers' CK track, met1
   * - VCLK
     - clock drivers' VCLK rail, met1
   * - STR1, STR2
     - straps between the cells, met2

Figures
-------

The figures below are from scratch projects run with ``signoff run CONFIG --only drc,lvs`` and
``signoff extract CONFIG comparator_top comparator``, 2026-12-25, with the clock drivers and the top
cell at commit 0a5b5f5. The comparator in those runs is the second structure, drawn by the comparator
layout generator at commit 56631dc of the layout branch (issue8-layout), with its schematic from the
netlist writer, which is the same on both branches. DRC (KLayout and Magic) and LVS were
clean for ``clockgen``, ``comparator`` and ``comparator_top`` with 0, 1 and 2 line pairs. With the
first-structure comparator (the layout generator of this branch) and no line pair, the top cell was
also clean, with the STR2 strap jogging 0.11 um.

.. list-table:: Outlines
   :header-rows: 1

   * - Line pairs
     - clockgen (um)
     - comparator_top (um)
     - Gap (um)
   * - 0
     - 7.23 x 10.155
     - 22.785 x 23.23
     - 0.405
   * - 1
     - 9.72 x 10.155
     - 22.785 x 23.23
     - 0.405
   * - 2
     - 12.21 x 10.155
     - 22.785 x 23.23
     - 0.405

The wiring of each net is the sum of the extracted Cw lines that touch it in ``comparator_top``. For
STR1 and STR2 the table gives the part added by the clock drivers and the straps, which is the net's
wiring in ``comparator_top`` less its wiring in the comparator extracted alone (4.96 fF on STR1 and
7.44 fF on STR2). The goal is at most 1.5 fF in every column.

.. list-table:: Extracted wiring in comparator_top (fF)
   :header-rows: 1

   * - Line pairs
     - STR1 added
     - STR2 added
     - S1B
     - S2B
     - X1
     - X2
     - Line nets
   * - 0
     - 1.72
     - 1.67
     - 1.44
     - 1.32
     - 0.13
     - 0.59
     - none
   * - 1
     - 1.68
     - 1.80
     - 1.50
     - 1.30
     - 0.14
     - 0.58
     - D0 1.41, DP 0.71
   * - 2
     - 1.68
     - 1.80
     - 1.50
     - 1.61
     - 0.14
     - 0.58
     - D0 1.40, D1 0.71, D2 0.70, DP 0.70

With the first-structure comparator and no line pair, the same nets gave STR1 1.72 and STR2 1.68 fF
added, S1B 1.44, S2B 1.32, X1 0.13 and X2 0.59 fF. The previous layout, with NMOS and PMOS rows side
by side, gave 7.09 and 8.00 fF added, 6.50, 8.34, 1.02 and 2.68 fF on the same comparator.

At the committed design point with the second-structure comparator of 051951e, the top cell was
extracted with ``signoff extract signoff/luslatch.toml comparator clockgen comparator_top`` before
and after the changes of this layout round. The comparator alone carries 2.184 fF on STR1 and
1.680 fF on STR2, and the "outside" figures are the top cell's less these. The CK pin load
includes the gates.

.. list-table:: Extracted wiring in comparator_top, committed point (fF)
   :header-rows: 1

   * - Net
     - 051951e
     - e290559 (channel edge)
     - 5e415c2 (rail on ring)
     - 02640cb (stepped diffusion)
   * - STR1 (outside)
     - 3.441 (1.257)
     - 3.420 (1.236)
     - 3.345 (1.160)
     - 3.351 (1.167)
   * - STR2 (outside)
     - 2.972 (1.291)
     - 2.950 (1.270)
     - 2.879 (1.199)
     - 2.891 (1.211)
   * - S1B
     - 1.222
     - 1.200
     - 1.205
     - 1.141
   * - S2B
     - 1.166
     - 1.148
     - 1.150
     - 1.066
   * - CK
     - 1.861
     - 1.835
     - 1.836
     - 1.762
   * - VCLK
     - 5.227
     - 5.235
     - 5.242
     - 4.882
   * - CK pin load
     - 6.862
     - 6.836
     - 6.837
     - 6.762

With 02640cb the energy at tt fell from 342.4 to 339.4 fJ (212.6 fJ from VDD, 126.8 fJ from VCLK),
and the delay at ss_1v62 from 434.9 to 432.5 ps. The extracted dSTR is 119.5 ps at tt and 175.2 ps
at ss_1v62, and both clock order rows are met at every corner.

Limits
------

STR1 and STR2 miss the goal by 0.17 to 0.30 fF. S2B with 2 line pairs misses it by 0.11 fF, and S1B
with a line pair by 0.003 fF (1.503 fF).

In the clock drivers extracted alone, STR1 carries 1.08 fF and STR2 1.10 fF. Of these, 0.35 and
0.27 fF are to VCLK, 0.32 and 0.37 fF to VSS, and 0.26 and 0.32 fF to the S2B or S1B net beside them.
The strap from the comparator's bus to the pad adds the rest, 0.64 and 0.57 fF, of which 0.45 and
0.39 fF are to VSS. The STR1 strap is about 6 um long and the STR2 strap about 5 um. About 2 um and
1 um of them lie inside the comparator, and 3.5 to 3.8 um cross the empty part of the NMOS row below
the inverters, whose height is set by its widest device (MN5, 4.0 um).

Two changes were tried and not kept. Moving every supply contact 0.35 um further from its gate took
0.08 fF off STR1 and STR2 and lengthened S1B and S2B. Limiting every contact column to two contacts
took about 0.25 fF off each of STR1 and STR2 in the clock drivers alone, but it adds diffusion
resistance that the capacitance-only extraction would not show.

With a line pair, STR1 and STR2 are still joined in li, but S1B, S2B and D0 each cross a gate on
met1, because a folded loop keeps only two of its connections between neighbouring gates.

At 02640cb STR1 carries 1.17 fF outside the comparator, of which 0.46 fF is to VSS (mostly the strap,
about 2.5 um from the comparator's bus to the pad), 0.26 fF to VCLK, 0.23 fF to S2B and 0.08 fF to
S1B. STR2 carries 1.21 fF, of which 0.58 fF is to VSS and 0.26 fF to S1B, and its strap jogs 0.95 um
because the comparator's STR1 bus ends 2.7 um left of its STR2 pad while the clock drivers' drains
stand 1.7 um apart. S1B and S2B couple to each other and to the STR1 and STR2 jumpers where their
met1 tracks cross the two inverters.
