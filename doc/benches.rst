Benches
=======

Every bench is a plain ngspice deck that instantiates the top cell ``comparator_top`` by name and
takes the corner's parameters ``vdd``, ``vcm``, ``cload`` and ``fclk`` from signoff, and none sets
its own value for them. Signoff runs each deck on the extracted netlist, one thread a run, and reads
the lines it prints as ``name = number``. A measurement that cannot be made prints ``name =
failed``, never a value.

All benches share the same surroundings. The top cell holds the comparator and its clock drivers
(Comparator design, "Clock drivers"), drawn side by side and extracted as one netlist, so the
routes between them, the dSTR line and the drivers' own wiring are part of every run. The clock CK
is a pulse from 0 to VDD with 20 ps edges and a period of 1/fclk, rising half a period in, and it
is the only clock a deck drives; the energy bench alone drives CK through a bench inverter
("energy"). The clock drivers run from their own supply VCLK at VDD, and
STR1 and STR2 are ports of the top cell, so a deck reads them where they reach the comparator.
CALP and CALN are held at 0 V, so the calibration loads are off, and each output carries
``cload``. A node held at the period lets the control scripts read ``fclk``. No deck holds a device
of its own.

The project's own ngspice runs (the characterisation decks, the bench-logic tests and the
clock-energy hand check) go through the package's runner, with one folder and one thread a run. A
run in which ngspice reports an error, or which exits non-zero, raises an error and is never read
as a result.

A decision is read in the comparator's sense: QP - QN is positive for INP above INN. The outputs
rest at 0 V and the winning output rises (Comparator design, "Phases"), and every deck reads only
the sign of QP - QN with at least VDD/2 between the outputs, so a deck reads the same whichever
way the outputs rest. The counts of each deck are fixed in the deck and stated in the Budget.

delay
-----

The delay bench runs six instances of the top cell, each with its own clock drivers. Four of them
carry one history of the measured decision each: np (-1 mV, then +1 mV), pn (+1 mV, then -1 mV),
pp and nn (the same sign twice). Their inputs step during the reset half of cycle 2, a quarter
period before STR1 rises, and cycle 2 is measured. The last decision can leave an imbalance either
way (Comparator design, "Decision memory"), so the two histories of each sign are both needed.

The other two, fp (+1 mV) and fn (-1 mV), take the first decision after a settled reset. The
transient starts from the operating point with CK low, as a comparator does whose clock was stopped,
and cycle 1 of these two is measured. Each of their inputs comes from its source through 100 ohm
with 20 fF at the pin. While STR1 is low M5 is off and TAIL drifts up through the input pair in weak
inversion, so after a long reset M5 has more charge to remove before the pair integrates, and this
decision is the slowest that the clock allows.

Each delay runs from STR1 rising through VDD/2 until the outputs differ by VDD/2 in the right
sense. STR1 of instance np times the four periodic histories, because their drivers are equal and
share CK, and fp and fn are timed from their own STR1. The sign is read again at 0.975 of a period
after the measured cycle's clock edge, since a latch does not turn back once decided. The bench
prints ``delay_ps``, the slowest of the six, ``first_delay_ps``, the slower of fp and fn, and
``dstr_ps`` (STR2's rise after STR1's) and ``str_fall_order_ps`` (STR1's fall after STR2's, both
read in cycle 1 from CK's fall on, because at ss 1.62 V STR1 can fall later than a quarter period
after CK). It prints ``delay_ps = failed`` when any instance decides the wrong sign, decides after
the evaluation half-period, or when either clock figure is negative, because the bench's conditions
then do not hold (the planted fault str1_falls_first is such a case). The stand-in comparator of
``tests/test_bench_logic.py`` can slow its first decision after the operating point, and the tests
there check that the slower of the first and the periodic decisions is printed, in either order.

energy
------

The energy bench runs one instance for 10 cycles. The input alternates its sign every cycle at
1 mV, moving a quarter period into each reset half, and the energy is the charge drawn from VDD and
from VCLK over the last 8 cycles, times VDD, divided by 8. It prints ``energy_fj`` and its two
parts ``energy_vdd_fj`` and ``energy_clk_fj``.

Each of the 8 decisions is checked for its sign at the end of its evaluation half, and a single
wrong decision prints ``energy_fj = failed``. The clock-energy hand check has its own deck, because
the top cell holds no point between the drivers and the comparator where a current can be read
(Comparator design, "Clock-energy hand check").

