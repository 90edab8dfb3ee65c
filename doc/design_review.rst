Design review table
===================

Every finding made against the comparator's plan or its built parts has one row here. The rows come
from seven sources: the first design review of the plan (O, L and B rows; O1 and B3 are one finding,
as are L2 and B5), a second review of the plan (cases 1 to 3), the project's own runs (P rows), the
review of the plan's second structure (R rows), the review of the second structure's design change
before it was built (D rows), the measurements of the second structure that its repairs were filed
on (V rows), and the review of those repairs (T rows).

Severity is high where a binding row or a sign-off check fails or is measured wrongly, medium where
a stretch row, a study or the budget is affected, and low otherwise. A row is closed when its fix is
built and the named test or run covers it. An open row names the part that is not built yet and its
row in the pending list.

First review of the plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 25 20 12

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run that covers it
     - state
   * - O1 = B3
     - Ideal STR1 and STR2 sources take back on the falling edge all the charge they gave on the
       rising edge, so a bench driven by them counts no clock energy. A trial sizing drew 127 fJ
       from VDD and 48.5 fJ on the clocks' rising edges; the bench read 28 % low, and a 330 fJ
       design would pass the 300 fJ row.
     - high
     - STR1 and STR2 come from transistor-level clock drivers on their own supply VCLK in every
       bench, and the energy bench counts VDD and VCLK.
     - energy bench in ``signoff run signoff/luslatch.toml`` (228 fJ of 657 fJ from VCLK);
       ``tests/test_clock_energy.py::test_extracted_clock_energy_matches_hand_calculation``
     - closed
   * - O2
     - The model has no dSTR, so two candidates at dSTR 0 and 150 ps get equal predictions and the
       sizer's choice between them is chance, while simulation adds dSTR to the delay and the
       phase-1 current times dSTR to the energy.
     - medium
     - dSTR enters the model's delay, energy and gain, each checked against simulation at two
       dSTR values.
     - none yet
     - open: model and sizer not built (``unbuilt:model:gmid``, ``unbuilt:model:sizing``)
   * - O3
     - At the operating point where evaluation starts, M6 to M9, M12, M13, M3 and M4 carry no
       current, so ``.noise`` gives them no noise and the noise bench leaves out the latch and
       reset noise. The noise row can pass on a low figure.
     - high
     - One source per device, scaled at every moment by the kit's ``.noise`` density of that device
       at its present terminal voltages (a table over Vgs, Vds and, for M1, M2, M6 and M7, Vsb), so
       each source is on whenever its device conducts and no phase window is used. The static check
       compares the sources with ``.noise`` at four points: reset, evaluation, onset and latch
       (Benches, "Noise sources").
     - ``tests/test_noise_sources.py::test_tables_match_noise_at_every_point`` (49 comparisons,
       all within 3 %) and ``::test_streams_match_their_tables``; the noise bench in
       ``signoff run signoff/luslatch.toml`` (0.290 mV)
     - closed
   * - O4
     - A candidate with 260 fJ and 0.9 mV at tt meets both rows, but a sizer that takes energy at
       the worst of nine corners (about 315 fJ at 1.98 V) rejects it, and the report then compares
       worst-corner predictions with tt figures.
     - medium
     - The sizer reads each row's corners, samples and conditions and takes the worst over those
       only; the design point records the corner of each prediction.
     - none yet
     - open: sizer and predictions study not built (``unbuilt:model:sizing``,
       ``unbuilt:study:predictions``)
   * - O5
     - A first layout of 500 um2 without dummies and guard ring meets the area row, and adding them
       later gives about 650 um2, so a row once met fails CI.
     - high
     - The first layout already draws the dummies and both guard rings.
     - area in ``signoff run signoff/luslatch.toml`` (264.36 um2, dummies and rings included);
       ``tests/test_layout.py::test_finger_counts_match_the_design_point`` (eight dummies)
     - closed
   * - L1
     - A locked pending list without the ``unbuilt:`` rows refuses them: ``signoff lock`` on a
       scratch copy printed "pending rows are not on the locked list" and LOCK FAIL.
     - high
     - The locked list holds every ``unbuilt:`` row; the project's copy only drops or narrows rows
       and adds only rows whose reason starts with 'tool:'.
     - ``signoff lock`` (LOCK PASS) and the lock check of ``signoff run signoff/luslatch.toml``
     - closed
   * - L2 = B5
     - An extracted systematic offset of 0.1 to 0.3 mV flips the 0.1 mV slope point; if that point
       sits in the delay deck, the run is void and the delay row fails at all 27 points.
     - high
     - The delay deck holds only the 1 mV points; the slope gets its own bench with ``may_fail``;
       the extracted systematic offset is budgeted at 0.05 mV, and the input pair is drawn ABBA
       over BAAB about the cell's axis.
     - ``benches/delay.sp`` (1 mV points only) in ``signoff run signoff/luslatch.toml``; the
       systematic offset of the extracted cell at tt is -0.025 mV in the offset bench without
       mismatch (its smallest reading, one 0.05 mV step), held by
       ``tests/test_systematic_offset.py`` (row V3). The offset bench's
       range of +-51.2 mV lies past the 45 mV bound of offset_3sigma, so a missed row still prints
       its figure, and a sample past the range prints a failed figure
       (``tests/test_bench_logic.py::test_offset_past_the_range_fails``).
     - open: slope bench not built (``unbuilt:bench:slope``)
   * - L3
     - A residual search restarted by ``alterparam`` or a reset begins at the DC operating point
       with the hold capacitors at their initial value, so it measures the uncalibrated offset.
     - high
     - Calibration, stop and residual search run in one transient with no reset or
       ``alterparam`` after calibration starts.
     - none yet
     - open: calibration bench not built (``unbuilt:bench:calibration``)
   * - L4
     - With 0.8 mV of noise and a 0.5 mV step, a noise-free calibration bench shows 0.3 mV of
       residual where the noisy stop gives 1 to 1.5 mV sigma.
     - high
     - The calibration phase runs with the noise bench's sources on, and the control logic latches
       the stop at the first flip.
     - none yet
     - open: calibration bench not built (``unbuilt:bench:calibration``)
   * - L5
     - An off 0.42/0.15 um nfet leaks 5.3 pA at tt, 27 C and 6.4 nA at ff, 125 C (measured);
       on 200 fF that drifts 32 mV/us, and no bench runs the held node hot.
     - medium
     - A hold bench measures the drift at every corner and at -40, 27 and 125 C (stretch row
       hold_drift); the datasheet states the recalibration interval.
     - none yet
     - open: hold bench not built (``unbuilt:bench:hold``)
   * - B1
     - An RC-extracted cell ran 3.7 times slower per cycle than the schematic; 40 samples of
       calibration with a 120-cycle ramp take about 4,300 s, past 60 minutes on 2 cores.
     - medium
     - Offset and calibration search inside one transient with capped counts, written in the
       budget before each bench, and every stage timed on the first extracted netlist.
     - Budget, "Measured time of each stage" and "Projection": the offset bench took 354 s of one
       core for 40 samples and the noise bench 975 s for 1,053 decisions; the whole CI with both
       took 23.2 minutes on 2 cores
     - open until the calibration bench runs (``unbuilt:bench:calibration``)
   * - B2
     - A stop at the first flip leaves a residual sigma of step / sqrt(3), and a 120-cycle ramp
       holds the node 240 ns and drifts it about 1.8 mV at the input, so the residual rows are
       missed.
     - high
     - The input-referred step at the top of the range is at most 3.46 mV, and the droop during
       the residual search at most a quarter step.
     - none yet
     - open: charge pump not built (``unbuilt:cell:charge_pump``)
   * - B4
     - A noise fit over 9 points with N decisions has a relative error of about
       1 / sqrt(3.4 N / 9), so a design sized to exactly 1.0 mV passes or fails by chance.
     - high
     - About 1,050 decisions, and sizing margins tied to the counts (noise at most 0.85 mV,
       offset sigma at most 11.6 mV, residual sigma at most 1.55 mV, delay and energy at most
       85 % of their bounds).
     - noise bench in ``signoff run signoff/luslatch.toml``: 1,053 decisions at 9 points, and the
       fit prints the standard error of sigma (0.019 mV at 0.290 mV, 7 %);
       ``tests/test_noisefit.py`` (the printed error within a factor 1.5 of the spread over 50
       draws)
     - open: the sizer and its margins are not built (``unbuilt:model:sizing``)

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 25 20 12

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run that covers it
     - state
   * - 1
     - In phase 1 M10 and M11 feed current through M6 and M7 into TIP and TIN, so a noise bench
       that switches the latch sources on only in phase 2 leaves them silent while the signal
       integrates. With gm6 = gm1 / 2 the true variance is up to 1.5 times the simulated one. The
       case holds for the committed point: between STR1 and STR2 rising, M6 carries 13.7 uA on
       average against M1's 123 uA (schematic, tt, the delay deck with current probes on M1, M6
       and M10, ngspice-45, 2026-12-25).
     - high
     - Every source follows its device's own density at every moment, so those of M6, M7, M10 and
       M11 carry noise through phase 1 as their devices conduct. The onset point, where M6 carries
       2 % of the tail's peak current late in dSTR, is one of the four points of the static check.
     - ``tests/test_noise_sources.py::test_latch_devices_conduct_at_the_onset_point`` and
       ``::test_tables_match_noise_at_every_point`` (M6 at the onset point within 1 %)
     - closed
   * - 2
     - The residual rows depend on the pump step, and 1 fF of wiring swinging 1.8 V adds about
       half a 3.5 fC step, so rows measured with a schematic pump can read met while the
       extracted circuit misses them.
     - high
     - The charge pump is laid out and extracted in the same release as the calibration bench,
       and both residual rows stay pending until that bench runs the extracted pump with the
       extracted comparator.
     - none yet
     - open: charge pump not built (``unbuilt:cell:charge_pump``; both residual rows pending)
   * - 3
     - With dSTR an ideal interval equal at every corner, a line set to 150 ps at tt gives about
       200 ps at ss 1.62 V, and a delayed copy of STR1 as STR2 gives the state STR1 = 0 with
       STR2 = 1, in which M3 and M4 recharge TIP and TIN under a live latch.
     - high
     - STR2 is made from the cell's own STR1 net through a transistor-level line, so dSTR follows
       the corner and the extracted loads; STR1 is CK OR STR2, so STR2 always falls first. The
       project's rows clock_dstr_positive and clock_fall_order bind at every corner.
     - clock_order bench and rows clock_dstr_positive, clock_fall_order in
       ``signoff run signoff/luslatch.toml`` (69 to 123 ps and 82 to 158 ps over the corners);
       fault str1_falls_first, caught by spec:clock_fall_order
     - closed

