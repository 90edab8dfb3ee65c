Sizing record
=============

This record holds every sizing attempt of the comparator, in the order they were run, and the
studies made on earlier points. It is the evidence for the rows that stay unmet (Comparator design,
"Energy"). Each attempt is one design point, built by ``luslatch build``, extracted by signoff and
simulated on the extracted netlist with the project's benches, all on 2026-12-25 with ngspice-45,
one thread a run. Sizes are total W in um with nf where given; L is 0.15 um throughout. The run
folders were scratch folders and are not kept.

Delay is the worst over the corners that were run. Rows 1 to 67 screened tt, ss, sf and fs at
1.62 V with the delay bench of that time, which alternated the sign of the input; rows 68 on used
the four-history delay bench and screened five corners (tt, and ss, sf, fs and ff at 1.62 V), or
all nine where the row says so. Energy is the energy bench at tt. A history is named by the sign of
the decision before the measured one and of the measured one: np is -1 mV then +1 mV, pn +1 mV
then -1 mV, and pp and nn the same sign twice. Memory-free means that every history decided with
the right sign at every corner that was run, at 27 C.

Attempts 1 to 99
----------------

Rows 2 to 7 start from row 1, and rows 8 on start from row 7 (M5 3 um). K1, F3, G and J1 name the
cumulative points that later rows start from. In rows 70 to 73, 77, 81 to 83, 85, 88 and 92, M8/M9
and M12/M13 moved together, because the editing script found the same text in both blocks; the
rows give the sizes that were run, and w01 and w02 part them. Row 99, the point named f02 in later
rows, is s02 run at all nine corners; the name f02 of row 28 is an earlier point.

