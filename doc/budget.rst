Budget
======

The counts of each bench (runs, transients, cycles and decisions) are fixed in its deck, and they are
written in this document before the bench is written. A bench that is not built yet has its planned
counts here. Times are measured on signoff's extracted netlists (pex, parasitics
"c"), and each names the run that made it.

Counts of each bench
--------------------

.. list-table::
   :header-rows: 1

   * - bench
     - deck
     - runs per whole signoff run
     - transients a run
     - cycles of 1/fclk a run
     - decisions measured a run
   * - delay
     - benches/delay.sp
     - 27: 9 corners at 27 C (row delay) and 18 at -40 C and 125 C (stretch row delay_temperature)
     - 1
     - 2.25, six top cells
     - 6: +1 mV and -1 mV, each after a decision of the same and of the opposite sign, and the first
       decision after the operating point at +1 mV and -1 mV
   * - energy
     - benches/energy.sp
     - 1 (tt)
     - 1
     - 10, with CK from a bench inverter and an equal unloaded inverter beside it
     - 8 (alternating sign, after 2 cycles of settling)
   * - clock_order
     - benches/clock_order.sp
     - 9 (every corner at 27 C)
     - 1
     - 2
     - none, the clock edges only
   * - offset
     - benches/offset.sp
     - 40 (tt, one mismatch sample each)
     - 1, paused twice a cycle to read the decision and move the inputs
     - at most 23: 1 settling cycle and at most 22 decisions
     - at most 22: 10 coarse (both ends of +-51.2 mV, then 8 halvings to a 0.4 mV step) and at
       most 12 on a ramp of 0.05 mV steps over the last coarse step and 4 steps past it
   * - memory
     - benches/memory.sp
     - 9 (every corner at 27 C, no mismatch)
     - 1, paused twice a cycle to read the decisions and move the inputs
     - 25, two top cells: 1 settling cycle and 12 trials of two cycles each
     - 48: in each cell 12 prior decisions at +2 mV (XP) or -2 mV (XN) and 12 trials (both ends of
       +-2 mV, then 10 halvings to a 3.9 uV step)
   * - sampled
     - benches/sampled.sp
     - 9 (every corner at 27 C)
     - 1
     - 7: 1 cycle that reads the time from CK to STR1, then 6 decisions
     - 6 (+ + + - - + at 1 mV, each input held on 20 fF)
   * - calibration (not built)
     -
     - 40 (tt, one mismatch sample each)
     - 1
     - at most 70 calibration cycles, then the offset search
     - planned
   * - noise
     - benches/noise.sp (written by benches/noise_deck.py)
     - 1 (tt, no mismatch)
     - 1
     - 119.25, nine top cells, each with its noise sources
     - 1,053: 117 at each of 9 input differences, after 1 settling cycle

The offset bench was first written with its ramp ending at the high end of the last coarse step, at
most 18 decisions. Its first 40-sample run found no flip on the ramp at sample 38, because the last
decision moves the threshold by part of a step (Benches, "offset"), so the ramp gained 4 steps and
the counts above.

Measured time of each stage
---------------------------

The stage times were measured by ``taskset -c 0-3 .venv/bin/python benchmarks/budget.py`` on
2026-12-25, on 4 cores of this machine, on the extracted netlist of the committed point l1 (264.4 um2,
mirror-exact layout). Each ``signoff sim`` ran on one core (taskset -c 0). A delay run at a corner
holds three ngspice runs (27 C, -40 C and 125 C), each of four instances then and of six since the
first-decision case (Benches, "delay"). The clock_order bench has no
row of the specification, so the script does not time it alone. It runs inside the whole signoff run.

.. list-table::
   :header-rows: 1

   * - stage
     - seconds
   * - build (netlist, dSTR line, layout)
     - 0.2
   * - signoff extract comparator
     - 1.1
   * - signoff run --only drc
     - 3.9
   * - signoff run --only lvs
     - 1.4
   * - signoff run --only pex
     - 1.6
   * - signoff sim delay --corner tt (one core)
     - 19.1
   * - signoff sim delay --corner ss_1v62 (one core)
     - 18.8
   * - signoff sim delay --corner ss_1v98 (one core)
     - 18.2
   * - signoff sim delay --corner ff_1v62 (one core)
     - 18.5
   * - signoff sim delay --corner ff_1v98 (one core)
     - 19.3
   * - signoff sim delay --corner sf_1v62 (one core)
     - 19.3
   * - signoff sim delay --corner sf_1v98 (one core)
     - 17.8
   * - signoff sim delay --corner fs_1v62 (one core)
     - 18.4
   * - signoff sim delay --corner fs_1v98 (one core)
     - 17.0
   * - signoff sim energy --corner tt (one core)
     - 5.9
   * - unit tests (pytest)
     - 47.4
   * - signoff run whole (4 cores)
     - 56.4

