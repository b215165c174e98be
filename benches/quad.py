#!/usr/bin/env python3
"""Quad bench: line and spine re-locked by a code sweep inside one run, quadrature and duty at the lane taps."""

import argparse
import re
import sys
import time
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE / "cosim"))
import plumbing  # noqa: E402
import segtable  # noqa: E402
import yqsbench  # noqa: E402
from yqsbench import BenchError  # noqa: E402

ROOT = yqsbench.ROOT
PERIOD_NS = 2.0
EDGE_PS = 50.0
LAUNCH_NS = 0.5
SEGMENTS = 4
PHASES = (0, 90, 180, 270)
LANES = range(4)
FAR_LANE = 3
# lane clock load, as the spine's tap buffer is sized for
LANE_LOAD_FF = 20.0

# Sweep centre (shared coarse code, total fine count F) at each corner, where this deck locks
# without mismatch. At ss that is the band that the search reaches at 500 MHz (coarse 1, F near
# 20 on the model bench's ss table). At tt and ff the search ends with F near 0, where the loop
# soon exchanges a coarse step, so the sweep sits one band lower with F near the middle.
START = {"ss": (1, 18), "tt": (2, 116), "ff": (4, 98)}
# One update is 3 counts, 8 to 10 ps at the 360 degree tap in this deck. Mismatch moved the
# line's lock by -15 and +33 ps in the first two samples at ss, so the sweep there spans six
# updates either side; tt and ff run without mismatch.
UPDATE_COUNTS = 3
SWEEP_UPDATES = {"ss": 6, "tt": 3, "ff": 3}
# offset calibration codes at 500 MHz, from the flip points before calibration
OFFSET_CODE = {"ss": 16, "tt": 10, "ff": 6}

# Timing of a code step. Code 0 is the start code, held by the start clamps, and runs WARMUP
# cycles before its judged cycle. Every later code changes the data pins half a cycle before its
# load cycle, the window opens BUFFER_NS + T/8 after that cycle's reference edge, where ck0 has
# risen and tap90 not yet, and closes one cycle later. Each segment's register then takes the
# code on exactly one of its own output edges. The cycle after the load is judged: its rising
# edges pass with the window shut, since an open window loads every tap, and so do its falling
# edges, because each register's clock gate holds the window it saw before its clock rose.
WARMUP = 2
JUDGED = 1
BUFFER_NS = 0.2
DATA_EDGE_NS = 0.06
TRTOL = 0.5
STEP_PS = 40

# The deck holds every load on vline that the whole loop has, and reloads the registers more
# often. A sink draws the deck's mean load at the operating point, which starts vline near its
# loaded value, and lets go when the reference starts. With 1.5 mA at every corner vline fell by
# 2.1 to 3.6 mV over the sweep, so the start was light by about 0.1 to 0.2 mA.
DECK_LOAD_A = {"ss": 1.63e-3, "tt": 1.70e-3, "ff": 1.72e-3}

# window flop of the top level, whose output the bench drives instead
WINDOW_FLOP = re.compile(r"^(xrwin\s+\S+\s+\S+\s+\S+\s+)win(\s+vdd\s+vss\s+retime_dff\s*)$", re.M)


# codes

