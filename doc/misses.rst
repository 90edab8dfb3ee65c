Listed misses
=============

A listed miss is a test case that fails and stays in the unit tests, marked as an expected failure
with its reason. None fails CI. Each mark is strict, so a miss that starts to pass fails the unit
tests.

.. list-table::
   :header-rows: 1

   * - test
     - reason
     - since
   * - ``tests/test_systematic_offset.py::test_seed_point_holds_the_systematic_offset_budget``
     - The stub of the TIN/TIP twist that evens out TIP and TIN is tuned at the committed point,
       which reads -0.025 mV on the offset bench without mismatch. With the repaired point's stub
       of 0.29 um the seed point reads -0.075 mV (``signoff sim signoff/luslatch.toml offset
       --corner tt --samples 0`` in a scratch copy of commit 53d9c1e with the seed point,
       2026-12-26); with a692959's stub of 0.75 um it read +0.275 mV, and the small point +0.825
       mV. A new design point needs the stub tuned again (Design review table, row V3).
     - 2026-12-26

The test of the committed point, listed until the compact top cell, now gates.

Planted faults
--------------

A planted fault is listed here when the check it was planted for cannot catch it. Signoff still
runs it, with the check that does catch it. None is listed at present: m1_half_width, listed until
the compact top cell because the generator refused its design point, is drawn as written and fails
spec:offset_3sigma, every one of its 40 samples lying past the offset bench's +-51.2 mV range
(mismatch sample 1 read +79.3 mV with the range widened to +-204.8 mV in a scratch copy of the
fault's deck, 2026-12-26).