.. list-table::
   :header-rows: 1

   * - #
     - id
     - what changed
     - corners
     - worst delay, ps
     - energy at tt, fJ
     - note
   * - 1
     - a00
     - the previous point and clocks
     - 9
     - 420.4 (fs 1.62 V)
     - 541.2
     -
   * - 2
     - b01
     - M1/M2 10 -> 6 um
     - 4
     - 487.3 (ss 1.62 V)
     - 503.5
     -
   * - 3
     - b02
     - M12/M13 3 -> 2 um
     - 4
     - 452.5 (fs 1.62 V)
     - 526.2
     -
   * - 4
     - b03
     - M6/M7 4 -> 3 um
     - 4
     - 447.1 (fs 1.62 V)
     - 524.0
     -
   * - 5
     - b04
     - XI3 0.58/0.87 -> 1.0/2.0 um
     - 4
     - 402.4 (fs 1.62 V)
     - 550.7
     -
   * - 6
     - b05
     - XI2 1.04/2.08 -> 1.6/3.2 um
     - 4
     - 412.2 (fs 1.62 V)
     - 552.2
     -
   * - 7
     - b06
     - M5 4 -> 3 um (kept from here on)
     - 4
     - 420.8 (fs 1.62 V)
     - 534.4
     -
   * - 8
     - c01
     - NAND: DP next to the output; NMOS DP 0.84, CK 1.68; PMOS DP 0.42, CK 0.84
     - 4
     - 404.8 (fs 1.62 V)
     - 534.4
     -
   * - 9
     - c02
     - c01 + XI3 0.7/2.0 um
     - 4
     - 378.8 (fs 1.62 V)
     - 542.0
     -
   * - 10
     - c03
     - c02 + NOR NMOS on CK 1.0 um, PMOS on CK 3.0 um
     - 4
     - 365.0 (fs 1.62 V)
     - 541.9
     -
   * - 11
     - c04
     - c03 + XI2 1.2/3.0 um
     - 4
     - 347.4 (fs 1.62 V)
     - 548.6
     -
   * - 12
     - d01
     - c04 + XI3 NMOS 1.4 um
     - 4
     - 362.9 (fs 1.62 V)
     - 553.2
     - gap 82 ps at tt
   * - 13
     - d02
     - d01 + NOR PMOS 4 um each
     - 4
     - 370.5 (fs 1.62 V)
     - 562.0
     - gap 73 ps at tt; VDD energy unchanged
   * - 14
     - d03
     - c04 + XI3 PMOS 3.0 um
     - 4
     - 334.1 (fs 1.62 V)
     - 555.1
     -
   * - 15
     - d04
     - c04 + XI2 1.4/4.0 um
     - 4
     - 339.5 (fs 1.62 V)
     - 555.1
     -
   * - 16
     - d05
     - c04 + NAND NMOS DP 1.2, CK 2.4 um
     - 4
     - 331.2 (fs 1.62 V)
     - 552.3
     -
   * - 17
     - e00
     - clocks K1 = c04 + d03 + d04 + d05
     - 4
     - 307.6 (fs 1.62 V)
     - 565.4
     -
   * - 18
     - e01
     - K1 + M1/M2 6 um
     - 4
     - 383.3 (sf 1.62 V)
     - 531.0
     -
   * - 19
     - e02
     - K1 + M1/M2 8 um
     - 4
     - 332.9 (sf 1.62 V)
     - 548.9
     -
   * - 20
     - e03
     - K1 + M1/M2 nf 8
     - 4
     - 337.2 (sf 1.62 V)
     - 546.1
     -
   * - 21
     - e04
     - K1 + M6/M7 3 um
     - 4
     - 332.8 (fs 1.62 V)
     - 549.2
     -
   * - 22
     - e05
     - K1 + M8/M9 3 um, nf 3
     - 4
     - 301.2 (fs 1.62 V)
     - 545.6
     -
   * - 23
     - e06
     - K1 + M12/M13 2 um
     - 4
     - 339.5 (fs 1.62 V)
     - 549.9
     -
   * - 24
     - e07
     - K1 + M10/M11 1.0 um
     - 4
     - 344.8 (fs 1.62 V); 3 of 4 undecided
     - failed
     - no decision at tt, ss 1.62 V, sf 1.62 V; energy bench failed
   * - 25
     - e08
     - K1 + M3/M4 0.42 um
     - 4
     - 247.7 (fs 1.62 V)
     - 528.3
     - rejected: TIP 386 mV short of VDD at ss 1.62 V
   * - 26
     - e09
     - K1 + M5 2 um
     - 4
     - 310.3 (fs 1.62 V)
     - 558.8
     -
   * - 27
     - f01
     - K1 + M1 8, M5 2, M6 3, M8 3 (nf 3), M12 2 um
     - 4
     - 392.8 (fs 1.62 V)
     - 491.0
     -
   * - 28
     - f02
     - K1 + M1 6, M5 2, M6 2, M8 2, M12 1.5 um
     - 4
     - 566.2 (fs 1.62 V)
     - 436.1
     -
   * - 29
     - f03
     - f01 with M8/M9 2 um, nf 2 (F3)
     - 4
     - 392.8 (fs 1.62 V)
     - 478.6
     -
   * - 30
     - g01
     - floor: all devices and clock gates at the smallest drawable size
     - 4
     - 619.8 (tt); 2 of 4 undecided
     - 300.2
     - no decision at ss 1.62 V, fs 1.62 V
   * - 31
     - g02
     - near-floor: M3 0.7, M10 1.5, others 1.0 um, minimum clocks
     - 4
     - 778.8 (sf 1.62 V); 2 of 4 undecided
     - 334.4
     - no decision at ss 1.62 V, fs 1.62 V
   * - 32
     - h01
     - F3 + XI2 1.0/3.0 um (kept)
     - 4
     - 397.6 (fs 1.62 V)
     - 470.2
     -
   * - 33
     - h02
     - F3 + XI3 PMOS 2.4 um
     - 4
     - 400.5 (fs 1.62 V)
     - 474.8
     -
   * - 34
     - h03
     - F3 + NOR PMOS 1.68 um each (kept)
     - 4
     - 379.3 (fs 1.62 V)
     - 474.7
     -
   * - 35
     - h04
     - F3 + NAND NMOS DP 1.6, CK 3.0 um
     - 4
     - 379.8 (fs 1.62 V)
     - 482.6
     -
   * - 36
     - h05
     - F3 + M12/M13 2.5 um
     - 4
     - 375.6 (fs 1.62 V)
     - 486.2
     -
   * - 37
     - h06
     - F3 + M6/M7 2.5 um
     - 4
     - 419.3 (fs 1.62 V)
     - 471.9
     -
   * - 38
     - h07
     - F3 + M1/M2 9 um
     - 4
     - 383.0 (fs 1.62 V)
     - 483.1
     -
   * - 39
     - h08
     - F3 + M5 1.5 um, nf 1 (kept)
     - 4
     - 397.2 (fs 1.62 V)
     - 472.7
     -
   * - 40
     - h09
     - F3 + M10/M11 1.2 um
     - 4
     - 395.7 (fs 1.62 V)
     - 476.3
     - not kept: carry-over risk
   * - 41
     - h10
     - F3 + M8/M9 1 um, nf 1
     - 4
     - 417.0 (fs 1.62 V)
     - 470.2
     -
   * - 42
     - i00
     - G = F3 + h01 + h03 + h08
     - 4
     - 387.2 (fs 1.62 V)
     - 459.9
     -
   * - 43
     - i01
     - G + NOR PMOS 1.0 um each
     - 4
     - 372.8 (fs 1.62 V)
     - 459.2
     -
   * - 44
     - i02
     - G + NOR NMOS on CK 1.5 um
     - 4
     - 381.5 (fs 1.62 V)
     - 460.7
     -
   * - 45
     - i03
     - G + XI3 NMOS 0.5 um
     - 4
     - 375.8 (fs 1.62 V)
     - 459.3
     - TIP 76 mV short at ss 1.62 V
   * - 46
     - i04
     - G + NAND PMOS on CK 0.42 um
     - 4
     - 350.6 (fs 1.62 V); 1 of 4 undecided
     - 454.5
     - no decision at ss 1.62 V (STR2 falls late)
   * - 47
     - i05
     - G + XI2 NMOS 0.6 um
     - 4
     - 359.7 (fs 1.62 V)
     - 455.5
     - TIP 97 mV short at ss 1.62 V: gain from a shorter reset
   * - 48
     - i06
     - G + NAND NMOS DP 1.6, CK 3.0 um
     - 4
     - 376.0 (fs 1.62 V)
     - 463.8
     -
   * - 49
     - i07
     - G + NAND NMOS DP 1.6, CK 4.0 um
     - 4
     - 371.8 (fs 1.62 V)
     - 465.2
     -
   * - 50
     - j01
     - J1 = G + i01 + i07
     - 4
     - 357.7 (fs 1.62 V)
     - 464.3
     -
   * - 51
     - j02
     - J1 + M3/M4 1.0 um
     - 4
     - 456.4 (fs 1.62 V)
     - 478.2
     - precharge complete (15 mV short at ss 1.62 V)
   * - 52
     - j03
     - J1 + XI3 NMOS 0.5 um
     - 4
     - 354.2 (fs 1.62 V)
     - 463.9
     - TIP 110 mV short at ss 1.62 V
   * - 53
     - j04
     - J1 + M3/M4 1.0 um + XI3 NMOS 0.5 um
     - 4
     - 443.8 (fs 1.62 V)
     - 478.5
     -
   * - 54
     - j05
     - J1 + M3/M4 1.0 um + M12/M13 2.5 um
     - 4
     - 436.6 (fs 1.62 V)
     - 486.1
     -
   * - 55
     - k01
     - J1 + M5 1.0 um
     - 4
     - 360.1 (fs 1.62 V)
     - 458.9
     -
   * - 56
     - k02
     - k01 + XI3 PMOS 2.4 um
     - 4
     - 366.9 (fs 1.62 V)
     - 455.1
     -
   * - 57
     - k03
     - k01 + M1/M2 7 um
     - 4
     - 384.0 (fs 1.62 V)
     - 449.3
     -
   * - 58
     - k04
     - k01 + M12/M13 1.5 um
     - 4
     - 394.9 (fs 1.62 V)
     - 450.1
     -
   * - 59
     - k05
     - k02 + M1/M2 7 um
     - 4
     - 390.8 (fs 1.62 V)
     - 445.5
     -
   * - 60
     - m01
     - k02, all nine corners
     - 9
     - 370.1 (ff 1.62 V)
     - 455.1
     -
   * - 61
     - m02
     - k02 + M1/M2 7.5 um, all nine corners: the committed point then
     - 9
     - 380.8 (ff 1.62 V)
     - 450.1
     -
   * - 62
     - n01
     - m02 + M3/M4 1.4 um (nf 2), NOR PMOS 2.52 um, XI3 NMOS 1.4 um
     - 4
     - 767.1 (ss 1.62 V)
     - 480.6
     - no decision memory; 2 temperature runs failed
   * - 63
     - n02
     - n01 with M3/M4 1.0 um
     - 4
     - 557.7 (fs 1.62 V)
     - 473.0
     - memory 14.9 mV, wrong sign at ss 1.62 V
   * - 64
     - n03
     - n01 with M3/M4 2.0 um (nf 2)
     - 4
     - 620.3 (fs 1.62 V); 1 of 4 undecided
     - 488.5
     - no decision at ss 1.62 V
   * - 65
     - p01
     - n01 + one slow pair (dSTR 165 ps at tt)
     - 4
     - 794.5 (ss 1.62 V)
     - 494.4
     -
   * - 66
     - p02
     - n01 + two slow pairs (dSTR 260 ps at tt)
     - 4
     - 739.5 (fs 1.62 V); 1 of 4 undecided
     - 512.4
     - no decision at ss 1.62 V
   * - 67
     - p03
     - p01 + M1 10, M6 4, M8 3 (nf 3), M12 3, M5 2 um
     - 4
     - 632.4 (ss 1.62 V)
     - 576.0
     -
   * - 68
     - q00
     - n01 under the four-history bench
     - 5
     - 824.7 (ss 1.62 V)
     - 480.6
     - memory-free at 5 corners; ss 1.62 V -40 C no value
   * - 69
     - q01
     - n01 + XI3 PMOS 4.0 um
     - 5
     - 827.3 (ss 1.62 V)
     - 489.7
     - memory-free; gap longer (149 ps at ss 1.62 V)
   * - 70
     - q02
     - n01 + M6/M7 4 um, M8/M9 and M12/M13 3 um nf 3
     - 5
     - 573.7 (fs 1.62 V); 2 of 5 no value
     - 538.5
     - ss 1.62 V: pn undecided; sf 1.62 V: pn wrong sign
   * - 71
     - q03
     - n01 + M6/M7 5 um, M8/M9 and M12/M13 4 um nf 4
     - 5
     - 537.9 (fs 1.62 V); 2 of 5 no value
     - 585.0
     - ss, sf 1.62 V: np, pn wrong sign (same-sign memory)
   * - 72
     - q04
     - n01 + M8/M9 and M12/M13 1.0 um nf 1
     - 5
     - 761.1 (fs 1.62 V); 1 of 5 no value
     - 451.0
     - ss 1.62 V: no history decided in time
   * - 73
     - q05
     - n01 + M8/M9 and M12/M13 3 um nf 2
     - 5
     - 812.0 (ss 1.62 V)
     - 507.6
     - memory-free
   * - 74
     - q06
     - n01 + M5 2 um nf 2
     - 5
     - 765.5 (ss 1.62 V)
     - 487.0
     - memory-free
   * - 75
     - q07
     - n01 + M10/M11 1.0 um
     - 5
     - 487.4 (ff 1.62 V); 3 of 5 no value
     - 480.8
     - ss, sf 1.62 V: np, pn wrong sign; fs 1.62 V: pn
   * - 76
     - q08
     - n01 + M1/M2 10 um
     - 5
     - 689.4 (fs 1.62 V); 1 of 5 no value
     - 508.3
     - ss 1.62 V: nn wrong sign
   * - 77
     - r01
     - q06 + M8/M9 and M12/M13 3 um nf 2
     - 5
     - 723.0 (ss 1.62 V)
     - 512.8
     - memory-free
   * - 78
     - r02
     - n01 + M5 4 um nf 4
     - 5
     - 738.7 (ss 1.62 V)
     - 502.8
     - memory-free
   * - 79
     - r04
     - q06 + M10/M11 1.2 um
     - 5
     - 590.0 (fs 1.62 V); 2 of 5 no value
     - 484.7
     - ss 1.62 V: np, pn wrong sign; sf 1.62 V: pn
   * - 80
     - r05
     - q06 with M3/M4 1.2 um
     - 5
     - 591.6 (fs 1.62 V); 1 of 5 no value
     - 483.8
     - ss 1.62 V: nn wrong sign, pp undecided
   * - 81
     - s01
     - r02 + M8/M9 and M12/M13 3 um nf 2
     - 5
     - 706.4 (ss 1.62 V)
     - 527.7
     - memory-free
   * - 82
     - s02
     - r02 + M8/M9 and M12/M13 4 um nf 2
     - 5
     - 681.7 (ss 1.62 V)
     - 558.1
     - memory-free
   * - 83
     - s03
     - r02 + M8/M9 and M12/M13 6 um nf 4
     - 5
     - 521.9 (fs 1.62 V); 2 of 5 no value
     - 614.6
     - ss, sf 1.62 V: np or pn wrong sign
   * - 84
     - s04
     - s02 + XI2 1.4/4.0 um
     - 5
     - 684.6 (ss 1.62 V)
     - 567.6
     - memory-free
   * - 85
     - t01
     - s02 with M8/M9, M12/M13 6 um nf 4, M10/M11 2.0 um
     - 5
     - 536.2 (fs 1.62 V); 1 of 5 no value
     - 621.3
     - ss 1.62 V: pp, nn wrong sign
   * - 86
     - t02
     - s02 + M10/M11 2.0 um
     - 5
     - 528.1 (fs 1.62 V); 1 of 5 no value
     - 565.5
     - ss 1.62 V: pp undecided, nn wrong sign
   * - 87
     - t03
     - s02 + one slow pair (dstr_ps 160)
     - 5
     - 769.7 (ss 1.62 V)
     - 569.7
     - memory-free
   * - 88
     - t04
     - s02 with M8/M9 and M12/M13 3 um nf 3
     - 5
     - 707.1 (ss 1.62 V)
     - 540.7
     - memory-free
   * - 89
     - t05
     - s02 + M6/M7 4 um
     - 5
     - 714.1 (ss 1.62 V)
     - 572.2
     - memory-free
   * - 90
     - t06
     - s02 + M1/M2 10 um
     - 5
     - 802.9 (ss 1.62 V)
     - 586.9
     - memory-free
   * - 91
     - u01
     - s02 + M3/M4 1.7 um, M10/M11 2.0 um
     - 5
     - 697.6 (ss 1.62 V)
     - 568.8
     - memory-free
   * - 92
     - u02
     - s02 + M3/M4 2.0 um, M10/M11 2.0 um, M8/M9 and M12/M13 6 um nf 4
     - 5
     - 682.0 (ss 1.62 V)
     - 627.1
     - memory-free
   * - 93
     - u03
     - s02 + NOR PMOS 3.5 um each, XI3 NMOS 2.0 um
     - 5
     - 701.6 (ss 1.62 V)
     - 566.3
     - memory-free; gap 140 ps at ss 1.62 V
   * - 94
     - v01
     - s02 + M1/M2 6 um nf 4
     - 5
     - 812.8 (ss 1.62 V)
     - 541.3
     - memory-free
   * - 95
     - v02
     - r02 + M1/M2 6 um nf 2, M12/M13 4 um
     - 5
     - 560.1 (fs 1.62 V); 1 of 5 no value
     - 541.5
     - ss 1.62 V no value
   * - 96
     - v03
     - r02 + M1/M2 6 um nf 4, M8/M9 3 um nf 3, M12/M13 4 um
     - 5
     - 757.2 (ss 1.62 V)
     - 534.8
     - memory-free
   * - 97
     - w01
     - r02 + M8/M9 4 um nf 2
     - 5
     - 708.5 (ss 1.62 V)
     - 523.6
     - memory-free
   * - 98
     - w02
     - r02 + M12/M13 4 um nf 2
     - 5
     - 552.8 (fs 1.62 V); 1 of 5 no value
     - 538.4
     - ss 1.62 V no value
   * - 99
     - f02
     - s02, all nine corners: the committed point then
     - 9
     - 681.7 (ss 1.62 V)
     - 558.1
     - memory-free at 9 corners; -40 C no value at ss, sf 1.62 V

