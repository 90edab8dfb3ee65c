Benches
=======

Every bench is a plain ngspice deck that instantiates the cell ``comparator`` by name and takes the
corner's parameters ``vdd``, ``vcm``, ``cload`` and ``fclk`` from signoff, and none sets its own value
for them. Signoff runs each deck on the extracted netlist, one thread a run, and reads the lines it
prints as ``name = number``. A measurement that cannot be made prints ``name = failed``, never a
value.

All benches share the same surroundings. The clock CK is a pulse from 0 to VDD with 20 ps edges and
a period of 1/fclk, rising half a period in. STR1 and STR2 reach the cell from the transistor-level
clock drivers (Comparator design, "Clock drivers") on their own supply VCLK at VDD, together with
the dSTR line that ``luslatch build`` writes. CALP and CALN are held at 0 V, so the calibration
loads are off, and each output carries ``cload``. A node held at the period lets the control
scripts read ``fclk``. The clock drivers are transistor-level devices of the benches and are not
laid out yet, which signoff notes for every deck.

The project's own ngspice runs (the characterisation decks, the bench-logic tests and the
clock-energy hand check) go through the package's runner, with one folder and one thread a run. A
run in which ngspice reports an error, or which exits non-zero, raises an error and is never read
as a result.

A decision is read in the comparator's sense: QP - QN is positive for INP above INN. The counts of
each deck are fixed in the deck and stated in the Budget.

delay
-----

The delay bench runs four instances of the cell, each with its own clock drivers and one history
of the measured decision: np (-1 mV, then +1 mV), pn (+1 mV, then -1 mV), pp and nn (the same sign
twice). The inputs step during the reset half of cycle 2, a quarter period before STR1 rises, and
cycle 2 is measured. The last decision can leave an imbalance either way (Comparator design,
"Decision memory"), so the two histories of each sign are both needed.

Each delay runs from STR1 rising through VDD/2 until the outputs differ by VDD/2 in the right
sense. STR1 of instance np times all four, because the four drivers are equal and share CK. The
sign is read again at 0.975 of a period after cycle 2's clock edge, since a latch does not turn
back once decided. The bench prints ``delay_ps``, the slowest of the four, together with
``dstr_ps`` (STR2's rise after STR1's) and ``str_fall_order_ps`` (STR1's fall after STR2's). It
prints ``delay_ps = failed`` when any history decides the wrong sign, decides after the evaluation
half-period, or when either clock figure is negative, because the bench's conditions then do not
hold (the planted fault str1_falls_first is such a case).

energy
------

The energy bench runs one instance for 10 cycles. The input alternates its sign every cycle at
1 mV, moving a quarter period into each reset half, and the energy is the charge drawn from VDD and
from VCLK over the last 8 cycles, times VDD, divided by 8. It prints ``energy_fj`` and its two
parts ``energy_vdd_fj`` and ``energy_clk_fj``.

Two 0 V sources between the clock drivers and the cell measure the charge into the cell's STR1 and
STR2 nets on their rising edges only. Times VDD, it gives ``energy_str_load_fj``, the figure of the
clock-energy hand check (Comparator design, "Clock-energy hand check"). Each of the 8 decisions is
checked for its sign at the end of its evaluation half, and a single wrong decision prints
``energy_fj = failed``.

clock_order
-----------

The clock_order bench measures the order of the clock edges at the cell's pins in cycle 2, with
the inputs 1 mV apart so that the cell decides and loads the clocks as it does in the delay bench.
It prints ``dstr_ps``, STR2's rise after STR1's at VDD/2, and ``str_fall_order_ps``, STR1's fall
after STR2's. Both are rows of the project's own configuration and must be positive at every
corner: STR2 before STR1 leaves no phase 1, and STR1 low with STR2 high would recharge TIP and TIN
under a live latch.

offset
------

The offset bench finds the input difference at which one instance's decision flips, for one
mismatch sample a run, in one transient with no reset and no noise source. The control script
pauses the transient twice a cycle with ``stop when time > T`` and ``resume``. A quarter period
into each reset half it moves the inputs with ``alter`` to vcm + d/2 and vcm - d/2, and at 0.975 of
a period after the start of the cycle, just before CK falls, it reads the last time point. The
decision is the sign of QP - QN, and a cycle whose outputs differ by less than VDD/2 is undecided.
Only the sign is read, so a cell whose outputs rest at 0 V reads the same.

Cycle 0 settles at d = -51.2 mV and is not read. The first two decisions are at both ends of the
range, -51.2 mV and +51.2 mV, and must come out negative and positive. Eight halvings then leave a
coarse step of 0.4 mV whose low end decided negative and whose high end decided positive. A ramp
then raises d from the low end in steps of 0.05 mV, an eighth of the coarse step, until the first
positive decision. The bench prints ``offset_mv``, the midpoint between that point and the one below
it, so the reading lies on an odd multiple of 0.025 mV. A positive ``offset_mv`` means INP must sit
above INN for the decision to flip. The ramp approaches from below, so the figure is the threshold
after negative decisions.

