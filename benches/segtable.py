#!/usr/bin/env python3
"""One segment's rising and falling delay at many codes, loaded through its own register in one run."""

import argparse
import math
import re
import sys
import time
import warnings
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import yqsbench  # noqa: E402
from yqsbench import BenchError  # noqa: E402

COARSE_TOP = 7
BITS = [f"th{j}" for j in range(1, COARSE_TOP + 1)] + [f"f{b}" for b in range(6)]
PINS = [f"d{name}" for name in BITS]

# Shortest reference period per process. Half a period must cover the register's clock to
# output, the fine stage and the output stage, so that a new code has settled before the falling
# edge reaches the mux, and a whole period must exceed the slowest segment with the setup of the
# next code. The run checks both at every code.
PERIOD_NS = {"tt": 2.5, "ff": 2.5, "ss": 3.0}

# A run's period also keeps the falling input edge CLEAR_NS behind the slowest rising output
# edge. At ss and coarse 11 a segment takes 1.47 to 1.66 ns, more than half of 3 ns, so the
# falling edge entered up to 130 ps before the rising one reached the output, and the counts
# at coarse 11 spread from 0.80 to 1.32 times the mean. With 4.3 ns they spread from 0.87 to
# 1.09. The estimate below is an upper bound per process of the delay at (0, 0), the coarse
# step and the fine range in ns, and a run fails when a code leaves less than CLEAR_MIN_NS.
# In the line bench the eight-tap segment read at most 386, 120.6 and 202 ps at ss, 302, 96.5 and
# 181 ps at tt and 244, 78.3 and 169 ps at ff, over both temperature ends.
SLOWEST_NS = {"ss": (0.42, 0.125, 0.21), "tt": (0.33, 0.10, 0.19), "ff": (0.28, 0.08, 0.18)}
CLEAR_NS = 0.4
CLEAR_MIN_NS = 0.25
LAUNCH_NS = 0.5
EDGE_NS = 0.05
DATA_LEAD_NS = 0.25
DATA_EDGE_NS = 0.06
WARMUP = 2
STEP_PS = 40

# At trtol 1, the line bench's value, one code read four times in a run at ss scattered by up to
# 0.6 ps, a fifth of a fine count. The count codes at coarse 11, swept up and then down at ss and
# 125 C, gave counts that differ by 0.47 ps rms at trtol 1, 0.24 ps at 0.5 and 0.15 ps at 0.25.
# Judged one by one against the mean, every count must hold a few hundredths: at tt and -40 C the
# count 41 to 42 read 4.46 ps (1.27 of the mean) at 0.5 and 4.19 ps (1.19) at 0.25, a run of codes
# 38 to 44 on the extracted segment, for 29% more time points and the same wall time. Part of what
# is left follows vline, which lags the code's draw by several periods (1.5 ps a mV at coarse 11).
TRTOL = 0.25
WORKERS = 3

# vline lags the deck's draw, which changes with the code, so it wanders by up to 0.5 mV over a
# run, and a segment at coarse 11 and ss moves 1.5 ps a mV. Every delay is therefore scaled to
# the mean vline of the runs that are merged, by this relative sensitivity per volt. The ss value
# is the fit of an upward and a downward sweep at coarse 11 and 125 C; tt and ff follow the
# line bench's supply runs, which read 0.9 to 1.1 at tt and 0.8 at ff, scaled as at ss.
VLINE_SENSITIVITY = {"ss": 1.2, "tt": 1.1, "ff": 0.9}

# The tables run at the vline that the whole loop settles to at the corner, so that the model's
# corrections match the transistor loop's. A sink carries the whole loop's load on the line
# filter at 500 MHz, as the loop bench's supply probe reads it ("whole loop draws X mA"), less
# this deck's own mean draw; the loop bench prints the two vlines side by side. The sink starts at
# the full load, so that the operating point puts vline at the loaded value, and steps down by
# the deck's draw when the reference starts. With the code registers on vdd the deck takes 0.6 to
# 1.3 pC from vline a period, more at the higher coarse codes, whose running pairs draw. The loads
# are the supply probe's with the registers on vdd (tt, ss and ff, probe runs on the extracted
# segment).
LOOP_LOAD_A = {
    "tt": 1.177e-3,
    "ss": 1.016e-3,
    "ff": 1.399e-3,
}
DECK_CHARGE_C = 0.8e-12


