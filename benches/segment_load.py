#!/usr/bin/env python3
"""Segment code loading: window at every phase, one-step coarse changes and power-up recovery."""

import argparse
import re
import resource
import sys
import time as clock
from collections import namedtuple
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import yqsbench  # noqa: E402
from segtable import COARSE_TOP  # noqa: E402

PERIOD = 2e-9
PHASES = 16
SPACING = 3 * PERIOD
FIRST_WINDOW = 8e-9
CHUNKS = 3
JOBS = 3
RESET_AT = 17e-9
RESET_WIDTH = 3e-9
STARTUP_WINDOW = 30e-9
# taps 3 and 6 both selected, one in each group
STARTUP_BITS = (1, 1, 1, 0, 0, 1, 0) + (0,) * 6
BITS = [f"th{j}" for j in range(1, COARSE_TOP + 1)] + [f"f{j}" for j in range(6)]
INPUTS = [f"dth{j}" for j in range(1, COARSE_TOP + 1)] + [f"df{j}" for j in range(6)]
# one-step coarse cases: from the lowest code, across the groups (3 to 4) and to the top code
STEP_COARSE = (0, 3, COARSE_TOP - 1)
# The first window after the power-up reset moves the coarse code by one, as the logic's first
# update can. A load of (3, 31) straight from the reset code stepped three taps at once, which the
# logic never does, and with the chain stopped past tap 0 it cut a pulse from the output.
AFTER_RESET = (1,) + (0,) * (COARSE_TOP - 1) + tuple((31 >> b) & 1 for b in range(6))


class LoadError(yqsbench.BenchError):
    pass


# codes

def code_bits(coarse, fine):
    """Register bits (th1..th7, f0..f5) for a coarse and a fine code."""
    if not 0 <= coarse <= COARSE_TOP or not 0 <= fine <= 63:
        raise LoadError(f"code out of range: {coarse}, {fine}")
    return tuple([int(coarse >= j) for j in range(1, COARSE_TOP + 1)] + [(fine >> b) & 1 for b in range(6)])


def decode(bits):
    """(coarse, fine) of a bit tuple; coarse is None when the thermometer is not one."""
    therm, fine_bits = list(bits[:COARSE_TOP]), bits[COARSE_TOP:]
    ones = sum(therm)
    coarse = ones if therm == [1] * ones + [0] * (COARSE_TOP - ones) else None
    return coarse, sum(b << k for k, b in enumerate(fine_bits))


def read_bits(state_columns, vline):
    """Register bits per sample from the slave nodes (sb holds the bit inverted)."""
    state = np.asarray(state_columns, dtype=float)
    if state.ndim != 2 or state.shape[0] != len(BITS):
        raise LoadError("expected one slave node per register bit")
    return (state < vline / 2).astype(int)


# edges

def level_edges(time, volts, vline):
    """Completed transitions through 30 % and 70 % of vline, and runts.

    A runt is a swing past the half level that turns back before it reaches the far threshold.
    Returns (edges, runts): edges as (time at half level, +1 rise or -1 fall), runts as times."""
    time = np.asarray(time, dtype=float)
    volts = np.asarray(volts, dtype=float)
    if time.ndim != 1 or time.shape != volts.shape or time.size < 2 or not np.all(np.isfinite(volts)):
        raise LoadError("waveform must be two equal finite one-dimensional arrays")
    low, mid, high = 0.3 * vline, 0.5 * vline, 0.7 * vline
    level = 1 if volts[0] > mid else 0
    edges, runts = [], []
    crossed = None
    for k in range(1, time.size):
        v0, v1 = volts[k - 1], volts[k]
        if (v0 - mid) * (v1 - mid) < 0 or (v1 == mid and v0 != mid):
            crossed = time[k - 1] + (mid - v0) * (time[k] - time[k - 1]) / (v1 - v0)
        if level == 0 and v1 >= high:
            edges.append((crossed if crossed is not None else time[k], 1))
            level, crossed = 1, None
        elif level == 1 and v1 <= low:
            edges.append((crossed if crossed is not None else time[k], -1))
            level, crossed = 0, None
        elif crossed is not None and ((level == 0 and v1 <= low) or (level == 1 and v1 >= high)):
            runts.append(crossed)
            crossed = None
    return edges, runts