The whole CI was timed on 2 cores.

.. list-table::
   :header-rows: 1

   * - stage
     - seconds
     - how it was measured
   * - whole CI on 2 cores: install of .venv from PyPI with an empty HOME, build, extract, unit tests,
       signoff run with both faults
     - 176
     - ``taskset -c 6,7 bash .ci/run`` on a clean clone of main at commit 40a1765, with an empty HOME,
       2026-12-25. It ended SIGNOFF OPEN with exit 0.
   * - the same, after the documents moved to doc/
     - 160
     - ``taskset -c 6,7 bash .ci/run`` on a clean clone of main at commit 6611e01, with an empty HOME,
       2026-12-25: 63 passed and 3 expected failures, every figure equal to that of b38a5eb, SIGNOFF
       OPEN with exit 0.
   * - the same, with the offset and noise benches
     - 1,534
     - ``taskset -c 6,7 bash .ci/run`` on a clean clone of branch issue7-noise at commit ef3a7bd,
       with an empty HOME, 2026-12-25: unit tests 463 s (157 passed, 1 expected failure), signoff's
       spec check 989 s, faults 15 s, SIGNOFF OPEN with exit 0
   * - the same, with the noise sources' white part
     - 1,390
     - ``taskset -c 6,7 bash .ci/run`` on a clean clone of main at commit 4828c2f, with an empty
       HOME, 2026-12-25: unit tests 437 s (158 passed, 1 expected failure), spec check 864 s,
       faults 14 s, noise_sigma 0.289768 mV as in the ``signoff sim`` run, SIGNOFF OPEN with exit 0
   * - the same, with the second structure in the extracted top cell
     - 1,515
     - ``taskset -c 6,7 bash .ci/run`` on a clean clone of main at commit 7e5d6db, with an empty
       HOME, 2026-12-25: unit tests 445 s (251 passed, 1 expected failure), spec check 990 s, faults
       14 s, energy 342.4083 fJ and the other figures as in the run of 2f347ad, SIGNOFF OPEN with exit 0
   * - the same, with the compact top cell and the fault m1_half_width on the offset rows
     - 2,205
     - ``taskset -c 6,7 .ci/run`` on a clean clone of main at commit a692959, with an empty HOME,
       2026-12-26, while sizing runs held the machine's other six cores: unit tests 408 s (269
       passed, 1 expected failure), spec check 1,668 s, faults 72 s, energy 338.5214 fJ, SIGNOFF OPEN
       with exit 0
   * - the same, with the repairs of the second structure (memory and sampled benches), unit tests
       before the signoff run
     - 4,329
     - ``taskset -c 6,7 .ci/run`` on a clean clone of main at commit 53d9c1e, with an empty HOME,
       2026-12-26, while a signoff run, a unit-test run and scratch noise decks held up to four other
       cores: unit tests 1,080 s (318 passed, 1 expected failure), spec check 3,001 s, in which the
       noise bench took about 50 minutes from the start and the other benches 22 minutes on the
       other core, faults 127 s, energy 318.6532 fJ, SIGNOFF OPEN with exit 0. Over the 60-minute
       bound, so ``make test`` now runs the unit tests beside the signoff run (below).
   * - the same, with the unit tests beside the signoff run at nice 19
     - stopped after about 2,900
     - ``taskset -c 6,7 .ci/run`` on a clean clone of main at commit f236ae3, with an empty HOME,
       2026-12-26, on an otherwise idle machine: the noise bench ran on one core from the start and
       took about 45 minutes, and the other benches took about 29 minutes on the other core. The
       unit tests, starved by the benches, took 2,270 s, and one stub deck of
       ``tests/test_bench_logic.py::test_delay_is_the_slower_decision_in_either_order`` passed its
       10-minute time-out without running, so the unit tests failed. The run was stopped in the
       faults stage, and the unit tests went back to the same priority as the benches.
   * - the same, with the unit tests beside the signoff run at the same priority
     - 2,361
     - ``taskset -c 6,7 .ci/run`` on a clean clone of main at commit b5b9a2f, with an empty HOME,
       2026-12-26, on an otherwise idle machine: unit tests 1,857 s beside the signoff run (318
       passed, 1 expected failure), spec check 2,152 s, in which the noise bench took 35.8 minutes
       on one core from the start, faults 88 s, every figure equal to that of 53d9c1e, SIGNOFF OPEN
       with exit 0

