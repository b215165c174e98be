# yucquadspine

yucquadspine is a quadrature receive clock for a four-lane, 1 Gb/s half-rate serial receiver on
SKY130 (1.8 V ±5%, −40 to 125 °C). A digital delay-locked loop locks a line of four equal segments to
one period of a 450 to 550 MHz reference, so each segment is a quarter cycle, and a repeater spine
carries 0°, 90°, 180° and 270° past the four lanes. Each segment is a coarse chain of inverter pairs
with a 12-tap tristate mux, followed by six binary switched MOS-capacitor loads. The logic keeps the
four segments within one fine step of each other and hands a segment from fine to coarse one at a
time, so a coarse change never moves the line by more than one update.

```
 ref_in ─► ref_buf ─┬─ 0° ─► seg ─ 90° ─► seg ─ 180° ─► seg ─ 270° ─► seg ─ 360° ─► detector data
                    ├─ detector clock (copy of the 0° branch) ─► pd_strongarm ─► SR latch ─► hold flop ─► logic
                    └─ divider clock ─► div8_tspc ─► retime_dff (falling ref edge) ─► clk_logic, hold enable, load window
 logic ─► kit buffers ─► per-segment code registers (thermometer coarse, 6-bit fine; load window, own output edge)
 0° 90° 180° 270° ─► spine: four repeater chains on met3, a tap buffer at each of lanes 0 to 3
 bias_ref ─► vref to the detector, filtered line supply (vline), reference-activity flag
```

## Results

The figures below are from schematics (no block is drawn yet). Each names the run that made it; the
signoff run writes them to `spec/table.md`; those quoted here are from the signoff run in `.ci/run`
on a clean clone of commit 349986f, which ended SIGNOFF OPEN. Rows not measured yet are listed in `signoff/pending`.

| Figure | Limit | Result | Run | Source |
|---|---|---|---|---|
| Closed loop locks at tt | locked = 1 | 1: settling run locked in 383 ns; ten-cycle run's count and correction right | `loop` bench, tt: settling run and ten-cycle transistor run | settling run: behavioural line and divider fitted to the tt line table, detector flip point from transistors; ten-cycle run: transistors |
| Static phase error | ±30 ps | +17.3 ps at tt, +28.8 ps at ss (worst), +6.8 ps at ff | `loop` bench, settling run at each corner | behavioural line fitted to transistors, transistor flip point |
| Correction of the ten-cycle run at tt | right sign, over a third of the update | +7.9 ps for an update of three fine counts, after the control run's +3.2 ps drift is taken off | `loop` bench, tt, ten-cycle run | transistors |
| Closed loop locks at ss and ff | locked = 1 | 1 at both: settling runs locked in 371 and 369 ns; corrections +4.1 ps at ss and +10.9 ps at ff for three fine counts, after +1.7 and +2.6 ps of control drift | `loop` bench, ss and ff, as at tt | as at tt |
| Line delay at the lowest codes | ≤ 1.818 ns at every corner | 1.546 ns worst (ss, 125 °C); 0.828 ns at ff, −40 °C | `line` bench at tt, ss and ff, −40 and 125 °C | transistors |
| Line delay at the highest codes | ≥ 2.223 ns at every corner | 3.953 ns worst (ff, −40 °C); 6.515 ns at ss, 125 °C | `line` bench at tt, ss and ff, −40 and 125 °C | transistors |
| Fine range | ≥ 1.3 coarse steps | 1.58 worst (ss, 125 °C); 2.24 at ff, 125 °C | `line` bench at tt, ss and ff, −40 and 125 °C | transistors |
| Band overlap | ≥ 30% of the fine range | 36.7% worst (ss, 125 °C) | `line` bench at tt, ss and ff, −40 and 125 °C | transistors |
| Detector flip point against the 0° tap | ±5 ps budget | +18.3 (tt), +33.1 (ss), +9.9 ps (ff): missed, listed | `loop` bench, flip-point bisection at each corner | transistors |
| Logic bench failures | 0 | 0 | `logic` bench | RTL (Verilator) |
| Unknown outputs after reset | 0 | 0 | `logic` bench | RTL (Icarus) |

![Typical lock transient](doc/plots/lock_tt.png)

The lock transient is the tt settling run: the 360° tap's error against the reference and the total
fine count F against time, from a preset 100 ps short of lock (behavioural line fitted to the tt line
table, transistor flip point).

## Set-up and use

The machine needs ngspice 45, Icarus Verilog, Verilator, Yosys, Python 3 with NumPy, the sky130A PDK
under `$PDK_ROOT`, and `signoff`, the sign-off tool that judges the project against its locked limits.
Only a last line of `SIGNOFF PASS` from `signoff` means signed off; `SIGNOFF OPEN` means everything
that failed is on `signoff/pending`.

```
make lock     # the main job: closed loop at the typical corner (two-run form)
make test     # every test: unit tests and logic bench, then block benches and signoff run side by side
```

`.ci/run` installs what is missing and calls `make test`. `make lock-whole` runs the whole loop on
transistors at tt from 100 ps off lock (about six hours); `make plots` redraws the lock transient from
the settling run of `make lock`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `ip/` | one SPICE subcircuit a block; `segment`, `spine` and `yqs_top` are the levels above |
| `rtl/` | the tracking logic (SystemVerilog) |
| `benches/` | ngspice decks and bench scripts; `benches/blocks/` holds one tt testbench a block |
| `tests/` | the logic's benches (`tests/logic/`) |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | design review, design notes, datasheet and plots |