def loop_load_a(settings):
    """The whole loop's load on vline at the corner's process, in A."""
    if settings["process"] not in LOOP_LOAD_A:
        raise BenchError(f"no loop load for process {settings['process']}")
    return LOOP_LOAD_A[settings["process"]]


# waveforms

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


# codes

def code_bits(coarse, fine):
    """Register bits th1..th7, f0..f5 of a code."""
    if not (0 <= coarse <= COARSE_TOP and 0 <= fine <= 63):
        raise BenchError(f"code ({coarse}, {fine}) out of range")
    return [int(coarse >= j) for j in range(1, COARSE_TOP + 1)] + [(fine >> b) & 1 for b in range(6)]


def decode(bits):
    """(coarse, fine) of register bits; coarse is None when the thermometer is broken."""
    therm, fine_bits = list(bits[:COARSE_TOP]), list(bits[COARSE_TOP:])
    ones = sum(therm)
    coarse = ones if therm == [1] * ones + [0] * (COARSE_TOP - ones) else None
    return coarse, sum(bit << k for k, bit in enumerate(fine_bits))


def check_sequence(codes):
    """A sequence may move the coarse code by at most one between neighbours."""
    if not codes:
        raise BenchError("empty code sequence")
    for code in codes:
        code_bits(*code)
    for before, after in zip(codes, codes[1:]):
        if abs(after[0] - before[0]) > 1:
            raise BenchError(f"coarse step of more than one from {before} to {after}")


def fine_sweep(coarse, start=0, stop=63):
    step = 1 if stop >= start else -1
    return [(coarse, f) for f in range(start, stop + step, step)]


def band_ends(first, last):
    """(c, 0) and (c, 63) for c from first to last, ordered so that coarse moves one step at a time."""
    codes = []
    step = 1 if last >= first else -1
    for k, c in enumerate(range(first, last + step, step)):
        codes += [(c, 0), (c, 63)] if k % 2 == 0 else [(c, 63), (c, 0)]
    return codes


def split(codes, parts):
    """Contiguous pieces of nearly equal length, each a sequence of its own."""
    if parts < 1 or len(codes) < parts:
        raise BenchError(f"cannot split {len(codes)} codes into {parts}")
    bounds = [round(len(codes) * k / parts) for k in range(parts + 1)]
    return [codes[a:b] for a, b in zip(bounds, bounds[1:])]


# timing

def slowest_s(settings, codes):
    lowest, step, span = SLOWEST_NS[settings["process"]]
    return max(lowest + step * c + span * f / 63 for c, f in codes) * 1e-9


def period_s(settings, codes=None):
    """Reference period of a run through codes, in steps of 0.1 ns."""
    shortest = PERIOD_NS[settings["process"]]
    if not codes:
        return shortest * 1e-9
    needed = 2 * (slowest_s(settings, codes) * 1e9 + CLEAR_NS)
    return max(shortest, math.ceil(round(needed * 10, 6)) / 10) * 1e-9


def reference_edges(count, period):
    return LAUNCH_NS * 1e-9 + period * np.arange(count)


def period_codes(codes, hold=1):
    """Code on the data pins in each reference period: warm-up at the first code, hold periods a
    code, and one more period so that the last code's rising edge comes through."""
    if hold < 1:
        raise BenchError(f"a code must be held for at least one period, not {hold}")
    return [codes[0]] * WARMUP + [code for code in codes for _ in range(hold)] + [codes[-1]]


# deck

def spine_load(node, name, last=False):
    """The spine repeater on a tap with the lane's 20 fF. Below the last tap it drives its
    two-section wire and the next repeater; on the last tap it is a dummy with 8 fF on out."""
    lines = [f"Xrep_{name} {node} rep_{name} lane_{name} vdd vss spine_rep",
             f"Crep_{name} rep_{name} vss 8f", f"Clane_{name} lane_{name} vss 20f"]
    if not last:
        lines += [f"Rrep_{name} rep_{name} repmid_{name} 11.75", f"Crepmid_{name} repmid_{name} vss 16f",
                  f"Rrepend_{name} repmid_{name} repend_{name} 11.75", f"Crepend_{name} repend_{name} vss 8f",
                  f"Xnext_{name} repend_{name} next_{name} nextlane_{name} vdd vss spine_rep",
                  f"Cnext_{name} next_{name} vss 8f", f"Cnextlane_{name} nextlane_{name} vss 20f"]
    return lines