The offset bench and its tests were timed on one core each on 2026-12-25, on the extracted netlist of
l1 and with the deck of commit b667828.

.. list-table::
   :header-rows: 1

   * - stage
     - seconds
     - how it was measured
   * - signoff sim offset, 40 mismatch samples at tt (one core)
     - 354.2, or 8.9 a sample
     - ``taskset -c 4 signoff sim signoff/luslatch.toml offset --corner tt --samples 40``
   * - signoff sim offset at tt without mismatch (one core)
     - 8.7
     - ``taskset -c 4 signoff sim signoff/luslatch.toml offset --corner tt --samples 0``
   * - signoff run --only faults (one core), three faults
     - 566.6
     - ``taskset -c 4 signoff run signoff/luslatch.toml --only faults -v``: 3 of 3 caught. The clean
       copy ran every row of the specification, the offset bench's 40 samples among them.
   * - unit tests (pytest, one core)
     - 221.4
     - ``taskset -c 5 .venv/bin/python -m pytest -q``: 83 passed and 3 expected failures. The
       stand-in runs of the offset bench and the fixed-input halving take most of the growth
       from 47.4 s.

A faults-only run repeats every row of the specification on a clean copy, so the offset bench ran
there as well. A whole run reuses the spec check's own results for the clean side. The fault
m1_half_width builds its patched copy and runs the offset row alone, so the offset bench's 40
samples run twice in CI, once on the committed point and once on the halved M1; the three faults
took 72 s of the whole run of a692959.

The noise bench and its parts were timed on one core each on 2026-12-25, on the extracted netlist of
l1.

.. list-table::
   :header-rows: 1

   * - stage
     - seconds
     - how it was measured
   * - luslatch noise: seven tables of 1,225 to 14,700 ``.noise`` points and the sources
     - 46
     - ``make noise`` (``luslatch noise``), taskset -c 2
   * - signoff sim noise at tt (one core): nine instances, 119.25 cycles
     - 975, or 0.91 s an instance-cycle
     - ``taskset -c 2 signoff sim signoff/luslatch.toml noise --corner tt``, from the deck's start to
       the end of its log (the sources of commit 0e458d5; 981 s with those of ef3a7bd)
   * - the same deck without the noise sources, 3.25 cycles
     - 6.5, against 38.5 with them
     - ngspice on the deck that signoff wrote, cut to 3.25 cycles, taskset -c 3
   * - static check and stand-in tests of the noise bench (pytest, one core)
     - about 110 and 175
     - ``.venv/bin/python -m pytest -q tests/test_noise_sources.py`` and ``-k noise
       tests/test_bench_logic.py``, taskset -c 3

The noise sources cost most of the noise bench's time. Every ``trrandom`` stream steps every 5 ps, and
each step is a breakpoint at which ngspice restarts its integration, so the deck runs about six times
slower than without them. A 10 ps step ran 28 s against 38.5 s on the cut deck, and was not taken,
because the density of a 10 ps stream falls 3 % by 10 GHz and 12 % by 20 GHz, inside the latch's
bandwidth, where a 5 ps stream loses 3 % by 20 GHz.

The second structure's first whole run was timed on 2026-12-25 by ``taskset -c 0,4,5,6,7 signoff run
signoff/luslatch.toml`` at commit 2f347ad: the spec check took 1,138 s on 5 cores, the faults 15 s.
The benches now instantiate the extracted top cell, whose clock drivers were transistor-level in the
decks before, so an instance-cycle holds the same devices as before, and the counts did not change.
Its noise bench (nine top cells, LVT tables for M1, M2, M6 and M7) set the length of the run, as
before. ``luslatch noise`` now characterises nine tables, M14 and M15 added.

