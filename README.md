# yucquadspine

yucquadspine is a quadrature receive clock for a four-lane, 1 Gb/s half-rate serial receiver on
SKY130 (1.8 V ±5%, −40 to 125 °C). A digital delay-locked loop locks a line of four equal segments to
one period of a 450 to 550 MHz reference, so each segment is a quarter cycle, and a repeater spine
carries 0°, 90°, 180° and 270° past the four lanes. Each segment has eight taps (its input and seven
inverter pairs) into a two-group mux with a symmetric NAND2, and the pairs past the selected tap
stop. Fine loads built from one repeated unit capacitor (three binary bits and seven unary cells)
follow the mux. A StrongARM detector compares the 360° tap with the reference, and a second, identical
one on the 0° tap sets a small switched-load DAC at every start, so that the detector's own offset is
calibrated out. The SystemVerilog sequencer searches the coarse code one segment at a time, counts
the fine code up, and measures the fine step from three counts taken before, during and after one
coarse step, so that a drifting line cancels (under a switched calibration load in the detector's
clock branch when it must step up from coarse 0). It then tracks with an up/down decision counter,
dealing the fine counts round-robin over the four segments, and a segment that reaches the end of
its fine range exchanges a coarse step for fine counts in a window of its own. One segment is drawn (`layout/segment.py`,
gdstk), and every transistor bench of the loop simulates it extracted, in all four positions.

```
 ref_in ─► ref_buf ─┬─ 0° (offset_dac) ─► seg ─ 90° ─► seg ─ 180° ─► seg ─ 270° ─► seg ─ 360° ─► detector data
                    ├─ detector clock (cal_load) ─┬─► pd_strongarm (360° tap) ─► hold flop ─► decision ─► logic
                    │                             └─► pd_strongarm (0° tap)   ─► hold flop ─► decision0 ─► logic
                    └─ divider clock ─► div8_tspc ─► retime_dff (falling ref edge) ─► clk_logic, hold enable, load window
 logic ─► kit buffers ─► per-segment code registers (thermometer coarse, 6-bit fine; load window, own output edge)
 logic ─► offset code o0..o4 ─► offset_dac;  logic ─► cal_en ─► cal_load
 0° 90° 180° 270° ─► spine: four repeater chains, a tap buffer at each of lanes 0 to 3
 bias_ref ─► vref to the detectors, filtered line supply (vline), reference-activity flag
```

## Results