def edge_errors(time, vin, vout, vline, start, stop):
    """Errors of the output's edges against the input's between start and stop.

    Every input rise must be followed by exactly one output rise before the next input rise,
    and the same for falls. The first sample must be a quiet state where the output sits at the
    input's level; edges alone can't tell a non-inverting output from an inverted one half a
    period late. Returns sorted (time, text) pairs."""
    time = np.asarray(time, dtype=float)
    if time.size < 2 or np.shape(vin) != time.shape or np.shape(vout) != time.shape:
        raise LoadError("waveforms must match the time axis")
    polarity_error = (time[0], "output level opposite to the input")
    polarity = [] if (vin[0] > vline / 2) == (vout[0] > vline / 2) else [polarity_error]
    # match over the whole run, so an edge in flight at start is paired, then keep the span
    inside = time <= stop
    if np.count_nonzero(inside & (time >= start)) < 2:
        raise LoadError("no samples in the checked span")
    t, a, b = time[inside], np.asarray(vin)[inside], np.asarray(vout)[inside]
    in_edges, in_runts = level_edges(t, a, vline)
    out_edges, out_runts = level_edges(t, b, vline)
    errors = polarity + [(x, "input runt") for x in in_runts] + [(x, "output runt") for x in out_runts]
    events = sorted([(x, 0, s) for x, s in in_edges] + [(x, 1, s) for x, s in out_edges])
    pending = {1: None, -1: None}
    for x, source, sign in events:
        name = "rise" if sign > 0 else "fall"
        if source == 0:
            if pending[sign] is not None:
                errors.append((pending[sign], f"missing output {name}"))
            pending[sign] = x
        elif pending[sign] is None:
            errors.append((x, f"extra output {name}"))
        else:
            pending[sign] = None
    for sign, x in pending.items():
        # an input edge in the last period may still be in flight
        if x is not None and x < t[-1] - PERIOD:
            errors.append((x, f"missing output {'rise' if sign > 0 else 'fall'}"))
    return sorted(e for e in errors if e[0] >= start or e is polarity_error)


# waveforms

def load_waves(path, count):
    """ngspice wrdata of `count` vectors: time and one array per vector."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise LoadError(f"cannot read {path}: {error}") from error
    if data.shape[1] != 2 * count or data.shape[0] < 2:
        raise LoadError(f"{path}: expected {2 * count} columns, got shape {data.shape}")
    if not np.all(np.isfinite(data)):
        raise LoadError(f"{path}: non-finite samples")
    time = data[:, 0]
    for k in range(1, count):
        if not np.allclose(data[:, 2 * k], time, rtol=1e-9, atol=0):
            raise LoadError(f"{path}: column {2 * k} is not the time axis")
    return time, [data[:, 2 * k + 1] for k in range(count)]


def check_windows(time, bits, windows, start):
    """Failures of the register against the windows [(open, close, old, new)] after start.

    The code must read `old` just before a window opens and `new` one and a half periods after
    it closes, and may change only between the opening and one period after the close."""
    failures = []
    for index, (opened, closed, old, new) in enumerate(windows):
        for when, expected, label in ((opened - 20e-12, old, "before"), (closed + 0.75 * PERIOD, new, "after")):
            k = min(np.searchsorted(time, when), time.size - 1)
            seen = tuple(int(x) for x in bits[:, k])
            if seen != tuple(expected):
                failures.append((index, f"{label} window: read {decode(seen)}, expected {decode(expected)}"))
    changed = np.nonzero(np.any(bits[:, 1:] != bits[:, :-1], axis=0))[0] + 1
    for k in changed:
        moment = time[k]
        if moment < start:
            continue
        if not any(opened <= moment <= closed + PERIOD / 2 for opened, closed, _, _ in windows):
            failures.append((-1, f"register changed outside every window at {moment * 1e9:.3f} ns"))
    return failures


# cases

Case = namedtuple("Case", "section step phase code counted")


def all_cases(phases):
    """Phase cases (fine 31 -> 32 with coarse 3 -> 4 and back), then one-step coarse cases.

    Each step section starts with an uncounted setup load of its lower code. The first run's reset
    leaves code 0 and its first window loads AFTER_RESET, one coarse step up, as the logic's first
    update can; two uncounted loads then walk up to the phase cases' lower code a step at a time."""
    low, high = code_bits(3, 31), code_bits(4, 32)
    cases = [Case((c, 31), "setup", 0, code_bits(c, 31), False) for c in (2, 3)]
    cases += [Case("phase", p, p, high if p % 2 == 0 else low, True) for p in range(phases)]
    for coarse in STEP_COARSE:
        for fine in (0, 63):
            lower, upper = code_bits(coarse, fine), code_bits(coarse + 1, fine)
            section = (coarse, fine)
            cases.append(Case(section, "setup", 0, lower, False))
            for p in range(phases):
                cases += [Case(section, "up", p, upper, True), Case(section, "down", p, lower, True)]
    return cases