CK comes from a bench inverter (nfet_01v8 1 um and pfet_01v8 2 um, L 0.15 um) on its own source
VCKD, whose input is the pulse inverted. An equal inverter on a source of its own drives nothing.
The bench also prints ``ck_energy_fj``: the charge from VCKD less that from the unloaded inverter's
source over the same 8 cycles, times VDD, divided by 8. That is the switching energy of the CK pin,
which by the usual convention belongs to the pin's driver and lies outside the energy row. A row of
the project's own holds it at most 22.5 fJ at tt, the CK pin's 6.86 fF of the second structure at
1.8 V (Design review table, V4 and T2). The test
``tests/test_bench_logic.py::test_ck_energy_counts_a_load_on_ck`` puts 5 fF more on the stand-in's
CK and expects 16.2 fJ more within 5 %, and
``tests/test_clock_energy.py::test_ck_pin_energy_matches_hand_calculation`` compares the figure on
the extracted top cell at tt with C VDD^2 of the CK net (the gates of MN1, MP1, MN5 and MP5 with
their overlaps, and CK's wiring capacitors) within the window of the clock-energy hand check. On
the compact top cell of commit a692959 the bench gave 21.42 fJ and the hand calculation 6.759 fF,
21.90 fJ (``signoff sim signoff/luslatch.toml energy --corner tt`` and ``handcalc.load_file`` on
``build/extracted/comparator_top.spice``, 2026-12-26). The energy row itself moved from 338.52 to
338.28 fJ when the ideal CK source gave way to the inverter, whose edges are slower.

clock_order
-----------

The clock_order bench measures the order of the clock edges at the cell's pins in cycle 2, with
the inputs 1 mV apart so that the cell decides and loads the clocks as it does in the delay bench.
It prints ``dstr_ps``, STR2's rise after STR1's at VDD/2, and ``str_fall_order_ps``, STR1's fall
after STR2's. Both are rows of the project's own configuration and must be positive at every
corner: STR2 before STR1 leaves no phase 1, and STR1 low with STR2 high would recharge TIP and TIN
under a live latch.

memory
------

The memory bench finds the flip point of the cell after a positive and after a negative decision,
without mismatch, at every corner. Two top cells run in one transient: XP decides +2 mV before
each trial and XN decides -2 mV. Each trial takes two cycles, the decision of the chosen sign and
then the trial itself, and the control script moves the inputs with ``alter`` a quarter period into
each reset half and reads the last time point at 0.975 of a period after each cycle's start, as the
offset bench does. Cycle 0 decides like a prior decision.

The first two trials lie at both ends of the range, -2 mV and +2 mV, and must decide negative and
positive with the outputs at least VDD/2 apart. Ten halvings follow for each cell on its own, so
the last step is 4 mV / 2^10 = 3.9 uV, and each flip point is the midpoint of the last step. A
trial near its flip point may not have decided by the read, at ss 1.62 V often so (QP - QN was
0.01 to 1.3 V there), and its sign then says which way the latch is leaving; the prior decisions
must decide with the chosen sign and the full swing. The bench prints ``flip_pos_mv`` (after a
positive decision), ``flip_neg_mv`` and ``memory_mv``, the first less the second, and
``memory_decisions``, always 48. It prints ``memory_mv = failed`` when a prior decision comes out
with the wrong sign or undecided, or when either end of the range does.

A positive ``memory_mv`` means the cell leans toward its previous decision: after a positive
decision a larger input is needed to decide negative. TIP and TIN left short of VDD by the reset
do that. A negative memory leans away from the previous decision, as LN and LP left short of VDD
by weak M10 and M11 do (Comparator design, "Decision memory"). The row ``memory`` of the project's
own configuration holds the figure within +-0.05 mV at every corner, the plan's budget of the
systematic offset. The offset bench's ramp cannot replace it: it reads the difference in whole
0.05 mV steps and only after negative decisions (Design review table, T3).

The tests in ``tests/test_bench_logic.py`` give the stand-in comparator a memory: it keeps its last
decision through the reset and moves its threshold by half of ``stub_memory`` toward it. The bench
must read both flip points within 5 uV and the memory within 8 uV for a memory of +0.2 and -0.2 mV
(both signs, so a swap of the two cells is caught) and 0.06 mV about an offset of -0.6 mV, read
zero without memory, read a flip point at +-1.95 mV, and fail at +-2.05 mV, with a prior decision
of the wrong sign, with the wrong sense, with an undecided prior and without ``vcm``.

sampled
-------

The sampled bench decides + + + - - + at 1 mV with each input held on 20 fF after an ideal switch
of 100 Ohm (a ngspice ``sw`` model, 1 TOhm open), as a SAR converter's sampled inputs are held.
Each source moves a quarter period into the reset half while the switch is closed. The switch
closes as CK falls and opens 250 ps before STR1 rises through VDD/2 at the cell's pins, which at the
committed point is 78 (ss 1.62 V) to 149 ps (ff 1.98 V) before CK begins to rise, where the reset
must be complete (Comparator design, "Decision memory"). The time from CK's rise to STR1's is read
in cycle 0, when the switch stays closed, and is the same in every cycle. A 100 Ohm switch on 20 fF settles in 2 ps, so the case
judges the cell and not the fixture (Design review table, T5).

The bench prints ``wrong_decisions``, the number of the six decisions that came out with the wrong
sign or with the outputs less than VDD/2 apart, and ``worst_held_mv``, the largest difference
between the held input difference and the source's at STR1's rise. The row ``sampled_input`` of
the project's own configuration holds ``wrong_decisions`` at 0 at every corner.

The lead was chosen before the sizes were searched again. On the compact top cell of commit a692959
at ss 1.62 V a lead of 100 ps decided all six right with 0.38 mV on the held inputs, 150 ps gave
three wrong with 0.79 mV, 200 ps three wrong with 1.50 mV, and 600 ps three wrong with 13.6 mV
(ngspice on the deck that ``signoff sim signoff/luslatch.toml sampled --corner ss_1v62`` wrote,
with the lead changed, 2026-12-26). Every lead from 150 ps up caught that cell's incomplete reset;
the lead of 250 ps keeps a margin over 150 ps, and a lead of 100 ps let the cell pass while its
reset was still moving the inputs. The committed point decides all six right at every corner, with at most 0.18 mV on the held
inputs, at ss 1.62 V (the signoff run of "Figures" in the Comparator design).

The tests give the stand-in a threshold of 0, +-0.9 mV (no wrong decision), +1.1 mV (the four
positive decisions wrong) and -1.1 mV (the two negative ones), an undecided output, which counts as
wrong, and a leak of 1 MOhm from INP, which only an open switch lets through: the bench must count
4 wrong decisions with 5 to 20 mV on the held inputs, and none with 1 GOhm. A deck without ``vcm``
must fail.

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

noise
-----

The noise bench runs nine instances of the cell, each with its own clock drivers, its own noise
sources and a fixed input difference: -1.4, -0.9, -0.5, -0.2, 0, 0.2, 0.5, 0.9 and 1.4 mV. After one
settling cycle every instance makes 117 decisions, 1,053 in all, in one transient. Each decision is
read at 0.975 of a period after its clock edge as the sign of QP - QN, and an output pair that
differs by less than VDD/2 there counts as undecided. The control script writes ``decisions.txt``
in the run folder, one line for each input difference with its count of positive decisions and its
count of decisions, and the bench's post command fits the counts (see "Noise fit" below). A single
undecided output replaces the table with a comment, so the fit and the row fail. The deck is written
by ``benches/noise_deck.py``, which holds the input differences and the count of decisions.

Noise sources
-------------

ngspice adds no device noise in a transient, so every device of the cell that can conduct gets a
current source in parallel with its channel, from drain to source. The source is a Gaussian
``trrandom`` stream (unit sigma, a new value every 5 ps, starting 2.5 ps late) scaled by the square
root of the device's own drain-current noise density at the present moment. That density comes from
a table of the kit's ``.noise`` for the same device (model, W, L, nf and diffusion as in the design
point), taken at 1 GHz over the device's gate-source and drain-source voltages, and for M1, M2, M6
and M7, whose sources are inner nodes, also over the source-to-body voltage. The table holds the
white part of the density, ``.noise``'s total for the device less its flicker term. The tables hold ln(S) on a grid of 50 mV in Vgs, 100 mV in Vds and 200 mV in Vsb, and
XSPICE's table2d and table3d models interpolate them. A piecewise-constant stream of sigma s and step
T has a one-sided density of 2 s^2 T below 1/T, so a stream of sigma sqrt(S / 2T) carries the table's
density. The source follows its device through every phase: it is large while the device conducts,
whether in reset, in phase 1 or in regeneration, and it falls with the device's current as the
device turns off. No phase window is used. M1c and M2c get no source, because CALP and CALN are at
0 V in every bench that includes the sources.

