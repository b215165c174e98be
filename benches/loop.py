#!/usr/bin/env python3
"""Closed loop at a corner: block runs, the model, the settling run and the ten-cycle transistor run."""

import argparse
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE / "cosim"))
import buffers  # noqa: E402
import edges  # noqa: E402
import line  # noqa: E402
import loop_behavioural  # noqa: E402
import model  # noqa: E402
import plumbing  # noqa: E402
import segtable  # noqa: E402
import yqsbench  # noqa: E402

ROOT = yqsbench.ROOT
START_NS = 4.0
EDGE_PS = 50.0
PRESET_CLOCK_PS = 100
# reference cycles of the transistor run
CYCLES = 13
# Largest time step of the ten-cycle pair. On the same decks the tt pair read a correction of
# 7.69 ps at 20 ps and 8.31 ps at 5 ps, and an ff pair 7.89 ps at 10 ps and 8.28 ps at 5 ps. At 20
# and 10 ps one segment's delay scattered by up to 0.3 ps from edge to edge, at 5 ps by 0.03 ps.
# 5 ps takes about 6200 time points a run, 1.5 to 2.4 times as many as 20 ps over the corners.
# The supply probe reads currents and keeps the coarser step of --tmax-ps.
TEN_CYCLE_TMAX_PS = 5.0
# the settling run starts this far off lock, as the model's recovery does
SETTLING_OFFSET_PS = -100.0
SETTLING_UPDATES = 160
# the transistor run starts this far early of the lock point, so its one
# decision is clear of the detector's own uncertainty
TEN_CYCLE_OFFSET_PS = -20.0
# divider count before the first reference edge: the hold flop then takes a
# decision at edge 2, clk_logic rises after edge 3 and the window loads the
# new code at edges 8 and 9. At edge 1 the detector would see the first edge
# through the line, which leaves the line's rest state and comes late.
DIVIDER_START = 4
LANE_LOAD_FF = 20.0
# The supply probe holds vline for PROBE_CYCLES reference cycles and then ramps it up by
# PROBE_RAMP_V over one more. Its divider starts at PROBE_DIVIDER_START, so that a whole
# load window falls on steady cycles (PROBE_WINDOW_CYCLES after the start).
PROBE_CYCLES = 6
PROBE_RAMP_V = 0.010
PROBE_DIVIDER_START = 1
PROBE_WINDOW_CYCLES = (2, 5)
# vline must be on its locked course once the first window, over the first traversal,
# has closed
SETTLED_CYCLES = 2
UPDATE_CYCLES = 8
# CONTROL[12:10], the decision count that makes an update in tracking. The transistor
# run updates on every decision; its control run holds its codes, because two
# decisions never reach the largest count.
THRESHOLD_SHIFT = 10
THRESHOLD_MASK = 7 << THRESHOLD_SHIFT
THRESHOLD_UPDATE = 1
THRESHOLD_HOLD = 7

# The logic samples a decision that is steady for nanoseconds around its clock
# edge and its outputs settle 2 ns later, so an event that the Icarus shim moves
# by less than one maximum time step cannot change what the loop does.
REVERSAL_LIMIT_S = 20e-12

THERMOMETER = range(1, segtable.COARSE_TOP + 1)


def with_threshold(control, count):
    return (control & ~THRESHOLD_MASK) | (count << THRESHOLD_SHIFT)


# model

def model_recovery_ns(text):
    return yqsbench.figures(text, ["recovery_ns"])["recovery_ns"]


def mismatch_pct(model_ns, settling_ns):
    if not settling_ns > 0 or not model_ns > 0:
        raise yqsbench.BenchError(f"recovery times {model_ns} and {settling_ns} ns")
    return 100.0 * abs(model_ns - settling_ns) / settling_ns


def model_correction_ps(table, before, after):
    """Change of the line delay in the table between two sets of codes."""
    return loop_behavioural.line_delay(table, after) - loop_behavioural.line_delay(table, before)


def correction_ratio(transistor_ps, model_ps):
    """Transistor correction over the model's, both signed; a model correction of zero or of the
    other sign gives no ratio."""
    if not (np.isfinite(transistor_ps) and np.isfinite(model_ps)):
        raise yqsbench.BenchError(f"corrections {transistor_ps} and {model_ps} ps")
    if model_ps == 0:
        raise yqsbench.BenchError("the model's correction for the run's codes is zero")
    if transistor_ps * model_ps < 0:
        raise yqsbench.BenchError(f"the transistor run corrected {transistor_ps:+.2f} ps where the model "
                                  f"corrects {model_ps:+.2f} ps for the same codes")
    return transistor_ps / model_ps


# transistor deck

def register_levels(codes, vdd):
    """Each segment's code register at its preset code, its clock gate shut; the register is on vdd."""
    levels = []
    for segment, (coarse, fine) in enumerate(codes):
        bits = {f"th{j}": int(coarse >= j) for j in THERMOMETER}
        bits.update({f"f{b}": (fine >> b) & 1 for b in range(6)})
        instance = f"xtop.xseg{segment}"

        def net(path):
            return yqsbench.segment_net(instance, path)

        for name, bit in bits.items():
            high, low = (vdd, 0.0) if bit else (0.0, vdd)
            levels += [(net(f"xreg.xb_{name}.sb"), low), (net(f"xreg.xb_{name}.qf"), low),
                       (f"{instance}.{name}", high)]
        levels += [(net("xreg.xgate.clkb"), vdd), (net("xreg.xgate.l"), 0.0), (net("xreg.xgate.lb"), vdd),
                   (net("xreg.xgate.en"), 0.0), (net("xreg.xgate.gn"), vdd), (net("xreg.gclk"), 0.0),
                   (net("xreg.gclkb"), vdd)]
    return levels


