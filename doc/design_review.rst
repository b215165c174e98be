Design review
=============

The plan was reviewed before any circuit was designed, and again later by reading the plan and the
specification. Each finding below is a failing case that the reviewers worked by hand. The table keeps
the fix taken and the test or run that now covers it, and says plainly where that test does not exist
yet. Entries whose cover is missing are also listed in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - At ss and 500 or 550 MHz the search ends at coarse 0, and calibration stepped a segment to code -1.
     - breaks lock at ss
     - Calibration steps down only from coarse 1 or more, else up, and fails only when neither fits. The
       ss lowest delay is budgeted at 1.60 ns so that stepping up has room.
     - Logic bench: the search ends at coarse 0 at ss and 550 MHz and calibration steps up, and one
       table for each failure cause ends in FAIL with the flag low. Model cold starts at 450, 500 and
       550 MHz at every corner (``lock_time``). Line bench ``range_min_delay`` at both temperature ends.
   * - DR2
     - A gate and the sense amplifier's aperture in the detector's clock path made the loop lock late
       by 50 to 390 ps.
     - breaks static phase error and quadrature
     - No gate in the sampling path. The detector fires on every edge from a ref_buf branch that copies
       the 0 degree branch and its load; a hold flop after the decision picks one edge in eight.
     - The remaining flip point is calibrated out at every start (RV3 and RV10 below): the model bench's
       ``flip_after_calibration`` row and the ``static_phase_error`` rows.
   * - DR3
     - A flat 16:1 tristate mux made the lowest-code line 2.5 ns at ss, so the search could lock at two
       periods.
     - breaks the minimum-delay row
     - 12 taps, at most four tristates on a node, one mux path and one output stage at the lowest code
       (eight taps since RV11).
     - Line bench ``range_min_delay`` at -40 and 125 C at every corner: 1.531 ns at worst (ss and
       125 C) in the signoff run of commit 5031647.
   * - DR4
     - Codes crossed into the segment registers with no timing relation, so a register could capture
       a half-changed code.
     - corrupts the lane clocks
     - A load window, two reference cycles wide, four cycles after the logic's edge, and a latch-based
       clock gate in each segment's own domain.
     - ``make segment-load``: a code loaded at 16 phases of the window at tt, ss and ff, rerun on the
       unit-cell fine loads with no failure at any corner (recorded in the design notes; the sweep takes
       about 20 CPU minutes a corner, so it is not part of ``make test``). The ten-cycle transistor run
       of the loop bench shows all four registers taking the new code in one window.
   * - DR5
     - A multi-step coarse change, or a binary select decoded after the register, adds an edge.
     - adds an edge on the lane clocks
     - Thermometer select held in the register. Coarse moves by at most one per update in every mode.
     - ``make segment-load``: one-step coarse changes at coarse 0, 3 and 7 with fine 0 and 63, swept
       across the cycle at tt, ss and ff (no extra or missing edge, rerun on the new segment). The
       logic bench checks every update of every case for a coarse move of more than one.
   * - DR6
     - The short transistor run tracked with the reset value of k, so model and transistors could not agree.
     - breaks model agreement
     - The preset write loads r, the fine step and k with the codes.
     - The preset also loads the offset code, and the loop bench takes r, the fine step, k and the
       offset from the model's calibrated loop at that corner. ``model_agreement`` at every corner.
   * - DR7
     - r taken from two dithering values of F, multiplied by four at the handover, gave 9 to 52 ps jumps.
     - costs margin
     - Each F is a successive approximation followed by the mean of 16 updates with two fractional
       bits, and an exchange moves one segment by round(r) (RV7 below).
     - Logic bench band-crossing cases at every corner (every update within 4 to 12 ps). The model's
       ``update_step`` includes the updates that carry an exchange.
   * - DR8
     - The 0 degree tap lacked the register clock load of the other taps.
     - costs quadrature margin
     - Every tap drives the same load, with dummies where a tap lacks one.
     - Top-level netlist; the quad bench simulates the whole top level with the window driven.
   * - DR9
     - The line's supply sensitivity makes 20 mV of 10 MHz ripple worth 34 to 41 ps.
     - breaks the ripple row
     - RC filter on the line supply in bias_ref (about 20 ohm and 1 nF), its drop in the budget.
     - Line bench prints the supply sensitivity and the filter drop. The ripple bench (every corner,
       tracking on) and the ``bias`` bench's ``filter_corner`` row.
   * - DR10
     - Pairs that always toggle and registers clocked on every edge put the total near 4.5 mW.
     - breaks the power row
     - 12 taps; registers clocked only in the load window.
     - Power bench at tt, 500 MHz (``power.total_mw``); the row is missed on the logic's power and
       listed.
   * - DR11
     - The impulse sensitivity form over a whole switching period diverges.
     - the jitter figure is meaningless
     - Sensitivity only inside each edge, with a charge-kick measurement alongside.
     - Not covered yet: the estimator is not built.
   * - DR12
     - The closed transistor loop projected at 40 minutes to 3.7 hours a corner.
     - breaks CI's time
     - Measure the cost per time point first and use the two-run form where needed.
     - Loop bench; cost and runtimes recorded in the design notes.
   * - DR13
     - Quadrature closed only as a root-sum-square with each sample re-locked.
     - costs quadrature margin
     - The quad bench re-locks each mismatch sample in its own run.
     - Quad bench ``quadrature`` at ss, ten samples, each re-locked by a code sweep in its own run.
       The row is missed (design notes, "Quadrature missed under mismatch").
   * - DR14
     - A stopped reference freezes the logic with the lock flag high.
     - wrong flag
     - A reference-activity detector in bias_ref clears the lock flag and holds the logic in reset.
     - bias_ref block bench with the reference stopped high and low. Logic bench cases: stops in
       tracking and in the search, acquisition and calibration, with the flag dropping at once, the
       codes held and no coarse move over one after the return.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A cheap supply filter (100 ohm, 200 pF) drops 120 mV at the line's current, so the ss line passes
       one period and search locks at two; the range bench ran the line without the filter.
     - breaks lock at ss
     - The line bench runs the line behind bias_ref's filter at its real current. The filter keeps about
       20 ohm and 1 nF, and its drop is part of the minimum-delay budget.
     - Line bench (``range_min_delay``, ``filter_drop_mv``). The quad and jitter benches and the model
       tables must include the filter when they are built.
   * - R2
     - With ripple at 10 MHz the tracking loop's corrections arrive late and add to it, about 45 ps
       against 35 ps, while the ripple bench held the codes fixed.
     - breaks the ripple row
     - Measure the ripple row with tracking running. The vote became an up/down decision counter to
       plus or minus N (RV6 below).
     - Logic bench ripple case (decisions that follow 10 MHz ripple leave the line where it was), and
       the ripple bench with tracking on.
   * - R3
     - A code register with no reset can power up with two thermometer boundaries, so two taps fight,
       the segment stops and never clocks its register again.
     - kills the IP at power-up
     - Every segment register resets asynchronously to code zero from rst_n, independent of its clock.
     - seg_register block bench: reset with the clock stopped. ``make segment-load``: a segment that
       powers up with two boundaries (taps 3 and 8 both on) at tt, ss and ff. Its output kept toggling,
       badly skewed (high for 1.47 of 2 ns at tt); a 3 ns rst_n pulse cleared the register to code 0
       with the reference running, after which the first window loaded a new code.
   * - R4
     - An all-segment handover by round(4r) multiplies the error of r by four, so an update that
       includes a handover can move the tap by 0 to 16 ps.
     - breaks the update-step row
     - Hand over one segment at a time by round(r). Calibrate with k = 1.
     - Replaced by the exchange beside a full update (RV7). Logic bench band-crossing cases; the model's
       ``update_step`` at every corner.