Flicker noise is left out, because a ``trrandom`` stream is white. At 1 GHz the flicker term is
still up to 31 % of a conducting device's density (M12 at the onset point, 21 % for M7 at the latch
point, 12 % for M5 at the evaluation point), so it is not small below that. Over a run of decisions
it acts as an offset that wanders from one decision to the next, which the noise figure of this
bench does not contain.

``luslatch noise`` (part of ``make`` and ``make test``) characterises the nine tables, one for each
mirrored pair and one for M5, and writes ``build/noise/sources.spice``, the subcircuit ``lus_noise``
with one stream, one table and one current source per device. A device drawn as nfet_01v8_lvt gets
a table of that model. Each bench instance connects the subcircuit to the comparator's inner nets
in the extracted top cell by their hierarchical names (``xdut_1.xc_tip``, ``xdut_1.xc_tin``,
``xdut_1.xc_tail``, ``xdut_1.xc_lp``, ``xdut_1.xc_ln``) and to its ports.

The sources are checked against ``.noise`` at four operating points of the cell, frozen from a
transient at dVin = 0 at tt on the schematic netlist, with every inner node and output held by a
source whose current is the node's noise:

.. list-table::
   :header-rows: 1

   * - point
     - instant
     - devices that conduct
   * - reset
     - a tenth of a period before STR1 rises
     - M3, M4 (TIP and TIN at VDD), M10, M11
   * - evaluation
     - the peak of the tail current
     - M1, M2, M5, M10, M11
   * - onset
     - M6 carries 2 % of the tail's peak current (STR2 is then about half-way up)
     - M1, M2, M5, M6, M7, M10, M11, M12, M13
   * - latch
     - 0.15 of a period after STR2 rises, TIP = TIN, LP = LN and QP = QN averaged to the metastable
       point
     - M1, M2, M5, M6 to M9, M12, M13, and the inverters M14 to M17 at their switching point