The ramp may run 4 steps past the high end of the coarse step, because the last decision moves the
threshold by part of a step. On the schematic at tt, d = 0 decided positive after a positive
decision and negative after negative ones, and sample 38 of the 40-sample run did the same at
16.8 mV. Both ended the ramp without a flip before this margin was added.

The bench prints ``offset_mv = failed`` when the low end decides positive or the high end negative
(no flip inside the range, or the wrong sense), when any cycle is undecided, or when the ramp ends
without a positive decision. It also prints ``offset_decisions``, the number of decisions read: at
most 10 coarse and 12 on the ramp, in at most 23 cycles. The 40-sample run used 11 to 19.

Offset cross-checks
-------------------

A Vth higher by dV on M1 acts, for DC, as M1's gate seeing V(INP) - dV, so the input-referred offset
must rise by exactly dV. The unit test ``tests/test_offset_check.py`` runs the offset bench on the
schematic netlist at tt without mismatch, once as committed and once from a copy of the netlist text
in which M1's gate is fed through a source of -10 mV. The difference must be +10 mV within 10 %,
which a lost factor of 2 or a swapped sign would miss. The run of
``.venv/bin/python -m pytest -q tests/test_offset_check.py`` on 2026-12-25 read 0.025 mV and
10.025 mV, a difference of 10.000 mV.

The search itself was checked against separate fixed-input runs by ``benchmarks/offset_fixed_inputs.py``.
It takes the deck that signoff wrote for one sample, so the seed and the mismatch draws are the same,
and halves over +-51.2 mV with one run for each point, 11 halvings to a 0.05 mV step. Each run holds
its input for 4 cycles and reads the last 3, which must agree. Every run also prints the threshold
of each of the cell's 39 extracted devices at one operating point with both inputs at vcm, and the
script fails unless these equal the bench run's. The table gives the two samples run on 2026-12-25
(``.venv/bin/python -m benchmarks.offset_fixed_inputs
build/signoff/luslatch.sim.offset/spec/offset/tt_sample_N WORK`` after the 40-sample run of
"Budget"). The thresholds of all 39 devices were equal to the last digit between the bench run and
every fixed-input run of a sample, and differ between the two samples (one finger of M2 at 0.8164 V
in sample 38 and 0.8188 V in sample 25).

.. list-table::
   :header-rows: 1

   * - sample
     - bench (ramp)
     - fixed-input halving
   * - 38
     - 16.825 mV
     - 16.825 mV (between 16.800 and 16.850 mV)
   * - 25
     - -14.425 mV
     - -14.425 mV (between -14.450 and -14.400 mV)

A fixed-input run repeats the sign of its own point, while the ramp follows negative decisions, so
the agreement also bounds the memory of the last decision below one 0.05 mV step at these two
samples.

Characterisation decks
----------------------

The characterisation deck of the dSTR line measures dSTR and the order of the falling edges as the
clock_order bench does, with +1 mV held every cycle, so that cycle 2 repeats cycle 1's sign. It
also prints ``repeat_sign_right``, which is 0 when the last decision outweighs 1 mV. The caller
supplies the models, the corner's parameters and the cell, as signoff does for the sign-off
benches. It made the dSTR table of the clock drivers and the memory table of m02 (Sizing record,
"Decision memory of m02").

Stand-in comparator
-------------------

The benches' own measurement logic is tested on a stand-in comparator, a test input built from
behavioural sources. It decides by the sign of INP - INN against a threshold and switches one output
a set time after STR1 rises through VDD/2, with no memory from one cycle to the next. Every bench
test sets all of its parameters.

.. list-table::
   :header-rows: 1

   * - parameter
     - meaning
     - value unless a test sets another
   * - stub_tdp, stub_tdn
     - delay of a positive and of a negative decision after STR1 rises
     - set by each test
   * - stub_sense
     - 1 decides in the comparator's sense, -1 in the wrong one
     - 1
   * - stub_offset
     - threshold in volts: the decision is positive for INP - INN above it
     - 0
   * - stub_rest
     - 0: both outputs rest at VDD and the losing one falls. 1: both rest at 0 V and the winning one
       rises, as in the later structure.
     - 0
   * - stub_noise
     - sigma in volts of a Gaussian term added to INP - INN, one value a cycle (``trrandom``), drawn
       with the deck's seed
     - 0

The noise term changes 0.1 of a period into each reset half, away from the quarter period at which
the benches move their inputs. A source breakpoint on a time point at which a transient was paused
and resumed stopped the run with "timestep too small".

The tests check that the delay bench reports the slower of two unequal delays in either order,
fails a wrong sense and a decision past the evaluation half-period, and measures one just inside it.
The energy bench must fail when its decisions have the wrong sense. The offset bench must read
stand-in offsets of +7.3, -7.3 and -2.13 mV within 0.1 mV, measure +50 and -50 mV and fail at +55
and -55 mV, and fail a wrong sense, an undecided cycle and a deck without ``vcm``. The delay, energy
and offset benches must give the same figures with ``stub_rest`` at 0 and at 1. With ``stub_noise``
at 10 mV the energy bench's 1 mV decisions come out wrong and it fails, where 0.01 mV leaves all 8
right.
