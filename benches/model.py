#!/usr/bin/env python3
"""Model bench: block runs at the corner, the model's input file, then the C++ loop model."""

import argparse
import math
import os
import re
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import pd_aperture  # noqa: E402
import segtable  # noqa: E402
import yqsbench  # noqa: E402
from yqsbench import BenchError  # noqa: E402

WORKERS = 3
COARSE_CODES = 12
FINE_CODES = 64

# The built table is checked against codes measured directly at a middle and at the top coarse
# code, at a binary carry and across the middle unary crossing.
CHECK_CODES = {5: (32, 31, 8), 11: (56, 32, 31)}
CHECK_LIMIT_PS = 1.0

# The co-simulation's logic output delay (benches/cosim/buffers.py), which stands for the
# synthesised logic's clock to output.
LOGIC_DELAY_PS = 2000.0

MODEL = yqsbench.ROOT / "model" / "build" / "yqs_model"
MODEL_FIGURES = ("update_step_ps", "lock_time_us")
OFFSET_CODES = 32
DETECTOR_KEYS = ("flip_main_ps", "flip_zero_ps", "ck0_skew_ps", "offset_dac_ps", "code", "flip_after_cal_ps")

# segment table

# The fine cells sit after the mux, so every coarse code shares the fine profile measured at
# coarse 0; each coarse code's own fine ends scale it. The profile from a superposition of the
# cells at coarse 11 agreed with the coarse-0 one within 0.7 ps at tt, ss and ff, and measuring
# that row cost a third of the table at ss, where its codes need a 4.3 ns period.


# The loop bench compares the model with the settling run on the same table, so it measures
# coarse 0 only at the cells' basis codes and builds the other counts by superposition,
# d(8u + b) = d(8u) + d(b) - d(0), checked at two unary crossings. Against every count measured
# at coarse 0 in the signoff run of commit 121f339, that row was within 0.5 ps at tt, ss and ff.
BASIS_FINE = tuple(range(9)) + tuple(8 * u for u in range(2, 8)) + (63,)
BASIS_CHECKS = ((0, 31), (0, 55))


def table_codes(every_count=True):
    """Codes of the table runs: every fine code at coarse 0 (or its basis and check codes),
    then the band ends of coarse 1 to 11 with the check codes inside coarse 5 and 11."""
    if every_count:
        codes = segtable.fine_sweep(0)
    else:
        codes = sorted([(0, f) for f in BASIS_FINE] + list(BASIS_CHECKS))
    for c in range(1, 12):
        ends = [(c, 63), (c, 0)] if c % 2 else [(c, 0), (c, 63)]
        middle = [(c, f) for f in CHECK_CODES.get(c, ())]
        if middle and ends[0][1] == 0:
            middle.reverse()
        codes += [ends[0]] + middle + [ends[1]]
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


