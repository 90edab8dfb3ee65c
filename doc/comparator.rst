Comparator design
=================

The comparator is the proposed two-stage dynamic comparator of "A Reconfigurable Low-Noise Dynamic
Comparator with Offset Calibration in 90nm CMOS" (Fig. 1(b), Section II), built on the SKY130
devices sky130_fd_pr__nfet_01v8 and sky130_fd_pr__pfet_01v8. A first stage clocked by STR1
integrates the input difference on two nodes, TIP and TIN. A second stage clocked by STR2, a delay
dSTR later, regenerates that difference into a full-swing decision on QP and QN. The first-stage
outputs drive the sources of the latch NMOS, not their gates, so that the latch keeps current
flowing through the input pair during dSTR and the pair stays in saturation longer (Section
II.B.a). Device names follow Fig. 1(b), and no device is added.

The committed design point is attempt l1 of the Sizing record. It was sized by hand, by simulation
of the extracted netlist, since the sizer is not built yet. It meets the delay row at 8 of 9 corners,
the area row and both offset rows, and misses the energy row (see "Figures").

Circuit
-------

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - function
   * - INP, INN
     - input
     - differential input, gates of M1 and M2
   * - STR1
     - input
     - first-stage clock: gates of M3, M4 and M5
   * - STR2
     - input
     - second-stage clock: gates of M10 to M13
   * - CALP, CALN
     - input
     - calibration voltages on the gates of M1c and M2c; near ground they leave both off
   * - QP, QN
     - output
     - decision; both at VDD in reset, QN falls for INP above INN and QP for INN above INP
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
     - QN, QP
     - QP, QN
     - TIP, TIN
     - latch NMOS, fed at their sources by the first stage
   * - M8, M9
     - PMOS
     - QN, QP
     - QP, QN
     - VDD
     - latch PMOS
   * - M10, M11
     - PMOS
     - QN, QP
     - STR2
     - VDD
     - output precharge
   * - M12, M13
     - NMOS
     - TIP, TIN
     - STR2
     - VSS
     - assist pull-down that STR2 opens ("Assist pair")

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
     - M3 and M4 charge TIP and TIN to VDD, M10 and M11 charge QN and QP to VDD; M5 is off.
   * - phase 1
     - 1
     - 0
     - M5 conducts and M1, M2 discharge TIP and TIN at rates set by INP and INN. M10 and M11 are
       still on and feed current through M6 and M7 into TIP and TIN.
   * - phase 2
     - 1
     - 1
     - M10 and M11 turn off and M12, M13 pull TIP and TIN to VSS. The latch regenerates: one output
       falls to 0 V and the other stays at VDD.

INP above INN makes TIP fall faster, so M6 turns on first and pulls QN down while QP stays at VDD.
A positive input therefore gives a positive QP - QN, and every bench reads the decision in that
sense. At the end of phase 2 STR2 falls first and STR1 follows ("Clock drivers"). In the interval
between the two falls, M10 recharges the losing output through M6 into TIP, which is the origin of
the decision memory ("Decision memory").

Once a decision is made the cell draws no static current. For QN = 0 and QP = VDD (the other
decision is the mirror image), M3, M4, M10 and M11 are off, M8 (gate QP) and M7 (gate QN) are off,
and the devices that are on (M6, M9, M12, M13, M1, M2, M5) have no voltage across them. VDD reaches
only QP through M9, and QP's path to VSS runs through M7, which is off.

Devices
-------

Widths are totals over all fingers, and every length is 0.15 um. Figures at ss 1.62 V are worst delays
of the four-history delay bench on the extracted cell, from the Sizing record.

