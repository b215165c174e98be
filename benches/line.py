#!/usr/bin/env python3
"""Line bench: delay against coarse and fine code, from one segment stepped through its codes."""

import argparse
import csv
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import segtable  # noqa: E402
import yqsbench  # noqa: E402
from segtable import crossings, mean_over, read_waves, tap_load  # noqa: E402,F401
from yqsbench import BenchError  # noqa: E402

COARSE = range(segtable.COARSE_TOP + 1)
FINE_ENDS = (0, 63)
COUNT_COARSE = (0,)

# coarse step from tap 3, the last of group 0, to tap 4, the first of group 1
GROUP_CROSSING = 3

# Counts judged at COUNT_COARSE: the low binary bits and every unary crossing 8u - 1 to 8u,
# each against the mean count from fine 0 to 63
COUNTS = [(0, 1), (1, 2), (2, 3), (3, 4)] + [(8 * u - 1, 8 * u) for u in range(1, 8)]
COUNT_FINE = sorted({f for pair in COUNTS for f in pair} | set(FINE_ENDS))
PERIOD_NS = 2.0
SUPPLY_STEP_MV = 20.0
TARGET_NS = 2.0
SEGMENTS = 4
WORKERS = 2

# four-segment line runs: reference train from rest; the second rising edge is the one measured
LAUNCH_NS = 0.2
EDGE_NS = 0.05
MEASURED_EDGE = 2
STEP_PS = 40
TAPS = [f"tap{k}" for k in range(SEGMENTS + 1)]

# The line draws no current at the operating point, so vline starts this far below vddl,
# near its loaded value at 500 MHz, rather than at vddl.
LOADED_DROP_V = 0.025

# Codes of the supply run, one above the other, at vddl raised by SUPPLY_STEP_MV. They bracket
# a 0.5 ns segment (2 ns line) at every corner and temperature, and the table holds each of them
# at the nominal vddl.
SUPPLY_CODES = [(c, 0) for c in range(1, 6)]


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
    for c in range(segtable.COARSE_TOP):
        step = coarse_step(table, c)
        if step <= 0:
            raise BenchError(f"coarse step {c} to {c + 1} is not positive")
        ratios.append(fine_range(table, c) / step)
    return min(ratios)


def coarse_steps(table):
    """Rising delay from (c, 0) to (c + 1, 0) for every coarse code c below the top."""
    require(table, [(c, 0) for c in COARSE])
    steps = [coarse_step(table, c) for c in range(segtable.COARSE_TOP)]
    for c, step in enumerate(steps):
        if step <= 0:
            raise BenchError(f"coarse step {c} to {c + 1} is not positive")
    return steps


def crossing_share(steps):
    """The step from the last tap of group 0 to the first of group 1 over the mean of the others."""
    inside = [step for c, step in enumerate(steps) if c != GROUP_CROSSING]
    return steps[GROUP_CROSSING] / (sum(inside) / len(inside))


def fine_over_largest_step(table):
    """Fine range at coarse 0 over the largest coarse step."""
    require(table, [(0, 63)])
    span = fine_range(table, 0)
    if span <= 0:
        raise BenchError("fine range at coarse 0 is not positive")
    return span / max(coarse_steps(table))


def band_overlap_pct(table):
    overlaps = []
    for c in range(segtable.COARSE_TOP):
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

def code_bits(coarse, fine):
    bits = {f"th{j}": int(coarse >= j) for j in range(1, segtable.COARSE_TOP + 1)}
    bits.update({f"f{b}": (fine >> b) & 1 for b in range(6)})
    return bits


