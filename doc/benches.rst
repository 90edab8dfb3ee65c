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
behavioural sources. It decides by the sign of INP - INN and switches the losing output to 0 V a set
time after STR1 rises through VDD/2, with no memory from one cycle to the next. Its parameters set
the delay of a positive and of a negative decision and the sense (1 right, -1 wrong). The tests
check that the delay bench reports the slower of two unequal delays in either order, fails a wrong
sense and a decision past the evaluation half-period, measures one just inside it, and that the
energy bench fails when its decisions have the wrong sense.
