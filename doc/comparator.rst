Comparator design
=================

The comparator is the proposed two-stage dynamic comparator of "A Reconfigurable Low-Noise Dynamic
Comparator with Offset Calibration in 90nm CMOS" (Fig. 1(b), Section II), built on the SKY130
devices sky130_fd_pr__nfet_01v8 and sky130_fd_pr__pfet_01v8, and on sky130_fd_pr__nfet_01v8_lvt
where the design point asks for it ("Device flavours"). A first stage clocked by STR1 integrates the
input difference on two nodes, TIP and TIN. A second stage clocked by STR2, a delay dSTR later,
regenerates that difference on the latch nodes LN and LP. The first-stage outputs drive the sources
of the latch NMOS, not their gates, so that the latch keeps current flowing through the input pair
during dSTR and the pair stays in saturation longer (Section II.B.a). Devices M1 to M13 are named
as in Fig. 1(b).

Two output inverters are added to the figure. M14 and M15 make QP = not LN, and M16 and M17 make
QN = not LP, so the 10 fF loads hang on the inverters and the latch carries only their gates
("Output inverters"). In the first structure the latch nodes were the outputs themselves, and no
attempt of the Sizing record (attempts 1 to 148) met the delay and energy rows together.

The comparator and its clock drivers are drawn side by side in the top cell ``comparator_top`` and
extracted as one netlist, which every bench instantiates ("Clock drivers"). The committed design
point comes from a search on that extracted netlist ("Devices"), and its figures are in "Figures".