The figures below come from the `.ci/run` on a clean clone of commit 70ddc72, started as a new user
(an empty HOME and the system's PATH), which passed in 4,328 s (its signoff runs `signoff run
signoff/yucquadspine.toml`, SIGNOFF OPEN with its `spec/table.md` and its four faults caught, and
`signoff run signoff/yqs_segment.toml`, SIGNOFF PASS); the design notes ("CI with the logic's
checks and gates") give its wall and CPU times. Rows that name another run say so. The segment is extracted from its layout (C only)
in every line and loop bench, in all four positions; the other blocks are schematics. Model figures
come from the C++ model on tables measured on the extracted segment. Rows not met, and those not
built yet, are listed in `signoff/pending`.

The range rows' figure is four table entries at one code: one segment driven as the 0° tap is,
plus three quarters of the excess that a segment driven by the segment before it reads (the
chained run), so four entries add up to the line. Beside it the line bench runs the four-segment
extracted line at the two corner-temperatures that set the range.

| Figure | Limit | Result | Bench | Source |
|---|---|---|---|---|
| Closed loop locks at tt, ss and ff | locked = 1 | 1 at every corner | `loop` | settling run: behavioural line, detector and divider fitted to the corner's tables; limit-cycle run: the whole loop on transistors, four updates, updates both ways and no walk |
| Static phase error, mean 360° tap error over whole logic periods in the limit cycle | ±30 ps (plan ±8 ps) | −4.43 (tt), −8.37 (ss), −5.35 ps (ff) | `loop`, limit-cycle run | extracted segment, other blocks schematic, logic in co-simulation |
| Tap error peak to peak inside a logic period (printed beside it) | — | 13.28 (tt), 12.84 (ss), 11.75 ps (ff) | `loop`, limit-cycle run | as above |
| Static phase error of the settling run, the plan's budget row | ±8 ps | +3.24 (tt), +3.80 (ss), +1.56 ps (ff) | `loop`, settling run | behavioural line fitted to the extracted segment's tables, transistor flip points |
| Model's lock codes against the transistor loop's line (printed) | (plan) within one update | +0.51 (tt), −0.36 (ss), +0.43 updates (ff) | `loop`, first limit-cycle run | extracted segment and model |
| Model against the settling run, recovery from a 100 ps step | ≤ 20% | 2.6 to 3.0% (2.83 tt, 3.03 ss, 2.64 ff) | `loop` | model and settling run |
| Limit-cycle correction over the model's, same codes, four updates | 0.9 to 1.1 | 1.023 (tt), 1.012 (ss), 1.073 (ff) | `loop` | extracted segment and model |
| What a load window draws from vline over the steady load | (RV30) | +0.09 pC at tt, ss and ff | `loop`, supply probe | extracted segment, other blocks schematic |
| Correction per update after calibration, signed, 11 lock points 450 to 550 MHz, updates alone | 4 to 12 ps | +6.03 to +8.38 (tt), +5.78 to +7.85 (ff), +6.11 to +9.53 ps (ss, 125 and −40 °C) | `model` | model on the extracted segment's tables |
| Exchange window, what it moves the 360° tap, signed | ±12 ps | −0.33 (tt), −0.06 to +3.48 (ff), −1.62 ps (ss, −40 °C; none at 125 °C, where the band lies inside coarse 0) | `model` | model on the extracted segment's tables |
| Reset to lock flag | ≤ 10 us | 2.61 (tt), 2.84 (ff), 3.55 us (ss) | `model` | model on the extracted segment's tables |
| Detector flip point against the 0° tap after offset calibration | ±3 ps | +0.53 (tt), +1.76 (ss, 125 °C), +0.44 (ss, −40 °C), +0.40 ps (ff) | `model` | schematic, measured at each temperature |
| Calibration load, detector clock delay | (plan) r + 10 fine counts or more | 173 (tt), 199 (ss, 125 °C), 203 (ss, −40 °C), 146 ps (ff) | `model` | schematic |
| Line delay at the lowest codes | ≤ 1.818 ns | 1.682 ns worst (ss, 125 °C); four-segment line there 1.679 ns | `line`, −40 and 125 °C | extracted segment |
| Line delay at the highest codes | ≥ 2.223 ns | 4.144 ns worst (ff, −40 °C); four-segment line there 4.145 ns | `line`, −40 and 125 °C | extracted segment |
| Fine range | ≥ 1.3 coarse steps | 1.627 worst (ss, 125 °C) | `line`, −40 and 125 °C | extracted segment |
| Band overlap | ≥ 30% of the fine range | 38.5% worst (ss, 125 °C) | `line`, −40 and 125 °C | extracted segment |
| Each fine count against its band's mean count, every count of the model's table | 0.65 to 1.25 | 0.733 to 1.217 | `line`, −40 and 125 °C | extracted segment |
| Falling minus rising delay of a segment | ≤ 10 ps | 103.2 ps worst (ss, −40 °C): missed, listed | `line`, −40 and 125 °C | extracted segment |
| vline current of the whole loop, tt, 500 MHz | (plan: line and ref_buf 2.5 mW) | 1.173 mA (2.11 mW from 1.8 V) | `loop`, supply probe | extracted segment, other blocks schematic |
| 360° tap movement under 20 mV pp at 10 MHz on vddl, tracking on (N = 4) | ≤ 35 ps pp | 19.98 to 20.52 ps over tt, ss and ff | `ripple` | line on transistors (extracted segment, two opposite-phase runs, codes held), then the model's tracking loop with that response |
| bias_ref's filter corner, −40 and 125 °C | ≤ 5 MHz | 4.19 MHz worst (ff, −40 °C) | `bias` | schematic |
| Power at tt, 500 MHz, spine excluded | ≤ 4 mW | 4.184 mW: line and ref_buf 3.10, detectors 0.06, divider 0.04, retime and bias 0.15, logic 0.85 mW (plan 0.8 mW, its best figure); missed, listed (4.648 mW in the `.ci/run` of a170313) | `power` | whole top level on transistors, logic from OpenSTA on the routed netlist |
| Logic setup slack at ss 1.60 V, −40 and 100 °C, and ff, 5% derate | ≥ 0 ns | +0.143 ns (ss, −40 °C), +0.998 (ss, 100 °C), +1.694 ns (ff); 8,020 cells and 61,549 um² of cells (8,933 and 71,187 before) | `flow` | routed logic (OpenROAD, sky130hd) |
| Logic hold slack and routing violations | ≥ 0 ns, 0 | +0.102 ns (ff) and 0 | `flow` | routed logic |
| Logic bench failures (cases at the tt, ss and ff tables and ss at −40 °C, drifts, calibration failures, references above the range, presets and manual exits near two periods, register writes in lock included) | 0 | 0, with no listed miss of the design; two listed cases whose premise the table does not hold (`logic_miss` rows in `signoff/pending`) | `logic` | RTL (Verilator) around the C++ model, on the extracted segment's tables |
| Unknown outputs after reset | 0 | 0 | `logic` | RTL (Icarus) |
| Drawn segment, DRC, LVS and pex | no errors, a match | DRC clean (Magic and the kit's KLayout deck), LVS match, 1,779 fF of wiring, 15,293 um² | `signoff run signoff/yqs_segment.toml` | layout |
| Drawn segment's fine range alone, every corner at −40 and 125 °C | ≥ 1.3 coarse steps | 1.626 worst (ss, 125 °C); lowest code 416.4 ps there | `segment` | extracted segment |
| Drawn segment's count 31 to 32 (into unary cell 4) against the mean | 0.65 to 1.25 | 0.828 to 0.973 | `segment` | extracted segment |
| Quadrature spacing at the far lane tap, ten re-locked samples at ss | ±25 ps | −30.8 to +53.4 ps on the twelve-tap schematic, six samples outside: missed, listed; not yet in CI | quad bench (`make quad`, a run outside CI whose commit was not recorded; design notes, "Quadrature missed under mismatch") | schematic, mismatch |
| Duty cycle at the lane taps (stretch) | ±3% | 4.3 to 6.9% on the twelve-tap schematic, 5.5% in one eight-tap sample at tt: missed | quad bench | schematic |

![Line delay against code](doc/plots/tuning.png)

The tuning curves are the four-segment line's delay at every code, from the segment tables that the
model bench measured on the extracted segment at tt, ss and ff (`signoff sim` of the model bench on
the tree of commit 227dfb6, the tables in `tests/cases/model_*.txt`; drawn by
`benches/plot_tuning.py`). Every count is measured at coarse 0; in the other bands both halves of
the fine range are measured at their ends (fine 0, 31, 32 and 63) and the coarse-0 profile is
scaled between them. The grey lines are the limits on the lowest codes (1.818 ns, dashed) and on
the highest (2.223 ns, dotted).

![Typical lock transient](doc/plots/lock_tt.png)

The lock transient is the tt settling run of the signoff run of commit 5031647 (schematic segment with wire estimates; not yet redrawn on the extracted one): the 360° tap's error against the
reference and the total fine count F, from a preset 100 ps short of lock (behavioural line fitted
to the tt table, transistor flip points).

![Drawn segment](doc/plots/segment_layout.png)

The drawn segment is 100 x 153 um, with the register and its clock gate at the bottom, then the
enable decode, the fine decode, the fine loads, the tap select and the two rows of the delay chain
at the top (`layout/plot_segment.py` from the GDS that `layout/segment.py` writes).

## Set-up and use

The machine needs ngspice 45, Icarus Verilog, Verilator, Yosys, Magic, netgen, KLayout, g++,
Python 3 with NumPy and gdstk (and Matplotlib for the plots), the sky130A PDK under `$PDK_ROOT`,
OpenROAD-flow-scripts under `$FLOW_HOME` with OpenROAD and OpenSTA, and `signoff`, the sign-off tool that
judges the project against its locked limits. Only a last line of `SIGNOFF PASS` from `signoff`
means signed off; `SIGNOFF OPEN` means that everything that failed is on `signoff/pending`.

```
make lock     # the main job: the closed loop at tt (settling run and transistor limit-cycle run)
make test     # every test: model and logic bench, block benches, then the signoff run, side by side
```

Both commands first build a Python virtual environment under `build/venv` on the system's site
packages and install gdstk into it (`make venv`), since a system Python may refuse pip's installs;
every bench then runs with it. `.ci/run` installs what is missing (python3-venv among it), calls
`make test`, and prints its wall time and its children's CPU time. `make test` also draws the segment (`make
layout`) and runs its own sign-off (`signoff run signoff/yqs_segment.toml`). `make quad` runs the
quad bench's ten mismatch samples at ss, about 600 CPU seconds and 3 GB each. `make model` builds the C++ loop model,
`make pd-aperture` measures both detectors in their full form at every corner, `make segment-load`
sweeps code loads across the window, and `make plots` redraws the lock transient from the settling
run of `make lock`. `make flow` takes the logic through OpenROAD-flow-scripts
on sky130hd (about 30 minutes on two cores, most of it in detailed routing); LVS of the logic is not run, because the flow's own
`make lvs` fails as installed. `make lock-whole` runs the whole loop on transistors from 100 ps off lock, which
takes hours and has not been run for this release.

## Layout of the repository

| Folder | Contents |
|---|---|
| `ip/` | one SPICE subcircuit a block; `segment`, `spine` and `yqs_top` are the levels above |
| `layout/` | the drawn segment (gdstk), its LVS schematic and its picture |
| `rtl/` | the sequencer and tracking logic (SystemVerilog) |
| `model/` | the C++ loop model around the Verilated logic |
| `benches/` | ngspice decks and bench scripts; `benches/blocks/` holds one tt testbench a block |
| `tests/` | the logic bench (`tests/logic/`), its corner tables (`tests/cases/`) and the planted faults (`tests/faults/`) |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | datasheet, design review table, design notes and plots |