Points that could not be drawn or extracted
-------------------------------------------

The layout generator of this round drew the following points without a message, and signoff could
not extract them, so they were not simulated. The generator now refuses a tail whose fingers are
too short for their via, and the two-finger input pair stays a listed miss (Listed misses).

.. list-table::
   :header-rows: 1

   * - point
     - result
   * - M5 0.84 um or 1.0 um in 2 fingers (half fingers under 0.25 um)
     - extraction stops: "the ports STR1 and VSS are shorted"
   * - M5 1.4 um or 1.68 um in 2 fingers
     - LVS finds one nfet more in the layout than in the schematic
   * - M5 1.0 um or 1.5 um in 1 finger
     - drawn and extracted
   * - M1/M2 8 um in 2 fingers
     - the layout grows to 13.47 um tall and the extraction writes no netlist

Attempts 100 to 110
-------------------

These rows ran on the generator that puts the input-pair dummies on TAIL and refuses tail fingers
under about 2 um. Each was built in a copy of the project whose netlist was copied into ``cells/``,
and screened with ``signoff sim`` at the five corners. Each row states its change from f02.

.. list-table::
   :header-rows: 1

   * - #
     - id
     - what changed from f02
     - worst delay, ps
     - tt delay, ps
     - note
   * - 100
     - c01
     - M5 4, 4 (f02 as it was)
     - refused
     -
     - the generator refuses M5 fingers of 1 um
   * - 101
     - a
     - M5 4, 1; M10/M11 2.0, 2
     - no value at ss and fs 1.62 V
     - 371.4
     - sf 1.62 V 517.0
   * - 102
     - b
     - M5 4, 1; M10/M11 2.5, 2
     - 737.6 (fs 1.62 V); ss 1.62 V no value
     - 372.3
     -
   * - 103
     - c
     - M5 4, 1; M3/M4 1.0, 1
     - 776.9 (ss 1.62 V); fs 1.62 V no value (pp)
     - 366.0
     -
   * - 104
     - d
     - M5 4, 1; M10/M11 2.0, 2; M3/M4 1.0, 1
     - no value at ss and fs 1.62 V (pp)
     - 367.9
     -
   * - 105
     - g1
     - M5 4, 1; M3/M4 1.4, 2 (f02's)
     - no value at ss and fs 1.62 V (np)
     - 370.6
     - sf 1.62 V 598.5
   * - 106
     - g2
     - g1 with M10/M11 2.0, 2
     - no value at ss and fs 1.62 V
     - 371.4
     -
   * - 107
     - g3
     - M5 4, 1; M3/M4 1.7, 2
     - no value at ss and fs 1.62 V (np)
     - 371.2
     -
   * - 108
     - g4
     - g3 with M10/M11 2.0, 2: the committed point then
     - 812.6 (ss 1.62 V); fs 1.62 V no value (np, pp)
     - 372.2
     - 531.7 fJ at tt; see "Figures of g4"
   * - 109
     - g5
     - M5 4, 1; M3/M4 2.0, 2
     - no value at ss and fs 1.62 V (np)
     - 372.0
     -
   * - 110
     - g6
     - g5 with M10/M11 2.0, 2
     - 817.3 (ss 1.62 V); fs 1.62 V no value (np, pp)
     - 371.5
     -

Attempts 111 to 138
-------------------

These rows ran on the mirror-exact layout (Comparator layout, "Pair balance"), by the method of
rows 100 on. Each row starts from the row named in "from". ff 1.62 V stayed within 450 ps in every
row (299.6 to 430.5 ps). l1 was kept over l4, which is 14 ps faster at ss 1.62 V but costs 85 fJ
and 67 um2 more.

.. list-table::
   :header-rows: 1

   * - #
     - id
     - from
     - what changed
     - ss 1.62 V, ps
     - sf / fs 1.62 V, ps
     - tt, ps
     - note
   * - 111
     - h1
     - g4
     - none: g4 on the new layout
     - 645.1
     - 470.2 / 500.4
     - 339.7
     - no offset: all histories right
   * - 112
     - h2
     - g4
     - M3/M4 1.4, 2; M10/M11 1.5, 2
     - 766.7
     - 495.7 / 496.9
     - 336.1
     -
   * - 113
     - h3
     - g4
     - M3/M4 1.0, 1; M10/M11 1.5, 2
     - 644.7
     - 488.5 / 495.5
     - 332.9
     -
   * - 114
     - h4
     - g4
     - M3/M4 0.7, 1; M10/M11 1.5; M8/M9 and M12/M13 2.0, 2
     - no value (pp, nn)
     - 615.3 / 617.6
     - 368.5
     - the memory is real: same sign twice fails
   * - 115
     - i1
     - h1
     - one slow pair (dstr_ps 178)
     - 707.7
     - 524.5 / 572.4
     - 391.2
     -
   * - 116
     - i2
     - h1
     - M6/M7 4.0, 2
     - 602.0
     - 448.6 / 469.8
     - 322.0
     -
   * - 117
     - i3
     - h1
     - M1/M2 10, 4
     - 619.2
     - 455.4 / 484.7
     - 331.4
     -
   * - 118
     - i4
     - h1
     - M8/M9 3.0, 2
     - 647.6
     - 474.9 / 505.6
     - 344.3
     -
   * - 119
     - i5
     - h1
     - M12/M13 6.0, 2
     - 644.2
     - 472.3 / 499.9
     - 341.6
     -
   * - 120
     - i6
     - h1
     - M10/M11 2.5, 2
     - 647.1
     - 470.3 / 501.9
     - 341.0
     -
   * - 121
     - j1
     - h1
     - M6/M7 5.0, 2
     - 593.0
     - 445.8 / 461.5
     - 317.1
     -
   * - 122
     - j2
     - h1
     - M6/M7 6.0, 2
     - 597.7
     - 449.6 / 459.9
     - 316.2
     -
   * - 123
     - j3
     - h1
     - M6/M7 4.0, 2; M1/M2 10, 4
     - 575.2
     - 433.5 / 454.7
     - 313.6
     -
   * - 124
     - j4
     - h1
     - M6/M7 5.0, 2; M1/M2 10, 4
     - 563.9
     - 430.2 / 446.2
     - 308.4
     -
   * - 125
     - j5
     - h1
     - M6/M7 4.0, 4
     - 684.4
     - 475.7 / 523.0
     - 342.1
     - 1 um latch fingers are slower
   * - 126
     - j6
     - h1
     - M6/M7 6, 2; M1/M2 10, 4; M8/M9 5, 2
     - 565.9
     - 429.0 / 437.1
     - 302.2
     -
   * - 127
     - k1
     - j4
     - M1/M2 14, 4
     - 549.4
     - 413.2 / 431.3
     - 299.4
     -
   * - 128
     - k2
     - j4
     - M1/M2 12, 4; M12/M13 6, 2
     - 556.2
     - 420.3 / 433.4
     - 302.6
     -
   * - 129
     - k3
     - j4
     - M1/M2 14, 4; M6/M7 6, 2; M8/M9 5, 2
     - 528.5
     - 413.0 / 422.6
     - 293.8
     - 643.9 fJ at tt
   * - 130
     - k4
     - j4
     - M5 6, 1
     - 550.8
     - 418.6 / 440.0
     - 301.6
     -
   * - 131
     - k5
     - j4
     - M3/M4 2.0, 2
     - 569.3
     - 429.0 / 445.8
     - 307.9
     -
   * - 132
     - k6
     - j4
     - M1/M2 14, 4; M5 6, 1
     - 536.9
     - 399.4 / 423.0
     - 290.9
     -
   * - 133
     - l1
     - k3
     - M5 6, 1: the committed point
     - 518.1
     - 399.1 / 415.1
     - 285.6
     - 657.0 fJ at tt; 264.4 um2
   * - 134
     - l2
     - l1
     - M1/M2 20, 4
     - 553.0
     - 381.5 / 404.0
     - 277.2
     -
   * - 135
     - l3
     - l1
     - M6/M7 8, 2; M8/M9 6, 2
     - 547.6
     - 424.5 / 412.7
     - 284.2
     -
   * - 136
     - l4
     - l1
     - M1/M2 20, 4; M6/M7 8, 2; M8/M9 6, 2
     - 503.7
     - 406.3 / 400.6
     - 275.5
     - 742.3 fJ at tt; 331.1 um2
   * - 137
     - l5
     - l4
     - M12/M13 6, 2; M10/M11 2.5, 2
     - no value (pp, nn)
     - 383.1 / 405.7
     - 275.1
     - the memory comes back
   * - 138
     - l6
     - l4
     - M5 8, 1
     - 504.1
     - 394.1 / 396.5
     - 269.5
     -

Attempts 139 to 148
-------------------

These rows start from l1 and change the clock drivers, by the method of rows 100 on. XI3 and XI2
sizes are NMOS / PMOS width in um; l1 has XI3 1.4 / 2.4 and XI2 1.0 / 3.0.

.. list-table::
   :header-rows: 1

   * - #
     - id
     - what changed from l1
     - ss 1.62 V, ps
     - sf / fs 1.62 V, ps
     - tt, ps
     - note
   * - 139
     - m1
     - XI3 2.0 / 3.6
     - 507.8
     - 394.4 / 406.8
     - 280.4
     -
   * - 140
     - m2
     - XI2 1.6 / 4.5
     - 514.2
     - 394.0 / 407.2
     - 279.4
     -
   * - 141
     - m3
     - XI3 2.0 / 3.6; XI2 1.6 / 4.5
     - 500.5
     - 389.9 / 398.3
     - 273.6
     - 683.6 fJ at tt
   * - 142
     - m4
     - M10/M11 1.7, 2
     - 622.4
     - 427.6 / 413.4
     - 283.5
     -
   * - 143
     - m5
     - M12/M13 3.0, 2
     - 525.3
     - 403.0 / 424.8
     - 289.3
     -
   * - 144
     - m6
     - M3/M4 1.4, 2
     - no value (pp, nn)
     - 393.8 / 419.2
     - 285.1
     - the memory returns
   * - 145
     - n1
     - XI3 3.0 / 5.4; XI2 2.4 / 6.8
     - 492.8
     - 397.9 / 389.9
     - 267.3
     -
   * - 146
     - n2
     - XI3 4.0 / 7.2; XI2 3.2 / 9.0
     - 497.3
     - 426.3 / 388.9
     - 266.3
     - the NOR and NAND now drive too much
   * - 147
     - n3
     - n1 with M1/M2 20, 4; M6/M7 8, 2; M8/M9 6, 2
     - 462.4
     - no value (np, pn) / 372.8
     - 255.1
     - the memory of the alternating histories returns at sf 1.62 V
   * - 148
     - n4
     - n2 with the sizes of n3
     - 477.9
     - no value (np, pn) / 373.2
     - 253.9
     -

No row met 450 ps at ss 1.62 V with every history deciding right at every screened corner. The
best that did, n1, is 25 ps faster than l1, and m3 cost 27 fJ more than l1 for 18 ps, so l1 stays
the committed point. The delay row at ss 1.62 V thus has three recorded rounds that miss it (rows
68 to 99, 100 to 110 and 111 to 148), and the energy row has rows 1 to 67, whose smallest point
(about 300 fJ) made no decision at ss 1.62 V.

Studies of earlier points
-------------------------

Figures of g4
~~~~~~~~~~~~~

g4 (row 108) was the committed point before the mirror-exact layout, 212.6 um2. Its figures come
from ``signoff sim signoff/luslatch.toml delay --corner C`` at each corner and ``signoff sim
signoff/luslatch.toml energy --corner tt`` on its extracted netlist, 27 C, 2026-12-25.

.. list-table::
   :header-rows: 1

   * - corner
     - delay_ps
     - note
   * - tt 1.80 V
     - 372.2
     -
   * - ss 1.62 V
     - 812.6
     - over 450 ps
   * - ss 1.98 V
     - 350.7
     -
   * - ff 1.62 V
     - 417.5
     -
   * - ff 1.98 V
     - 253.4
     -
   * - sf 1.62 V
     - 518.7
     - over 450 ps
   * - sf 1.98 V
     - 283.4
     -
   * - fs 1.62 V
     - no value
     - -1 mV decides right in 452 ps in both histories; +1 mV decides wrong in both (QP - QN at the end of evaluation: -0.47 V after -1 mV, -0.14 V after +1 mV)
   * - fs 1.98 V
     - 309.3
     -

Energy at tt was 531.7 fJ a decision: 316.7 fJ from VDD and 215.0 fJ from VCLK, of which 134.1 fJ
charged the cell's STR1 and STR2 nets. The schematic of the same point decided all four histories
at fs 1.62 V in 362.2 ps (``signoff sim ... delay --corner fs_1v62 --schematic``), so the extracted
cell's failure there was a systematic offset of more than 1 mV, not memory: the wrong sign came
after either history.

Systematic offset of g4
~~~~~~~~~~~~~~~~~~~~~~~

The wiring of g4's extracted cell was not exactly mirrored (signoff's pex netlist, wiring
capacitors summed per pair of nets, 2026-12-25): TIP 7.665 fF against TIN 7.589 fF, TAIL-TIP
2.385 fF against TAIL-TIN 2.299 fF, and INP-VSS 1.965 fF against INN-VSS 1.924 fF. Devices and
their diffusions were mirrored exactly. TIP carried 1 % more capacitance and so fell later, as if
INN were higher, which favours a negative decision as seen at fs 1.62 V. At a first-stage gain
near 2, 1 % of a 0.3 V swing is about 1.5 mV at the input, more than 20 times the 0.05 mV budget.
Part of what the sizing rounds took for decision memory may have been this offset: it decides the
same way whatever the history, and the slow corners, where the latch starts from the smallest
seed, show it first. The layout was mended by identical VSS shields around each crossing and a
TAIL bus mirrored about the input crossing (Layout record), and g4 on that layout (h1, row 111)
decided every history right at every corner.