def split(cases, parts, head=0):
    """Contiguous runs of cases, nearly equal once the first carries `head` extra frames."""
    if parts < 1 or not cases:
        raise LoadError("nothing to split")
    total = len(cases) + head
    bounds = [0] + [min(max(round(total * k / parts) - head, 0), len(cases)) for k in range(1, parts)]
    bounds.append(len(cases))
    return [cases[a:b] for a, b in zip(bounds, bounds[1:]) if b > a]


def case_text(case):
    if case.section == "phase":
        return f"load_phase case {case.step + 1}"
    coarse, fine = case.section
    if case.step == "setup":
        return f"coarse_step c={coarse} fine={fine} setup"
    return f"coarse_step c={coarse} fine={fine} {case.step} phase {case.phase}"


# deck

def register_line(segment_text):
    for line in segment_text.splitlines():
        fields = line.split()
        if fields and fields[0][0] in "xX" and fields[-1] == "seg_register":
            return fields
    raise LoadError("segment holds no seg_register instance")


def register_instance(segment_text):
    """Instance name of seg_register inside the segment subcircuit."""
    return register_line(segment_text)[0].lower()


def register_outputs(segment_text):
    """Segment nets on the register's th1..th7, f0..f5 outputs."""
    fields = register_line(segment_text)
    # ports: clk win rst_n, 13 inputs, 13 outputs, vdd vss
    if len(fields) != 1 + 3 + 2 * len(BITS) + 2 + 1:
        raise LoadError(f"seg_register instance has {len(fields) - 2} ports")
    return [net.lower() for net in fields[4 + len(BITS):4 + 2 * len(BITS)]]


def startup_ic(instance, outputs, bits, vdd):
    """.ic lines presetting the register to `bits`, with the clock gate's latch closed."""
    if len(outputs) != len(BITS) or len(bits) != len(BITS):
        raise LoadError("one output net and one bit per register bit")
    nodes = []
    for name, net, bit in zip(BITS, outputs, bits):
        high, low = (vdd, 0.0) if bit else (0.0, vdd)
        base = f"xseg.{instance}.xb_{name}"
        nodes += [(f"{base}.m", high), (f"{base}.mb", low), (f"{base}.sb", low), (f"xseg.{net}", high)]
    nodes.append((f"xseg.{instance}.xgate.l", 0.0))
    return "\n".join(f".ic v({node})={volts:.3f}" for node, volts in nodes)


def pwl(points, high, edge=60e-12):
    """PWL text for a level sequence [(time, 0 or 1)] with the given edge time."""
    out = [(0.0, points[0][1])]
    for moment, level in points[1:]:
        out += [(moment, out[-1][1]), (moment + edge, level)]
    tokens = [f"{t * 1e9:.4f}n {high if v else 0}" for t, v in out]
    return "pwl(\n" + "\n".join("+ " + " ".join(tokens[i:i + 8]) for i in range(0, len(tokens), 8)) + "\n+ )"