Review of the first loop
------------------------

The first loop (every block a first-cut transistor circuit, locked at tt, ss and ff in the two-run
form) was reviewed by reading its netlists, benches, notes and CI figures, and the revised plan was
then reviewed once more for faults between its parts. Apart from one check run of the fine counts at
tt, the figures below were worked from the notes or by hand.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RV1
     - Binary fine loads gave counts of 0.51 to 1.60 times the mean at tt, so k = 3 made 3.75 ps at one
       code and over 12 ps at another; the settling run's straight-line table hid it.
     - breaks the update-step row
     - Fine loads from one repeated unit capacitor, upper bits unary; the model's table carries every
       count at coarse 0.
     - Line bench ``fine_count_ratio`` (own row, 0.65 to 1.25) at every corner and both temperature
       ends. Model ``update_step`` over 11 lock points at every corner. On the drawn segment the
       upper and lower cells of a switch pair carried unequal wire, which put the count into bit 1
       at up to 1.27 of the mean; metal stubs on the lower cells even them (design notes, "Update
       step on the extracted segment"). Since each exchange takes a window of its own (RV21) the row
       is met at every corner, ss at both temperature ends.
   * - RV2
     - Each segment's falling edge 66 ps behind its rising one at tt.
     - costs the duty row
     - Falling within 10 ps of rising per segment.
     - Line bench ``edge_balance`` (own row). Not met after three attempts (design notes); listed in
       ``signoff/pending``. The quad bench's duty figure (stretch row) reads 4.3 to 6.9%.
   * - RV3
     - Flip point +18.3, +33.1 and +9.9 ps (tt, ss, ff), 3/4 of it in the 270 to 360 degree interval.
     - breaks quadrature
     - Offset calibration at every start (RV10).
     - Model bench ``flip_after_calibration`` (own row, 3 ps) at every corner; the full bench at both
       temperature ends, recorded in the design notes. ``static_phase_error_budget`` (own row, 15 ps).
   * - RV4
     - The ten-cycle run's control drifted +1.7 to +3.2 ps from a node not found.
     - blurs the ten-cycle figures
     - The node is vline, charged during the still phase; the run starts from an operating point of
       the loop at rest with vline set for the loaded filter.
     - Loop bench ``transistor_control_drift_ps`` at every corner.
   * - RV5
     - ``.ci/run`` took 3,746 s with two of nine benches built.
     - breaks CI
     - One segment stepped through its register for the tables, a short detector form, segment-load
       as a recorded make target.
     - ``.ci/run`` on a clean clone of commit f49bf57 took 2,541 s; each bench's wall time is in the
       design notes ("CI over 45 minutes"). The 30-minute aim is not met.
   * - RV6
     - A vote over 16 reference cycles ties in lock and beats against 10 MHz ripple.
     - breaks the ripple row
     - Up/down decision counter to plus or minus N (N = 4 in tracking, 1 before).
     - Logic bench ripple case; the ripple bench at every corner with the decision counter at N = 4;
       the ``bias`` bench's ``filter_corner`` row (5 MHz at -40 and 125 C, every corner).
   * - RV7
     - Round-robin dealing brings all four fine codes to 63 together, and cutting the update there
       nets 1.3 to 4.5 ps.
     - breaks the update-step row
     - A delay-neutral exchange of one segment beside the full k counts, at most one an update.
     - Logic bench band-crossing cases; model ``update_step`` with exchanges.
   * - RV8
     - Counts within 0.5 to 1.5 of the mean still let k = 3 make 13.4 ps at ss.
     - breaks the update-step row
     - Every count within 0.65 to 1.25 of the mean, k nearest 8 ps (now 7.5 ps, design notes, "k on
       its boundary at ff").
     - As RV1.
   * - RV9
     - One switch a unit capacitor doubles the fine node's drain, about +25 ps a segment at ss, and
       calibration can no longer step up at 550 MHz.
     - breaks lock at ss
     - 32 minimum switches, 13.44 um of drain as in the first cut; the lowest ss line stays near its
       first-cut 1.546 ns.
     - Line bench ``range_min_delay``: 1.551 ns at ss and 125 C in the signoff run of commit f49bf57,
       5 ps over the first cut. Logic bench search ending at coarse 0 at ss and 550 MHz. The drawn
       segment is about 32% slower than the schematic at its lowest code (block testbench, design
       notes "Layout"), so the extracted line is not in the benches yet. The path sized twice for its
       wires gave 1.640 ns on the extracted line at ss and 125 C, but doubled the line's current and
       was not adopted (design notes, "Whole path sized for the drawn wires"). Since RV19 calibration no
       longer depends on the lowest delay; the eight-tap segment keeps the 13.44 um of switch drain.
   * - RV10
     - A gate-delay replica misses the flip point by 6 ps over the corners.
     - breaks quadrature at ss
     - A second StrongARM on the 0 degree tap and a switched-load DAC in the 0 degree branch, set by
       successive approximation.
     - Model bench ``flip_after_calibration``; logic bench case with an offset beyond the DAC's range.
       Quad bench ``quadrature`` (missed, by the spine's mismatch).

Review of the calibrated loop and the drawn segment
---------------------------------------------------

The calibrated loop (search, offset and gain calibration, the model at tt, ss and ff) and the first
drawing of one segment were reviewed by reading the netlists, the RTL, the model, the benches, the notes
and the figures of a clean-clone ``.ci/run``, and by cold starts of the model at nine frequencies it had
not been run at. A second review then read the revised plan. The plan was fixed for each finding.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RV11
     - The drawn segment, extracted, takes 514 ps at its lowest code at ss and 125 C against 388 ps on
       the schematic, so four segments exceed one period at 550 MHz; codes 8 to 11 never lock, yet all
       their pairs toggle.
     - breaks range and lock once extracted; power
     - Eight taps in two groups of four with a NAND2 between them, seven pairs and a dummy, seven
       thermometer bits; wire estimates from the first drawing's extraction.
     - The eight-tap segment is drawn (``layout/segment.py``) and ``signoff run
       signoff/yqs_segment.toml`` signs it off alone: DRC in Magic and the kit's deck, LVS, C-only
       extraction and ``segment_fine_range`` at every corner and both temperature ends (1.565 coarse
       steps least, at ss and 125 C; lowest code 417.1 ps there against the 435 ps budget). In the
       models configuration the extracted segment takes the place of its children, so the line,
       model and loop benches simulate it in all four positions: ``range_min_delay``,
       ``range_max_delay``, ``fine_range`` and ``band_overlap`` at tt, ss and ff, both temperature
       ends (figures in the datasheet, from the ``.ci/run`` named there). The schematic keeps no wire
       estimates.
   * - RV12
     - "Late" lasts only from T to 3T/2 - 4 delta. A shared step of four coarse codes, a first trial of
       128 fine counts, or a held line after the reference returns at another frequency can jump past
       it, and the loop locks at two periods.
     - false lock at 2T
     - The search steps one segment at a time and returns to the last shared code that read early.
       Acquisition counts F up by at most 8. After a stop the logic searches again, and in tracking
       after a one-sided run of 128 decisions (RV23).
       The model and the settling run draw each tap's pulse with its measured fall minus rise.
     - Logic bench: 4 delta of 400 ps at ss and 550 MHz, a 261 ps late window at ss, the measured
       ss table at -40 C, cold starts at every 10 MHz from 450 to 550 MHz at each corner with the flag
       never up near 2T, and a stop at 450 MHz with a return at 550 MHz. Model bench at ss on both
       temperature ends. A single jump past the window is stepped back by the next decision in the
       model, so the old search's mutants pass these cases (design notes). The logic bench's tables
       are the extracted segment's (tt, ss, ff and ss at -40 C, each with its measured fall minus
       rise). A preset two coarse codes above lock at ss puts the line at 1.59 T, past the window;
       since RV23 it ends locked at T (below).
   * - RV13
     - After a reference stop the first clk_logic edge acts on a decision from before the stop, so a
       window can carry two updates.
     - adds edges after a stop; a wrong r
     - ``active`` and ``settled`` clear asynchronously with the reference synchroniser; the model
       restarts the divider at a chosen count on a return.
     - Logic bench: a stop and a return at each of the eight divider counts in search, acquisition,
       calibration, tracking and a preset ramp at tt, ss and ff, with every window checked for at most
       one update and no coarse move over one. A mutant with clocked ``active`` fails 30 of them.
   * - RV14
     - The update-step figure and check took the size of each correction, so a wrong-way exchange passed.
     - a wrong-way correction passes
     - Every correction is signed by the decision that made it.
     - Model ``update_step`` (signed, smallest and largest) at every corner, and the logic bench's step
       check, signed the same way.
   * - RV15
     - The model's correction was 1.05 and 1.15 times the transistor loop's at ss and ff, because the
       tables ran at a fixed 1.5 mA sink on vline.
     - thins the update-step margin unseen
     - Tables at the vline the loop settles to; the ratio of the two corrections is a row, 0.9 to 1.1.
     - Loop bench at every corner: ``correction_ratio`` (own row, 0.9 to 1.1) and
       ``table_vline_offset_mv`` (table runs' vline against the loop's). Three causes were found on the
       way, one of them the detector's pull on tap360 (design notes, "Correction ratio 1.18 at ff").
   * - RV16
     - The planted logic fault reset N to 1, a legal value, and was caught only by a restated constant.
     - the fault proves nothing
     - A behavioural fault that a behavioural case catches.
     - ``tests/faults/search_forgets_early.patch``: the search never records that it saw early, so it
       runs off the top; the logic bench's two-period cases fail, and the fault fails the
       ``logic_bench`` row.
   * - RV17
     - Ten mismatch samples at ss put the far-lane spacing at -30.8 to +53.4 ps; most of it is in the
       spine, and a sample costs 2.9 GB and 600 CPU s, so the quad bench is not in CI.
     - breaks the quadrature row at ss
     - spine_rep sized for matching; the spine's mismatch measured alone; a quad bench cheap enough for CI.
     - Not covered yet. The quad bench has run ten samples on the twelve-tap schematic only, outside
       CI (``make quad``); spine_rep is not resized. Listed in ``signoff/pending``.
   * - RV18
     - The line drew 1.58 mA from vline at tt (about 2.84 mW) against 2.6 mW for line and ref_buf.
     - puts the power row at risk
     - Eight taps; 2.4 mW for line and ref_buf at tt.
     - Power bench at tt, 500 MHz, on the extracted segment, each block's supply probed (the spine
       left out), beside the plan's shares. Line and ref_buf came to 2.03 mW in its first run on
       the schematic segment and 3.10 mW with the extracted one in the ``.ci/run`` of commit
       30888d5, where the code registers' loads in every window take 0.70 mW of vdd; the logic is
       over its share too, and the row is listed. Before it, the loop bench's supply probe on the extracted segment read the whole loop's vline current at tt and 500 MHz (the datasheet gives the figure
       of the ``.ci/run`` it names; 1.488 mA, 2.68 mW from the 1.8 V vddl, in the signoff run of the
       first drawing's commit), against 1.388 mA on the schematic without wires; the line and
       ref_buf alone are over the 2.4 mW budget once ref_buf's own share is added (design notes,
       "Chain stopped past the tap in use").
   * - RV19
     - Calibration at coarse 0 needs F >= r + 10, which ties it to the lowest line delay; with the
       extracted segment neither direction fits at ss and 550 MHz.
     - breaks lock at ss
     - A switched calibration load on the detector-clock branch for both F measurements of a step-up
       calibration; its delay cancels out of r.
     - Logic bench: a step-up calibration at ss and 550 MHz with the load, cal_en high exactly over
       all three F measurements and r within one count of the step (RV22); model cold starts at every corner with the
       load's measured delay (``cal_load_ps`` in the model bench: 149, 176 and 201 ps at ff, tt and ss,
       1.72 to 2.08 coarse steps over both temperature ends). The same on the extracted segment: the
       logic bench's step-up calibration at ss and 550 MHz and its cold starts at ss from 450 to
       550 MHz at 125 and -40 C run on the extracted segment's measured tables, with the load's
       measured delay (199 ps at ss); at ss and 125 C every lock point is at coarse 0 and calibrates
       upward through the load.
   * - RV20
     - With a NAND3 the taps of the group whose nfet sits low in the stack are about 10 ps slower, so one
       r misprices the exchange at the group crossing and the crossing sets the band overlap.
     - breaks update step at ff; thins overlap
     - A symmetric NAND2 (two half-width stacks in opposite order); fine range at least 1.43 times the
       largest coarse step.
     - Line bench: every coarse step at every corner and both temperature ends, the step into the
       second group within about 1% of the others; ``fine_over_largest_step`` printed beside
       ``band_overlap``. Logic bench: supply drifts carrying exchanges across every band end both
       ways at each table (RV21). On the extracted segment's ff table the group crossing's step is
       still the longest (26.7 counts against 25.2 to 26.5 for the others); since each exchange takes
       a window of its own, its error no longer rides on an update.