At each point the test compares, for each held node, the sum of the densities that the sources'
tables give with ``.noise``'s density at that node, and for each device that carries at least 5 %
of its drain node's density, the device's own figure. Every comparison must lie within 10 %. A
transient of the frozen latch point, 12,000 steps long, then checks the streams themselves: the
variance of each held node's current, sampled mid-step, times 2T must match the tables' density
within 10 % (about 8 standard errors of the estimate). The tests also plant a stream of twice the
amplitude, a table of M5 raised by 22 %, and a missing table, each of which must be caught.

On 2026-12-25 (the functions of ``tests/test_noise_sources.py`` run by hand on the committed point,
LVT input pair and latch included) all 65 comparisons lay within 4.2 %. The worst was M7 at the onset
point, whose table gave 0.959 of ``.noise``'s 4.75e-24 A^2/Hz, and the worst of each other point was
1.005 (M1 at reset), 0.985 (M1 at evaluation) and 0.972 (M7 at the latch point). The streams at the
latch point gave 0.991 (TIN) to 1.017 (QN) of their tables. At the onset point the LVT latch NMOS
already carry 2 % of the tail's peak current while STR2 is still at -0.1 V, with TIP and TIN at
0.96 V and LP and LN at 1.73 V, which is the case of review row R3.

Noise fit
---------

The noise bench writes its decisions to ``decisions.txt`` in its run folder, and its post command
``.venv/bin/python -m luslatch.noisefit`` turns them into the noise figures. Each line of the file
holds dVin in mV, the number of positive decisions (QP - QN > 0) and the number of decisions made at
that dVin, separated by white space. Lines starting with ``#`` and blank lines are skipped. A path
given on the command line is read in place of the run folder's file, which is how the tests and a
hand run use it.

The probability of a positive decision is fitted to the Gaussian CDF Phi((dVin - mu) / sigma) by
maximum likelihood on the binomial counts. SciPy's BFGS minimises the negative log-likelihood with
its analytic gradient over mu and log sigma, so that sigma stays positive. It starts from a weighted
straight line through the probits of the points that hold decisions of both signs, and it takes 4 to
8 iterations on counts drawn like the bench's. The standard error of sigma is taken from the
expected Fisher information at the fitted point. The post prints the figures below.

.. list-table::
   :header-rows: 1

   * - figure
     - meaning
   * - ``sigma_mv``
     - input-referred noise sigma in mV, the figure of the row noise_sigma
   * - ``mu_mv``
     - the systematic offset in mV, positive when INP must sit above INN for half of the decisions
       to be positive
   * - ``sigma_error_mv``
     - standard error of sigma in mV
   * - ``noise_decisions``
     - number of decisions in the table

A fit is used only within the limits below. Each is a named constant of the module.

