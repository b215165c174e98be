#!/usr/bin/env python3
"""Model bench: block runs at the corner, the model's input file, then the C++ loop model."""

import argparse
import math
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import pd_aperture  # noqa: E402
import segtable  # noqa: E402
import yqsbench  # noqa: E402
from yqsbench import BenchError  # noqa: E402

COARSE_CODES = segtable.COARSE_TOP + 1
FINE_CODES = 64

# Every band is measured at its ends and on both sides of the middle unary crossing (31 and 32),
# and each half of the band takes its own half of the coarse-0 profile between its two measured
# codes: on the drawn segment the crossing's count changes from band to band, which a profile
# scaled between the band's ends alone missed by 1.09 ps rising and 5.62 ps falling at ss (at
# fine 32 of coarse 5 and 7). The built tables are checked against codes measured directly at a
# middle and at the top coarse code, inside each half: at binary carries and across the unary
# crossings at 15 to 16 and 47 to 48.
MIDDLE_CODES = (31, 32)
# Each table code is held two reference periods, and its falling delay read in the second: the
# first falling edge after a load comes before a cell just switched on has charged, and read
# there the falling table missed its check codes by up to 5.6 ps at ss (benches/segtable.py,
# measure_waves). The rising delays agree either way.
TABLE_HOLD = 2
CHECK_CODES = {5: (8, 16, 47), segtable.COARSE_TOP: (56, 48, 15)}
CHECK_LIMIT_PS = 1.0
# A falling delay sets only a tap's pulse width, which the search holds against a window of
# hundreds of ps (T to 3T/2 - 4 fall-minus-rise). The falling profile also varies more with the
# coarse code: at ss and -40 C the eight-tap schematic's falling table missed (7, 56) by 1.5 ps,
# its rising table every check code by 0.45 ps or less.
FALL_CHECK_LIMIT_PS = 3.0

# On the first cut the segment's fall minus rise was about 40 ps larger at ss and -40 C than at
# 125 C, which narrows the window in which the search reads late, so the model runs ss at both
# temperature ends. Every measured value of the cold input comes from runs at -40 C. Taken from
# the 125 C runs instead, the detectors' flip points read 2.9 ps early, which moved the offset code
# by two (15 against 17), and the load window 10.7 ps and the calibration load 4.4 ps short; the
# offset DAC moved by 1.2 ps at most over its codes (signoff sim of this bench at ss, extracted
# segment). The logic delay is a fixed figure at both ends.
COLD_TEMP = {"ss": -40.0}
COLD_WORKERS = 2

# The co-simulation's logic output delay (benches/cosim/buffers.py), which stands for the
# synthesised logic's clock to output.
LOGIC_DELAY_PS = 2000.0

MODEL = yqsbench.ROOT / "model" / "build" / "yqs_model"
MODEL_FIGURES = ("update_step_ps", "lock_time_us", "exchanges", "exchange_step_ps")
OFFSET_CODES = 32
DETECTOR_KEYS = ("flip_main_ps", "flip_zero_ps", "ck0_skew_ps", "offset_dac_ps", "code", "flip_after_cal_ps")

# segment table

# The fine cells sit after the mux, so every coarse code shares the fine profile measured at
# coarse 0; each coarse code's own measured codes at the ends of each half scale it (above). On
# the twelve-tap segment the profile from a
# superposition of the cells at coarse 11 agreed with the coarse-0 one within 0.7 ps at tt, ss and
# ff. The falling table is built the same way from the falling delays.


# Every count at coarse 0 is measured. Superposing the fine cells' basis codes instead,
# d(8u + b) = d(8u) + d(b) - d(0), read the low counts too small at the higher unary codes on the
# eight-tap schematic, because a count weighs more as the fine node slows: 33 to 34 at ff came out
# 2.44 ps against 2.66 ps measured, which the loop bench's correction ratio sees.


def table_codes():
    """Codes of the table runs: every fine code at coarse 0, then coarse 1 to 7 each from one end
    to the other through its middle codes and, inside coarse 5 and 7, the check codes."""
    codes = segtable.fine_sweep(0)
    for c in range(1, COARSE_CODES):
        inside = sorted(set(MIDDLE_CODES) | set(CHECK_CODES.get(c, ())))
        fines = [0] + inside + [FINE_CODES - 1]
        if c % 2:
            fines.reverse()
        codes += [(c, f) for f in fines]
    return codes


def require(rise, codes):
    missing = [code for code in codes if code not in rise]
    if missing:
        raise BenchError(f"segment table lacks codes {missing[:4]}")


def profile(delays):
    """Fine delays as a share of their fine range."""
    delays = np.asarray(delays, dtype=float)
    span = delays[-1] - delays[0]
    if not span > 0:
        raise BenchError("fine range is not positive")
    return (delays - delays[0]) / span


