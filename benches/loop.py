#!/usr/bin/env python3
"""Closed loop at a corner: block runs, the model, the settling run and the transistor limit-cycle run."""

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
# The limit-cycle run: the whole loop on transistors, preset at its lock codes, an update on every
# decision. Windows load at edges 8 and 9 and every eight cycles after, so 42 cycles hold four
# updates and a whole logic period after the last.
LIMIT_CYCLES = 42
LIMIT_UPDATES = 4
# Largest time step of the limit-cycle run. On the eight-tap schematic a ten-cycle correction read
# 7.69 ps at 20 ps and 8.31 ps at 10 and 5 ps at tt, and 7.89 ps at 10 ps against 8.28 ps at 5 ps
# at ff, where one segment's delay scattered by up to 0.3 ps from edge to edge at 10 ps.
LIMIT_TMAX_PS = 10.0
# the settling run starts this far off lock, as the model's recovery does
SETTLING_OFFSET_PS = -100.0
SETTLING_UPDATES = 160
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
UPDATE_CYCLES = 8
# CONTROL[12:10], the decision count that makes an update in tracking. The limit-cycle run
# updates on every decision, as the loop does at N = 1.
THRESHOLD_SHIFT = 10
THRESHOLD_MASK = 7 << THRESHOLD_SHIFT
THRESHOLD_UPDATE = 1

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