Findings of the project's own runs
----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 25 20 12

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run that covers it
     - state
   * - P1
     - The comparator remembered its last decision: with M3 and M4 at 0.7 um, TIP and TIN started
       phase 1 unequal and +1 mV held for two cycles decided the wrong sign in cycle 2 at tt and
       at five other corners. The first delay bench alternated the sign only, the history that
       this memory helps, so its slow-corner figures were optimistic.
     - high
     - The delay bench measures all four histories and fails a run with any wrong decision; M3
       and M4 were widened to 1.7 um and the reset gap shortened (Comparator design,
       "Decision memory").
     - ``benches/delay.sp`` at every corner in ``signoff run signoff/luslatch.toml``
     - closed
   * - P2
     - The layout generator drew some finger counts wrong instead of refusing them: M5 in fingers
       under about 2 um gave a short or an extra nfet, and a 1 um M5 failed DRC (via.4a) unnoticed
       by bench-only sizing runs. M1 and M2 in 2 fingers leave TIP and TIN open.
     - high
     - A tail too short for its VSS via is refused with a message. In the layout of the second
       structure the tail's straps run past short fingers to the VSS track, and M1 and M2 in 2 fingers
       are drawn as 4 fingers of half width in each half (Comparator layout, "Input block").
     - ``tests/test_layout_lvs_cases.py::test_narrow_tail_fingers_match`` (the M5 points above and
       M1/M2 at 8 um in 2 fingers); ``test_small_lvt_short_strip_seed_and_large_points_match``
     - closed
   * - P3
     - The extracted layout had a systematic offset of more than 1 mV against the 0.05 mV budget:
       the axis crossings broke the mirror and TIP carried 1 % more wiring than TIN. At fs 1.62 V
       +1 mV decided the wrong sign in both histories while the schematic decided all four in
       362 ps.
     - high
     - Identical VSS shields around each crossing pair and a TAIL bus mirrored about the input
       crossing; every pair's extracted wiring now agrees within 0.002 fF.
     - ``benchmarks/pair_balance.py`` on the extracted netlist (0 of 35 rows outside tolerance);
       every history decides right at every corner in ``signoff run signoff/luslatch.toml``
     - open: the systematic offset is measured at tt only, 0.025 mV without mismatch (Comparator
       design, "Offset"). The layout of the second structure draws no shields; its twists leave 8
       of 45 rows outside tolerance, by up to 0.069 fF, and its offset is not simulated (Comparator
       layout, "Pair balance").

   * - P4
     - The layout generator reads the sizes of the upper half only. A design point with M4 at 3 um
       beside M3 at 1.7 um is drawn with M4 at 1.7 um and no message, and M1 and M2 with unequal nf
       stop it with an IndexError (found by probing the generator with these two points, 2026-12-25).
     - high
     - The generator refuses a design point whose mirrored devices (M1 and M2, M1c and M2c, M3 and
       M4, M6 and M7, M8 and M9, M10 and M11, M12 and M13) differ in w, l or nf, with a message that
       names both. M1 at 7 um in 2 fingers beside M2 at 14 um in 4, found while the fault
       m1_half_width was built, had been drawn with both at 10.5 um.
     - ``tests/test_layout_lvs_cases.py::test_unequal_input_pair_fingers_are_refused_with_a_message``,
       ``::test_input_devices_of_unequal_nf_are_refused``,
       ``::test_latch_partners_of_unequal_flavour_nf_or_length_are_refused``; unequal widths are
       drawn since the compact top cell (``::test_input_device_at_half_width_is_drawn_as_written``,
       ``::test_latch_partners_of_unequal_width_match``)
     - closed; the refusal of unequal widths is gone, each half being drawn at its own widths
   * - P5
     - The noise sources are white. At 1 GHz the kit's flicker term is still up to 31 % of a
       conducting device's density (M12 at the onset point), and below that it grows, so the noise
       bench leaves out a wander of the offset from one decision to the next. Sources that carried
       the whole 1 GHz density gave 0.346 mV where the white part gives 0.290 mV (found while the
       static check was written, 2026-12-25).
     - medium
     - None yet. ``trrandom`` makes white noise only, and ``trnoise``, which can add 1/f noise,
       does not repeat with a fixed seed here. The bench states the omission (Benches, "Noise
       sources").
     - none: no bench measures flicker noise
     - open
   * - P6
     - The second structure's extracted top cell has a systematic offset of -0.175 mV (the offset
       bench without mismatch, 2026-12-25), three and a half times the 0.05 mV budget. The input
       block's TIP/TIN twist bridges one net in li1 and the other in met1, and TIP carries 0.061 fF
       less wiring than TIN (Comparator layout, "Pair balance").
     - medium
     - The compact top cell runs TIP's met1 bar of the TIN/TIP twist 0.75 um on along the axis,
       which gives -0.025 mV (row V3; Layout record, "Compact top cell").
     - ``tests/test_systematic_offset.py::test_extracted_top_cell_holds_the_systematic_offset_budget``
       (the offset bench at tt without mismatch, within 0.05 mV)
     - closed
   * - P7
     - The first decision after a settled reset took 456.3 ps at ss 1.62 V, because TAIL drifts up
       while M5 is off.
     - high
     - M5 drawn as nfet_01v8_lvt (Comparator design, "Tail").
     - delay bench, instances fp and fn
     - closed
   * - P8
     - The documents named neither the input source, whose resistance slows the decision, nor the
       delay's reference point, STR1 rather than CK.
     - low
     - The Comparator design states both ("Figures" and the port tables).
     - none, documents only
     - closed