Circuit
-------

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - function
   * - INP, INN
     - input
     - differential input, gates of M1 and M2, driven from sources of at most 100 ohm (the delay
       bench's first-decision case); a higher source resistance slows the decision, and the delay
       row is not claimed for it
   * - STR1
     - input
     - first-stage clock, gates of M3, M4 and M5
   * - STR2
     - input
     - second-stage clock, gates of M10 to M13
   * - CALP, CALN
     - input
     - calibration voltages on the gates of M1c and M2c; near ground they leave both off
   * - QP, QN
     - output
     - decision; both at 0 V in reset, QP rises for INP above INN and QN for INN above INP
   * - VDD, VSS
     - supply
     - supply and ground; NMOS bodies reach VSS and PMOS bodies VDD through the guard rings

.. list-table::
   :header-rows: 1

   * - device
     - type
     - drain
     - gate
     - source
     - role
   * - M1, M2
     - NMOS
     - TIP, TIN
     - INP, INN
     - TAIL
     - input pair
   * - M1c, M2c
     - NMOS
     - TIP, TIN
     - CALP, CALN
     - TAIL
     - calibration loads in triode, in parallel with M1 and M2
   * - M3, M4
     - PMOS
     - TIP, TIN
     - STR1
     - VDD
     - first-stage precharge
   * - M5
     - NMOS
     - TAIL
     - STR1
     - VSS
     - tail switch
   * - M6, M7
     - NMOS
     - LN, LP
     - LP, LN
     - TIP, TIN
     - latch NMOS, fed at their sources by the first stage
   * - M8, M9
     - PMOS
     - LN, LP
     - LP, LN
     - VDD
     - latch PMOS
   * - M10, M11
     - PMOS
     - LN, LP
     - STR2
     - VDD
     - latch precharge
   * - M12, M13
     - NMOS
     - TIP, TIN
     - STR2
     - VSS
     - assist pull-down that STR2 opens ("Assist pair")
   * - M14, M16
     - NMOS
     - QP, QN
     - LN, LP
     - VSS
     - output inverter pull-down
   * - M15, M17
     - PMOS
     - QP, QN
     - LN, LP
     - VDD
     - output inverter pull-up

Phases
------

.. list-table::
   :header-rows: 1

   * - phase
     - STR1
     - STR2
     - operation
   * - reset
     - 0
     - 0
     - M3 and M4 charge TIP and TIN to VDD, and M10 and M11 charge LN and LP to VDD, so QP and QN
       rest at 0 V. M5 is off.
   * - phase 1
     - 1
     - 0
     - M5 conducts and M1, M2 discharge TIP and TIN at rates set by INP and INN. M10 and M11 are
       still on and feed current through M6 and M7 into TIP and TIN.
   * - phase 2
     - 1
     - 1
     - M10 and M11 turn off and M12, M13 pull TIP and TIN to VSS. The latch regenerates: one latch
       node falls to 0 V, the other stays at VDD, and the output driven by the falling node rises
       to VDD.

INP above INN makes TIP fall faster, so M6 conducts first and pulls LN down while LP stays at VDD.
QP then rises and QN stays at 0 V. A positive input therefore gives a positive QP - QN, and every
bench reads only the sign of QP - QN, taking a difference above VDD/2 as a decision. At the end of
phase 2 STR2 falls first and STR1 follows ("Clock drivers"). Through the next reset M6 ties the
low LN to TIP, which is where the decision memory comes from ("Decision memory").

Once a decision is made the cell draws no static current. For LN = 0 and LP = VDD (the other
decision is the mirror image), M3, M4, M10 and M11 are off, M8 (gate LP) and M7 (gate LN) are off,
and the devices that are on (M6, M9, M12, M13, M1, M2, M5) have no voltage across them. In the
inverters M15 holds QP at VDD with M14 off, and M16 holds QN at 0 V with M17 off. VDD reaches LP
through M9 and QP through M15, and the paths from those nodes to VSS run through M7 and M14, which
are off.

Devices
-------

The sizes come from an optuna search on the extracted top cell (``luslatch search``). Each trial
builds its design point, extracts ``comparator_top`` and runs through signoff the energy bench at
tt, the delay bench at ss, sf, fs and ff 1.62 V and the memory bench at every corner. The search
minimises the energy at tt plus the CK pin's energy, with 4 fJ added for every ps by which the worst
of those delays passes 450 ps (a corner without a decision of the right sign counts as 1 ns), 400 fJ
for every mV by which the worst memory passes 0.05 mV, and 10 fJ for every fJ by which the CK pin's
energy passes 22.5 fJ. Trial 0 is the design point, and chosen points given with ``--points`` follow
it. A trial is marked accepted only where it meets the energy, delay, memory and CK rows and its sum
of the two energies is no higher than trial 0's (Design review table, T2). The noise and offset
benches are not in the loop; they ran on the chosen point in the signoff run. A mirrored device
takes its partner's width, and widths snap to 0.01 um. The number of fingers follows the width. The
input pair takes 2 fingers below 8 um and 4 from there, M5, M14, M16 and the clock drivers take one,
and the other devices take two wherever a finger keeps at least 0.42 um. M1c, M2c, MN2, MP4 and the
number of line pairs are not searched. The searches e1 and e2 ran with M1c and M2c at 0.5/0.15 um in
one finger. They are now four fingers of 0.42 um at L 0.505 um, the least that an ABBA row over its
mirror can hold, at the same W/L; the schematic's delay at ss 1.62 V moved from 303.6 to 302.7 ps
with that change (``signoff sim signoff/luslatch.toml delay --corner ss_1v62 --schematic``,
2026-12-26). The searches f1 to f4 of the repairs ran with the four fingers.

The input pair is held at or above 0.75 um2 (5 um at L 0.15 um). That floor scales the first
point's offset of 6.92 mV at 2.1 um2 as 1/sqrt(W L) to the sizing target of 11.6 mV sigma (Design
review table, row B4). It is a search bound only, because the latch adds its own offset. The offset
and noise of the chosen point were run by their benches ("Offset", "Noise").

W and L are in um, and W is the total over all fingers. The search records and the reasons for each
size are in the Sizing record ("Second structure").

.. list-table::
   :header-rows: 1

   * - device
     - W / L / nf
     - flavour
   * - M1, M2
     - 7 / 0.15 / 2
     - LVT
   * - M1c, M2c
     - 1.68 / 0.505 / 4
     - standard
   * - M3, M4
     - 1.05 / 0.15 / 2
     - standard
   * - M5
     - 3.5 / 0.15 / 1
     - LVT
   * - M6, M7
     - 1.3 / 0.15 / 2
     - LVT
   * - M8, M9
     - 0.84 / 0.15 / 2
     - standard
   * - M10, M11
     - 0.65 / 0.15 / 1
     - standard
   * - M12, M13
     - 0.6 / 0.15 / 1
     - standard
   * - M14, M16
     - 0.42 / 0.15 / 1
     - standard
   * - M15, M17
     - 1.5 / 0.15 / 2
     - standard

Assist pair
-----------

M12 and M13 connect TIP and TIN to VSS, gated by STR2. This reads Section II.B.b, which adds "an
extra pull down path to shorten the regeneration time after the regeneration process begins",
opened by STR2. The path bypasses the input pair and the tail, so once STR2 rises the latch NMOS
M6 and M7 have their sources pulled to VSS directly. Both devices are off in reset and phase 1 and
carry no current once TIP and TIN are at VSS, so they add no static current.