def detector(node, name):
    """A pd_strongarm with node on its input, against vref.

    Its clock copies node through a controlled source, which loads nothing, so that it fires
    as node crosses mid-supply, as the detector clock does at lock."""
    return [f"Eck_{name} ck_{name} vss {node} vss 1",
            f"Xpd_{name} ck_{name} {node} vref pdq_{name} pdqb_{name} vdd vss pd_strongarm"]


def tap_load(node, name, register=False, segment=False, last=False, sense=False):
    """What a tap carries at the top level besides the segment that drives it: the spine and 10 fF
    of wire, and where named the register gate dummy, the next segment's dummies and a detector."""
    lines = [f"* {name} tap load"] + spine_load(node, name, last)
    lines.append(f"Cwire_{name} {node} vss 10f")
    if register:
        lines.append(f"Xdgate_{name} {node} vss dgclk_{name} dgclkb_{name} vdd vss seg_register_gate")
    if segment:
        lines += [f"Xdpair_{name} {node} dpair_{name} vline vline vss delay_pair",
                  f"Cdpair_{name} dpair_{name} vss 2f",
                  f"Xdmux_{name} {node} {' '.join(['vss'] * 2 * COARSE_TOP)} dmux_{name} vline vss tap_mux",
                  f"Cdwire_{name} {node} vss 4.1f"]
    if sense:
        lines += detector(node, name)
    return lines


def pwl(points, high, edge):
    """PWL text for a level sequence [(time, 0 or 1)] with the given edge time."""
    out = [(0.0, points[0][1])]
    for moment, level in points[1:]:
        if level != out[-1][1]:
            out += [(moment, out[-1][1]), (moment + edge, level)]
    tokens = [f"{t * 1e9:.4f}n {high if v else 0}" for t, v in out]
    return "pwl(" + " ".join(tokens) + ")"


def register_start(codes, vdd, pre=False):
    """Clamps that start the registers' slave nodes at the first code (sb holds the bit inverted),
    with pre also those of the segment before the measured one, at coarse 0."""
    levels = [(yqsbench.segment_net("xseg", f"xreg.xb_{name}.sb"), 0.0 if bit else vdd)
              for name, bit in zip(BITS, code_bits(*codes[0]))]
    if pre:
        levels += [(yqsbench.segment_net("xpre", f"xreg.xb_{name}.sb"), 0.0 if bit else vdd)
                   for name, bit in zip(BITS, code_bits(0, codes[0][1]))]
    return yqsbench.start_clamps(levels, tag="reg")


# coarse chain taps inside the segment, tap 0 being its input
TAPS = ["in"] + [f"xseg.t{k}" for k in range(1, COARSE_TOP + 1)]


def saved_nodes():
    return (["v(in)", "v(out)", "v(vline)", "i(vddl)"] + [f"v(xseg.{name})" for name in BITS]
            + [f"v({tap})" for tap in TAPS[1:]])