def build_deck(settings, header, cells, period_ps, stop_ns, tmax_ps, vline, rest, probe=False, still_load=0.0):
    """The whole loop on transistors, every node started at the rest point and vline at vline;
    with probe, a source holds vline there and then ramps it. still_load (A) is drawn from vline
    while the reference is still, so that vline stays at its settled level until the line runs."""
    vdd = settings["vdd"]
    saved = SAVED + (PROBE_SAVED if probe else [])
    still_line = (f"istill xtop.vline vss pwl(0 {still_load:.5g} {START_NS:.4f}n {still_load:.5g} "
                  f"{START_NS + 0.05:.4f}n 0)") if still_load > 0 else ""
    ramp_ns = START_NS + PROBE_CYCLES * period_ps / 1000
    probe_line = (f"vprobe xtop.vline 0 pwl(0 {vline:.4f} {ramp_ns:.4f}n {vline:.4f} "
                  f"{ramp_ns + period_ps / 1000:.4f}n {vline + PROBE_RAMP_V:.4f})") if probe else ""
    ports = " ".join(code_ports())
    lanes = " ".join(LANES)
    lane_loads = "\n".join(f"cl_{n} {n} vss {LANE_LOAD_FF:g}f" for n in LANES)
    return f"""yucquadspine whole loop on transistors, logic in co-simulation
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
{still_line}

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


def windows_of(waves, after_s):
    """(open, close) of every load window that opens after after_s."""
    time_s = waves["time"]
    vdd = float(np.max(waves["v(clk_logic)"]))
    ups = edges.crossings(time_s, waves["v(win)"], vdd / 2, rising=True)
    downs = edges.crossings(time_s, waves["v(win)"], vdd / 2, rising=False)
    found = []
    for up in ups[ups > after_s]:
        later = downs[downs > up]
        found.append((float(up), float(later[0]) if later.size else float(time_s[-1])))
    return found


def limit_cycle_figures(waves, period_s, flip_main_s, table, step_s):
    """Figures of the loop in its limit cycle, an update on every decision.

    count_ok: clk_logic first rises half a cycle after the reference edge that the divider's
    start count sets, and the first window after it opens four reference cycles later and stays
    open for two. A logic period runs from one window's opening to the next; the static phase
    error is the mean 360 deg tap error over every edge of the whole periods from the first
    update's window on, and pp the largest spread inside one of them. The preset error is the mean
    over the clean traversals (none overlapping a window) before the first update, and
    lock_offset is that error less the lock point, which the run's own ck0 to ckpd skew puts at
    flip_main_s - skew. Each update's correction is the change of the mean clean error across its
    window, against the model's change for the codes that the window loaded (table in ps);
    the ratio sums both signed by the model's change, so a steady drift cancels between updates
    of opposite sign. sign_ok: every update moved the tap the way the model does, by at least a
    third of it. dither_ok: the loop holds its limit cycle, with updates both ways and the mean of
    the last two logic periods within one update of the first two's (walk)."""
    time_s = waves["time"]
    vdd = float(np.max(waves["v(clk_logic)"]))
    start = START_NS * 1e-9
    clock = edges.crossings(time_s, waves["v(clk_logic)"], vdd / 2)
    clock = clock[clock > start]
    if clock.size < 1:
        raise yqsbench.BenchError("clk_logic never rose")
    updates = windows_of(waves, clock[0])
    if len(updates) < LIMIT_UPDATES:
        raise yqsbench.BenchError(f"{len(updates)} update windows, {LIMIT_UPDATES} needed")
    reference = rising_edges(waves, "xtop.ck0")
    reference = reference[reference > start]
    if reference.size < 1:
        raise yqsbench.BenchError("no reference edge after the preset")
    opens = (updates[0][0] - clock[0]) / period_s
    width = (updates[0][1] - updates[0][0]) / period_s
    clock_cycles = (clock[0] - reference[0]) / period_s
    first_update = 7 - DIVIDER_START
    count_ok = (abs(opens - 4) < 0.3 and abs(width - 2) < 0.1
                and first_update + 0.5 < clock_cycles < first_update + 1)

    # every edge, and the clean ones, from the second traversal on
    times, errors = tap_errors(waves, period_s)
    every = windows_of(waves, start)
    clean = np.array([all(down < t - period_s or up > t for up, down in every) for t in times], dtype=bool)

    # whole logic periods
    bounds = [up for up, _ in updates]
    if time_s[-1] >= bounds[-1] + UPDATE_CYCLES * period_s:
        bounds.append(bounds[-1] + UPDATE_CYCLES * period_s)
    periods = []
    for low, high in zip(bounds, bounds[1:]):
        inside = errors[(times >= low) & (times < high)]
        if inside.size != UPDATE_CYCLES:
            raise yqsbench.BenchError(f"{inside.size} tap edges in the logic period from {low * 1e9:.2f} ns, "
                                      f"{UPDATE_CYCLES} expected")
        periods.append(inside)
    if not periods:
        raise yqsbench.BenchError("no whole logic period in the run")
    static = float(np.mean(np.concatenate(periods)))
    spread = float(max(np.max(p) - np.min(p) for p in periods))

    # corrections across each update's window
    threshold = vdd / 2
    index = int(np.searchsorted(time_s, clock[0]))
    loaded = [codes_at(waves, index, threshold)]
    marks = [start] + [up for up, _ in updates] + [float(time_s[-1]) + period_s]
    corrections = []
    for k, (up, down) in enumerate(updates):
        before = errors[clean & (times >= marks[k]) & (times < up)]
        after = errors[clean & (times > down) & (times < marks[k + 2])]
        loaded.append(codes_at(waves, int(np.searchsorted(time_s, up)), threshold))
        if before.size < 1 or after.size < 1:
            continue
        model_s = model_correction_ps(table, loaded[-2], loaded[-1]) * 1e-12
        corrections.append((float(np.mean(after) - np.mean(before)), model_s, loaded[-2], loaded[-1]))
    preset = errors[clean & (times < updates[0][0])]
    if preset.size < 1:
        raise yqsbench.BenchError("no clean tap edge before the first update")
    moving = [(run, model) for run, model, _, _ in corrections if model != 0]
    if not moving:
        raise yqsbench.BenchError("no update in the run moved the model's line")
    signs = [np.sign(model) for _, model in moving]
    sign_ok = all(np.sign(run) == sign and abs(run) > abs(model) / 3 for (run, model), sign in zip(moving, signs))
    transistor = sum(sign * run for (run, _), sign in zip(moving, signs))
    model = sum(sign * m for (_, m), sign in zip(moving, signs))
    # held in lock: updates both ways, and the mean of the last two logic periods within one
    # update of the first two's
    halves = [np.mean(np.concatenate(part)) for part in (periods[:2], periods[-2:])]
    walk = float(halves[1] - halves[0])
    dither_ok = len(periods) >= 4 and 1 in signs and -1 in signs and abs(walk) <= step_s

    # slope of the clean edges inside the logic periods
    slopes = []
    for low, high in zip(bounds, bounds[1:]):
        keep = clean & (times >= low) & (times < high)
        if np.count_nonzero(keep) >= 3:
            slopes.append(np.polyfit(times[keep] / period_s, errors[keep], 1)[0])

    skew = ck0_skew(waves, period_s, times[clean & (times < updates[0][0])])
    lock_s = flip_main_s - skew
    vline = np.asarray(waves["v(xtop.vline)"])
    first = (time_s >= bounds[0]) & (time_s < bounds[1])
    last = (time_s >= bounds[-2]) & (time_s < bounds[-1])
    return dict(count_ok=int(count_ok), sign_ok=int(sign_ok), dither_ok=int(dither_ok), walk_ps=walk * 1e12,
                window_opens_cycles=opens, window_cycles=width,
                clock_cycles=clock_cycles, static_ps=static * 1e12, pp_ps=spread * 1e12,
                period_means_ps=[float(np.mean(p)) * 1e12 for p in periods],
                preset_ps=float(np.mean(preset)) * 1e12, lock_ps=lock_s * 1e12, skew_ps=skew * 1e12,
                lock_offset_ps=(float(np.mean(preset)) - lock_s) * 1e12,
                lock_offset_updates=(float(np.mean(preset)) - lock_s) / step_s,
                updates=len(moving), correction_ps=transistor / len(moving) * 1e12,
                model_correction_ps=model / len(moving) * 1e12,
                corrections=[(run * 1e12, m * 1e12, a, b) for run, m, a, b in corrections],
                slope_ps=float(np.mean(slopes)) * 1e12 if slopes else float("nan"),
                vline_change_mv=(float(np.mean(vline[last])) - float(np.mean(vline[first]))) * 1e3,
                codes_before=loaded[0], codes_after=loaded[-1])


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