def schedule(initial, frames, phases, first=FIRST_WINDOW):
    """Window times and code history: a first window loading `initial`, then one frame per
    (phase, code), each window opening at its phase within its frame."""
    windows = [(first, first + 2 * PERIOD, code_bits(0, 0), initial)]
    changes = [(first - 7e-9, initial)]
    previous, start, last_phase = initial, first + 1e-9, 0
    for phase, code in frames:
        # a frame whose phase is earlier than the last one's starts a period later, so
        # windows stay at least a frame apart
        start += SPACING + (PERIOD if phase < last_phase else 0)
        opened = start + phase * PERIOD / phases
        changes.append((windows[-1][1] + PERIOD / 2, code))
        windows.append((opened, opened + 2 * PERIOD, previous, code))
        previous, last_phase = code, phase
    return windows, changes


def deck(settings, files, windows, changes, instance, waves, startup=None):
    header, cells = files
    vdd = settings["vdd"]
    vline = vdd - 0.03
    stop = windows[-1][1] + 2 * PERIOD
    lines = [f"segment load bench, {settings['name']}",
             f".include {header}", f".include {cells}", yqsbench.parents(["segment"]), "",
             "* logic-side buffer on vdd (2x min, a kit buffer's drive)",
             ".subckt bench_buffer in out vdd vss",
             "xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26",
             "xn out in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42",
             ".ends bench_buffer", "",
             f"vdd vdd 0 {vdd}", f"vline vline 0 {vline:.3f}", "",
             "* reference through 100 ohm into an output stage, as the 0 deg tap",
             f"vref refx 0 pulse(0 {vline:.3f} 1n 50p 50p {PERIOD / 2 - 50e-12:.4g} {PERIOD:.4g})",
             "rref refx refs 100", "xdrive refs in vline 0 out_stage",
             "* wire estimate: the input's 10 fF tap wire", "cin in 0 10f", "",
             "xseg in out " + " ".join(INPUTS) + " win rst_n vdd vline 0 segment", "",
             "* tap load: the next segment's pair and mux input, a spine repeater, 10 fF of wire",
             "xnext out next vline vline 0 delay_pair", "cnext next 0 5f",
             "xmux out " + " ".join(["0"] * 2 * COARSE_TOP) + " muxout vline 0 tap_mux",
             "cmux muxout 0 5f", "cout out 0 10f"]
    if ".subckt spine_rep" in Path(cells).read_text().lower():
        lines += ["xrep out repout reptap vdd 0 spine_rep", "crepout repout 0 32f", "creptap reptap 0 20f"]
    lines += ["", "* reset, window and codes from the logic side (inverted at the source)"]
    if startup is None:
        reset = [(0, 1), (3e-9, 0)]
    else:
        # powered up with rst_n high, then a reset pulse while the reference runs
        reset = [(0, 0), (RESET_AT, 1), (RESET_AT + RESET_WIDTH, 0)]
    lines += [f"vrst rstx 0 {pwl(reset, vdd)}", "rrst rstx rsts 100",
              "xrst rsts rst_n vdd 0 bench_buffer"]
    win = [(0, 1)]
    for opened, closed, _, _ in windows:
        win += [(opened, 0), (closed, 1)]
    lines += [f"vwin winx 0 {pwl(win, vdd)}", "rwin winx wins 100", "xwin wins win vdd 0 bench_buffer"]
    for k, name in enumerate(INPUTS):
        history = [(0, 1)] + [(moment, 1 - code[k]) for moment, code in changes]
        lines += [f"v{name} {name}x 0 {pwl(history, vdd)}", f"r{name} {name}x {name}s 100",
                  f"x{name} {name}s {name} vdd 0 bench_buffer"]
    if startup is not None:
        lines += ["", "* register powered up with two thermometer boundaries", startup]
    probes = ["v(in)", "v(out)", "v(win)"] + [f"v(xseg.{instance}.xb_{b}.sb)" for b in BITS]
    lines += ["", ".control", "set num_threads=1", f"tran 40p {stop:.4g}",
              f"wrdata {waves.name} " + " ".join(probes), ".endc", ".end"]
    return "\n".join(lines) + "\n", vline, len(probes)


# checks

def case_of(moment, windows):
    """Index of the window case whose span holds the moment."""
    index = 0
    for k, (opened, _, _, _) in enumerate(windows[1:], start=1):
        if moment >= opened - PERIOD / 2:
            index = k
    return index


