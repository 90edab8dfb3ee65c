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
   * - tests/test_layout_lvs_cases.py::test_input_pair_two_fingers
     - The layout generator draws M1 and M2 in 2 fingers of 4 um with TIP and TIN left open.
     - 2026-12-25
   * - tests/test_layout_lvs_cases.py::test_unequal_input_pair_fingers_are_refused_with_a_message
     - M1 and M2 with unequal nf stop the layout generator with an IndexError instead of a message
       that names the devices.
     - 2026-12-25
   * - tests/test_layout_lvs_cases.py::test_unequal_mirror_pair_is_refused
     - The lower half is drawn as the mirror of the upper half, so M4 at 3 um beside M3 at 1.7 um is
       drawn at 1.7 um without a message. Only LVS would catch such a point.
     - 2026-12-25
