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
import model  # noqa: E402
import segtable  # noqa: E402
import yqsbench  # noqa: E402
from segtable import crossings, mean_over, read_waves, tap_load  # noqa: E402
from yqsbench import BenchError  # noqa: E402

COARSE = range(segtable.COARSE_TOP + 1)
FINE_ENDS = (0, 63)
FINE_TOP = 63

# coarse step from tap 3, the last of group 0, to tap 4, the first of group 1
GROUP_CROSSING = 3

PERIOD_NS = 2.0
SUPPLY_STEP_MV = 20.0
TARGET_NS = 2.0
SEGMENTS = 4
WORKERS = 3

# four-segment line runs: reference train from rest; the second rising edge is the one measured
LAUNCH_NS = 0.2
EDGE_NS = 0.05
MEASURED_EDGE = 2
STEP_PS = 40
TAPS = [f"tap{k}" for k in range(SEGMENTS + 1)]

# The line draws no current at the operating point, so vline starts this far below vddl,
# near its loaded value at 500 MHz, rather than at vddl.
LOADED_DROP_V = 0.025

# Four-segment runs at the two corner-temperatures that set the range, every segment at one code,
# with the deck's own charge from vline a period. Their sink steps down by that charge, as the
# table deck's does by its own, so that vline stays at the whole loop's loaded value; with all
# eight pairs running at (7, 63) the deck takes 2.5 times what it takes at (0, 0). In the .ci/run
# of commit 04e15c1 the ss run's vline matched the table runs' (1.6844 V) and the ff run's sat
# 2.3 mV above them (1.8690 against 1.8667 V), so the ff charge is set somewhat high; the bench
# prints the line at the table's vline beside the one read.
RANGE_RUNS = {("ss", 125.0): ("min", (0, 0), 1.70e-12),
              ("ff", -40.0): ("max", (segtable.COARSE_TOP, FINE_TOP), 4.24e-12)}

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


def build_deck(settings, folder, codes, vddl, stop_ns, charge):
    """Deck of the four-segment line, segment k held at codes[k], drawing charge from vline a period."""
    folder = Path(folder)
    head = yqsbench.header(folder, settings)
    cells = yqsbench.netlist(folder)
    high = settings["vdd"]
    load = segtable.loop_load_a(settings)
    rest = load - charge / (PERIOD_NS * 1e-9)
    lines = ["* yucquadspine line bench", f".include {head}", f".include {cells}",
             yqsbench.parents(["segment"]), ""]

    lines += ["* supplies and the line filter, loaded as by the whole loop",
              f"Vddl vddl 0 {vddl:.4f}", f"Vdd vdd 0 {high:.4f}",
              "Vss vss 0 0", "Xbias vdd vddl vline vref vss ref_ok vss bias_ref",
              f"Isink vline vss pwl(0 {load:.5g} {LAUNCH_NS}n {load:.5g} {LAUNCH_NS + 0.1:.3f}n {rest:.5g})", ""]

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
    lines += tap_load(TAPS[0], "t0", register=True, sense=True)
    for k in range(1, SEGMENTS):
        lines += tap_load(TAPS[k], f"t{k}")
    lines += tap_load(TAPS[-1], f"t{SEGMENTS}", segment=True, last=True, sense=True)
    lines.append("")

    lines.append("* codes")
    for k, (coarse, fine) in enumerate(codes):
        lines += register_start(k, coarse, fine, high)
    lines.append("")

    saved = " ".join(f"v({node})" for node in TAPS + ["vline"])
    # trtol=1 shortens the steps on edges. At the default of 7 the crossings of equal
    # segments scattered by 5 to 40 ps; at 1 they agree within 2 ps.
    lines += [".control", "set num_threads=1", "option noinit", "option klu", "option trtol=1",
              f"save {saved}",
              f"tran {STEP_PS}p {stop_ns:.3f}n", f"wrdata waves.txt {saved}",
              "rusage time traniter tranpoints", "quit", ".endc", ".end", ""]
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