The benches of the repairs of the second structure were timed on 2026-12-26 on the extracted top
cell of the committed point (commit 53d9c1e), each by ``taskset -c 3 signoff sim
signoff/luslatch.toml BENCH --corner CORNER`` on a core of its own, from the command's start to its
end, while CI ran on two other cores.

.. list-table::
   :header-rows: 1

   * - stage
     - seconds
   * - signoff sim memory --corner tt: two top cells, 25 cycles, 48 decisions
     - 38.5
   * - signoff sim memory --corner ss_1v62
     - 44.5
   * - signoff sim sampled --corner ss_1v62: 7 cycles, 6 decisions
     - 7.6
   * - signoff sim energy --corner tt: 10 cycles with the CK inverters
     - 12.3

The memory bench adds about 9 x 41 = 370 s of one core to a whole run and the sampled bench about
70 s, together about 3.7 minutes on 2 cores, which run beside the noise bench.

Projection
----------

The projection below answers finding B1 of the design review (Design review table) until the offset
and calibration benches run. It is built from the measured times above and the planned counts of
"Counts of each bench".

.. list-table::
   :header-rows: 1

   * - figure
     - value
     - source
   * - one ngspice run of the delay deck (2.25 cycles, six instances), one core
     - about 11.8 s
     - 35.4 s for the three runs of ``taskset -c 5 signoff sim signoff/luslatch.toml delay --corner
       tt -j 1`` on the build of commit 6ae125c (2026-12-26); with four instances the three runs took
       18.5 s
   * - one ngspice run of the energy deck (10 cycles, one instance), one core
     - 5.9 s
     - ``signoff sim energy --corner tt``
   * - cost of one cycle of one extracted instance, one core
     - about 0.4 s
     - the energy deck, less about 2 s of model loading, over 10 cycles
   * - offset bench, measured: 40 samples of 11 to 19 decisions
     - 354 s of one core, about 180 s on 2 cores
     - ``signoff sim offset --corner tt --samples 40`` above, against 400 s projected
   * - calibration bench, projected: 40 samples of at most 70 calibration cycles and the offset search
     - about 40 x (90 x 0.4 s + 2 s) = 1,520 s of one core, 760 s on 2 cores
     - planned counts
   * - noise bench, measured: 1,053 decisions
     - 981 s of one core, in one run, while the other core runs every other bench
     - ``signoff sim noise --corner tt`` above, against 420 s projected from the cost of a cycle
       without noise sources
   * - whole CI with the offset and noise benches, measured on 2 cores
     - 23.2 minutes: about 1.5 to install and build, 7.3 of unit tests on one core, 14.4 of the spec
       check, in which the noise bench's 14 to 16 minutes on one core hold the other core's benches
     - the CI run of 4828c2f above
   * - whole CI with the second structure, measured on 2 cores
     - 25.3 minutes: 7.4 of unit tests on one core and 16.5 of the spec check, the rest install, build
       and extraction
     - the CI run of 7e5d6db above
   * - whole CI with the compact top cell, measured on 2 cores
     - 36.8 minutes: 6.8 of unit tests and 27.8 of the spec check, in which the noise bench set the
       length; the machine's other cores were busy, so this is an upper figure
     - the CI run of a692959 above
   * - whole CI with the repairs of the second structure, measured on 2 cores
     - 39.4 minutes: the noise bench's 35.8 minutes on one core set the length, while the unit tests
       (about 18 minutes of a core) and the other benches (about 22) shared the other core
     - the CI run of b5b9a2f above; run one after the other, as at 53d9c1e, they took 72 minutes
       on a loaded machine
   * - whole CI with the LVT tail and the delay bench's six instances, measured on 2 cores
     - 38.6 minutes: the spec check took 35.4 minutes beside the unit tests' 34.0, and the planted
       faults 1.8
     - ``taskset -c 6,7 .ci/run`` on a clean clone of main at commit adeb63a with an empty HOME and
       the shared folder beside it, 2026-12-26: 324 passed and 1 listed miss, SIGNOFF OPEN with exit
       0, every figure equal to that of the CI run of 6ae125c
   * - whole CI with the calibration bench, projected on 2 cores
     - about 39.4 + 760 / 60 = 52 minutes if the calibration bench's 1,520 s of one core fall
       after the noise bench ends, less where they share the second core beside it
     - Under the 60-minute bound, but the second core already carries about 40 minutes beside the
       noise bench, so the calibration bench must be counted against it before it is written.
