#!/usr/bin/env python3
"""Line bench: four segments in series, delay against coarse and fine code."""

import argparse
import csv
import sys
import time
import warnings
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import yqsbench  # noqa: E402
from yqsbench import BenchError  # noqa: E402

COARSE = range(12)
FINE_ENDS = (0, 63)
PERIOD_NS = 2.0
SUPPLY_STEP_MV = 20.0
TARGET_NS = 2.0
SEGMENTS = 4
WORKERS = 3

# reference train from rest; the second rising edge is the one measured
LAUNCH_NS = 0.2
EDGE_NS = 0.05
MEASURED_EDGE = 2
STEP_PS = 40
TAPS = [f"tap{k}" for k in range(SEGMENTS + 1)]

# The line draws no current at the operating point, so vline starts this far below vddl,
# near its loaded value at 500 MHz, rather than at vddl.
LOADED_DROP_V = 0.025

# Four codes a run, one per segment. Each run pairs coarse r with 11 - r so that every run
# has about the same line delay and so the same length.
TABLE_RUNS = [[(r, 0), (r, 63), (11 - r, 0), (11 - r, 63)] for r in range(6)]

# Codes of the two supply runs. They bracket a 0.5 ns segment (2 ns line) at every corner,
# so the supply runs need not wait for the table.
SUPPLY_CODES = [(1, 0), (3, 0), (5, 0), (7, 0)]


def crossings(time_s, volts, level, rising=True):
    """Interpolated times at which volts crosses level in the given direction."""
    time_s = np.asarray(time_s, dtype=float)
    volts = np.asarray(volts, dtype=float)
    if time_s.size < 2 or time_s.shape != volts.shape:
        raise BenchError("waveform too short or misshapen")
    above = volts > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = volts[index], volts[index + 1]
    t0, t1 = time_s[index], time_s[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def tap_delays(time_s, taps, level, edge=MEASURED_EDGE):
    """Delay from each tap to the next at the edge-th rising crossing.

    The line starts from rest with every tap low, so crossing n at one tap belongs to
    crossing n at the one before, however long the line is against the period.
    """
    times = []
    for k, volts in enumerate(taps):
        if np.asarray(volts)[0] >= level:
            raise BenchError(f"tap {k} starts high")
        rising = crossings(time_s, volts, level)
        if len(rising) < edge:
            raise BenchError(f"tap {k} has {len(rising)} rising edges, {edge} needed")
        times.append(rising[edge - 1])
    delays = np.diff(times)
    if (delays <= 0).any():
        raise BenchError(f"an output edge leads its input edge: {delays}")
    return [float(d) for d in delays]


def read_waves(path, columns):
    """wrdata output: pairs of (time, value) columns; returns time and the values."""
    path = Path(path)
    if not path.exists():
        raise BenchError(f"no waveform file {path}")
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore")
            data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise BenchError(f"garbled waveform file {path}") from error
    if data.shape[0] < 2 or data.shape[1] != 2 * columns or not np.isfinite(data).all():
        raise BenchError(f"waveform file {path} has shape {data.shape}")
    return data[:, 0], [data[:, 2 * k + 1] for k in range(columns)]


def mean_over(time_s, volts, start, stop):
    window = (time_s >= start) & (time_s <= stop)
    if window.sum() < 10:
        raise BenchError(f"too few points between {start:.3g} and {stop:.3g} s")
    return np.trapezoid(volts[window], time_s[window]) / np.ptp(time_s[window])


def measure_run(path, launch_s, period_s=PERIOD_NS * 1e-9):
    """Segment delays, line delay and vline of one run's waveform file.

    Thresholds sit at half the mean vline from the measured edge's launch to the end.
    """
    time_s, columns = read_waves(path, len(TAPS) + 1)
    taps, v_line = columns[:-1], columns[-1]
    end = time_s[-1]
    if end < launch_s + period_s:
        raise BenchError(f"{path} ends at {end:.3g} s, before the measured span")
    line_mean = mean_over(time_s, v_line, launch_s, end)
    segments = tap_delays(time_s, taps, line_mean / 2)
    drift = (mean_over(time_s, v_line, launch_s, launch_s + period_s)
             - mean_over(time_s, v_line, end - period_s, end))
    return dict(segments=segments, line=sum(segments), vline=line_mean, drift=drift,
                span=end - launch_s - period_s)


# figures from a code table {(coarse, fine): delay}

def coarse_step(table, c):
    return table[(c + 1, 0)] - table[(c, 0)]


def fine_range(table, c):
    return table[(c, 63)] - table[(c, 0)]


def fine_per_coarse(table):
    ratios = []
    for c in range(11):
        step = coarse_step(table, c)
        if step <= 0:
            raise BenchError(f"coarse step {c} to {c + 1} is not positive")
        ratios.append(fine_range(table, c) / step)
    return min(ratios)


def band_overlap_pct(table):
    overlaps = []
    for c in range(11):
        span = fine_range(table, c)
        if span <= 0:
            raise BenchError(f"fine range at coarse {c} is not positive")
        overlaps.append(100.0 * (table[(c, 63)] - table[(c + 1, 0)]) / span)
    return min(overlaps)


def nearest_code(table, target):
    return min(table, key=lambda code: abs(table[code] - target))


def write_table(path, table):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["coarse", "fine", "delay_ns"])
        for (c, f), delay in sorted(table.items()):
            writer.writerow([c, f, f"{delay * 1e9:.5f}"])