Section II.A also counts M12 and M13 among the "back-to-back dynamic inverters", which would fit a
cross-coupled NMOS pair on LN and LP. With the cell's ports (STR2 only, no inverted STR2) such a
pair needs a tail switch, which would be one more added device, and it pulls both latch nodes down
together before they part. A schematic trial of that reading on the first structure was no faster,
but M10 and M11 were too weak in it to clear the previous decision, so it does not settle the
question.

Decision memory
---------------

The previous decision can stay in the cell when the reset does not clear it. After a positive
decision LN is at 0 V and LP at VDD, so M6 conducts through the reset and ties LN to TIP. M10 and
M3 must charge both nodes back to VDD before STR1 rises again, and any charge they leave undone
favours the previous decision. In a schematic case of the design review, with M3, M4, M10 and
M11 at 0.42 um and no line pair, the alternating history decided every negative cycle wrong at ss
and sf 1.62 V while a constant history decided right (Design review table, row D1). The searches
of the second structure therefore started M3, M4, M10 and M11 at 0.84 um. The searches of the
repairs let M10 and M11 go down to 0.42 um, because the memory bench now reads what a narrower
device leaves behind.

The delay bench measures every decision after one of the same sign and after one of the opposite
sign, at every corner, and a wrong decision fails the run (Benches, "delay"). Because the search
runs the same bench and counts such a corner as undecided, a point with memory ranks far behind
one without.

The delay bench reads only whether a decision at 1 mV comes out right. A reset that leaves TIP and
TIN a few millivolts short of VDD, and apart, passes it and still moves the flip point. The second
structure's compact top cell did that at ss 1.62 V: STR1 fell 271 ps after STR2, TIP and TIN began
the next decision 17 to 34 mV low, and the flip point moved 0.49 mV with the previous decision
(Design review table, V2). The memory bench therefore finds the flip point after a positive and
after a negative decision, without mismatch, by bisection to 3.9 uV, and the row ``memory`` holds
their difference within +-0.05 mV at every corner (Benches, "memory"). The sampled bench decides at
1 mV with each input held on 20 fF after a sampling switch. There TIP and TIN, still rising when the
switch opens, pull the held inputs through the input pair's gate-drain capacitance, and the row
``sampled_input`` counts its wrong decisions (Benches, "sampled").

Three sizes complete the reset. MN3, the NMOS of STR1's inverter, went from 0.6 to 1.2 um, so STR1
falls sooner after STR2 and M3 and M4 have more of the reset. M3 and M4 went from 0.84 to 1.05 um.
M10 and M11 went from 0.84 um in two fingers to 0.65 um in one, which costs less and still clears LN
and LP: at 0.6 um (trial 1 of search f1) the memory turned negative at -40 C, -0.051 mV at ss 1.62 V
and -0.070 mV at sf 1.62 V. At the committed point the memory lies within +-0.004 mV at every corner
and at ss 1.62 V -40 C and ff 1.62 V 125 C, and no sampled decision comes out wrong (Sizing record,
"Repairs of the second structure").

The first structure showed memories of both signs. Its M3 and M4 at 0.7 um favoured the opposite
of the previous decision (attempt m02), and weak output precharge (M10 and M11 at 1.0 or 1.2 um,
attempts q07 and r04) favoured the same one (Sizing record, "Decision memory of m02").

Tail
----

While STR1 is low, M5 is off and M3 and M4 hold the drains of the input pair at VDD, so TAIL drifts
up through M1 and M2 in weak inversion. At ss 1.62 V it stands at 0.385 V when STR1 rises after the
1 ns reset of a 500 MHz clock, and at 0.699 V after a reset long enough to settle. M5 must take that
charge off TAIL before the pair integrates, so the longer the reset, the slower the next decision.
A SAR converter holds its comparator in reset while it samples and between conversions, and the
first decision of each conversion takes this path. The requirements set no bound on the length of
the reset, so the delay bench measures the first decision after the operating point (Benches,
"delay").

M5 is drawn as nfet_01v8_lvt for this reason. At the same width it carries more current once STR1
rises and empties TAIL sooner. At ss 1.62 V the first decision then takes 440.0 ps and the periodic
decisions at most 430.0 ps (the run of "Figures"). The TAIL figures come from a copy of the delay
bench that reads TAIL where STR1 crosses VDD/2, and the choice of flavour and its cost are in the
Sizing record ("First decision after a settled reset").

Output inverters
----------------