.. list-table::
   :header-rows: 1

   * - device
     - W / L / nf
     - reason
   * - M1, M2
     - 14 / 0.15 / 4
     - W*L of 2.1 um2, above the 0.9 um2 floor of the offset estimate. An even nf fills the ABBA
       rows in letters of two fingers, so the dummies sit on TAIL. 10 to 14 um took 564 ps to
       549 ps (attempts j4, k1); 20 um was slower (l2).
   * - M1c, M2c
     - 0.5 / 0.15 / 1
     - Off in every bench built so far (CALP = CALN = 0); sized with the charge pump later.
   * - M3, M4
     - 1.7 / 0.15 / 2
     - The precharge of TIP and TIN must end within the reset ("Decision memory"). 0.7 um failed
       with the same sign twice (h4), 1.4 um brought the memory back (m6), and 2.0 um was slower
       (k5).
   * - M5
     - 6.0 / 0.15 / 1
     - 4 to 6 um took 528 ps to 518 ps (k3, l1). The layout generator refuses tail fingers under
       about 2 um.
   * - M6, M7
     - 6 / 0.15 / 2
     - 3 to 5 um took 645 ps to 593 ps (h1, j1). 4 um in 1 um fingers was slower (j5).
   * - M8, M9
     - 5 / 0.15 / 2
     - With M6, M7 at 6 um and M1, M2 at 14 um, 549 ps to 528 ps (k1, k3).
   * - M10, M11
     - 2.0 / 0.15 / 2
     - 1.5 um gave no value at ss 1.62 V on the earlier layout (g1) and 1.7 um was 104 ps slower
       (m4). 2.5 um was no faster (i6), and together with M12 and M13 at 6 um on the wider latches
       of l4 it brought the memory back (l5).
   * - M12, M13
     - 4 / 0.15 / 2
     - 6 um was no faster (i5); see M10, M11 for l5.
   * - dSTR
     - 80 ps requested, no slow pair
     - The shortest line. One slow pair was 63 ps slower at ss 1.62 V (i1). The extracted dSTR is
       86.7 ps at tt ("Figures").

Assist pair
-----------

M12 and M13 connect TIP and TIN to VSS, gated by STR2. This reads Section II.B.b, which adds "an
extra pull down path to shorten the regeneration time after the regeneration process begins",
opened by STR2. The path bypasses the input pair and the tail, so once STR2 rises the latch NMOS
M6 and M7 have their sources pulled to VSS directly. Both devices are off in reset and phase 1 and
carry no current once TIP and TIN are at VSS, so they add no static current.

Section II.A also counts M12 and M13 among the "back-to-back dynamic inverters", which fits a
cross-coupled NMOS pair on QN and QP. With the cell's ports (STR2 only, no inverted STR2) such a
pair needs a tail switch, which would be an added device, and it pulls both outputs down together
before they part. A schematic trial of that reading at tt and ss 1.62 V was no faster, but it ran
with M10 and M11 too weak to clear the previous decision, so it does not settle the question.

Decision memory
---------------

The previous decision stays on TIP and TIN unless the reset clears it. In the gap between STR2's
fall and STR1's fall, M10 recharges the losing output through M6 into TIP while M5 carries almost
nothing, and M3 and M4 must then bring TIP and TIN back to VDD before STR1 rises again. A
precharge that does not finish leaves TIP and TIN unequal at the start of phase 1, and the
imbalance favours the opposite of the previous decision. With M3 and M4 at 0.7 um it outweighed
1 mV at tt and at five other corners, and at ss 1.62 V it amounted to 174 mV (attempt m02, Sizing
record, "Decision memory of m02").

A second memory has the other sign. Where QP and QN are not fully recharged, the last decision is
favoured again, so the alternating histories decide wrong. Weak output precharge (M10, M11 at 1.0
or 1.2 um, attempts q07 and r04) and wide latches with wide assist devices (s03, l5) show it.

The design point clears both with M3 and M4 at 1.7 um, M10 and M11 at 2.0 um, and a short gap
between the falls (the NOR PMOS and XI3 NMOS of "Clock drivers"). The margin is thinnest at ss
1.62 V, where 5.5 mV of imbalance remained at STR1's rise on attempt f02 and still decided right,
because M3 and M4 conduct through most of STR1's slow rise there. The delay bench therefore
measures every decision after one of the same sign and after one of the opposite sign, and any
wrong decision fails the run.