def register_start(segment, coarse, fine, vdd):
    """Clamps that start a segment's code register at its code.

    The window stays low, so the register never clocks and keeps this state. Only the slave
    node sb is set. The output follows sb, and the transparent master follows its data pin,
    which carries the same code. The register is on vdd.
    """
    return yqsbench.start_clamps(
        [(yqsbench.segment_net(f"xseg{segment}", f"xreg.xb_{name}.sb"), 0.0 if bit else vdd)
         for name, bit in code_bits(coarse, fine).items()],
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
        lines.append(f"Xseg{k} {TAPS[k]} {TAPS[k + 1]} {pins} vss vdd vdd vline vss segment")
    lines.append("")
    lines += tap_load("tap0", "t0", dummy_register=True, dummy_segment=False)
    for k in range(1, SEGMENTS):
        lines += tap_load(TAPS[k], f"t{k}", dummy_register=False, dummy_segment=False)
    lines += tap_load(TAPS[-1], f"t{SEGMENTS}", dummy_register=False, dummy_segment=True)
    lines.append("")

    lines.append("* codes and the loaded line supply")
    for k, (coarse, fine) in enumerate(codes):
        lines += register_start(k, coarse, fine, high)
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
    folder = Path(folder).resolve()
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


def table_codes():
    """Every code the bench measures, in an order that moves coarse one step at a time: the
    count codes at coarse 0, then the band ends of coarse 1 to 7.

    The counts are judged at coarse 0 alone. The fine cells sit after the mux, so the coarse code
    moves their counts little: in the signoff run of commit 121f339, which measured both, they
    were 0.866 to 1.120 of the mean at coarse 0 and 0.855 to 1.135 at coarse 11 over the six
    corner-temperatures. The count codes at coarse 11 took a third of the bench at ss, where
    they need a 4.3 ns period."""
    return [(0, f) for f in COUNT_FINE] + segtable.band_ends(1, segtable.COARSE_TOP)


def balanced_split(codes, parts, tail):
    """Contiguous pieces of codes such that the last piece with tail more periods (a run that
    shares its slot) is as long as each of the others."""
    overhead = segtable.WARMUP + 1
    size = round((len(codes) + tail + overhead) / parts)
    if parts < 2 or size * (parts - 1) >= len(codes):
        raise BenchError(f"cannot split {len(codes)} codes into {parts} runs")
    pieces = [codes[k * size:(k + 1) * size] for k in range(parts - 1)]
    return pieces + [codes[size * (parts - 1):]]


def segment_table(settings, folder):
    """Rising delay in seconds of one segment at each (coarse, fine) of COARSE x FINE_ENDS."""
    codes = [code for code in table_codes() if code[1] in FINE_ENDS]
    table, _ = segtable.measure(settings, folder, segtable.split(codes, 2))
    return {code: rise for code, (rise, _) in table.items()}


def measure_line(settings, folder):
    """The table runs and the supply run, at most WORKERS ngspice processes, the supply run last.

    Every run takes the period that its own codes need (segtable.period_s)."""
    folder = Path(folder)
    supply_periods = len(SUPPLY_CODES) + segtable.WARMUP + 1
    pieces = balanced_split(table_codes(), WORKERS, supply_periods)
    high = settings["vdd"] + SUPPLY_STEP_MV * 1e-3
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        try:
            jobs = [pool.submit(segtable.run_sweep, settings, folder / f"table{k}", codes)
                    for k, codes in enumerate(pieces)]
            supply = pool.submit(segtable.run_sweep, settings, folder / "supply", SUPPLY_CODES, high)
            runs = [job.result() for job in jobs]
            table = segtable.merge(runs, segtable.VLINE_SENSITIVITY[settings["process"]])
            return dict(table=table, runs=runs, supply=supply.result())
        except BaseException:
            pool.shutdown(cancel_futures=True)
            raise


# figures

def rising(table):
    return {code: pair[0] for code, pair in table.items()}


def require(table, codes):
    missing = [code for code in codes if code not in table]
    if missing:
        raise BenchError(f"table lacks codes {missing[:6]}{' ...' if len(missing) > 6 else ''}")


def count_ratios(table, coarse_codes=COUNT_COARSE, counts=COUNTS):
    """{(coarse, low, high): delay from low to high over the mean count at that coarse code}."""
    ratios = {}
    for c in coarse_codes:
        require(table, [(c, f) for f in sorted({f for pair in counts for f in pair} | set(FINE_ENDS))])
        mean = (table[(c, 63)] - table[(c, 0)]) / 63
        if mean <= 0:
            raise BenchError(f"fine range at coarse {c} is not positive")
        for low, high in counts:
            ratios[(c, low, high)] = (table[(c, high)] - table[(c, low)]) / mean
    return ratios


def fine_count_ratios(table, coarse_codes=COUNT_COARSE, counts=COUNTS):
    """Smallest and largest judged count over the mean count of its coarse code."""
    ratios = count_ratios(table, coarse_codes, counts).values()
    return min(ratios), max(ratios)


def edge_balance(table):
    """Worst |falling - rising| delay over the table's codes."""
    if not table:
        raise BenchError("empty table")
    return max(abs(fall - rise) for rise, fall in table.values())


def supply_sensitivity(table, supply):
    """Line delay change in s per V of vddl at the supply code nearest a 2 ns line.

    table holds the nominal rising delays, supply the run at vddl raised by SUPPLY_STEP_MV
    (codes and rising delays). Positive when a higher supply shortens the line."""
    require(table, SUPPLY_CODES)
    if list(supply["codes"]) != SUPPLY_CODES or len(supply["rise"]) != len(SUPPLY_CODES):
        raise BenchError("supply run does not hold the supply codes")
    near = nearest_code({code: table[code] for code in SUPPLY_CODES}, TARGET_NS * 1e-9 / SEGMENTS)
    raised = supply["rise"][SUPPLY_CODES.index(near)]
    return near, SEGMENTS * (table[near] - raised) / (SUPPLY_STEP_MV * 1e-3)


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
    both = found["table"]
    table = rising(both)
    write_table(folder / "segment_table.csv", table)
    for (c, f), (rise, fall) in sorted(both.items()):
        print(f"segment {c} {f} rise {rise * 1e12:.2f} fall {fall * 1e12:.2f} ps")
    for k, run in enumerate(found["runs"] + [found["supply"]]):
        print(f"run {k}: {len(run['codes'])} codes, vline {run['vline']:.4f} V, drift "
              f"{run['drift'] * 1e3:+.2f} mV, warm-up repeat {run['repeat'] * 1e12:+.2f} ps, "
              f"settle margin {run['margin'] * 1e12:.0f} ps, period {run['period'] * 1e9:.1f} ns, "
              f"clearance {run['clearance'] * 1e12:.0f} ps, {run['analysis_s']:.0f} s analysis, "
              f"{run['points']:.0f} points, {run['wall_s']:.0f} s wall")

    # Four times one segment stands for the line. The segment is driven and loaded as a tap in
    # the line is. At tt and 125 C four-segment runs (run_line) read 1191.9 ps at (0, 0) and
    # 5258.1 ps at (11, 63) with vline at 1.775 V. Four segments read 1204.1 and 5307.6 ps at
    # 1.7666 V, which the supply run's sensitivity moves to 1195.3 and 5267.2 ps at 1.775 V:
    # within 0.3%.
    near, sensitivity = supply_sensitivity(table, found["supply"])
    print(f"supply_code {near[0]} {near[1]} segment {table[near] * 1e9:.4f} ns nominal")
    steps = coarse_steps(table)
    for c, step in enumerate(steps):
        print(f"coarse step {c}->{c + 1} {step * 1e12:.2f} ps")
    print(f"group crossing {GROUP_CROSSING}->{GROUP_CROSSING + 1} {steps[GROUP_CROSSING] * 1e12:.2f} ps, "
          f"{crossing_share(steps):.3f} of the mean step inside the groups")
    ratios = count_ratios(table)
    for (c, low, high), ratio in sorted(ratios.items()):
        print(f"count {c} {low}->{high} {ratio:.3f} of the mean")
    smallest, largest = min(ratios.values()), max(ratios.values())
    runs_all = found["runs"] + [found["supply"]]
    print(f"cost {sum(run['analysis_s'] for run in runs_all):.0f} s analysis, "
          f"{sum(run['points'] for run in runs_all):.0f} points")
    runs = found["runs"]
    drop = settings["vdd"] - sum(run["vline"] for run in runs) / len(runs)

    yqsbench.emit("min_delay_ns", SEGMENTS * table[(0, 0)] * 1e9)
    yqsbench.emit("max_delay_ns", SEGMENTS * table[(segtable.COARSE_TOP, 63)] * 1e9)
    yqsbench.emit("fine_per_coarse", fine_per_coarse(table))
    yqsbench.emit("band_overlap_pct", band_overlap_pct(table))
    yqsbench.emit("fine_over_largest_step", fine_over_largest_step(table))
    yqsbench.emit("fine_count_ratio", smallest)
    yqsbench.emit("fine_count_ratio", largest)
    yqsbench.emit("edge_balance_ps", edge_balance(both) * 1e12)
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