def build_table(delays):
    """8 x 64 delays of one edge: the fine profile measured at coarse 0, and at every coarse code
    each half of it between that code's own measured ends of the half."""
    low_end, high_start = MIDDLE_CODES
    halves = ((0, low_end), (high_start, FINE_CODES - 1))
    require(delays, [(c, f) for c in range(COARSE_CODES) for half in halves for f in half])
    require(delays, [(0, f) for f in range(FINE_CODES)])
    table = np.zeros((COARSE_CODES, FINE_CODES))
    for first, last in halves:
        shares = profile([delays[(0, f)] for f in range(first, last + 1)])
        for c in range(COARSE_CODES):
            table[c][first:last + 1] = delays[(c, first)] + (delays[(c, last)] - delays[(c, first)]) * shares
    if not np.all(np.isfinite(table)) or np.any(table <= 0):
        raise BenchError("built segment table holds a non-positive delay")
    return table


def check_codes():
    return [(c, f) for c, fines in CHECK_CODES.items() for f in fines]


def table_error(table, delays, codes=None):
    """Worst |built - measured| at the check codes (by default those inside coarse 5 and 7)."""
    codes = check_codes() if codes is None else codes
    missing = [code for code in codes if code not in delays]
    if missing:
        raise BenchError(f"check codes not measured: {missing}")
    return max(abs(table[c][f] - delays[(c, f)]) for c, f in codes)


def edge_tables(measured):
    """Rising and falling tables from {code: (rise, fall)}, and the worst check-code miss of
    each, as (rising, falling, (rise miss, fall miss))."""
    rise = {code: pair[0] for code, pair in measured.items()}
    fall = {code: pair[1] for code, pair in measured.items()}
    rising, falling = build_table(rise), build_table(fall)
    checks = check_codes()
    return rising, falling, (table_error(rising, rise, checks), table_error(falling, fall, checks))


def lowest_steps(table):
    """Lowest line delay in mean coarse steps: 4 d(0, 0) over (d(7, 0) - d(0, 0)) / 7."""
    top = COARSE_CODES - 1
    step = (table[top][0] - table[0][0]) / top
    if not step > 0:
        raise BenchError("mean coarse step is not positive")
    return 4 * table[0][0] / step


# window

def cell_netlist(folder):
    """The cell netlist, with the offset DAC added where it lacks one."""
    cells = yqsbench.netlist(folder)
    if re.search(r"^\s*\.subckt\s+offset_dac\s", Path(cells).read_text(), re.I | re.M):
        return cells
    source = yqsbench.ROOT / "ip" / "offset_dac.spice"
    if not source.exists():
        raise BenchError(f"no {source}")
    path = Path(folder) / "cells_window.spice"
    path.write_text(f".include {Path(cells).resolve()}\n.include {source}\n")
    return path


def junctions(width):
    """Drain and source areas and perimeters of a single-finger device, 0.29 um diffusion."""
    return (f"ad={width * 0.29:.4g} as={width * 0.29:.4g} "
            f"pd={2 * (width + 0.29):.4g} ps={2 * (width + 0.29):.4g}")


def window_deck(settings, folder, period):
    """ref_buf's divider branch clocking the window flop, with the top level's loads."""
    head = header_at(folder, settings)
    cells = cell_netlist(folder)
    vdd = settings["vdd"]
    start = 1.0e-9
    # d rises before the second falling edge and falls before the fourth
    d_changes = [(start + 1.0 * period, 1), (start + 3.0 * period, 0)]
    points = "0 0 " + " ".join(f"{t * 1e9 - 0.03:.4f}n {(1 - level) * vdd:.4f} {t * 1e9 + 0.03:.4f}n "
                               f"{level * vdd:.4f}" for t, level in d_changes)
    stop = start + 4.5 * period
    dummies = []
    for k, (n, p) in enumerate([(0.65, 1.3)] * 3 + [(0.42, 0.84)]):
        dummies += [f"Xdpdn{k} dpd{k} ckpd vss vss sky130_fd_pr__nfet_01v8 w={n} l=0.15 {junctions(n)}",
                    f"Xdpdp{k} dpd{k} ckpd vline vline sky130_fd_pr__pfet_01v8 w={p} l=0.15 {junctions(p)}",
                    f"Cdpd{k} dpd{k} vss 2f"]
    lines = ["* yucquadspine load window", f".include {head}", f".include {cells}", "",
             "* supplies, line filter at the loop's load",
             f"Vdd vdd 0 {vdd:.4f}", f"Vddl vddl 0 {vdd:.4f}", "Vss vss 0 0",
             "Xbias vdd vddl vline vref ckdiv ref_ok vss bias_ref",
             f"Isink vline vss {segtable.loop_load_a(settings):.5g}", "",
             "* reference, 80 ps edges through 50 ohm, into ref_buf with both DACs at code 0",
             "* and both calibration loads off",
             f"Vref src 0 pulse(0 {vdd:.4f} {start - 40e-12:.6e} 80p 80p {period / 2 - 80e-12:.6e} {period:.6e})",
             "Rref src ref_in 50",
             "Xref ref_in ck0 ckpd ckdiv trim0 trimpd vline vdd vss ref_buf",
             "Xdac trim0 vss vss vss vss vss vline vss offset_dac",
             "Xdacpd trimpd vss vss vss vss vss vline vss offset_dac",
             "Xcal trimpd vss vline vss cal_load",
             "Xcal0 trim0 vss vline vss cal_load", "",
             "* detector clock and its loads as at the top level; ck0 carries the second detector",
             "* and about 30 fF for segment 0, its clock gate, the spine and wire",
             "Xpd ckpd ck0 vref pdq pdqb vdd vss pd_strongarm",
             "Xpd0 ckpd ck0 vref pd0q pd0qb vdd vss pd_strongarm",
             *dummies, "Cwpd ckpd vss 10f", "Cck0 ck0 vss 30f", "",
             "* divider clock loads: divider, the other four retime flops",
             "Xdiv ckdiv dclk dhold dwin vdd vss div8_tspc",
             *[f"Xr{name} vss vdd ckdiv {name} vdd vss retime_dff"
               for name in ("clk_logic", "hold_en", "decision", "decision0")], "",
             "* window flop, d from the divider side through 100 ohm",
             f"Vd dsrc 0 pwl({points})", "Rd dsrc dwin_in 100",
             "Xwin dwin_in vdd ckdiv win vdd vss retime_dff", "",
             "* window net: four register clock gates, transparent, and its wire",
             *[f"Xgate{k} vss win gclk{k} gclkb{k} vdd vss seg_register_gate" for k in range(4)],
             "Cwin win vss 15f", "",
             ".control", "set num_threads=1", "option klu", "save v(ckpd) v(ckdiv) v(win) v(vline)",
             f"tran 5p {stop:.6e}", "wrdata window.txt v(ckpd) v(ckdiv) v(win) v(vline)",
             "quit", ".endc", ".end", ""]
    return "\n".join(lines), start


