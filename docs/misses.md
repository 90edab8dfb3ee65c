# Listed misses

Test cases that fail and stay in, each as an xfail with its reason. None fails CI.

| test | reason | since |
|---|---|---|
| tests/test_layout_lvs_cases.py::test_m5_two_narrow_fingers | the layout generator draws M5 in 2 fingers of 0.5 um so that STR1 touches VSS; it should draw it right or refuse it with a message | 2026-12-25 |
| tests/test_layout_lvs_cases.py::test_m5_two_mid_fingers | the layout generator draws M5 in 2 fingers of 0.8 um with an extra nfet and TAIL split | 2026-12-25 |
| tests/test_layout_lvs_cases.py::test_input_pair_two_fingers | the layout generator draws M1 and M2 in 2 fingers of 4 um with TIP and TIN left open | 2026-12-25 |
