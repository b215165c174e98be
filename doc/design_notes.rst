Design notes
============

These notes keep each design failure met while building the loop, with its cause and the fix
taken. Figures are from the block testbenches at tt unless a corner is named, and from schematics
unless they are marked as extracted (only the segment is drawn, under "Layout").

Line
----

The segment was first built with twelve taps; the entries from "Eight taps" on describe the eight-tap
segment that replaced it, and the older ones are kept for their causes.

Eight taps
   On the first drawing the extracted segment took 514 ps at its lowest code at ss and 125 C, so four
   of them exceeded one period at 550 MHz, and codes 8 to 11 never locked at any corner while all
   their pairs toggled. The segment now has eight taps: the input and seven pairs, a dummy pair on
   tap 7, two groups of four tristate inputs into a NAND2, and a register of seven thermometer and
   six fine bits. The NAND2's pull-down is two half-width stacks in opposite order, so either group's
   taps see one middle node; the steps into the two groups now agree within about 1% at every
   corner, where the NAND3 made the step into the second group 10 to 13% longer.

Wire estimates from the extraction
   The interim eight-tap circuit read 403.6 ps at its lowest code at ss and 125 C with the old 2 to
   3 fF estimates, and 523.4 ps once the estimates were taken from the first drawing's extraction
   (below, "Extracted capacitance"), scaled for an eight-tap floorplan with the NAND2 between the
   groups. Most of the difference was the first stage: a 1.26 um tristate stack into a 10.2 fF
   group node took 178 ps from tap to group. The tristate nfets are now 2.0 um lvt and the tap
   pull-down pfet 5.0 um (103 ps), the NAND2's pfets 3.5 um, and the output stage 1.5/3 and 4/8 um.
   The lowest code then reads 386 ps at ss and 125 C (1.531 ns for the line in the signoff run of
   commit 5031647).

   .. list-table::
      :header-rows: 1

      * - Net
        - Estimate
        - From the first drawing
      * - tap 0 (segment input)
        - 4.1 fF
        - as extracted
      * - taps 1 to 7
        - 5.4 fF
        - t1 to t3, whose group node ran alongside as both groups' nodes now do
      * - group nodes
        - 10.2 fF each
        - grp0, beside the NAND3 as both groups are beside the NAND2
      * - fine node
        - 12.5 fF
        - as extracted; the bus still spans 16 switch pairs
      * - output, output stage middle node
        - 13.2 fF, 3.0 fF
        - as extracted
      * - register clock phases
        - 96 and 104 fF
        - 126 and 136 fF for 17 bits, scaled to 13

Step to tap 7 short
   The step from tap 6 to tap 7 was about 8% shorter than the others (99.4 against 108 to 109 ps
   at ss with the new wires). The enable nets, driven by minimum decode gates, dipped through the
   enable devices' gate-drain overlap as the group node switched, so the selected input lost
   drive, while tap 7's enables come straight from the register. The decode gates are now 0.84 um
   with 1.68 um inverter pfets; the steps agree within 0.6 to 1.2%, and the lowest code is 13 ps
   faster.

Register late on the scaled clock wires
   With the clock-phase estimates, gclkb (driven from gclk) fell 523 ps after the output edge at ss
   and 125 C, and f5 settled about 900 ps after it, which fails the table runs' settle check at a
   3 ns period. The clock drivers are now 10.08/5.04 um and gclkb has its own predriver: gclk
   switches 230 ps and gclkb 355 ps after the edge, and f5 crosses half its swing 639 ps after it,
   against 936 ps allowed. The register's outputs f3 to f5 have no wire estimate yet (the first
   drawing had 34 to 42 fF on them); with 38 fF added f5 crosses at 789 ps, still within the check.

Falling edge late after a load across the groups
   At ss and -40 C the falling fine range at coarse 4 read 131.7 ps against 94 ps elsewhere: the
   minimum hold pfet had to lift the idle group node after a load from one group to the other. The
   holds are 1.68 um.

Fine range lost to the NAND2's pfets
   NAND2 pfets of 4.5 um cut the fine range from 176 to 120 ps at ss, because their drains load the
   fine node. At 3.5 um, with bit 0 of two units and bit 1 cells of six (instead of one and four,
   the switch drain still 13.44 um in all), the rising fine range is 1.31 times larger and the
   falling one 1.13 times. The least fine range is 1.558 coarse steps and the least band overlap
   35.8% (line bench at ss and 125 C in the signoff run of commit 5031647).

Chain stopped past the tap in use
   With every pair toggling, one segment drew 0.335 mA from vline at tt and 2 ns with its window
   shut and 0.617 mA with it open (code (0,0)), about 1.6 mA for four segments with the window open
   two cycles in eight, against about 1.33 mA from the 1.8 V vddl for the 2.4 mW that line and
   ref_buf have. The pairs took about 70% of the shut draw. Each pair's first stage is now a NAND2
   with an enable: pair k runs while the selected tap is at least k - 1, so the pair after the
   selected tap still loads it as a running pair does and every pair after that stops with its
   output low. At (2,32) a segment now draws 0.257 mA shut and 0.539 mA open (0.367 and 0.649 mA
   before). Three failures came with it:

   - The enable nfet in the stack slowed every rising coarse step, 14% at ss and 125 C with
     1.92 um, and the band overlap fell to 28.7%. The enable nfet is 4.8 um at the bottom of the
     stack and the second stage 3.9/1.7 um (3.2/1.4 before).
   - With the old second stage only the rise slowed, so each pair's fall minus rise moved by about
     -13 ps. The same resizing keeps it within -2.9 to +3.4 ps at every corner.
   - Hung on the register outputs, the enables (5.2 um of gate) cost 65 ps of settle margin on
     downward steps at ss and 125 C. Each enable has a two-inverter buffer.

   The loop bench's supply probe then reads 1.388 mA from vline for the whole loop at tt and
   500 MHz (2.50 mW from the 1.8 V vddl; signoff run of commit 5031647), against 1.58 mA for the
   twelve-tap loop and 1.81 to 1.85 mA for the eight-tap one before the stop. Everything on vline is
   in that figure, the reference buffer's output stages and the detectors' clock loads included, but
   ref_buf's receivers draw from vdd besides, so line and ref_buf stay over their 2.4 mW. About a fifth
   of a segment's draw is now its register clocking in the two window cycles, on 200 fF of estimated
   clock wire, which the drawing is to shorten; the power row itself has no bench yet.

   A variant that also stops the pair after the selected tap saved another 0.11 mA and kept the
   steps within 0.6 ps, but a stopped pair loads its tap a little differently from a running one,
   and at code 0 that tap is the segment's input, so one segment's delay would then depend on the
   next segment's code. It was not adopted.

Fine range ten times larger on one edge
   The first fine load was an nfet switch in series with a pfet capacitor on vline. It gave 610 ps of
   fine range on the rising edge and 62 ps on the falling edge, because the nfet switch passes only up
   to about vline minus a threshold, so the pfet capacitor stayed depleted through the falling edge.
   An nfet gate capacitor gives 154 ps rising and 116 ps falling.

Slow 3:1 tristate stage
   The second mux stage, a tristate inverter into the loaded fine node, took 253 ps. Idle groups are
   now held high by a small pfet and the second stage is a NAND3, which takes 81 ps at tt.

Switch drain load on the fine node
   Switches scaled one for one with their capacitors put 26 um of drain on the fine node and raised
   the lowest delay. Above bit 1 the switches now scale at half the capacitor's rate (13.4 um in all).

Coarse step and ss minimum
   Near-minimum pairs took 99 ps at tt, against 60 to 80 ps. Pairs of 0.96/1.92 then 1.6/3.2 um give
   67 ps. With 0.84/1.68 um first-stage tristates the ss 125 C segment took 420 ps at its lowest
   code, over the 400 ps budget; 1.26/2.52 um brings it to 385 ps.

Falling edge slower than the rising one
   Each segment's falling edge was about 66 ps later than its rising edge at tt (345 against 279 ps),
   because of the three-high nfet stack in the NAND3 stage. This costs duty cycle at the lane taps
   and is still not fixed; the attempts are below, under "Falling edge behind the rising one".

Counts of the binary fine loads far from equal
   The first fine loads were six binary bits. At tt and coarse 0 a check run gave 3.22 ps for the
   count 0 to 1, 1.25 ps for 1 to 2 and 3.94 ps for 31 to 32 against a mean of 2.47 ps, and at ss
   the bits measured 3.9, 5.3, 10.8, 22.6, 47.1 and 97.3 ps. An update of k counts falls on k
   segments at the same code, so k = 3 gave 3.75 ps at one code and 22.8 ps at another. The fine
   loads are now built from one repeated unit capacitor with the upper three bits decoded to seven
   unary cells inside fine_load, and the line bench prints the smallest and largest count against
   the mean (counts 0 to 4 and every unary crossing, at coarse 0).

Switch larger than a unit
   Our first unit-cell cut (a 0.42 x 0.40 um gate behind a minimum switch, bit 2 as two cells and
   each unary cell of eight units behind one wide switch) gave 1.28 for the count 0 to 1 and 0.54
   for 1 to 2 at tt. An on minimum switch adds about 1.9 ps by itself, 1.4 of those units. The unit
   is now a 0.42 x 0.15 um gate, so a switch weighs about two units, bit 0 about three and the
   four-unit bit 1 cell about six, and every higher weight is built from copies of the bit 1 cell.
   Each count into bit 1 or above then adds one bit 1 cell less bit 0 whatever the corner does to
   the switch. The binary counts came to 0.95 to 1.00 of the mean at tt.