M14 and M15 form the inverter from LN to QP, and M16 and M17 the inverter from LP to QN, both on
VDD and VSS. The output loads hang on QP and QN, so LN and LP carry only the inverters' gates and
their own wiring. The latch, its precharge and the clock nets therefore no longer have to be sized
to drive the load.

Because M10 and M11 precharge LN and LP to VDD, QP and QN rest at 0 V and only the winning output
moves, charging its load once a decision. The benches read the sign of QP - QN and are unaffected.
A calibration loop, however, must pulse its pump from the output that rises, because the output
that used to fall now stays still (Design review table, row R2). The calibration logic is not built
yet.

The PMOS is the wider device of each inverter, because it drives the winning output up into its
load, while the NMOS returns the output to 0 V during the reset. While the latch regenerates, the
losing latch node dips before it recovers, and its inverter lifts the losing output for a moment.
With an LVT latch the losing output reached 0.53 V at tt and 0.86 V at ff 1.98 V (Design review
table, row D5). This stays below VDD/2, so the benches still read the right sign, and the energy
bench counts its cost.

Device flavours
---------------

Every device is a standard nfet_01v8 or pfet_01v8 unless its table in the design point says
``flavour = "lvt"``. Only NMOS devices of the comparator take that flavour. Such a device is written
as sky130_fd_pr__nfet_01v8_lvt and drawn with lvtn over its gates, and the reader refuses an LVT
device in the clock drivers. The search draws the devices named by ``--lvt`` as LVT in every trial.

The committed point draws M1, M2, M5, M6 and M7 as LVT. With standard devices no searched point met
the delay row at ss 1.62 V. The best took about 500 ps at more than 520 fJ on the compact layout,
and 600 ps on the first layout. With M1, M2, M6 and M7 as LVT, searched points met it for the
periodic decisions (Sizing record, "Second structure"). A schematic study put the LVT input pair at
about 46 ps faster at ss 1.62 V for 6 fJ more, and the LVT latch at 90 to 170 ps faster. M5 is LVT
for the first decision after a long reset ("Tail").

An LVT latch NMOS conducts before STR2 rises, so its noise enters during phase 1. The noise
bench settles the noise row, because its sources follow each device's conduction at every moment
(Benches, "Noise sources"), and the offset bench settles the offset rows. No model is used for
either.

Clock drivers
-------------

The clock drivers are a drawn cell, ``clockgen``, supplied from their own source VCLK, which every
bench holds at the corner's VDD. They make STR1 and STR2 from one clock CK. The cell is placed
beside the comparator in the top cell ``comparator_top``, and the two are extracted as one, so the
routes between them and the drivers' own wiring are in every run (Clock drivers and top cell
layout). The energy bench counts the charge from VDD and from VCLK.

.. list-table::
   :header-rows: 1

   * - port of comparator_top
     - direction
     - function
   * - INP, INN, CALP, CALN, QP, QN, VDD, VSS
     - as the comparator's
     - connected to the comparator; VSS also serves the clock drivers
   * - CK
     - input
     - system clock; at the committed point the CK net carries 6.75 fF (gates with their overlaps
       and wiring, by the clock-energy hand calculation), and the energy bench draws 21.4 fJ a
       cycle at tt for it ("Figures"); the delay row is counted from STR1, so the clock drivers'
       delay from CK adds to it
   * - STR1, STR2
     - output
     - the clocks where they reach the comparator, brought out for the benches to read
   * - VCLK
     - supply
     - supply of the clock drivers, on its own n-well

.. list-table::
   :header-rows: 1

   * - signal
     - logic
     - consequence
   * - STR1
     - CK OR STR2, a NOR of CK and STR2 into S1B followed by an inverter
     - STR1 rises with CK and falls only once STR2 is low, so the state STR1 = 0 with STR2 = 1,
       which would recharge TIP and TIN under a live latch, cannot occur.
   * - STR2
     - CK AND DP, a NAND of DP and CK into S2B followed by an inverter, where DP is STR1 through
       the dSTR line
     - STR2 rises only after STR1 has risen at the comparator, whatever the extracted load of
       either net, so dSTR is positive and follows the corner.

Every clock device has L 0.15 um and one finger, with the widths of the design point's
``[clockgen]`` table. NMOS bodies are on VSS and PMOS bodies on VCLK.