def build_deck(settings, folder, codes, vddl, period, trtol=None, hold=1, pre=False):
    """Deck of one segment stepped through codes, each held hold reference periods: the line's
    first segment, driven as the 0 deg tap is, or with pre the segment after it (chain_excess)."""
    folder = Path(folder)
    trtol = TRTOL if trtol is None else trtol
    head = yqsbench.header(folder, settings)
    cells = yqsbench.netlist(folder)
    high = settings["vdd"]
    per_period = period_codes(codes, hold)
    edges = reference_edges(len(per_period), period)
    stop = edges[-1] + 0.9 * period

    lines = ["* yucquadspine segment table", f".include {head}", f".include {cells}",
             yqsbench.parents(["segment"]), ""]
    lines += ["* supplies and the line filter, loaded as by the whole loop",
              f"Vddl vddl 0 {vddl:.4f}", f"Vdd vdd 0 {high:.4f}", "Vss vss 0 0",
              "Xbias vdd vddl vline vref vss ref_ok vss bias_ref",
              f"Isink vline vss pwl(0 {loop_load_a(settings):.5g} {LAUNCH_NS}n {loop_load_a(settings):.5g} "
              f"{LAUNCH_NS + 0.1:.3f}n {loop_load_a(settings) - DECK_CHARGE_C / period:.5g})", ""]

    lines += [f"Vref src 0 pulse(0 {high:.4f} {LAUNCH_NS}n {EDGE_NS}n {EDGE_NS}n "
              f"{period * 1e9 / 2 - EDGE_NS:.4f}n {period * 1e9:.4f}n)", "Rsrc src drv 100"]
    if pre:
        lines += ["* reference through 100 ohm into an out_stage, as the 0 deg tap, then the segment before",
                  "* the measured one, at coarse 0 and the measured fine code",
                  "Xdrive drv pre vline vss out_stage"]
        lines += tap_load("pre", "pre", register=True, sense=True)
        lines += [f"Xpre pre in {' '.join(['vss'] * COARSE_TOP)} {' '.join(PINS[COARSE_TOP:])} "
                  "vdd vdd vdd vline vss segment"]
        lines += tap_load("in", "in")
    else:
        lines += ["* reference through 100 ohm into an out_stage, as the 0 deg tap",
                  "Xdrive drv in vline vss out_stage"]
        lines += tap_load("in", "in", register=True, sense=True)
    lines.append("")

    lines += ["* segment, window open, reset released",
              f"Xseg in out {' '.join(PINS)} vdd vdd vdd vline vss segment"]
    lines += tap_load("out", "out", segment=True)
    lines.append("")

    # Each pin changes DATA_LEAD_NS before a reference edge, after the output edge that loaded
    # the last code and before the one that loads this code.
    lines.append("* code pins, 60 ps edges through 100 ohm")
    bits = [code_bits(*code) for code in per_period]
    for k, pin in enumerate(PINS):
        history = [(0.0, bits[0][k])]
        history += [(edge - DATA_LEAD_NS * 1e-9, b[k]) for edge, b in zip(edges[1:], bits[1:])]
        lines += [f"V{pin} {pin}_x 0 {pwl(history, high, DATA_EDGE_NS * 1e-9)}",
                  f"R{pin} {pin}_x {pin} 100"]
    lines.append("")

    lines.append("* register at the first code")
    lines += register_start(codes, high, pre)
    lines.append("")

    saved = " ".join(saved_nodes())
    lines += [".control", "set num_threads=1", "option noinit", "option klu", f"option trtol={trtol}",
              f"save {saved}", f"tran {STEP_PS}p {stop * 1e9:.4f}n", f"wrdata waves.txt {saved}",
              "rusage time traniter tranpoints", "quit", ".endc", ".end", ""]
    return "\n".join(lines)


# measurement

def pair_edges(inputs, outputs, period):
    """Output edge for each input edge: the one after it and before the next input edge.

    The last input edge's span ends a period after it, and output edges after that span are
    not judged. An extra or a missing output edge in a span fails, and so does an output edge
    before the first input edge."""
    inputs = np.asarray(inputs, dtype=float)
    outputs = np.asarray(outputs, dtype=float)
    if inputs.size == 0:
        raise BenchError("no input edges")
    bounds = np.append(inputs, inputs[-1] + period)
    if np.any(np.diff(bounds) <= 0):
        raise BenchError("input edges out of order")
    early = outputs[outputs <= inputs[0]]
    if early.size:
        raise BenchError(f"output edge at {early[0] * 1e9:.3f} ns before the first input edge")
    paired = []
    for start, stop in zip(bounds, bounds[1:]):
        inside = outputs[(outputs > start) & (outputs < stop)]
        if inside.size != 1:
            raise BenchError(f"{inside.size} output edges after the input edge at {start * 1e9:.3f} ns")
        paired.append(inside[0])
    return np.array(paired) - inputs


def period_edges(crossing_times, edges, period, offset):
    """The one crossing in each period's half that starts offset after its reference edge."""
    found = []
    for edge in edges:
        start = edge + offset
        inside = crossing_times[(crossing_times >= start) & (crossing_times < start + period / 2)]
        if inside.size != 1:
            raise BenchError(f"{inside.size} input edges in the half period from {start * 1e9:.3f} ns")
        found.append(inside[0])
    return np.array(found)