def divider_levels(count, vdd):
    """Start levels of the ripple divider's nodes for a count.

    Each toggle stage's dynamic nodes go with its output. While the stage's clock is low,
    x is the output's inverse and y is precharged high. While it is high (the stage has
    toggled), x has been pulled low and y holds the output's inverse."""
    bits = [(count >> k) & 1 for k in range(3)]
    # ckdiv starts low; stage k + 1 is clocked by the inverse of bit k
    clocks = [0] + [1 - bit for bit in bits[:2]]
    levels = []
    for k, (bit, clock) in enumerate(zip(bits, clocks), start=1):
        high, low = (vdd, 0.0) if bit else (0.0, vdd)
        stage = f"xtop.xdiv.xt{k}"
        levels += [(f"xtop.xdiv.b{k}", high), (f"xtop.xdiv.b{k}n", low),
                   (f"{stage}.x", 0.0 if clock else low), (f"{stage}.y", low if clock else vdd)]
    return levels


def divider_start(count, vdd):
    """Clamps that hold the divider at a count until half a nanosecond before the first
    reference edge.

    The run starts without an operating point, and in its first steps the nodes left at
    0 V pull the divider's dynamic nodes: with .ic alone, a start count of 4 became 6 or 7."""
    hold_s = (START_NS - 0.5) * 1e-9
    return "\n".join(yqsbench.start_clamps(divider_levels(count, vdd), tag="div", hold_s=hold_s))


def clocking_levels(vdd):
    """Every retime flop holding 0 and the reference-activity detector charged."""
    levels = [("xtop.xbias.hold", vdd)]
    flops = {"xrclk": ("clk_logic", True), "xrhold": ("xtop.hold_en", True), "xrwin": ("win", True),
             "xhold": ("decision", False), "xhold0": ("decision0", False)}
    for flop, (output, enabled) in flops.items():
        base = f"xtop.{flop}"
        levels += [(f"{base}.ckb", vdd), (f"{base}.enb", 0.0 if enabled else vdd), (f"{base}.m", vdd),
                   (f"{base}.mb", 0.0), (f"{base}.s", 0.0), (f"{base}.sb", vdd), (output, 0.0)]
    return levels


def code_levels(codes, offset_code, vdd):
    """Logic outputs at the preset: (node, volts) for every code and offset bit, and cal_en low."""
    levels = []
    for segment, (coarse, fine) in enumerate(codes):
        levels += [(f"th{segment}_{j}", vdd * (coarse >= j)) for j in THERMOMETER]
        levels += [(f"f{segment}_{b}", vdd * ((fine >> b) & 1)) for b in range(6)]
    levels += [(f"o{b}", vdd * ((offset_code >> b) & 1)) for b in range(5)]
    levels.append(("cal_en", 0.0))
    return levels


def rest_deck(settings, header, cells, codes, offset_code, vline):
    """Operating point of the whole loop with the reference still and vline held.

    Clamps hold every register, flop and divider node at its preset level (at time 0 the
    start clamps are fully on), and sources drive the kit buffers at the preset codes."""
    vdd = settings["vdd"]
    ports = " ".join(code_ports())
    lanes = " ".join(LANES)
    lane_loads = "\n".join(f"cl_{n} {n} vss {LANE_LOAD_FF:g}f" for n in LANES)
    drives = "\n".join(f"vd_{n} {n}_dac 0 {volts:g}\nxbuf_{n} {n}_dac vss vss vdd vdd {n} {buffers.BUFFER}"
                       for n, volts in code_levels(codes, offset_code, vdd))
    clamps = "\n".join(yqsbench.start_clamps(register_levels(codes, vdd) + clocking_levels(vdd)
                                             + divider_levels(DIVIDER_START, vdd), tag="rest"))
    return f"""yucquadspine whole loop at rest, reference still
.include {header}
.include {cells}
{yqsbench.parents()}
.include kit_cells.spice

vvdd vdd 0 {vdd}
vvddl vddl 0 {vdd}
vvss vss 0 0
vref ref_in 0 0
vrst rst_n 0 {vdd}
vhold xtop.vline 0 {vline:.4f}

xtop ref_in rst_n clk_logic decision decision0 ref_ok win
+ {ports}
+ {" ".join(LOGIC_PORTS)}
+ {lanes}
+ vddl vdd vss yqs_top
{lane_loads}

* logic outputs at the preset
{drives}

* registers, flops and divider at their start levels
{clamps}

.control
set filetype=binary
op
write rest.raw all
rusage time
.endc
.end
"""


def rest_levels(waves):
    """Node voltages of the rest point, by node name, less branch currents and device nodes."""
    levels = {}
    for name, values in waves.items():
        node = name[2:-1] if name.startswith("v(") and name.endswith(")") else name
        if "#" in node or node.startswith("i(") or node in ("time", "0"):
            continue
        levels[node] = float(values[0])
    if "xtop.vline" not in levels or "xtop.ck0" not in levels:
        raise yqsbench.BenchError("the rest point lacks xtop.vline or xtop.ck0")
    return levels


# nodes that a pulse or a bridge drives in the transient. The supplies and the reset are held by
# DC sources at their rest values, and they keep their .ic: under uic a node with none starts a
# capacitor at 0 V, and the drawn segment's coupling capacitor from rst_n to vline then stopped
# the run at its first step
DRIVEN = re.compile(r"^(ref_in|ref_source|.*_dac|.*_d)$")