.. list-table::
   :header-rows: 1

   * - device
     - type
     - drain
     - gate
     - source
     - W, um
     - role
   * - MN1
     - NMOS
     - S1B
     - CK
     - VSS
     - 0.5
     - NOR, on CK
   * - MN2
     - NMOS
     - S1B
     - STR2
     - VSS
     - 0.42
     - NOR, on STR2
   * - MP1
     - PMOS
     - X1
     - CK
     - VCLK
     - 1.2
     - NOR, on CK, next to VCLK
   * - MP2
     - PMOS
     - S1B
     - STR2
     - X1
     - 1.2
     - NOR, on STR2
   * - MN3
     - NMOS
     - STR1
     - S1B
     - VSS
     - 1.2
     - STR1 inverter
   * - MP3
     - PMOS
     - STR1
     - S1B
     - VCLK
     - 1.5
     - STR1 inverter
   * - MN4
     - NMOS
     - S2B
     - DP
     - X2
     - 0.6
     - NAND, on DP, next to the output
   * - MN5
     - NMOS
     - X2
     - CK
     - VSS
     - 1
     - NAND, on CK, next to VSS
   * - MP4
     - PMOS
     - S2B
     - DP
     - VCLK
     - 0.42
     - NAND, on DP
   * - MP5
     - PMOS
     - S2B
     - CK
     - VCLK
     - 0.6
     - NAND, on CK
   * - MN6
     - NMOS
     - STR2
     - S2B
     - VSS
     - 0.42
     - STR2 inverter
   * - MP6
     - PMOS
     - STR2
     - S2B
     - VCLK
     - 1.3
     - STR2 inverter

CK's load is charged by whatever drives the pin, not by VCLK, so the energy row does not count it.
The energy bench drives CK through a bench inverter and prints that energy beside the row, and a
row of the project's own holds it at most 22.5 fJ at tt, so the devices on CK cannot grow for free
(Benches, "energy"). Gates on STR1, STR2 and the inner nodes cost C VDD^2 a cycle each. The late
input DP takes the NAND's NMOS next to the output, because the NMOS on CK has then already emptied
X2.
The NOR's PMOS and MN3 make STR1's fall, so they set the gap after STR2's fall. M3 and M4 stay off
through that gap, and a short gap leaves them more of the reset.

The dSTR line is a chain of ``line_pairs`` pairs of slow inverters (NMOS 0.42 um, PMOS 0.84 um,
L 0.25 um) from STR1 to DP, drawn in ``clockgen``. With no pair the NAND reads STR1 directly. L is
0.25 um rather than 0.5 um because the kit's pfet_01v8 at L 0.5 um has a threshold near 0.95 V,
and a pair of those added 280 ps at tt, too coarse a step. The committed point has no line pair.

The design point records the dSTR that the extracted top cell gives at each corner in its
``[dstr_ps]`` table. ``luslatch dstr`` (``make dstr``) runs the clock_order bench at every corner
and writes that table, and it must be run again after any change of size or layout. A unit test
compares the record at tt and ss 1.62 V with a fresh run of the bench, within 1 ps.

Figures
-------