def window_delays(time_s, ckpd, ckdiv, win, vdd, vline, start, period):
    """Window opening after ckpd's falling edge, and the flop's own clock to q (rising q)."""
    # the flop takes its first state at the first falling edge
    settled = start + period
    opened = segtable.crossings(time_s, win, vdd / 2)
    opened = opened[opened > settled]
    if opened.size != 1:
        raise BenchError(f"window rose {opened.size} times, once expected")
    closed = segtable.crossings(time_s, win, vdd / 2, rising=False)
    closed = closed[closed > settled]
    if closed.size != 1 or not closed[0] > opened[0]:
        raise BenchError("window did not close once after it opened")
    # d rose between the first and second falling edges, so the second opens the window
    edge = start + 1.5 * period
    reference = segtable.crossings(time_s, ckpd, vline / 2, rising=False)
    clock = segtable.crossings(time_s, ckdiv, vdd / 2, rising=False)
    reference = reference[(reference > edge - period / 4) & (reference < edge + period / 4)]
    clock = clock[(clock > edge - period / 4) & (clock < edge + period / 4)]
    if reference.size != 1 or clock.size != 1:
        raise BenchError("no single falling clock edge before the window")
    if not opened[0] > clock[0]:
        raise BenchError("window opened before its clock edge")
    return opened[0] - reference[0], opened[0] - clock[0]


def measure_window(settings, folder, period=2e-9):
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    text, start = window_deck(settings, folder, period)
    deck = folder / "window.sp"
    deck.write_text(text)
    waves = folder / "window.txt"
    waves.unlink(missing_ok=True)
    check_temperature(yqsbench.run_ngspice(deck, folder, cached=True), settings["temp"])
    time_s, (ckpd, ckdiv, win, v_line) = segtable.read_waves(waves, 4)
    vline = float(np.median(v_line))
    return window_delays(time_s, ckpd, ckdiv, win, settings["vdd"], vline, start, period)


# detectors

def measure_detector(settings, folder):
    """Both detectors' flip points, the branch skew and the offset DAC, through pd_aperture."""
    measure = getattr(pd_aperture, "measure_offset", None)
    if measure is None:
        raise BenchError("pd_aperture has no measure_offset: the second detector and the offset "
                         "DAC can't be measured")
    # signoff's corner settings reach pd_aperture through the environment; its decks state the
    # temperature after the corner's header, and the logs show which one ngspice took
    corner = None if os.environ.get("SIGNOFF_CORNER") else settings["name"]
    found = measure(corner, folder, temp=settings["temp"])
    check_logs(folder, "run_*.log", settings["temp"])
    missing = [key for key in DETECTOR_KEYS if key not in found]
    if missing:
        raise BenchError(f"detector measurement lacks {', '.join(missing)}")
    return {key: found[key] for key in DETECTOR_KEYS}