def rest_ic(levels, vline):
    """.ic lines that start every node at the rest point, vline at its own start value."""
    pairs = [(node, volts) for node, volts in sorted(levels.items())
             if node != "xtop.vline" and not DRIVEN.match(node)]
    pairs.append(("xtop.vline", vline))
    lines = []
    for index in range(0, len(pairs), 8):
        lines.append(".ic " + " ".join(f"v({node})={volts:.4f}" for node, volts in pairs[index:index + 8]))
    return "\n".join(lines)


def rest_point(settings, folder, codes, offset_code, vline):
    """Run the rest point and return its node voltages."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header = yqsbench.header(folder, settings)
    cells = yqsbench.netlist(folder)
    buffers.kit_cells(folder)
    deck = folder / "rest.sp"
    deck.write_text(rest_deck(settings, header, cells, codes, offset_code, vline))
    raw = folder / "rest.raw"
    raw.unlink(missing_ok=True)
    began = time.monotonic()
    yqsbench.run_ngspice(deck, folder, timeout=3600)
    wall = time.monotonic() - began
    levels = rest_levels(plumbing.read_raw(raw))
    raw.unlink()
    print(f"rest point: {len(levels)} nodes in {wall:.0f} s", file=sys.stderr)
    return levels, wall


def code_ports():
    names = []
    for segment in range(4):
        names += [f"th{segment}_{j}" for j in THERMOMETER]
        names += [f"f{segment}_{b}" for b in range(6)]
    return names


OFFSET_PORTS = [f"o{b}" for b in range(5)]
# the logic's ports after the codes: the offset code and the calibration load's enable
LOGIC_PORTS = OFFSET_PORTS + ["cal_en"]
LANES = [f"l{lane}c{phase}" for lane in range(4) for phase in (0, 90, 180, 270)]
SAVED = ["v(xtop.ck0)", "v(xtop.ckpd)", "v(xtop.tap360)", "v(xtop.vline)", "v(clk_logic)", "v(win)", "v(decision)",
         "v(preset_ok_dac)", "v(locked_dac)", "v(cal_en)"] + [f"v(f{s}_{b})" for s in range(4) for b in range(6)] + \
        [f"v(th{s}_{j})" for s in range(4) for j in THERMOMETER] + [f"v({o})" for o in OFFSET_PORTS]
PROBE_SAVED = ["i(vvddl)", "i(vprobe)"]


def build_deck(settings, header, cells, period_ps, stop_ns, tmax_ps, vline, rest, probe=False):
    """The whole loop on transistors, every node started at the rest point and vline at vline;
    with probe, a source holds vline there and then ramps it."""
    vdd = settings["vdd"]
    saved = SAVED + (PROBE_SAVED if probe else [])
    ramp_ns = START_NS + PROBE_CYCLES * period_ps / 1000
    probe_line = (f"vprobe xtop.vline 0 pwl(0 {vline:.4f} {ramp_ns:.4f}n {vline:.4f} "
                  f"{ramp_ns + period_ps / 1000:.4f}n {vline + PROBE_RAMP_V:.4f})") if probe else ""
    ports = " ".join(code_ports())
    lanes = " ".join(LANES)
    lane_loads = "\n".join(f"cl_{n} {n} vss {LANE_LOAD_FF:g}f" for n in LANES)
    return f"""yucquadspine ten reference cycles on transistors, logic in co-simulation
.include {header}
.include {cells}
{yqsbench.parents()}
.include kit_cells.spice

* supplies
vvdd vdd 0 {vdd}
vvddl vddl 0 {vdd}
vvss vss 0 0

* reference, still while the logic takes its preset, then real edges through 50 ohm
vref ref_source 0 pulse(0 {vdd} {START_NS}n {EDGE_PS}p {EDGE_PS}p {period_ps / 2 - EDGE_PS}p {period_ps}p)
rref ref_source ref_in 50
vrst rst_n 0 {vdd}

xtop ref_in rst_n clk_logic decision decision0 ref_ok win
+ {ports}
+ {" ".join(LOGIC_PORTS)}
+ {lanes}
+ vddl vdd vss yqs_top
{lane_loads}
{probe_line}

{buffers.cosim_lines(vvp="loop.vvp", vdd=vdd)}
* start in lock: every node at the rest point with the preset codes, the divider held
{divider_start(PROBE_DIVIDER_START if probe else DIVIDER_START, vdd)}
{rest_ic(rest, vline)}

.save {" ".join(saved)}
.tran 1p {stop_ns}n 0 {tmax_ps}p uic

.control
set filetype=binary
run
write loop.raw {" ".join(saved)}
rusage time
rusage tranpoints
.endc
.end
"""


def compile_logic(folder, registers):
    sources = [ROOT / "benches/cosim/yqs_cosim.sv"] + sorted((ROOT / "rtl").glob("*.sv"))
    defines = [f"-DYQS_{name}=16'd{value}" for name, value in registers.items()]
    defines.append(f"-DYQS_PRESET_PERIOD_PS={PRESET_CLOCK_PS}")
    command = ["iverilog", "-g2012", "-s", "yqs_cosim", "-o", "loop.vvp"]
    result = subprocess.run(command + defines + [str(s) for s in sources], cwd=folder,
                            capture_output=True, text=True)
    (Path(folder) / "iverilog.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise yqsbench.BenchError("iverilog failed:\n" + result.stderr[-2000:])


# figures of the transistor runs

def codes_at(waves, index, threshold):
    """Per-segment (coarse, fine) on the register inputs at sample index."""
    codes = []
    for s in range(4):
        coarse = sum(int(waves[f"v(th{s}_{j})"][index] > threshold) for j in THERMOMETER)
        fine = sum(int(waves[f"v(f{s}_{b})"][index] > threshold) << b for b in range(6))
        codes.append((coarse, fine))
    return codes


def rising_edges(waves, node):
    """Rising crossings of a line-supplied node at half the run's median vline."""
    vline = float(np.median(waves["v(xtop.vline)"]))
    return edges.crossings(waves["time"], waves[f"v({node})"], vline / 2)


