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

The figures below come from the `.ci/run` on a clean clone of commit 18fbf81, which passed (its
signoff runs `signoff run signoff/yucquadspine.toml`, SIGNOFF OPEN with its `spec/table.md`, and
`signoff run signoff/yqs_segment.toml`, SIGNOFF PASS); the design notes ("CI with exchange
windows and the drift repairs") give its wall times. The segment is extracted from its layout (C only) in every line and loop
bench, in all four positions; the other blocks are schematics. Model figures come from the C++
model on tables measured on the extracted segment. Rows not met, and those not built yet, are
listed in `signoff/pending`.

| Figure | Limit | Result | Bench | Source |
|---|---|---|---|---|
| Closed loop locks at tt, ss and ff | locked = 1 | 1 at every corner | `loop` | settling run: behavioural line, detector and divider fitted to the corner's tables; ten-cycle run: extracted segment, other blocks schematic |
| Static phase error | ±30 ps (plan ±15 ps) | +2.48 (tt), +0.09 (ss), −0.60 ps (ff) | `loop`, settling run | behavioural line fitted to the extracted segment's tables, transistor flip points |
| Model against the settling run, recovery from a 100 ps step | ≤ 20% | 2.6 to 3.0% | `loop` | model and settling run |
| Ten-cycle correction over the model's, same codes | 0.9 to 1.1 | 0.961 (tt), 0.988 (ss), 0.996 (ff) | `loop` | extracted segment and model |
| Correction per update after calibration, signed, 11 lock points 450 to 550 MHz, updates alone | 4 to 12 ps | +5.55 to +8.46 (tt), +5.31 to +7.61 (ff), +4.95 to +8.76 (ss, 125 °C), +5.95 to +9.25 ps (ss, −40 °C) | `model` | model on the extracted segment's tables |
| Exchange window, what it moves the 360° tap, signed | ±12 ps | −0.77 (tt), −0.97 to +2.20 (ff), −2.27 to +5.26 ps (ss, −40 °C; none at 125 °C, where the band lies inside coarse 0) | `model` | model on the extracted segment's tables |
| Reset to lock flag | ≤ 10 us | 2.68 (tt) to 3.64 us (ss) | `model` | model on the extracted segment's tables |
| Detector flip point against the 0° tap after offset calibration | ±3 ps | +0.55 (tt), +1.78 (ss), +0.42 ps (ff) | `model` | schematic |
| Calibration load, detector clock delay | (plan) r + 10 fine counts or more | 173 (tt), 199 (ss), 146 ps (ff) | `model` | schematic |
| Line delay at the lowest codes | ≤ 1.818 ns | 1.669 ns worst (ss, 125 °C) | `line`, −40 and 125 °C | extracted segment |
| Line delay at the highest codes | ≥ 2.223 ns | 4.124 ns worst (ff, −40 °C) | `line`, −40 and 125 °C | extracted segment |
| Fine range | ≥ 1.3 coarse steps | 1.572 worst (ss, 125 °C) | `line`, −40 and 125 °C | extracted segment |
| Band overlap | ≥ 30% of the fine range | 36.4% worst (ss, 125 °C) | `line`, −40 and 125 °C | extracted segment |
| Each fine count against the mean count | 0.65 to 1.25 | 0.744 to 1.109 | `line`, −40 and 125 °C | extracted segment |
| Falling minus rising delay of a segment | ≤ 10 ps | 107.3 ps worst (ss, −40 °C): missed, listed | `line`, −40 and 125 °C | extracted segment |
| vline current of the whole loop, tt, 500 MHz | (plan: line and ref_buf 2.4 mW) | 1.566 mA (2.82 mW from 1.8 V) | `loop`, supply probe | extracted segment, other blocks schematic |
| Logic bench failures (cases at the tt, ss and ff tables and ss at −40 °C, drifts and calibration failures included) | 0 | 0, with no listed miss of the design; two listed cases whose premise the table does not hold (`logic_miss` rows in `signoff/pending`) | `logic` | RTL (Verilator) around the C++ model, on the extracted segment's tables |
| Unknown outputs after reset | 0 | 0 | `logic` | RTL (Icarus) |
| Drawn segment, DRC, LVS and pex | no errors, a match | DRC clean (Magic and the kit's KLayout deck), LVS match, 1,775 fF of wiring, 15,110 um² | `signoff run signoff/yqs_segment.toml` | layout |
| Drawn segment's fine range alone, every corner at −40 and 125 °C | ≥ 1.3 coarse steps | 1.565 worst (ss, 125 °C); lowest code 417.1 ps there | `segment` | extracted segment |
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
Python 3 with NumPy and gdstk (and Matplotlib for the plots), the sky130A PDK under `$PDK_ROOT`, and `signoff`, the sign-off tool that
judges the project against its locked limits. Only a last line of `SIGNOFF PASS` from `signoff`
means signed off; `SIGNOFF OPEN` means that everything that failed is on `signoff/pending`.

```
make lock     # the main job: the closed loop at tt (settling run and transistor limit-cycle run)
make test     # every test: model and logic bench, block benches, then the signoff run, side by side
```

`.ci/run` installs what is missing and calls `make test`, which also draws the segment (`make
layout`) and runs its own sign-off (`signoff run signoff/yqs_segment.toml`). `make quad` runs the
quad bench's ten mismatch samples at ss, about 600 CPU seconds and 3 GB each. `make model` builds the C++ loop model,
`make pd-aperture` measures both detectors in their full form at every corner, `make segment-load`
sweeps code loads across the window, and `make plots` redraws the lock transient from the settling
run of `make lock`. `make lock-whole` runs the whole loop on transistors from 100 ps off lock, which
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