def read_table(path):
    """A saved code table; missing codes or garbled rows are errors."""
    path = Path(path)
    if not path.exists():
        raise BenchError(f"no table {path}")
    table = {}
    with open(path, newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows or rows[0] != ["coarse", "fine", "delay_ns"]:
        raise BenchError(f"table {path} lacks its header")
    for row in rows[1:]:
        try:
            c, f, delay = int(row[0]), int(row[1]), float(row[2])
        except (ValueError, IndexError) as error:
            raise BenchError(f"garbled table row {row}") from error
        table[(c, f)] = delay * 1e-9
    missing = [(c, f) for c in COARSE for f in FINE_ENDS if (c, f) not in table]
    if missing:
        raise BenchError(f"table {path} lacks codes {missing}")
    return table


# deck

def tap_load(node, name, dummy_register, dummy_segment):
    """Load every tap carries besides its own segment: spine_rep, wire, dummies it lacks."""
    lines = [f"* {name} tap load"]
    lines.append(f"Xrep_{name} {node} rep_{name} reptap_{name} vdd vss spine_rep")
    lines.append(f"Cwire_{name} {node} vss 10f")
    if dummy_register:
        zeros = " ".join(["vss"] * 17)
        outputs = " ".join(f"dq_{name}_{k}" for k in range(17))
        lines.append(f"Xdreg_{name} {node} vss vline {zeros} {outputs} vline vss seg_register")
    if dummy_segment:
        lines.append(f"Xdpair_{name} {node} dpair_{name} vline vss delay_pair")
        lines.append(f"Xdmux_{name} {node} {' '.join(['vss'] * 11)} {' '.join(['vline'] * 11)} "
                     f"dmux_{name} vline vss tap_mux")
        lines.append(f"Cdwire_{name} {node} vss 2.0f")
    return lines


def code_bits(coarse, fine):
    bits = {f"th{j}": int(coarse >= j) for j in range(1, 12)}
    bits.update({f"f{b}": (fine >> b) & 1 for b in range(6)})
    return bits


def register_start(segment, coarse, fine, vline):
    """Clamps that start a segment's code register at its code.

    The window stays low, so the register never clocks and keeps this state. Only the slave
    node sb is set. The output follows sb, and the transparent master follows its data pin,
    which carries the same code.
    """
    base = f"xseg{segment}.xreg"
    return yqsbench.start_clamps(
        [(f"{base}.xb_{name}.sb", 0.0 if bit else vline) for name, bit in code_bits(coarse, fine).items()],
        tag=f"seg{segment}_")


def build_deck(settings, folder, codes, vddl, stop_ns):
    """Deck of the four-segment line, segment k held at codes[k]."""
    folder = Path(folder)
    head = yqsbench.header(folder, settings)
    cells = yqsbench.netlist(folder)
    high = settings["vdd"]
    vline = vddl - LOADED_DROP_V
    lines = ["* yucquadspine line bench", f".include {head}", f".include {cells}",
             yqsbench.parents(["segment"]), ""]

    lines += ["* supplies", f"Vddl vddl 0 {vddl:.4f}", f"Vdd vdd 0 {high:.4f}",
              "Vss vss 0 0", "Xbias vdd vddl vline vref vss ref_ok vss bias_ref", ""]

    lines += ["* reference through 100 ohm into the 0 deg out_stage",
              f"Vref src 0 pulse(0 {high:.4f} {LAUNCH_NS}n {EDGE_NS}n {EDGE_NS}n "
              f"{PERIOD_NS / 2 - EDGE_NS:.4f}n {PERIOD_NS}n)",
              "Rsrc src drv 100",
              "Xstage0 drv tap0 vline vss out_stage", ""]

    lines.append("* segments, window closed, reset released")
    for k, (coarse, fine) in enumerate(codes):
        pins = " ".join("vline" if bit else "vss" for bit in code_bits(coarse, fine).values())
        lines.append(f"Xseg{k} {TAPS[k]} {TAPS[k + 1]} {pins} vss vdd vline vss segment")
    lines.append("")
    lines += tap_load("tap0", "t0", dummy_register=True, dummy_segment=False)
    for k in range(1, SEGMENTS):
        lines += tap_load(TAPS[k], f"t{k}", dummy_register=False, dummy_segment=False)
    lines += tap_load(TAPS[-1], f"t{SEGMENTS}", dummy_register=False, dummy_segment=True)
    lines.append("")

    lines.append("* codes and the loaded line supply")
    for k, (coarse, fine) in enumerate(codes):
        lines += register_start(k, coarse, fine, vline)
    lines.append(f".ic v(vline)={vline:.4f}")
    lines.append("")

    saved = " ".join(f"v({node})" for node in TAPS + ["vline"])
    # trtol=1 shortens the steps on edges. At the default of 7 the crossings of equal
    # segments scattered by 5 to 40 ps; at 1 they agree within 2 ps.
    lines += [".control", "set num_threads=1", "option noinit", "option klu", "option trtol=1",
              f"save {saved}",
              f"tran {STEP_PS}p {stop_ns:.3f}n", f"wrdata waves.txt {saved}",
              "quit", ".endc", ".end", ""]
    return "\n".join(lines)


# Line-delay bounds in ns (lowest code, per coarse step, fine range), about 1.3 times the
# expected values. They set the stop times only: a run that stops early fails rather
# than reads short.
DELAY_BOUND = {"ss": (2.2, 0.55, 0.95), "tt": (1.6, 0.45, 0.85), "ff": (1.3, 0.36, 0.8)}


def segment_bound(settings, coarse, fine):
    lowest, per_step, span = DELAY_BOUND[settings["process"]]
    return (lowest + per_step * coarse + span * fine / 63) / SEGMENTS


def launch_s():
    return (LAUNCH_NS + (MEASURED_EDGE - 1) * PERIOD_NS) * 1e-9


def run_line(settings, folder, codes, vddl):
    """One transient of the line with segment k at codes[k]; see measure_run."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    stop_ns = launch_s() * 1e9 + max(sum(segment_bound(settings, c, f) for c, f in codes) + 0.3,
                                     PERIOD_NS + 0.1)
    deck = folder / "line.sp"
    deck.write_text(build_deck(settings, folder, codes, vddl, stop_ns))
    waves = folder / "waves.txt"
    waves.unlink(missing_ok=True)
    started = time.time()
    yqsbench.run_ngspice(deck, folder)
    found = measure_run(waves, launch_s())
    found["wall_s"] = time.time() - started
    return found


def submit_table(pool, settings, folder):
    return [pool.submit(run_line, settings, Path(folder) / f"table{r}", codes, settings["vdd"])
            for r, codes in enumerate(TABLE_RUNS)]


def collect_table(jobs):
    table = {}
    for codes, job in zip(TABLE_RUNS, jobs):
        table.update(zip(codes, job.result()["segments"]))
    missing = [(c, f) for c in COARSE for f in FINE_ENDS if (c, f) not in table]
    if missing:
        raise BenchError(f"table lacks codes {missing}")
    return table


def segment_table(settings, folder):
    """Delay in seconds of one segment at each (coarse, fine) of COARSE x FINE_ENDS."""
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        jobs = submit_table(pool, settings, folder)
        try:
            return collect_table(jobs)
        except BaseException:
            pool.shutdown(cancel_futures=True)
            raise


def supply_sensitivity(table, low, high):
    """Line delay change in s per V of vddl at the supply code nearest a 2 ns line.

    low and high are the supply runs' segment delays, SUPPLY_STEP_MV apart.
    """
    near = nearest_code({code: table[code] for code in SUPPLY_CODES}, TARGET_NS * 1e-9 / SEGMENTS)
    k = SUPPLY_CODES.index(near)
    return near, SEGMENTS * (low[k] - high[k]) / (SUPPLY_STEP_MV * 1e-3)


def measure_line(settings, folder):
    """Every run of the bench, at most WORKERS ngspice processes at a time, longest first."""
    folder = Path(folder)
    vdd = settings["vdd"]
    step = SUPPLY_STEP_MV / 2e3
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        try:
            longest = pool.submit(run_line, settings, folder / "line_11_63", [(11, 63)] * SEGMENTS, vdd)
            table_jobs = submit_table(pool, settings, folder / "table")
            supply = [pool.submit(run_line, settings, folder / f"supply{k}", SUPPLY_CODES, vddl)
                      for k, vddl in enumerate((vdd - step, vdd + step))]
            shortest = pool.submit(run_line, settings, folder / "line_0_0", [(0, 0)] * SEGMENTS, vdd)
            return dict(table=collect_table(table_jobs), table_runs=[job.result() for job in table_jobs],
                        ends={(0, 0): shortest.result(), (11, 63): longest.result()},
                        supply=[job.result() for job in supply])
        except BaseException:
            pool.shutdown(cancel_futures=True)
            raise


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", choices=sorted(yqsbench.CORNERS))
    parser.add_argument("--temp", type=float, help="temperature in C, outside signoff")
    parser.add_argument("--folder", help="run folder (default: signoff's, else build/bench/line)")
    args = parser.parse_args(argv)

    settings = yqsbench.corner(args.corner)
    if args.temp is not None:
        settings["temp"] = args.temp
    label = f"line_{settings['name']}_{settings['temp']:g}"
    folder = Path(args.folder).resolve() if args.folder else yqsbench.workdir(label)
    folder.mkdir(parents=True, exist_ok=True)
    started = time.time()

    found = measure_line(settings, folder)
    table = found["table"]
    write_table(folder / "segment_table.csv", table)
    for (c, f), delay in sorted(table.items()):
        print(f"segment {c} {f} {delay * 1e9:.4f}")
    for code, run in sorted(found["ends"].items()):
        print(f"line {code[0]} {code[1]} {run['line'] * 1e9:.4f} segments "
              + " ".join(f"{d * 1e9:.4f}" for d in run["segments"]))

    low, high = (run["segments"] for run in found["supply"])
    near, sensitivity = supply_sensitivity(table, low, high)
    print(f"supply_code {near[0]} {near[1]} segment {low[SUPPLY_CODES.index(near)] * 1e9:.4f} ns "
          f"at -{SUPPLY_STEP_MV / 2:g} mV, {high[SUPPLY_CODES.index(near)] * 1e9:.4f} ns "
          f"at +{SUPPLY_STEP_MV / 2:g} mV")

    # vline starts LOADED_DROP_V low and relaxes toward its loaded value with the filter's
    # time constant (about 25 ns at tt), several times the table runs' measured span, so
    # the reported drop keeps about 0.8 of the starting error. For an exponential, the mean
    # over a span S lies drift * tau / S above the steady vline, where drift is the fall of
    # vline across S; that estimate of the steady drop is printed beside the figure.
    tau = 25e-9
    runs = found["table_runs"]
    drop = sum(settings["vdd"] - run["vline"] for run in runs) / len(runs)
    steady = drop + sum(run["drift"] * tau / run["span"] for run in runs) / len(runs)
    print(f"filter drift {1e3 * sum(run['drift'] for run in runs) / len(runs):.2f} mV over "
          f"{1e9 * runs[0]['span']:.2f} ns, steady drop about {1e3 * steady:.1f} mV")

    yqsbench.emit("min_delay_ns", found["ends"][(0, 0)]["line"] * 1e9)
    yqsbench.emit("max_delay_ns", found["ends"][(11, 63)]["line"] * 1e9)
    yqsbench.emit("fine_per_coarse", fine_per_coarse(table))
    yqsbench.emit("band_overlap_pct", band_overlap_pct(table))
    yqsbench.emit("supply_sensitivity_ps_per_mv", sensitivity * 1e12 / 1e3)
    yqsbench.emit("filter_drop_mv", 1e3 * drop)
    print(f"runtime_s {time.time() - started:.0f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as error:
        print(f"line bench failed: {error}", file=sys.stderr)
        sys.exit(1)