Figures of f02
~~~~~~~~~~~~~~

f02 (row 99) on the generator of rows 1 to 99, with the four-history delay bench. Commands, on its
extracted netlist, 2026-12-25: ``signoff sim signoff/luslatch.toml delay --corner`` with all nine
corners, and ``signoff sim signoff/luslatch.toml energy --corner tt``.

.. list-table::
   :header-rows: 1

   * - corner
     - VDD
     - delay_ps
     - dstr_ps
     - STR1 fall after STR2 fall, ps
     - delay_ps at -40 C
     - delay_ps at 125 C
   * - tt
     - 1.80
     - 346.2
     - 80.3
     - 102.8
     - 368.5
     - 343.4
   * - ss
     - 1.62
     - 681.7
     - 113.6
     - 148.7
     - failed
     - 548.0
   * - ss
     - 1.98
     - 328.7
     - 77.4
     - 102.5
     - 330.0
     - 338.9
   * - ff
     - 1.62
     - 383.8
     - 87.4
     - 105.5
     - 436.6
     - 366.5
   * - ff
     - 1.98
     - 239.5
     - 64.0
     - 77.0
     - 229.4
     - 257.6
   * - sf
     - 1.62
     - 513.7
     - 105.1
     - 128.7
     - failed
     - 425.7
   * - sf
     - 1.98
     - 269.3
     - 72.8
     - 90.7
     - 265.8
     - 281.1
   * - fs
     - 1.62
     - 518.8
     - 93.7
     - 123.6
     - 686.7
     - 460.3
   * - fs
     - 1.98
     - 286.0
     - 66.6
     - 87.1
     - 277.3
     - 304.7