.. list-table::
   :header-rows: 1

   * - limit
     - value
     - reason
   * - points
     - at least 5 (``MIN_POINTS``)
     - A two-parameter curve can be made to pass through any two points, and five leave three over,
       so that one stray count cannot set sigma alone.
   * - decisions
     - at least 400 (``MIN_DECISIONS``)
     - The standard error of sigma is about 2 sigma / sqrt(N) for points spread over about two
       sigma either side, so 400 decisions hold it near 10 %, and a sigma of 0.7 mV still lies three
       standard errors below the 1.0 mV limit.
   * - points with decisions of both signs
     - at least 2 (``MIN_SPLIT_POINTS``)
     - With a single such point the likelihood keeps rising as sigma shrinks toward zero, so sigma
       has no maximum.
   * - sigma
     - at most 0.5 of the span of dVin (``MAX_SIGMA_OVER_SPAN``)
     - Past half the span the outermost points lie within one sigma of the centre, where the CDF is
       nearly straight, so sigma would rest on tails that no point reaches.
   * - mu
     - between the lowest and the highest dVin
     - An offset outside the points is extrapolated.
   * - optimiser
     - at most 200 iterations (``MAX_ITERATIONS``), gradient below 1e-8 per decision
     - A fit that has not converged gives no figure.

For the bench's points from -1.4 to +1.4 mV the sigma limit is 1.4 mV, above the 1.0 mV of the
row, so a sigma that misses the row is still printed and fails in signoff as a figure.

The post exits with status 2 and a message on stderr, and prints no figure, when the file is missing
or holds no counts, and when a line has other than three fields, a field that is not a finite
number, a count that is not a whole number or is negative, more positive decisions than decisions,
or no decisions at all. Two lines at the same dVin fail too. Counts in exponent form, as ngspice
prints them, are read when they are whole. A table that passes these checks but misses a limit
fails in the same way, as does a fit that did not converge or whose Fisher information is singular.
Counts of the wrong sense drive sigma far past the span and fail with it. Signoff then fails the
row, as it does any check that cannot run.

Note that the standard error assumes independent decisions. Memory from one decision to the next
(Comparator design, "Decision memory") would make the counts spread more than binomial counts do,
and the printed error would then be too small. The fit does not test how well the counts follow
the Gaussian curve.

The tests in ``tests/test_noisefit.py`` read tables from ``tests/cases/noise_counts_*.txt``. For
every limit one table lies just inside and one just past it, made from expected counts of a known
curve (sigma at 0.49 and 0.51 of the span, mu 0.05 mV inside and outside the highest point, and so
on). A table in reverse line order fits exactly as the original, and the same table mirrored about
0 mV gives the same sigma and mu of opposite sign. Each kind of garbled line, an empty table, a
table of comments only, a table of the wrong sense and an optimiser stopped after one iteration
must fail. Counts drawn with numpy's generator at seed 7 (117 decisions at each of 9 points, sigma
0.7 mV, mu 0.1 mV) must give both values within three of their standard errors and within 10 %
(of sigma for mu). Over 50 such draws (seeds 100 to 149) the spread of sigma must lie within a
factor 1.5 of the mean printed error. The module also runs as a subprocess on a table, on a run
folder given by ``SIGNOFF_DIR``, and on a run folder without counts, which must fail without a
figure.

On 2026-12-25 ``.venv/bin/python -m luslatch.noisefit tests/cases/noise_counts_drawn.txt``, the
table of the draw at seed 7, printed sigma_mv = 0.737851, mu_mv = 0.101997, sigma_error_mv =
0.0385567 and noise_decisions = 1053. The standard error of mu from the same fit is 0.034 mV. The 50
draws of the test, fitted in a Python session the same day, spread sigma by 0.039 mV against a mean
printed error of 0.037 mV.

Stand-in comparator
-------------------

The benches' own measurement logic is tested on a stand-in comparator, a test input built from
behavioural sources. It sits in a stand-in top cell beside the clock drivers' schematic, so the
benches drive it as they drive the extracted top cell, and the inner nets that the noise bench
reaches by name are tied down there. It decides by the sign of INP - INN against a threshold and
switches one output a set time after STR1 rises through VDD/2, with no memory from one cycle to the
next. Every bench test sets all of its parameters.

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
     - 0: both outputs rest at VDD and the losing one falls, as in the first structure. 1: both rest
       at 0 V and the winning one rises, as the comparator's outputs do.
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

The noise bench runs on nine stand-ins with a sources subcircuit that only ties the inner nets to
VSS through 1 Gohm, because a stand-in has no TIP, TIN or TAIL. With 0.5 mV of input noise about an
offset of +0.3 mV the fit of its counts must give sigma within 20 % of 0.5 mV (about three standard
errors) and mu within 0.15 mV of +0.3 mV, which a swapped sense or sign would miss. The same stand-in
with outputs resting at 0 V must write exactly the same counts, a wrong sense must leave the fit
without a figure, and an output still undecided at the reading must fail the run.