def check_codes(time_s, bit_waves, vline, moments, expected):
    """Every register bit must sit settled at its code's level at each moment.

    Settled means beyond 20% or 80% of vline; a bit on the way reads as a failure."""
    bit_waves = np.asarray(bit_waves, dtype=float)
    if bit_waves.shape != (len(BITS), np.size(time_s)):
        raise BenchError("expected one waveform per register bit")
    for moment, code in zip(moments, expected):
        k = int(np.searchsorted(time_s, moment))
        if k >= np.size(time_s):
            raise BenchError(f"run ends before {moment * 1e9:.3f} ns")
        volts = np.array([np.interp(moment, time_s, wave) for wave in bit_waves])
        if np.any((volts > 0.2 * vline) & (volts < 0.8 * vline)):
            raise BenchError(f"register not settled at {moment * 1e9:.3f} ns for {code}")
        seen = decode([int(v > vline / 2) for v in volts])
        if seen != tuple(code):
            raise BenchError(f"register holds {seen} at {moment * 1e9:.3f} ns, {tuple(code)} intended")


def settle_margin(time_s, bit_waves, vline, starts, moments):
    """Least time from a register bit's last sample between 20% and 80% of vline to the moment
    it was checked at, over the spans from starts to moments."""
    time_s = np.asarray(time_s, dtype=float)
    moving = np.zeros(time_s.size, dtype=bool)
    for wave in bit_waves:
        wave = np.asarray(wave, dtype=float)
        moving |= (wave > 0.2 * vline) & (wave < 0.8 * vline)
    margins = []
    for start, moment in zip(starts, moments):
        inside = moving & (time_s >= start) & (time_s <= moment)
        if inside.any():
            margins.append(moment - time_s[inside][-1])
    return min(margins) if margins else float("inf")


def measure_waves(path, codes, period, hold=1):
    """Rising and falling delay of each code in a run's waveform file, with the run's checks.

    Code k (after the warm-up) is loaded on the rising output edge of the first of its hold
    periods. Its falling delay is read in the last of them, its rising delay in the period after
    them. The falling edge of a load's own period comes a few hundred ps after the fine cells
    switch: at ss and 125 C on the extracted segment, (0, 8) after (0, 7) fell 3.4 ps sooner
    there than in the next period at the same code, and (0, 16) after (0, 15) 4.0 ps sooner, as
    a cell just switched on has not yet charged, while the rising delays agreed within 0.3 ps."""
    time_s, columns = read_waves(path, len(saved_nodes()))
    vin, vout, v_line, supply = columns[:4]
    per_period = period_codes(codes, hold)
    edges = reference_edges(len(per_period), period)
    if time_s[-1] < edges[-1] + period / 2:
        raise BenchError(f"{path} ends at {time_s[-1] * 1e9:.3f} ns, before its last period")
    vline = mean_over(time_s, v_line, edges[0], time_s[-1])
    level = vline / 2

    rise_in = period_edges(crossings(time_s, vin, level), edges, period, 0.0)
    fall_in = period_edges(crossings(time_s, vin, level, rising=False), edges[:-1], period, period / 2)
    rise = pair_edges(rise_in, crossings(time_s, vout, level), period)
    fall = pair_edges(fall_in, crossings(time_s, vout, level, rising=False), period)

    # a new code must have settled before the falling edge reaches the mux on its tap
    bit_waves = columns[4:4 + len(BITS)]
    taps = [vin] + columns[4 + len(BITS):]
    arrivals = [period_edges(crossings(time_s, taps[code[0]], level, rising=False), [start], period, 0.0)[0]
                for code, start in zip(per_period, fall_in)]
    check_codes(time_s, bit_waves, vline, arrivals, per_period)
    margin = settle_margin(time_s, bit_waves, vline, rise_in, arrivals)

    every_fall = period_edges(crossings(time_s, vin, level, rising=False), edges, period, period / 2)
    clearance = float(np.min(every_fall - rise_in - rise))
    if clearance < CLEAR_MIN_NS * 1e-9:
        raise BenchError(f"{path}: falling input edge {clearance * 1e12:.0f} ps after a rising "
                         f"output edge, under {CLEAR_MIN_NS * 1e3:.0f} ps")

    first = WARMUP
    drift = (mean_over(time_s, v_line, edges[first], edges[first] + period)
             - mean_over(time_s, v_line, edges[-1], edges[-1] + period / 2))
    # vline while each measured edge runs through the segment
    rise_at = [first + hold * (k + 1) for k in range(len(codes))]
    fall_at = [first + hold * (k + 1) - 1 for k in range(len(codes))]
    if rise_at and rise_at[-1] >= len(rise):
        raise BenchError(f"{path}: {len(rise)} rising edges for {len(codes)} codes held {hold} periods")
    rise_vline = [mean_over(time_s, v_line, rise_in[k], rise_in[k] + rise[k]) for k in rise_at]
    fall_vline = [mean_over(time_s, v_line, fall_in[k], fall_in[k] + fall[k]) for k in fall_at]
    found = dict(codes=list(codes), rise=[rise[k] for k in rise_at],
                 fall=[fall[k] for k in fall_at], vline=vline,
                 rise_vline=rise_vline, fall_vline=fall_vline,
                 load=-mean_over(time_s, supply, edges[first], time_s[-1]),
                 span=time_s[-1] - edges[first], margin=margin, clearance=clearance, drift=drift, repeat=rise[first] - rise[first - 1])
    if len(found["rise"]) != len(codes):
        raise BenchError(f"{path}: {len(found['rise'])} rising delays for {len(codes)} codes")
    return found