def measure_cal_load(settings, folder):
    """The detector clock's extra delay with the calibration load on, from benches/cal_load.py."""
    try:
        import cal_load
    except ModuleNotFoundError as error:
        if error.name != "cal_load":
            raise
        raise BenchError("no benches/cal_load.py: the calibration load can't be measured") from error
    found = cal_load.measure_cal_load(settings, folder)
    value = found.get("cal_load_ps") if isinstance(found, dict) else None
    if value is None or not math.isfinite(float(value)) or not float(value) > 0:
        raise BenchError(f"calibration load measured {value} ps, not a positive delay")
    check_logs(folder, "cal_load.log", settings["temp"])
    return found


# model input

def format_number(value):
    return f"{value:.3f}"


TABLE_KEYS = ("segment_ps", "segment_fall_ps")
SCALAR_KEYS = ("flip_main_ps", "flip_zero_ps", "ck0_skew_ps", "window_delay_ps", "logic_delay_ps", "cal_load_ps")
POSITIVE_KEYS = ("window_delay_ps", "logic_delay_ps", "cal_load_ps")


def write_model_input(path, settings, values, note=None):
    """The model's input file; a missing, misshapen, non-finite or non-positive value is refused."""
    missing = [key for key in TABLE_KEYS + ("offset_dac_ps",) + SCALAR_KEYS if values.get(key) is None]
    if missing:
        raise BenchError(f"model input lacks {', '.join(missing)}")
    tables = {}
    for key in TABLE_KEYS:
        table = np.asarray(values[key], dtype=float)
        if table.shape != (COARSE_CODES, FINE_CODES):
            raise BenchError(f"{key} has shape {table.shape}")
        if not np.all(np.isfinite(table)) or np.any(table <= 0):
            raise BenchError(f"{key} holds a non-positive or non-finite delay")
        tables[key] = table
    offset = np.asarray(values["offset_dac_ps"], dtype=float)
    if offset.shape != (OFFSET_CODES,) or not np.all(np.isfinite(offset)):
        raise BenchError(f"offset DAC table has shape {offset.shape} or a non-finite value")
    if offset[0] != 0:
        raise BenchError("offset DAC table must start at 0 ps")
    for key in SCALAR_KEYS:
        if not math.isfinite(float(values[key])):
            raise BenchError(f"{key} is not finite")
    for key in POSITIVE_KEYS:
        if not float(values[key]) > 0:
            raise BenchError(f"{key} is not positive")

    lines = ["# yucquadspine model input, written by benches/model.py from block runs at this corner"]
    lines += [f"# {note}"] if note else []
    lines += [f"corner {settings['name']}", f"vdd {settings['vdd']:g}", f"temp {settings['temp']:g}"]
    for key in TABLE_KEYS:
        lines.append(f"{key} {COARSE_CODES} {FINE_CODES}")
        lines += [" ".join(format_number(d) for d in row) for row in tables[key]]
    lines += [f"offset_dac_ps {OFFSET_CODES}", " ".join(format_number(d) for d in offset)]
    lines += [f"{key} {format_number(float(values[key]))}" for key in SCALAR_KEYS]
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path)


# blocks

# Run time of the window and calibration-load runs and of the chained run, in table periods, by
# which the cold pieces are balanced. The window run takes about three, and the calibration load's
# run, a ref_buf deck of the same size, is taken as three until it has been timed. The chained run
# (segtable.chain_run) holds nine periods of a deck with two segments, which cost about 2.5 times a
# table period each at ss and 125 C (64 s of analysis for six periods).
WINDOW_PERIODS = 3
CAL_LOAD_PERIODS = 3
MIN_PIECE = 4
CHAIN_PERIODS = 22


# second temperature

TEMP_LINE = re.compile(r"^\s*\.temp\b", re.IGNORECASE)
ANALYSIS_TEMP = re.compile(r"Doing analysis at TEMP = (\S+)")


def header_at(folder, settings):
    """The corner's header at settings' temperature.

    Under signoff its header is copied with its one .temp line rewritten; elsewhere the bench's
    own header is written for settings. ngspice takes the last .temp of a deck, but the copy keeps
    exactly one, so nothing rests on that order."""
    given = os.environ.get("SIGNOFF_HEADER")
    if not given:
        return yqsbench.header(folder, settings)
    lines = Path(given).read_text().splitlines()
    found = [k for k, line in enumerate(lines) if TEMP_LINE.match(line)]
    if len(found) != 1:
        raise BenchError(f"signoff's header holds {len(found)} .temp lines, one expected")
    lines[found[0]] = f".temp {settings['temp']:g}"
    path = Path(folder) / f"header_{settings['temp']:g}C.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


# The benches wait on their block runs before their transistor runs, so every block run starts at
# once: the detectors (two runs) and then the window and the calibration load in one slot, the
# table in WIDE_PIECES pieces, and the chained run, seven ngspice runs where the slots allow.
WIDE_PIECES = 4


def corner_pieces():
    """The table codes in the WIDE_PIECES pieces that the corner's block runs take."""
    return segtable.split(table_codes(), WIDE_PIECES)


