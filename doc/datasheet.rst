yucquadspine datasheet
======================

yucquadspine gives a four-lane, 1 Gb/s half-rate receiver its 0°, 90°, 180° and 270° clocks on
SKY130. A digital delay-locked loop locks four equal line segments to one period of a 450 to 550 MHz
reference, and a repeater spine carries the four phases past the lanes at a 150 um pitch.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
   * - Supplies vdd and vddl
     - 1.71 to 1.89 V
   * - Temperature
     - -40 to 125 C
   * - Reference
     - 450 to 550 MHz, 500 MHz nominal
   * - Logic clock (clk_logic)
     - reference / 8
   * - Drawn segment
     - eight taps, 100 x 153 um (15,293 um2); every line and loop bench simulates it extracted
       (C only) in all four positions

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - ref_in
     - in
     - reference clock
   * - rst_n
     - in
     - reset, asserted asynchronously (the segment code registers too), released on clk_logic
       through two flops: the register port takes writes from the third rising clk_logic edge
       after rst_n rises and drops earlier ones, with no sign in STATUS
   * - reg_addr[3:0], reg_wdata[15:0], reg_we
     - in
     - register port, clk_logic domain
   * - reg_rdata[15:0]
     - out
     - register read data
   * - clk_logic
     - out
     - reference / 8
   * - locked
     - out
     - lock flag
   * - l0c0 ... l3c270
     - out
     - the four phases at each of the four lane taps
   * - vddl, vdd, vss
     - supply
     - line supply (filtered inside to vline), supply of the other blocks, ground

Registers
---------