RUSAGE = {"analysis_s": r"Total analysis time \(seconds\) = ([0-9.eE+-]+)",
          "points": r"Transient timepoints = ([0-9]+)",
          "iterations": r"Transient iterations = ([0-9]+)"}


def run_cost(log):
    """ngspice's own count of the run: analysis seconds, time points, iterations."""
    cost = {}
    for name, pattern in RUSAGE.items():
        match = re.search(pattern, log)
        if not match:
            raise BenchError(f"ngspice log lacks {name}")
        cost[name] = float(match.group(1))
    return cost


def run_sweep(settings, folder, codes, vddl=None, period=None, trtol=None, hold=1, pre=False):
    """One run through codes; rise and fall in s per code, vline, load and cost."""
    check_sequence(codes)
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    vddl = settings["vdd"] if vddl is None else vddl
    period = period_s(settings, codes) if period is None else period
    deck = folder / "segtable.sp"
    deck.write_text(build_deck(settings, folder, codes, vddl, period, trtol, hold, pre))
    waves = folder / "waves.txt"
    waves.unlink(missing_ok=True)
    started = time.time()
    log = yqsbench.run_ngspice(deck, folder, cached=True)
    found = measure_waves(waves, codes, period, hold)
    found.update(run_cost(log), period=period, wall_s=time.time() - started)
    return found


def normalise(runs, sensitivity, reference=None):
    """Rise and fall of each run scaled to the reference vline (default: the runs' mean)."""
    if reference is None:
        reference = sum(run["vline"] for run in runs) / len(runs)
    scaled = []
    for run in runs:
        if len(run.get("rise_vline", [])) != len(run["rise"]) or len(run.get("fall_vline", [])) != len(run["fall"]):
            raise BenchError("a run lacks vline at its edges")
        scaled.append(dict(run, vline=reference,
                           rise=[d * (1 + sensitivity * (v - reference)) for d, v in zip(run["rise"], run["rise_vline"])],
                           fall=[d * (1 + sensitivity * (v - reference)) for d, v in zip(run["fall"], run["fall_vline"])]))
    return scaled


def merge(runs, sensitivity=None):
    """{code: (rise, fall)} over runs, scaled to their mean vline when sensitivity is given; a
    code measured twice must agree within 0.5 ps."""
    if sensitivity is not None:
        runs = normalise(runs, sensitivity)
    table = {}
    for run in runs:
        for code, rise, fall in zip(run["codes"], run["rise"], run["fall"]):
            if code in table and abs(table[code][0] - rise) > 0.5e-12:
                raise BenchError(f"code {code} measured {table[code][0] * 1e12:.2f} and "
                                 f"{rise * 1e12:.2f} ps")
            table[code] = (rise, fall)
    return table


# A segment inside the line is driven by the segment before it, whose output edge is slower than
# that of an out_stage driven from the reference: at ss and 125 C, in a four-segment extracted
# line at the lowest codes, segments 1 and 2 read 420.4 and 420.0 ps, segment 0 (driven as the
# 0 deg tap) 414.7 ps and the one-segment table 416.2 ps, and the transistor loop at tt read
# 14.4 ps later than the model's tables at the same codes. The previous segment's tail alone
# (schematic tap select, fine loads and output stage, with the extracted wiring of the fine node,
# the output stage's middle node and the output) moved the table by 0.3 ps only, and the whole
# segment before it 4.9 ps, so the table runs carry the first segment's drive, and one short run
# with a segment before the measured one (at coarse 0 and the measured fine code) gives the
# excess of a driven segment at CHAIN_FINES. Three of the line's four segments are driven so,
# the first by the 0 deg tap; each table entry takes CHAIN_SHARE of the excess at its fine code,
# interpolated between CHAIN_FINES, so that four entries at one code add up to the line.
CHAIN_FINES = (0, 32, 63)
CHAIN_SHARE = 0.75
CHAIN_HOLD = 2