Review of the plan's second structure
-------------------------------------

These findings concern the second structure: the output inverters, the compact first stage, the
drawn clock drivers and the low-threshold devices. Their fixes are built with it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 25 20 12

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run that covers it
     - state
   * - R1
     - Energy met with schematic clock drivers would be lost when the drivers are drawn: wiring on
       S1B, S2B, STR1 and STR2 adds about 13 fJ at 1 fF each against a study margin of 0.8 fJ, and
       routes between separately extracted cells are in no extraction.
     - high
     - The clock drivers are drawn in the same step as the second structure, placed with the
       comparator in one top cell and extracted as one; energy and delay are met only on that
       netlist.
     - every bench of ``signoff run signoff/luslatch.toml`` instantiates ``comparator_top``, the
       comparator and its clock drivers drawn in one top cell and extracted as one, with lvs on
       clockgen and comparator_top; ``tests/test_clockgen_layout.py``
     - closed
   * - R2
     - Output inverters invert which output moves: with LP and LN reset to VDD, QP and QN rest at
       0 V and the winner rises, so a calibration loop that pulses the pump from the output that
       used to fall never steps, and the residual equals the raw offset.
     - high
     - Every bench and the noise points follow the new polarity, reading the decision as the sign
       of QP - QN; a bench-logic case with outputs resting at 0 V. The calibration logic is not
       built yet and must pulse the pump from the output that rises.
     - ``tests/test_bench_logic.py::test_outputs_resting_low_read_the_same`` (delay, energy and
       offset) and ``::test_noise_counts_the_same_with_outputs_resting_low``; every bench on the
       extracted top cell, whose outputs rest at 0 V, in ``signoff run signoff/luslatch.toml``
     - closed for the benches; the calibration logic waits for ``unbuilt:bench:calibration``
   * - R3
     - An LVT M6/M7 conducts about 20 ps before STR2 rises at tt, and TIN - TIP falls from 5.1 to
       0.7 mV by then while the latch sources are off; the latch term reads 0.68 to 1.3 mV
       depending on the window, across the 1.0 mV row.
     - high
     - Each device's source follows the device's own ``.noise`` density at every moment, so it is
       on whenever the device conducts, whatever STR2 does; the onset point, where M6 begins to
       conduct, holds a static ``.noise`` check. The tables are made from each device's own model,
       so an LVT latch device gets an LVT table.
     - ``tests/test_noise_sources.py::test_latch_devices_conduct_at_the_onset_point`` and
       ``::test_tables_match_noise_at_every_point``
     - closed; the committed point draws M6 and M7 (and M1, M2) as nfet_01v8_lvt, and their tables
       come from that model
   * - R4
     - Energy and delay met with 0.8 fJ and 12.8 ps to spare cannot be given back later, yet every
       noise lever costs one of them, so freezing the structure before noise and offset are
       measured can leave the noise row out of reach.
     - high
     - The offset and noise benches are built first, on the committed cell, and the second
       structure is sized with all four rows in the loop.
     - the offset and noise benches in ``signoff run signoff/luslatch.toml`` on the second
       structure; the search records of the Sizing record ("Second structure"), whose trials hold
       the input pair at or above the offset floor and whose chosen point was run through the
       offset and noise benches before it was committed
     - closed
   * - R5
     - With dSTR set both by the design point (88 ps at tt) and by the drawn line (66 to 130 ps
       over the corners), the model's integration time is about 40 ps short at ss 1.62 V and the
       predictions list blames the model.
     - medium
     - The dSTR line is generated from the design point, the design point records each corner's
       extracted dSTR, and the model reads it.
     - ``tests/test_dstr_record.py::test_recorded_dstr_matches_the_extracted_top_cell`` (tt and ss
       1.62 V against the design point's record); the clock_order bench at every corner in
       ``signoff run signoff/luslatch.toml``
     - closed for the line and the record; the model that reads it waits for
       ``unbuilt:model:gmid``

Review of the second structure's design change
----------------------------------------------

One reviewer read the specification and the change (output inverters on LN and LP, wiring of at
most 3 fF a signal net, the clock drivers drawn into one top cell with the comparator, an LVT latch
where the record needs it, and an optuna search on the extracted top cell) and worked cases on
schematic decks with 3 fF of wiring on each signal net, at ss 1.62 V and other corners. Nothing was
extracted for the review. The sizing points S0 to S3 are the reviewer's own guesses.

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 25 20 12

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run that covers it
     - state
   * - D1
     - Smaller M3, M4, M10 and M11 bring back the decision memory. With M3, M4, M10 and M11 at
       0.42 um (point S2, no line pair) the alternating history decided every negative cycle wrong
       at ss 1.62 V (27 C and -40 C) and at sf 1.62 V, while a constant history decided right in
       369 ps. M6 ties the low LN to TIP through the reset, so M3 and M10 must charge both.
     - high
     - Every search trial runs the four-history delay bench at ss, sf, fs and ff 1.62 V, and a
       corner without a decision of the right sign counts as 1 ns, far past the row. The searched
       range of M3, M4, M10 and M11 starts at 0.84 um.
     - ``tests/test_search.py::test_an_undecided_corner_counts_past_the_half_period``; the delay
       bench at all nine corners in ``signoff run signoff/luslatch.toml``
     - closed
   * - D2
     - With the lighter clock nets the dSTR line's constants no longer hold (54.5 ps at tt with no
       pair against 80.3 ps from the constants, 152 ps with one pair against 178 ps), and with no
       pair the first stage's gain at STR2's rise falls to 4.3 at tt and 2.2 at fs 1.62 V.
     - high
     - The constants are gone: the design point sets the number of line pairs, and ``luslatch
       dstr`` records the dSTR that the extracted top cell gives at each corner. The first stage's
       gain is not a search figure; noise and offset are measured by their benches on the chosen
       point.
     - ``tests/test_dstr_record.py::test_recorded_dstr_matches_the_extracted_top_cell`` (tt and ss
       1.62 V); the noise and offset benches in ``signoff run signoff/luslatch.toml``
     - closed for dSTR; the model's gain waits for the model (``unbuilt:model:gmid``)
   * - D3
     - An LVT latch on a small point still missed the delay row (451.9 ps at ss 1.62 V, 555.5 ps at
       -40 C), ff 1.62 V with two line pairs took 456.5 ps, a corner outside the planned search
       corners, and with two pairs LN and LP drooped to 1.353 V at ff 1.98 V before STR2.
     - medium
     - The search corners include ff 1.62 V, and signoff runs the delay bench at all nine corners
       and at -40 C and 125 C. The committed point has no line pair. The offset bench is run on
       the LVT point.
     - the delay and offset benches in ``signoff run signoff/luslatch.toml``; the crossings in the
       Sizing record
     - closed
   * - D4
     - The structure's energy floor with the first point's clock-driver gates lay above 300 fJ:
       point S1 drew 336 fJ at tt (139 fJ from VCLK) with only 3 fF of wiring.
     - high
     - The clock drivers' widths are searched with the comparator's (``SPACE`` in
       luslatch/search.py holds MN1 to MP6).
     - ``tests/test_search.py::test_point_text_sets_sizes_and_lvt``; the search records in the
       Sizing record
     - closed
   * - D5
     - A strong output PMOS lets the losing output rise to 0.53 V at tt and 0.86 V at ff 1.98 V with
       an LVT latch, which costs about 23 fJ and gains no delay. An offset floor scaled from the
       input pair alone leaves out the latch, estimated at 12.4 mV sigma against the 11.6 mV
       target.
     - medium
     - No bound on the glitch: it stays below VDD/2, so every bench still reads the right sign, and
       the energy bench counts its cost, which the search weighs. The offset is measured by the
       offset bench on the chosen point, not taken from the floor.
     - the energy and offset benches in ``signoff run signoff/luslatch.toml``
     - closed