def run_line(settings, folder, codes, vddl, charge):
    """One transient of the line with segment k at codes[k]; see measure_run."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    stop_ns = launch_s() * 1e9 + max(sum(segment_bound(settings, c, f) for c, f in codes) + 0.3,
                                     PERIOD_NS + 0.1)
    deck = folder / "line.sp"
    deck.write_text(build_deck(settings, folder, codes, vddl, stop_ns, charge))
    waves = folder / "waves.txt"
    waves.unlink(missing_ok=True)
    started = time.time()
    log = yqsbench.run_ngspice(deck, folder)
    found = measure_run(waves, launch_s())
    found.update(segtable.run_cost(log), codes=list(codes), wall_s=time.time() - started)
    return found


def range_run(settings):
    """("min" or "max", code, charge) where the corner-temperature sets an end of the range, else None."""
    for (process, temp), run in RANGE_RUNS.items():
        if settings["process"] == process and abs(settings["temp"] - temp) < 0.01:
            return run
    return None


def band_codes():
    """Coarse 1 to 7 at both ends of the band and on both sides of its middle crossing, coarse
    moving one step at a time."""
    codes = []
    for c in range(1, segtable.COARSE_TOP + 1):
        fines = [0, *model.MIDDLE_CODES, FINE_TOP]
        codes += [(c, f) for f in (fines[::-1] if c % 2 else fines)]
    return codes


def table_runs():
    """The codes of each table run: every fine code at coarse 0, then the band codes.

    Coarse 0 runs alone, so that it takes the short period, and whole, so that every count of its
    profile comes from one run."""
    return [segtable.fine_sweep(0), band_codes()]


def table_codes():
    """Every code the table runs measure, the model bench's table codes without its check codes."""
    return [code for codes in table_runs() for code in codes]


def model_pieces(settings):
    """The model bench's table pieces where it measures at this corner and temperature, else None.

    There the table runs are the model bench's own, held two periods, and the run cache gives
    them once to both benches. In the signoff run of 327f4a5 the line figures that the loop bench's
    runs gave at ss and 125 C and at ff and -40 C matched this bench's own runs within 0.002 ns
    of range, 0.003 of fine range, 0.03% of overlap and 0.02 of the fine count ratios."""
    corner_temp = yqsbench.CORNERS[settings["process"]]["temp"]
    cold = model.COLD_TEMP.get(settings["process"])
    if abs(settings["temp"] - corner_temp) < 0.01:
        return model.corner_pieces()
    if cold is not None and abs(settings["temp"] - cold) < 0.01:
        return model.split_cold(settings, model.table_codes())
    return None


def segment_table(settings, folder):
    """Rising delay in seconds of one segment at each (coarse, fine) of COARSE x FINE_ENDS."""
    codes = [code for code in table_codes() if code[1] in FINE_ENDS]
    table, _ = segtable.measure(settings, folder, segtable.split(codes, 2))
    return {code: rise for code, (rise, _) in table.items()}


def measure_line(settings, folder):
    """The table runs, the supply run and at a range corner the four-segment run, at most
    WORKERS ngspice processes at once. The table runs are the model bench's where it measures
    (model_pieces), else table_runs().

    Every table run takes the period that its own codes need (segtable.period_s)."""
    folder = Path(folder)
    high = settings["vdd"] + SUPPLY_STEP_MV * 1e-3
    end = range_run(settings)
    shared = model_pieces(settings)
    pieces, hold = (shared, model.TABLE_HOLD) if shared else (table_runs(), 1)
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        try:
            jobs = [pool.submit(segtable.run_sweep, settings, folder / f"table{k}", codes, hold=hold)
                    for k, codes in enumerate(pieces)]
            supply = pool.submit(segtable.run_sweep, settings, folder / "supply", SUPPLY_CODES, high)
            chained = pool.submit(segtable.chain_run, settings, folder / "chain")
            four = None
            if end:
                four = pool.submit(run_line, settings, folder / "four_segment", [end[1]] * SEGMENTS,
                                   settings["vdd"], end[2])
            runs = [job.result() for job in jobs]
            sensitivity = segtable.VLINE_SENSITIVITY[settings["process"]]
            raw = segtable.merge(runs, sensitivity)
            excess = segtable.chain_excess(raw, chained.result(), runs, sensitivity)
            return dict(table=segtable.with_chain(raw, excess), raw=raw, excess=excess, runs=runs,
                        chained=chained.result(), supply=supply.result(),
                        four=dict(four.result(), end=end[0]) if four else None)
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


def count_ratios(table):
    """{(coarse, fine): count from fine to fine + 1 over the band's mean count} of the rising
    table that the model bench builds from the measured codes."""
    built = model.build_table(table)
    ratios = {}
    for c, row in enumerate(built):
        mean = (row[FINE_TOP] - row[0]) / FINE_TOP
        if not mean > 0:
            raise BenchError(f"fine range at coarse {c} is not positive")
        for f in range(FINE_TOP):
            ratios[(c, f)] = (row[f + 1] - row[f]) / mean
    return ratios


