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
   * - ``tests/test_systematic_offset.py::test_extracted_top_cell_holds_the_systematic_offset_budget``
     - The extracted top cell reads -0.175 mV without mismatch against the 0.05 mV budget, because
       the input block's TIP/TIN twist leaves TIP with 0.061 fF less wiring than TIN (Design review
       table, row P6).
     - 2026-12-25

Planted faults
--------------

A planted fault is listed here when the check it was planted for cannot catch it. Signoff still
runs it, with the check that does catch it.

.. list-table::
   :header-rows: 1

   * - fault
     - planted for
     - reason
     - since
   * - m1_half_width
     - spec:offset_3sigma
     - The layout generator draws the lower half as the mirror of the upper half, so it refuses
       M1 at 3.5 um beside M2 at 7 um with a message that names both devices, and no extracted cell
       reaches the offset rows. Signoff runs the fault with ``make build`` as its command and
       catches it by that message. On the schematic of the first structure's point with M1 halved
       (7 um beside 14 um), the offset at tt is 43.7 mV without mismatch. Over 40 mismatch samples 33 read 29.2 to
       49.9 mV and 7 found no flip inside +-51.2 mV, so both offset rows fail there
       (``signoff sim signoff/luslatch.toml offset --corner tt --samples 40 --schematic`` and
       ``--samples 0 --schematic``, with the built netlist as ``cells/comparator.spice``, 2026-12-25).
     - 2026-12-25