Every history decided with the right sign at all nine corners at 27 C. The delay row was missed at
ss 1.62 V (681.7 ps), fs 1.62 V (518.8 ps) and sf 1.62 V (513.7 ps). The slowest history was pn at
ss and sf 1.62 V and nn at fs 1.62 V, and the four histories lay within 71 ps of each other at ss
1.62 V. At -40 C, ss and sf 1.62 V gave no value: all four histories decided with the right sign
there, but not to VDD/2 within the evaluation half-period. The previous point m02 (M3/M4 0.7 um)
read 380.8 ps worst under the two-history bench and gave no value at tt under the four-history
bench, so its figures had rested on the memory.

Energy at tt, same run:

.. list-table::
   :header-rows: 1

   * - part
     - fJ per decision
   * - energy_fj (VDD and VCLK)
     - 558.1
   * - from VDD
     - 344.2
   * - from VCLK
     - 213.9
   * - of VCLK, into the cell's STR1 and STR2 nets
     - 132.9

The energy row was missed by 258 fJ, and the sizing margin of 255 fJ by 303 fJ. Against m02
(450.1 fJ) f02 drew 108 fJ more: M3/M4, M5, M8/M9 and M12/M13 load the clock nets (the charge into
STR1 and STR2 rose from 85.3 fJ to 132.9 fJ) and add diffusion on TIP, TIN, QP and QN.

Energy of m02
~~~~~~~~~~~~~

Where the energy went at tt, 1.8 V on m02's extracted cell. Made by the energy bench's deck from
signoff's run folder, with 0 V ammeters on the VDD side of each PMOS group and a supply of its own
for each clock gate, ngspice-45, one thread, 2026-12-25. It was not measured again on later points.