def tap_errors(waves, period_s):
    """Times and errors of the 360 deg tap against the 0 deg tap, from the second line traversal on.

    The first edge through the line leaves the line's rest state and is left out."""
    reference = rising_edges(waves, "xtop.ck0")
    reference = reference[reference > START_NS * 1e-9 + 2 * period_s]
    return edges.phase_errors(reference, rising_edges(waves, "xtop.tap360"), period_s)


def ten_cycle_figures(waves, period_s, flip_main_s, step_s, control=None):
    """Count and correction of the transistor run.

    count_ok: clk_logic first rises half a cycle after the reference edge that the
    divider's start count sets, and the window opens four reference cycles later and
    stays open for two. The tap's error is taken over the traversals between the
    first window and the update's window (the registers keep the preset codes until
    then), and over those after the update's window. correction_ps: the change between the two, less the change over
    the same edges in the control run (the same deck with codes held), which holds
    whatever drifts on its own. sign_ok: the correction has the sign that the tap's
    error against the main detector's flip point asked for, and is at least a third of
    the update that the logic made. The flip point is flip_main_s after the detector's
    clock, and the run's own ck0 to ckpd skew, offset DAC included, puts it in tap error
    terms.

    Note that the main detector's input pair pulls the 360 deg tap while ckpd rises, by an
    amount that follows the tap's place against ckpd. On the eight-tap schematic the ten-cycle
    correction read 0.74, 0.23 and 0.07 ps more at ff, tt and ss than with the detector's input
    fed from an ideal copy of the tap, which matched one segment's measured counts within 0.6%."""
    time_s = waves["time"]
    vdd = float(np.max(waves["v(clk_logic)"]))
    start = START_NS * 1e-9
    clock = edges.crossings(time_s, waves["v(clk_logic)"], vdd / 2)
    clock = clock[clock > start]
    window_up = edges.crossings(time_s, waves["v(win)"], vdd / 2, rising=True)
    window_down = edges.crossings(time_s, waves["v(win)"], vdd / 2, rising=False)
    # the window that loads the update; one opened over the first traversal (count 5 at the
    # first edge) only reloads the preset codes
    if clock.size < 1:
        raise yqsbench.BenchError("clk_logic never rose")
    window_up = window_up[window_up > clock[0]]
    if window_up.size < 1:
        raise yqsbench.BenchError("no window opened after clk_logic")
    window_down = window_down[window_down > window_up[0]]
    if window_down.size < 1:
        raise yqsbench.BenchError("the window did not close")
    opens = (window_up[0] - clock[0]) / period_s
    width = (window_down[0] - window_up[0]) / period_s
    # the divider's start count puts clk_logic on the falling edge after reference edge
    # 7 - DIVIDER_START, counted from 0
    reference = rising_edges(waves, "xtop.ck0")
    reference = reference[reference > start]
    if reference.size < 1:
        raise yqsbench.BenchError("no reference edge after the preset")
    clock_cycles = (clock[0] - reference[0]) / period_s
    first_update = 7 - DIVIDER_START
    count_ok = (abs(opens - 4) < 0.3 and abs(width - 2) < 0.1
                and first_update + 0.5 < clock_cycles < first_update + 1)

    # A register clock gate that the window enables loads its segment's output, so a
    # traversal that overlaps any window reads a few ps late. Only clean traversals count.
    every_up = edges.crossings(time_s, waves["v(win)"], vdd / 2, rising=True)
    every_down = edges.crossings(time_s, waves["v(win)"], vdd / 2, rising=False)
    windows = []
    for up in every_up:
        downs = every_down[every_down > up]
        windows.append((up, downs[0] if downs.size else time_s[-1]))

    def clean(times):
        return np.array([all(down < t - period_s or up > t for up, down in windows) for t in times], dtype=bool)

    def change(run):
        times, errors = tap_errors(run, period_s)
        keep = clean(times)
        before = errors[keep & (times < window_up[0])]
        after = errors[keep & (times > window_down[0])]
        if before.size < 1 or after.size < 1:
            raise yqsbench.BenchError(f"{before.size} tap edges before the update and {after.size} after it")
        return float(np.mean(before)), float(np.mean(after))

    before, after = change(waves)
    drift = 0.0
    threshold = vdd / 2
    if control is not None:
        control_before, control_after = change(control)
        drift = control_after - control_before
        first = int(np.searchsorted(control["time"], clock[0]))
        held = codes_at(control, first, threshold), codes_at(control, len(control["time"]) - 1, threshold)
        if held[0] != held[1]:
            raise yqsbench.BenchError(f"the control run's codes moved: {held[0]} -> {held[1]}")
    correction = after - before - drift

    # codes the window loads; a second update may reach the logic's outputs before the end
    index_before = int(np.searchsorted(time_s, clock[0]))
    index_after = int(np.searchsorted(time_s, window_up[0]))
    old, new = codes_at(waves, index_before, threshold), codes_at(waves, index_after, threshold)
    moved = sum(c1 * 64 + f1 - c0 * 64 - f0 for (c0, f0), (c1, f1) in zip(old, new))
    handover = any(c1 != c0 for (c0, _), (c1, _) in zip(old, new))
    # the error of the tap edge on which the hold flop took the first decision, edge 2,
    # whose traversal overlaps the first window
    every_time, every_error = edges.phase_errors(reference, rising_edges(waves, "xtop.tap360"), period_s)
    decided_at = reference[0] + (first_update - 1) * period_s
    decided = float(every_error[np.argmin(np.abs(every_time - decided_at))])
    clean_times, _ = tap_errors(waves, period_s)
    skew = ck0_skew(waves, period_s, clean_times[clean(clean_times) & (clean_times < window_up[0])])
    lock_error_s = flip_main_s - skew
    early = before < lock_error_s
    wanted = 1 if early else -1
    sign_ok = (np.sign(correction) == wanted and (np.sign(moved) == wanted or handover)
               and abs(correction) > abs(step_s) / 3)
    return dict(count_ok=int(count_ok), window_opens_cycles=opens, window_cycles=width,
                clock_cycles=clock_cycles,
                correction_ps=correction * 1e12, before_ps=before * 1e12, after_ps=after * 1e12,
                drift_ps=drift * 1e12, sign_ok=int(sign_ok), early=int(early),
                skew_ps=skew * 1e12, run_lock_error_ps=lock_error_s * 1e12, decided_ps=decided * 1e12,
                codes_before=old, codes_after=new)