def measure_blocks(settings, folder):
    """Measure the blocks at the corner and write the model's input file.

    settings is a yqsbench.corner() dict and folder the run folder. Runs: the segment table
    (rising and falling delay of one segment, segtable, every fine code at coarse 0), both
    detectors with the offset DAC (pd_aperture.measure_offset), the load window (a retime_dff run)
    and the calibration load (cal_load.measure_cal_load). The model, loop, ripple and power benches
    all call it, and the run cache (yqsbench.run_ngspice) gives each run once a corner.

    Returns (path of model_input.txt, values), values holding every key of the file, all in ps:
    segment_ps and segment_fall_ps (8 x 64 lists, rising and falling delay at coarse, fine),
    offset_dac_ps (32), flip_main_ps, flip_zero_ps, ck0_skew_ps, window_delay_ps, logic_delay_ps,
    cal_load_ps; and beside them measured_ps ({(coarse, fine): (rise, fall)} of the measured
    codes), table_error_ps and table_fall_error_ps (worst built against measured at the check
    codes, rising and falling),
    lowest_steps (L = 4 d(0, 0) over the mean coarse step), clock_to_q_ps (the window flop's own
    clock to q), cal_off_skew_ps (the calibration load's skew while off), vline (mean of the
    table runs, V) and runs (the table runs' results)."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    pieces = corner_pieces()

    def detector_chain():
        found = measure_detector(settings, folder / "detector")
        window = measure_window(settings, folder / "window")
        return found, window, measure_cal_load(settings, folder / "cal_load")

    with ThreadPoolExecutor(max_workers=WIDE_PIECES + 2) as pool:
        try:
            first = pool.submit(detector_chain)
            tables = [pool.submit(segtable.run_sweep, settings, folder / f"table{k}", piece, hold=TABLE_HOLD)
                      for k, piece in enumerate(pieces)]
            chain = pool.submit(segtable.chain_run, settings, folder / "chain")
            detected, window, loaded = first.result()
            runs = [job.result() for job in tables]
            chained = chain.result()
        except BaseException:
            pool.shutdown(cancel_futures=True)
            raise
    values = block_values(settings, runs, chained, window, loaded, detected)
    path = write_model_input(folder / "model_input.txt", settings, values)
    return path, values


def block_values(settings, runs, chained, window, loaded, detected):
    """The model input's values from the block runs, with what the bench prints beside them."""
    window_ps, clock_ps = (delay * 1e12 for delay in window)
    measured, excess = chained_table(settings, runs, chained)
    rising, falling, errors = edge_tables(measured)
    values = dict(segment_ps=(rising * 1e12).tolist(), segment_fall_ps=(falling * 1e12).tolist(),
                  window_delay_ps=window_ps, logic_delay_ps=LOGIC_DELAY_PS,
                  cal_load_ps=float(loaded["cal_load_ps"]), **detected)
    values.update(measured_ps={code: (r * 1e12, f * 1e12) for code, (r, f) in measured.items()},
                  table_error_ps=errors[0] * 1e12, table_fall_error_ps=errors[1] * 1e12,
                  lowest_steps=lowest_steps(rising),
                  clock_to_q_ps=clock_ps, cal_off_skew_ps=loaded.get("off_skew_ps"),
                  vline=sum(run["vline"] for run in runs) / len(runs), runs=runs, chained=chained,
                  chain_excess_ps={f: (r * 1e12, d * 1e12) for f, (r, d) in excess.items()})
    return values


CHAIN_SHARE_TEXT = f"{segtable.CHAIN_SHARE:g} of it in every table entry"


def chained_table(settings, runs, chained):
    """The merged table of the runs with the chained run's excess (segtable.with_chain), and the
    excess."""
    sensitivity = segtable.VLINE_SENSITIVITY[settings["process"]]
    measured = segtable.merge(runs, sensitivity)
    excess = segtable.chain_excess(measured, chained, runs, sensitivity)
    return segtable.with_chain(measured, excess), excess


def sweep_at(settings, folder, codes, hold=TABLE_HOLD, pre=False):
    """segtable.run_sweep at settings' own temperature, which may differ from the corner's."""
    segtable.check_sequence(codes)
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    period = segtable.period_s(settings, codes)
    text = segtable.build_deck(settings, folder, codes, settings["vdd"], period, hold=hold, pre=pre)
    header = header_at(folder, settings)
    corner_line = f".include {yqsbench.header(folder, settings)}\n"
    if text.count(corner_line) != 1:
        raise BenchError("the table deck does not include the corner's header once")
    deck = folder / "segtable.sp"
    deck.write_text(text.replace(corner_line, f".include {header}\n"))
    waves = folder / "waves.txt"
    waves.unlink(missing_ok=True)
    started = time.time()
    log = yqsbench.run_ngspice(deck, folder, cached=True)
    check_temperature(log, settings["temp"])
    found = segtable.measure_waves(waves, codes, period, hold)
    found.update(segtable.run_cost(log), period=period, wall_s=time.time() - started)
    return found