Review of the extracted loop
----------------------------

The loop with the drawn segment extracted into all four positions was reviewed by reading its
netlists, logic, model, benches and pending list and the logs of a clean-clone ``.ci/run``, by
runs of the loop model on the extracted tables (cold starts at nine frequencies, supply drifts in
lock and during start-up, reference stops), and by transistor runs of the loop in its limit cycle.
RV21 to RV25 and RV29 are logic, model and logic bench, and are covered below. RV26 to RV28 and
RV30 are covered by the models configuration's signoff run in ``.ci/run`` (its loop, line and model
benches on the extracted segment; first passed on a clean clone of commit 04e15c1) and by the segment's own sign-off (``signoff run
signoff/yqs_segment.toml``), as each row says.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RV21
     - The update-step row's miss (+13.85 ps at ss and -40 C, 460 MHz) and the ff drift case's
       +12.07 ps are an exchange made in the same window as an update: the bands' steps differ by
       about one count from one rounded r, and that error rides on the update.
     - breaks the update-step row
     - A window that would exchange makes the exchange alone (coarse +-1, fine -+round(r)); the k
       counts follow in the next window, in the direction that asked for them.
     - Model bench: ``update_step`` over updates alone and the ``exchange_step`` row (every exchange
       window within +-12 ps) at tt, ss and ff, ss on both temperature ends. Logic bench: drifts
       across every band end of each table, exchanges both ways, every exchange window within
       +-12 ps, and in every case an exchange window that moves more than one segment fails.
   * - RV22
     - LOWEST reset to 12.5 coarse steps, the schematic's, where the extracted tables read about
       11.3, so the fine step read about 5% low and k came out one high at ff; the logic bench took k
       within one, r within 10% and LOWEST anywhere from 11 to 14 steps.
     - thins update step at ff; hides calibration errors
     - LOWEST resets to 181 (11.31 steps). The aim for k became 7.5 ps, since calibration reads the
       counts near the lock point and the ff table's mean count lies on the 8 ps aim's boundary
       (design notes, "k on its boundary at ff").
     - Logic bench, every cold start and drift case: k as the table's mean count at the lock codes
       gives it (either neighbour within 2% of a boundary), r within one count of the step in the
       counts that calibration crosses and within 10% of the step in the band's mean counts, and
       LOWEST's reset exactly 181.
   * - RV23
     - A drift of half the loop's slew rate at ss gives 16-decision one-sided runs, the flag falls and
       the logic searches again (a 590 ps phase hit). The other way, a preset or a manual exit at
       1.59 T at ss walks to 2 T with the flag up, since the search came only on a fall of a flag
       that was up.
     - phase hit in lock; false lock at 2 T
     - The flag still falls on a 16-decision run, but tracking carries on and the flag rises after
       the next balanced window. The logic searches again after a reference return, on saturation
       at an end of the line, or on a one-sided run of 128 decisions counted in tracking whether the
       flag is up or not.
     - Logic bench: a supply drift at 0.8 of the loop's slew rate down and up at each table with no
       search; period steps from 500 to 480 and 520 MHz with no search; a preset and a manual exit at
       1.59 T at ss, each ending locked at T; the saturation cases, where the search starts at the
       top.
   * - RV24
     - r came from two values of F taken about half a microsecond apart, so a supply still settling
       after power-up moved the line between them: r up to 16% off and updates to 13.5 ps.
     - breaks the update-step row after a drifting start
     - Three values in the order A, B, A', r = B - (A + A')/2; where A and A' differ by more than one
       count, calibration runs again from A'.
     - Logic bench: cold starts with the supply settling from 3% fast or slow at 1% a microsecond and
       drifting 1% at 0.1% a microsecond, at each table: r and k checked as for RV22, updates 4 to
       12 ps, the flag within 10 us. Model ``lock_time``.
   * - RV25
     - Two of the five listed logic misses were cases whose premise the table does not hold, and a
       listed check dropped every later failure of its case, whatever its size or sign.
     - a listed miss hides any failure
     - Each listed miss carries the bound of its figure and every failure of it is judged against
       that bound; a row whose reason starts with "premise" is counted apart from the design's
       misses.
     - ``make logic-bench-test``: lists without a bound, with a reversed or garbled one, and a failure
       outside its bound all fail; one inside its bound counts as a miss. The two premise rows are in
       ``signoff/pending``; no miss of the design is listed.
   * - RV26
     - At the same codes the transistor loop's line is about 37 ps longer than the model's tables,
       since the one-segment table bench loads its taps less than the loop does; the count row judges
       11 of 63 counts.
     - thins range and count margins unseen
     - Taps loaded as in the loop in the table and line benches (spine repeater with its wire and
       the next repeater, detectors on the 0 and 360 degree taps, the next segment's dummies). The
       loads alone left the transistor loop 14.4 ps late of the model at tt; the rest was the drive
       of a segment by the segment before it, so a short run with a segment before the measured
       one gives a driven segment's excess, three quarters of it in every table entry. A
       four-segment extracted line at the two range corners, and every count judged.
     - Loop bench at tt, ss and ff: ``model_lock_offset_ps`` and ``_updates``, the first
       limit-cycle run's error at the model's lock codes against the transistor loop's lock point
       (+0.48, -0.40 and +0.41 updates at tt, ss and ff in the ``.ci/run`` of 04e15c1). Line bench: the count row on every
       count of the model's table at the six corner-temperatures, the four-segment line at ss and
       125 C and at ff and -40 C printed beside the rows' figure (``four_segment_min_delay_ns``,
       ``four_segment_max_delay_ns``). Model bench: the chained run's excess at each input.
   * - RV27
     - The static phase error row's figure comes from the behavioural settling run; no transistor run
       dithers in lock.
     - the binding row has no transistor figure
     - A transistor run of the loop in its limit cycle at every corner, preset at the transistor
       loop's own lock codes (a second run where the first is more than one update off), four
       updates; the settling run's figure is the plan's budget row.
     - Loop bench at tt, ss and ff: ``static_phase_error`` (the limit-cycle run's mean over whole
       logic periods, its pp inside a period printed beside it), ``correction_ratio`` from the
       same run, ``static_phase_error_budget`` (settling run, 8 ps).
   * - RV28
     - The ss -40 C model input takes its flip points, offset DAC table and calibration-load delay from
       the 125 C runs.
     - minor
     - Measure them at -40 C, or say which are carried over and why.
     - Model bench at ss: every measured value of the -40 C input (detectors, offset DAC, window,
       calibration load, tables) from runs at -40 C, each run's log checked for that temperature;
       the bench prints each value at both ends (flip points +2.9 ps, offset code 15 to 17, window
       +10.7 ps, calibration load +4.4 ps at -40 C in ``signoff sim``). Its ``flip_after_cal_ps``
       row takes both ends.
   * - RV29
     - The planted search fault runs off the top in every case, so the two-period check has never been
       seen to fail.
     - the 2 T guard is untested
     - A second search fault that ends at two periods.
     - Fault ``search_shared_only`` (the crossing judged only at shared codes): on the ss table
       with a 261 ps late window the search ends past one period. Once the checks of RV32 came in,
       calibration ends those cases in FAIL, so the bench fails on their missing lock flag rather
       than on a flag at 2 T.
   * - RV30
     - Each load window's charge, drawn by the code registers through the line's supply filter, dips
       vline by about 3 mV; the tap follows (7 ps pp at tt, 15 at ss) and the static phase error read
       on transistors is about -10 ps.
     - static phase error off by 10 ps; jitter at the logic rate
     - The code registers and their clock gate on vdd, the register rows' rail strapped apart in
       the drawing; then the fine decode on vdd too, so that every fine switch gate reaches one
       level.
     - Segment sign-off (DRC, LVS, pex, segment bench) with the register rows and the fine decode
       on vdd. Loop bench at tt, ss and ff: ``window_charge_pc``, what a load window draws from
       vline over the steady load (+0.09 pC at tt against 3 to 5 pC before), and the limit-cycle
       run's pp inside a logic period.
   * - RV31
     - The hold flop takes the last reference edge before the logic's clock edge, so the decisions
       reach the logic one reference period (1.82 ns at 550 MHz) before clk rises, while their paths
       through the sequencer's next-state logic take about 12.5 ns at the slow corner.
     - breaks the logic's setup row
     - An earlier reference edge would see the codes from before the last window and add a logic
       cycle to the loop, so the logic now computes both outcomes of each decision from its
       registers and lets the decision select between them, proven equal to the earlier logic in
       Yosys. The slack is still negative, on register paths and on the select's depth.
     - Flow bench (``flow.setup_slack_ns``) with the port delays set from the divider's timing;
       listed in ``signoff/pending``.