.. list-table::
   :header-rows: 1

   * - Address
     - Name
     - Contents
   * - 0
     - CONTROL
     - [0] enable (reset 1, so the search starts at reset release), [1] manual codes (reset 0),
       [5:2] lock window W = 4(n+1) updates (reset 1, 8 updates), [9:6] loss run L = 4(n+1)
       one-sided decisions (reset 3, 16 decisions), [12:10] decision threshold N in tracking
       (0 reads as 1; reset 4)
   * - 1
     - REF_PS
     - reference period in ps (reset 2000); written after reset release, as under rst_n, and
       after every change of the reference. With ref_ok high at reset release, the search's first
       decision at the lowest codes, at the eighth rising clk_logic edge after rst_n rises, checks
       it against the line's range, so a write at the third to seventh edge reaches that check; a
       write during the search is used by the calibration. A write in lock reruns the fine-step
       arithmetic on the present codes once the flag is up and a balanced window has passed, and
       sets FINE_STEP and K
   * - 2
     - STATUS
     - [3:0] state (0 idle, 1 search, 2 acquire, 3 calibrate, 4 track, 5 ramp, 6 fail), [4] locked,
       [8:5] loss-of-lock count, [9] calibration failed, [12:10] cause (1 search ran off the top,
       2 neither calibration direction fits, 3 r out of range, 4 reference outside the line's
       range: the lowest codes read late, a count went one way throughout, or the line by the fine
       step lies outside 3/4 to 4/3 of REF_PS), [13] offset at a DAC end, [14] reference stopped,
       [15] REF_PS looks stale (a calibration found a step more than 10% off the held one and kept
       the held one)
   * - 3
     - R
     - fine counts per coarse step r, two fractional bits
   * - 4
     - FINE_STEP
     - fine step in ps, eight fractional bits (reset 853, 3.33 ps, for the extracted segment's
       line; a line with other tables needs it and LOWEST written after reset release and before
       the calibration, that is by the end of the search)
   * - 5
     - K
     - update step in fine counts
   * - 6 to 9
     - CODE0 to CODE3
     - [3:0] coarse (0 to 7; a larger value is stored as 7), [13:8] fine: target when written,
       present code when read
   * - 10
     - PRESET
     - a write loads R, FINE_STEP, K and OFFSET, ramps the codes to their targets one coarse step
       per update and starts tracking; where the line by FINE_STEP then lies outside 3/4 to 4/3 of
       REF_PS, the logic searches again
   * - 11
     - OFFSET
     - [4:0] offset DAC code: present code when read, preset value when written
   * - 12
     - LOWEST
     - lowest line delay in coarse steps, four fractional bits (reset 181, 11.31 steps, from the
       extracted segment's tables), used for the fine step; a write in lock reruns the arithmetic
       as a REF_PS write does

Start-up and calibration
------------------------

After reset the logic runs its own start-up, 2.61 us at tt to 3.55 us at ss in the model (the worst
of 450, 500 and 550 MHz at each corner, on the extracted segment's tables; model bench of the
``.ci/run`` named under Performance). The coarse search steps one segment's coarse code at a time from zero
(segment 0, 1, 2, 3, then 0 again), 81 to 149 ps a step on the extracted segment, until the detector has read
early and then late; that change is the crossing at one period, and every segment returns to the last
code that all four shared and that read early. Beside it the offset DAC is set by successive
approximation on the second detector, which samples the 0 degree tap on the detector's clock. The
total fine count F is then counted up in steps of eight until it reads late, found inside the last
step by successive approximation and averaged over 16 updates. One segment's coarse code is then
stepped to measure r, the counts per coarse step: down from code 1 or more, else up. F is taken
three times, before the step (A), with it (B) and after stepping back (A'), and r = B - (A + A')/2,
which cancels a steady drift of the line. Where A and A' differ by more than one count the line
drifts too fast, and the step is made again from A'. A step up switches on the calibration load in
the detector's clock branch for all three measurements, so the loop locks later by the load's
delay, F has room for the step, and the delay cancels out of r. The fine step follows from REF_PS,
LOWEST and the codes at lock without the load:

  fine step = REF_PS / (r (LOWEST + sum of the coarse codes) + F)

k is the whole number nearest 7.5 ps / fine step. Every count lies within 0.65 to 1.25 of the mean,
so k times the mean count must stay between 6.2 and 9.6 ps for every update to land in 4 to 12 ps,
and 7.5 ps leaves room for a fine step read a few percent off the band's mean near the lock point.

The fine step belongs to the line, so the calibration sets the one that REF_PS implies against the
one held in FINE_STEP. At the first calibration after reset FINE_STEP holds 3.33 ps, and a step
under 3/4 of it (2.5 ps) ends in FAIL with cause 4: the extracted tables give 3.1 to 4.0 ps at one
period, 2.8 ps with REF_PS 10% long, and at most 2.2 ps with the line locked a period late. Once
a calibration or a preset has set the step, a new step more than 10% off is not taken. The held one
stays, with k, and STATUS[15] says that REF_PS looks stale (a return at 450 MHz after a lock at
550 MHz with REF_PS left). A step that puts the line outside 3/4 to 4/3 of REF_PS fails with
cause 4 either way.

A reference above the line's range would otherwise end a period late, where the detector reads
exactly as at one period. Three checks stop it. Where REF_PS is under 1.818 ns, which the range row
holds the line's lowest delay to, the search's first decision at the lowest codes must read early;
a late one ends the search in FAIL with cause 4. A count of the calibration whose 16 updates all go
one way has found no lock point, as happens when the decisions lag the codes with the line a period
long, and also ends in cause 4. Last, the step check above. In tracking the lock flag rises only
while the line by FINE_STEP at the present codes lies within 3/4 to 4/3 of REF_PS; check passes of
the arithmetic run while the flag is low, and after a preset or a manual exit a failed one sends
the logic to the search. A reference stop and return searches again, also from FAIL.

In tracking an up/down counter of decisions moves the line by k counts once it reaches N or more
either way, in the direction of its sign, so that a smaller N written in lock never wraps it. Where
those counts would leave a segment within k counts of a fine end, that window instead exchanges the
segment's coarse step for round(r) fine counts, and the k counts follow in the next window. The lock
flag falls on a run of one-sided decisions (L) and rises again after a balanced window; tracking
carries on either way. The logic searches again from the held offset code after a reference stop
and return, when tracking saturates at either end of the line, or after a one-sided run of 128
decisions, which no drift that tracking can follow gives.

Performance
-----------

The table gives the rows of the specification and of the project's own configuration as measured by
the signoff run (``signoff run signoff/yucquadspine.toml``, its ``spec/table.md``) inside ``.ci/run``
on a clean clone of commit 70ddc72, started as a new user, which passed in 4,328 s with every open
row on the pending list and its four planted faults caught. The power row splits as line and
ref_buf 3.10 mW, detectors 0.06, divider 0.04, retime and bias 0.15 and the logic 0.85 mW (from
OpenSTA on the routed logic with a locked model run's activity), and the spine, left out, drew
1.76 mW. The segment is the drawn one, extracted (C only), in all four positions of every line
and loop bench; every other block is a schematic. signoff words a row "on the schematic" whenever
any block of the run is one. The update step, the exchange window and the lock time are from the C++ model on the tables
that the same run measured on the extracted segment (at ss both the 125 C and the -40 C tables,
the worse of the two). The rows not yet met or measured are listed in ``signoff/pending``.

.. list-table:: Signoff run of the models configuration (spec/table.md, copied into this page)
   :header-rows: 1
   :widths: 40 14 8 6 12 8 8 14

   * - Row
     - Limit
     - Worst
     - Unit
     - Where
     - Least
     - Greatest
     - Status
   * - Line delay at the lowest codes, 550 MHz covered (transistors)
     - at most 1.818
     - 1.682
     - ns
     - ss temp=125
     - 0.9672
     - 1.682
     - met on the schematic
   * - Line delay at the highest codes, 450 MHz covered (transistors)
     - at least 2.223
     - 4.144
     - ns
     - ff temp=-40
     - 4.144
     - 6.683
     - met on the schematic
   * - Fine range in coarse steps, least over the bands (transistors)
     - at least 1.3
     - 1.627
     - steps
     - ss temp=125
     - 1.627
     - 2.41
     - met on the schematic
   * - Overlap of adjacent coarse bands, share of the fine range, least over the bands (transistors)
     - at least 30
     - 38.55
     - %
     - ss temp=125
     - 38.55
     - 58.51
     - met on the schematic
   * - Quadrature spacing error at the far lane tap, worst of four, untrimmed (transistors; the segment extracted once drawn)
     - at least -25, at most 25
     - 
     - ps
     - 
     - 
     - 
     - not measured
   * - Closed loop reaches and holds lock from preset codes with a phase error (transistors, typical)
     - at least 1
     - 1
     - 
     - tt
     - 1
     - 1
     - met on the schematic
   * - Closed loop reaches and holds lock from preset codes with a phase error (transistors, every corner)
     - at least 1
     - 1
     - 
     - tt
     - 1
     - 1
     - met on the schematic
   * - Static phase error of the 360 degree tap against the reference, mean in lock, untrimmed (transistors)
     - at least -30, at most 30
     - -8.374
     - ps
     - ss
     - -8.374
     - -4.428
     - met on the schematic
   * - Model against transistors, time to recover within one correction step after a 100 ps step
     - at most 20
     - 3.03
     - %
     - ss
     - 2.638
     - 3.03
     - met on the schematic
   * - Correction per update at the 360 degree tap after calibration (model)
     - at least 4, at most 12
     - 5.782
     - ps
     - ff
     - 5.782
     - 9.53
     - met on the schematic
   * - Reset to lock flag (model)
     - at most 10
     - 3.552
     - us
     - ss
     - 2.61
     - 3.552
     - met on the schematic
   * - Random jitter at the far lane tap, rms (ISF estimate from simulated waveforms and device noise)
     - at most 4
     - 
     - ps
     - 
     - 
     - 
     - not measured
   * - 360 degree tap movement for 20 mV peak-to-peak at 10 MHz on the line supply (transistors)
     - at most 35
     - 20.52
     - ps
     - tt
     - 19.98
     - 20.52
     - met on the schematic
   * - Power of line, detector, divider and logic, spine excluded, 500 MHz (transistors and synthesised logic)
     - at most 4
     - 4.184
     - mW
     - tt
     - 4.184
     - 4.184
     - missed on the schematic
   * - Duty cycle error at the lane taps, worst, against 50% (transistors)
     - at least -3, at most 3
     - 
     - %
     - 
     - 
     - 
     - not measured (stretch)
   * - Failed checks of the logic's self-checking bench, loops closed around the model
     - at most 0
     - 0
     - 
     - tt
     - 0
     - 0
     - met
   * - Outputs unknown after reset in Icarus
     - at most 0
     - 0
     - 
     - tt
     - 0
     - 0
     - met
   * - Worst setup slack of the routed logic, slow and fast corners, 5% derate
     - at least 0
     - 0.143
     - ns
     - tt
     - 0.143
     - 0.143
     - met
   * - Worst hold slack of the routed logic, slow and fast corners, 5% derate
     - at least 0
     - 0.102
     - ns
     - tt
     - 0.102
     - 0.102
     - met
   * - Violations left after detailed routing of the logic
     - at most 0
     - 0
     - 
     - tt
     - 0
     - 0
     - met
   * - Smallest and largest fine count against its band's mean count, every count of the table that the model builds: measured at coarse 0, and in both halves of every other band the coarse-0 profile between that band's measured ends (transistors)
     - at least 0.65, at most 1.25
     - 1.217
     - 
     - ff temp=125
     - 0.7334
     - 1.217
     - met on the schematic
   * - Falling minus rising delay of one segment, largest magnitude over the measured codes (transistors)
     - at most 10
     - 103.2
     - ps
     - ss temp=-40
     - 78.54
     - 103.2
     - missed on the schematic
   * - Main detector's flip point against the 0 degree tap at the calibrated offset code (transistors)
     - at least -3, at most 3
     - 1.755
     - ps
     - ss
     - 0.3985
     - 1.755
     - met on the schematic
   * - What an exchange window moves the 360 degree tap after calibration, signed by the decision that asked for it, worst of both signs over the corner's inputs (model)
     - at least -12, at most 12
     - 3.482
     - ps
     - ff
     - -1.624
     - 3.482
     - met on the schematic
   * - Transistor correction per update over the model's for the same codes, limit-cycle run (transistors and model)
     - at least 0.9, at most 1.1
     - 1.073
     - 
     - ff
     - 1.012
     - 1.073
     - met on the schematic
   * - Static phase error after the offset calibration, the plan's budget (settling run, behavioural line)
     - at least -8, at most 8
     - 3.801
     - ps
     - ss
     - 1.559
     - 3.801
     - met on the schematic
   * - bias_ref's line-supply filter corner, -3 dB from vddl to vline (transistors)
     - at most 5
     - 4.1939
     - MHz
     - ff temp=-40
     - 2.5526
     - 4.1939
     - met on the schematic

The drawn segment has its own configuration (``signoff run signoff/yqs_segment.toml``, in the same
``.ci/run``, SIGNOFF PASS): DRC finds nothing in Magic's full rules or the kit's KLayout deck, netgen
matches the schematic, extraction gives 1,779 fF of wiring, its planted layout fault (one fine
node contact left out) fails LVS, and its planted unary-cell fault (unary cell 4 drawn with a third
of its units) fails the count row. Its segment bench reads the lowest code at 416.4 ps at ss and
125 C (399.9 ps at -40 C), against the 435 ps that the line's 1.75 ns budget gives a segment. The
register rows and the fine decode run from vdd, apart from the line's filtered vline.

.. list-table:: Signoff run of the drawn segment (spec/table.md, copied into this page)
   :header-rows: 1
   :widths: 40 14 8 6 12 8 8 14

   * - Row
     - Limit
     - Worst
     - Unit
     - Where
     - Least
     - Greatest
     - Status
   * - Fine range of one drawn segment in its own coarse steps, least over the bands (extracted)
     - at least 1.3
     - 1.625
     - steps
     - ss temp=125
     - 1.625
     - 2.409
     - met
   * - The count 31 to 32 at coarse 0, into unary cell 4, against the mean count from fine 0 to 63 (extracted)
     - at least 0.65, at most 1.25
     - 0.8377
     - 
     - ss temp=-40
     - 0.8377
     - 0.9727
     - met

The quadrature row and the duty stretch row are measured by the quad bench (``make quad``, run
outside CI on a commit that was not recorded; design notes, "Quadrature missed under mismatch";
``signoff/quad.toml``), which is not yet part of CI. Its ten-sample run at ss on the twelve-tap
schematic (each sample re-locked by a code sweep in its own run) gave spacing errors of -30.8 to
+53.4 ps at the far lane tap, six of ten outside 25 ps, and duty-cycle errors of 4.3 to 6.9%; on the
eight-tap schematic it has run one sample at tt without mismatch (-2.4 ps, duty 5.5%).

Notes on the figures:

* The closed-loop rows come from the loop bench in its two-run form. The settling run has the line,
  divider and detectors behavioural, fitted to the corner's own transistor tables (rising and
  falling, measured on the extracted segment) and flip points, with the offset DAC at the code that
  calibration chose, and starts 100 ps short of lock; its static phase error is the plan's budget
  row. The limit-cycle run has every block on transistors, the segment extracted, with the logic in
  co-simulation, starts from an operating point of the whole loop at rest at the model's lock codes
  with vline at its settled level, and runs four updates over 42 reference cycles; the static phase
  error row takes its mean 360 degree tap error over four whole logic periods (window traversals
  included). ``locked`` needs the settling run's flag, the divider's count, every update of the
  model's sign and at least a third of its size, updates both ways, and the last two logic periods'
  mean within one update of the first two's. The model's codes read +3.63 ps (tt), -2.76 ps (ss)
  and +2.84 ps (ff) from the transistor loop's lock point, under half an update, so no second run
  was made. The limit cycle centres 4.1 (tt), 8.7 (ss) and 4.9 ps (ff) early of the lock point that
  the block runs give: the detector flips earlier in the loop than in its own bench (design notes,
  "Lock judged against the block runs' lock point").
* Before calibration the main detector's flip point is +19.5 ps (tt), +34.4 ps (ss) and +10.5 ps (ff)
  against the 0 degree tap (+37.3 ps at ss and -40 C). The offset DAC settled at codes 9, 15 and 5
  (17 at ss and -40 C; model bench, short detector form, transistors, schematic, each measured at
  its own temperature).
* The calibration load delays the detector clock by 173 ps at tt, 199 ps at ss (203 ps at -40 C)
  and 146 ps at ff (model bench, transistors, schematic).
* The update step is the smallest and largest correction at the 360 degree tap, signed by the
  decision that made it, over eleven lock points from 450 to 550 MHz after calibration and the
  ramps from each to the far end of the band; an exchange window is counted apart, in the exchange
  row, signed the same way. The lock time is the worst of a cold start at 450, 500 and 550 MHz. All
  three come from the model on the corner's own tables of the extracted segment. The updates read
  +6.02 to +8.38 ps at tt, +5.82 to +7.84 ps at ff, +5.93 to +8.69 ps at ss and 125 C and +6.48 to
  +9.40 ps at ss and -40 C. At ss and 125 C the band lies inside coarse 0 and no ramp exchanges, so
  ss's exchange windows (-1.59 ps) come from its -40 C table; tt's read -0.21 ps and ff's -0.05 to
  +3.46 ps.
* The fine-count ratio takes every count of the table that the model builds (every count measured
  at coarse 0, both halves of the other bands between their measured ends), and the edge balance
  every measured code of one segment (line bench, extracted segment).
* The range rows' figure is four table entries at one code: one segment driven as the 0 degree tap
  is, plus three quarters of the excess that a segment driven by the segment before it reads (line
  bench, chained run). The four-segment extracted line read 1.679 ns at the lowest codes at ss and
  125 C (four entries 1.682 ns) and 4.145 ns at the highest at ff and -40 C (4.144 ns), there with
  its vline 2.3 mV above the table runs'; scaled to their vline it reads 9.96 ps (0.24%) longer.
* The logic bench's row counts failed checks over its cases on the extracted segment's tables (tt,
  ss, ff and ss at -40 C). No check of the design fails there. Two cases whose premise the table
  does not hold are listed in ``signoff/pending`` with the bounds of their figures, and the bench
  reads and prints them apart: no exchange in ss's band-crossing ramps at 125 C, where the band lies
  inside coarse 0, and a 50 ps/us ramp to a 4.5 ns period, about the loop's slew rate near the ff
  line's top, where a one-sided run starts the search 210 ps short of the top.
* The whole loop draws 1.173 mA from vline at tt and 500 MHz (the loop bench's supply probe,
  extracted segment, other blocks schematic; 2.11 mW from 1.8 V, against the plan's 2.4 mW for line
  and ref_buf), and a load window +0.09 pC more. The power bench splits the power by block; its figures are under Performance.
* Random jitter is not stated: the estimator is not built yet.
