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
     - Not covered yet: search and calibration are not built. Range budget held by the line bench
       (``range_min_delay`` at both temperature ends).
   * - DR2
     - A gate and the sense amplifier's aperture in the detector's clock path made the loop lock late
       by 50 to 390 ps.
     - breaks static phase error and quadrature
     - No gate in the sampling path. The detector fires on every edge from a ref_buf branch that copies
       the 0 degree branch and its load; a hold flop after the decision picks one edge in eight.
     - The loop bench measures the flip point against the 0 degree tap at tt, ss and ff in every signoff
       run (``aperture_ps``, a listed miss beyond 5 ps): +18.3, +33.1 and +9.9 ps, so the budget is
       missed. ``make pd-aperture`` runs the same measurement alone. The ``static_phase_error`` row.
   * - DR3
     - A flat 16:1 tristate mux made the lowest-code line 2.5 ns at ss, so the search could lock at two
       periods.
     - breaks the minimum-delay row
     - 12 taps, at most four tristates on a node, one mux path and one output stage at the lowest code.
     - Line bench ``range_min_delay`` at -40 and 125 C at every corner.
   * - DR4
     - Codes crossed into the segment registers with no timing relation, so a register could capture
       a half-changed code.
     - corrupts the lane clocks
     - A load window, two reference cycles wide, four cycles after the logic's edge, and a latch-based
       clock gate in each segment's own domain.
     - ``make segment-load``: a code loaded at 16 phases of the window at tt, ss and ff (no failure at
       any corner). The ten-cycle transistor run of the loop bench shows all four registers taking the
       new code in one window.
   * - DR5
     - A multi-step coarse change, or a binary select decoded after the register, adds an edge.
     - adds an edge on the lane clocks
     - Thermometer select held in the register. Coarse moves by at most one per update in every mode.
     - ``make segment-load``: one-step coarse changes at coarse 0, 3 and 7 with fine 0 and 63, swept
       across the cycle at tt, ss and ff (no extra or missing edge). Logic bench assertion in every mode.
   * - DR6
     - The short transistor run tracked with the reset value of k, so model and transistors could not agree.
     - breaks model agreement
     - The preset write loads r, the fine step and k with the codes.
     - Preset built in the logic and used by the loop bench. ``model_agreement`` waits for the model.
   * - DR7
     - r taken from two dithering values of F, multiplied by four at the handover, gave 9 to 52 ps jumps.
     - costs margin
     - Handover moves one segment at a time by round(r) (see R4 below), so the error of r is not
       multiplied.
     - Logic bench: handover jump case. The model run across a handover waits for the model.
   * - DR8
     - The 0 degree tap lacked the register clock load of the other taps.
     - costs quadrature margin
     - Every tap drives the same load, with dummies where a tap lacks one.
     - Top-level netlist. The quad bench is not built yet.
   * - DR9
     - The line's supply sensitivity makes 20 mV of 10 MHz ripple worth 34 to 41 ps.
     - breaks the ripple row
     - RC filter on the line supply in bias_ref (about 20 ohm and 1 nF), its drop in the budget.
     - Line bench prints the supply sensitivity and the filter drop. The ripple bench is not built yet.
   * - DR10
     - Pairs that always toggle and registers clocked on every edge put the total near 4.5 mW.
     - breaks the power row
     - 12 taps; registers clocked only in the load window.
     - The power bench is not built yet.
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
     - The quad bench is not built yet.
   * - DR14
     - A stopped reference freezes the logic with the lock flag high.
     - wrong flag
     - A reference-activity detector in bias_ref clears the lock flag and holds the logic in reset.
     - bias_ref block bench with the reference stopped high and low. Logic bench case.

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
     - Measure the ripple row with tracking running. Once locked, base each update on a vote over at
       least one ripple period.
     - Not covered yet: the ripple bench and the vote are not built.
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
     - Logic bench handover case. Calibration and the update-step row wait for the sequencer and the
       model.