def chain_codes():
    return [(0, f) for f in CHAIN_FINES]


def chain_run(settings, folder):
    """The run with a segment before the measured one, at chain_codes()."""
    return run_sweep(settings, folder, chain_codes(), hold=CHAIN_HOLD, pre=True)


def chain_excess(table, chained, runs, sensitivity):
    """{fine: (rise, fall) excess} of the driven segment over the table at CHAIN_FINES, the chained
    run scaled to the mean vline of the table runs."""
    reference = sum(run["vline"] for run in runs) / len(runs)
    scaled = normalise([chained], sensitivity, reference)[0]
    found = dict(zip(scaled["codes"], zip(scaled["rise"], scaled["fall"])))
    missing = [code for code in chain_codes() if code not in found or code not in table]
    if missing:
        raise BenchError(f"chained run or table lacks {missing}")
    return {f: (found[(0, f)][0] - table[(0, f)][0], found[(0, f)][1] - table[(0, f)][1]) for f in CHAIN_FINES}


def with_chain(table, excess, share=CHAIN_SHARE):
    """table with share of the excess added to every entry at its fine code."""
    fines = sorted(excess)
    rise = [excess[f][0] for f in fines]
    fall = [excess[f][1] for f in fines]
    return {(c, f): (r + share * float(np.interp(f, fines, rise)), d + share * float(np.interp(f, fines, fall)))
            for (c, f), (r, d) in table.items()}


def measure(settings, folder, sequences, vddl=None, workers=WORKERS, period=None, trtol=None):
    """Runs of the sequences side by side; the merged table and the runs."""
    folder = Path(folder)
    with ThreadPoolExecutor(max_workers=workers) as pool:
        jobs = [pool.submit(run_sweep, settings, folder / f"run{k}", codes, vddl, period, trtol)
                for k, codes in enumerate(sequences)]
        try:
            runs = [job.result() for job in jobs]
        except BaseException:
            pool.shutdown(cancel_futures=True)
            raise
    return merge(runs, VLINE_SENSITIVITY[settings["process"]]), runs


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", choices=sorted(yqsbench.CORNERS))
    parser.add_argument("--temp", type=float)
    parser.add_argument("--coarse", type=int, nargs="+", default=[0])
    parser.add_argument("--fine", type=int, nargs="+", default=list(range(64)))
    parser.add_argument("--runs", type=int, default=1)
    parser.add_argument("--period", type=float, help="reference period in ns")
    parser.add_argument("--trtol", type=float, default=TRTOL)
    parser.add_argument("--folder")
    args = parser.parse_args(argv)
    settings = yqsbench.corner(args.corner)
    if args.temp is not None:
        settings["temp"] = args.temp
    folder = Path(args.folder).resolve() if args.folder else yqsbench.workdir(
        f"segtable_{settings['name']}_{settings['temp']:g}")
    codes = []
    for k, coarse in enumerate(args.coarse):
        fines = sorted(args.fine) if k % 2 == 0 else sorted(args.fine, reverse=True)
        codes += [(coarse, f) for f in fines]
    period = None if args.period is None else args.period * 1e-9
    table, runs = measure(settings, folder, split(codes, args.runs), period=period, trtol=args.trtol)
    for code, (rise, fall) in sorted(table.items()):
        print(f"segment {code[0]} {code[1]} rise {rise * 1e12:.2f} fall {fall * 1e12:.2f} ps")
    for run in runs:
        print(f"run vline {run['vline']:.4f} V, load {run['load'] * 1e3:.3f} mA, "
              f"warm-up repeat {run['repeat'] * 1e12:+.2f} ps, clearance {run['clearance'] * 1e12:.0f} ps, "
              f"{run['analysis_s']:.0f} s analysis, "
              f"{run['points']:.0f} points, {run['wall_s']:.0f} s wall")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as error:
        print(f"segment table failed: {error}", file=sys.stderr)
        sys.exit(1)