Review of the locked loop with its flow, power and ripple benches
-----------------------------------------------------------------

The loop after the drift, window-charge and flow, power and ripple work was reviewed from a
clean-clone ``.ci/run`` of baa4fdb, by reading the sequencer, the search, the fine count,
bias_ref and parts of the benches and configurations, and by model runs on the committed extracted
tables: cold starts in and above the range, drifts, presets, stops and returns. RV32 to RV34 are
logic and logic bench, RV38 is the flow. RV35's circuit half, RV37 and RV39 are for the next work
on the loop, which also adds the quad and jitter benches; the rows say what stands.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - RV32
     - Cold starts above the line's range (ss 600 to 700 MHz, tt 800 MHz), a supply drift that slows
       the line 27% at 471.3 MHz, and presets at 1.95 T all end with the flag up and the line near
       two periods. The search assumed that its lowest codes read early, and the fine-step
       arithmetic took REF_PS for the line's length.
     - a lock a period late with the flag up
     - Where REF_PS is under 1.818 ns the search's first decision at the lowest codes must read
       early, else FAIL with cause 4 (reference outside the line's range). Above about 800 MHz the
       lowest codes read early again, so calibration also ends in cause 4 on a count that goes one
       way throughout, or on a step under 3/4 of the held one (3.33 ps from reset). The flag rises
       only while the line by FINE_STEP at the present codes lies within 3/4 to 4/3 of REF_PS
       (the plan's 25% could not hold a return across the band with REF_PS left; design notes,
       "The estimate's band"). A preset or manual exit that fails it searches again; a stop and
       return searches again from FAIL too.
     - Logic bench at the tt, ss, ff and ss -40 C tables: cold starts from the first reference
       above each lowest line to 1 GHz in 50 MHz steps, a supply drift past the slow corner and
       back, presets and manual exits at 1.9 and 1.95 T, a return to 500 MHz after a FAIL of this
       kind; the flag never up with the line more than 25% from T. Fault
       ``search_skips_bottom_check``, caught by the cold starts above the range (the search must
       stop before calibration where the lowest codes read late).
   * - RV33
     - The decision counter fired only at exactly plus or minus N, so a smaller N written in lock
       wrapped a count past it (one-sided runs of 14 against 4).
     - a register write nearly drops the flag
     - The counter fires at N or more either way, in the direction of its sign.
     - Logic bench at every table: N written 4 to 2, 2 to 4, 4 to 1 and 1 to 7 in lock; no run
       longer than the larger N plus one, the flag stays up.
   * - RV34
     - A REF_PS write never reran the arithmetic, and a search after a return calibrated with a
       stale REF_PS (k = 3 and updates to +13.11 ps at tt after 550 to 450 MHz).
     - updates out of band after a reference change
     - A REF_PS or LOWEST write reruns the arithmetic on the present codes once the flag is up and
       the second balanced window after the write has ended (on the calibration's own counts a
       reference step since then put k 7% off at ff). A calibration that finds a step more than 10%
       off the held one keeps the held one and sets STATUS[15].
     - Logic bench at every table: REF_PS left at its reset through cold starts at 450 and
       550 MHz and written in lock (k as with REF_PS written from the start), reference steps to
       460 and 540 MHz with and without a write, a return at 450 MHz after 550 MHz with REF_PS
       left (STATUS[15], the step kept); every update 4 to 12 ps.
   * - RV35
     - Power 4.648 mW against 4 mW; the logic drew 1.31 mW, about 190 flops holding still in
       tracking seeing every clock; the code registers load in every window.
     - breaks the power row
     - Logic half: clock gates on the fine count, the search, the offset calibration and the
       calibration registers, beside the fine-step datapath and the register file, proven equal to
       the logic before them (``make logic-equivalence``). Circuit half, a load enable for each
       segment and a power bench driven from a locked trace: not built yet.
     - Power bench at tt (logic from OpenSTA on the routed netlist with a locked model run's
       activity); the power row stays listed in ``signoff/pending``.
   * - RV36
     - ``.ci/run`` started as a new user stops before any test: pip refuses to install into the
       system's externally managed Python.
     - a fresh machine cannot run the tests
     - ``make`` builds a virtual environment under build/ on the system's site packages and puts it
       first on the PATH of every bench; ``.ci/run`` installs python3-venv where it is missing.
     - ``.ci/run`` on a clean clone with an empty HOME and the system PATH (design notes, CI).
   * - RV37
     - CI took 3,572 s with the quad and jitter benches still to come.
     - CI cannot take the last benches
     - Block runs go through a run cache, so the model, ripple and power benches take the loop
       bench's and the line bench takes the model bench's at its corner-temperatures; global
       routing keeps met1 and met2 for pin access. Not built yet: cheaper table and loop runs.
       ``.ci/run`` prints its children's CPU time beside its wall time.
     - ``.ci/run`` wall and CPU time in the design notes: 4,328 s and about 9.0 CPU-hours on a
       clean clone of 70ddc72, over both aims; still open.
   * - RV38
     - The flow stopped at its 40-minute limit inside repair_timing, and its router ran on after
       the time-out.
     - CI passes or fails with the machine's load
     - repair_timing capped at 200 passes an endpoint and 1,500 a call on the worst half of the
       failing endpoints; the flow runs in its own process group, ended whole on a time-out far
       above its wall time; setup timed at both 1.60 V slow views.
     - Flow bench: ``repair_passes_*`` and the wall time printed; its time-out test on a command
       that leaves a child behind.
   * - RV39
     - The detector flips 4.1 to 8.7 ps earlier in the loop than in its bench.
     - thins the quadrature budget
     - Not traced yet.
     - Loop bench's ``limit_cycle_centre_offset_ps``, printed at tt, ss and ff.

Found later
-----------

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - L1
     - Writes at the first two clk_logic edges after rst_n are dropped; the datasheet said to
       write REF_PS before enable, which resets to 1.
     - step and k 10% off, unseen
     - Datasheet rows corrected.
     - RTL read; one Icarus run.