def simulate(settings, folder, registers, period_ps, stop_ns, tmax_ps, vline, rest, probe=False, still_load=0.0):
    """One transient of the whole loop: its waves, wall time in s and time points."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header = yqsbench.header(folder, settings)
    cells = yqsbench.netlist(folder)
    buffers.kit_cells(folder)
    compile_logic(folder, registers)
    deck = folder / "loop.sp"
    deck.write_text(build_deck(settings, header, cells, period_ps, stop_ns, tmax_ps, vline, rest, probe, still_load))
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
    """Settled vline of a free run, from a probe run that held vline at hold_v.

    The filter resistor carries I_R = -i(vvddl) and the probe supplies I_P = -i(vprobe), so
    the loop draws I_R + I_P. Over the cycle before the ramp the resistor is
    (vdd - hold_v) / I_R, and the load settles a free vline at V = vdd - R (I_R + I_P). Over
    the ramp the draw grows by C PROBE_RAMP_V / T, which gives the filter's capacitance C.
    The window's charge Q_w is what the two-cycle load window draws beyond the steady load;
    with the code registers on vdd it is near zero and may come out of either sign. Returns
    V, R in ohm, the steady load in A, C in F and Q_w in C."""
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
    return loaded, ohms, load, farads, reload


def probe_supply(settings, folder, registers, period_ps, tmax_ps, rest):
    """The whole loop with vline held, then ramped: the settled vline and load for the free runs."""
    vdd = settings["vdd"]
    hold = vdd - line.LOADED_DROP_V
    stop_ns = START_NS + (PROBE_CYCLES + 1) * period_ps / 1000
    waves, wall, points, _ = simulate(settings, folder, registers, period_ps, stop_ns, tmax_ps, hold, rest,
                                      probe=True)
    loaded, ohms, load, farads, reload = loaded_vline(waves, vdd, hold, period_ps * 1e-12)
    print(f"supply probe: vline held at {hold:.4f} V, filter {ohms:.2f} ohm and {farads * 1e9:.3f} nF, "
          f"whole loop draws {load * 1e3:.3f} mA, a load window {reload * 1e12:+.2f} pC more, vline "
          f"settles at {loaded:.4f} V", file=sys.stderr)
    return dict(settled=loaded, load=load, window_charge=reload, wall_s=wall, points=points)


def run_whole(settings, folder, registers, period_ps, tmax_ps, vline, rest, updates):
    """The whole loop on transistors for a number of updates, judged by its lock flag."""
    stop_ns = START_NS + (UPDATE_CYCLES * updates + 2) * period_ps / 1000
    waves, wall, points, reversals = simulate(settings, folder, registers, period_ps, stop_ns, tmax_ps, vline, rest)
    found = whole_run_figures(waves, period_ps * 1e-12, UPDATE_CYCLES * period_ps * 1e-12)
    found.update(wall_s=wall, stop_ns=stop_ns, points=points, reversals=reversals)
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
    probe = probe_supply(settings, folder / "probe", registers, args.period_ps, args.tmax_ps, rest)
    found = run_whole(settings, folder / "whole", registers, args.period_ps, args.tmax_ps, probe["settled"], rest,
                      args.whole)
    print(f"whole transistor run: {found['stop_ns']:.0f} ns in {found['wall_s']:.0f} s, "
          f"{found['points']} points, preset {codes}", file=sys.stderr)
    yqsbench.emit("whole_locked", found["locked"])
    yqsbench.emit("whole_static_phase_error_ps", found["static_phase_error_ps"])
    if found["lock_time_ns"] is not None:
        yqsbench.emit("whole_lock_time_ns", found["lock_time_ns"])
    yqsbench.emit("whole_run_s", found["wall_s"])
    return 0


def limit_cycle_run(settings, folder, blocks_file, blocks, period_ps, offset_ps, probe=None, tmax_ps=20.0):
    """The loop on transistors in its limit cycle, preset offset_ps from the model's lock codes.

    Every node starts at rest and vline at the level that the loop's load settles it to, with
    that load drawn while the reference is still. Without probe, the supply probe runs first."""
    Path(folder).mkdir(parents=True, exist_ok=True)
    registers, codes = transistor_registers(blocks_file, period_ps, offset_ps, folder)
    registers = dict(registers, CONTROL=with_threshold(registers["CONTROL"], THRESHOLD_UPDATE))
    table = blocks["segment_ps"]
    step_ps = registers["K"] * loop_behavioural.mean_fine_step(table, codes)
    hold = settings["vdd"] - line.LOADED_DROP_V
    rest, rest_wall = rest_point(settings, folder / "rest", codes, registers["OFFSET"], hold)
    if probe is None:
        probe = probe_supply(settings, folder / "probe", registers, period_ps, tmax_ps, rest)
    print("limit-cycle run preset " + " ".join(f"{c}.{f}" for c, f in codes)
          + f" ({offset_ps:+.1f} ps from the model's lock codes), offset code {registers['OFFSET']}, "
          f"K {registers['K']}, update {step_ps:.2f} ps, vline {probe['settled']:.4f} V", file=sys.stderr)
    stop_ns = START_NS + LIMIT_CYCLES * period_ps / 1000
    waves, wall, points, reversals = simulate(settings, folder / "limit", registers, period_ps, stop_ns,
                                              LIMIT_TMAX_PS, probe["settled"], rest, still_load=probe["load"])
    check_load_off(waves, settings["vdd"])
    found = limit_cycle_figures(waves, period_ps * 1e-12, blocks["flip_main_ps"] * 1e-12, table, step_ps * 1e-12)
    found.update(wall_s=wall, points=points, reversals=reversals, rest_wall_s=rest_wall, step_ps=step_ps,
                 offset_ps=offset_ps, preset=codes, probe=probe,
                 block_lock_ps=lock_error_ps(blocks, registers["OFFSET"]))
    return found


def report_limit_cycle(name, run):
    print(f"{name}: preset {run['preset']}, error {run['preset_ps']:+.2f} ps at the preset against a lock point of "
          f"{run['lock_ps']:+.2f} ps (ck0 {run['skew_ps']:+.1f} ps after ckpd in the run, {run['block_lock_ps']:+.2f} "
          f"ps from the block runs): {run['lock_offset_ps']:+.2f} ps, {run['lock_offset_updates']:+.2f} updates; "
          f"clk_logic {run['clock_cycles']:.2f} cycles after the first reference edge, window opens "
          f"{run['window_opens_cycles']:.2f} cycles after clk_logic for {run['window_cycles']:.2f}", file=sys.stderr)
    for moved, model, before, after in run["corrections"]:
        print(f"  update {before} -> {after}: {moved:+.2f} ps, model {model:+.2f} ps", file=sys.stderr)
    print(f"  updates both ways and {run['walk_ps']:+.2f} ps from the first two logic periods to the last two: "
          f"{'held' if run['dither_ok'] else 'not held'}; the limit cycle centres {run['static_ps'] - run['lock_ps']:+.2f} ps "
          "from the block runs' lock point", file=sys.stderr)
    means = " ".join(f"{value:+.2f}" for value in run["period_means_ps"])
    print(f"  logic period means {means} ps; mean {run['static_ps']:+.2f} ps, largest pp inside a period "
          f"{run['pp_ps']:.2f} ps, clean-edge slope {run['slope_ps']:+.3f} ps a cycle, vline moved "
          f"{run['vline_change_mv']:+.2f} mV from the first period to the last; {run['points']} points in "
          f"{run['wall_s']:.0f} s", file=sys.stderr)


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
            first = limit_cycle_run(settings, folder / "first", blocks_file, blocks, args.period_ps, 0.0,
                                    tmax_ps=args.tmax_ps)
            report_limit_cycle("limit-cycle run at the model's lock codes", first)
            final = first
            # a preset more than one update off the transistor loop's lock codes runs again from
            # the codes that the measured error points to
            if abs(first["lock_offset_updates"]) > 1:
                final = limit_cycle_run(settings, folder / "second", blocks_file, blocks, args.period_ps,
                                        -first["lock_offset_ps"], probe=first["probe"])
                report_limit_cycle("limit-cycle run at the transistor loop's lock codes", final)
            settling = settling_job.result()
    except (yqsbench.BenchError, edges.EdgeError, OSError, subprocess.SubprocessError) as error:
        print(f"loop: {error}", file=sys.stderr)
        return 1

    print(f"settling run (behavioural line, offset DAC, divider and detectors fitted at this corner): "
          f"{settling['stop_ns']:.0f} ns in {settling['wall_s']:.0f} s, {settling['points']} time points, "
          f"preset {settling['codes']} offset {settling['offset']}, final codes {settling['final_codes']}, "
          f"lock point {settling['lock_error_ps']:+.2f} ps, recovery band {settling['band_ps']} ps",
          file=sys.stderr)
    probe = first["probe"]
    table_vline = block_values["vline"]
    print(f"vline: table runs {table_vline:.4f} V (mean, sink {segtable.loop_load_a(settings) * 1e3:.3f} mA), "
          f"supply probe settles at {probe['settled']:.4f} V with the whole loop drawing "
          f"{probe['load'] * 1e3:.3f} mA", file=sys.stderr)
    walls = f"probe {probe['wall_s']:.0f} s ({probe['points']} points), first limit-cycle run {first['wall_s']:.0f} s"
    if final is not first:
        walls += f", second {final['wall_s']:.0f} s"
    print(f"run times: {walls}, settling {settling['wall_s']:.0f} s ({settling['points']} points), "
          f"bench {time.monotonic() - began:.0f} s", file=sys.stderr)
    # the transistor runs' report comes first, so that a settling run that failed still shows it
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
    # Locked: the settling run's flag, and the transistor run's count, signs and limit cycle. Where
    # its limit cycle centres against the lock point that the block runs give (the detector's
    # flip in the loop) is the static phase error's business, printed beside it.
    locked = int(settling["locked"] == 1 and final["count_ok"] == 1 and final["sign_ok"] == 1
                 and final["dither_ok"] == 1)
    yqsbench.emit("locked", locked)
    yqsbench.emit("static_phase_error_ps", final["static_ps"])
    yqsbench.emit("static_phase_error_pp_ps", final["pp_ps"])
    yqsbench.emit("settling_static_phase_error_ps", settling["static_phase_error_ps"])
    yqsbench.emit("model_lock_offset_ps", first["lock_offset_ps"])
    yqsbench.emit("model_lock_offset_updates", first["lock_offset_updates"])
    yqsbench.emit("recovery_mismatch_pct", mismatch)
    yqsbench.emit("settling_recovery_ns", settling["recovery_ns"])
    yqsbench.emit("model_recovery_ns", model_ns)
    yqsbench.emit("settling_locked", settling["locked"])
    yqsbench.emit("transistor_count_ok", final["count_ok"])
    yqsbench.emit("transistor_sign_ok", final["sign_ok"])
    yqsbench.emit("transistor_dither_ok", final["dither_ok"])
    yqsbench.emit("limit_cycle_walk_ps", final["walk_ps"])
    yqsbench.emit("limit_cycle_centre_offset_ps", final["static_ps"] - final["lock_ps"])
    yqsbench.emit("transistor_correction_ps", final["correction_ps"])
    yqsbench.emit("model_correction_ps", final["model_correction_ps"])
    yqsbench.emit("limit_cycle_slope_ps_per_cycle", final["slope_ps"])
    yqsbench.emit("window_charge_pc", probe["window_charge"] * 1e12)
    yqsbench.emit("table_vline_offset_mv", (table_vline - probe["settled"]) * 1e3)
    yqsbench.emit("loop_load_ma", probe["load"] * 1e3)
    yqsbench.emit("settling_run_s", settling["wall_s"])
    yqsbench.emit("transistor_run_s", first["wall_s"] + (final["wall_s"] if final is not first else 0.0))
    yqsbench.emit("loop_bench_s", time.monotonic() - began)
    try:
        ratio = correction_ratio(final["correction_ps"], final["model_correction_ps"])
    except yqsbench.BenchError as error:
        print(f"loop: no correction ratio: {error}", file=sys.stderr)
        return 1
    yqsbench.emit("correction_ratio", ratio)
    return 0


if __name__ == "__main__":
    sys.exit(main())