def deal(total):
    """Fine code of each segment for a total fine count, dealt round-robin as the logic does."""
    if not 0 <= total <= SEGMENTS * 63:
        raise BenchError(f"total fine count {total} out of range")
    return [total // SEGMENTS + int(s < total % SEGMENTS) for s in range(SEGMENTS)]


def sweep_counts(centre, updates, step=UPDATE_COUNTS):
    """Total fine counts of the sweep, rising: centre and updates updates either side."""
    counts = [centre + k * step for k in range(-updates, updates + 1)]
    for count in counts:
        deal(count)
    return counts


# schedule

def load_cycles(codes):
    """Reference cycle in which each code is loaded (None for the start code)."""
    return [None] + [WARMUP + JUDGED + (JUDGED + 1) * (k - 1) for k in range(1, len(codes))]


def judged_cycles(codes):
    """The cycles judged for each code: the JUDGED cycles after its load or after the warm-up."""
    judged = []
    for load in load_cycles(codes):
        first = WARMUP if load is None else load + 1
        judged.append(list(range(first, first + JUDGED)))
    return judged


def cycle_count(codes):
    return judged_cycles(codes)[-1][-1] + 1


def source_edge(cycle, period):
    return LAUNCH_NS * 1e-9 + cycle * period


# deck

def derived_top(text):
    """The top level with the window flop's output cut off the segments' window net."""
    text, count = WINDOW_FLOP.subn(r"\1win_flop\2", text)
    if count != 1:
        raise BenchError(f"the top level has {count} window flops of the expected form")
    renamed, count = re.subn(r"^\.subckt\s+yqs_top\b", ".subckt yqs_top_quad", text, flags=re.M)
    if count != 1:
        raise BenchError("the top level's .subckt line is missing")
    return renamed


def code_ports():
    names = []
    for segment in range(SEGMENTS):
        names += [f"th{segment}_{j}" for j in range(1, segtable.COARSE_TOP + 1)]
        names += [f"f{segment}_{b}" for b in range(6)]
    return names


LANE_NODES = [f"l{lane}c{phase}" for lane in LANES for phase in PHASES]
TAP_NODES = ["xtop.ck0", "xtop.tap90", "xtop.tap180", "xtop.tap270", "xtop.tap360"]
BITS = segtable.BITS


def register_nodes(segment):
    return [f"xtop.xseg{segment}.{name}" for name in BITS]


def saved_nodes():
    nodes = TAP_NODES + LANE_NODES + ["xtop.vline", "win"]
    for segment in range(SEGMENTS):
        nodes += register_nodes(segment)
    return [f"v({node})" for node in nodes] + ["i(vvddl)"]


def pin_levels(coarse, total):
    """{port: 0 or 1} of every code port for a shared coarse code and a total fine count."""
    levels = {}
    for segment, fine in enumerate(deal(total)):
        bits = segtable.code_bits(coarse, fine)
        for name, bit in zip(BITS, bits):
            port = f"th{segment}_{name[2:]}" if name.startswith("th") else f"f{segment}_{name[1:]}"
            levels[port] = bit
    return levels


def pin_sources(coarse, codes, period, high):
    """PWL sources through 100 ohm for the code ports, each code set half a cycle before its load."""
    loads = load_cycles(codes)
    lines = []
    for port in code_ports():
        history = [(0.0, pin_levels(coarse, codes[0])[port])]
        for code, load in zip(codes[1:], loads[1:]):
            history.append((source_edge(load, period) - period / 2, pin_levels(coarse, code)[port]))
        lines += [f"V{port} {port}_x 0 {segtable.pwl(history, high, DATA_EDGE_NS * 1e-9)}",
                  f"R{port} {port}_x {port} 100"]
    return lines


def window_source(codes, period, high):
    """Window through 100 ohm, as from its flop: open over each load cycle."""
    history = [(0.0, 0)]
    for load in load_cycles(codes)[1:]:
        opens = source_edge(load, period) + BUFFER_NS * 1e-9 + period / 8
        history += [(opens, 1), (opens + period, 0)]
    return [f"Vwin win_x 0 {segtable.pwl(history, high, DATA_EDGE_NS * 1e-9)}", "Rwin win_x win 100"]


def register_start(coarse, total, vdd):
    """Clamps that start every segment's slave latch at the start code (sb holds the bit inverted);
    the register is on vdd."""
    levels = []
    for segment, fine in enumerate(deal(total)):
        levels += [(yqsbench.segment_net(f"xtop.xseg{segment}", f"xreg.xb_{name}.sb"), 0.0 if bit else vdd)
                   for name, bit in zip(BITS, segtable.code_bits(coarse, fine))]
    return yqsbench.start_clamps(levels, tag="reg")


def stop_s(codes, period):
    """End of the run: the last judged cycle's lane edges and the next cycle's rising edges at the
    lane taps, which close its pulses."""
    return source_edge(cycle_count(codes), period) + 1.5 * period


def build_deck(settings, folder, coarse, codes, period, offset_code, trtol=TRTOL):
    folder = Path(folder)
    head = yqsbench.header(folder, settings)
    cells = yqsbench.netlist(folder)
    top = folder / "yqs_top_quad.spice"
    top.write_text(derived_top((ROOT / "ip" / "yqs_top.spice").read_text()))
    high = settings["vdd"]
    ports = " ".join(code_ports())
    offset = " ".join(f"o{b}" for b in range(5))
    lanes = " ".join(LANE_NODES)
    edge_ns = EDGE_PS / 1000
    period_ns = period * 1e9

    lines = ["* yucquadspine quad bench", f".include {head}", f".include {cells}",
             yqsbench.parents(["segment", "spine"]), f".include {top}", ""]
    lines += ["* supplies", f"Vvdd vdd 0 {high:.4f}", f"Vvddl vddl 0 {high:.4f}", "Vvss vss 0 0", ""]
    lines += ["* reference through 50 ohm",
              f"Vref ref_source 0 pulse(0 {high:.4f} {LAUNCH_NS}n {edge_ns}n {edge_ns}n "
              f"{period_ns / 2 - edge_ns:.4f}n {period_ns:.4f}n)",
              "Rref ref_source ref_in 50", f"Vrst rst_n 0 {high:.4f}", ""]
    lines += ["* top level, window driven by the bench",
              "Xtop ref_in rst_n clk_logic decision decision0 ref_ok win",
              f"+ {ports}", f"+ {offset} cal_en", f"+ {lanes}", "+ vddl vdd vss yqs_top_quad"]
    lines += [f"Cl_{node} {node} vss {LANE_LOAD_FF:g}f" for node in LANE_NODES]
    lines.append("")

    lines.append("* load on vline at rest")
    load = DECK_LOAD_A[settings["process"]]
    lines.append(f"Isink xtop.vline vss pwl(0 {load:.5g} {LAUNCH_NS}n {load:.5g} {LAUNCH_NS + 0.1:.3f}n 0)")
    lines.append("")
    lines.append("* offset code, calibration load off")
    for b in range(5):
        lines += [f"Vo{b} o{b}_x 0 {high * ((offset_code >> b) & 1):.4f}", f"Ro{b} o{b}_x o{b} 100"]
    lines += ["Vcal_en cal_en_x 0 0", "Rcal_en cal_en_x cal_en 100"]
    lines.append("")
    lines.append("* code ports and window")
    lines += pin_sources(coarse, codes, period, high)
    lines += window_source(codes, period, high)
    lines.append("")
    lines.append("* registers at the start code")
    lines += register_start(coarse, codes[0], high)
    lines.append("")

    saved = " ".join(saved_nodes())
    lines += [".control", "set num_threads=1", "set filetype=binary", "option noinit", "option klu",
              f"option trtol={trtol}", f"save {saved}", f"tran {STEP_PS}p {stop_s(codes, period) * 1e9:.4f}n",
              f"write quad.raw {saved}", "rusage time traniter tranpoints", "quit", ".endc", ".end", ""]
    return "\n".join(lines)


# measurement

def rising_edges(time_s, volts, level):
    return segtable.crossings(time_s, volts, level)


def falling_edges(time_s, volts, level):
    return segtable.crossings(time_s, volts, level, rising=False)


def next_edge(edges, after, within, what):
    """First edge later than after and no more than within after it."""
    edges = np.asarray(edges, dtype=float)
    later = edges[edges > after]
    if later.size == 0 or later[0] - after > within:
        raise BenchError(f"no {what} edge within {within * 1e12:.0f} ps after {after * 1e9:.4f} ns")
    return float(later[0])


def traversal(tap_edges, start, period):
    """Times of one rising edge at each line tap, from the 0 degree edge at start.

    Each tap's edge is the first after the tap before it, within half a period, so a missing
    edge fails rather than pairs with the next cycle's."""
    times = [start]
    for k, edges in enumerate(tap_edges[1:], start=1):
        times.append(next_edge(edges, times[-1], period / 2, f"tap {90 * k}"))
    return times


def lock_error(tap_edges, start, period):
    """360 degree tap against the 0 degree edge one period after start (positive: line long)."""
    times = traversal(tap_edges, start, period)
    following = next_edge(tap_edges[0], start + period / 2, period, "0 degree")
    return times[-1] - following


def lane_traversal(tap_edges, lane_edges, start, period):
    """Rising edges of one lane's four phases for the traversal from start, and the lane's
    0 degree edge of the next cycle, each the first lane edge after its own tap's edge."""
    taps = traversal(tap_edges, start, period)
    following = next_edge(tap_edges[0], start + period / 2, period, "0 degree")
    sources = taps[:4] + [following]
    owners = list(lane_edges) + [lane_edges[0]]
    return [next_edge(edges, moment, period, f"lane {phase}")
            for edges, moment, phase in zip(owners, sources, (0, 90, 180, 270, 360))]


def spacing_errors(times, period):
    """Intervals 0->90, 90->180, 180->270 and 270->360 against a quarter period."""
    times = np.asarray(times, dtype=float)
    if times.shape != (5,):
        raise BenchError(f"expected five edges, got {times.shape}")
    intervals = np.diff(times)
    if np.any(intervals <= 0):
        raise BenchError(f"lane edges out of order: {times}")
    return [float(v) for v in intervals - period / 4]


def worst(values):
    """The value of largest magnitude, with its sign."""
    values = [float(v) for v in values]
    if not values or not all(np.isfinite(values)):
        raise BenchError(f"no worst of {values}")
    return max(values, key=abs)


def duty_error_pct(rise, fall_edges, rise_edges, period):
    """Duty cycle against 50% of the pulse that rises at rise, over its own cycle."""
    fall = next_edge(fall_edges, rise, period, "falling")
    following = next_edge(rise_edges, fall, period, "rising")
    span = following - rise
    if abs(span - period) > 0.1 * period:
        raise BenchError(f"cycle of {span * 1e12:.0f} ps against a {period * 1e12:.0f} ps reference")
    return 100.0 * ((fall - rise) / span - 0.5)


def choose_code(errors):
    """Index of the code whose 360 degree error is smallest in magnitude.

    Errors are in sweep order and must rise with the code. The choice must lie within half
    of its neighbouring update, so a sweep that does not bracket the lock fails."""
    errors = [float(e) for e in errors]
    if len(errors) < 2 or not all(np.isfinite(errors)):
        raise BenchError(f"cannot choose a code from {errors}")
    steps = np.diff(errors)
    if np.any(steps <= 0):
        raise BenchError(f"360 degree errors do not rise with the code: {errors}")
    best = min(range(len(errors)), key=lambda k: abs(errors[k]))
    toward_lock = best if errors[best] < 0 else best - 1
    neighbour = steps[min(max(toward_lock, 0), len(steps) - 1)]
    if abs(errors[best]) > neighbour / 2:
        raise BenchError(f"nearest 360 degree error {errors[best] * 1e12:+.2f} ps is over half an "
                         f"update ({neighbour * 1e12:.2f} ps): the sweep does not bracket the lock")
    return best


def code_figures(edges, cycles, period):
    """Lock error, far-lane spacing errors and lane duty errors of one code's judged cycles.

    edges holds the rising edges of the five line taps ("taps"), and the rising and falling
    edges of every lane tap ("lane_rise", "lane_fall", [lane][phase]). The error and the spacing
    are means over the cycles, the duty is taken from the first."""
    taps = edges["taps"]
    starts = [float(s) for s in edges["cycle_starts"][cycles]]
    errors = [lock_error(taps, s, period) for s in starts]
    line_times = [traversal(taps, s, period)[:4] + [next_edge(taps[0], s + period / 2, period, "0 degree")]
                  for s in starts]
    line_spacing = np.array([spacing_errors(t, period) for t in line_times]).mean(axis=0)
    lane_spacing = {lane: np.array([spacing_errors(lane_traversal(taps, edges["lane_rise"][lane], s, period),
                                                   period) for s in starts]).mean(axis=0)
                    for lane in LANES}
    duty = {}
    for lane in LANES:
        times = lane_traversal(taps, edges["lane_rise"][lane], starts[0], period)
        for k, (phase, rise) in enumerate(zip(PHASES, times[:4])):
            duty[(lane, phase)] = duty_error_pct(rise, edges["lane_fall"][lane][k], edges["lane_rise"][lane][k],
                                                 period)
    return dict(error=float(np.mean(errors)), line_spacing=[float(v) for v in line_spacing],
                lane_spacing={lane: [float(v) for v in values] for lane, values in lane_spacing.items()},
                spacing=[float(v) for v in lane_spacing[FAR_LANE]], duty=duty)


def find_edges(waves, period, count):
    """Rising tap edges, lane edges and the 0 degree edge of each reference cycle."""
    need = ["time"] + saved_nodes()
    missing = [name for name in need if name not in waves]
    if missing:
        raise BenchError(f"waveforms lack {', '.join(missing[:5])}")
    time_s = np.asarray(waves["time"], dtype=float)
    vline = segtable.mean_over(time_s, np.asarray(waves["v(xtop.vline)"]), LAUNCH_NS * 1e-9, time_s[-1])
    lane_level = lane_threshold(waves)
    taps = [rising_edges(time_s, waves[f"v({node})"], vline / 2) for node in TAP_NODES]
    lane_rise = [[rising_edges(time_s, waves[f"v(l{lane}c{phase})"], lane_level) for phase in PHASES]
                 for lane in LANES]
    lane_fall = [[falling_edges(time_s, waves[f"v(l{lane}c{phase})"], lane_level) for phase in PHASES]
                 for lane in LANES]
    starts = []
    for cycle in range(count):
        source = source_edge(cycle, period)
        starts.append(next_edge(taps[0], source, period / 2, "0 degree"))
    return dict(taps=taps, lane_rise=lane_rise, lane_fall=lane_fall, cycle_starts=np.array(starts),
                vline=vline, time=time_s)


def lane_threshold(waves):
    """Half the lane taps' swing: they run from vdd."""
    top = max(float(np.max(waves[f"v({node})"])) for node in LANE_NODES)
    bottom = min(float(np.min(waves[f"v({node})"])) for node in LANE_NODES)
    if not top - bottom > 0.5:
        raise BenchError(f"lane taps swing only {top - bottom:.3f} V")
    return (top + bottom) / 2


def check_registers(waves, edges, coarse, codes, cycles, period):
    """Every segment's register holds its code, settled, when each judged edge enters the segment.

    Segment 3 loads on the 360 degree edge, which comes with the 0 degree edge of the first judged
    cycle, so each register is read at its own segment's input edge."""
    time_s = edges["time"]
    vline = edges["vline"]
    for code, judged in zip(codes, cycles):
        arrivals = [traversal(edges["taps"], float(edges["cycle_starts"][c]), period) for c in judged]
        for segment, fine in enumerate(deal(code)):
            bits = [np.asarray(waves[f"v({node})"]) for node in register_nodes(segment)]
            moments = [times[segment] for times in arrivals]
            segtable.check_codes(time_s, bits, vline, moments, [(coarse, fine)] * len(moments))


def measure(waves, coarse, codes, period):
    """Figures of every code of the sweep, the chosen code and its figures."""
    cycles = judged_cycles(codes)
    edges = find_edges(waves, period, cycle_count(codes))
    check_registers(waves, edges, coarse, codes, cycles, period)
    per_code = [code_figures(edges, judged, period) for judged in cycles]
    best = choose_code([found["error"] for found in per_code])
    time_s = edges["time"]
    vline = np.asarray(waves["v(xtop.vline)"])
    first, last = edges["cycle_starts"][WARMUP], edges["cycle_starts"][-1]
    drift = (segtable.mean_over(time_s, vline, last, last + period)
             - segtable.mean_over(time_s, vline, first, first + period))
    load = -segtable.mean_over(time_s, np.asarray(waves["i(vvddl)"]), first, last + period)
    return dict(per_code=per_code, best=best, vline=edges["vline"], drift=drift, load=load)


def run(settings, folder, coarse, codes, offset_code, period=PERIOD_NS * 1e-9, trtol=TRTOL, keep=False):
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "quad.sp"
    deck.write_text(build_deck(settings, folder, coarse, codes, period, offset_code, trtol))
    raw = folder / "quad.raw"
    raw.unlink(missing_ok=True)
    started = time.time()
    log = yqsbench.run_ngspice(deck, folder, heavy=True)
    wall = time.time() - started
    waves = plumbing.read_raw(raw)
    found = measure(waves, coarse, codes, period)
    if not keep:
        raw.unlink()
    found.update(segtable.run_cost(log), wall_s=wall)
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", choices=sorted(yqsbench.CORNERS))
    parser.add_argument("--start", type=int, nargs=2, metavar=("COARSE", "COUNT"),
                        help="sweep centre: shared coarse code and total fine count")
    parser.add_argument("--updates", type=int, help="updates either side of the centre")
    parser.add_argument("--trtol", type=float, default=TRTOL)
    parser.add_argument("--folder")
    parser.add_argument("--keep-waves", action="store_true", help="keep the run's raw file")
    args = parser.parse_args(argv)

    settings = yqsbench.corner(args.corner)
    coarse, centre = args.start if args.start else START[settings["process"]]
    codes = sweep_counts(centre, args.updates or SWEEP_UPDATES[settings["process"]])
    folder = Path(args.folder).resolve() if args.folder else yqsbench.workdir(f"quad_{settings['name']}")
    began = time.time()
    found = run(settings, folder, coarse, codes, OFFSET_CODE[settings["process"]], trtol=args.trtol,
                keep=args.keep_waves)

    for code, figures in zip(codes, found["per_code"]):
        print(f"code {coarse} {code} (fine {' '.join(map(str, deal(code)))}): 360 degree error "
              f"{figures['error'] * 1e12:+.2f} ps, far lane spacing "
              + " ".join(f"{v * 1e12:+.2f}" for v in figures["spacing"]) + " ps")
    chosen = found["per_code"][found["best"]]
    code = codes[found["best"]]
    print(f"chosen code: coarse {coarse}, total fine count {code}, segment fine codes "
          f"{' '.join(map(str, deal(code)))}")
    print(f"360 degree error at the chosen code: {chosen['error'] * 1e12:+.2f} ps")
    for name, value in zip(("0->90", "90->180", "180->270", "270->360"), chosen["spacing"]):
        print(f"far lane interval {name}: {(PERIOD_NS * 1e-9 / 4 + value) * 1e12:.2f} ps, "
              f"error {value * 1e12:+.2f} ps")
    print("line tap intervals against a quarter period at the chosen code: "
          + " ".join(f"{v * 1e12:+.2f}" for v in chosen["line_spacing"]) + " ps")
    for lane in LANES:
        print(f"lane {lane} intervals against a quarter period: "
              + " ".join(f"{v * 1e12:+.2f}" for v in chosen["lane_spacing"][lane]) + " ps")
    for lane in LANES:
        print(f"lane {lane} duty error " + " ".join(
            f"{phase}:{chosen['duty'][(lane, phase)]:+.2f}" for phase in PHASES) + " %")
    print(f"vline {found['vline']:.4f} V, drift {found['drift'] * 1e3:+.2f} mV over the sweep, "
          f"line supply draw {found['load'] * 1e3:.3f} mA")
    print(f"cost {found['analysis_s']:.0f} s analysis, {found['points']:.0f} time points, "
          f"{found['wall_s']:.0f} s for ngspice and its wait for a slot, {time.time() - began:.0f} s bench")

    yqsbench.emit("spacing_error_ps", worst(chosen["spacing"]) * 1e12)
    yqsbench.emit("duty_error_pct", worst(chosen["duty"].values()))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, OSError) as error:
        print(f"quad bench failed: {error}", file=sys.stderr)
        sys.exit(1)