One wide unary switch drifts over corners
   With one wide switch a unary cell, the count 7 to 8 was 1.52 of the mean at ss and 125 C, 1.20
   at tt and 1.12 at ff and -40 C, because the minimum switches of the low bits are weaker at ss
   than a wide one. Every switch is now minimum size (32 of 0.42 um, 13.44 um of drain on the fine
   node, the first cut's total), and the unary cells are four bit 1 cells each.

Lowest delay after the unit-cell loads
   With 32 minimum lvt switches (13.44 um of drain, the first cut's total) the lowest-code line at
   ss and 125 C reads 1.551 ns in the signoff run of commit f49bf57, 5 ps over the first cut's
   1.546 ns, so the aim of staying at or under it is missed by 5 ps; the 1.818 ns limit is met with
   267 ps to spare. The 5 ps has not been traced to a device. Calibration still steps up where it
   must, in the logic bench's case that ends its search at coarse 0 at ss and 550 MHz.

Code loads on the eight-tap segment
   ``make segment-load`` on the eight-tap segment read no load-phase failure, no edge error on a
   one-step coarse change and no power-up recovery failure at tt, ss and ff, in 438, 451 and
   615 CPU seconds (schematic). Its first run had loaded (3, 31) in the first window after the
   power-up reset, three coarse steps at once from code 0, which the logic never does; with the chain
   stopped past tap 0 the newly selected tap had not yet taken the input's level, and the output lost
   a pulse. That window now loads (1, 31), as the logic's first update can, and two uncounted loads
   walk up to the phase cases' code.

Code loads across the window with the new fine loads
   ``make segment-load`` (a code loaded at 16 phases of the window, and one-step coarse changes at
   coarse 0, 3 and 7 with fine 0 and 63 swept across the cycle) was rerun on the unit-cell fine
   loads with no failure at tt, ss or ff, in 1,440, 1,192 and 2,386 CPU seconds (schematic). It is
   not part of ``make test`` because of that cost.

Decoder drive changed a cell's weight
   Unary cells driven from single-pfet gates weighed 21.5 ps against 19.7 ps for those driven from
   series-pfet gates at tt. An on switch couples the fine node into its gate, and a gate that follows
   the fine node lets the cell count less. Every unary cell now has its own 3.36/1.68 um inverter.
   The decoder settles about 110 ps after f3 at ss and 125 C, most of it the switch's channel charge.

Cells load the falling edge less
   An nfet switch passes the high level only to about a threshold below vline, so a cell gives up its
   charge on the falling edge only once the fine node has dropped below that level. With nfet_01v8
   switches the falling fine range was 0.67 of the rising one at tt. nfet_01v8_lvt switches bring it
   to about 0.8, and are used.

First falling edge after a load
   A cell connected during the high phase has not reached its top level by the next fall, so the
   falling counts of the loading period came out -1.4 to +0.1 of the mean at the unary crossings at
   ss. This happens once per update. The tables take their falling delays from a settled period.

Unary cells lighter once the register left vline
   With the code register moved to vdd (under "Code register", "Load windows drew from the line's
   supply"), f0 to f2 drive the binary switches straight from the register at vdd, while the unary
   decode and cell drivers still ran from vline, 25 mV lower at tt. The binary switches then passed
   more than the unary ones, and every count into a unary cell fell by about 0.1 of the mean: the
   line bench at tt (extracted segment) read 31 to 32 at 0.54 to 0.66, against the 0.65 limit of
   the count row. First attempt: the fine decode and the seven drivers run from vdd
   (``ip/fine_load.spice``; in the drawing the fine decode row's rail is vdd), so every switch gate
   reaches the same level. At tt the counts came to 0.74 to 1.21, but at ss and 125 C the count 31
   to 32 still read 0.70 to 0.74 at coarse 0 and 0.648 in one band (line bench), the other unary
   crossings 0.83 to 1.13. Second attempt: unary cell 4, the one that 31 to 32 switches on, carries
   more wire on its upper cells (``UPPER_RUN`` in ``layout/segment.py``, the first run widened to
   the spacing to the next pair); the line bench at ss then read every count 0.783 to 1.208 at both
   temperatures, the 31 to 32 count no longer the smallest at coarse 0 (``signoff sim`` of the line
   bench at ss on the tree of this change, extracted segment).

Falling edge behind the rising one
   The target is every segment's falling delay within 10 ps of its rising delay at every corner and
   temperature. It is not met after three recorded attempts. The committed circuit (the first
   attempt's) gives fall minus rise of -24.6 to +46.3 ps at tt, -46.6 to +44.3 ps at ss and 125 C,
   -16.1 to +82.9 ps at ss and -40 C, and -19.5 to +46.7 ps at ff and -40 C (one segment, codes swept
   in one run). Three causes each take more than the 20 ps window: the cells load the falling edge
   less (the falling fine range is 0.68 to 0.70 of the rising one, so fall minus rise moves by about
   -50 ps across the fine range); the NAND3's stack shifts it by -18 ps at tt and -30 to -34 ps at ss
   from tap group 0 to group 2; and the tristate first stage pulls its group node up more slowly
   than down, +14 ps at ss and 125 C but +78 ps at ss and -40 C.

   The first attempt tried a transmission-gate first stage (balanced edges at tt, but a first coarse
   step of 110 ps at tt and 147 ps at ss, which left band 0 with 1.1 coarse steps of fine range),
   wider first-stage pfets (fall -30 ps, rise +18 ps), a 3.5 um NAND3 stack (rise +14 ps and the
   falling fine range halved), and an lvt NAND3 stack at 2 um (fall -23 ps at code 0, rise unchanged,
   kept). pfet_01v8_lvt has no model at L = 0.15 um.

   The second attempt tried five more variants against eleven codes at tt and at ss at both ends:
   the NAND3 pull-down as three two-high lvt branches with static group selects (rise 18 to 26 ps
   slower from the selects' drains, falling fine range halved); a lower out_stage threshold (1.5/1.5
   um first inverter, offset grows by 40 to 50 ps and band 3 at ss falls to 1.49 steps; 2/1 um, offset
   +134 ps); shared diffusion in the NAND3 stack (under 3 ps); every fine switch a transmission gate
   (26.88 um of switch drain, rise +22.6 ps, and the edges tip the other way with a falling fine range
   1.34 of the rising one); and 5.04 um first-stage enable pfets (rise 33 to 54 ps slower, fall barely
   moves). Each fix costs rising delay at the lowest code, where ss and 125 C has 2.5 ps a segment left
   against the 1.546 ns the line must keep, or switch drain. Still to weigh are segments that invert,
   so that each one's error cancels the one before, and a duty corrector in the spine.

   The third attempt measured one segment stepped through its own register over the line bench's
   codes (``benches/segtable.py`` with the line bench's figures), at tt and -40 C, at ss at both
   ends and at ff and -40 C; nothing from it is kept. On that bench the committed circuit reads
   -13.8 to +56.9 ps at tt and -40 C, -5.7 to +83.4 ps at ss and -40 C, and 387.8 ps at the lowest
   code at ss and 125 C.

   We first put every other fine cell, in turn-on order, on the out_stage's inner node, so that at
   any code the cells loading each input edge differ by at most one. A cell on the inner node loads
   the rising input edge only between its switch's top level and the output inverter's threshold,
   so it weighs 0.3 to 0.7 of a fine-node cell there, and the count 1 to 2 fell to 0.48 of the mean
   at tt and 0.23 at ss and 125 C. Splitting bit 1 into a bit 0 cell on each node gave 0.60 to 1.20
   at tt but still 0.26 to 1.40 at ss and 125 C, and fall minus rise still moved by +16 ps (tt,
   -40 C) to +50 ps (ss, 125 C) across the fine range.

   A NAND3 with 4 um pfets over a 1.6 um lvt stack and 1/3 and 4.5/6 um output inverters keeps
   every cell on the fine node and takes the fine code out of fall minus rise at every point
   measured (+5, -5, +10 and -3 ps across the fine range at tt -40 C, ss 125 C, ss -40 C and
   ff -40 C, counts 0.84 to 1.12). It moves the falling edge later, though: +54 to +75 ps at tt and
   -40 C, +28 to +62 ps at ss and 125 C, +74 to +117 ps at ss and -40 C and +40 to +53 ps at ff and
   -40 C, with the fine range at ss and 125 C down to 1.25 coarse steps and 20% overlap. Wider
   first-stage driver pfets (3.2 instead of 2.52 um) shift fall minus rise by -24 to -28 ps at ss
   for 3.9 ps more lowest delay; the best ss and 125 C figure (-18.6 to +39.8 ps, 382.4 ps lowest)
   still read +30 to +95 ps at ss and -40 C.

   With the fine dependence gone, what is left spreads over coarse code and temperature. The coarse
   pairs shift fall minus rise by -2.1 ps a pair at ss and 125 C, -1.4 at ss and -40 C, -0.2 at tt
   and -40 C and +1.6 at ff and -40 C, which is -23 to +17 ps over eleven pairs, and the steps into
   tap groups 1 and 2 add -2 to -13 ps. Code 0 reads 44 ps more at ss and -40 C than at 125 C,
   because from 125 to -40 C the rising path gets 30 to 35 ps faster while the falling path, through
   the first stage's two series pfets, gets 9 to 11 ps slower. Across the four points fall minus
   rise spans +28 to +117 ps, so even a falling edge made faster at no cost would leave about
   plus or minus 44 ps against the 10 ps target. A 9 um hvt output pfet did not narrow the
   temperature gap (+64 and +105 ps at code 0). The row stays listed after these three attempts;
   what is left to weigh is a first stage whose group node rises through a single device, and
   segments that invert.

   On the eight-tap segment each pair keeps its own fall within 3.4 ps of its rise, but the largest
   fall minus rise over the measured codes is still 58.9 to 89.2 ps over the six corner-temperatures
   (line bench in the signoff run of commit 5031647, schematic), worst at ss and -40 C. The fine cells now give a falling
   range of about 0.46 of the rising one, because the larger cells' lvt switches top out further
   below vline, which spreads fall minus rise by about 100 ps across the fine range; the series
   pfets of the falling path add about 45 ps more at ss and -40 C than at 125 C. Inverting segments
   were weighed in the review and rejected, since they turn this into quadrature error. The row
   stays listed.

Line bench
----------

Segment delays scattered by the time-step control
   At ngspice's default truncation-error tolerance (trtol 7), segments set to the same code scattered by
   5 to 40 ps over several periods, and the first line bench read 5.19 ns at the highest codes where
   the tightened run reads 5.005 ns. The line bench now runs with ``trtol=1`` and KLU, and measures each
   segment tap to tap on the second rising edge.

Four .ic nodes a bit made every run slow
   Presetting all four storage nodes of every register bit made the operating point take about 125 s
   a run, because ngspice rescans the matrix for every ``.ic`` node on each iteration. The line bench
   sets only the slave node of each bit and holds the window shut with the data pins at the same code,
   so the master and the output follow.

   The 68 slave nodes still cost 35 s of a 107 s run at tt and 125 C, and at ff and -40 C the
   operating point took 1,800 iterations and 345 s of a 460 s run (timed with ngspice's ``rusage``).
   The line bench now starts each slave node with a behavioural clamp, a 10 mS conductance to its
   level that fades out over the first 10 ps (``start_clamps`` in ``benches/yqsbench.py``). The
   operating point then takes about 10 s at tt and 50 s at ff and -40 C, and the segment delays of
   both runs agree with the ``.ic`` runs within 0.1 ps. Only vline keeps its ``.ic``.

Ten four-segment runs a corner were too dear
   The line bench made ten runs of the four-segment line at each of six corner-temperatures, about
   6.6 s of CPU per simulated ns at tt. It now measures one segment stepped through its own register
   (``benches/segtable.py``): the window is held open and the data pins change 0.25 ns before each
   reference edge, so every output edge loads the next code, with only one-step coarse changes
   between codes. The segment is driven by an out_stage from 100 ohm and loaded as a line tap, and
   vline comes through bias_ref's filter with a DC sink that makes the filter carry the whole loop's
   1.5 mA. The line bench measures 60 codes in two runs side by side (the named counts at coarse 0
   and 11 and both fine ends of coarse 1 to 10), about 28,000 time points and 600 CPU seconds at ss
   and 125 C. The lowest and highest line delays are four times one segment's, which agreed with a
   four-segment run within 0.3% at tt and 125 C once both were taken at the same vline.

Register check at half a period failed at ss
   The first sweep checked the register's new code half a period after the reference edge. At coarse
   11 the output edge, and so the load, comes after that. The check now samples when the falling
   edge reaches the selected tap, which is the real condition, with 390 to 510 ps of margin at ss.

vline drifting through a sweep
   With the sink set to the whole loop's load from the start, vline drifted 1.8 mV over 30 ns at a
   constant code, because the filter's time constant is about 25 ns. The sink now steps down by the
   deck's own draw when the reference starts. A residual wander of up to 0.5 mV with the code's own
   current moved codes measured far apart by up to 1.5 ps at coarse 11 and ss, so the superposition
   check missed by 1.12 ps. Each delay is now scaled to the runs' mean vline with the relative
   sensitivity of the line (1.2 per volt at ss, fitted from an up and a down sweep; 1.1 at tt and 0.9
   at ff from the supply run).

Time-step noise in the counts
   At trtol 1 one ss code read four times scattered by up to 0.6 ps, a fifth of a fine count. At 0.5
   it scatters under 0.1 ps for 25% more time points, which the table runs use.

Counts at coarse 11 spread at ss
   At ss a coarse-11 segment takes 1.47 to 1.66 ns, more than half the 3 ns period, so the falling
   edge entered the segment before the rising one had left it, and the coarse-11 counts spread from
   0.80 to 1.32 of the mean. Each run's period now keeps the falling input edge 0.4 ns behind the
   slowest rising output edge (4.3 ns for coarse 11 at ss), and a run fails if a code leaves less
   than 0.25 ns. An up and a down sweep of the same codes then agree within 0.14 ps rms (worst
   0.40 ps), against 0.1 ps aimed for; trtol 0.25 reaches 0.08 ps rms for 35% more time points.

Every count judged, and the time-step noise in them
   The count row judged the low bits and the unary crossings at coarse 0, 11 of 63 counts. It now
   judges every count of the table that the model builds: every count measured at coarse 0, and
   in both halves of every other band the coarse-0 profile between that band's measured ends
   (0, 31, 32 and 63), so the count 31 to 32 is measured in every band. One by one, a count holds
   the table's time-step noise: at tt and -40 C the count 41 to 42 read 4.46 ps (1.27 of the
   mean, over the 1.25 limit) at trtol 0.5 and 4.19 ps (1.19) at 0.25, in a run of codes 38 to 44
   on the extracted segment with 29% more time points and the same wall time. The table runs now
   use trtol 0.25 (``segtable.TRTOL``).

Taps loaded as in the loop
   The table and line benches loaded each tap with a spine repeater alone, no detector and no
   next repeater. Each tap now carries what it carries at the top level: the spine's first
   repeater with its lane's 20 fF, its two-section wire and the next repeater (a loaded dummy on
   the last tap), 10 fF of wire, the register-gate dummy on the 0 degree tap, the next segment's
   pair and mux dummies on the last tap, and a StrongARM detector on the 0 and 360 degree taps,
   whose clock copies the tap through a controlled source, so that it fires as the tap crosses
   mid-supply, as the detector clock does in lock. With the loads alone the transistor loop at tt
   still read 14.4 ps (2.0 updates) later than the model's tables at the same codes (loop bench,
   ``signoff sim`` at tt).

Segments inside the line are driven by a segment
   At ss and 125 C a four-segment extracted line at the lowest codes read 414.7, 420.4, 420.0 and
   423.2 ps for its segments against 416.2 ps for one segment in the table deck: segment 0 is
   driven as the table's segment is (an out_stage from the reference), segment 3 carries the
   detector, and segments 1 and 2 are driven by a segment. A segment driven by an out_stage alone
   read 410.5 ps where the same segment driven by segment 0 read 420.4 ps; segment 0's output edge
   took 85 ps from 20 to 80% against 46 ps for the out_stage. Neither the 22.0 fF of wiring on
   the segment's own output (moved the table by 1.2 ps) nor a schematic copy of the segment's tail
   (tap select, fine loads at the same code and output stage, with the extracted wiring of the fine
   node, the stage's middle node and the output: 0.3 ps) reproduced it; a whole extracted segment
   before the measured one did (4.9 ps), at 2.5 times the cost of a table run. The table runs
   therefore stay as they are, and one short run with a segment before the measured one (at coarse
   0 and fine 0, 32 and 63, ``segtable.chain_run``) gives a driven segment's excess, of which every
   table entry takes three quarters at its own fine code, since three of the four segments are
   driven so. At ss and 125 C the excess read +5.8 ps rising and the four-segment line came to
   1.6790 ns against 1.6824 ns from four table entries (-3.3 ps; +13.6 ps without the excess), in
   ``signoff sim`` of the line bench at ss.

Four-segment line at the range corners
   The line bench runs the four-segment extracted line, every segment at one code, at the two
   corner-temperatures that set the range, lowest codes at ss and 125 C and highest at ff and
   -40 C, beside the rows' figure, which is four table entries. Its sink steps down by the deck's
   own charge, as the table deck's does. At ss and 125 C it read 1.679 ns against 1.682 ns from the
   table. At ff and -40 C it read 4.145 ns against 4.144 ns, but its vline sat 2.3 mV above the
   table runs' (the deck charge it assumes is somewhat high): at the table's vline it reads
   +9.96 ps (0.24%) over four table entries (``.ci/run`` of commit 04e15c1).

Code register
-------------

Slow clock to output
   With the first gated-clock buffer, gclk took 125 ps into about 80 fF and th bits settled 344 ps
   after clk (f5 530 ps). The NAND and buffers are now twice as wide; th4 settles in 248 ps and f5 in
   344 ps at tt.

Keeper fighting the slave gate
   A full-strength keeper fought the slave transmission gate while gclk and gclkb overlapped, so the
   slave could not fall until gclkb fell. Both keepers are now weak (L = 0.5 um).

Slow NOR output into the fine switch
   A NOR with series pfets took 270 ps into 30 fF. The output is now an inverter from the slave node,
   with the reset moved to a pfet on that node and to the master NAND, one transistor a bit fewer.

Two boundaries at power-up
   A register that powers up with two thermometer boundaries turns on two taps that fight. In the
   segment load bench (taps 3 and 8) the output kept toggling but was high for 1.47 of 2 ns at tt, so
   the segment registers reset asynchronously from rst_n to code 0. A 3 ns pulse clears them with the
   reference running.

Load windows drew from the line's supply (RV30)
   The code registers and their clock gate ran from vline. Each load window's clocking took 3 to
   5 pC through the line filter (the loop bench's supply probe), vline dipped about 3 mV and
   recovered over six cycles, and the tap followed it, 7 ps peak to peak at tt and 15 at ss at the
   logic rate; transistor runs in the limit cycle read the static phase error at about -10 ps. The
   registers and the clock gate now run from vdd (``ip/seg_register.spice``, the segment's new vdd
   port), and in the drawing the register rows' rail is vdd, on a strap of its own at the right
   (``layout/segment.py``). The probe now reads +0.07 to +0.09 pC a window at tt, ss and ff, and
   the segment's own sign-off passes again (DRC, LVS, pex and the segment bench).

Clocking
--------

Shorted slave latch
   Two nodes of the retime flop were both named ``sb``, which shorted its slave latch: the flop
   toggled once and stuck. The enable-select nodes were renamed.

Slow, lopsided clock to output
   The slave gate's pfet opened two inverters after the edge and fought the clocked feedback, so the
   retime flop took 230 ps with 47 ps between its edges. The gates now take ``ck`` and a local ``ckb``
   directly, with wider gates and inverters: 150 ps with under 5 ps between edges.

Window too late
   A delayed-clock chain ahead of the window flop gave 305 ps at tt and 404 ps at ss after the falling
   edge, too close to the next quadrature edge at 550 MHz. The window flop is now clocked directly
   from ckdiv, so its delay is its own clock to output into 40 fF: 229 ps at tt, 293 to 304 ps at ss,
   179 to 183 ps at ff, within 130 ps of the middle between quadrature edges at every corner and band
   end.

Detector
--------

Flip point late of the 0 degree tap
   The detector's flip point against the 0 degree tap is +18.3 ps at tt, +33.2 ps at ss and +10.2 ps
   at ff (``make pd-aperture``), against a 5 ps budget. The StrongARM decides from the discharge of its
   input pair's drains after the tail turns on. The 360 degree tap swings rail to rail while vref sits
   at vdd/2, so a data edge that arrives after the clock's midpoint can still overtake the vref side
   before regeneration commits, and the flip point follows the integration time. Removing the
   drain precharge moved it from +61 to +41 ps, an lvt tail to +28 ps, and a wider tail (5 um) and
   input pair (4 um) to +15 ps at tt. The branch skew between ck0 and ckpd is under 0.6 ps. This
   flip point is now calibrated out at every start instead (below).

Offset calibration
   A second, identical StrongARM samples the 0 degree tap on the detector's clock, and a five-bit
   switched-load DAC (``offset_dac``, the fine loads' unit cell) in the 0 degree branch is set by
   successive approximation until it balances. ref_buf is split at its input so that the DAC hangs on
   the node that drives the 0 degree out_stage alone (trim0), with a copy at code 0 on the detector
   branch. After calibration the main detector's flip point against the 0 degree tap is +0.17 to
   +1.67 ps at tt, ss and ff at their own temperatures and at -40 and 125 C, with DAC steps of 1.46 to
   2.21 ps and a range of 48.8 to 63.2 ps (``python3 benches/pd_aperture.py --full``, schematic).
   The residual is always positive, because the search keeps the last code that is still early.

DAC codes out of order on a falling node
   The first DAC hung on the receiver's output, whose falling edge makes ck0 rise. Code 8 gave 6.7 ps
   and code 7 gave 10.0 ps at tt. With that node high the unit capacitors charge only to a threshold
   below vline, and the next stage crosses just below that level, so little of each capacitor's
   charge is used and the result depends on the code before. The DAC now hangs on a node that rises
   with ck0, where the switch passes the first half of the swing at full strength.

Larger DAC bits worth more a unit
   At ss bit 0 gave 1.8 ps a unit and bit 4 2.34 ps a unit, so the step from 15 to 16 was 6.3 ps.
   The switch channels kick their shared gate line on every edge, and one minimum inverter holding
   sixteen gates let the kick turn those switches on harder. Each bit's driver is now 0.42 um for
   every switch it drives.

Second detector's decision changing from cycle to cycle
   In the first transistor search the main detector saw a tap at twice the period, and at code 11 the
   second detector disagreed between two cycles: the tap edge kicks ckpd through the main detector by
   about 0.7 ps. The search runs now keep tap360 at the main flip point, as in lock.

Decisions on the first judged cycle
   At ff the last bisection steps read early in one cycle and late in the next, because the first
   judged cycle after the start is still settling by a few tenths of a ps. Decisions are taken from
   the last judged cycle.

Offset DAC at code 0 after code 31
   Off units leave their capacitor nodes at whatever charge the last code left, so code 0 after code
   31 differs from code 0 at the start by up to 0.53 ps (ss and -40 C). The bench prints this drift
   and allows 1 ps. A pull-down per unit would hold the node low; it was not added.

Decision time at ss
   The detector decides in 299 ps at ss and 324 ps at ss and -40 C, against the plan's 250 ps. The slow
   edge is q falling through the latch's two-high minimum stack into the hold flop's input. The hold
   flop samples about 1 ns after the edge, so the loop is unaffected; the latch was not widened
   because that moves the flip points.

Detector measurement too dear for CI
   The full measurement makes 16 transistor runs a corner (flip sweeps, the DAC table, a successive
   approximation of five runs and a four-step bisection), about 30 minutes with two processes on a
   loaded machine, and the model and loop benches each need it at three corners. The form they use
   now makes seven runs: the DAC table, three sweeps that narrow both flip points to about 0.24 ps,
   a decision-time run and one check run at the code that a successive approximation on the measured
   numbers picks. The check run steps tap360 across the flip point at that code and reads the second
   detector at the code and the next, and fails unless it is early at the first and late at the
   second. Figure runs keep a fixed 5 ps step, because a looser step control moved flip_zero by
   0.36 ps at tt. The tap mux on ck0 and tap360 is cut to the 21 elements that tap 0 drives at code 0
   (the whole mux was 435 of the deck's 1,050 transistors; the cut copy gave the same edges within
   0.001 ps). At tt, ss and ff the short form agrees with the full one within 0.26 ps and picks the
   same code; it costs about 250 CPU seconds a corner. The full form stays as ``make pd-aperture``.
   Waveforms are written with ten digits, because a 1 fs step after a breakpoint printed two equal
   times with seven.

Calibration load
----------------

Calibration at coarse 0 steps segment 0 up and needs F of at least r + 10 at lock. A switched load on
the detector branch (``cal_load`` on trimpd, an identical copy held off on trim0) is on for both F
measurements of such a calibration, so the loop locks later by the load's delay and F grows past
r + 10; the delay cancels out of r. It is three cells of a 4 um lvt switch, a 4 x 2 um nfet gate
capacitor and a clamp that holds the capacitor at 0 V while off. With the loads off, ck0 and ckpd
agree within 0.3 ps at every corner once the ckpd wire estimate is 14 fF (``benches/cal_load.py``,
schematic).

Load too small and tracking poorly
   The first cut (1 um svt switches) added 92 to 117 ps, 0.98 to 1.29 coarse steps, and its ratio to
   the coarse step spread 1.32 times over the corners, because the switch hid the capacitor most at
   ss. The 4 um lvt switches give 149 to 205 ps, 1.72 to 2.08 coarse steps, r + 27 to r + 30 fine
   counts. A 10 um switch tracked better (1.18 spread) but added about 40 ps to both branches while off.

Fast switch-on nearly glitched ckpd
   Turned on at once while trimpd was high, the cells pulled trimpd down to about 1.0 V, close to
   the out_stage's threshold; an ideal switch did put a second edge on ckpd. The switches' gate now
   rises over about 0.3 ns, through a weak pull-down on enb and a gate-to-enb capacitor. cal_en
   switched at eight phases of the cycle at every corner gave one ckpd edge a cycle. A weak pull-up
   on the gate instead did not settle within a cycle.

Charge left on the cells
   Without the clamps, the cycles after a calibration moved by up to 6 ps at 125 C while the
   capacitors discharged through the off switches' leakage. The clamps hold them at 0 V while off.

Load against temperature
   Any capacitive load on trimpd adds about 12% less delay at 125 C than at -40 C, while the
   segment's coarse step grows with temperature. The nfet gate capacitor's threshold makes up part
   of it. A MIM capacitor would not track the process either, since its high-capacitance corner is
   paired with ss only in simulation.

Branch skew with the new segment on ck0
   The eight-tap segment loads ck0 more, and ck0 - ckpd read 2.5 to 4.2 ps with the loads off
   against 2 ps. The loads were not the cause: removed, the skew was the same. The ckpd wire
   estimate went from 10 to 14 fF, which brings it to -0.2 to +0.2 ps and leaves the load's delay
   unchanged.

Bias and spine
--------------

MOS capacitor a hundred times too small
   A capacitor probe had the gate on the drain pin (the kit's port order is d g s b), so a 100 by
   20 um nfet read 61 fF. Corrected, it gives 7.9 fF/um2.

Spine rise and fall drifting apart
   The first spine repeater loaded its input stage with large second stages, so the slow edge turned
   each corner's switching-threshold shift into 38 ps of skew at ss and 43 ps at ff. Smaller repeater
   (1.3/3.0 um) and tap buffer (1.0/2.3 um) stages with a trimmed p/n ratio hold it to -6 to +5 ps.

Filter drop at ss
   The line-supply filter's poly resistor is 25.4 ohm at ss and 125 C, so the drop at 1.2 mA is
   30.5 mV against a 24 mV budget. A smaller resistor would put the ff corner above 8 MHz. The line
   bench carries the real drop.

Filter corner above 5 MHz
   With 80 gate fingers (1.26 nF) the filter's corner was 7.62 MHz at ff and -40 C, 6.64 at ff and
   125 C and 5.02 at ss and 125 C (AC runs of bias_ref alone), where 5 MHz is needed at every corner
   so that a 10 MHz ripple leaves room for one update of limit cycle. A larger resistor would have
   added drop at ss, so we kept the 20 ohm resistor and raised the capacitance. The filter now has
   100 gate fingers and two MIM layers stacked over them (50 capacitors of 100 x 40 um on each),
   2.4 nF in 0.2 mm² of gate. The ``bias`` bench reads 4.19 MHz at ff and -40 C and 3.64 MHz at
   ff and 125 C (``signoff sim``, schematic), and the drop is unchanged. The planted fault
   ``filter_resistor_short`` draws the resistor at a third of its length, which gives 7.55 MHz at
   ss and 125 C, the lowest corner, and the bench's ``filter_corner`` row catches it.

Logic
-----

Four handovers in one update
   Handing over a segment only when its own fine code passes 63 still let all four segments hand over
   in the same update, because round-robin dealing keeps their fine codes within one LSB. With k = 4
   this happened at every handover, so the error of r was multiplied by four after all. An update is
   now cut short just before the step that would start a second handover, so at most one segment
   hands over per update. The cost is a shorter update while the other segments take their turns.

Variable index into a packed array
   Icarus rejected a variable index on the left of an assignment into a two-dimensional packed array
   in ``always_comb``; the thermometer decode is a generate block.

Preset lost straight after reset
   A PRESET written on the first clock that takes writes after reset was dropped, because the
   sequencer ignored everything until its reference synchroniser released, one clock after the
   register file. A preset is now taken whatever the reference state; the ramp still waits for the
   reference.

Icarus never left a time step
   The sequencer's next-state block and the fine count's next-state block each set defaults and then
   overrode them. Icarus woke each block on the other's intermediate values and never left the time
   step at which acquisition starts; Verilator was unaffected. Every next-state output that another
   block reads is now written once per pass, from block variables.

Reference stop missed by the sequencer
   The logic's clock stops with the reference before ref_ok falls, so a plain two-flop synchroniser
   on ref_ok never saw the stop. The sequencer has its own synchroniser, cleared asynchronously by
   ref_ok, and the lock flag is cleared by a reset taken from ref_ok.

Offset moving under the search
   The offset calibration moves the 0 degree tap while the coarse search climbs, so the last early
   code can read late at the final offset. The search confirms that code once the offset is final
   and steps down while it reads late.

Fine-step arithmetic size
   A combinational 17 x 8 multiplier made the fine-step calculation 1,518 cells. Shift-and-add cuts
   it to 1,107 for eight more clocks. The whole logic is 4,049 Yosys generic cells.

Search, acquisition and return, against the late window
   "Late" lasts only from T to 3T/2 - 4 delta, about 260 ps at ss and -40 C, where delta is a
   segment's fall minus rise. The search now steps one segment's coarse code at a time and returns
   every segment to the last shared code that read early; acquisition counts F up by 8 and then
   halves inside the last step; a stop and return, or a loss of lock, starts the search again from
   the held offset code, the codes walking down one step a segment an update. The logic bench's
   cases with 4 delta of 400 ps and of 162 ps (a late window of 261 ps at 550 MHz) lock at one
   period. Two mutants of the old search, a shared step of four and the old first trial of 128
   counts, also passed every case. A segment register loads on its own output edge, so the pulse
   that the detector samples after a jump still carries the previous codes, and a single jump past
   the window reads late on its first decision and is stepped back. Only a line that stays past the
   window, as a held line does after a return at another frequency, reads early; the mutant that
   resumes tracking after a stop fails 115 cases.

Lock at 2T after a restart out of band
   With a restart on every loss of lock, a period below the line's reach (1,400 ps at ss) let the
   new search start with the line already above T, so its first early-to-late change was the 2T
   crossing. In the band the range row keeps the lowest line below T. The saturation case now ramps
   ff past the top of its range: the flag falls at the top codes, the search runs off, and the logic
   ends in FAIL with the run-off cause.

Icarus and the new search
   Icarus refused an enum assigned from a ternary, and a write at a variable index into the
   two-dimensional packed coarse code; both are now written with constant indices. Icarus and
   Verilator agree on 1,627 cycles of cold start, stop and return at another period, a stop in a
   preset ramp and a step-up calibration.

Update step over 12 ps at tt
   On the eight-tap tables the model read 13.19 ps at tt and 450 MHz: calibration chose k = 4 from
   a fine step of 2.23 ps, while the counts there are about 2.7 ps. The fine step is REF_PS over
   r (LOWEST/16 + the coarse codes) + F, and LOWEST still reset to 16 coarse steps, the twelve-tap
   line's; the eight-tap line's lowest code is 12.2 to 12.9 mean coarse steps (model bench). LOWEST
   now resets to 12.5 steps, and the same table gives 4.82 to 10.23 ps.

Exchange riding on an update
   The update-step row's miss at ss and -40 C (+13.85 ps at 460 MHz) and the ff drift case's
   +12.07 ps were exchanges made in the same window as the update's k counts. The bands' coarse
   steps differ by about a count from one rounded r, and that error rode on the update. A window
   that would exchange now makes the exchange alone, and the counts follow in the next window in
   the direction that asked for them. The model and the logic bench record exchange windows apart
   from updates, and the model bench prints them as ``exchange_step_ps``.

LOWEST from the extracted tables
   LOWEST still reset to 12.5 coarse steps, the schematic's ratio, where the extracted tables read
   11.30 to 11.46. The fine step then read about 5% low. It now resets to 181 (11.31 steps).
   The model's straight-line test had leaned on the old reset for its k of 4; it now writes that
   line's own LOWEST (15.6 steps).

k on its boundary at ff
   The extracted ff table's mean count is 3.22 ps, just above the 3.20 ps boundary between k = 2
   and k = 3 for an 8 ps aim. Calibration reads the counts near the lock point, which gave a fine
   step of 3.13 to 3.24 ps, and chose k = 3 at five of eleven lock points. The largest count (1.23
   of the mean) then made 11.41 ps in the model, and 12.4 to 12.8 ps in a first form of the logic
   bench's band-end drifts, where the supply ran the line 3 to 4% slower than at calibration. Every
   count lies within 0.65 to 1.25 of the mean, so an update stays inside 4 to 12 ps for k times the
   mean between 6.2 and 9.6 ps. k is now the whole number nearest 7.5 ps over the fine step, which
   gives k = 2 at every lock point of the four extracted tables.

Loss of lock sent tracking to the search
   A falling flag sent the sequencer back to the search. In the review's model runs a drift of half
   the loop's slew rate at ss then cost a 590 ps phase hit, and because the search needed the flag up first, a preset or manual
   exit at 1.59 T at ss tracked to 2 T and raised the flag there. The flag now only falls. The search
   follows a reference return, saturation at an end of the line, or a one-sided run of 128
   decisions, which is longer than any drift the loop can follow gives and enough to cross the
   narrowest late window; that run is counted in tracking whether the flag is up or not.

r under drift
   r was B - A, two values of F about half a microsecond apart, so a supply still settling moved the
   line between them. Calibration now takes A, B and A' (back at the first code), r = B - (A + A')/2,
   and runs again from A' while A and A' differ by more than one count. A supply settling from 3%
   off at 1% a microsecond repeats calibration three or four times in the logic bench.

r checked against the counts crossed
   The logic bench first held r within one count of the coarse step in the band's mean counts. It
   failed in 12 cases (r 41.0 against 39.4 at ss and 550 MHz, 33.0 against 31.5 at tt and
   480 MHz): calibration measures the step in the counts that F crosses near the lock point, and on
   the extracted tables those run up to 5% off the band's mean. r is now held within one count of
   the step in the counts crossed, found from the table, and within 10% of the band's mean step;
   what the difference does to an exchange is judged by every exchange window's 12 ps bound.

Band-end drift at the top band
   The logic bench's band-end cases first put the lock midway between the top of band c and the
   bottom of band c + 1. For the top band end the search then ran off the top at every table: it
   steps coarse codes only, and no shared code above the lock reads late. Each case now puts the
   lock 1% under the bottom of band c + 1, so the search ends in band c, and the supply carries the
   segments across the end both ways from there.

Listed misses without bounds
   A listed check turned its first failure into a miss and dropped the later ones, so a wrong-way
   update in a listed case would have passed. Each ``logic_miss`` row now gives the bound of its
   figure, every failure of it is judged against the bound, and a row whose reason starts with
   "premise" (a case whose premise the table does not hold) is counted apart from the design's
   misses.

Lock a period late from a reference above the range (RV32)
   On the committed extracted tables the model locked at two periods with the flag up from cold
   starts at tt 800 to 1,000 MHz, ss 600 to 1,000 MHz and ss at -40 C 640 to 1,000 MHz (a sweep in
   20 MHz steps; ff's lowest line of 953 ps reaches 1 GHz). The search took its lowest codes to
   read early, which only the range row holds, and the fine-step arithmetic took REF_PS for the
   line's length, so nothing noticed. Three checks now stop it, since no one check covers every
   case.

   - The search's first decision at the lowest codes must read early where REF_PS is under
     1.818 ns; a late one ends it in FAIL with a new cause (4, reference outside the line's range).
     The check first applied at every REF_PS. It then failed the logic bench's band-end cases at
     234 to 335 MHz and the line-reaching-two-periods table at 450 and 550 MHz, whose lowest codes
     read late because the line lies under half a period there, not past one. Under 1.818 ns the
     range row keeps the lowest line under a period, so a late decision can only mean that. At
     550 MHz the margin is wide (ff, 953 ps against T/2 - 4 delta = 719 ps); at 450 MHz the check
     does not apply, where ff's margin would be 32 ps and would rest on the falling-edge stretch.
   - Above about 800 MHz at ss and 750 MHz at ss and -40 C the lowest codes read early again
     (the line lies between 3T/2 - 4 delta and 2T), and the search climbs to two periods. At ss
     calibration then found the true r, so the step that REF_PS implies came out at half the true
     one, 2.0 to 2.2 ps. At ss and -40 C it found r = 16 against 35. There the first decision after
     segment 0's step was stale, since at two periods the sampled edge passed segment 0 before its
     register loaded, so the count's strides stopped early and its 16 tracking updates all went one
     way. A count that goes one way throughout, with no end of its range in the way, now ends
     calibration with cause 4. The step that REF_PS implies must come to 3/4 of FINE_STEP or more,
     whose reset is now 3.33 ps: the extracted tables give 3.1 to 4.0 ps at one period and
     2.8 ps with REF_PS 10% long.
   - At ss and 800 MHz the line locked at two periods on coarse 0 with F = 226, so the step-up
     calibration's count with the load clamped (cause 2). A clamp or too little headroom now runs
     a check pass with the held r and step before it ends in FAIL, and reports cause 4 where that
     puts the line past 4/3 of REF_PS.

   Every cold start above the range, from the first reference above each table's lowest line to
   1 GHz in 50 MHz steps, now ends in FAIL with cause 4 and the flag low; every one at 450 to
   550 MHz locks as before. The synthetic tables now give LOWEST and FINE_STEP for their own line
   (``line_lowest_steps``, ``line_fine_step_ps``), which the model writes after reset as a driver
   would for a line with other tables; their 2 ps fine steps read as a line a period late.

The drift round lost its first stride
   With the calibration's checks moved a clock later (below), the round that repeats calibration
   after a drift stepped segment 0 and restarted the count without putting the count's first
   stride on the fine codes. The first decision then read late, so the count split at once and
   went one way, and the supply-settling starts at ss ended in FAIL. The round now puts the
   count's first value out with the step, as the other rounds do.

The estimate's band, 3/4 to 4/3 of REF_PS
   The plan asked for the line's length by the fine step within 25% of REF_PS. A return at
   450 MHz after a lock at 550 MHz with REF_PS left (tt) keeps the held step, which puts the line at
   1.22 times REF_PS, and the step held from the 550 MHz codes is 3% larger than the one at the
   450 MHz codes, so the estimate read 1.26 and the logic could not lock. The band is now 3/4 to
   4/3 of REF_PS, the same ratio either way. A line a period late reads 1.6 or more.

REF_PS written after a reference step
   A REF_PS write first reran the arithmetic on the calibration's own counts. After a step from
   500 to 540 MHz at ff those counts belong to the old reference, so the new step came out 7% short,
   k went from 2 to 3 and updates reached +11.4 ps. The rerun now takes the present codes, the
   line's lock point at the present reference, once the flag is up and the second balanced window
   after the write has ended (the first can begin before a step that comes with the write). k then
   stays 2 there, and with REF_PS left at its reset through a cold start and written in lock, k
   becomes what a cold start with REF_PS written gives, at every table at 450 and 550 MHz.

Decision counter past N after a write (RV33)
   The counter fired only at exactly plus or minus N, so a count already past a smaller N written in
   lock wrapped through -8 first. It now fires at N or more either way, in the direction of its sign.
   With N written 4 to 2, 2 to 4, 4 to 1 and 1 to 7 in lock at every table, no one-sided run of
   decisions is longer than the larger N plus one and the flag stays up.

Model
-----

Tap errors lost in lock
   At lock the 360 degree tap's edge arrives at the sampling instant itself, so the model first
   recorded an error only when the edge came before the sample, about half the edges. Each error is
   now recorded once both the arrival and the sample are known.

Flops unreset at the start
   Verilator resets a flop on the edge of its asynchronous reset, not while the pin is low, so with
   random initial values the codes were random until the first clock. The model starts with a
   falling edge on rst_n.

Recovery band
   "Within one correction step" was first k times the mean fine count at the lock codes. At ss and
   500 MHz the loop settles into a limit cycle between -7.46 and +0.22 ps, one 7.68 ps update, against
   a band of 7.34 ps, so it never counted as recovered. The band became the largest correction of the
   settled run. The settling run at ff then failed the other way: its limit cycle sat at -0.43 and
   -7.25 ps against a 6.82 ps band centred on the flip point, because the behavioural detector there
   reads a few tenths of a ps late. In the model and in the settling run the band is now the largest
   settled correction centred on the settled mean error, and recovery needs 64 successive tap edges
   (eight updates) inside it.

Logic bench on the measured tables
   The logic bench first ran on synthetic corner tables. On the tables that the model bench measured
   in the signoff run of commit 121f339 it failed one check at ff and 500 MHz: calibrated r 24.0
   against 27.3 from the table. The check took the coarse step at the codes where the loop ended up,
   while calibration had stepped segment 0 between two other coarse codes, and the measured coarse
   steps differ by up to 13% at the tap group crossings. The check now takes the step that
   calibration took, and the bench runs on the measured tables (0 failures).

REF_PS written while the register file was in reset
   The model wrote REF_PS on the first logic clock after rst_n, while the register file's reset
   synchroniser still held it, so every cold start calibrated with the reset value of 2000 ps. The
   lock points at 450 and 550 MHz then had a fine step 10% off, which the margin of the update step
   hid, and the logic bench's register case ran at 500 MHz, where the two agree. The model now waits
   three logic clocks after rst_n before it writes, and the register case runs at 470 MHz.

Falling table
   The model and the settling run draw each tap's pulse with the measured fall minus rise, from a
   falling table built as the rising one is (the coarse-0 fine profile scaled to each coarse code's
   ends). The falling delays vary more with the coarse code: the built table missed the measured
   ones by up to 2.07 ps at ss and -40 C (at (7, 56)), against about 1 ps for the rising table. The
   falling table only sets pulse widths, so its check allows 3 ps (``table_fall_error_ps``).

Table split with the calibration-load run
   With the calibration-load run added to the model bench's pool, the loop bench's short table (38
   basis codes) left under eight codes for its third run and the split refused it. The loop bench now
   measures every count (below, "Correction ratio 1.18 at ff"), so its table has the model bench's 84
   codes, and the shorter form is gone.

The ss input at -40 C measured at -40 C (RV28)
   The model's second ss input took its segment tables from runs at -40 C and its flip points,
   offset DAC and calibration-load delay from the 125 C runs. Every measured value of it now comes
   from runs at -40 C: both detectors with the offset DAC, the load window and the calibration
   load run again there, and each run's log must show the analysis at -40 C. In ``signoff sim`` of
   the model bench at ss (extracted segment) the cold runs moved the flip points by +2.9 ps, the
   offset code from 15 to 17, the window by +10.7 ps, the clock to q by +21.5 ps and the
   calibration load by +4.4 ps; the offset DAC moved by 1.2 ps at most over its codes, and the
   flip point after calibration read +0.44 ps at -40 C against +1.76 ps at 125 C. The logic delay
   is a fixed figure at both ends. The cold blocks take 848 s against 649 s at 125 C, side by side.

Co-simulation
-------------

Ports over 32 bits dropped
   The Icarus shim stores each port in a 32-bit word, so a 44-bit port never changed. The wrapper's
   outputs are four vectors of at most 32 bits.

One Icarus instance a deck
   The shim keeps one static context, so two d_cosim instances cannot share a deck. The behavioural
   blocks and the logic's wrapper share one top module.

Time reversal in the shim
   The shim reports a time reversal when ngspice rejects a step after the Verilog side has moved past
   it. A reversal moves an event by at most one time step. The behavioural loop accepts reversals under
   1 ps, with a 2 ps maximum step. The transistor run accepts them up to 20 ps with a 20 ps maximum
   step, because the logic samples a decision that is steady for nanoseconds around its clock edge and
   its outputs settle 2 ns later. Within an edge ngspice's own step control keeps the step far shorter.

No operating point for the whole loop
   With the registers, divider and filter set by ``.ic``, the operating point of the whole loop
   (about 3,500 devices and the logic's bridges) had not converged after several minutes of gmin
   stepping. The transistor run now starts from initial conditions without an operating point
   (``uic``). Every node that could start a false clock edge is set: the reference buffer at rest, each
   retime flop holding 0, each register's clock gate shut and its slave latch at the preset code, the
   divider at a known count, and the filter, vref and activity detector charged. Inverter chains that
   start at 0 V settle during the first 4 ns, before the reference starts, while the load window is
   shut.

Loop bench
----------

Ten-cycle run at ss neither started in lock nor showed its step
   In the second CI run's loop bench at ss (125 C, 1.71 V), the ten-cycle transistor run started with
   the 360 degree tap 59 ps late of the reference, against the intended 20 ps early of the 33 ps flip
   point, and the one update (six fine counts down) changed the error by only -1.1 ps, under a third
   of the 8 ps update, so ``locked`` was 0 at ss; tt and ff gave 1. Rerunning the same decks with the
   segment taps saved showed three causes.

   The preset came from a table that is a straight line between fine 0 and fine 63 of each coarse
   code. The fine loads are not binary: at ss and coarse 0, line runs gave 3.9, 5.3, 10.8, 22.6, 47.1
   and 97.3 ps for the six bits, and fine 42 is 5 to 8 ps a segment longer than the straight line, so
   the preset was about 40 ps long. The first tap edge, which leaves the line's rest state, read 15 ps
   later again and was counted in the error before the update.

   vline started at ``.ic`` 25 mV under the supply, but the whole loop loads the filter more than the
   line alone, and vline fell 8 mV over the 24 ns run, lengthening the line by about 1.7 ps a
   reference cycle at ss. The tt run drifted too: its tap error rose 5.7 ps over the five cycles
   before the window, so part of its +10.9 ps correction was drift.

   Fix, in the loop bench: a probe run of the whole loop holds vline with a source for three cycles
   and reads the load (1.52 mA at tt), from which vline starts at its loaded value (1.7695 V at tt);
   one line run at the preset codes and that vline trims the preset (+3.1 ps at tt); the error
   before the update is taken from the second traversal to the window's opening; and a control run,
   the same deck with the logic's enable bit clear so that the window loads unchanged codes, runs
   beside the ten-cycle run, and its change over the same edges is taken off the correction.
   Measured with the fixed bench (``python3 benches/loop.py``, one corner a run): at tt the control
   run drifted +4.3 ps with vline at its loaded value, so a slow node other than vline still moves
   the line (not found yet), and the correction less that drift is +8.0 ps for an update of three
   fine counts (2.53 ps each), with the right sign. At ss vline starts at 1.6711 V (1.534 mA through
   25.4 ohm) and the trim moved the preset by 56 ps; the steady error before the update was 20.8 ps,
   early of the 33.1 ps flip point, yet the logic stepped the line 8.2 ps shorter. Its first
   decision is taken on the first tap edge through the line, which reads about 15 ps later than the
   steady edges, so at ss it read late. ``locked`` stays 0 at ss and the row is pending; the next
   step is to start the divider one count later, so that the first decision falls on a steady edge,
   with one more reference cycle in the run. The bench's count of the codes the logic moved is read
   at the end of the run, after a second update has reached the logic's outputs but not the
   registers; at tt both updates went the same way, and the sign test should read the codes at the
   window instead. In the CI run of commit 9cfe07d the loop bench gave the same figures at tt and ss; at ff it read
   vline at 1.8643 V (16.5 ohm), trimmed the preset by -7.2 ps and gave a +11.2 ps correction after
   +2.9 ps of control drift, so ``locked`` is 1 at ff.

   Fix: the divider starts at count 4 instead of 5, so the hold flop takes the detector's decision
   at the second reference edge, whose tap edge is the second traversal; the run has 13 reference
   cycles, and the codes the logic moved are read when the window opens. Getting the divider to
   start at 4 took the two fixes below. With them (``python3 benches/loop.py --corner C``, one run a
   corner, schematic) every corner locks: at ss the error before the update was +23.6 ps, early of
   the 33.1 ps flip point, and the logic moved three segments up one fine count, +4.1 ps after
   +1.7 ps of control drift (37 to 38 swaps the 3.9 ps bit for the 5.3 ps one, so a count is worth
   1.4 ps there); at tt +7.9 ps for three counts after +3.2 ps of drift; at ff +10.9 ps for three
   counts after +2.6 ps.

Divider started at the wrong count
   With the start count at 4, both tt and ss stepped the line shorter although the tap was early
   of the flip point (+1.5 ps against 18.3 ps at tt). The detector's output in that run was right at
   every edge, but the hold enable came at the eighth reference edge, after the logic's first clock,
   so the logic took the hold flop's start value (0, late). The run has no operating point, and the
   bench set only each divider bit and its inverse by ``.ic``. In the first steps the nodes left at
   0 V pulled the toggle stages' dynamic nodes, and 4 started as 6 or 7. Count 5 escaped only because
   in its one stage with a high clock the nodes left at 0 V are the right levels. Setting the stages'
   x and y nodes by ``.ic`` as well was not enough: the count still moved within the first 50 ps.
   Fix: clamps hold every divider node at its level (for a stage whose clock is low, x is the bit's
   inverse and y is precharged high; for one whose clock is high, x is low and y is the bit's
   inverse) until 3.5 ns, half a nanosecond before the reference starts. A 9 ns run at ss then
   held 4 until the first reference edge, counted 5 and 6 at the first two, and raised the hold
   enable on the falling edge after the second. ``count_ok`` now
   also needs clk_logic to rise half a cycle after the reference edge that the start count sets,
   which the wrong start would have failed.

   Count 4 becomes 5 at the first reference edge, and 5 opens the load window for one cycle over the
   first traversal, where the registers reload the preset codes. The bench judges the window that
   follows clk_logic, and the supply probe runs four cycles instead of three, so that the two it
   averages come after that first window (with three, the registers' clocking in it raised the
   probe's load at tt from 1.53 to 1.70 mA).

Control run drifting by a few ps
   The ten-cycle run's control run (the same deck with updates held) drifted +1.7 to +3.2 ps over
   thirteen cycles. The node is vline. The deck holds the reference still for 4 ns while the logic
   takes its preset, the line draws almost nothing then, and the filter charges vline by 3 to 6 mV,
   which falls back with the filter's 25 ns time constant through the run. With vline held by a
   source the drift at tt was -0.5 ps; free it was +3.66 ps, and the off fine-load switch nodes stayed
   at 0 V, so they are not the cause. Every node now starts from an operating point of the whole loop
   at rest (the preset codes driving the kit buffers from sources, clamps on registers, flops,
   divider and activity detector, vline held; about 20 s for 1,570 nodes), which also replaces the
   hand-named .ic lines. A supply probe measures the filter capacitance and the charge each load
   window's reload takes (about 1 pC), and vline starts low by the still phase's charge. The control
   drift is +0.04 ps at tt and -0.23 ps at ss.

Traversals in a window read late
   A traversal that overlaps a load window reads 2 to 4 ps late, because the enabled clock gate loads
   the segment output. Only traversals clear of every window count now; the earlier bench counted one
   in its error before the update.

Block table against the loop's line
   The model's preset aims 20 ps early of lock, but the transistor loop's line came out 29 ps longer
   than the table at tt and 71 ps longer at ss. The loop's vline sits lower than the table runs', and
   each window's reload dips it by about 1 mV. The ten-cycle run judges its correction against the
   flip point placed by its own ck0 to ckpd skew, and its decisions stay clear of the flip point.

Correction ratio 1.18 at ff
   The ten-cycle transistor correction read 1.18 times the model's for the same codes at ff (0.94 at
   tt, 1.04 at ss) on the eight-tap schematic, with the tables already at the loop's vline; the
   twelve-tap loop had read 0.96, 1.05 and 1.15. Three causes were measured. The loop bench built its
   table from the fine cells' basis codes, d(8u + b) = d(8u) + d(b) - d(0), which reads the low
   counts too small at the higher unary codes, because a count weighs more as the fine node slows:
   33 to 34 at ff came out 2.44 ps against 2.66 ps measured, about 7% of the correction. The
   ten-cycle runs' 20 ps largest time step moved a segment by up to 0.3 ps from edge to edge (tt read
   7.69 ps at 20 ps and 8.31 ps at 10 and 5 ps). And the main detector's input pair pulls tap360 while
   ckpd rises, so segment 3 moved 3.35 ps a count against 2.63 to 2.66 ps for segments 1 and 2; fed
   from an ideal copy of tap360 the detector leaves segment 3 like the others, and the corrections
   agree with directly measured counts within 0.6%. The lanes never see this load, which is on
   tap360 only. The loop bench now measures every count, as the model bench does, and runs the
   ten-cycle pair at a 5 ps largest step; the ratios became 0.986, 0.991 and 1.060 (signoff sim, one
   corner each), the detector's pull still in the ff figure (about 0.08). The model bench's -40 C
   table at ss measures every count too.

Limit-cycle run in place of the ten-cycle pair (RV27)
   The static phase error row took its figure from the behavioural settling run, and the only
   transistor runs of the loop, ten reference cycles with one update and a control run, did not
   dither in lock. The loop bench now runs the whole loop on transistors in its limit cycle: 42
   reference cycles from an operating point at rest, vline started at the level that the loop's
   load settles it to (that load drawn by a sink while the reference is still), an update on every
   decision, four updates, at a 10 ps largest step. The first run is preset at the model's lock
   codes; where its mean error against the lock point that the run's own ck0 to ckpd skew and the
   detector's flip point give is more than one update off, a second run starts from the codes
   that the error points to. ``static_phase_error_ps`` is the mean 360 degree tap error over the
   four whole logic periods after the first update, window traversals included, and
   ``static_phase_error_pp_ps`` the largest peak to peak inside one of them; the correction ratio
   is the signed sum of the four corrections over the model's for the same codes, which cancels a
   slow drift of either sign; the settling run's figure is the plan's budget row (8 ps).
   At tt, before the drive of the segments inside the line was in the tables (under "Line bench"),
   the first run read +14.4 ps (2.0 updates) off and the second, preset 14.4 ps earlier, gave a
   mean of -6.95 ps, 13.5 ps pp, and the bench took 2,254 s. With it, the first run read +3.43 ps
   (0.48 updates) off, so no second run was needed: the mean -4.39 ps against a lock point of
   -0.32 ps, 13.26 ps pp inside a logic period (window traversals and the update itself), the
   correction ratio 1.013, vline moving -0.14 mV over the run, and the bench took 1,590 s
   (``signoff sim`` of the loop bench at tt, extracted segment). At ss and ff the first run read
   -3.01 ps (-0.40 updates) and +2.70 ps (+0.41 updates) off, the mean -8.34 and -5.31 ps, 12.86
   and 11.75 ps pp, the correction ratio 1.020 and 1.067; the benches took 1,423 and 1,731 s.

Lock judged against the block runs' lock point
   The limit-cycle run first counted as locked only with its mean within one update of the lock
   point that the detector's flip point and the run's ck0 to ckpd skew give. At ss the mean read
   -8.34 ps against a lock point of +0.31 ps, 8.65 ps off against a 7.62 ps update, so ``locked``
   was 0, although the run held a limit cycle: updates down, down, up, up, and logic-period means
   of -7.80, -13.82, -10.19 and -1.56 ps. The preset read -2.70 ps, early of that lock point, and the
   first two decisions still read late, so the detector flips in the loop about 8 to 10 ps earlier
   than in its own bench at ss (3 to 4 ps at tt, 5 at ff). Where the limit cycle centres is what
   the static phase error row judges; ``locked`` now asks for the run's count, the sign and size of
   every update, updates both ways and the mean of the last two logic periods within one update of
   the first two's (the same runs: +4.94 ps at ss, -1.15 at tt, -1.09 at ff), and the bench prints
   the centre's offset from the block runs' lock point beside it (``limit_cycle_centre_offset_ps``).
   Why the detector flips earlier in the loop (the line's slower tap edge into the StrongARM, or
   the traversal that the decision falls on) has not been traced yet.

Ripple, power and the logic's flow
----------------------------------

Ripple bench
   The ripple bench runs at each corner in two parts. On transistors, the four-segment extracted
   line is held at the model's lock codes for 500 MHz while 20 mV peak to peak at 10 MHz sits on
   vddl, in front of bias_ref's filter. Two runs go side by side with the sine in opposite phase,
   each half a ripple period long, and half their difference is the line's response to the sine
   alone: the mean delay and vline's settling from its start level drop out of it. The model then
   runs its tracking loop, the logic's decision counter at N = 4, for 2 us (twenty ripple periods)
   with the line's delay moved by the sine that the transistor runs measured, and
   ``tap360_pp_ps`` is the 360 degree tap's peak-to-peak error over that stretch. The lock codes
   come from a short run of one segment at the ends of each band (16 codes) beside the detector,
   window and calibration-load runs, with each band taken as straight between its ends, so they
   are within a few fine counts of the full table's. In ``signoff sim`` runs the sine's peak was
   6.34 ps at tt and 6.78 ps at ff, and the loop's figure 19.84 ps at tt and 20.11 ps at ff, against
   35 ps; the quiet loop alone moves the tap 7.2 and 6.6 ps peak to peak.

Ripple runs started off their steady state
   The first form ran one whole ripple period and fitted a sine and the filter's settling. Its
   fits left 17 to 23 ps of settling at the first edge, because ngspice solves the operating point
   at the sine's value at time 0 rather than at the source's dc value, so vline started 9 mV off
   its steady-state path. The sine now starts 90 degrees ahead of the filter's lag, where its value
   equals the filter's steady-state output, and the opposite-phase pair takes the half-period
   runs, which halved the wall time (ff took 1,501 s as one run, 817 s as the pair).

Ripple runs apart at ss
   The first ``.ci/run`` with the ripple bench in (a clean clone of commit 30888d5) stopped the
   bench at ss, where half the difference of the two runs left 2.11 ps off the fitted sine against
   the bench's 2 ps. The residual was bowl-shaped, the sign of a constant: the two runs' vline
   means were 1.1 mV apart and their start states left about 1.7 ps between them, which the
   difference does not remove. The fit now takes a constant beside the sine. On that run's
   waveforms it leaves 0.26 ps at ss, 0.48 ps at tt and 0.32 ps at ff, and the sine's peak reads
   6.18, 6.68 and 6.72 ps (5.79, 6.34 and 6.78 without the constant). The model's loop with the ss
   line gives 19.98 ps peak to peak against 35 ps.

Power bench
   The power bench runs the whole top level on transistors at tt and 500 MHz, at the model's lock
   codes, for three logic cycles, with every block's vdd and vline pins on nets of their own behind
   a zero-volt probe (``benches/power.py`` derives that netlist from ``ip/yqs_top.spice``). The
   last two logic cycles are averaged. The logic's power comes from OpenSTA on the routed netlist
   and its SPEF, with the activity of a locked model run replayed into the gate-level netlist in
   Icarus (``flow/logic_power.py``). The spine is probed and left out, as is the dummy spine
   repeater on the 360 degree tap. In a first run of the deck at tt (schematic segment, outside
   signoff) the line drew 1.57 mW (1.30 from vline, 0.27 from vdd for the code registers' clock
   gates), ref_buf 0.46 mW, the detectors 0.05, the divider 0.04, the retime flops 0.06 and bias_ref
   0.08 mW. Retime and bias together are over their 0.1 mW share: bias_ref's activity detector
   (its input inverter, five long-channel stages and the pump, all switching at 500 MHz) takes
   68 uW of its 85 uW, and the vref divider 17 uW. The spine drew 1.76 mW.

Logic power
   The routed logic drew 2.98 mW at tt with 250 locked clocks of activity in a first run, and
   3.08 mW in the power bench of the ``.ci/run`` of commit 30888d5, against 0.6 mW in the plan. Of
   the first figure, 1.21 mW was the internal power of 473 flip-flops clocked on every cycle (their
   outputs hardly move in lock) and 1.35 mW the clock tree (63 clkbuf_16 among its buffers). Most
   registers hold still in tracking, so the fine step calculator (160 flops) and the register file
   (118 flops) now have their clock gated by the kit's latch-and-AND cell, and the tree is built
   from clkbuf_4 and clkbuf_8. The simulation model of the gate latches its enable while clk is
   low, so the loop model now settles a register write's pins before the clock edge, as they are
   on the chip. The logic bench prints the same lines with the gates as without them.

   With the gates, the smaller clock tree and the decision select, all at commit c831403, the
   routed logic drew 1.36 mW in OpenSTA with the same locked activity (sequential 0.52, logic
   gates 0.41 and clock 0.42 mW), a run of ``python3 flow/run.py`` and ``flow/logic_power.py``
   outside CI. The three changes went into one flow run, so their shares are not separated. With
   the other blocks as in the power bench of commit 30888d5 that comes to about 4.7 mW against
   4 mW. About 190 flops still see every clock, among them the fine measurement, the search and
   the offset calibration, which hold still in tracking and are the next to gate.

Line power
   In the same power bench the line drew 1.88 mW from vline and 0.75 mW from vdd with the
   extracted segment, against 1.30 and 0.27 mW for the schematic, so line and ref_buf took
   3.10 mW against their 2.4 mW share. Of the line's vdd current, 94% flows in the three
   reference periods of the load window. It is the code registers' clock gates and bits, which
   load in every logic cycle's window whether or not the codes changed, with the drawn gclk and
   gclkb wires of about 110 fF a phase in each segment. Only the codes' changes need a load, and in
   tracking they change once in several cycles, so a load enable from the logic for each segment
   would take most of that 0.70 mW away. It needs a new logic output and a gate on each segment's
   window and is not built yet.

Decision timing into the logic
   The flow first closed with every input given 20% of the period, which left -0.957 ns of setup
   slack at the slow corner after three attempts (the kit's adder map, placement density and
   footprint-free resizing). The divider's retime flops, however, change decision and decision0 on
   the reference edge just before the one that raises clk_logic, because the hold flop takes the
   last reference edge before the logic's clock edge. So the decisions arrive one reference period
   (1.82 ns at 550 MHz) before clk rises, and they feed 127 registers, through the sequencer's
   next-state logic (the tracking step, the search and the lock detector), in about 12.5 ns at the
   slow corner. With the port delays set from the divider's timing the setup slack is about
   -10 ns. Taking the decision earlier does not help, because an earlier reference edge sees the
   codes from before the last window, which adds a logic cycle to the loop and breaks the search's
   and calibration's assumptions. The logic must instead compute both outcomes of each decision from
   its registers and let the decision only select between them.

   The logic now does so. Every register whose next value depends on decision or decision0 has
   both next values worked out from the registers, and the decision picks one at the flop. The
   sequencer hands the lock detector and the search both versions of the signals they take from
   it, and the tracking step is built twice. ``make logic-equivalence EQUIVALENCE_BASE=30888d5``
   proves the logic equal to commit 30888d5's in Yosys, by induction over every signal of the same
   name from reset, and the logic bench prints the same lines as before.

   In the first run of ``python3 flow/run.py``, at commit 4e27877, the setup slack was -1.921 ns at
   the slow corner and +0.826 ns at the fast one, hold +0.094 ns, with no routing violations and
   7,881 cells. The decision paths were at -1.735 ns, because Yosys had folded each flop's select
   and hold terms into a clock enable that the decision reached only through its deepest gates. At
   commit 2437521 the select is written as gates, which keeps the enables out. That run gave
   -2.327 ns and +0.681 ns, hold +0.119 ns, no routing violations and 8,434 cells, but ABC had
   again put the decision several gates deep (-1.750 ns to the fine codes), since it times every
   input from the clock edge. The worst paths now run between registers. These are the measured
   means into the fine codes, the sequencer's state into the codes and the fine step calculation's
   ripple adders, at about -2.3 ns, -1.7 ns and -1.7 ns. They were there at 30888d5 as well,
   hidden behind the decision, at -1.15 ns, -0.97 ns and -0.53 ns. The row stays listed.

   Three changes followed, each proven equal to commit c831403 by ``make logic-equivalence
   EQUIVALENCE_BASE=c831403``, and the logic bench prints the same lines as at c831403. The
   decision now picks between the two next values in the kit's mux cells, one per flop (180 in
   all), written under SYNTHESIS with a plain select for simulation, so that ABC can no longer bury
   it. The calibration checks on r, the headroom and the drift compare the signed 2B - A - A' and
   A' - A with doubled limits, instead of working out r first. The tracking step tests each
   segment against limits that depend on k alone, compares every pair of segments at once and
   clamps both codes before the choice. Since the clock gates came in, Yosys had no model for the
   gate's cell and the proof no longer ran. It now reads stand-ins for the kit's cells, a gate that
   passes the clock and a mux with its Liberty function, so it proves the next-state functions and
   the gates' enables equal but not the gating itself. With the stand-in mux's inputs swapped,
   the same proof fails.

   In ``python3 flow/run.py`` at commit d8b4153 the setup slack was -0.638 ns at the slow corner
   and +1.538 ns at the fast one, hold +0.114 ns, with no routing violations and 8,933 cells. The
   worst path now runs from A (``total_a``) through the calibration checks into the fine codes.
   The fine step calculator was not changed, and no second run was made.

   The flow now times setup at both of the kit's 1.60 V slow views, ss at -40 C and at 100 C, and
   hold at ff, -40 C and 1.95 V, and repairs at all three. The kit has no view at 1.71 V, and its
   1.76 V views lie above that supply. With the logic of commit baa4fdb, ``python3 flow/run.py``
   gave these figures:

   .. list-table::
      :header-rows: 1

      * - View
        - Setup slack
        - Hold slack
        - Worst setup path
      * - ss, -40 C
        - -0.659 ns
        - +0.167 ns
        - ``total_a[1]`` to ``fine[6]``
      * - ss, 100 C
        - +0.324 ns
        - +0.272 ns
        - ``reg_addr[0]`` to ``reg_rdata[2]``
      * - ff, -40 C
        - +1.475 ns
        - +0.099 ns
        - ``decision`` to ``votes[2]``

   Routing left no violations, with 8,715 cells and 68,608 um2 of cell area. The cold slow view
   still sets the worst slack, through the same calibration path as before.

   The port delays now count from the mean clock arrival at the registers, as sign-off times them,
   and each budget is kept. Before this change a run on the logic of commit b5be4c5 gave -0.085 ns
   of setup slack at ss and -40 C, on the register read from ``reg_addr[3]`` to ``reg_rdata[1]``.
   The inputs were timed from the clock port while the registers see the clock after the tree's
   insertion delay, about 2 ns at the slow views, so hold repair had put delay cells of 0.5 to
   1.5 ns each on ``reg_addr`` and ``ref_ok``. The constraints take each port delay's reference
   from sign-off's own Tcl helper, which gives the clock before the tree and the register nearest
   the mean arrival at every view after it. The flow skips the clock tree stage's own repair, reads
   the constraints again once the tree is built, and then repairs and legalises. The figures' run
   reads the final SDC and stops if a port delay has no reference pin. A run of ``python3
   flow/run.py`` with the logic of commit b5be4c5 gave these figures:

   .. list-table::
      :header-rows: 1

      * - View
        - Setup slack
        - Hold slack
        - Worst setup path
      * - ss, -40 C
        - -1.046 ns
        - +0.480 ns
        - ``decision`` to ``u_measure.total[6]``
      * - ss, 100 C
        - -0.641 ns
        - +0.475 ns
        - ``decision`` to ``fine[3]``
      * - ff, -40 C
        - +0.770 ns
        - +0.161 ns
        - ``decision`` to ``coarse[10]``

   Routing left no violations, with 8,082 cells and 62,385 um2 of cell area. Setup repair took
   320 passes at the floorplan, 1,188 after the clock tree and 1,049 after global routing, and the
   run took 2,202 s on two cores. Hold repair added four delay cells, on the two reset
   synchronisers' outputs and on ``ref_ok``, and the register read now meets with +0.023 ns. The
   decisions set the slack instead. Their budget of one reference period, 1.82 ns, used to count
   from the clock port and so gained the tree's insertion delay, but now counts from the
   registers' clock. At ss and -40 C the clock uncertainty and the flop's setup take 0.60 ns of it,
   the buffer tree to the decision muxes 1.15 ns and the mux's select 0.92 ns, and the reference
   register's clock comes 0.20 ns after the capturing flop's. The paths between registers are at
   -0.017 ns at that view.

   The decisions and the line's codes are set by the divider's retime flops, which switch on the
   reference edges that also raise clk at its port, so their budgets now count from the clock port
   again. Only the register host and ref_ok, which sit on the logic's own clock, count from the
   mean arrival. With that, the register read from ``reg_addr`` to ``reg_rdata`` set the slack
   (-0.048 ns at ss and -40 C), since its inputs and outputs took 20% and 50% of the period and left
   the logic 30%. The half period was the line's window; the host takes reg_rdata and locked at
   its own next clock edge, so those outputs now keep the host's 20% as its inputs do.

   The logic changed too. The calibration's checks on A, B and A' are registered a clock before
   they act, which takes the calibration arithmetic off the path into the fine codes. The
   division keeps 12 quotient bits, the tracking step is built once each way and chosen by the
   count's sign, the checks on r work on r itself, and the fine count, the search, the offset
   calibration and the calibration registers have their clocks gated, so that in lock only the
   decision counter, the tracking step's registers and the lock detector see every edge. The
   decision reaches the selects of the fine count, the search and the calibration registers only
   while they move. The logic bench prints the same lines with every gate as without it, and
   ``make logic-equivalence`` proves each gating step equal to the logic before it. The proof now
   leaves the selects' own select inputs unmatched, since they differ by design where a block is
   not moving; with the fine count's selects wrongly shut while it steps, it fails. The clock
   tree is built from clkbuf_2 and clkbuf_4.

   A run of ``python3 flow/run.py`` on commit 2ff71ee, outside CI, gave setup slack of +0.143 ns
   at ss and -40 C (``coarse[2]`` to the output ``coarse_therm[4]``), +0.998 ns at ss and 100 C and
   +1.694 ns at ff, hold +0.102 ns worst, no routing violations, 8,020 cells and 61,549 um2 of
   cell area (8,933 cells and 71,187 um2 before), in 1,564 s with 322, 51 and 94 repair passes.
   ``flow/logic_power.py`` on that netlist with a locked model run at tt and 500 MHz gave
   0.848 mW (1.31 mW before): 0.27 mW in the clock network. Of the runs between, the clock gates
   and the fixed-direction tracking step alone gave 0.921 mW with a tree of clkbuf_4 and
   clkbuf_8, whose eleven delay buffers for balancing the gated subtrees drew 85 uW.

Simulation cost
---------------

Flow stopped under make -j6
   The ``.ci/run`` of commit 6c1ad6e failed within five minutes. ``make test`` starts the flow beside
   the other targets under ``make -j6``, the stock flow's own make inherited that jobserver, and a
   fresh run stopped on a missing floorplan SDC, because its targets are not written to run in
   parallel. ``flow/run.py`` now drops the parent's make flags. No ``.ci/run`` has passed since the
   ripple, power, bias and flow benches went in, so their wall times inside CI are not known yet.

Flow held in repair
   A ``.ci/run`` on a clean clone failed when the flow reached its 40-minute limit inside
   ``repair_timing``, which had run hundreds of passes on a -0.46 ns path. The time-out ended only
   make, and the detailed router ran on for twenty minutes. The stock scripts give
   ``repair_timing`` no pass limit, and it leaves an endpoint only after 50 passes without a gain.
   ``flow/repair_effort.tcl``, sourced before every stage that repairs, now limits each call to
   200 passes on one endpoint and 1,500 in all, on the worst half of the failing endpoints, and
   the flow script prints the passes of each stage (``repair_passes_cts`` and so on). Repaired
   from one placement without limits, the logic took at most 84 passes on one endpoint and 1,141
   in one call (87 s, after global routing), and the limits left the worst slack no worse. A first
   try at 50 passes on one endpoint stopped the first endpoint while it was still gaining. That
   run ended at -1.388 ns, on the register read from ``reg_addr[0]`` to ``reg_rdata[12]``.

   With the limits, the run above took 315, 362 and 1,039 passes in the floorplan, clock tree and
   global routing stages, and 1,805 s in all, 23 minutes of it in detailed routing. The flow
   script starts the flow in a session of its own and ends the whole process group, SIGTERM and
   then SIGKILL after 30 s, on an interrupt or on its time-out, now 120 minutes. The session's
   leader also ends the group when the script itself is killed, because signoff ends a bench that
   runs over with SIGKILL to the bench's own group, which no longer holds the flow.

Kit cells in the plain synthesis
   Once the clock gates and the decision select named the kit's cells under ``SYNTHESIS``,
   ``make logic-synth`` stopped in elaboration, because Yosys read the RTL without any definition of
   those cells. It now reads the kit's tt Liberty view as black boxes first (8,780 cells, 2 clock
   gates and 180 mux cells). The flow was not affected, since it reads the kit's cells itself.

CI with the decision select and the clock gates
   ``.ci/run`` on a clean clone of commit a170313, with nothing else running, took 62 minutes and
   failed. Its spec rows came out OPEN, with power (4.648 mW), the logic's setup (-0.638 ns), edge
   balance, quadrature and jitter listed, and hold (+0.114 ns), routing (0), ripple (19.98 to
   20.52 ps) and the filter corner (4.19 MHz) met. The two planted search faults no longer applied,
   because the search's next-state logic had been rewritten for the decision select. They are now
   written against it, and ``signoff run signoff/yucquadspine.toml --only faults`` caught all three
   faults in 1,499 s, outside ``.ci/run``. The wall times were 1,841 to 2,461 s for the loop benches, 2,488 to
   2,710 s for the model benches, 874 to 1,068 s for the line benches, 871 to 933 s for the ripple
   benches, 783 s for the power bench and 2,122 s for the flow, which comes near the flow's own
   40-minute limit when it shares the machine. The signoff run's rows took 3,715 s. The model
   benches and the loop benches are the long chains, and the run is two minutes over the
   60 minutes allowed, so the next step is to start the model benches ahead of the line benches
   or shorten them.

CI with the logic's checks and gates
   ``.ci/run`` on a clean clone of commit 70ddc72, started as a new user (``env -i`` with the
   system's PATH and an empty HOME), passed in 4,328 s: SIGNOFF PASS for the drawn segment (both
   faults caught) and SIGNOFF OPEN for the models configuration, every open row on the pending
   list and its four faults caught in 26 s. Its children took 530 minutes of user and 8 of system
   time, about 9.0 CPU-hours. That is over the 70 minutes and 3.5 CPU-hours that CI is to keep
   to with every bench in, and the quad and jitter benches are still to come. Cutting the model
   and loop benches (RV37) is not done yet. A first run of commit 5974012 the same way took
   3,889 s and gave the same table, but stopped after ``make test``: its new CPU-time line read
   the output of ``times`` through ``tr``, so ``read`` met no newline and ``set -e`` ended the
   script with a failure. It now reads the second line of that output as it stands.

   .. list-table::
      :header-rows: 1

      * - Bench
        - Wall time in the run of 70ddc72
      * - line, each of six corner-temperatures
        - 1,216 to 1,454 s
      * - model, tt, ss and ff
        - 2,769, 2,924 and 2,729 s
      * - loop, tt, ss and ff
        - 2,905, 2,773 and 1,997 s
      * - ripple, tt, ss and ff
        - 1,008, 920 and 1,026 s
      * - power, tt
        - 877 s
      * - flow (its own wall time inside the bench)
        - 1,886 s
      * - spec check of the models configuration, in all
        - 4,257 s
      * - the drawn segment's faults
        - 914 s

CI on a machine about twice as slow
   ``.ci/run`` on a clean clone of commit 327f4a5, which differs from 70ddc72 only in documents,
   comments and the pending list's text, started as a new user, failed after 6,573 s. The machine
   ran the same benches about twice as slowly: the line benches, which start first, took 2,568 to
   2,769 s against 1,216 to 1,454 s, and the flow 3,875 s against 1,886 s. The three model benches
   passed their 60-minute limit and gave no value, so the update step, lock time, flip after
   calibration and exchange step rows had none. The drawn segment's bench passed its own
   60 minutes at all six corner-temperatures, so its fine range and unary count had no value and
   its unary-cell fault was reported as able to catch nothing; the layout fault was caught. Its
   ngspice runs share the machine's slots with the models configuration's and left no log, so
   whether they waited or ran was not read. The tt loop bench took 5,380 s of its 120 minutes.
   Every row that gave a value read as in the run of 70ddc72. The ``ci cpu`` line was not printed,
   because ``make test`` failed before it. At about 9 CPU-hours the benches fit CI's two hours
   only on the faster machine; the cuts that RV37 asks for are not made yet.

Benches that measured the same blocks again
   The workplace's CI stopped the run of 327f4a5 at its two hours, with the flow alone at 6,903 s;
   its segment benches, whose runs wait behind the loop's and the line's, had not finished after
   60 minutes. On a machine of two cores the whole run must stay near 3.5 CPU-hours. The run folders
   of the local run of 327f4a5 hold each ngspice run's own analysis time, 46,700 s in all with
   the model benches cut off at their time-out. The line benches took 13,150 s, the loop benches
   17,680 s, the ripple benches 8,200 s, the power bench 1,850 s and the drawn segment's run about
   4,300 s; the model benches, run whole, take about what the loop's block runs take, 4,300 s a
   corner and twice that at ss. Much of it was one measurement made over again. The model, loop,
   ripple and power benches of a corner each measured the detectors, the window and the
   calibration load, and the model and loop benches the same table in different pieces. The line
   bench measured the segment at the model's own corner-temperatures too.

   The block runs now go through a run cache (``yqsbench.run_ngspice``). A run is keyed by its
   deck and the text of every file that it includes, comment lines left out, and the kit's files by
   path, size and time. The second bench to ask for a run waits for the first and takes its log and
   waveforms. A changed cell, deck or planted fault is a new key and runs again, and ``.ci/run``
   starts with an empty cache. The model bench measures its corner in the loop bench's four table
   pieces, and the ripple and power benches take their lock codes from the whole table in place of
   a table of band ends. The line bench lists the model bench's cells and, at ss and 125 C, ss and
   -40 C and ff and -40 C, runs the model bench's table pieces, held two periods. Decoded from the
   loop bench's runs of 327f4a5 at ss and 125 C and at ff and -40 C, those pieces gave the line's
   range within 0.002 ns, its fine range within 0.003 steps, its overlap within 0.03% and its fine
   count ratios within 0.02 of the line bench's own runs. From the analysis times above, the
   shared runs should leave about 40,000 s of the 62,000 s that the benches would take whole.

Holding a code one period with a late falling edge
   Each table code is held two periods because the falling edge of a code's first period comes a
   few hundred ps after a fine cell has switched on. Holding one period, with the falling input
   edge moved to 1.2 ns after the run's slowest rising output edge, took 0.55 of the time points.
   Against the hold-2 pieces of the run of 327f4a5 its rising delays agreed within 0.22 ps at tt
   and 0.17 ps at ff, but reached 0.44 ps at (7, 15) at ss. Its falling delays read 2 to 6.6 ps
   longer, growing with the fine code and with the high time. The falling delay itself follows the
   time for which the input stays high: at tt, (7, 63) settled at 1,248.0, 1,251.6 and 1,253.7 ps
   for 1.65, 2.6 and 3.4 ns high, while the rising delays moved under 0.1 ps. Both forms passed the
   model bench's check codes, but the late fall measures another condition, so the tables keep two
   periods. The hold-2 pieces themselves run at 1.25 to 1.95 ns high against the loop's 1 ns, so
   the falling table stands for a pulse some 1 to 3 ps longer than the loop's. That only moves a
   tap's pulse width, which the search holds against a window of hundreds of ps.

Detailed routing of the logic
   In the run of 327f4a5 the flow took 6,800 CPU s, 5,600 of them in detailed routing. Its first
   pass opened with 6,783 violations, most of them met1 shorts, and needed 13 iterations, and seven
   diodes added after it brought a second pin access and five more. Global routing had left met1
   and met2 at 52 and 55% and met3 and met4 at 10 and 16%. The kit's own FASTROUTE_TCL takes a
   fifth off every layer and makes ROUTING_LAYER_ADJUSTMENT do nothing, so ``flow/fastroute.tcl``
   replaces it and keeps 80% of met1 and half of met2 from global routing. With placement density
   0.50 in place of 0.60 and antennas repaired at global routing against ratios 50% below the
   rule's, the first pass opened with 2,795 violations, and routing took 3,260 CPU s and the whole
   flow 4,260 s, each run alone on two cores. Setup slack at the slow cold view fell from +0.143 to
   +0.106 ns, hold stayed at +0.107 ns or more, and three diodes still came after detailed routing.
   Keeping only half of met1 and 40% of met2 from global routing, with a 20% margin, routed in
   4,080 s with setup slack +0.192 ns, and the larger cut was taken for CI's time. Leaving one free
   site beside every cell cut routing to 2,280 s but took setup slack to -0.018 ns, so it is not
   used.

CI with the run cache
   ``.ci/run`` on a clean clone of commit 07a19c9, started as a new user, was stopped after
   100 minutes, once the line bench at ss and -40 C had passed its 60 minutes and given no value.
   That bench had asked first for the model bench's cold table pieces, held two periods, and its
   59-code piece was still running; the model bench at ss, which asked for the same piece after its
   cold detector runs, would have passed its own 60 minutes too. The model and line benches now
   have 120 minutes and the ripple bench 90. The loop benches at ss and ff and the line benches at
   tt and at ff and 125 C gave the figures of the run of 327f4a5. The line benches at ss and 125 C
   and at ff and -40 C gave those decoded above (fine count ratios 0.790 to 1.175 and 0.886 to
   1.201). The model benches at tt and ff, now on the loop bench's four pieces, moved by up to
   0.13 ps (update step +6.03 to +8.32 ps at tt and +5.80 to +7.87 ps at ff, against +6.03 to
   +8.38 and +5.78 to +7.85 ps in the run of 70ddc72). With lock codes from the whole table the
   ripple bench read 21.70, 19.45 and 21.12 ps at tt, ss and ff and the power bench 4.199 mW. The
   flow's setup slack was +0.106 ns and its hold slack +0.107 ns. The drawn segment's run ended
   SIGNOFF PASS, its faults caught in 1,623 s. The ngspice runs' own analysis time, from the run folders,
   was 38,570 s with about 3,300 s more still to run, against some 62,000 s without the cache:

   .. list-table::
      :header-rows: 1

      * - Bench
        - Analysis time of its own runs
        - Runs taken from the cache
      * - line, six corner-temperatures
        - 2,080 to 4,760 s (ss at -40 C cut off)
        - 2 at ss and 125 C
      * - loop, tt, ss and ff
        - 4,860 (tt, not ended), 3,220 and 2,570 s
        - 1, 6 and 5
      * - model, tt, ss and ff
        - 80, 590 (not ended) and 0 s
        - 11, 11 and 12
      * - ripple, tt, ss and ff
        - 1,780, 1,350 and 2,250 s
        - 12 each
      * - power, tt
        - 890 s
        - 12
      * - the drawn segment's run: segment benches, then the unary-cell fault
        - 2,420 s, then 2,200 s
        - none

   The shared runs land on whichever bench asks first, mostly the line benches, which signoff
   starts first. The flow took 3,216 s inside the run, 4,250 CPU s of it in detailed routing. On a
   machine of two cores these 42,000 s of analysis and the flow are still about twice the
   3.5 CPU-hours that CI is to keep to. What is left is mostly the segment table, held two periods
   at four corner-temperatures and one period at three more, the limit-cycle and ripple runs on the
   whole loop and line, and the drawn segment's benches with their fault.

   A second ``.ci/run``, on a clean clone of commit 95ffe8e with the longer time-outs, was still
   running when these notes were last written, 77 minutes in, so its end and verdict were not
   read. By then the drawn segment's run had ended SIGNOFF PASS, and every line bench had ended
   within 2,470 to 3,453 s, the one at ss and -40 C in 2,769 s on the model bench's cold pieces,
   with fine count ratios of 0.783 to 1.172 there (0.733 to 1.207 on its own runs in the run of
   327f4a5). The other line benches read as in the stopped run.

CI with the ripple, power and flow benches
   ``.ci/run`` on a clean clone of commit 30888d5 failed after 55 minutes. The ripple bench stopped
   at ss on its own residual check (see "Ripple runs apart at ss"), and two flows and a helper
   worktree's runs beside it took memory enough that the kernel stopped the ff loop bench's
   ngspice (3.2 GB) for want of it, so ``.ci/run`` is run with nothing else on the machine. Of its
   benches, the flow took 1,339 s, the power bench 906 s, the ripple bench 910 s at tt and
   1,173 s at ff, and the tt loop bench 2,289 s. The signoff run's rows took 3,239 s in all.

CI over its time with the limit-cycle runs
   ``.ci/run`` on a clean clone of commit 2469e37 was stopped after 45 minutes: the block
   testbench of the segment (``benches/blocks/segment_tb.sp``) had not been given the segment's
   new vdd port and failed, and the models configuration would have taken about 55 minutes.
   signoff starts its commands in the order of the locked rows, eight at a time: the six line
   benches and the tt and ss loop benches started first, and with the loop's runs ahead of every
   other in the ngspice slots the line benches took 1,303 to 1,465 s, so the model benches and the
   ff loop bench started only after 22 minutes, and the ff loop bench alone takes about 29 minutes
   (1,731 s in ``signoff sim``). The line benches' runs now share the first rank with the loop's;
   the loop bench measures its blocks with every run started at once (the detectors, four table
   pieces and the chained run, seven runs where the slots allow, ``model.measure_blocks``);
   and the planted unary-cell fault, which reran the line bench at six corner-temperatures, is
   caught by the segment's own run instead, whose segment bench now also reads the count 31 to 32
   (``segment_unary_count``, 0.65 to 1.25; 0.91 and 0.92 at tt in ``signoff sim``).

CI with the limit-cycle runs
   ``.ci/run`` on a clean clone of commit 04e15c1, with an empty HOME, took 2,670 s (44 min 30 s)
   and passed: the drawn segment's run ended SIGNOFF PASS (both faults caught) and the models
   configuration's SIGNOFF OPEN, every open row on the pending list, its two faults caught. The
   wall times inside the run, from its run folders:

   .. list-table::
      :header-rows: 1

      * - Bench
        - Wall time
      * - line, each of six corner-temperatures
        - 805 to 945 s
      * - model, tt, ss and ff (ss with its -40 C blocks)
        - 1,695, 1,683 and 1,502 s
      * - loop, tt, ss and ff (one limit-cycle run each)
        - 2,035, 1,909 and 1,589 s
      * - spec check of the models configuration, in all
        - 2,634 s
      * - its two faults (the logic bench's)
        - 13 s
      * - the drawn segment's run: its six segment benches, then its two faults
        - 1,354 s, then 493 s

   The 50 minutes that CI allows leave about 5 minutes over this. The loop benches at tt and ss
   started with the line benches and took their block runs in 1,016 and 1,045 s; the ff loop
   bench, which started after them, took its block runs all at once in 481 s.

Minutes to parse a few thousand devices
   The kit's transistors are subcircuits that carry every size bin as a model card, and ngspice's
   default mode copies all of them for each instance. A chain of 2,000 devices took 107 s to parse and
   the four-segment line (about 2,500 devices) four to five minutes; the cost grew faster than the
   device count. ngspice's HSPICE-compatible mode (``set ngbehavior=hs`` in ``.spiceinit``) drops the
   unused bins: the same chain parses in about 11 s. Its transient is about 45% slower per point, which
   is the better trade for every bench here. The bench plumbing writes that ``.spiceinit`` into each
   run folder.

Cost of the closed transistor loop
   The transient costs about 25 to 35 us per device and time point with the kit's models, and the
   whole loop (about 3,500 devices with the kit buffers and the spine) ran at about 0.3 s a point on a
   loaded machine. Settling from 100 ps off lock takes about 30 updates (500 ns), which at 2 to 5 ps
   steps projects to several hours a corner, against 30 minutes. The loop bench therefore uses the
   two-run form: a settling run with the line, divider and detector behavioural and fitted to the
   corner's own line table and flip point, and a short run of the whole loop on transistors started at
   the lock codes.

   Measured on the loop bench at tt (``make lock``): the ten-cycle transistor run (28 ns, twelve
   reference cycles after a 4 ns preset) took 3,487 time points in 1,016 s, 0.29 s a point, with the
   machine shared by other runs. At that rate the 1 us settling run would take about 10 hours. The
   settling run itself takes about 50 s a simulated microsecond, and the whole loop bench about
   29 minutes a corner, most of it the transistor run and the flip-point bisection.

   The blocks were not swapped into the behavioural loop one at a time with a settling run at each
   swap: any deck with the transistor line in it costs about the same per time point, so each swap
   would have been a run of hours. The behavioural loop and the ten-cycle run of the whole transistor
   loop were run instead.

   The whole run stays available as ``make lock-whole`` (tt, 40 updates from the settling preset,
   about 640 ns). It has not been run for this release: at the measured rate it takes about six hours,
   so its result is not recorded yet.

Line bench timed out in CI
   The CI run of commit 7e51ebe failed: the line bench at tt and 125 C had not finished after its
   60-minute time-out. Six line benches and three loop benches, each with several runs, share seven
   ngspice slots, so a bench's runs can wait long behind the others. Fix: the time-outs are 180
   minutes for the line bench and 240 for the loop bench.

CI stopped at its two-hour limit
   The CI run of commit bdd6eb5 was stopped at its limit of 7,200 s, inside the signoff run; on this
   machine (8 cores) the same tree had taken 8,512 s, 6,760 s of it in the signoff run. Timing single
   runs with ngspice's ``rusage`` and reading the run folders' times showed three causes.

   - The operating point of every line run, which the line bench and the loop bench's table and trim
     runs all pay: 345 s of a 460 s run at ff and -40 C (see the line bench's .ic nodes above).
   - ngspice's default solver, Sparse 1.3. The three-cycle probe of the whole loop at ff took 480 s
     of analysis, 119 s of it factoring; with KLU it took 196 s, with the same 1,505 time points and
     the same waveform. A 40 ns segment-load run and a detector run were each about 30% faster.
   - The order in which runs got a slot. A bench thread that finished a run took the freed slot for
     its next run before any other waiter polled, so a few benches kept their slots while others
     waited: one flip-point run at tt waited about 57 minutes, and the loop bench, whose runs follow one
     another, finished last, 45 minutes after the line benches.

   Fixes: the start clamps; ``option klu`` in the ``.spiceinit`` of every run; and a queue for the
   slots, in which a waiter takes a free slot only when fewer waiters stand ahead of it than there
   are free slots, ordered by priority and then arrival. The loop bench's runs go first, because
   they follow one another. The block benches now run beside the other benches rather than before
   them. signoff starts six line corners and two loop corners at once and the third loop corner
   when a line corner ends, whatever the order of the benches in the configuration.

   ``.ci/run`` on a clean clone of commit 349986f (8 cores, 2026-12-21) then took 3,608 s and ended
   SIGNOFF OPEN; the signoff run took 3,485 s of it. The loop benches at tt and ss ended after about
   30 minutes and the one at ff, started when they ended, 30 minutes later; the six line benches ran
   3,100 to 3,300 s each, because their runs waited behind the segment-load and block runs that had
   queued first. The ten-cycle run at tt took 505 s for 3,700 points (0.14 s a point, against
   0.29 s with Sparse). That is still twice the 30-minute aim. Giving the line runs the second
   priority and taking a bench's runs in the order the benches started would let the third loop
   corner start sooner; neither is done yet.

CI over 45 minutes
   ``.ci/run`` on a clean clone of commit 121f339, with the model, loop, line and logic benches and
   both faults in, took over 62 minutes. The line bench spent a third of its time at ss on the count
   codes at coarse 11, the model and loop benches each measured every fine count at coarse 0, and
   the ngspice slots were sized at 3 GB each, which gave seven on this machine. The cuts, each
   compared with the full form's figures from that run:

   - The line bench judges its counts at coarse 0 only. Over the six corner-temperatures the counts
     spanned 0.866 to 1.120 of the mean at coarse 0 and 0.855 to 1.135 at coarse 11.
   - Every coarse code takes the fine profile measured at coarse 0, scaled to its own band ends. A
     profile from coarse 11 agreed with it within 0.7 ps at tt, ss and ff.
   - The loop bench measures coarse 0 only at the fine cells' basis codes and builds the other
     counts by superposition, within 0.5 ps of the measured row at tt, ss and ff.
   - A one-segment table run held about 0.85 GB, so the slots are sized at 2.5 GB, eight on this
     machine.
   - The unit tests, the logic bench, the block benches, the behavioural loop and the signoff run
     start together.

   ``.ci/run`` on a clean clone of commit f49bf57 (8 cores, empty HOME) then took 2,541 s and ended
   SIGNOFF OPEN. The wall times inside it, read from the run folders, are below.

   .. list-table::
      :header-rows: 1

      * - Bench
        - Wall time
        - Started
      * - line, each of six corner-temperatures
        - 687 to 774 s
        - with the signoff run
      * - loop, tt and ss
        - 1,157 s and 996 s
        - with the signoff run
      * - loop, ff
        - 1,383 s
        - when the first line bench ended, 688 s in
      * - model, tt, ss and ff
        - 966 s, 930 s and 1,005 s
        - as line benches ended
      * - logic
        - 1 s
        - as a line bench ended
      * - spec check of the signoff run, in all
        - 2,071 s
        -
      * - faults, two, each at tt, ss and ff
        - 431 s
        - after the spec check

   The ten-cycle transistor runs inside the loop benches took 447 s (tt), 340 s (ss) and 548 s (ff).
   The critical path is the loop bench at ff, which waits for a slot behind the line benches, and
   then the fault runs. The 30-minute aim is not met. Starting the third loop corner ahead of the
   line benches would save about ten minutes.

CI with the drawn segment's sign-off
   ``.ci/run`` on a clean clone of commit 335f3d9 adds the layout and the drawn segment's own
   signoff run beside the models configuration's, and took 2,523 s (both runs ended SIGNOFF OPEN).
   The six segment benches of ``signoff/yqs_segment.toml`` ran 724 to 1,107 s each on the extracted
   segment before each stopped on the register check, and took slots from the line benches, which
   ran 1,050 to 1,185 s (687 to 774 s before). The loop benches ran 1,205 s (tt), 1,004 s (ss) and
   1,191 s (ff, started at 1,042 s), the model benches 734 to 744 s, the models configuration's
   spec check 2,195 s and its faults 290 s; the drawn segment's spec check took 1,117 s, its DRC,
   LVS and pex under 30 s and its layout fault 7 s.

   ``.ci/run`` on a clean clone of commit ea4715e, which changed only documents and the pending
   list's wording, took 1,467 s with the same figures: line benches 451 to 517 s, loop benches
   694 s (tt), 544 s (ss) and 681 s (ff, started at 478 s), model benches 403 to 417 s, the models
   configuration's spec check 1,132 s and faults 308 s, and the segment benches 309 to 455 s. The
   same benches ran about 1.7 times slower in the run of 335f3d9 an hour earlier; nothing else of
   ours ran on the machine for most of that run, and the cause was not found.

   The ``.ci/run`` on a clean clone of commit 4352e5e (the quad bench's register clamps through
   ``segment_net``) took 1,458 s with the same figures; both signoff runs ended SIGNOFF OPEN.

   The ``.ci/run`` on a clean clone of commit d5e1dad (the loop bench's initial conditions for
   the supplies and the reset, and these notes) took 1,232 s with the same figures, the loop
   bench's included; both signoff runs ended SIGNOFF OPEN. Inside it the line benches ran 389 to
   456 s, the loop benches 555 s (tt), 555 s (ss) and 604 s (ff), the model benches 331 to 347 s,
   and the models configuration's faults 217 s.

   The ``.ci/run`` on a clean clone of commit a34d5aa (design notes only since d5e1dad) took
   1,695 s with the same figures; both signoff runs ended SIGNOFF OPEN. The line benches ran 574 to
   651 s, the loop benches 686 s (tt), 555 s (ss) and 841 s (ff), the model benches 439 to 480 s
   and the faults 275 s: the machine was slower than half an hour earlier, with nothing else of
   ours running.

   The last ``.ci/run``, on a clean clone of commit 8eb5abb (design notes' wording only since
   a34d5aa), took 1,544 s with the same figures; both signoff runs ended SIGNOFF OPEN. The line
   benches ran 548 to 584 s, the loop benches 658 s (tt), 574 s (ss) and 700 s (ff), the model
   benches 343 to 365 s and the faults 270 s.

CI with the eight-tap segment
   ``.ci/run`` on a clean clone of commit 5031647 (eight taps, the calibration load, the new search
   and the model bench's second ss table), with an empty HOME, took 1,178 s; both signoff runs ended
   SIGNOFF OPEN. The wall times inside it, from the run folders:

   .. list-table::
      :header-rows: 1

      * - Bench
        - Wall time
      * - line, each of six corner-temperatures
        - 238 to 271 s
      * - model, tt, ss and ff (ss with its -40 C table)
        - 509, 478 and 497 s
      * - loop, tt, ss and ff
        - 676, 630 and 695 s
      * - logic bench (230 cases) and reset test
        - about 2 s
      * - spec check of the models configuration, in all
        - 934 s
      * - its two faults, each at tt, ss and ff
        - 224 s

   The eight-tap tables are a third shorter than the twelve-tap ones, which pays for the every-count
   table and the 5 ps step in the loop bench and for the model bench's -40 C table at ss.

   A run on a clean clone of commit 0f8cdc5 (documents, plots and the pending list's wording only
   since 5031647) took 1,265 s with the same figures and spec tables; both signoff runs ended
   SIGNOFF OPEN. The line benches ran 227 to 300 s, the model benches 554 to 580 s, the loop benches
   688 to 749 s and the faults 274 s.

   The last ``.ci/run`` on the schematic segment, on a clean clone of commit 1bbb72d (the model
   bench's dead table code removed, documents), took 1,115 s with the same figures and spec table;
   both signoff runs ended SIGNOFF OPEN. The line and model benches ran 206 to 555 s, the loop
   benches 648 to 686 s and the faults 223 s.

CI with the drawn segment
   ``.ci/run`` on a clean clone of commit 8da727c (the drawn segment extracted in all four
   positions, the matched fine cells, the model bench's held table codes, the logic bench on the
   extracted tables), with an empty HOME, took 1,678 s (27 min 58 s). The drawn segment's run
   ended SIGNOFF PASS; the models configuration's spec rows ended open on the pending list, but
   its fault ``unary_cell_halved`` failed: the fault patches ``layout/segment.py``, and without a
   ``build`` step its run extracted the drawing made before the patch, so the line bench's counts
   did not move (0.744 to 1.109). The fault now rebuilds the drawing (``build = "make -s
   layout"``); by hand, the patched drawing passed DRC and LVS and the line bench at tt read a count
   of -2.92 of the mean. The wall times inside the run, from its run folders:

   .. list-table::
      :header-rows: 1

      * - Bench
        - Wall time
      * - line, each of six corner-temperatures
        - 385 to 402 s
      * - model, tt, ss and ff (ss with its -40 C table), table codes held two periods
        - 762, 738 and 821 s
      * - loop, tt, ss and ff
        - 1,019, 860 and 1,088 s
      * - logic bench (its cases and the listed misses' reader tests) and reset test
        - about 10 s
      * - spec check of the models configuration, in all
        - 1,477 s
      * - its two faults (the unary-cell fault at the six line corner-temperatures)
        - 175 s
      * - the drawn segment's run: DRC, LVS and pex, then its six segment benches
        - under 15 s, then 368 s

   The extracted segment makes every transistor run slower than the schematic without wires did
   (loop benches 648 to 686 s there), and the held table codes double the model bench's periods.

   ``.ci/run`` on a clean clone of commit a040ec7 (the fault's ``build`` step only since 8da727c),
   with an empty HOME, took 1,966 s (32 min 46 s) and passed: the drawn segment's run ended SIGNOFF
   PASS and the models configuration's SIGNOFF OPEN, with the same spec table as the run before and
   both faults caught (206 s). The line benches ran 379 to 429 s, the model benches 1,046 to
   1,132 s, the loop benches 1,221 s (tt), 1,055 s (ss) and 1,354 s (ff), the spec check 1,737 s
   and the segment's benches 383 s: the same work as the run before took a fifth longer, with
   nothing else of ours running. The 45 minutes that CI allows leave about 12 minutes over this.

   The last ``.ci/run``, on a clean clone of commit 522ccd9 (the drawing script's stub ends
   taken from the upper run's own end, with the drawn geometry unchanged, the unary-cell fault
   re-cut against it, documents), with an empty HOME, took 1,886 s (31 min 27 s) and passed with
   the same spec table: the segment's run SIGNOFF PASS, the models configuration's SIGNOFF OPEN,
   both faults caught (190 s).

CI with exchange windows and the drift repairs
   ``.ci/run`` on a clean clone of commit 18fbf81 (exchange windows, the search only on a return,
   saturation or a 128-decision run, calibration from A, B and A', LOWEST 181, k nearest 7.5 ps,
   the logic bench's new cases and bounded listed misses, the second search fault), with an empty
   HOME, took 2,168 s (36 min 8 s) and passed. The drawn segment's run ended SIGNOFF PASS and the
   models configuration's SIGNOFF OPEN, every open row on the pending list; the update-step row is
   met at every corner and the new exchange row too. The wall times inside the run:

   .. list-table::
      :header-rows: 1

      * - Bench
        - Wall time
      * - line, each of six corner-temperatures
        - 525 to 557 s
      * - model, tt, ss and ff (ss with its -40 C table)
        - 1,037, 1,013 and 1,046 s
      * - loop, tt, ss and ff
        - 1,299, 1,155 and 1,309 s
      * - logic bench (281 cases, about 3 s a run) with its reader tests, and the reset test
        - about 15 s
      * - spec check of the models configuration, in all
        - 1,838 s
      * - its three faults
        - 306 s
      * - the drawn segment's run: DRC, LVS and pex, then its segment benches
        - under 20 s, then 522 s

   The benches themselves are unchanged but for the logic bench; they ran about a third slower
   than in the run of a040ec7, with nothing else of ours on the machine. The 50 minutes that CI
   allows leave about 14 minutes over this.

   The last ``.ci/run``, on a clean clone of commit 7a8c492 (documents and one bench comment since
   18fbf81), with an empty HOME, took 1,689 s (28 min 9 s) and passed with the same spec table:
   the segment's run SIGNOFF PASS, the models configuration's SIGNOFF OPEN, the three faults caught
   (224 s), the spec check 1,441 s.

Layout
------

One segment is drawn by ``layout/segment.py`` (gdstk), which writes
``build/layout/segment.gds``. It is signed off on its own in ``signoff/yqs_segment.toml``, which
extracts capacitance only, and the models configuration lists it with its layout in place of its
children, so the line, model and loop benches simulate the extracted segment in all four
positions. The segment's files in ``ip/`` hold devices only: the wire estimates that stood in for
the drawing were taken out when the extraction took their place. ``layout/lvs_schematic.py``
joins the six files into ``build/layout/segment_schematic.spice`` for LVS and stops on any
capacitor element left in them.

The eight-tap segment is 100 x 153 um (15,293 um²; 99 x 153 um before the register rows and the
fine decode got a vdd strap of their own) with 768 drawn devices (parallel fingers and
the capacitor units as drawn). The rows are, from the bottom:

.. list-table::
   :header-rows: 1

   * - Row
     - Contents
   * - register, five rows
     - the 13 bits at 28.05 um, three a row; f3, f4, f5 and f0 at the left ends, next to the risers
       that take the fine code up the left side; rail vdd
   * - clock gate
     - the latch, the 3.36 um NAND, the gclkb predriver and both phases' drivers, in a taller row
       of its own (1.68/3.36 um device heights); rail vdd
   * - decode, two rows
     - the one-hot selects under their mux inputs, odd taps below and even ones above, with the
       pairs' enable buffers and the thb7 inverter in the gaps
   * - fine decode
     - the unary decode of f5..f3 and the seven cell drivers, under the fine loads; its rail is vdd,
       as the register rows' are, on an outer strap at the right, and vline's inner strap passes it
       by a metal 2 bridge
   * - fine loads
     - 16 switch pairs on one lvt diffusion strip at 2.45 um, its metal 1 bus centred under the
       NAND2; two rows of capacitor strips above, each strip three poly fingers over two 0.42 um
       diffusion strips (six units; one finger for bit 0)
   * - tap select
     - mux inputs 0 to 3, the NAND2 with the output stage's first inverter between its halves,
       then mux inputs 4 to 7, at 5.1 um
   * - delay chain, two rows
     - odd pairs next to the mux, even pairs above, each 10.2 um with its input and output over
       the mux inputs of its taps; the output stage's second inverter over its first

A row is the first drawing's slot template: a 2.55 um slot holds an nfet below and a pfet above,
their gate contacts on the band side, their sources and drains taken out in local interconnect to
strap columns 0.425 um apart and up or down in metal 1 to horizontal metal 2 tracks in the band.
Nets between rows go up metal 3 risers and across metal 4 lanes at coordinates chosen in the
script, which refuses two risers of different nets closer than 0.7 um side by side or 0.3 um end
to end, and two lanes closer than 0.7 um. The lowest path was drawn first: each group node runs
over four mux inputs and half the NAND2, the fine node over the NAND2's drains and the first
inverter's gates and down one riser into the middle of the fine bus. ``layout/plot_segment.py``
draws ``doc/plots/segment_layout.png`` from the GDS.

.. image:: plots/segment_layout.png
   :width: 60%

Extracted capacitance
~~~~~~~~~~~~~~~~~~~~~

From ``signoff extract signoff/yqs_segment.toml`` (Magic, C only) on the eight-tap drawing,
summed over every capacitor on the net, ground and coupling alike, beside the wire estimates that
``ip/`` held for it (taken from the first drawing) and the first drawing's own figures:

.. list-table::
   :header-rows: 1

   * - Net
     - Eight-tap drawing
     - Estimate it replaces
     - First drawing
   * - in (tap 0)
     - 3.6 fF
     - 4.1 fF
     - 4.1 fF
   * - t1..t7
     - 6.8 to 8.2 fF
     - 5.4 fF
     - 4.8 to 5.4 fF
   * - a pair's middle node
     - 2.9 fF
     - 0.3 fF
     - not read
   * - grp0, grp1
     - 11.6, 12.1 fF
     - 10.2 fF each
     - 10.2 fF (grp0), 17.8 and 20.2 fF (grp1, grp2)
   * - fine
     - 13.4 fF (12.9 fF before the fine cells' matching stubs)
     - 12.5 fF
     - 12.5 fF
   * - out, output stage middle node
     - 22.0, 5.4 fF
     - 13.2, 3.0 fF
     - 13.2, 3.0 fF
   * - gclk, gclkb
     - 105, 118 fF
     - 96, 104 fF
     - 126, 136 fF (17 bits)
   * - gn, gnb (clock gate)
     - 12.4, 6.8 fF
     - none
     - not read
   * - f0, f3, f4, f5
     - 24, 36, 42, 41 fF
     - none
     - 34 to 42 fF (f3 to f5)

The taps carry 2 to 3 fF more than estimated, since each tap's riser crosses both chain rows and
runs beside the enable riser of the next pair, and the out node 9 fF more, from its riser from the
chain rows down to the clock gate (about 45 um) and its track along the gate's reset and clock
tracks.

Layout failures
~~~~~~~~~~~~~~~

The eight-tap drawing:

Enable buffer drawn over a select
   The buffer of pair 2 was placed at x = 1.8 um in the upper decode row, where the select of tap 2
   starts at 4.35 um. LVS found two nets of the layout that match nothing (the buffer's input and
   the next-tap inverse merged). The buffer now sits at -0.75 um, clear of it.

Metal 3 risers end to end
   Magic found 12 met3.2 errors and KLayout 4 m3.2: a riser ending 0.1 um below another's start,
   0.44 um to the side. The script's check compared only overlapping spans; it now also refuses
   ends within 0.3 um, and the two risers moved.

Rails run into the far supply strap
   The clock gate's second predriver finger made its row end at 84.65 um, past the vline strap at
   84.6 um, and LVS found vline and vss shorted. The strap is now at 87.6 um.

Register too slow on the drawn wires
   The segment bench stopped at ss and both temperature ends ("register holds (1, 63) at
   17.284 ns, (1, 0) intended" at 125 C). In a copy of the bench's deck at ss and 125 C, from the
   segment's output edge, gn fell after 153 ps (97 on the schematic with its estimates), gclk rose
   after 323 ps (231), gclkb fell after 553 ps (351), the slave node after 716 ps (441) and f0
   after 926 ps (521), while the falling edge reached the mux about 850 ps after it. The wires that
   the schematic had no estimate for did it: gn 16 fF, gnb 11 fF (each with 3 to 5 fF to the phase
   it drives the other way), and 40 fF on f3 to f5, 12 to 15 fF of it from each other. Layout and
   circuit changes, each read in the same deck, then in the segment bench:

   .. list-table::
      :header-rows: 1

      * - Change
        - f0 falls after the output edge, ss 125 C
        - Segment bench, ss
      * - first eight-tap drawing
        - 926 ps
        - stops at 125 C and -40 C
      * - gn and gnb moved to the top of the band, away from the phases
        - 926 ps (gclkb 20 ps sooner)
        - not run
      * - f3 to f5 a track apart in the fine decode, f bits at the left of their rows, the bit's
          output nfet doubled, gclkb predriver 3.36/1.68 um
        - 869 ps
        - not run
      * - clock gate in its own taller row: NAND 3.36 um, both phases 13.44/6.72 um
        - 715 ps
        - stops at both ends ("not settled at 17.282 ns for (1, 0)")
      * - slave gate 0.84 um, output inverter 3.36/2.52 um in three fingers
        - 663 ps
        - 125 C passes; -40 C stops on f5 after a load from (2, 63) to (3, 0)
      * - the output inverter's nfets low-threshold
        - not read
        - passes at both ends, and at tt and ff

   The larger NAND adds 3.4 um of gate to the segment's output; the lowest code moved from 411.5
   to 413.6 ps in the deck. The register bit is eleven slots wide (28.05 um) for the output
   inverter's third finger.

Coarse step a fifth longer than on the schematic
   In the same deck at ss and 125 C the coarse step at coarse 1 read 145 ps against 120 ps on the
   schematic with its estimates. With the pair's inverter beyond its two enable fingers, the
   NAND2's output ran 9 um and took 3.6 fF (0.3 fF estimated). The inverter now sits beside the
   NAND2's devices, with one enable finger at each end, which brought it to 2.9 fF but left the
   step at 145 ps: the taps' 2 to 3 fF over the estimate, and their coupling to the next pair's
   enable riser, are the rest, and were not moved. The fine range grew too, from 188 to 227 ps at
   coarse 0 (the fine cells' own wiring), so the range in coarse steps stays near the schematic's
   (1.52 against 1.56 at ss and 125 C in the segment bench).

Update step on the extracted segment
   First attempt, the drawing as first committed: with the extracted segment in the models
   configuration (``signoff run`` of that tree) the model bench read +4.90 to +12.72 ps at tt and
   +7.02 to +12.53 ps at ff against 4 to 12 ps, and stopped at ss on its own table check (a built
   rising table missed a measured code by 1.09 ps, a falling one by 5.40 ps). The largest update at
   tt was three counts at a binary 1-to-2 carry, each 4.2 ps against a mean of 3.4 ps.

   Cause: a least-squares fit of the cells' weights to the measured coarse-0 tables (in mean
   counts, 1, 2, 4 and 8 wanted) read bit 0 at 0.98 to 1.01, bit 1 at 2.09 to 2.11, bit 2 at 3.95
   and the unary cells at 7.7 to 8.2. Each switch pair feeds a lower cell by local interconnect
   and an upper one by metal 1, metal 2 and metal 1 again, and the extraction put 0.65 fF of wire
   on every lower cell's node against 1.33 to 1.47 fF on every upper one. Bit 1 is one upper cell,
   bit 2 and every unary cell are half lower, so the count into bit 1 read 1.12 to 1.27 of the
   mean and the count into bit 2 or a unary cell 0.72 to 0.84.

   Second attempt: a metal 1 stub on every lower cell beside the upper cell's first run, 1.0 um
   wide (1.16 um under unary cell 4, which sits under the fine node's riser and read 7.73), and a
   short narrow one on bit 0 (``layout/segment.py``, ``STUB``). The lower cells now carry 1.49 to
   1.64 fF and the upper 1.41 to 1.59 fF; the fine node gained 0.5 fF (13.4 fF), the lowest code
   at ss and 125 C moved from 415.6 to 417.1 ps and the segment's fine range from 1.518 to 1.565
   coarse steps (``signoff run signoff/yqs_segment.toml``). On the tables of the third attempt
   below, the refit reads bit 0 at 0.97 to 1.04, bit 1 at 2.07 to 2.09 and the unary cells at 7.75
   to 8.25 over tt, ss, ff and ss at -40 C (the later cells count more, as the node they load is
   slower), the fitted counts run from 0.68 to 1.23 of the mean, and the measured ones, with 0.16
   to 0.26 ps rms of table noise, from 0.67 to 1.23. The
   model bench then read +5.46 to +9.01 ps at tt; at ss it still stopped on its falling-table
   check.

   The table check at ss: the falling misses sat at every check code whose fine code ends in a
   unary step (8, 16, 48, 56). In a deck of the extracted segment at ss and 125 C, (0, 8) after
   (0, 7) fell 3.4 ps sooner in the period that loads it than in the next one at the same code,
   and (0, 16) after (0, 15) 4.0 ps sooner, while the rising delays agreed within 0.3 ps: the
   falling edge of a load's own period arrives a few hundred ps after a unary cell switches on,
   before its node has charged. The coarse-0 sweep reads every count in such a period, the check
   codes follow other codes, so the falling table took the sweep's transient and the checks did
   not. The model bench now holds every table code two periods and reads its falling delay in
   the second (``TABLE_HOLD``), and builds each half of a band (0 to 31, 32 to 63) between that
   band's own measured codes, since the unary crossing's count also changes from band to band.
   Check codes moved inside the halves (8, 16 and 47 at coarse 5; 15, 48 and 56 at coarse 7). The
   worst misses are now 0.23, 0.62 and 0.51 ps rising and 0.75, 1.83 and 0.41 ps falling (tt,
   ss, ff). The tables cost twice the periods: the model bench took 432 to 491 s a corner with the
   three corners side by side on this machine.

   Third attempt, the tables as above on the second drawing (``signoff sim`` of the model bench
   on the tree of commit 227dfb6, every corner): +5.55 to +11.69 ps at tt, +7.97 to +11.74 ps at
   ff, +4.95 to +8.76 ps at ss and 125 C and +5.95 to +13.85 ps at ss and -40 C, lock within
   3.25 us and the flip point after calibration within 1.78 ps at every corner. At ss and 125 C the
   fine range holds the whole band inside coarse 0, so no ramp there exchanges; the model now
   prints its exchanges and the bench requires them over a corner's inputs, which the -40 C
   input gives (8). The one update over 12 ps is an exchange at 460 MHz and -40 C: calibration
   read r = 34 where the band's coarse step is 35.0 mean counts, the exchange moved the fine code
   by 34 counts across a step worth 35, and the error (about one count, 3.8 ps) added to the
   update's two counts.

   Why this is near the structure's limit: r comes from two values of F, each the mean of 16
   tracking updates at k = 1, and in the model, which has no detector noise, the limit cycle is a
   clean two-code dither, so each F is known to half a count and r to about one; on these tables r
   came out 34, 35 or 36 at -40 C for a 35.0-count step. The bands' coarse steps themselves differ
   by 33.7 to 35.7 counts (the last band short, the group crossing long), so even an exact r leaves
   -1.2 to +1.1 counts of exchange error (``exchange error`` of round(r) against every band end).
   With a count of 3.6 to 3.9 ps at ss and -40 C and k = 2, an update is 7.3 to 7.7 ps, and one
   and a half counts of exchange error take it past 12 ps. Candidates weighed: smaller counts (the
   fine range must stay 1.43 coarse steps or more, 1.565 now, so at most a tenth less; not enough);
   a calibration that steps all four segments, so that r is read to a quarter of a count (a change
   to the plan's calibration, RV19's load and the logic bench); equal coarse steps at the last band
   and the group crossing (the dummy pair after tap 7 already loads it; the rest is drawn wire).
   The drawing and tables of the third attempt are kept: they meet the row at tt, ff and ss at
   125 C and every other model row at every corner; the row stays listed with its best figure.

   Fourth attempt, in the logic rather than the tables: an exchange now takes a window of its own
   and k aims at 7.5 ps (above, under "Logic"). On the same tables, in the ``.ci/run`` of commit
   18fbf81, the updates read +5.55 to +8.46 ps at tt, +5.31 to +7.61 ps at ff, +4.95 to +8.76 ps at
   ss and 125 C and +5.95 to +9.25 ps at ss and -40 C, and the exchange windows -2.27 to +5.26 ps.
   The row is met at every corner and has left the pending list.

   The logic bench on these tables (``tests/cases/model_*.txt``, copied from that run): its
   check of r took as the true ratio the coarse step over the mean of the two counts beside the
   lock codes, which on the drawn tables moved by up to 15% from one lock point to the next
   (0.7 to 1.25 a count); it now takes the mean count of the two bands, the span an exchange moves
   across. Its saturation case ramped to 3600 ps, which the extracted ff line now reaches (top
   4.12 ns); it ramps a tenth beyond the table's top, at 50 ps/us, where the flag falls at
   7.36 7.36 7.36 6.62, short of the top, as the loop follows only with one-sided decisions at
   265 MHz, and at 20 ps/us, where it falls at the top. Five checks fail on the extracted tables
   and stay in as listed misses (``logic_miss`` rows in ``signoff/pending``, which the bench reads):
   the -40 C update at 460 MHz above, the same exchange error at ff across the group crossing
   (+12.07 ps), no exchange in the ss band-crossing ramps at 125 C (the case also runs on the
   -40 C table, where it passes), the 50 ps/us saturation ramp, and a preset of two coarse codes
   above lock at ss, which puts the line at 1.59 T (a coarse step is 583 ps of line there against
   480 ps on the schematic), past the late window, so tracking walks it to 2 T.

The twelve-tap first drawing:

Unit capacitors tied to vss only through the substrate
   The first fine cells had their capacitors' sources and drains on a second vss rail above the
   row. LVS failed: the rail met the other vss only through the substrate, which signoff refuses.
   Every vss rail now runs out to a metal 1 strap at the left edge, and every vline rail to one at
   the right.

Enable nets in two pieces
   The decode unit drew its enb track inside the unit, while the riser from the mux landed on a
   piece of the same track drawn by the row. The two did not touch, and LVS found 13 nets too
   many. The enb track is now a port track, which the row draws from the unit's vias to the riser.

Groups 1 and 2 cut off from the NAND3
   The mux input is drawn once, so all twelve put their group drain on the same track, and only
   group 0 ran on to the NAND3. Groups 1 and 2 now each rise from their own inputs to a metal 4 lane
   and come down at the NAND3 at the left, which also keeps them off the tracks beside grp0.

Metal 3 notches and small pads
   Magic found 20 met3.2 and 5 met3.6 errors, KLayout 3 m3.2 and 1 m3.6. The risers were 0.3 um
   wide under 0.38 um via pads, which left notches, and one riser was only 0.12 um long. Risers are
   now as wide as the via pad and at least 0.7 um long. Two risers of one net 0.65 um apart gave the
   last spacing error, so the script's check now also refuses such near misses within a net.

Fine node contacts at the ends of the bus
   The metal 1 bus ended 0.045 um past the first and last node contacts (m1.5 wants 0.06 um on one
   side). It now runs 0.07 um further.

Extracted segment far slower than the schematic
   The first clean layout put each fine cell in a 2.55 um slot with its own node strap, which gave
   the fine node 82 um of metal 2 and 32.6 fF, and ran grp0 beside grp1 with every gate strap over
   its device (17 fF). In the block testbench at ss, 1.71 V and 125 C, the lowest code took 548 ps
   rising and 612 ps falling against 311 and 341 ps from the schematic with its estimates, and
   280 and 306 ps from the extracted devices with no wiring at all. The line allows the extracted
   segment 17% over the schematic (1.818 against 1.551 ns for four segments). Three changes
   followed, each measured in the same testbench:

   .. list-table::
      :header-rows: 1

      * - Change
        - fine
        - grp0
        - Rise
        - Fall
      * - first clean layout
        - 32.6 fF
        - 17.0 fF
        - 548 ps
        - 612 ps
      * - fine loads as one switch strip: pairs share a node contact, one metal 1 bus
        - 13.6 fF
        - 11.9 fF
        - 443 ps
        - 491 ps
      * - gate contacts on the band side, clock gate straight above the output stage
        - 12.6 fF
        - 10.6 fF
        - 414 ps
        - 458 ps
      * - an empty track on each side of the fine node and the group nodes
        - 12.5 fF
        - 10.2 fF
        - 411 ps
        - 455 ps

   The last row is still 32% and 33% over the schematic, against the 17% the line allows. With
   about 5 ps/fF on grp0 and 3.5 ps/fF on the fine node at ss (10 fF added to each in the
   schematic), the rest lies in grp0's 24 um run across four mux inputs and in the fine bus, which
   is as long as 16 capacitor strips. Meeting the budget will take a denser mux input and fine
   cell than this slot template gives; this is not done.

Register outputs late in the segment bench
   The segment bench stopped at ss with "register not settled at 11.497 ns for (0, 63)", at 125 C
   and at −40 C alike, and at ff, −40 C for (1, 0). At ss and 125 C the code outputs start to move
   0.7 ns after the output edge, and f5 is at 1.06 V of 1.67 V a further 0.3 ns on. The clock phases carry 126 and 136 fF of wire against the
   10 fF estimated: a register bit takes ten slots (25.5 um), so the 17 bits spread over six rows
   of 77 um, and the clock tracks first ran beside each other and the reset over all of them
   (45 fF to the reset alone). The phases now lie two tracks apart, and the fine code bits that feed
   the decode sit at the left of the register rows with their risers 1.4 um apart, which brought f3
   to f5 from 48 to 61 fF down to 34 to 42 fF. The failures remained after both, at every corner
   and temperature: at tt the register does not take (1, 0) at all ("register holds (1, 63) at
   15.570 ns"), so the bench gives no fine_per_coarse for the drawn segment yet.

   Two causes show in a one-off run at tt and 125 C. With the capacitors on the two clock phases
   taken out of the extracted netlist, the register takes (1, 0) and the bench goes on to 37.5 ns,
   where f5 is still falling (0.38 V) 0.7 ns after the edge: f3 to f5 cross the whole segment to
   the fine decode at the bottom. With half the clock capacitance left in, the register takes
   (1, 0), but its outputs start 0.5 ns after the edge and f5 is at 0.9 V at the check, 0.75 ns
   after it. A register bit of about half the width (shorter clock tracks),
   the fine decode beside the register, or clock gate and output drivers sized for the drawn load,
   is needed.

   A register sized for the drawn load was then tried on a branch, each step through layout, DRC,
   LVS and the segment bench at ss and 125 C: the clock gate in a row of its own with a 3.36 um NAND
   and 20.16/10.08 um drivers on each phase, gclkb from its own predriver, every bit's slave nfet
   doubled, 5.04/2.52 um output inverters on f3 to f5, and low-threshold nfets in the NAND and in
   every bit's slave gate and output inverter (the last step was the one that made f5 settle). The
   register then settled at every code at ss and tt at both temperature ends, but the bench stopped
   on its next check, the output edge's clearance: the extracted segment takes 2.05 to 2.10 ns at
   coarse 11 at ss. Read from the same waveforms with that check lifted (not bench figures), the
   extracted segment gave 516 ps at its lowest code and 1.19 coarse steps of fine range at ss and
   125 C (481 ps and 1.34 at -40 C), against 388 ps and 1.58 on the schematic. Four such segments
   make 2.07 ns against the line's 1.818 ns, so the drawn segment needs a denser mux, fine cell and
   register before its register is worth changing; the trial was not adopted, because its larger
   NAND doubles the clock gate's input load on every tap.

Whole path sized for the drawn wires (not adopted)
   A third attempt at the extracted segment's speed sized the path for its wires instead of
   drawing them shorter. The trials scaled device widths in the extracted netlist of the first
   clean drawing and ran a copy of ``benches/blocks/segment_tb.sp`` with it (one-off runs, not a
   bench): lowest code, fine range and coarse step at coarse 0, 5 and 10, at ss and 125 C, ss and
   -40 C and ff and -40 C; the table gives ss and 125 C, where each trial was worst, and the
   highest code at ff and -40 C. "2x" is twice the first cut's widths.

   .. list-table::
      :header-rows: 1

      * - Trial (extracted netlist, widths scaled)
        - Lowest, ss 125 C
        - Least fine range over the step at coarse 0, 5 and 10, ss 125 C
        - Highest, ff -40 C
      * - first clean drawing as it is
        - 514 ps
        - 1.42
        - 1228 ps
      * - pairs 2x
        - 517 ps
        - 1.78
        - 1060 ps
      * - pairs 2x; mux inputs, NAND3, output stage's first inverter and fine loads 1.5x
        - 442 ps
        - 1.56
        - 1006 ps
      * - pairs 2x; mux inputs, NAND3, first inverter and fine loads 2x, second inverter 1.5x
        - 406 ps
        - 1.48
        - 993 ps
      * - as above, fine capacitors and switches 2.4x
        - 412 ps
        - 1.73
        - 1017 ps
      * - as above, fine switches at the first cut's 0.42 um
        - 391 ps
        - 1.17
        - 976 ps
      * - the fifth row drawn (below), mux input pfets 1.5x and first inverter's pfet 1.4x (edge
          balance)
        - 413 ps
        - 1.41
        - 1055 ps

   The fifth row, with the switches twice rather than 2.4 times as wide, was then drawn (branch
   ``regpick``: pairs 1.92/3.84 and 3.2/6.4 um, mux inputs
   2.52/5.04 um, NAND3 4.0/6.0 um, output stage 2/4 and 4.5/9 um, switches 0.84 um, unit
   capacitors 1.0 x 0.15 um, cell drivers 5.04/2.52 um) with the register sized for the drawn load
   from branch ``regdrive``, clean in DRC and LVS (745 devices), 104 x 158 um. The drawn segment
   read 426 ps at its lowest code in the same testbench, and the segment bench of
   ``signoff/yqs_segment.toml`` (``signoff sim``, ss, before the hold and decode changes below) gave
   a fine range of 1.611 coarse steps at 125 C and 1.834 at -40 C, with its register settled at
   every code. With the extracted segment in all
   four positions of the models configuration, the line bench at ss gave 1.640 ns at the lowest
   codes (125 C) against 1.818, 1.552 coarse steps of fine range and 35.6% band overlap.

   Two faults of the first cut's small devices and one of the loop bench showed only on the drawn
   segment, and were fixed on the branch:

   - The group holds were minimum pfets. After a code load from group 1 to group 2, the drawn grp1
     (20 fF and four wider mux inputs) took 2.4 ns to rise at ss and -40 C, and the next falling
     edge left the segment 0.8 ns late (the line bench's edge balance read 842 ps). The holds went
     to 1.68 um.
   - The enable decode was minimum size into the wider enable gates. After the same load, grp2
     first moved 1.5 ns after the code load, just as tap 8 fell, so it glitched instead of
     following the tap, and the falling edge came 0.19 ns early at ss and 125 C (the enable itself
     was not saved in that run). The decode went to twice minimum, with inverter pfets four
     times.
   - Under ``uic`` the loop bench started a node with no ``.ic`` at 0 V, the supplies and the
     reset among them, so the drawn segment's 4.4 fF from rst_n to vline started with 1.7 V across
     it and ngspice stopped at its first step ("trouble with node xtop.ckdiv"). The supplies and
     the reset now keep their rest values as initial conditions (``benches/loop.py``); this fix
     is on main.

   With it, the loop bench at ss (``signoff sim``) locked with a static phase error of -1.35 ps and
   2.8% between model and settling run, and the ten-cycle transistor run corrected -6.52 ps against
   the model's -6.99 ps. It was still not adopted, for three reasons found in the models
   configuration's benches at ss and tt (``signoff sim``, one corner each):

   - Power. The loop bench's supply probe at ss read 3.71 mA on vline for the whole loop, against
     1.53 mA with the first cut, and vline sat at 1.59 to 1.62 V between windows. The plan gives the
     line and reference buffer 2.6 mW at tt, and the first cut already draws 1.58 mA there (the
     same probe in the CI run of d5e1dad, about 2.8 mW from 1.8 V): twice the widths is twice the
     switched charge.
   - The update step. The fine step grew to 2.66 to 3.35 ps at tt, and the model bench there read
     5.39 to 12.04 ps against 4 to 12 ps (met with the first cut); the largest was an update with an
     exchange at 460 MHz, and the plain updates reached 11.45 ps.
   - The model bench's own check at ss: the table built from the coarse-0 profile missed the
     measured (11, 31) by 1.02 ps against its 1 ps bound, because the profile's share there moved
     from 0.4956 at coarse 0 to 0.4910 at coarse 11 on a larger fine range.

   The line bench also showed where the fine range goes on the drawn segment: the coarse steps at
   ss and 125 C were 98.5 to 102.5 ps inside a group, but 137.7 ps from tap 3 to tap 4 and
   117.7 ps from 7 to 8. grp1 and grp2 carry 20.5 and 22.6 fF against grp0's 13.2 fF, because
   they run over metal 4 lanes to the NAND3 at the left end of the row, and the least fine range
   over the step is set at the group crossing. The edge balance read 65 to 123 ps at ss.

   What the drawing alone could give was then read in the same testbench on the first clean
   drawing at the first cut's widths, with the extracted capacitors on chosen nets scaled:

   .. list-table::
      :header-rows: 1

      * - Extracted capacitors scaled
        - Lowest, ss 125 C
        - Step tap 3 to 4
        - Fine range over that step
      * - none
        - 514 ps
        - 165 ps
        - 1.03
      * - grp1 and grp2 to 0.55, about grp0's
        - 511 ps
        - 113 ps
        - 1.50
      * - grp0, grp1, grp2 and fine to half
        - 449 ps
        - 143 ps
        - 1.22

   Equal group nodes (the NAND3 between the groups rather than at one end of the row) would cure
   the fine range at the group crossings, but even half the wiring on the group nodes and the fine
   bus leaves four segments at about 1.80 ns against 1.818 ns at ss. The lowest path is four
   stages (mux input, NAND3 and the two output inverters) of about 110 ps each at ss on drawn
   wires, and the plan's power for the line (2.6 mW with the reference buffer at tt, where the first
   cut already draws about 2.8 mW) leaves no room to widen them. The structure of the lowest path
   needs a review against the drawn loads; this is not done. One candidate was read in the same
   testbench: the output stage as one 3/6 um inverter from the fine node, so that the segment
   inverts (the lowest code, mean of both edges, took 455 ps against 514 ps at ss and 125 C; fine range
   154 ps against 170 ps, as the inverter's gate loads the fine node). Inverting segments would
   alternate their edges along the line, which also averages the falling edge's lag, but they
   change the taps' phase order, the spine, the reference buffer's matching branch and every
   bench. Read together with a floorplan (the extracted capacitors on grp1 and grp2 scaled to 0.55,
   on grp0 and the fine node to 0.7) and fine loads 1.25 times as wide, the same testbench gave
   425 ps at the lowest code (about 1.70 ns for the line, where alternate segments take alternate
   edges), a fine range of 1.44 to 1.63 coarse steps at coarse 0, across tap 3 to 4 and across 7 to
   8, and 1,168 ps at the highest code at ff and -40 C. The capacitor scaling there is an
   assumption about a floorplan that is not drawn, and the update step and the power of that
   variant were not read.

What was run
~~~~~~~~~~~~

``signoff run signoff/yqs_segment.toml`` on the first eight-tap drawing (7 min 13 s on this
machine, beside the models configuration's run): DRC finds no violation in Magic's full rules or the
kit's KLayout deck, netgen matches the schematic, and pex gives 1,765 fF of wiring on a
15,110 um² cell. The segment bench gives ``segment_fine_range`` 1.518 coarse steps at ss and
125 C, the least of the six corner-temperatures (2.281 the most), with the register settled at
every code; its lowest code read 415.6 ps at ss and 125 C and 397.3 ps at ss and -40 C in
``signoff sim`` runs of the same bench. The planted fault ``tests/faults/layout_fine_contact.patch``
leaves out the fine node contact of one switch pair, and LVS catches it. The block testbench
figures under the first drawing above are one-off runs of ``benches/blocks/segment_tb.sp``; the
register figures under "Register too slow on the drawn wires" come from a copy of the segment
bench's deck, not from a bench.

On the first eight-tap drawing the models configuration (``signoff run
signoff/yucquadspine.toml``, 27 min of spec benches on this machine, beside the segment's run) gave
the lowest codes 1.663 ns at ss and 125 C, the highest 4.094 ns at ff and -40 C, a fine range of
1.524 coarse steps and a band overlap of 34.4%, each fine count 0.672 to 1.169 of the mean, and
falling minus rising 77.3 to 108.2 ps; the loops locked at tt, ss and ff with the whole loop
drawing 1.488 mA from vline at tt and 500 MHz.

With the matched fine cells (the second drawing, under "Update step on the extracted segment"),
in the ``.ci/run`` of commits 8da727c and a040ec7: the segment's own run passes DRC, LVS and pex (1,775 fF of
wiring), ``segment_fine_range`` is 1.565 coarse steps at ss and 125 C (2.36 the most) and the
lowest code 417.1 ps there and 399.4 ps at ss and -40 C. The models configuration gives the
lowest codes 1.669 ns at ss and 125 C (1.818 ns limit), the highest 4.124 ns at ff and -40 C (at
least 2.223 ns), a fine range of 1.572 coarse steps and a band overlap of 36.4% (both at ss and
125 C), each fine count 0.744 to 1.109 of the mean, and falling minus rising 80.8 to 107.3 ps
(listed). The loop benches lock at tt, ss and ff with a static phase error of +2.48, +0.09 and
+0.21 ps, the model within 2.8 to 3.9% of the settling run and a correction ratio of 0.961, 0.988
and 1.010; the whole loop draws 1.566 mA from vline at tt and 500 MHz (2.82 mW from 1.8 V, against
the 2.4 mW that the plan gives line and reference buffer; the power bench, not yet built, will
split it by block). The model bench's rows are under "Update step on the extracted segment".

Quad bench
----------

Register read before segment 3 had loaded
   The first sweep read every segment's register at the 0 degree edge of the judged cycle.
   Segment 3 loads on the 360 degree edge, which arrives together with that edge, so its slave
   latch still held the previous code there and the run failed. Each register is now read when the
   judged edge enters its own segment.

vline falling through the sweep
   The sink that sets vline at the operating point first drew 1.5 mA, the whole loop's load in the
   loop bench. The deck loads vline by about 0.1 to 0.2 mA more, and vline fell by 2.1 mV at ss,
   3.6 mV at tt and 3.4 mV at ff over the sweep, which lengthens the line by a few ps from the
   first code to the last. The sink now draws 1.63 mA at ss, 1.70 mA at tt and 1.72 mA at ff. With
   1.63 mA the ss run without mismatch drifted by -0.16 mV. The final sweep reloads the registers
   every second cycle instead of every third, and every ss run of it, with or without mismatch,
   drifted by -1.9 mV. That is about 0.4 ps of line delay from one code to the next, and each code's
   error is read at its own vline, so the sink was left at 1.63 mA.

Sweep too narrow under mismatch
   A sweep of three updates either side of the lock without mismatch (F from 9 to 27 at coarse 1)
   found the lock in the first sample at ss, but mismatch moved the second sample's 360 degree tap
   by about 33 ps, past the end of the sweep, and the run failed. The ss sweep now spans six updates
   either side (F from 0 to 36), and each code is judged on one cycle instead of two to pay for it.
   The two cycles had agreed within 0.7 ps. A sample whose lock lies below F = 0 at coarse 1 would
   need the loop's exchange to coarse 0, which the sweep does not make, so such a sample fails
   rather than reads.

Cost per sample
   One sample at ss takes about 7,800 time points and 570 to 660 CPU seconds of analysis, and about
   600 s of wall time with three runs side by side on this machine. A run holds 2.9 GB, more than
   the 2.5 GB that a slot is sized for, so eight of them at once would fill the machine's 23 GB.
   A quad run therefore also takes one of the heavy tokens in ``benches/yqsbench.py``, as many as
   the memory over the slots allows (four here).
   The tt and ff runs (three updates either side, no mismatch) take 6,051 and 7,809 time points,
   474 and 665 CPU seconds.

Quadrature missed under mismatch
   Ten mismatch samples at ss (``signoff sim signoff/yucquadspine.toml quad --corner ss --samples
   10``, schematic) gave spacing errors at the far lane tap of -30.8 to +53.4 ps, six of them
   outside 25 ps; without mismatch ss reads +8.0 ps. The line's own taps stay within 16.6 ps in
   every sample, so the spine takes most of it. In the worst sample the 0 to 90 degree error grows
   from +15.7 ps at lane 1 to +45.6 ps at lane 2, about 28 ps across one spine stage against the
   plan's 7 ps (3 sigma) for the whole spine. The repeater's small input stage (0.65/1.4 um in
   ``ip/spine_rep.spice``) is the first suspect; it has not been checked yet. The lane duty cycle
   reads 4.3 to 6.9% off 50% in every run, worst at 270 degrees, which is the segments' falling
   edge lagging their rising one (see "Falling edge behind the rising one").

Quad samples ahead of the loop benches in CI
   With the quad bench in the signoff configuration, ``.ci/run`` on a clean clone of commit d5968a2
   had not started a loop bench after 21 minutes. signoff starts its commands in the order of the
   rows in the locked limits, eight at a time, so the thirteen quad runs (ten samples and the three
   corners of the duty row) came before the loop benches, and with four heavy tokens only four of
   the eight quad commands ran while the others waited. The run was stopped; at that rate CI would
   have taken about 75 minutes. The quad bench now has its own configuration,
   ``signoff/quad.toml``, run by ``make quad``, and its rows stay listed until a sample costs less
   (the whole top level with mismatch is what makes it 2.9 GB).