def ck0_skew(waves, period_s, times):
    """Mean of ck0 minus the nearest ckpd rising edge at the given ck0 edges."""
    if len(times) < 1:
        raise yqsbench.BenchError("no clean ck0 edge to read the ckpd skew at")
    ckpd = rising_edges(waves, "xtop.ckpd")
    chosen = [offset for edge, offset in zip(*edges.phase_errors(ckpd, rising_edges(waves, "xtop.ck0"), period_s))
              if np.min(np.abs(np.asarray(times) - (edge + offset))) < period_s / 4]
    if not chosen:
        raise yqsbench.BenchError("no ckpd edge beside the clean ck0 edges")
    return float(np.mean(chosen))


def rusage(log):
    """Transient time points and analysis seconds reported by ngspice."""
    points = re.search(r"[Tt]ransient (?:time ?points|timepoints)\s*=\s*(\d+)", log)
    seconds = re.search(r"[Tt]otal analysis time \(seconds\)\s*=\s*([0-9.]+)", log)
    return (int(points.group(1)) if points else None, float(seconds.group(1)) if seconds else None)


def whole_run_figures(waves, period_s, update_s):
    """locked and static phase error of the whole transistor loop.

    locked: the lock flag rose and stayed high for the last four updates. The static
    error is the mean of the 360 deg tap against the 0 deg tap after the flag rose."""
    time_s = waves["time"]
    vline = float(np.median(waves["v(xtop.vline)"]))
    flag = waves["v(locked_dac)"]
    rises = edges.crossings(time_s, flag, 0.9, rising=True)
    end = time_s[-1]
    locked = bool(flag[-1] > 0.9 and rises.size > 0 and end - rises[-1] >= 4 * update_s)
    reference = edges.crossings(time_s, waves["v(xtop.ck0)"], vline / 2)
    tap = edges.crossings(time_s, waves["v(xtop.tap360)"], vline / 2)
    start = rises[-1] if locked else end - 4 * update_s
    _, errors = edges.phase_errors(reference[reference > start], tap, period_s)
    return dict(locked=int(locked), static_phase_error_ps=float(np.mean(errors) * 1e12),
                lock_time_ns=float((rises[-1] - START_NS * 1e-9) * 1e9) if rises.size else None)