def quiet_start(after):
    """A moment just before a reference rise, not before `after`, where input and output rest low."""
    count = np.ceil((after + 0.1e-9 - 1e-9) / PERIOD)
    return 1e-9 + count * PERIOD - 0.1e-9


def startup_facts(time, vin, vout, vline, stop):
    """Input edges, output edges and output runts from 2 ns to `stop`."""
    span = (time >= 2e-9) & (time <= stop)
    if np.count_nonzero(span) < 2:
        raise LoadError("no samples before the reset")
    in_edges, _ = level_edges(time[span], vin[span], vline)
    out_edges, out_runts = level_edges(time[span], vout[span], vline)
    return len(in_edges), len(out_edges), len(out_runts)


def recovery_failures(time, vin, vout, bits, vline, boundary, release):
    """Power-up recovery failures as (time, text), and the edge errors from `boundary` on.

    The register must read code 0 as the reset pulse ends, and the output must follow the input
    edge for edge from the next quiet moment."""
    failures = []
    k = min(np.searchsorted(time, release - 20e-12), time.size - 1)
    seen = tuple(int(x) for x in bits[:, k])
    if seen != code_bits(0, 0):
        failures.append((time[k], f"register reads {decode(seen)} at the end of the reset"))
    quiet = quiet_start(release)
    keep = time >= quiet
    errors = edge_errors(time[keep], vin[keep], vout[keep], vline, quiet, time[-1])
    failures += [e for e in errors if e[0] < boundary]
    return failures, [e for e in errors if e[0] >= boundary]


def change_time(text):
    match = re.search(r"at ([-+0-9.eE]+) ns", text)
    if not match:
        raise LoadError(f"no time in {text!r}")
    return float(match.group(1)) * 1e-9


# runs

def prepare(settings, files, folder, label, initial, cases, phases, instance, startup=None):
    first = FIRST_WINDOW if startup is None else STARTUP_WINDOW
    windows, changes = schedule(initial, [(c.phase, c.code) for c in cases], phases, first)
    waves = Path(folder) / f"{label}.txt"
    if waves.exists():
        waves.unlink()
    text, vline, count = deck(settings, files, windows, changes, instance, waves, startup)
    path = Path(folder) / f"{label}.sp"
    path.write_text(text)
    return dict(label=label, path=path, waves=waves, windows=windows, cases=cases,
                vline=vline, count=count, startup=startup is not None)