Review of the repairs of the second structure
---------------------------------------------

One reviewer read the plan with the repairs of the second structure and the figures measured on its
extracted top cell (T rows, nothing simulated for the review). The V rows are findings of the decks
that measured that cell before the repairs were filed.

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 25 20 12

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run that covers it
     - state
   * - V1
     - With wiring on every net the extracted top cell draws 342.4 fJ at tt (213.4 fJ from VDD, 129.0
       fJ from VCLK) against 300 fJ. Without wiring it draws 264.7 fJ, and every net's wiring halved
       with TIP/TIN at 3 fF gave 303.8 fJ on a scaled copy. Redrawing the input block alone saves
       about 12 fJ.
     - high
     - The compact top cell redraws the input block, the latch block's LN and STR2 wiring and the
       clock drivers: 338.5 fJ. Eight of ten wiring bounds stay missed (row T1). The repair of the
       reset sized on this cell again in four recorded searches: 318.65 fJ (Sizing record,
       "Repairs of the second structure"), and the LVT tail of row P7 320.50 fJ. Sizing trades 0.39
       to 0.87 fJ a ps at ss 1.62 V and the point has 10.0 ps left, so the rest must come from the
       wiring bounds, which would bring it near 280 fJ.
     - the energy bench in ``signoff run signoff/luslatch.toml``; ``luslatch wiring`` in ``make
       extract``; the pending rows ``luslatch:spec:energy`` and ``unmet:plan:wiring``
     - open
   * - V2
     - The reset is incomplete at ss 1.62 V: STR1 falls 271 ps after STR2, so at the next CK rise
       TIP and TIN are 17 to 34 mV short of VDD and about 16 mV apart, set by the last decision.
       Without mismatch the cell shows 0.28 mV of memory (0.47 mV at -40 C, 0.054 mV at sf 1.62
       V), and with each input held on 20 fF after a sampling switch, + + + - - + at 1 mV was
       decided + - + - + -. The schematic does not show it; it comes from the extracted wiring.
     - high
     - MN3 at 1.2 um lets STR1 fall sooner after STR2, and M3/M4 at 1.05 um charge TIP and TIN
       faster. M10/M11 at 0.65 um in one finger keep LN and LP from the opposite lean that M10 at
       0.6 um showed at -40 C. M5 (3.5 um), M12/M13 (0.6 um in one finger) and M14/M16 (0.42 um)
       then took back the energy. Memory within +-0.008 mV at every corner, and within +-0.004 mV
       at ss 1.62 V -40 C and ff 1.62 V 125 C; no wrong decision with sampled inputs at any corner.
     - the rows ``memory`` and ``sampled_input`` in ``signoff run signoff/luslatch.toml`` at every
       corner; their stand-in cases in ``tests/test_bench_logic.py``; the crossings run of the
       Sizing record ("First decision after a settled reset")
     - closed
   * - V3
     - The extracted top cell reads -0.165 mV without mismatch against the 0.05 mV budget, so every
       -0.1 mV decision comes out wrong and the slope row cannot pass.
     - high
     - A capacitor study showed the offset moves 7 mV a fF of TIP's coupling to VSS and 13 mV a fF
       to a strobe. The TIN/TIP twist's li1 bridge carries 0.07 fF more to the substrate than its
       met1 bridge; TIP's met1 bar runs on along the axis, tuned on the bench: 0.75 um gave
       -0.025 mV at a692959, and at the repaired point 0.29 um gives -0.002 mV (memory bench at tt
       without mismatch; 0.25 um gave -0.025 and 0.33 um +0.021 mV).
     - ``tests/test_systematic_offset.py::test_extracted_top_cell_holds_the_systematic_offset_budget``;
       the seed point, which reads -0.075 mV, is a listed miss (``::test_seed_point_holds_the_systematic_offset_budget``)
     - closed for the committed point; open for other points, whose stub must be tuned again
   * - V4
     - The CK pin carries 6.86 fF of extracted load, charged by the benches' ideal source, so no
       figure counts it (about 22 fJ at 1.8 V), and a search can widen the devices on CK for free.
     - medium
     - The energy bench drives CK through a bench inverter on its own source and prints
       ``ck_energy_fj``, the charge of that source less an unloaded inverter's; the row keeps its
       definition. A row of the project's own, ``ck_energy``, holds it at most 22.5 fJ at tt, and
       the search adds it to the objective. The committed point draws 21.41 fJ, and the hand
       calculation of the CK net gives 21.90 fJ at a692959 (Benches, "energy").
     - the row ``ck_energy`` in ``signoff run signoff/luslatch.toml``;
       ``tests/test_bench_logic.py::test_ck_energy_counts_a_load_on_ck``;
       ``tests/test_clock_energy.py::test_ck_pin_energy_matches_hand_calculation``
     - closed
   * - V5
     - The input pair is drawn AABB over BBAA (a cross quad), while the specification, the layout
       manual, the pending list and row L2 say ABBA over BAAB.
     - medium
     - The input pair and M1c/M2c are drawn ABBA in the upper half and BAAB below, n fingers of
       each device in a row in units of four, with a dummy on VSS at both ends of each row.
     - ``tests/test_layout.py::test_input_pair_in_two_fingers_is_drawn_abba_at_half_width_between_dummies_on_vss``
       and ``::test_odd_nf_of_the_input_pair_is_drawn_in_three_abba_units_a_row``; LVS of every
       case in ``tests/test_layout_lvs_cases.py``
     - closed
   * - T1
     - A 3 fF goal per net can be met while energy is still about 30 fJ over: STR2 (2.97 fF) and
       LP/LN (2.55 fF) already met it, and bringing TIP/TIN and STR1 to 3 fF saves 12 fJ. Per fF
       the nets cost 0.4 (TAIL) to 8.1 fJ (S1B/S2B).
     - high
     - Per-net bounds at half of the earlier wiring (TIP/TIN 3.1, LP/LN 1.3, STR1 1.7, STR2 1.5,
       S1B + S2B 1.2, TAIL 5.3 fF, QP/QN at most 0.556 fF), printed by ``luslatch wiring`` beside
       each figure. At the committed point only QP and QN keep theirs.
     - ``tests/test_wiring.py`` (a case just past and just under a bound, the shared bound of S1B
       and S2B, missing and garbled input); ``luslatch wiring`` in ``make extract``; the pending row
       ``unmet:plan:wiring``
     - open: eight bounds missed (Comparator layout, "Wiring capacitance per net")
   * - T2
     - Minimising energy with the CK pin's energy beside it does not stop cost moving onto CK, since
       the row and the acceptance rule read the row alone.
     - medium
     - The row ``ck_energy`` (row V4), and ``luslatch search`` marks a trial accepted only where
       it meets every searched row and the energy plus the CK pin's energy is no higher than trial
       0's. The compact top cell lowered the CK pin's extracted load from 6.862 to 6.762 fF (Clock
       drivers and top cell layout).
     - ``tests/test_search.py::test_meets_only_where_the_sum_does_not_rise`` (the sum at the
       reference and just above it), ``::test_the_first_enqueued_trial_sets_the_reference`` and
       ``::test_objective_weighs_the_ck_energy_past_its_bound``; the row ``ck_energy``
     - closed
   * - T3
     - The offset bench's ramp cannot resolve a 0.05 mV memory bound and finds the flip point only
       after negative decisions.
     - medium
     - The memory bench bisects each flip point over +-2 mV to 3.9 uV, after a decision of the
       chosen sign before every trial, in two top cells of one transient, and prints both points
       and their difference (Benches, "memory").
     - the row ``memory``; ``tests/test_bench_logic.py::test_memory_reads_both_flip_points`` (a
       memory of +0.2 and -0.2 mV, and 0.06 mV about an offset), and the cases past the range, with
       a prior of the wrong sign, an undecided prior and the wrong sense
     - closed
   * - T4
     - M1c/M2c in one 0.5 um finger cannot be common-centroid, and drawing them later adds 1 to 2 fF
       on TIP and TIN against a met energy row.
     - medium
     - M1c/M2c are four fingers of 0.42 um at L 0.505 um, which keeps their W/L, drawn ABBA over
       BAAB in the calibration row of each half, before any energy row is met.
     - ``tests/test_layout.py::test_calibration_fingers_under_the_kit_minimum_fail_with_a_message``
       and ``::test_calibration_fingers_just_at_the_kit_minimum_are_drawn``; the committed point in
       ``tests/test_layout_lvs_cases.py``
     - closed
   * - T5
     - The sampled-input case at ss 1.62 V would judge the fixture switch's settling as much as the
       cell.
     - low
     - The sampled bench holds each input on 20 fF after a 100 Ohm ``sw`` switch, which settles
       in 2 ps, opened 250 ps before STR1 rises through VDD/2 at the cell's pins (Benches,
       "sampled").
     - the row ``sampled_input``; ``tests/test_bench_logic.py::test_sampled_switch_opens_before_str1``,
       ``::test_sampled_counts_decisions_past_the_threshold`` and the cases of a leak and of an
       undecided output
     - closed