Clock drivers
-------------

Every bench drives the cell through the same transistor-level clock drivers (cell
``lus_clockgen``), supplied from their own source VCLK at the corner's VDD, so that the clock
energy is counted and the edges are real. They make STR1 and STR2 from one clock CK.

.. list-table::
   :header-rows: 1

   * - signal
     - logic
     - consequence
   * - STR1
     - CK OR STR2: a NOR of CK and STR2 (XNO), then an inverter (XI3)
     - STR1 rises with CK and falls only once STR2 is low, so the state STR1 = 0 with STR2 = 1,
       which would recharge TIP and TIN under a live latch, never occurs.
   * - STR2
     - CK AND DP: a NAND of CK and DP (XNA), then an inverter (XI2), where DP is the cell's own STR1
       net through the dSTR line
     - STR2 rises only after STR1 has risen at the cell, whatever the extracted load of either net,
       so dSTR is positive and follows the corner.

.. list-table::
   :header-rows: 1

   * - gate
     - devices, W in um (L 0.15 um)
   * - XNO (NOR)
     - NMOS on CK 1.0, NMOS on STR2 0.42, PMOS on CK 2.52 (to VCLK), PMOS on STR2 2.52 (to the output)
   * - XI3
     - NMOS 1.4, PMOS 2.4
   * - XNA (NAND)
     - NMOS on DP 1.6 (next to the output), NMOS on CK 4.0 (next to VSS), PMOS on DP 0.42, PMOS on CK 0.84
   * - XI2
     - NMOS 1.0, PMOS 3.0

CK stands for the system clock and is an ideal source, so gates on CK cost VCLK nothing and the
devices that CK drives are the wide ones. Gates on STR1, STR2 and the internal nodes cost C VDD^2
a cycle each and are kept small. The late input DP sits on the NAND's NMOS next to the output,
because the NMOS on CK has then already emptied the node between them. With the sizes of attempt
c01 this order took 16 ps off fs 1.62 V at no energy. The NOR's PMOS (2.52 um) and XI3's NMOS
(1.4 um) make STR1's fall, so they set the reset gap: a short gap leaves M10 less time to charge
TIP or TIN through M6 and M7 and gives M3 and M4 a longer reset. A still shorter gap (3.5 um and
2.0 um) was 20 ps slower at ss 1.62 V (attempt u03). XI3 and XI2 drive 20.1 fF on STR1 and
25.9 fF on STR2, the cell's gates and wiring ("Clock-energy hand check"). They were chosen at a
fan-out of about 2 to 3 on an earlier point with smaller clock loads, where drivers near fan-out 4
made dSTR 131 ps at tt and cost more delay than they saved (attempt a00).

The dSTR line is generated from the design point's dstr_ps by ``luslatch build``. It is a chain of
pairs of slow inverters (``lus_inv_slow``: NMOS 0.42 um, PMOS 0.84 um for even edges, L 0.25 um), or a 1 ohm bench
wire where no pair is asked for. The line belongs to the benches' clock drivers and to no signed-off
cell. L is 0.25 um rather than 0.5 um because the kit's pfet_01v8 at L 0.5 um has a threshold near
0.95 V, and a pair of those added 280 ps at tt, too coarse a step. The generator picks the whole
number of pairs nearest the request from two constants measured on the loads of attempt f02 with the
characterisation deck of the dSTR line (Benches, "Characterisation decks"): 80.3 ps at no pair and
97.9 ps a pair at tt, 1.8 V, 27 C.

.. list-table::
   :header-rows: 1

   * - corner
     - VDD, V
     - slow pairs
     - dSTR, ps
     - STR1's fall after STR2's, ps
   * - tt
     - 1.80
     - 0, 1, 2
     - 80.3, 181.0, 276.1
     - 102.8, 102.9, 102.9
   * - ss
     - 1.62
     - 0, 1, 2
     - 113.6, 260.3, 398.9
     - 148.7 at each
   * - ff
     - 1.98
     - 0, 1, 2
     - 64.4, 139.2, 208.9
     - 77.0, 77.1, 77.1