def fine_count_ratios(table):
    """Smallest and largest count over its band's mean count, each as ((coarse, fine), ratio)."""
    ratios = count_ratios(table)
    smallest = min(ratios, key=ratios.get)
    largest = max(ratios, key=ratios.get)
    return (smallest, ratios[smallest]), (largest, ratios[largest])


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
    # signoff starts its commands in the order of the locked rows, eight at a time, and the six line
    # benches come first: every bench after them waits for them to end, so their runs share the
    # first rank with the loop bench's
    yqsbench.priority = yqsbench.PRIORITY_LOOP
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

    chained = found["chained"]
    print("chained run: a segment before the measured one, driven segment over the table "
          + ", ".join(f"fine {f}: {r * 1e12:+.2f} rise, {d * 1e12:+.2f} fall" for f, (r, d) in sorted(found["excess"].items()))
          + f" ps, {segtable.CHAIN_SHARE:g} of it in every table entry; {chained['analysis_s']:.0f} s analysis, "
          f"{chained['wall_s']:.0f} s wall")
    # the supply run is driven as the table runs are, so it is compared with the table before the excess
    near, sensitivity = supply_sensitivity(rising(found["raw"]), found["supply"])
    print(f"supply_code {near[0]} {near[1]} segment {table[near] * 1e9:.4f} ns nominal")
    steps = coarse_steps(table)
    for c, step in enumerate(steps):
        print(f"coarse step {c}->{c + 1} {step * 1e12:.2f} ps")
    print(f"group crossing {GROUP_CROSSING}->{GROUP_CROSSING + 1} {steps[GROUP_CROSSING] * 1e12:.2f} ps, "
          f"{crossing_share(steps):.3f} of the mean step inside the groups")
    ratios = count_ratios(table)
    for c in COARSE:
        band = {f: ratios[(c, f)] for f in range(FINE_TOP)}
        low, high = min(band, key=band.get), max(band, key=band.get)
        print(f"counts at coarse {c}: smallest {low}->{low + 1} {band[low]:.3f}, "
              f"largest {high}->{high + 1} {band[high]:.3f} of the band's mean")
    (low_code, smallest), (high_code, largest) = fine_count_ratios(table)
    print(f"smallest count ({low_code[0]}, {low_code[1]}->{low_code[1] + 1}), "
          f"largest ({high_code[0]}, {high_code[1]}->{high_code[1] + 1})")

    # Four table entries stand for the line, as in the model (the first segment's drive, and three
    # quarters of a driven segment's excess in each); at the range corners the four-segment line
    # is run beside them.
    four = found["four"]
    if four:
        code = four["codes"][0]
        for k, delay in enumerate(four["segments"]):
            print(f"four-segment line at {code}: segment {k} {delay * 1e12:.2f} ps, "
                  f"one segment {table[code] * 1e12:.2f} ps")
        reference = sum(run["vline"] for run in found["runs"]) / len(found["runs"])
        scaled = four["line"] * (1 + segtable.VLINE_SENSITIVITY[settings["process"]] * (four["vline"] - reference))
        print(f"four-segment line {four['line'] * 1e9:.4f} ns at vline {four['vline']:.4f} V "
              f"(drift {four['drift'] * 1e3:+.2f} mV), four segments {SEGMENTS * table[code] * 1e9:.4f} ns "
              f"at {reference:.4f} V: {(four['line'] - SEGMENTS * table[code]) * 1e12:+.2f} ps, "
              f"{(scaled - SEGMENTS * table[code]) * 1e12:+.2f} ps at the table's vline; "
              f"{four['analysis_s']:.0f} s analysis, {four['wall_s']:.0f} s wall")

    runs_all = found["runs"] + [found["supply"], chained] + ([four] if four else [])
    print(f"cost {sum(run['analysis_s'] for run in runs_all):.0f} s analysis, "
          f"{sum(run['points'] for run in runs_all):.0f} points")
    runs = found["runs"]
    drop = settings["vdd"] - sum(run["vline"] for run in runs) / len(runs)

    yqsbench.emit("min_delay_ns", SEGMENTS * table[(0, 0)] * 1e9)
    yqsbench.emit("max_delay_ns", SEGMENTS * table[(segtable.COARSE_TOP, FINE_TOP)] * 1e9)
    if four:
        yqsbench.emit(f"four_segment_{four['end']}_delay_ns", four["line"] * 1e9)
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