def check_temperature(log, temp):
    """The run's log must show analysis at temp alone."""
    seen = {float(value) for value in ANALYSIS_TEMP.findall(log)}
    if not seen or any(abs(value - temp) > 0.01 for value in seen):
        raise BenchError(f"the run was analysed at {sorted(seen) or 'no'} C, not {temp:g} C")


def check_logs(folder, pattern, temp):
    """check_temperature on every ngspice log of a block's runs; a block without one fails."""
    logs = sorted(Path(folder).glob(pattern))
    if not logs:
        raise BenchError(f"no run log {pattern} in {folder}")
    for log in logs:
        try:
            check_temperature(log.read_text(), temp)
        except BenchError as error:
            raise BenchError(f"{log.name}: {error}") from None


def split_cold(settings, codes):
    """Two table pieces for the cold slots, cut where both end together in simulated time.

    The first piece follows the window and calibration-load runs in its slot. The second holds
    the high coarse codes, whose longer period makes each of its codes cost more, and the chained
    run follows it."""
    def span(piece):
        return len(segtable.period_codes(piece, TABLE_HOLD)) * segtable.period_s(settings, piece)

    lead = (WINDOW_PERIODS + CAL_LOAD_PERIODS) * segtable.period_s(settings)
    tail = CHAIN_PERIODS * segtable.period_s(settings)
    cuts = range(MIN_PIECE, len(codes) - MIN_PIECE + 1)
    if not cuts:
        raise BenchError(f"cannot split {len(codes)} codes into two pieces of {MIN_PIECE} at least")
    cut = min(cuts, key=lambda k: abs(lead + span(codes[:k]) - span(codes[k:]) - tail))
    return [codes[:cut], codes[cut:]]


def measure_cold(settings, folder):
    """Every measured value of the model input at settings' temperature, in COLD_WORKERS slots.

    Both detectors with the offset DAC go first, two runs at a time. Then one slot takes the
    window, the calibration load and a table piece, and the other the rest of the table. Returns
    the values as measure_blocks does, without writing the input."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    started = time.time()
    detected = measure_detector(settings, folder / "detector")
    pieces = split_cold(settings, table_codes())

    def first_slot():
        window = measure_window(settings, folder / "window")
        loaded = measure_cal_load(settings, folder / "cal_load")
        return window, loaded, sweep_at(settings, folder / "table0", pieces[0])

    def second_slot():
        table = sweep_at(settings, folder / "table1", pieces[1])
        chained = sweep_at(settings, folder / "chain", segtable.chain_codes(), segtable.CHAIN_HOLD, pre=True)
        return table, chained

    with ThreadPoolExecutor(max_workers=COLD_WORKERS) as pool:
        jobs = [pool.submit(first_slot), pool.submit(second_slot)]
        try:
            window, loaded, first = jobs[0].result()
            second, chained = jobs[1].result()
            runs = [first, second]
        except BaseException:
            pool.shutdown(cancel_futures=True)
            raise
    values = block_values(settings, runs, chained, window, loaded, detected)
    values["blocks_s"] = time.time() - started
    return values


# Every key of the input but the logic delay, a fixed figure that stands for the synthesised logic
MEASURED_KEYS = TABLE_KEYS + ("offset_dac_ps",) + tuple(key for key in SCALAR_KEYS if key != "logic_delay_ps")


def cold_note(cold, corner_temp):
    """The cold input's note: what was measured at which temperature."""
    return (f"measured at {cold:g} C: {', '.join(MEASURED_KEYS)}; logic_delay_ps is the fixed "
            f"{LOGIC_DELAY_PS:g} ps, as at {corner_temp:g} C")


def measure_both_ends(settings, folder):
    """measure_blocks at the corner and, where COLD_TEMP names a second temperature, every block
    again at that temperature beside it. Returns the inputs as [(temperature, path, values)], the
    corner's first."""
    cold = COLD_TEMP.get(settings["process"])
    started = time.time()
    if cold is None or abs(cold - settings["temp"]) < 0.01:
        path, values = measure_blocks(settings, folder)
        values["blocks_s"] = time.time() - started
        return [(settings["temp"], path, values)]
    cold_settings = dict(settings, temp=cold)
    with ThreadPoolExecutor(max_workers=1) as pool:
        cold_job = pool.submit(measure_cold, cold_settings, Path(folder).resolve() / "cold")
        try:
            path, values = measure_blocks(settings, folder)
        except BaseException:
            cold_job.cancel()
            raise
        values["blocks_s"] = time.time() - started
        cold_values = cold_job.result()
    cold_path = write_model_input(Path(folder).resolve() / "model_input_cold.txt", cold_settings, cold_values,
                                  note=cold_note(cold, settings["temp"]))
    return [(settings["temp"], path, values), (cold, cold_path, cold_values)]