def evaluate(run):
    """Load failures as (case, text) and edge errors as (case, time, text), case 1 based,
    and the power-up results of the first run."""
    windows, vline = run["windows"], run["vline"]
    time, columns = load_waves(run["waves"], run["count"])
    vin, vout = columns[0], columns[1]
    bits = read_bits(columns[3:], vline)
    boundary = windows[1][0] - PERIOD / 2
    result = dict(load=[], edges=[], startup=None)
    if run["startup"]:
        release = RESET_AT + RESET_WIDTH
        facts = startup_facts(time, vin, vout, vline, RESET_AT)
        k = min(np.searchsorted(time, RESET_AT - 20e-12), time.size - 1)
        held = decode(tuple(int(x) for x in bits[:, k]))
        pulse = (time >= RESET_AT) & (time <= release)
        during = len(level_edges(time[pulse], vout[pulse], vline)[0])
        failures, edges = recovery_failures(time, vin, vout, bits, vline, boundary, release)
        # the first window loads the code after the reset
        for index, text in check_windows(time, bits, windows, release):
            moment = change_time(text) if index < 0 else None
            if index == 0 or (index < 0 and moment < boundary):
                failures.append((windows[0][0] if moment is None else moment, text))
            else:
                result["load"].append((index if index > 0 else case_of(moment, windows), text))
        result["startup"] = dict(facts=facts, held=held, during=during, failures=sorted(failures))
    else:
        edges = edge_errors(time, vin, vout, vline, boundary, time[-1])
        for index, text in check_windows(time, bits, windows[1:], windows[0][1] + PERIOD):
            result["load"].append((index + 1 if index >= 0 else case_of(change_time(text), windows), text))
    result["edges"] = [(case_of(moment, windows), moment, text) for moment, text in edges]
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", choices=sorted(yqsbench.CORNERS), default=None)
    parser.add_argument("--folder", default=None, help="run folder (default: the bench work folder)")
    parser.add_argument("--phases", type=int, default=PHASES)
    parser.add_argument("--jobs", type=int, default=JOBS, help=f"ngspice processes at once, 1 to {JOBS}")
    args = parser.parse_args(argv)
    if not 1 <= args.jobs <= JOBS or args.phases < 1:
        raise LoadError("--jobs must be 1 to 3 and --phases at least 1")
    settings = yqsbench.corner(args.corner)
    folder = Path(args.folder).resolve() if args.folder else yqsbench.workdir(f"segment_load_{settings['name']}")
    folder.mkdir(parents=True, exist_ok=True)
    files = (yqsbench.header(folder, settings), yqsbench.netlist(folder))
    segment = yqsbench.ROOT / "ip" / "segment.spice"
    source = segment.read_text() if segment.exists() else Path(files[1]).read_text()
    match = re.search(r"^\.subckt\s+segment\b.*?^\.ends", source, re.M | re.S | re.I)
    if not match:
        raise LoadError("no segment subcircuit")
    instance = register_instance(match.group(0))
    outputs = register_outputs(match.group(0))
    began = clock.time()

    # every case in a few long transients, the first one after a power-up with two boundaries
    cases = all_cases(args.phases)
    parts = split(cases, CHUNKS, head=round((STARTUP_WINDOW - FIRST_WINDOW) / SPACING))
    startup = startup_ic(instance, outputs, STARTUP_BITS, settings["vdd"])
    runs, initial = [], AFTER_RESET
    for number, part in enumerate(parts, start=1):
        runs.append(prepare(settings, files, folder, f"part{number}", initial, part, args.phases,
                            instance, startup if number == 1 else None))
        initial = part[-1].code
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        list(pool.map(lambda run: yqsbench.run_ngspice(run["path"], folder), runs))

    phase_bad, step_errors, step_load = set(), 0, 0
    startup_failures = None
    for run in runs:
        result = evaluate(run)
        cases = run["cases"]
        if result["startup"] is not None:
            found = result["startup"]
            inputs, outputs_seen, runts = found["facts"]
            print(f"startup: code {found['held']} before the reset, {outputs_seen} output edges and "
                  f"{runts} output runts for {inputs} input edges with rst_n high, "
                  f"{found['during']} output edges during the reset")
            for moment, text in found["failures"]:
                print(f"startup_recovery: {text} at {moment * 1e9:.3f} ns")
            yqsbench.emit("startup_input_edges", inputs)
            yqsbench.emit("startup_output_edges", outputs_seen)
            startup_failures = len(found["failures"])
        for index, text in result["load"]:
            case = cases[index - 1] if index > 0 else None
            if case is None:
                # a change between the first window and the first case
                case = cases[0]
            print(f"{case_text(case)}: {text}")
            if case.section == "phase":
                phase_bad.add(case.step)
            else:
                step_load += 1
        for index, moment, text in result["edges"]:
            case = cases[max(index, 1) - 1]
            counted = case.counted and index > 0
            note = "" if counted else " (setup load, not counted)"
            print(f"{case_text(case)}: {text} at {moment * 1e9:.3f} ns{note}")
            if not counted:
                continue
            if case.section == "phase":
                phase_bad.add(case.step)
            else:
                step_errors += 1
    if startup_failures is None:
        raise LoadError("no power-up run")

    yqsbench.emit("load_phase_failures", len(phase_bad))
    yqsbench.emit("coarse_step_edge_errors", step_errors)
    yqsbench.emit("coarse_step_load_failures", step_load)
    yqsbench.emit("startup_recovery_failures", startup_failures)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"runtime_s = {clock.time() - began:.0f}")
    print(f"ngspice_cpu_s = {usage.ru_utime + usage.ru_stime:.0f}")
    return 2 if phase_bad or step_errors or step_load or startup_failures else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (yqsbench.BenchError, OSError) as error:
        print(f"segment_load: {error}", file=sys.stderr)
        sys.exit(1)