The table was made on attempt f02's extracted cell, with the deck that follows the header of
signoff's own run of each corner (models, ``.temp 27``, the corner's parameters) and lines of 0, 1
and 2 pairs, ``ngspice -b``, one thread, 2026-12-25. The rows with no pair agree with the delay
bench's dSTR at each corner within 0.4 ps. The committed point's extracted dSTR at every corner is
in "Figures".

Figures
-------

All figures below come from ``make test`` at commit b38a5eb on 2026-12-25, which ends with
``signoff run signoff/luslatch.toml`` on the extracted cell (``build/signoff/luslatch/spec/values.csv``
and the energy run's log), except the offset rows, which come from the run named in "Offset". They
hold for the committed design point, 27 C unless a temperature is given.

.. list-table::
   :header-rows: 1

   * - corner
     - delay, ps
     - dSTR, ps
     - STR1's fall after STR2's, ps
     - delay at -40 C, ps
     - delay at 125 C, ps
   * - tt 1.80 V
     - 285.6
     - 86.7
     - 109.3
     - 297.8
     - 284.6
   * - ss 1.62 V
     - 518.1
     - 122.8
     - 157.7
     - 733.5
     - 437.3
   * - ss 1.98 V
     - 266.5
     - 83.5
     - 109.0
     - 265.8
     - 274.6
   * - ff 1.62 V
     - 320.3
     - 95.0
     - 112.1
     - 351.7
     - 313.5
   * - ff 1.98 V
     - 198.4
     - 69.4
     - 82.0
     - 188.1
     - 216.5
   * - sf 1.62 V
     - 399.1
     - 113.8
     - 136.2
     - 504.0
     - 349.9
   * - sf 1.98 V
     - 221.4
     - 78.9
     - 96.5
     - 217.7
     - 230.2
   * - fs 1.62 V
     - 415.1
     - 101.3
     - 131.6
     - 494.9
     - 381.8
   * - fs 1.98 V
     - 235.9
     - 71.7
     - 92.9
     - 228.0
     - 250.2

.. list-table::
   :header-rows: 1

   * - row
     - figure
     - bound
     - state
   * - delay
     - 518.1 ps at ss 1.62 V; 198.4 to 415.1 ps at the other corners
     - at most 450 ps
     - missed at ss 1.62 V, pending
   * - energy
     - 657.0 fJ at tt: 428.9 fJ from VDD and 228.1 fJ from VCLK, of which 147.6 fJ charges the
       cell's STR1 and STR2 nets
     - at most 300 fJ
     - missed, pending
   * - area
     - 264.36 um2 (20.86 um x 12.67 um)
     - at most 600 um2
     - met
   * - offset_sigma
     - 6.92 mV over 40 samples at tt (see "Offset")
     - at most 15 mV
     - met
   * - offset_3sigma
     - -20.04 to 21.47 mV
     - -45 to 45 mV
     - met
   * - delay_temperature (stretch)
     - 733.5 ps at ss 1.62 V, -40 C; also over at sf and fs 1.62 V, -40 C
     - at most 450 ps
     - missed, listed as unmet
   * - clock_dstr_positive (project row)
     - 69.4 to 122.8 ps
     - at least 0 ps
     - met
   * - clock_fall_order (project row)
     - 82.0 to 157.7 ps
     - at least 0 ps
     - met

The calibration residual has no bench yet. Every corner decides all four histories with the right
sign at 27 C. The offset rows and the noise row are met (see "Offset" and "Noise").

Energy
------

The energy row and the delay row cannot be met together in this structure. The smallest drawable
sizes with minimum clock gates drew 300.2 fJ at tt (211.1 fJ from VDD, 89.2 fJ from VCLK), took
619.8 ps at tt and made no decision at ss or fs 1.62 V (attempt g01). That floor is set by full
swings every cycle: M12 and M13 pull TIP and TIN to VSS, the losing output swings fully and the
winning one dips, the 10 fF loads are fixed, and each clock net swings through two driver stages.
Near the design point every size that saves energy costs 1.5 to 2.5 ps a fJ at the worst corner.
Clock-driver sizes bought 3 to 5 ps a fJ, and the tail, the latch PMOS and the NOR output node gave
both. The record holds three rounds of attempts that miss the delay row at ss 1.62 V (Sizing
record, rows 68 to 99, 100 to 110 and 111 to 148) and the energy floor (rows 1 to 67).

On attempt m02 the energy at tt went mostly into TIP and TIN through M3 and M4 (122 fJ), the losing
output through M10 and M11 (119 fJ), the winning output's dip (57 fJ) and the STR2 and STR1 nets
(55 fJ and 30 fJ). The phase-1 current during dSTR and the reset gap cost almost nothing (Sizing
record, "Energy of m02").

Offset
------

The offset was sized by hand estimate. With A_VT of about 5 mV um for both device types, the input
pair (W*L 2.1 um2) gives sqrt(2) * 5 / sqrt(2.1) = 4.9 mV at the input. The latch NMOS (0.9 um2)
give 7.5 mV at the latch and the latch PMOS (0.75 um2) 8.2 mV, each divided by a first-stage gain of
about 1.9 measured on an earlier point: 3.9 mV and 4.3 mV at the input. The sum of squares is about
7.6 mV against the sizing target of 11.6 mV. The latch terms rest on a rough gain, and the A_beta
terms and the mismatch of M3 and M4 are not counted.

The offset bench (Benches, "offset") measured 40 mismatch samples of the extracted cell at tt with
``taskset -c 4 signoff sim signoff/luslatch.toml offset --corner tt --samples 40`` on 2026-12-25.

.. list-table::
   :header-rows: 1

   * - figure
     - value
     - bound
   * - sigma (row offset_sigma)
     - 6.92 mV
     - at most 15 mV, met
   * - mean - 3 sigma to mean + 3 sigma (row offset_3sigma)
     - -20.04 to 21.47 mV
     - -45 to 45 mV, met
   * - mean
     - 0.72 mV
     -
   * - least and greatest sample
     - -14.43 mV (sample 25) and 16.83 mV (sample 38)
     -

The hand estimate of 7.6 mV is 10 % above the measured sigma. Over 40 samples the sigma itself
carries a standard error of about 11 %, so the two agree, and the terms left out of the estimate do
not show. The mean is within one standard error (1.1 mV) of zero.

The extracted layout's systematic offset is budgeted at 0.05 mV. An earlier layout missed it by
more than 20 times, because its axis crossings broke the mirror and TIP carried 1 % more wiring
than TIN, which at a gain near 2 is about 1.5 mV at the input. The current layout holds every
differential pair's extracted wiring within 0.002 fF (Comparator layout, "Pair balance"). Without
mismatch the extracted cell reads 0.025 mV, the bench's reading for a flip between 0 and 0.05 mV
(``signoff sim signoff/luslatch.toml offset --corner tt --samples 0``, 2026-12-25), which is within
the budget at the bench's resolution. The schematic reads the same.

Noise
-----

The noise bench (Benches, "noise") measured the extracted cell at tt with
``taskset -c 2 signoff sim signoff/luslatch.toml noise --corner tt`` on 2026-12-25 (the sources of
commit 0e458d5), in 16 minutes on one core.

.. list-table::
   :header-rows: 1

   * - figure
     - value
     - bound
   * - sigma (row noise_sigma)
     - 0.290 mV, standard error 0.019 mV
     - at most 1.0 mV, met; sizing target 0.85 mV
   * - mu, the systematic offset of the fit
     - 0.020 mV, standard error about 0.02 mV
     - budgeted at 0.05 mV

The counts of positive decisions out of 117 at -1.4, -0.9, -0.5, -0.2, 0, 0.2, 0.5, 0.9 and 1.4 mV
were 0, 0, 3, 29, 59, 80, 112, 117 and 117. Only the five inner points lie on the slope, which is why
the standard error is 7 % rather than the 5 % that evenly used points would give. The fitted mu agrees
with the offset bench's reading of 0.025 mV without mismatch, whose step is 0.05 mV.

Sources that carried the whole 1 GHz density of each device, its flicker term included, gave
0.346 mV (the CI run of commit ef3a7bd, 2026-12-25). The flicker noise below 1 GHz is in neither
figure (Benches, "Noise sources").

Noise hand check
----------------

The fitted sigma is compared with a hand calculation from kT/C. Each integration node holds
2 kT/C_T raised by 2 gamma (gm/Id) dV, the factor of an integrator that discharges its node by dV,
differentially over TIP and TIN, and each latch node holds kT/C_Q, 2 kT/C_Q over QP and QN. Both are
referred to the input by the first stage's gain A1 where the latch begins to regenerate:

    sigma = sqrt(2 kT/C_T * 2 gamma (gm/Id) dV + 2 kT/C_Q) / A1

with gamma = 2/3. ``benchmarks/noise_hand.py`` takes C_T and C_Q from the AC current of sources that
hold TIP and QP at the onset point of the extracted cell, A1 and dV (VDD less the mean of TIP and
TIN) from a transient of the extracted cell at +1 mV where STR2 rises through VDD/2, and gm/Id of M1
at the evaluation point of the schematic. The ratio of fitted to hand sigma must lie within 0.6 to
1.3, the window of the clock-energy hand check. From the ratio of 0.72 found below, a sigma off by a
factor of 2 either way (a lost square root of the sources' density, for instance) falls outside, and
so does a first-stage gain off by a factor of 2.

.. list-table::
   :header-rows: 1

   * - part
     - value
   * - C_T (TIP at the onset point)
     - 25.1 fF
   * - C_Q (QP at the onset point)
     - 26.3 fF
   * - A1 at STR2's rise
     - 5.24
   * - dV at STR2's rise
     - 0.506 V
   * - gm/Id of M1 at the evaluation point
     - 18.3 /V
   * - hand sigma
     - 0.400 mV
   * - fitted sigma
     - 0.290 mV
   * - ratio
     - 0.72

These figures come from ``.venv/bin/python benchmarks/noise_hand.py --simulated-mv 0.289768`` on
2026-12-25, after the noise run above. The integration term gives 93 % of the hand variance, so the
latch nodes add little once divided by a gain of 5.

Clock-energy hand check
-----------------------

The energy bench's clock part, the energy that VCLK spends charging the cell's STR1 and STR2 nets,
is compared with C VDD^2 of the same nets in the extracted netlist. C adds up every gate on the
nets as W L Cox plus both overlaps W (CGSO + CGDO), with the oxide thickness and overlaps of the
kit's typical 1.8 V device models, and every wiring capacitor that touches the nets. The two must
agree within a ratio of 0.6 to 1.3. A factor of 2 either way, which a lost net, a doubled width, a
lost edge or VDD in place of VDD^2 would give, falls outside.

On the committed point the hand figure is 148.9 fJ (46.0 fF: STR1 20.1 fF, STR2 25.9 fF, from the
netlist of ``signoff extract signoff/luslatch.toml comparator`` at commit b38a5eb) and the bench
gives 147.6 fJ (the run of "Figures"), a ratio of 0.99.

Views
-----

``luslatch build`` makes three views from the design point. The netlist writer reads the
connection table of the package's topology and writes the schematic netlist, with drain and source
areas and perimeters estimated as the kit's xschem symbols do (0.29 um of diffusion per contacted
region). The committed ``cells/comparator.spice`` is that output, and signoff holds the two equal.
The layout generator draws the wiring from its own connection table, so that LVS compares two
descriptions written apart (Comparator layout). The third view is the dSTR line of "Clock
drivers".