# Figures besides the tables, compared between the two ends
COMPARED_KEYS = ("flip_main_ps", "flip_zero_ps", "ck0_skew_ps", "code", "flip_after_cal_ps", "window_delay_ps",
                 "clock_to_q_ps", "cal_load_ps", "cal_off_skew_ps")


def end_differences(hot, cold):
    """(name, corner's value, cold value) for each of COMPARED_KEYS and the offset DAC's top code,
    and the DAC's largest change over its codes (cold minus corner, signed)."""
    rows = []
    for key in COMPARED_KEYS:
        pair = [found.get(key) for found in (hot, cold)]
        if any(value is None or not math.isfinite(float(value)) for value in pair):
            raise BenchError(f"{key} is not measured at both ends")
        rows.append((key, float(pair[0]), float(pair[1])))
    tables = [np.asarray(found.get("offset_dac_ps", ()), dtype=float) for found in (hot, cold)]
    if any(table.shape != (OFFSET_CODES,) or not np.all(np.isfinite(table)) for table in tables):
        raise BenchError("the offset DAC table is not measured at both ends")
    change = tables[1] - tables[0]
    rows.append((f"offset_dac_ps[{OFFSET_CODES - 1}]", float(tables[0][-1]), float(tables[1][-1])))
    return rows, float(change[np.argmax(np.abs(change))])


# model

def run_model(path, folder, output="model_output.txt"):
    """Build the model, run it on path, and return its figures and its output."""
    build = subprocess.run(["make", "-s", "model"], cwd=yqsbench.ROOT, capture_output=True, text=True)
    if build.returncode != 0:
        raise BenchError(f"make model failed: {(build.stderr or build.stdout).strip()[-400:]}")
    if not MODEL.exists():
        raise BenchError(f"no model program {MODEL}")
    result = subprocess.run([str(MODEL), str(path)], capture_output=True, text=True, timeout=1800)
    (Path(folder) / output).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"model exited {result.returncode} on {Path(path).name}")
    return model_figures(result.stdout)


def model_figures(text):
    """update_step_ps twice (smallest, largest, each signed by the decision that made it),
    lock_time_us once, exchanges (exchange windows over every ramp) once, and where there was one
    exchange_step_ps twice (smallest, largest, signed as the updates), from the model's output."""
    found = {name: [] for name in MODEL_FIGURES}
    for line in text.splitlines():
        match = yqsbench.FIGURE.match(line)
        if match and match.group(1) in found:
            try:
                found[match.group(1)].append(float(match.group(2)))
            except ValueError as error:
                raise BenchError(f"garbled model figure: {line.strip()!r}") from error
    if len(found["update_step_ps"]) != 2 or len(found["lock_time_us"]) != 1 or len(found["exchanges"]) != 1:
        raise BenchError("model output lacks update_step_ps twice, lock_time_us once and exchanges once")
    low, high = found["update_step_ps"]
    if low > high:
        raise BenchError("model printed the largest update step first")
    exchanges = found["exchanges"][0]
    if exchanges < 0 or exchanges != int(exchanges):
        raise BenchError(f"model printed {exchanges:g} exchanges")
    windows = found["exchange_step_ps"]
    if len(windows) != (2 if exchanges else 0):
        raise BenchError(f"model printed exchange_step_ps {len(windows)} times after {exchanges:g} exchanges")
    if windows and windows[0] > windows[1]:
        raise BenchError("model printed the largest exchange window first")
    return dict(update_step_ps=(low, high), lock_time_us=found["lock_time_us"][0], exchanges=int(exchanges),
                exchange_step_ps=tuple(windows) or None)


def table_misses(inputs):
    """Worst rising and falling check-code miss (ps) over the inputs [(temp, path, values)]."""
    return (max(found["table_error_ps"] for _, _, found in inputs),
            max(found["table_fall_error_ps"] for _, _, found in inputs))


def check_misses(rise_ps, fall_ps):
    if rise_ps > CHECK_LIMIT_PS:
        raise BenchError(f"a built rising table misses a measured code by {rise_ps:.2f} ps, "
                         f"over {CHECK_LIMIT_PS:g} ps")
    if fall_ps > FALL_CHECK_LIMIT_PS:
        raise BenchError(f"a built falling table misses a measured code by {fall_ps:.2f} ps, "
                         f"over {FALL_CHECK_LIMIT_PS:g} ps")