def superpose(rise):
    """The 64 fine delays at coarse 0 from the basis codes, d(8u + b) = d(8u) + d(b) - d(0)."""
    require(rise, [(0, f) for f in BASIS_FINE])
    return [rise[(0, 8 * (f // 8))] + rise[(0, f % 8)] - rise[(0, 0)] for f in range(FINE_CODES)]


def build_table(rise, every_count=True):
    """12 x 64 rising delays: the fine profile at coarse 0 (measured, or superposed from the
    cells), and at every coarse code its own fine ends with that profile between them."""
    require(rise, [(c, f) for c in range(COARSE_CODES) for f in (0, FINE_CODES - 1)])
    if every_count:
        require(rise, [(0, f) for f in range(FINE_CODES)])
        shares = profile([rise[(0, f)] for f in range(FINE_CODES)])
    else:
        shares = profile(superpose(rise))
    table = np.zeros((COARSE_CODES, FINE_CODES))
    for c in range(COARSE_CODES):
        table[c] = rise[(c, 0)] + (rise[(c, FINE_CODES - 1)] - rise[(c, 0)]) * shares
    if not np.all(np.isfinite(table)) or np.any(table <= 0):
        raise BenchError("built segment table holds a non-positive delay")
    return table


def check_codes(every_count=True):
    codes = [(c, f) for c, fines in CHECK_CODES.items() for f in fines]
    return codes if every_count else list(BASIS_CHECKS) + codes


def table_error(table, rise, codes=None):
    """Worst |built - measured| at the check codes (by default those inside coarse 5 and 11)."""
    codes = check_codes() if codes is None else codes
    missing = [code for code in codes if code not in rise]
    if missing:
        raise BenchError(f"check codes not measured: {missing}")
    return max(abs(table[c][f] - rise[(c, f)]) for c, f in codes)


def lowest_steps(table):
    """Lowest line delay in mean coarse steps: 4 d(0, 0) over (d(11, 0) - d(0, 0)) / 11."""
    step = (table[11][0] - table[0][0]) / 11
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
    head = yqsbench.header(folder, settings)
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
             f"Isink vline vss {segtable.LOOP_LOAD_A:.5g}", "",
             "* reference, 80 ps edges through 50 ohm, into ref_buf with both DACs at code 0",
             f"Vref src 0 pulse(0 {vdd:.4f} {start - 40e-12:.6e} 80p 80p {period / 2 - 80e-12:.6e} {period:.6e})",
             "Rref src ref_in 50",
             "Xref ref_in ck0 ckpd ckdiv trim0 trimpd vline vdd vss ref_buf",
             "Xdac trim0 vss vss vss vss vss vline vss offset_dac",
             "Xdacpd trimpd vss vss vss vss vss vline vss offset_dac", "",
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
             *[f"Xgate{k} vss win gclk{k} gclkb{k} vline vss seg_register_gate" for k in range(4)],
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
    yqsbench.run_ngspice(deck, folder)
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
    # signoff's corner settings reach pd_aperture through the environment
    if os.environ.get("SIGNOFF_CORNER"):
        found = measure(None, folder)
    else:
        found = measure(settings["name"], folder, temp=settings["temp"])
    missing = [key for key in DETECTOR_KEYS if key not in found]
    if missing:
        raise BenchError(f"detector measurement lacks {', '.join(missing)}")
    return {key: found[key] for key in DETECTOR_KEYS}


# model input

def format_number(value):
    return f"{value:.3f}"


def write_model_input(path, settings, values):
    """The model's input file; a missing, misshapen, non-finite or non-positive value is refused."""
    required = ["segment_ps", "offset_dac_ps", "flip_main_ps", "flip_zero_ps", "ck0_skew_ps",
                "window_delay_ps", "logic_delay_ps"]
    missing = [key for key in required if values.get(key) is None]
    if missing:
        raise BenchError(f"model input lacks {', '.join(missing)}")
    segment = np.asarray(values["segment_ps"], dtype=float)
    if segment.shape != (COARSE_CODES, FINE_CODES):
        raise BenchError(f"segment table has shape {segment.shape}")
    if not np.all(np.isfinite(segment)) or np.any(segment <= 0):
        raise BenchError("segment table holds a non-positive or non-finite delay")
    offset = np.asarray(values["offset_dac_ps"], dtype=float)
    if offset.shape != (OFFSET_CODES,) or not np.all(np.isfinite(offset)):
        raise BenchError(f"offset DAC table has shape {offset.shape} or a non-finite value")
    if offset[0] != 0:
        raise BenchError("offset DAC table must start at 0 ps")
    for key in required[2:]:
        if not math.isfinite(float(values[key])):
            raise BenchError(f"{key} is not finite")
    for key in ("window_delay_ps", "logic_delay_ps"):
        if not float(values[key]) > 0:
            raise BenchError(f"{key} is not positive")

    lines = ["# yucquadspine model input, written by benches/model.py from block runs at this corner",
             f"corner {settings['name']}", f"vdd {settings['vdd']:g}", f"temp {settings['temp']:g}",
             f"segment_ps {COARSE_CODES} {FINE_CODES}"]
    lines += [" ".join(format_number(d) for d in row) for row in segment]
    lines += [f"offset_dac_ps {OFFSET_CODES}", " ".join(format_number(d) for d in offset)]
    lines += [f"{key} {format_number(float(values[key]))}" for key in required[2:]]
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path)


# blocks

def split_for_slots(codes, lead_periods):
    """Three table pieces for three slots, in table periods of run time.

    The detector takes two slots for lead_periods. Piece 0 starts at once in the third slot,
    piece 1 when the detector ends, and piece 2 after the window run that follows the detector.
    Every slot then ends at about the same time."""
    overhead = segtable.WARMUP + 1
    end = (len(codes) + 2 * lead_periods + WINDOW_PERIODS + 3 * overhead) / 3
    first = round(end - overhead)
    second = round(end - lead_periods - overhead)
    if min(first, second, len(codes) - first - second) < 8:
        raise BenchError(f"cannot split {len(codes)} codes for a {lead_periods}-period detector")
    return [codes[:first], codes[first:first + second], codes[first + second:]]


# Run time of the detector's runs, which go two at a time, in table periods. The offset bench's
# CI form took 186 s of analysis at ss (six runs), about 95 s a slot, which is some 14 table
# periods at ss. The window run takes about three.
DETECTOR_PERIODS = 14
WINDOW_PERIODS = 3


def measure_blocks(settings, folder, every_count=True):
    """Measure the blocks at the corner and write the model's input file.

    settings is a yqsbench.corner() dict and folder the run folder. Runs: the segment table
    (rising and falling delay of one segment, segtable; every fine code at coarse 0, or with
    every_count False its cells' basis codes), both detectors with the offset DAC
    (pd_aperture.measure_offset, two runs at a time) and the load window (a retime_dff run), at
    most WORKERS ngspice processes at once.

    Returns (path of model_input.txt, values), values holding every key of the file, all in ps:
    segment_ps (12 x 64 list, rising delay at coarse, fine), offset_dac_ps (32), flip_main_ps,
    flip_zero_ps, ck0_skew_ps, window_delay_ps, logic_delay_ps; and beside them measured_ps
    ({(coarse, fine): (rise, fall)} of the measured codes), table_error_ps (worst built against
    measured at the check codes), lowest_steps (L = 4 d(0, 0) over the mean coarse step),
    clock_to_q_ps (the window flop's own clock to q), vline (mean of the table runs, V) and
    runs (the table runs' results)."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    codes = table_codes(every_count)
    pieces = split_for_slots(codes, DETECTOR_PERIODS)
    folders = [folder / f"table{k}" for k in range(len(pieces))]
    detector_done = threading.Event()
    failed = []

    def detector_chain():
        try:
            found = measure_detector(settings, folder / "detector")
        except BaseException:
            failed.append(True)
            raise
        finally:
            detector_done.set()
        window = measure_window(settings, folder / "window")
        return found, window, segtable.run_sweep(settings, folders[2], pieces[2])

    def after_detector():
        detector_done.wait()
        if failed:
            raise BenchError("detector runs failed")
        return segtable.run_sweep(settings, folders[1], pieces[1])

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        try:
            jobs = [pool.submit(detector_chain),
                    pool.submit(segtable.run_sweep, settings, folders[0], pieces[0]),
                    pool.submit(after_detector)]
            detected, window, last = jobs[0].result()
            runs = [jobs[1].result(), jobs[2].result(), last]
        except BaseException:
            failed.append(True)
            detector_done.set()
            pool.shutdown(cancel_futures=True)
            raise
    window_ps, clock_ps = (delay * 1e12 for delay in window)

    measured = segtable.merge(runs, segtable.VLINE_SENSITIVITY[settings["process"]])
    rise = {code: pair[0] for code, pair in measured.items()}
    table = build_table(rise, every_count)
    values = dict(segment_ps=(table * 1e12).tolist(), window_delay_ps=window_ps,
                  logic_delay_ps=LOGIC_DELAY_PS, **detected)
    values.update(measured_ps={code: (r * 1e12, f * 1e12) for code, (r, f) in measured.items()},
                  table_error_ps=table_error(table, rise, check_codes(every_count)) * 1e12, lowest_steps=lowest_steps(table),
                  clock_to_q_ps=clock_ps, vline=sum(run["vline"] for run in runs) / len(runs), runs=runs)
    path = write_model_input(folder / "model_input.txt", settings, values)
    return path, values


# model

def run_model(path, folder):
    """Build the model, run it on path, and return its figures and its output."""
    build = subprocess.run(["make", "-s", "model"], cwd=yqsbench.ROOT, capture_output=True, text=True)
    if build.returncode != 0:
        raise BenchError(f"make model failed: {(build.stderr or build.stdout).strip()[-400:]}")
    if not MODEL.exists():
        raise BenchError(f"no model program {MODEL}")
    result = subprocess.run([str(MODEL), str(path)], capture_output=True, text=True, timeout=1800)
    (Path(folder) / "model_output.txt").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"model exited {result.returncode}")
    return model_figures(result.stdout)


def model_figures(text):
    """update_step_ps twice (smallest, largest) and lock_time_us once, from the model's output."""
    found = {name: [] for name in MODEL_FIGURES}
    for line in text.splitlines():
        match = yqsbench.FIGURE.match(line)
        if match and match.group(1) in found:
            found[match.group(1)].append(float(match.group(2)))
    if len(found["update_step_ps"]) != 2 or len(found["lock_time_us"]) != 1:
        raise BenchError("model output lacks update_step_ps twice and lock_time_us once")
    low, high = found["update_step_ps"]
    if low > high:
        raise BenchError("model printed the largest update step first")
    return dict(update_step_ps=(low, high), lock_time_us=found["lock_time_us"][0])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", choices=sorted(yqsbench.CORNERS))
    parser.add_argument("--folder", help="run folder (default: signoff's, else build/bench/model)")
    args = parser.parse_args(argv)
    settings = yqsbench.corner(args.corner)
    folder = Path(args.folder).resolve() if args.folder else yqsbench.workdir(f"model_{settings['name']}")
    started = time.time()

    path, values = measure_blocks(settings, folder)
    for run in values["runs"]:
        print(f"table run: {len(run['codes'])} codes, period {run['period'] * 1e9:.1f} ns, "
              f"vline {run['vline']:.4f} V, "
              f"{run['analysis_s']:.0f} s analysis, {run['points']:.0f} points, {run['wall_s']:.0f} s wall")
    print(f"window {values['window_delay_ps']:.1f} ps after ckpd falls, clock to q "
          f"{values['clock_to_q_ps']:.1f} ps")
    print(f"table cost {sum(run['analysis_s'] for run in values['runs']):.0f} s analysis, "
          f"{sum(run['points'] for run in values['runs']):.0f} points")
    print(f"model input {path}")
    yqsbench.emit("table_error_ps", values["table_error_ps"])
    yqsbench.emit("lowest_delay_steps", values["lowest_steps"])
    yqsbench.emit("flip_main_ps", values["flip_main_ps"])
    yqsbench.emit("flip_zero_ps", values["flip_zero_ps"])
    yqsbench.emit("offset_code", values["code"])
    yqsbench.emit("flip_after_cal_ps", values["flip_after_cal_ps"])
    if values["table_error_ps"] > CHECK_LIMIT_PS:
        raise BenchError(f"built table misses a measured code by {values['table_error_ps']:.2f} ps, "
                         f"over {CHECK_LIMIT_PS:g} ps")

    figures = run_model(path, folder)
    yqsbench.emit("update_step_ps", figures["update_step_ps"][0])
    yqsbench.emit("update_step_ps", figures["update_step_ps"][1])
    yqsbench.emit("lock_time_us", figures["lock_time_us"])
    print(f"runtime_s {time.time() - started:.0f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
