# Listed misses

Test cases that fail and stay in, each as an xfail with its reason. None fails CI.

| test | reason | since |
|---|---|---|
| tests/test_layout_lvs_cases.py::test_input_pair_two_fingers | the layout generator draws M1 and M2 in 2 fingers of 4 um with TIP and TIN left open | 2026-12-25 |

