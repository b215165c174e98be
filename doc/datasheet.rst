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
       L = 4(n+1) one-sided decisions
   * - 1
     - REF_PS
     - reference period in ps
   * - 2
     - STATUS
     - [2:0] state (idle, ramp, track), [3] locked, [7:4] loss-of-lock count, [8] calibration
       failed, [11:9] cause
   * - 3
     - R
     - fine codes per coarse step, two fractional bits
   * - 4
     - FINE_STEP
     - fine step in ps, eight fractional bits
   * - 5
     - K
     - update step in fine codes
   * - 6 to 9
     - CODE0 to CODE3
     - [3:0] coarse, [13:8] fine: target when written, present code when read
   * - 10
     - PRESET
     - a write loads the targets, R, FINE_STEP and K and starts tracking; coarse codes ramp by one
       per update

Performance
-----------

The table gives the rows of the specification as measured by the signoff run
(``signoff run signoff/yucquadspine.toml``, its ``spec/table.md``). Every figure is from schematics;
no block is drawn yet. Rows not yet measured are listed in ``signoff/pending``.

DATASHEET_TABLE

Notes on the figures:

* The closed-loop rows come from the loop bench in its two-run form. The settling run has the line,
  divider and detector behavioural, fitted to the corner's own transistor line table and detector flip
  point, and starts 100 ps short of lock. The ten-cycle run has every block on transistors with the
  logic in co-simulation, starts at the lock codes 20 ps short of lock (trimmed on a line run at those
  codes) with vline at the loop's loaded value, and shows the divider's count and one correction of
  the right sign, taken against a control run that holds its codes. ``locked`` needs both.
* The static phase error is dominated by the detector's flip point against the 0° tap, which is
  +18 ps at tt, +33 ps at ss and +10 ps at ff on the flip-point bench.
* Random jitter is not stated: the estimator is not built yet.