All figures below come from ``signoff run signoff/luslatch.toml`` in ``.ci/run`` on a clean clone of
commit 6ae125c (2026-12-26), on the extracted top cell of the committed point
(``build/signoff/luslatch/spec/values.csv`` and each run's log), at 27 C unless a temperature is
given. INP and INN are driven from sources of at most 100 ohm (the delay bench's first-decision
case); a higher source resistance slows the decision, and the delay row is not claimed for it. The
delay is counted from STR1 at the comparator's pins and is the slowest of the delay bench's six
instances, which at every corner and temperature is the first decision after the operating point
(Benches, "delay"). dSTR and STR1's fall after STR2's are the clock_order bench's, the same as the
design point's record.

.. list-table::
   :header-rows: 1

   * - corner
     - delay from STR1, ps
     - dSTR, ps
     - STR1's fall after STR2's, ps
     - delay from STR1 at -40 C, ps
     - delay from STR1 at 125 C, ps
   * - tt 1.80 V
     - 249.4
     - 111.5
     - 147.3
     - 246.6
     - 258.5
   * - ss 1.62 V
     - 440.0
     - 165.4
     - 225.8
     - 467.0
     - 419.7
   * - ss 1.98 V
     - 256.0
     - 111.5
     - 150.7
     - 247.7
     - 271.7
   * - ff 1.62 V
     - 249.4
     - 115.6
     - 150.4
     - 253.3
     - 252.8
   * - ff 1.98 V
     - 174.9
     - 81.7
     - 107.6
     - 165.8
     - 190.5
   * - sf 1.62 V
     - 306.5
     - 138.3
     - 189.9
     - 318.6
     - 298.8
   * - sf 1.98 V
     - 204.2
     - 93.7
     - 129.3
     - 197.1
     - 217.5
   * - fs 1.62 V
     - 370.3
     - 139.5
     - 179.6
     - 394.1
     - 359.9
   * - fs 1.98 V
     - 221.0
     - 96.6
     - 124.1
     - 210.5
     - 238.7

The memory and sampled benches ran without mismatch at every corner. The flip points are those of
the memory bench after a positive and after a negative decision, and the last column gives the
sampled bench's largest difference between the held input difference and the source's at STR1's
rise.

.. list-table::
   :header-rows: 1

   * - corner
     - flip point after +, mV
     - flip point after -, mV
     - memory, mV
     - sampled, held difference, mV
   * - tt 1.80 V
     - -0.041
     - -0.041
     - 0.000
     - 0.107
   * - ss 1.62 V
     - +0.092
     - +0.100
     - -0.008
     - 0.180
   * - ss 1.98 V
     - -0.033
     - -0.033
     - 0.000
     - 0.121
   * - ff 1.62 V
     - -0.064
     - -0.064
     - 0.000
     - 0.096
   * - ff 1.98 V
     - -0.174
     - -0.174
     - 0.000
     - 0.167
   * - sf 1.62 V
     - -0.084
     - -0.076
     - -0.008
     - 0.115
   * - sf 1.98 V
     - -0.189
     - -0.189
     - 0.000
     - 0.191
   * - fs 1.62 V
     - +0.111
     - +0.111
     - 0.000
     - 0.086
   * - fs 1.98 V
     - -0.006
     - -0.006
     - 0.000
     - 0.105

.. list-table::
   :header-rows: 1

   * - row
     - figure
     - bound
     - state
   * - delay
     - from STR1 at the comparator's pins: 440.0 ps at ss 1.62 V, 174.9 to 370.3 ps at the other
       corners
     - at most 450 ps
     - met
   * - energy
     - 320.50 fJ at tt: 195.72 fJ from VDD and 124.78 fJ from VCLK
     - at most 300 fJ
     - missed, pending ("Energy")
   * - area
     - 327.65 um2 (19.75 um x 16.59 um, the comparator cell; the top cell with the clock
       drivers is 437.86 um2)
     - at most 600 um2
     - met
   * - offset_sigma
     - 8.92 mV over 40 samples at tt ("Offset")
     - at most 15 mV
     - met
   * - offset_3sigma
     - -26.16 to 27.35 mV
     - -45 to 45 mV
     - met
   * - noise_sigma
     - 0.449 mV ("Noise")
     - at most 1.0 mV
     - met
   * - delay_temperature (stretch)
     - from STR1 at the comparator's pins: 467.0 ps at ss 1.62 V, -40 C; met at every other corner
       and temperature
     - at most 450 ps
     - missed, listed as unmet
   * - clock_dstr_positive (project row)
     - 81.7 to 165.4 ps
     - at least 0 ps
     - met
   * - clock_fall_order (project row)
     - 107.6 to 225.8 ps
     - at least 0 ps
     - met
   * - memory (project row)
     - -0.008 to 0.000 mV
     - -0.05 to 0.05 mV
     - met
   * - sampled_input (project row)
     - no wrong decision at any corner
     - at most 0
     - met
   * - ck_energy (project row)
     - 21.41 fJ at tt
     - at most 22.5 fJ
     - met

The calibration residual has no bench yet. Every corner decides all six instances of the delay
bench with the right sign at -40, 27 and 125 C. The crossings of the ranges (ss 1.62 V at -40 C,
ff 1.62 V at 125 C) are in the Sizing record ("First decision after a settled reset").

Energy
------

The energy row is missed by 20.50 fJ. The committed point comes from four searches on the
extracted compact top cell, which also completed the reset ("Decision memory"), and its tail was
then drawn as LVT for the first decision after a long reset ("Tail"), for 1.85 fJ. The least energy
of any searched trial that met the delay row for the periodic decisions was 318.67 fJ. Near the
point the searches traded 0.39 to 0.87 fJ for each ps at ss 1.62 V, so 300 fJ would need 24 to 53 ps
more there from a change that costs no energy, where the point has 10.0 ps left (Sizing record,
"Repairs of the second structure" and "First decision after a settled reset"). The CK pin's energy,
21.4 fJ, lies outside the row.

The extraction adds most of what remains above the schematic. The signal nets that switch every
cycle carry, on the committed layout, in the extracted top cell, TIP 6.0 fF, TIN 6.1 fF, TAIL 6.4
fF, STR1 3.6 fF, STR2 2.5 fF, S1B and S2B 2.2 fF together, LP and LN 2.5 fF and QP and QN 0.5 fF of
wiring (``luslatch wiring`` in the CI run of "Figures"), against the bounds of the Comparator
layout ("Wiring capacitance per net"). On the cell before the compact redraw every net's wiring
halved, with TIP and TIN at 3 fF, took 38.6 fJ off (Design review table, V1), which would bring the
committed point near 280 fJ. About 40 % of the energy is the clock's: the gates of M3 to M5 and M10
to M13, the clock drivers' own nets, and their wiring.

Offset
------

The offset bench (Benches, "offset") measured 40 mismatch samples of the extracted top cell at tt in
``signoff run signoff/luslatch.toml`` (the run of "Figures").

.. list-table::
   :header-rows: 1

   * - figure
     - value
     - bound
   * - sigma (row offset_sigma)
     - 8.92 mV
     - at most 15 mV, met; sizing target 11.6 mV
   * - mean - 3 sigma to mean + 3 sigma (row offset_3sigma)
     - -26.16 to 27.35 mV
     - -45 to 45 mV, met
   * - mean
     - 0.60 mV
     -
   * - least and greatest sample
     - -16.07 mV and 19.77 mV
     -

The mean lies 0.42 standard errors from zero (a standard error is 1.41 mV). The same seed gave
10.58 mV at commit a692959 and 6.37 mV at commit 53d9c1e, whose point differs from the committed one
only in the tail's flavour. The point of 53d9c1e has fewer instances than that of a692959 (M10 to M13
in one finger each), and an LVT tail takes another model, so a sample of one point need not draw the
same numbers for its devices as the same sample of the other. The same 40 samples of the layout before the
compact redraw gave 7.80 mV, and so did a run of that layout now (7.80 mV). With ``--seed 2`` the
compact layout gave 5.99 mV and the earlier layout 7.66 mV (``signoff sim signoff/luslatch.toml
offset --corner tt --seed 2`` in scratch copies of commits cd5e908 and 95aa9b5, 2026-12-26). The
spread between two seeds on the compact layout is wider than 40 samples make likely, and its cause
was not found; the devices that set the offset have the sizes and finger counts of the earlier
layout, while the extracted netlist holds more instances (the calibration loads in four fingers and
the dummies), so each seed draws other numbers for the same devices. Against the first structure's
standard pair at 2.1 um2 (6.92 mV), the LVT input pair at 1.05 um2 gave a larger sigma at a692959
and a smaller one at the repaired point, so the 40 samples do not settle which pair matches better.
The search held the pair at or above 0.75 um2.