def simulate(settings, folder, registers, period_ps, stop_ns, tmax_ps, vline, rest, probe=False):
    """One transient of the whole loop: its waves, wall time in s and time points."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header = yqsbench.header(folder, settings)
    cells = yqsbench.netlist(folder)
    buffers.kit_cells(folder)
    compile_logic(folder, registers)
    deck = folder / "loop.sp"
    deck.write_text(build_deck(settings, header, cells, period_ps, stop_ns, tmax_ps, vline, rest, probe))
    raw = folder / "loop.raw"
    raw.unlink(missing_ok=True)
    began = time.monotonic()
    log, reversals = plumbing.run_cosim(deck, folder, reversal_limit=REVERSAL_LIMIT_S, timeout=4 * 3600)
    wall = time.monotonic() - began
    waves = plumbing.read_raw(raw)
    raw.unlink()
    missing = [n for n in ["time"] + SAVED + (PROBE_SAVED if probe else []) if n not in waves]
    if missing:
        raise yqsbench.BenchError(f"raw file lacks {', '.join(missing)}")
    if waves["v(preset_ok_dac)"][-1] < 0.9:
        raise yqsbench.BenchError("the logic's preset did not complete")
    points, _ = rusage(log)
    print(f"run {folder.name}: {stop_ns:.0f} ns in {wall:.0f} s, {points} time points", file=sys.stderr)
    return waves, wall, points, len(reversals)


def check_load_off(waves, vdd):
    """A tracking run keeps the calibration load off; on, it would delay the detector clock."""
    if "v(cal_en)" not in waves:
        raise yqsbench.BenchError("the run lacks v(cal_en)")
    running = np.asarray(waves["time"]) > START_NS * 1e-9
    if np.any(np.asarray(waves["v(cal_en)"])[running] > vdd / 2):
        raise yqsbench.BenchError("cal_en rose in a tracking run")


def loaded_vline(waves, vdd, hold_v, period_s):
    """Start value of vline for a free run, from a probe run that held vline at hold_v.

    The filter resistor carries I_R = -i(vvddl) and the probe supplies I_P = -i(vprobe), so
    the loop draws I_R + I_P. Over the cycle before the ramp the resistor is
    (vdd - hold_v) / I_R, and the load settles a free vline at V = vdd - R (I_R + I_P). Over
    the ramp the draw grows by C PROBE_RAMP_V / T, which gives the filter's capacitance C.
    The window's register reload draws Q_w beyond the steady load.

    In lock a window every update takes Q_w from the filter, so vline runs a sawtooth
    below V. Just after a window it is D = (Q_w / C) / (1 - a) low, a = exp(-8 T / RC), and
    that is where the run must be once its first window has closed (at settle, t). That
    window covers one cycle, so it draws Q_w / 2. While the reference is still (S) the line
    draws almost nothing and the resistor charges vline, which therefore starts u lower:
    u (C - S / (2 R)) = Q_P - Q_w / 2 - t (V - D - hold_v) / R, with Q_P the charge that the
    probe did not supply up to t. Returns the start, V, R in ohm, the steady load in A, C in F
    and Q_w in C."""
    for name in ("time", "i(vvddl)", "i(vprobe)"):
        if name not in waves:
            raise yqsbench.BenchError(f"probe run lacks {name}")
    time_s = np.asarray(waves["time"], dtype=float)
    resistor = -np.asarray(waves["i(vvddl)"], dtype=float)
    supplied = -np.asarray(waves["i(vprobe)"], dtype=float)
    still_s = START_NS * 1e-9
    ramp_s = still_s + PROBE_CYCLES * period_s
    if time_s[0] > 1e-12 or time_s[-1] < ramp_s + period_s * 0.999:
        raise yqsbench.BenchError(f"probe run spans {time_s[0]:.3g} to {time_s[-1]:.3g} s, "
                                  f"not 0 to {ramp_s + period_s:.3g} s")
    resistor_a = line.mean_over(time_s, resistor, ramp_s - period_s, ramp_s)
    supplied_a = line.mean_over(time_s, supplied, ramp_s - period_s, ramp_s)
    if not resistor_a > 0 or not vdd > hold_v:
        raise yqsbench.BenchError(f"filter resistor carries {resistor_a * 1e3:.3g} mA at vline {hold_v} V")
    ohms = (vdd - hold_v) / resistor_a
    load = resistor_a + supplied_a
    if not load > 0:
        raise yqsbench.BenchError(f"the loop draws {load * 1e3:.3g} mA from vline")
    loaded = vdd - ohms * load

    total = resistor + supplied
    during = line.mean_over(time_s, total, ramp_s, ramp_s + period_s)
    farads = (during - load) * period_s / PROBE_RAMP_V
    # the filter holds about a nanofarad; far less means the ramp never reached vline
    if not farads > 0.1e-9:
        raise yqsbench.BenchError(f"filter capacitance from the ramp is {farads:.3g} F")

    first, last = (still_s + k * period_s for k in PROBE_WINDOW_CYCLES)
    reload = (line.mean_over(time_s, total, first, last) - load) * (last - first)
    if reload < 0:
        raise yqsbench.BenchError(f"the window draws {reload * 1e12:.3g} pC")
    orbit = reload / farads / (1 - np.exp(-UPDATE_CYCLES * period_s / (ohms * farads)))

    settle_s = still_s + SETTLED_CYCLES * period_s
    window = time_s <= settle_s
    target = loaded - orbit
    charge = (-np.trapezoid(supplied[window], time_s[window]) - reload / 2
              - settle_s * (target - hold_v) / ohms)
    rise = charge / (farads - still_s / (2 * ohms))
    return target - rise, loaded, ohms, load, farads, reload


def probe_supply(settings, folder, registers, period_ps, tmax_ps, rest):
    """The whole loop with vline held, then ramped: the start value of vline for the free runs."""
    vdd = settings["vdd"]
    hold = vdd - line.LOADED_DROP_V
    stop_ns = START_NS + (PROBE_CYCLES + 1) * period_ps / 1000
    waves, wall, points, _ = simulate(settings, folder, registers, period_ps, stop_ns, tmax_ps, hold, rest,
                                      probe=True)
    start, loaded, ohms, load, farads, reload = loaded_vline(waves, vdd, hold, period_ps * 1e-12)
    print(f"supply probe: vline held at {hold:.4f} V, filter {ohms:.2f} ohm and {farads * 1e9:.3f} nF, "
          f"whole loop draws {load * 1e3:.3f} mA and {reload * 1e12:.2f} pC a window, vline settles at "
          f"{loaded:.4f} V between windows, start at {start:.4f} V", file=sys.stderr)
    return dict(start=start, settled=loaded, load=load, wall_s=wall, points=points)


def run_ten_cycles(settings, folder, registers, period_ps, flip_main_ps, step_ps, tmax_ps, vline, rest,
                   cycles=CYCLES):
    stop_ns = START_NS + cycles * period_ps / 1000
    if cycles > CYCLES:
        waves, wall, points, reversals = simulate(settings, folder, registers, period_ps, stop_ns, tmax_ps,
                                                  vline, rest)
        found = whole_run_figures(waves, period_ps * 1e-12, 8 * period_ps * 1e-12)
        found.update(wall_s=wall, stop_ns=stop_ns, points=points, reversals=reversals)
        return found
    updating = dict(registers, CONTROL=with_threshold(registers["CONTROL"], THRESHOLD_UPDATE))
    holding = dict(registers, CONTROL=with_threshold(registers["CONTROL"], THRESHOLD_HOLD))
    control_folder = Path(folder).with_name(Path(folder).name + "_control")
    with ThreadPoolExecutor(max_workers=2) as pool:
        loop_job = pool.submit(simulate, settings, folder, updating, period_ps, stop_ns, tmax_ps, vline, rest)
        control_job = pool.submit(simulate, settings, control_folder, holding, period_ps, stop_ns, tmax_ps,
                                  vline, rest)
        waves, wall, points, reversals = loop_job.result()
        control, control_wall, control_points, _ = control_job.result()
    check_load_off(waves, settings["vdd"])
    check_load_off(control, settings["vdd"])
    found = ten_cycle_figures(waves, period_ps * 1e-12, flip_main_ps * 1e-12, step_ps * 1e-12, control)
    found.update(wall_s=wall, stop_ns=stop_ns, points=points, reversals=reversals,
                 control_wall_s=control_wall, control_points=control_points)
    return found


def lock_error_ps(blocks, offset_code):
    """360 deg tap minus 0 deg tap, one period on, at which the main detector flips."""
    return blocks["flip_main_ps"] - blocks["ck0_skew_ps"] - blocks["offset_dac_ps"][offset_code]


def transistor_registers(blocks_file, period_ps, offset_ps, folder):
    text = loop_behavioural.run_model(blocks_file, "preset", period_ps, offset_ps, folder)
    registers = loop_behavioural.parse_preset(text)
    return registers, loop_behavioural.preset_codes(registers)


def whole_run(settings, folder, blocks_file, blocks, args):
    """The closed loop on transistors from the settling preset, printed as its own run."""
    registers, codes = transistor_registers(blocks_file, args.period_ps, SETTLING_OFFSET_PS, folder)
    hold = settings["vdd"] - line.LOADED_DROP_V
    rest, _ = rest_point(settings, folder / "rest", codes, registers["OFFSET"], hold)
    vline = probe_supply(settings, folder / "probe", registers, args.period_ps, args.tmax_ps, rest)["start"]
    found = run_ten_cycles(settings, folder / "whole", registers, args.period_ps,
                           blocks["flip_main_ps"], 0.0, args.tmax_ps, vline, rest, cycles=8 * args.whole + 2)
    print(f"whole transistor run: {found['stop_ns']:.0f} ns in {found['wall_s']:.0f} s, "
          f"{found['points']} points, preset {codes}", file=sys.stderr)
    yqsbench.emit("whole_locked", found["locked"])
    yqsbench.emit("whole_static_phase_error_ps", found["static_phase_error_ps"])
    if found["lock_time_ns"] is not None:
        yqsbench.emit("whole_lock_time_ns", found["lock_time_ns"])
    yqsbench.emit("whole_run_s", found["wall_s"])
    return 0


def transistor_run(settings, folder, blocks_file, blocks, args):
    """Ten cycles on transistors from the model's preset, codes a little short of lock, every
    node at rest and vline where the loop's load will hold it."""
    registers, codes = transistor_registers(blocks_file, args.period_ps, TEN_CYCLE_OFFSET_PS, folder)
    table = blocks["segment_ps"]
    step_ps = registers["K"] * loop_behavioural.mean_fine_step(table, codes)
    hold = settings["vdd"] - line.LOADED_DROP_V
    rest, rest_wall = rest_point(settings, folder / "rest", codes, registers["OFFSET"], hold)
    probe = probe_supply(settings, folder / "probe", registers, args.period_ps, args.tmax_ps, rest)
    vline = probe["start"]
    target = lock_error_ps(blocks, registers["OFFSET"])
    print("transistor run preset " + " ".join(f"{c}.{f}" for c, f in codes)
          + f", offset code {registers['OFFSET']}, K {registers['K']}, lock point {target:+.2f} ps, "
          f"vline {vline:.4f} V", file=sys.stderr)
    found = run_ten_cycles(settings, folder / "transistors", registers, args.period_ps, blocks["flip_main_ps"],
                           step_ps, TEN_CYCLE_TMAX_PS, vline, rest)
    found.update(rest_wall_s=rest_wall, probe_wall_s=probe["wall_s"], probe_points=probe["points"],
                 probe_vline=probe["settled"], probe_load=probe["load"], lock_error_ps=target,
                 model_correction_ps=model_correction_ps(table, found["codes_before"], found["codes_after"]))
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", choices=sorted(yqsbench.CORNERS))
    parser.add_argument("--period-ps", type=float, default=2000.0)
    parser.add_argument("--updates", type=int, default=SETTLING_UPDATES, help="settling run length in updates")
    parser.add_argument("--tmax-ps", type=float, default=20.0, help="largest time step of the supply probe "
                        "and of the whole run")
    parser.add_argument("--folder")
    parser.add_argument("--whole", type=int, metavar="UPDATES",
                        help="instead of the two-run form, run the whole loop on transistors for this "
                             "many updates from the settling preset (hours a corner)")
    args = parser.parse_args(argv)

    settings = yqsbench.corner(args.corner)
    yqsbench.priority = yqsbench.PRIORITY_LOOP
    folder = Path(args.folder).resolve() if args.folder else yqsbench.workdir("loop")
    folder.mkdir(parents=True, exist_ok=True)
    began = time.monotonic()
    try:
        blocks_file, block_values = model.measure_blocks(settings, folder / "blocks")
        blocks = loop_behavioural.read_model_input(blocks_file)
        print(f"block runs: {time.monotonic() - began:.0f} s", file=sys.stderr)
        if args.whole:
            return whole_run(settings, folder, blocks_file, blocks, args)

        run_model = loop_behavioural.run_model
        settling_registers = loop_behavioural.parse_preset(
            run_model(blocks_file, "preset", args.period_ps, SETTLING_OFFSET_PS, folder))
        recovered = run_model(blocks_file, "recover", args.period_ps, SETTLING_OFFSET_PS, folder)
        model_ns = model_recovery_ns(recovered)

        # settling run beside the transistor runs
        with ThreadPoolExecutor(max_workers=1) as pool:
            settling_job = pool.submit(loop_behavioural.run, blocks, settling_registers, args.period_ps,
                                       args.updates, folder / "settling")
            ten = transistor_run(settings, folder, blocks_file, blocks, args)
            settling = settling_job.result()
    except (yqsbench.BenchError, edges.EdgeError, OSError, subprocess.SubprocessError) as error:
        print(f"loop: {error}", file=sys.stderr)
        return 1

    print(f"settling run (behavioural line, offset DAC, divider and detectors fitted at this corner): "
          f"{settling['stop_ns']:.0f} ns in {settling['wall_s']:.0f} s, {settling['points']} time points, "
          f"preset {settling['codes']} offset {settling['offset']}, final codes {settling['final_codes']}, "
          f"lock point {settling['lock_error_ps']:+.2f} ps, recovery band {settling['band_ps']} ps",
          file=sys.stderr)
    print(f"transistor run: codes {ten['codes_before']} -> {ten['codes_after']}, error "
          f"{ten['before_ps']:.1f} -> {ten['after_ps']:.1f} ps against a lock point of {ten['run_lock_error_ps']:+.1f} ps (ck0 "
          f"{ten['skew_ps']:+.1f} ps after ckpd in the run, {ten['lock_error_ps']:+.1f} ps from the block "
          f"runs), {ten['decided_ps']:.1f} ps at the first decision's edge, control run drift "
          f"{ten['drift_ps']:+.2f} ps, clk_logic {ten['clock_cycles']:.2f} cycles after the first reference "
          f"edge, window opens {ten['window_opens_cycles']:.2f} cycles after clk_logic for "
          f"{ten['window_cycles']:.2f}", file=sys.stderr)
    table_vline = block_values["vline"]
    print(f"vline: table runs {table_vline:.4f} V (mean, sink {segtable.loop_load_a(settings) * 1e3:.3f} mA), "
          f"supply probe settles at {ten['probe_vline']:.4f} V between windows with the whole loop drawing "
          f"{ten['probe_load'] * 1e3:.3f} mA", file=sys.stderr)
    print(f"run times: rest point {ten['rest_wall_s']:.0f} s, probe {ten['probe_wall_s']:.0f} s "
          f"({ten['probe_points']} points), ten-cycle {ten['wall_s']:.0f} s ({ten['points']} points), control {ten['control_wall_s']:.0f} s "
          f"({ten['control_points']} points), settling {settling['wall_s']:.0f} s ({settling['points']} points), "
          f"bench {time.monotonic() - began:.0f} s", file=sys.stderr)
    # the transistor run's report comes first, so that a settling run that failed still shows it
    if settling["static_phase_error_ps"] is None:
        print("loop: the settling run's lock flag was low at the end", file=sys.stderr)
        return 1
    if settling["recovery_ns"] is None:
        print("loop: the settling run did not recover within the run", file=sys.stderr)
        return 1
    try:
        mismatch = mismatch_pct(model_ns, settling["recovery_ns"])
    except yqsbench.BenchError as error:
        print(f"loop: {error}", file=sys.stderr)
        return 1
    locked = int(settling["locked"] == 1 and ten["count_ok"] == 1 and ten["sign_ok"] == 1)
    yqsbench.emit("locked", locked)
    yqsbench.emit("static_phase_error_ps", settling["static_phase_error_ps"])
    yqsbench.emit("recovery_mismatch_pct", mismatch)
    yqsbench.emit("settling_recovery_ns", settling["recovery_ns"])
    yqsbench.emit("model_recovery_ns", model_ns)
    yqsbench.emit("settling_locked", settling["locked"])
    yqsbench.emit("transistor_count_ok", ten["count_ok"])
    yqsbench.emit("transistor_sign_ok", ten["sign_ok"])
    yqsbench.emit("transistor_correction_ps", ten["correction_ps"])
    yqsbench.emit("model_correction_ps", ten["model_correction_ps"])
    yqsbench.emit("transistor_control_drift_ps", ten["drift_ps"])
    yqsbench.emit("transistor_ck0_skew_ps", ten["skew_ps"])
    yqsbench.emit("table_vline_offset_mv", (table_vline - ten["probe_vline"]) * 1e3)
    yqsbench.emit("loop_load_ma", ten["probe_load"] * 1e3)
    yqsbench.emit("settling_run_s", settling["wall_s"])
    yqsbench.emit("transistor_run_s", ten["wall_s"])
    yqsbench.emit("loop_bench_s", time.monotonic() - began)
    try:
        ratio = correction_ratio(ten["correction_ps"], ten["model_correction_ps"])
    except yqsbench.BenchError as error:
        print(f"loop: no correction ratio: {error}", file=sys.stderr)
        return 1
    yqsbench.emit("correction_ratio", ratio)
    return 0


if __name__ == "__main__":
    sys.exit(main())