def worst_figures(figures):
    """The worse of each figure over several inputs: the smallest step, the largest, the longest
    lock, the smallest and largest exchange window; and the exchanges of all of them, of which the
    corner must have one at least, so that its exchange row is judged."""
    if not figures:
        raise BenchError("no model figures")
    exchanges = sum(f["exchanges"] for f in figures)
    if exchanges == 0:
        raise BenchError("no ramp at this corner crossed an exchange")
    windows = [f["exchange_step_ps"] for f in figures if f["exchange_step_ps"]]
    return dict(update_step_ps=(min(f["update_step_ps"][0] for f in figures),
                                max(f["update_step_ps"][1] for f in figures)),
                lock_time_us=max(f["lock_time_us"] for f in figures), exchanges=exchanges,
                exchange_step_ps=(min(w[0] for w in windows), max(w[1] for w in windows)))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", choices=sorted(yqsbench.CORNERS))
    parser.add_argument("--folder", help="run folder (default: signoff's, else build/bench/model)")
    args = parser.parse_args(argv)
    settings = yqsbench.corner(args.corner)
    folder = Path(args.folder).resolve() if args.folder else yqsbench.workdir(f"model_{settings['name']}")
    started = time.time()

    inputs = measure_both_ends(settings, folder)
    values = inputs[0][2]
    for temp, path, found in inputs:
        for run in found["runs"]:
            print(f"table run at {temp:g} C: {len(run['codes'])} codes, period {run['period'] * 1e9:.1f} ns, "
                  f"vline {run['vline']:.4f} V, "
                  f"{run['analysis_s']:.0f} s analysis, {run['points']:.0f} points, {run['wall_s']:.0f} s wall")
        balance = np.asarray(found["segment_fall_ps"]) - np.asarray(found["segment_ps"])
        chained = found["chained"]
        print(f"chained run at {temp:g} C: a segment before the measured one, driven segment over the table "
              + ", ".join(f"fine {f}: {r:+.2f} rise, {d:+.2f} fall" for f, (r, d) in sorted(found["chain_excess_ps"].items()))
              + f" ps, {CHAIN_SHARE_TEXT}; {chained['analysis_s']:.0f} s analysis, {chained['wall_s']:.0f} s wall")
        print(f"tables at {temp:g} C: fall minus rise {balance.min():+.1f} to {balance.max():+.1f} ps, "
              f"worst check-code miss {found['table_error_ps']:.2f} ps rising and "
              f"{found['table_fall_error_ps']:.2f} ps falling, model input {path}")
    print(f"window {values['window_delay_ps']:.1f} ps after ckpd falls, clock to q "
          f"{values['clock_to_q_ps']:.1f} ps")
    off_skew = values.get("cal_off_skew_ps")
    print(f"calibration load {values['cal_load_ps']:.1f} ps on the detector clock"
          + (f", {off_skew:+.2f} ps while off" if off_skew is not None else ""))
    print(f"table cost {sum(run['analysis_s'] for _, _, found in inputs for run in found['runs']):.0f} s analysis, "
          f"{sum(run['points'] for _, _, found in inputs for run in found['runs']):.0f} points")
    print(", ".join(f"blocks at {temp:g} C in {found['blocks_s']:.0f} s" for temp, _, found in inputs))
    for temp, _, found in inputs[1:]:
        rows, dac_change = end_differences(values, found)
        for name, hot, cold in rows:
            print(f"{name} at {temp:g} C {cold:.3f}, at {inputs[0][0]:g} C {hot:.3f}, {cold - hot:+.3f}")
        print(f"offset DAC at {temp:g} C against {inputs[0][0]:g} C: largest change over the codes "
              f"{dac_change:+.3f} ps")
    worst_error, worst_fall_error = table_misses(inputs)
    yqsbench.emit("table_error_ps", worst_error)
    yqsbench.emit("table_fall_error_ps", worst_fall_error)
    yqsbench.emit("lowest_delay_steps", values["lowest_steps"])
    yqsbench.emit("flip_main_ps", values["flip_main_ps"])
    yqsbench.emit("flip_zero_ps", values["flip_zero_ps"])
    yqsbench.emit("offset_code", values["code"])
    for _, _, found in inputs:
        yqsbench.emit("flip_after_cal_ps", found["flip_after_cal_ps"])
    yqsbench.emit("cal_load_ps", values["cal_load_ps"])
    check_misses(worst_error, worst_fall_error)

    figures = []
    for k, (temp, path, _) in enumerate(inputs):
        found = run_model(path, folder, "model_output.txt" if k == 0 else "model_output_cold.txt")
        windows = found["exchange_step_ps"]
        print(f"model at {temp:g} C: update step {found['update_step_ps'][0]:+.2f} to "
              f"{found['update_step_ps'][1]:+.2f} ps, lock in {found['lock_time_us']:.2f} us, "
              + (f"{found['exchanges']} exchange windows {windows[0]:+.2f} to {windows[1]:+.2f} ps"
                 if windows else "no exchange"))
        figures.append(found)
    worst = worst_figures(figures)
    yqsbench.emit("update_step_ps", worst["update_step_ps"][0])
    yqsbench.emit("update_step_ps", worst["update_step_ps"][1])
    yqsbench.emit("lock_time_us", worst["lock_time_us"])
    yqsbench.emit("exchange_step_ps", worst["exchange_step_ps"][0])
    yqsbench.emit("exchange_step_ps", worst["exchange_step_ps"][1])
    print(f"runtime_s {time.time() - started:.0f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
