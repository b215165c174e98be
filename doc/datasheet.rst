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
     - [0] enable, [1] manual codes, [5:2] lock window W = 4(n+1) updates, [9:6] loss run
       L = 4(n+1) one-sided decisions, [12:10] decision threshold N in tracking (0 reads as 1; reset 4)
   * - 1
     - REF_PS
     - reference period in ps (reset 2000)
   * - 2
     - STATUS
     - [3:0] state (0 idle, 1 search, 2 acquire, 3 calibrate, 4 track, 5 ramp, 6 fail), [4] locked,
       [8:5] loss-of-lock count, [9] calibration failed, [12:10] cause (1 search ran off the top,
       2 neither calibration direction fits, 3 r out of range), [13] offset at a DAC end,
       [14] reference stopped
   * - 3
     - R
     - fine counts per coarse step r, two fractional bits
   * - 4
     - FINE_STEP
     - fine step in ps, eight fractional bits
   * - 5
     - K
     - update step in fine counts
   * - 6 to 9
     - CODE0 to CODE3
     - [3:0] coarse, [13:8] fine: target when written, present code when read
   * - 10
     - PRESET
     - a write loads R, FINE_STEP, K and OFFSET, ramps the codes to their targets one coarse step
       per update and starts tracking
   * - 11
     - OFFSET
     - [4:0] offset DAC code: present code when read, preset value when written
   * - 12
     - LOWEST
     - lowest line delay in coarse steps, four fractional bits (reset 16.0), used for the fine step

Start-up and calibration
------------------------

After reset the logic runs its own start-up, about 125 logic clocks (2.2 us at 450 MHz in the
model). The coarse search steps the shared coarse code up from zero until the detector has read
early and then late, which is the crossing at one period, and steps back to the last early code.
Beside it the offset DAC is set by successive approximation on the second detector, which samples
the 0 degree tap on the detector's clock. The total fine count F is then found by successive
approximation and averaged over 16 updates, one segment's coarse code is stepped (down from code 1
or more, else up) to measure r, the counts per coarse step, and the fine step follows from REF_PS,
LOWEST and the codes:

  fine step = REF_PS / (r (LOWEST + sum of the coarse codes) + F)

k is the whole number nearest 8 ps / fine step. In tracking an up/down counter of decisions moves
the line by k counts only at plus or minus N, and a segment that comes within k counts of a fine end
exchanges one coarse step for round(r) counts beside the update.

Performance
-----------

The table gives the rows of the specification as measured by the signoff run
(``signoff run signoff/yucquadspine.toml``, its ``spec/table.md``) inside ``.ci/run`` on a clean clone
of commit 349986f, which ended SIGNOFF OPEN. Every figure is from schematics; no block is drawn yet.
The rows not yet measured are listed in ``signoff/pending``.

.. list-table:: Signoff run of this release (spec/table.md, copied into this page)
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
     - 1.546
     - ns
     - ss temp=125
     - 0.8283
     - 1.546
     - met on the schematic
   * - Line delay at the highest codes, 450 MHz covered (transistors)
     - at least 2.223
     - 3.953
     - ns
     - ff temp=-40
     - 3.953
     - 6.515
     - met on the schematic
   * - Fine range in coarse steps, least over the bands (transistors)
     - at least 1.3
     - 1.58
     - steps
     - ss temp=125
     - 1.58
     - 2.24
     - met on the schematic
   * - Overlap of adjacent coarse bands, share of the fine range, least over the bands (transistors)
     - at least 30
     - 36.7
     - %
     - ss temp=125
     - 36.7
     - 55.36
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
     - 28.79
     - ps
     - ss
     - 6.815
     - 28.79
     - met on the schematic
   * - Model against transistors, time to recover within one correction step after a 100 ps step
     - at most 20
     - 
     - %
     - 
     - 
     - 
     - not measured
   * - Correction per update at the 360 degree tap after calibration (model)
     - at least 4, at most 12
     - 
     - ps
     - 
     - 
     - 
     - not measured
   * - Reset to lock flag (model)
     - at most 10
     - 
     - us
     - 
     - 
     - 
     - not measured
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
     - 
     - ps
     - 
     - 
     - 
     - not measured
   * - Power of line, detector, divider and logic, spine excluded, 500 MHz (transistors and synthesised logic)
     - at most 4
     - 
     - mW
     - 
     - 
     - 
     - not measured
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
     - 
     - ns
     - 
     - 
     - 
     - not measured
   * - Worst hold slack of the routed logic, slow and fast corners, 5% derate
     - at least 0
     - 
     - ns
     - 
     - 
     - 
     - not measured
   * - Violations left after detailed routing of the logic
     - at most 0
     - 
     - 
     - 
     - 
     - 
     - not measured

Notes on the figures:

* The closed-loop rows come from the loop bench in its two-run form. The settling run has the line,
  divider and detector behavioural, fitted to the corner's own transistor line table and detector flip
  point, and starts 100 ps short of lock. The ten-cycle run has every block on transistors with the
  logic in co-simulation, starts at the lock codes 20 ps short of lock (trimmed on a line run at those
  codes) with vline at the loop's loaded value, and shows the divider's count and one correction of
  the right sign, taken against a control run that holds its codes. ``locked`` needs both. In the
  signoff run the corrections were +7.9 ps at tt, +4.1 ps at ss and +10.9 ps at ff, each for three
  fine counts, after control drifts of +3.2, +1.7 and +2.6 ps (schematic). At ss the three counts
  step fine code 37 to 38, where the non-binary fine loads give 1.4 ps a count.
* The static phase error is dominated by the detector's flip point against the 0° tap, which is
  +18.3 ps at tt, +33.1 ps at ss and +9.9 ps at ff (flip-point bisection inside the loop bench of the
  same signoff run, schematic).
* Random jitter is not stated: the estimator is not built yet.