.. list-table::
   :header-rows: 1

   * - sink
     - fJ
     - note
   * - VDD through M3/M4: TIP, TIN from VSS to VDD
     - 122.1
     - about 18.8 fF each; M12/M13 empty both every cycle
   * - VDD through M10/M11: the losing output, and the gap
     - 118.6
     - QN/QP: 10 fF load, 7.2 fF wire, latch gates and drains
   * - VDD through M8/M9: the winning output's dip
     - 57.1
     - both outputs fall together before they part
   * - VCLK into the cell's STR2 net (M10-M13 gates, 5.4 fF wire)
     - 54.9
     - about 17 fF
   * - VCLK into the cell's STR1 net (M3-M5 gates, 4.3 fF wire)
     - 30.4
     - about 9 fF
   * - VCLK, NAND (its output node and XI2's gate)
     - 32.5
     -
   * - VCLK, NOR (its output node and XI3's gate)
     - 19.8
     -
   * - VCLK, XI2 and XI3 themselves (drains, crossover)
     - 14.8
     -

The phase-1 current from VDD through M10, M6, TIP, M1 and M5 was negligible: VDD gave no net charge
during dSTR (62.6 ps at tt), because TIP had not fallen a threshold below VDD before STR2 rose, so
M6 stayed off. The reset gap cost no energy either, since M5 carries almost no charge in it: gaps
of 100 ps and 73 ps at tt drew 375.3 fJ and 374.5 fJ from VDD (attempts c04 and d02). The
extracted wiring was TIP 8.4 fF, QN 7.2 fF, STR2 5.4 fF and STR1 4.3 fF, and TIP also carried
7.5 um2 of diffusion (M1 drains, the dummies tied to TIP, the source of M6 and the drains of M12
and M3).

Decision memory of m02
~~~~~~~~~~~~~~~~~~~~~~

TIN - TIP at STR1's rise (10 % of VDD) of cycle 2, and the sign that cycle 2 decided, with +1 mV
held every cycle. Made by the characterisation deck of the dSTR line (Benches, "Characterisation
decks") on m02's extracted cell (M3/M4 0.7 um), 2026-12-25.

.. list-table::
   :header-rows: 1

   * - corner
     - VDD
     - TIP below VDD, mV
     - TIN - TIP, mV
     - cycle 2 with +1 mV repeated
   * - tt
     - 1.80
     - -2.7
     - -13.9
     - wrong sign
   * - ss
     - 1.62
     - 72.7
     - -174.0
     - wrong sign
   * - ss
     - 1.98
     - 3.1
     - -26.4
     - wrong sign
   * - ff
     - 1.62
     - -4.6
     - -9.1
     - wrong sign
   * - ff
     - 1.98
     - -7.2
     - -0.8
     - right sign
   * - sf
     - 1.62
     - 18.5
     - -63.4
     - wrong sign
   * - sf
     - 1.98
     - -5.9
     - -6.0
     - right sign
   * - fs
     - 1.62
     - 5.5
     - -34.4
     - wrong sign
   * - fs
     - 1.98
     - -5.1
     - -4.6
     - right sign

The point before it (a00, M3/M4 0.7 um, the old clock drivers) showed the same: -19.3 mV and a
wrong sign at tt, -154.3 mV and a wrong sign at ss 1.62 V. With -1 mV repeated, cycle 2 was wrong
too and cycle 3 right, so the comparator alternated under a held input of 1 mV. The four-history
delay bench gives no value at tt for such a point, because +1 mV twice and -1 mV twice decide the
wrong sign.

Decision memory of f02
~~~~~~~~~~~~~~~~~~~~~~

f02 cleared the memory with M3/M4 at 1.4 um (nf 2), whose precharge nearly ends within the reset,
and a shorter reset gap: NOR PMOS 1.0 to 2.52 um and XI3 NMOS 0.7 to 1.4 um, so that STR1 fell
102.8 ps after STR2 at tt instead of 147.4 ps. M10 and M11 stayed at 1.5 um there, because 2.0 um
strengthened the first memory on that point (t02).

The table gives TIN - TIP at STR1's rise (10 % of VDD) of the measured cycle, by the last decision.
Made by signoff's delay deck of each corner on f02's extracted netlist, with ``meas`` of TIP and
TIN of each instance added, ``ngspice -b``, one thread, 2026-12-25. The last decision was +1 mV in
instances pp and pn, and -1 mV in nn and np; a negative TIN - TIP favours a negative decision.

.. list-table::
   :header-rows: 1

   * - corner
     - VDD
     - TIP above VDD, mV (pp)
     - TIN - TIP after +1 mV, mV (pp / pn)
     - TIN - TIP after -1 mV, mV (nn / np)
     - all four histories
   * - tt
     - 1.80
     - 9.2
     - -0.05 / -0.07
     - 0.05 / 0.06
     - right sign
   * - ss
     - 1.62
     - 4.0
     - -5.55 / -5.57
     - 5.45 / 5.48
     - right sign
   * - ss
     - 1.98
     - 9.4
     - -0.17 / -0.18
     - 0.16 / 0.17
     - right sign
   * - ff
     - 1.62
     - 8.9
     - -0.02 / -0.04
     - 0.02 / 0.04
     - right sign
   * - ff
     - 1.98
     - 10.7
     - 0.00 / -0.01
     - -0.01 / 0.01
     - right sign
   * - sf
     - 1.62
     - 9.1
     - -0.67 / -0.68
     - 0.64 / 0.65
     - right sign
   * - sf
     - 1.98
     - 11.6
     - -0.02 / -0.03
     - 0.02 / 0.02
     - right sign
   * - fs
     - 1.62
     - 7.1
     - -0.34 / -0.37
     - 0.34 / 0.36
     - right sign
   * - fs
     - 1.98
     - 8.7
     - 0.00 / -0.02
     - 0.00 / 0.02
     - right sign

TIP starts above VDD at 10 % of STR1 because STR1's edge couples through the gate-drain
capacitance of M3. ss 1.62 V kept 5.5 mV of memory and still decided right, because M3 and M4
conduct through most of STR1's slow rise there and pull TIP and TIN together before M5 draws
current. It is the thinnest case: M3/M4 at 1.2 um (r05) and M10/M11 at 2.0 um (t02) failed there.
At -40 C the delay bench gave no value at ss and sf 1.62 V; all four histories decided with the
right sign but too slowly (at ss 1.62 V, QP - QN was 0.11 to 0.98 V at the end of the half-period).

Larger latches at ss 1.62 V
~~~~~~~~~~~~~~~~~~~~~~~~~~~

On a point before a00, in schematic runs, latch devices of 4 um and up with M10/M11 at 1 um failed
at ss 1.62 V: the delay bench decided the opposite sign in cycle 1 and then the measured sign in
cycle 2, and QN and QP did not return to VDD within the reset. STR2 falls first, and until STR1
falls, M7 (gate QN high, source TIN held low by M2 and M5) holds QP low against M11. The residue at
the next STR1 edge outweighed the seed from 1 mV. At that point M10/M11 at 1.5 um decided at every
corner and 1.0 um did not (attempt e07).

Notes of m02's design point
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The design point file of m02 (row 61) carried these notes from the rounds of rows 1 to 61, whose
run folders are not kept. Its line had no slow pair and gave 62.6 ps of dSTR at tt on the
extracted cell, and each slow pair made the delay longer at every corner tried. Its input pair
(7.5 um, W*L 1.125 um2) saved about 5 fJ and cost about 10 ps at ff 1.62 V for each um less. With
M3/M4 at 0.7 um, TIP and TIN stayed up to 73 mV short of VDD at ss 1.62 V and the previous decision
showed in them, while 1.4 um removed that and was 380 ps slower there. Its tail was one 1 um
finger, since smaller widths cost almost no delay. Its latch PMOS used 1 um fingers, because the
kit's pfet_01v8 has its lowest threshold near 1 um finger width, and 2 um in all was faster and
cheaper than 3 um and 5 um, while 1 um was 24 ps slower.

Second structure
----------------

The second structure (Comparator design, "Output inverters") was sized by ``luslatch search``, an
optuna TPE study on the extracted top cell. Each trial writes a design point, builds it in its own
copy of the project, and runs ``signoff sim`` on signoff's extraction: the energy bench at tt and
the four-history delay bench at ss, sf, fs and ff 1.62 V, 27 C, one bench run a core. The objective
is the energy plus 4 fJ for each ps by which the slowest of those corners passes 450 ps, and a
corner without a decision of the right sign counts as 1 ns. Twenty widths are searched (the mirrored
devices take one width), the input pair from 5 um, the offset floor of 0.75 um2 at L 0.15 um. Every
trial is one line of a record in ``records/`` (``search_<id>.jsonl``), and
``benchmarks/search_summary.py`` prints its best trials as a table. All runs were made on
2026-12-25 with ngspice-45, one thread a run.

Three layouts carried the searches. The column layout is the first structure's generator with the
inverters added (doc/layout.rst at that time; TIP 10.8 fF, LP and LN 12.2 fF of wiring at the first
point's sizes). The intermediate compact layout has the latch block in shared-poly columns beside
the old input block (TIP 6.0 fF, LP and LN 2.5 fF at the seed point). The compact layout is the
committed generator (Comparator layout), with TIP 5.6 fF and LP and LN 2.6 fF at the seed point.

.. list-table::
   :header-rows: 1

   * - record
     - layout
     - LVT devices
     - seed
     - trials
     - first trial
     - trials with an undecided corner
     - least energy meeting 450 ps at the searched corners
     - fastest decided trial
   * - a1
     - column
     - none
     - 1
     - 40
     - seed point, standard devices
     - 16
     - none
     - 600.0 ps at 646.8 fJ (trial 39)
   * - a2
     - column
     - M1, M2, M6, M7
     - 2
     - 16 (stopped)
     - seed point
     - 8
     - none
     - 558.8 ps at 594.7 fJ (trial 7)
   * - d1
     - intermediate compact
     - M1, M2, M6, M7
     - 3
     - 40
     - seed point
     - 9
     - 400.7 fJ at 444.5 ps (trial 33)
     - 360.3 ps at 523.0 fJ (trial 9)
   * - d2
     - intermediate compact
     - none
     - 4
     - 30
     - seed point, standard devices
     - 8
     - none
     - 498.3 ps at 568.9 fJ (trial 24)
   * - e1
     - compact
     - M1, M2, M6, M7
     - 5
     - 45
     - point A of the sweeps below
     - 1
     - 342.4 fJ at 434.9 ps (trial 0, committed)
     - 399.8 ps at 562.2 fJ (trial 10)
   * - e2
     - compact
     - M1, M2, M6, M7
     - 6
     - 45
     - point B of the sweeps below
     - 5
     - 340.4 fJ at 448.1 ps (trial 20)
     - 389.7 ps at 511.3 fJ (trial 1)

The seed point (M1 5 um LVT, M3 0.84, M5 2.5, M6 1.3 LVT, M8 0.84, M10 0.84, M12 0.84, M14 0.5,
M15 1.5 um, clock drivers MN1 0.5, MP1 1.2, MN3 0.6, MP3 1.5, MN4 1.0, MN5 1.6, MP5 0.6, MN6 0.42,
MP6 2.0 um) came from schematic sweeps with 1.5 fF of wiring added on each signal net, where it
drew 292 fJ with 382 ps at ss 1.62 V. Extracted on the compact layout it drew 316.8 fJ and took
507.7 ps at ss 1.62 V.

Standard devices
~~~~~~~~~~~~~~~~

With standard devices no trial met the delay row at ss 1.62 V on either layout: 600.0 ps at best on
the column layout (a1) and 498.3 ps on the intermediate compact layout (d2), each at more than
560 fJ. With M1, M2, M6 and M7 as nfet_01v8_lvt the same layout met it (d1). On schematics with
wiring added as capacitors, the LVT input pair was 46 ps faster at ss 1.62 V for 6 fJ more than the
standard pair (M1 8 um, 1.5 fF on each signal net), and the LVT latch 83 ps faster for 1 fJ less
(the same point with 3 fF on each signal net). The committed point therefore draws
those four devices as LVT, and no other device.

Sweeps about the seed point
~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each row changes the seed point as given and was run as one search trial (energy at tt, delay at
the four 1.62 V corners; ss 1.62 V is the slowest in every row). The first block ran on the
intermediate compact layout, the second on the compact layout.

.. list-table::
   :header-rows: 1

   * - change from the seed point
     - energy, fJ
     - delay at ss 1.62 V, ps
   * - none (intermediate layout)
     - 316.4
     - 511.4
   * - M15 2.5 um
     - 331.5
     - 511.4
   * - M1 7 um
     - 330.1
     - 510.6
   * - M5 3.5 um
     - 325.3
     - 491.0
   * - M5 5 um
     - 339.0
     - 472.9
   * - M6 2.0 um
     - 326.3
     - 504.4
   * - M12 1.5 um
     - 327.3
     - 576.1
   * - MP3 2.2 um, MP6 2.8 um
     - 330.0
     - 594.2
   * - MP6 1.3 um
     - 311.3
     - 497.7
   * - MN4 0.6 um, MN5 1.0 um
     - 310.3
     - 492.1
   * - M3 and M10 1.2 um
     - every decision positive at tt
     - alternating histories wrong
   * - none (compact layout)
     - 316.8
     - 507.7
   * - B: M5 4.5, MP6 1.3, MN4 0.6, MN5 1.0 um
     - 327.1
     - 461.3
   * - A: B with M1 7 um
     - 342.4
     - 434.9
   * - B with MP6 1.0 um
     - 326.4
     - 469.6
   * - B with M1 6 um, MP6 1.0 um
     - 334.0
     - 452.4

A shorter phase 1 (a faster STR2) made ss 1.62 V slower, and a slower STR2 made it faster and saved
energy: at ss 1.62 V the first stage needs its integration time, and the regeneration after STR2
takes longer than the time that phase 1 adds. The row with M3 and M10 at 1.2 um decided every cycle
positive at tt on the intermediate layout. On the compact layout the same change decided every
history right (332.6 fJ, 490.2 ps at ss 1.62 V), so the fault lay in that intermediate generator,
and it was not studied further.

The energy row
~~~~~~~~~~~~~~

The energy row stays out of reach after three searched layouts, each a recorded attempt with its
figure: 594.7 fJ at the fastest decided point of the column layout with LVT (a2, no point met the
delay), 400.7 fJ on the intermediate compact layout (d1) and 340.4 fJ on the compact layout (e2,
trial 20; the committed trial 0 of e1 draws 342.4 fJ with 15 ps more delay margin). The first
structure's committed point drew 657 fJ.

The seed point shows where the rest goes. On its schematic, with no wiring, it drew 228.5 fJ (134.6
fJ from VDD, 93.9 fJ from VCLK) and took 321.3 ps at ss 1.62 V; extracted on the compact layout it
drew 316.8 fJ and took 507.7 ps. The difference is the extracted wiring and diffusion: on the
compact layout the switching nets still carry TIP and TIN 5.6 fF each, TAIL 8.4 fF, STR1 4.1 fF
and STR2 3.1 fF (top cell, with the clock drivers' straps), and LP, LN 2.5 fF. TIP, TIN and TAIL
lie in the input block, which keeps the column layout's rows and axis channel; only the latch
block was redrawn. At equal delay the searches traded about 1 fJ for each ps at ss 1.62 V, so a
point at 300 fJ would have to find about 40 ps there. The input block's wiring (about 8 fF on TIP
and TIN together above the 3 fF goal, and TAIL) is the one lever left that costs no device; the
clock energy (about 40 % of the total) is set by the clocked devices the structure needs (M3 to
M5, M10 to M13) and the drivers' inner nets.

Repairs of the second structure
-------------------------------

The compact top cell of commit a692959 (trial 0 of record e1) left its reset incomplete at ss 1.62
V, with 0.49 mV of memory by the memory bench and three of the six sampled decisions wrong, and it
charged its CK pin from the benches' ideal source (Design review table, V2 and V4). Four searches
of 2026-12-26, f1 to f4, sized it again on the compact layout with ``luslatch search``. Each trial
built its point in its own copy of the project and ran through signoff the energy bench at tt, with
the CK pin's energy, the delay bench at ss, sf, fs and ff 1.62 V and the memory bench at all nine
corners, on six cores, in about 2.5 minutes. The objective and the acceptance rule are those of the
Comparator design ("Devices"). Trial 0 of each search is its design point, and every later trial is
a point chosen from the figures of the trials before and given with ``--points``; optuna's own
proposals were not run. No trial was marked accepted, because none meets the energy row. Noise and
offset were run on no trial; the signoff run measured them on the committed point (Comparator
design, "Figures").

The table gives every trial, with its changes from the point of a692959 (widths in um). The delay
is the slowest of the four searched corners, which was ss 1.62 V in every trial, and the memory is
the largest in magnitude over the nine corners, with its corner.

.. list-table::
   :header-rows: 1

   * - trial
     - changes from a692959
     - energy, fJ
     - CK pin, fJ
     - delay, ps
     - memory, mV
   * - f1 0
     - none
     - 338.28
     - 21.42
     - 440.2
     - +0.488 (ss 1.62 V)
   * - f1 1
     - M3 1.05, M10 0.6, M14 0.42, MN3 1.2
     - 330.95
     - 21.41
     - 428.3
     - -0.031 (ss 1.62 V)
   * - f1 2
     - f1 1 with M5 4.0, M15 1.2
     - 322.43
     - 21.41
     - 448.9
     - -0.016 (ss 1.62 V)
   * - f1 3
     - f1 1 with M15 1.3
     - 328.31
     - 21.41
     - 436.1
     - -0.020 (ss 1.62 V)
   * - f1 4
     - f1 1 with M5 4.0, MP6 1.0
     - 326.16
     - 21.40
     - 441.3
     - -0.023 (ss 1.62 V)
   * - f1 5
     - f1 1 with M15 1.2, MN5 0.6
     - 326.90
     - 19.50
     - 442.6
     - -0.012 (ss 1.62 V)
   * - f1 6
     - f1 1 with M10 0.5
     - 326.14
     - 21.41
     - 432.2
     - -0.148 (ss 1.62 V)
   * - f1 7
     - f1 2 with MP3 1.2
     - 319.39
     - 21.27
     - 455.9
     - -0.012 (ss 1.62 V)
   * - f2 0
     - M5 LVT
     - 341.62
     - 21.42
     - 428.6
     - +0.473 (ss 1.62 V)
   * - f2 1
     - M3 1.05, M5 3.5 LVT, M10 0.7, M14 0.42, MN3 1.2
     - 330.67
     - 21.41
     - 434.9
     - +0.012 (ss 1.62 V)
   * - f2 2
     - f2 1 with M10 0.65
     - 328.41
     - 21.41
     - 434.8
     - -0.012 (sf 1.62 V)
   * - f2 3
     - f2 2 with M15 1.3
     - 325.79
     - 21.41
     - 443.3
     - -0.004 (sf 1.62 V)
   * - f2 4
     - f2 2 with M5 3.2 LVT
     - 325.70
     - 21.41
     - 440.9
     - -0.008 (sf 1.62 V)
   * - f2 5
     - f2 2 with MN5 0.6
     - 328.94
     - 19.50
     - 436.8
     - -0.012 (sf 1.62 V)
   * - f2 6
     - f2 2 with MP3 1.3
     - 326.45
     - 21.27
     - 438.3
     - -0.008 (sf 1.62 V)
   * - f2 7
     - f2 2 with M3 0.95, MN3 1.4
     - 328.78
     - 21.40
     - 435.1
     - +0.012 (ss 1.62 V)
   * - f3 0
     - M5 LVT (as f2 0)
     - 341.62
     - 21.42
     - 428.6
     - +0.473 (ss 1.62 V)
   * - f3 1
     - f2 2 with M12 0.6
     - 320.68
     - 21.41
     - 443.7
     - -0.008 (sf 1.62 V)
   * - f3 2
     - f2 2 with M12 0.7
     - 322.46
     - 21.41
     - 443.3
     - -0.008 (sf 1.62 V)
   * - f3 3
     - f3 1 with MP6 1.0
     - 319.33
     - 21.40
     - 444.8
     - -0.008 (sf 1.62 V)
   * - f4 0
     - f3 1 with M5 standard (the committed point, before the last tuning of TIP's stub)
     - 318.67
     - 21.41
     - 446.5
     - -0.008 (sf 1.62 V)
   * - f4 1
     - f4 0 with M5 4.0
     - 322.55
     - 21.41
     - 436.5
     - -0.008 (sf 1.62 V)
   * - f4 2
     - f4 0 with M5 4.5
     - 326.15
     - 21.41
     - 425.9
     - -0.008 (sf 1.62 V)
   * - f4 3
     - f4 0 with M5 5.0
     - 330.37
     - 21.41
     - 420.2
     - -0.008 (sf 1.62 V)

f1 and f4 draw M1, M2, M6 and M7 as LVT, f2 and f3 M5 as well, so trial 0 of f2 and f3 is the
point of a692959 with an LVT tail. Search f3 ended after trial 3 when the machine stopped, and its
fourth chosen point (M12 0.5 um with M1 7.5 um) was not run. The layouts of f1 to f3 had TIP's stub
(Design review table, V3) at 0.75 um, tuned for a692959, and f4 at 0.37 um, tuned for f3 1; a
systematic offset makes one sign of the delay bench's input smaller, so the delays of f1 to f3 are
up to 12 ps longer than those of the same point with its own stub. Single changes were also run on
scratch copies before f2, to choose its points; their logs were not kept, and their figures are not
given here.

The reset came first. MN3 at 1.2 um lets STR1 fall sooner after STR2, and M3 and M4 at 1.05 um
charge TIP and TIN faster; together they took the memory at ss 1.62 V from +0.49 to -0.031 mV (f1
1). M10 and M11 at 0.6 um in one finger cost less than at 0.84 um in two, but left LN and LP low
enough to turn the memory negative at -40 C (-0.051 mV at ss 1.62 V and -0.070 mV at sf 1.62 V,
``signoff sim`` of the memory bench with ``--at temp=-40`` on a build of f1 1, whose log was not
kept), and at 0.5 um (f1 6) already at 27 C, so they stay at 0.65 um. M12 and M13 at 0.6 um in one
finger saved 7.7 fJ for 9 ps (f3 1 against f2 2).

The tail decided the flavour. With TIP's stub tuned for each, M5 at 3.5 um as LVT drew 320.51 fJ and
took 432.1 ps at ss 1.62 V (``signoff run signoff/luslatch.toml -j 6`` on the working tree, stopped
after the energy and delay benches), and as a standard device 318.67 fJ and 446.5 ps (f4 0). The
LVT tail buys 14 ps for 1.9 fJ, a better trade than widening the standard tail (0.39 fJ a ps from
3.5 to 4.0 um, f4 1), but the delay row is met without it, and the plan draws a device as LVT only
where the delay row needs it (Comparator design, "Device flavours"). The point committed then was
f4 0 with TIP's stub at 0.29 um, which read -0.002 mV at tt without mismatch. The first decision
after a settled reset later needed the LVT tail ("First decision after a settled reset").

Crossings
~~~~~~~~~

The point f4 0, committed until the tail became LVT ("First decision after a settled reset"), was
run at the crossings of the ranges, slow and cold and fast and hot at the low supply, outside CI:
``signoff sim signoff/luslatch.toml BENCH --corner ss_1v62 --at temp=-40`` and the same at ff_1v62
with ``temp=125``, 2026-12-26, on its extracted top cell. The delay at these temperatures is part
of every signoff run (stretch row delay_temperature), and the figures below are from the CI run of
53d9c1e, whose delay bench had no first-decision case. The cell has no passive device, so no crossing of passives against transistors applies.

.. list-table::
   :header-rows: 1

   * - bench
     - ss 1.62 V, -40 C
     - ff 1.62 V, 125 C
   * - delay (stretch row delay_temperature)
     - 477.7 ps, over 450 ps
     - 255.4 ps
   * - memory
     - -0.004 mV (flip points +0.107 and +0.111 mV)
     - 0.000 mV (flip points -0.018 mV)
   * - sampled
     - no wrong decision; 0.34 mV on the held inputs
     - no wrong decision; 0.08 mV on the held inputs
   * - clock_order
     - dSTR 169.9 ps; STR1 falls 239.4 ps after STR2
     - dSTR 112.9 ps; STR1 falls 144.4 ps after STR2

The energy row
~~~~~~~~~~~~~~

The energy row stays out of reach by sizing on the compact layout. The least energy of a trial that
met the delay row at the searched corners was 322.43 fJ in f1 (trial 2), 325.70 fJ in f2 (trial
4), 319.33 fJ in f3 (trial 3) and 318.67 fJ in f4 (trial 0); f4 0 drew 318.65 fJ in the CI run of
53d9c1e. Near that point the searches traded 0.39 to 0.87 fJ for each ps at ss 1.62 V (the tail
from 3.5 to 4.0 um 0.39 fJ a ps, M12 from 0.6 um to 0.84 um in two fingers 0.87 fJ a ps), and the
point had 5.9 ps left there, so 300 fJ would have needed 20 to 50 ps from a change that costs no
energy. The wiring is that change. The committed point's extracted wiring is TIP and TIN 6.0 fF
each against a bound of 3.1 fF, LP and LN 2.5 against 1.3, STR1 3.6 against 1.7, STR2 2.5 against
1.5, S1B and S2B 2.2 against 1.2 and TAIL 6.4 against 5.3 fF (``luslatch wiring``), and on the
cell before the compact redraw every net's wiring halved, with TIP and TIN at 3 fF, took 38.6 fJ
off (Design review table, V1). At that rate the committed point would draw about 280 fJ with the
wiring bounds met, so the row stays open on them (pending row ``unmet:plan:wiring``).

First decision after a settled reset
------------------------------------

The delay bench gained two instances that take the first decision after the operating point, with
CK low from the start and each input through 100 ohm with 20 fF at the pin (Benches, "delay"). On
the committed point of c2e4189, with a standard M5, that decision took 456.29 ps at ss 1.62 V and
487.59 ps at -40 C, while the four periodic histories took at most 444.1 ps (``signoff sim
signoff/luslatch.toml delay --corner ss_1v62`` on the extracted top cell, 2026-12-26). The row
``delay`` stood in the pending list with that figure.

Attempt 1 drew M5 as nfet_01v8_lvt at the same width and finger count, the trade that f2 and f4
had measured for the periodic decisions (14 ps for 1.9 fJ). Every other size, the layout and
TIP's stub stayed as they were. On the extracted top cell (``signoff sim`` of each bench at every
corner on commit 6ae125c, 2026-12-26):

.. list-table::
   :header-rows: 1

   * - figure
     - standard M5 (c2e4189)
     - LVT M5 (attempt 1)
   * - first decision at ss 1.62 V, 27 C
     - 456.29 ps
     - 440.02 ps
   * - periodic decisions at ss 1.62 V, 27 C
     - 444.1 ps
     - 430.0 ps
   * - first decision at ss 1.62 V, -40 C (stretch row delay_temperature)
     - 487.59 ps
     - 467.02 ps
   * - energy at tt
     - 318.65 fJ
     - 320.50 fJ
   * - CK pin at tt
     - 21.41 fJ
     - 21.41 fJ
   * - memory, every corner
     - -0.004 to 0.000 mV
     - -0.008 to 0.000 mV
   * - sampled decisions, every corner
     - none wrong
     - none wrong
   * - offset without mismatch at tt
     - -0.025 mV
     - -0.025 mV

Attempt 1 met the delay row with 10 ps to spare and worsened neither listed miss, so it is the
committed point, and no second attempt was needed. The signoff run in the CI run of 6ae125c gave the
same figures, and measured the rest on it: noise 0.449 mV (0.393 mV before), offset sigma 8.92 mV
over 40 samples (6.37 mV) with mean - 3 sigma to mean + 3 sigma of -26.16 to 27.35 mV, area
unchanged at 327.65 um2, and DRC, LVS and the planted faults passing. Every row that held with the
standard tail holds with the LVT tail at each corner (Comparator design, "Figures").

TAIL's charge sets the first decision's delay. A copy of the delay bench that reads TAIL of
instances fp and np where STR1 crosses VDD/2 gave 0.699 V for the first decision and 0.385 V for
a periodic one at ss 1.62 V, and 0.668 V at 0.1 ns, before the clock (``signoff sim`` of the copy
on commit 6ae125c, 2026-12-26). A second scratch deck ran two periodic cycles, held CK low for a
reset of length treset and then decided at +1 mV and -1 mV after a decision of the opposite sign,
each input through 100 ohm with 20 fF. At ss 1.62 V the decision at +1 mV took 431.6, 431.8,
432.4, 433.1, 434.1 and 435.3 ps after resets of 1, 2, 5, 10, 30 and 100 ns, with TAIL at 0.347 to
0.466 V at CK's rise, so the delay grows with the reset toward the settled case that the bench
measures (``signoff sim ... --corner ss_1v62 --at treset=...`` on commit 6ae125c, 2026-12-26).
Neither scratch deck is kept.

The crossings of the ranges were run again on the LVT tail, outside CI (``signoff sim
signoff/luslatch.toml BENCH --corner ss_1v62 --at temp=-40`` and the same at ff_1v62 with
``temp=125``, on commit 6ae125c, 2026-12-26):

.. list-table::
   :header-rows: 1

   * - bench
     - ss 1.62 V, -40 C
     - ff 1.62 V, 125 C
   * - delay (stretch row delay_temperature)
     - 467.02 ps, over 450 ps
     - 252.84 ps
   * - memory
     - -0.004 mV (flip points +0.100 and +0.104 mV)
     - 0.000 mV (flip points -0.049 mV)
   * - sampled
     - no wrong decision; 0.33 mV on the held inputs
     - no wrong decision; 0.10 mV on the held inputs
   * - clock_order
     - dSTR 170.9 ps; STR1 falls 239.1 ps after STR2
     - dSTR 113.4 ps; STR1 falls 144.2 ps after STR2

With the LVT tail the committed point draws 320.50 fJ at tt and has 10.0 ps left at ss 1.62 V (the
CI run of 6ae125c, Comparator design, "Figures"). At the same trade 300 fJ would need 24 to 53 ps
from a change that costs no energy, so the conclusion of "The energy row" of the repairs stands,
and the row stays open on the wiring bounds.