The extracted layout's systematic offset is budgeted at 0.05 mV. Without mismatch the extracted top
cell reads -0.025 mV, the midpoint of the ramp's step from -0.05 to 0 mV (``signoff sim
signoff/luslatch.toml offset --corner tt --samples 0`` on the build of commit 6ae125c, 2026-12-26),
held by ``tests/test_systematic_offset.py``. The memory bench, a second simulation with its own
search, places the flip point at -0.041 mV inside that step (the run of "Figures"). The TIN/TIP
twist is evened out by a stub of TIP's bridge, 0.29 um long, tuned on the memory bench at tt with the
standard tail of commit 53d9c1e, where it read -0.002 mV (Comparator layout, "Crossings"; Design
review table, V3); the seed point reads -0.075 mV with the same stub, a listed miss.

Noise
-----

The noise bench (Benches, "noise") measured the extracted top cell at tt in the run of "Figures".

.. list-table::
   :header-rows: 1

   * - figure
     - value
     - bound
   * - sigma (row noise_sigma)
     - 0.449 mV, standard error 0.026 mV
     - at most 1.0 mV, met; sizing target 0.85 mV
   * - mu, the systematic offset of the fit
     - -0.031 mV, near the -0.041 mV that the memory bench reads without mismatch
     -

The counts of positive decisions out of 117 at -1.4, -0.9, -0.5, -0.2, 0, 0.2, 0.5, 0.9 and 1.4 mV
were 0, 2, 21, 42, 55, 81, 110, 112 and 117, so seven of the nine points lie on the slope. With the
standard tail of commit 53d9c1e the same bench gave 0.393 mV, 2.2 standard errors lower. The tail's
own noise source changes with its flavour, and the two causes that remain, that source and the
chance of 1,053 decisions, were not separated. The first
structure gave 0.290 mV with a standard pair of 2.1 um2 and a first-stage gain near 5; the smaller
input pair and node capacitances of the second structure raise the figure, which stays well inside
the row and the 0.85 mV sizing target. The white part of the sources' density is modelled and the
flicker term is left out (Benches, "Noise sources").

Noise hand check
----------------

The fitted sigma is compared with a hand calculation from kT/C. Each integration node holds
2 kT/C_T raised by 2 gamma (gm/Id) dV, the factor of an integrator that discharges its node by dV,
differentially over TIP and TIN, and each latch node holds kT/C_L, 2 kT/C_L over LP and LN. Both are
referred to the input by the first stage's gain A1:

    sigma = sqrt(2 kT/C_T * 2 gamma (gm/Id) dV + 2 kT/C_L) / A1

with gamma = 2/3. ``benchmarks/noise_hand.py`` takes C_T and C_L from the AC current of sources that
hold TIP and LN at the onset point of the extracted comparator, A1 and dV (VDD less the mean of TIP
and TIN) from a transient of the extracted comparator at +1 mV, and gm/Id of M1 at the evaluation
point of the schematic. In the second structure TIN - TIP reaches its peak during phase 1, where the
input pair leaves saturation, and by STR2's rise it has turned over (-4.2 at tt), because the
difference has moved into LN and LP. A1 and dV are therefore read at that peak. The ratio of fitted
to hand sigma must lie within 0.6 to 1.3.

.. list-table::
   :header-rows: 1

   * - part
     - value
   * - C_T (TIP at the onset point)
     - 9.31 fF
   * - C_L (LN at the onset point)
     - 7.84 fF
   * - A1 at its peak in phase 1
     - 7.99
   * - dV at that peak
     - 0.808 V
   * - gm/Id of M1 at the evaluation point
     - 10.6 /V
   * - hand sigma
     - 0.419 mV
   * - fitted sigma
     - 0.449 mV
   * - ratio
     - 1.07

These figures come from ``.venv/bin/python benchmarks/noise_hand.py --values`` with the values of
the run of "Figures", on 2026-12-26, on the committed point's extracted comparator. Read at
STR2's rise, as for the first structure, the gain is negative and the check cannot be made.

Clock-energy hand check
-----------------------

The energy that VCLK spends charging the comparator's STR1 and STR2 nets is compared with C VDD^2 of
the same nets in the extracted comparator. C adds up every gate on the nets as W L Cox plus both
overlaps W (CGSO + CGDO), with the oxide thickness and overlaps of the kit's typical models of
nfet_01v8, nfet_01v8_lvt and pfet_01v8, and every wiring capacitor that touches the nets. The two must agree within a ratio of 0.6
to 1.3. A factor of 2 either way, which a lost net, a doubled width, a lost edge or VDD in place of
VDD^2 would give, falls outside. The simulated figure comes from its own deck
(``tests/test_clock_energy.py``): the extracted comparator between the clock drivers' schematic and
two 0 V sources on its clock pins, whose current is integrated over rising edges, because the top
cell holds no such point.

On the committed point the hand figure is 50.6 fJ (15.6 fF: STR1 10.9 fF, STR2 4.7 fF, from the
netlist of ``signoff extract signoff/luslatch.toml comparator``) and the deck gives 48.9 fJ, a ratio
of 0.97 (both 2026-12-26, on the build of commit 6ae125c, by the functions of
``tests/test_clock_energy.py::test_extracted_clock_energy_matches_hand_calculation``).

The CK pin's energy is checked the same way on the extracted top cell:
``tests/test_clock_energy.py::test_ck_pin_energy_matches_hand_calculation`` compares the energy
bench's ``ck_energy_fj`` with C VDD^2 of the CK net (the gates of MN1, MP1, MN5 and MP5 with their
overlaps, and CK's wiring capacitors). On the build of commit 6ae125c the net holds 6.75 fF, 21.88
fJ, and the bench gives 21.41 fJ, a ratio of 0.98 (2026-12-26).

Views
-----

``luslatch build`` makes the views from the design point. The netlist writer reads the connection
tables of the package's topology and writes the schematic netlists of the comparator, of the clock
drivers (with the dSTR line) and of the top cell, with drain and source areas and perimeters
estimated as the kit's xschem symbols do (0.29 um of diffusion per contacted region). The committed
files in ``cells/`` are that output, and signoff holds them equal. The layout generators draw from
their own connection tables, so that LVS compares two descriptions written apart (Comparator layout,
and Clock drivers and top cell layout).
