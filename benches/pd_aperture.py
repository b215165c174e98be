#!/usr/bin/env python3
"""Detector flip points, offset DAC steps and the offset calibration on transistors."""

import argparse
import re
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import yqsbench  # noqa: E402

PERIOD = 2e-9
CYCLES = 3
USED_FROM = 1          # cycles before this one are start-up and are not judged
STEPS = 9
REF_START = 1.0e-9
LINE_DROP = 0.03       # vline below vdd, the line filter's drop
# Transient step settings. A 5 ps ceiling puts an edge within about 0.06 ps of a 2 ps ceiling's.
# The looser setting lets the truncation-error control take long steps between the edges; it
# moves edges and flip points by up to 0.4 ps, so the CI form uses it only where a bracket of
# a few ps or a delay of about 200 ps is wanted.
FULL_STEP = dict(options="", tmax="5p")
LOOSE_STEP = dict(options="trtol=0.5", tmax="50p")
# The DAC table with the loose step came out up to 0.29 ps short at ss, at the top codes.
TABLE_STEP = dict(options="trtol=0.25", tmax="50p")
OVERDRIVE = 50e-12     # data edge distance from the flip point for the decision time
CODES = 32
BITS = 5
EARLY_SPAN = -5e-12    # flip search range from the detector clock edge
LATE_SPAN = 50e-12
COARSE_POINTS = 12     # sweep points a run
FINE_POINTS = 12
MEDIUM_POINTS = 8      # CI form: a loose-step sweep between the coarse and the fine one
CI_FINE_POINTS = 10
CAL_SPAN = 3e-12       # bisection range around the flip point at code 0
CAL_STEPS = 4
DRIFT_LIMIT = 1.0e-12  # code 0 at the start and the end of a stepped run
PROBE_CYCLES = 2       # start-up and one judged cycle
CHECK_POINTS = 8       # tap360 settings in the check run, half at the code and half at the next
CHECK_STEP = 0.25e-12
LOOSE_MARGIN = 0.6e-12  # fine sweep beyond a bracket from loose-step runs
SIGNALS = ["ck0", "ckpd", "tap360", "q", "ck0b", "q0"]

# flip point against the 0 deg tap, the static phase error budget's share
APERTURE_BUDGET_PS = 5.0
CALIBRATED_BUDGET_PS = 3.0
DAC_RANGE_PS = 40.0
TOP = yqsbench.ROOT / "ip" / "yqs_top.spice"
MUX_HELD_PINS = 14     # t1 to t7 and th1 to th7, low at coarse code 0


def ckpd_dummies(node, tag, top=TOP):
    """The top level's ckpd dummies, renamed onto node; a top without them is an error."""
    top = Path(top)
    if not top.exists():
        raise yqsbench.BenchError(f"no top level {top}")
    lines = [line for line in top.read_text().splitlines() if re.match(r"^(xdpd|cdpd|cwpd)\w*\s", line)]
    if not any(line.startswith("xdpd") for line in lines) or not any(line.startswith("cwpd") for line in lines):
        raise yqsbench.BenchError(f"{top.name}: no ckpd dummies")
    renamed = []
    for line in lines:
        fields = line.split()
        fields[0] = f"{fields[0]}_{tag}"
        fields[1:] = [node if f == "ckpd" else "0" if f == "vss" else f"{f}_{tag}" if re.fullmatch(r"dpd\d+", f)
                      else f for f in fields[1:]]
        renamed.append(" ".join(fields))
    return "\n".join(renamed)


def tap_load(node, tag, mux="tap_mux"):
    """The load of a line tap at the top level: next segment input, mux, spine repeater, wires.
    mux names the reduced mux of mux_load() in place of the whole one."""
    rest = "" if mux != "tap_mux" else " " + " ".join(["0"] * MUX_HELD_PINS)
    return f"""\
xpair_{tag} {node} pair_{tag} vline vline 0 delay_pair
cpair_{tag} pair_{tag} 0 2f
cin_{tag} {node} 0 2f
xmux_{tag} {node}{rest} mux_{tag} vline 0 {mux}
xsp_{tag} {node} sp_{tag} lane_{tag} vdd 0 spine_rep
csp_{tag} sp_{tag} 0 8f
clane_{tag} lane_{tag} 0 20f
cw_{tag} {node} 0 10f"""


# Nets of the tap mux that coarse code 0 holds, with taps 1 to 7 low, and their levels
MUX_HELD_LOW = re.compile(r"(t[1-7]|th[1-7]|en[1-6])$")
MUX_HELD_HIGH = re.compile(r"(thb[1-7]|enb[1-6]|grp1|a[1-7]_p)$")
MUX_LOAD = "tap_mux_load"


def subckt_lines(text, name):
    """Ports and element lines of one subcircuit, continuation lines joined."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    start = [k for k, line in enumerate(joined) if re.match(rf"\s*\.subckt\s+{name}\s", line, re.I)]
    if len(start) != 1:
        raise yqsbench.BenchError(f"no single subcircuit {name}")
    body = []
    for line in joined[start[0] + 1:]:
        if re.match(r"\s*\.ends", line, re.I):
            return joined[start[0]].split()[2:], body
        if line.strip() and not line.lstrip().startswith("*"):
            body.append(line.split())
    raise yqsbench.BenchError(f"subcircuit {name} has no .ends")


def mux_load(text):
    """The tap mux cut down to what tap 0 drives at coarse code 0: every device and capacitor
    reached from t0 through nets that move, with the held nets tied to their rails. The held
    devices only draw load time in ngspice, and they are most of the mux."""
    ports, body = subckt_lines(text, "tap_mux")
    if ports[0] != "t0" or ports[-3:] != ["out", "vline", "vss"]:
        raise yqsbench.BenchError(f"tap_mux ports {ports[0]} .. {ports[-3:]} are not t0 .. out vline vss")
    rails = {"vline", "vss"}

    def level(net):
        if net in rails:
            return net
        if MUX_HELD_LOW.fullmatch(net):
            return "vss"
        if MUX_HELD_HIGH.fullmatch(net):
            return "vline"
        return None

    elements = []
    for fields in body:
        kind = fields[0][0].lower()
        if kind == "x" and len(fields) > 5 and fields[5].startswith("sky130_fd_pr__"):
            elements.append((fields, 4))
        elif kind == "c" and len(fields) >= 4:
            elements.append((fields, 2))
        else:
            raise yqsbench.BenchError(f"tap_mux: no rule for {' '.join(fields[:3])}")
    moving, kept = {"t0"}, set()
    grown = True
    while grown:
        grown = False
        for index, (fields, count) in enumerate(elements):
            nets = fields[1:1 + count]
            if index in kept or not moving.intersection(nets):
                continue
            kept.add(index)
            grown = True
            moving.update(net for net in nets if level(net) is None)
    lines = [f".subckt {MUX_LOAD} t0 out vline vss"]
    for index in sorted(kept):
        fields, count = elements[index]
        nets = [level(net) or net for net in fields[1:1 + count]]
        lines.append(" ".join([fields[0]] + nets + fields[1 + count:]))
    lines.append(f".ends {MUX_LOAD}")
    return "\n".join(lines) + "\n", len(kept), len(elements)


def register_gate(node, tag):
    """A code register's clock gate, shut: segment 0's dummy on ck0, segment 3's own on tap360."""
    return f"xgate_{tag} {node} 0 gk_{tag} gkb_{tag} vdd 0 seg_register_gate"


def code_sources(tag, codes, period=PERIOD):
    """Code lines through 1 kohm; with a list, code k holds for reference edge k."""
    codes = list(codes)
    if any(not 0 <= c < CODES for c in codes):
        raise yqsbench.BenchError(f"offset code out of range in {codes}")
    lines = []
    for bit in range(BITS):
        levels = [(c >> bit) & 1 for c in codes]
        if len(set(levels)) == 1:
            lines.append(f"v{tag}{bit} {tag}s{bit} 0 {{{levels[0]}*vdd}}")
        else:
            # change half a period before the edge, after ck0's falling edge has passed
            points = [(0.0, levels[0])]
            for k in range(1, len(levels)):
                if levels[k] != levels[k - 1]:
                    at = REF_START + k * period - period / 4
                    points += [(at, levels[k - 1]), (at + 100e-12, levels[k])]
            pwl = " ".join(f"{t:.6e} {{{v}*vdd}}" for t, v in points)
            lines.append(f"v{tag}{bit} {tag}s{bit} 0 pwl({pwl})")
        lines.append(f"r{tag}{bit} {tag}s{bit} {tag}{bit} 1k")
    return "\n".join(lines)


def edges_pwl(delays, edge, high, period=PERIOD):
    """A clock of real edges, one rising edge a period, each at its own delay from the reference
    edge; the high phase is half a period."""
    points = [(0.0, 0.0)]
    for k, delay in enumerate(delays):
        rise = REF_START + k * period + delay
        fall = rise + period / 2
        points += [(rise - edge / 2, 0.0), (rise + edge / 2, 1.0), (fall - edge / 2, 1.0), (fall + edge / 2, 0.0)]
    times = [t for t, _ in points]
    if any(b <= a for a, b in zip(times, times[1:])):
        raise yqsbench.BenchError("edge delays overlap")
    return "pwl(" + " ".join(f"{t:.6e} {{{v:g}*{high}}}" for t, v in points) + ")"


def cal_loads(tag, enable="0", top=TOP):
    """The top level's two calibration loads on a reference buffer's trim nodes, the detector
    branch's switched by enable; a top without both, or with the 0 deg copy not held off, is an
    error."""
    top = Path(top)
    if not top.exists():
        raise yqsbench.BenchError(f"no top level {top}")
    found = {}
    for line in top.read_text().splitlines():
        fields = line.split()
        if fields and re.fullmatch(r"xcal\w*", fields[0]):
            if len(fields) != 6 or fields[-1] != "cal_load":
                raise yqsbench.BenchError(f"{top.name}: unexpected calibration load line {line!r}")
            found[fields[1]] = fields
    if set(found) != {"trimpd", "trim0"}:
        raise yqsbench.BenchError(f"{top.name}: calibration loads on {sorted(found)}, not on trimpd and trim0")
    if found["trimpd"][2:5] != ["cal_en", "vline", "vss"] or found["trim0"][2:5] != ["vss", "vline", "vss"]:
        raise yqsbench.BenchError(f"{top.name}: the calibration loads are not switched by cal_en and held off")
    names = {"trimpd": f"trimpd_{tag}", "trim0": f"trim0_{tag}", "cal_en": enable, "vss": "0"}
    return "\n".join(" ".join([f"{fields[0]}_{tag}"] + [names.get(f, f) for f in fields[1:]])
                     for fields in (found["trimpd"], found["trim0"]))


def reference(tag, delays, top=TOP, mux="tap_mux", enable="0"):
    """A reference source and ref_buf with the top level's loads: both offset DACs, both
    calibration loads (the detector branch's switched by enable), the divider clock's, ck0's
    tap load and register gate, and the ckpd dummies. delays is one edge delay a cycle; the
    0 deg DAC takes code lines o<tag>0 to o<tag>4."""
    return f"""\
vsrc_{tag} src_{tag} 0 {edges_pwl(delays, 80e-12, "vdd")}
rsrc_{tag} src_{tag} ref_{tag} 50
xref_{tag} ref_{tag} ck0_{tag} ckpd_{tag} ckdiv_{tag} trim0_{tag} trimpd_{tag} vline vdd 0 ref_buf
xdac_{tag} trim0_{tag} o{tag}0 o{tag}1 o{tag}2 o{tag}3 o{tag}4 vline 0 offset_dac
xdacpd_{tag} trimpd_{tag} 0 0 0 0 0 vline 0 offset_dac
{cal_loads(tag, enable, top)}
xdivn_{tag} dv_{tag} ckdiv_{tag} 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xdivp_{tag} dv_{tag} ckdiv_{tag} vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
cdv_{tag} dv_{tag} 0 2f
cwdiv_{tag} ckdiv_{tag} 0 16f
{tap_load(f"ck0_{tag}", f"c0{tag}", mux)}
{register_gate(f"ck0_{tag}", f"c0{tag}")}
{ckpd_dummies(f"ckpd_{tag}", tag, top)}"""


def per_cycle(value, count):
    """A setting as one value a cycle; a single value holds for every cycle."""
    if isinstance(value, (int, float)):
        return [value] * count
    value = list(value)
    if len(value) != count:
        raise yqsbench.BenchError(f"{len(value)} settings for {count} cycles")
    return value


def deck(header, cells, waves, data_delay, data_period=PERIOD, delay_b=0.0, code_a=0, code_b=0,
         cycles=CYCLES, temp=None, top=TOP, step=FULL_STEP, mux="tap_mux"):
    """Two reference buffers, A giving ckpd and the 0 deg tap, B giving a 0 deg tap delayed by
    delay_b for the second detector, and a data path making the 360 deg tap. Delays and codes
    are one value, or one a cycle."""
    count = max([cycles] + [len(x) for x in (data_delay, delay_b, code_a, code_b)
                            if not isinstance(x, (int, float))])
    stop = REF_START + count * PERIOD
    temp_line = f".temp {temp}" if temp is not None else ""
    options = f"option {step['options']}\n" if step["options"] else ""
    if data_period == PERIOD:
        data = edges_pwl(per_cycle(data_delay, count), 50e-12, f"(vdd-{LINE_DROP})")
    else:
        width = data_period / 2
        data = (f"pulse(0 {{vdd-{LINE_DROP}}} {REF_START + data_delay - 25e-12:.6e} 50p 50p "
                f"{width - 50e-12:.6e} {data_period:.6e})")

    return f"""\
* pd_aperture: detector flip points and the offset DAC
.include {header}
.include {cells}
{temp_line}

vvdd vdd 0 {{vdd}}
vvline vline 0 {{vdd-{LINE_DROP}}}

* reference A: ckpd, the main detector, the 0 deg tap at code_a
{reference("a", per_cycle(0.0, count), top, mux)}
{code_sources("oa", per_cycle(code_a, count))}
xpd ckpd_a tap360 vrefn q qb vdd 0 pd_strongarm
xpd0 ckpd_a ck0_b vrefn q0 q0b vdd 0 pd_strongarm
xhold q vdd ckdiv_a hq vdd 0 retime_dff
xhold0 q0 vdd ckdiv_a hq0 vdd 0 retime_dff

* reference B, delay_b later: a 0 deg tap at code_b for the second detector
* B's 0 deg tap feeds a copy of the second detector on B's clock, so ck0_a and ck0_b carry
* the same load, and B's ckpd carries A's.
{reference("b", per_cycle(delay_b, count), top, mux)}
{code_sources("ob", per_cycle(code_b, count))}
xpdb0 ckpd_b ck0_a vrefn qb0 qb0b vdd 0 pd_strongarm
xpdb1 ckpd_b vrefn vrefn qb1 qb1b vdd 0 pd_strongarm

* 360 deg tap, 50 ps edges through 100 ohm into an out_stage
vdat_src datsrc 0 {data}
rdat datsrc datin 100
xdat datin tap360 vline 0 out_stage
{tap_load("tap360", "c360", mux)}
{register_gate("tap360", "c360")}

* vref, kit poly divider and MOS decoupling
xrtop vdd vrefn 0 sky130_fd_pr__res_high_po w=0.35 l=10
xrbot vrefn 0 0 sky130_fd_pr__res_high_po w=0.35 l=10
xcref 0 vrefn 0 0 sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.6 ps=40.6

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* ten digits, since seven print the 1 fs steps after a breakpoint as equal times
option numdgt=10
{options}tran 5p {stop:.6e} 0 {step["tmax"]}
wrdata {waves} v(vline) v(vdd) v(ck0_a) v(ckpd_a) v(tap360) v(q) v(ck0_b) v(q0)
rusage all
.endc
.end
"""


def read_waves(path, signals=SIGNALS):
    """Columns of a wrdata file by name; a missing, short or garbled file is an error."""
    path = Path(path)
    if not path.exists():
        raise yqsbench.BenchError(f"no waveform file {path}")
    lines = path.read_text().splitlines()
    if len(lines) < 10:
        raise yqsbench.BenchError(f"{path.name}: too few rows")
    names = [n.strip() for n in lines[0].split()]
    try:
        data = np.array([[float(x) for x in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise yqsbench.BenchError(f"{path.name}: garbled row") from error
    if data.ndim != 2 or data.shape[1] != len(names) or not np.all(np.isfinite(data)):
        raise yqsbench.BenchError(f"{path.name}: ragged or non-finite rows")
    waves = {}
    for k, name in enumerate(names):
        name = name.replace("v(", "").replace(")", "")
        name = {"ck0_a": "ck0", "ckpd_a": "ckpd", "ck0_b": "ck0b"}.get(name, name)
        waves[name] = data[:, k]
    for name in ["time", "vline", "vdd"] + list(signals):
        if name not in waves:
            raise yqsbench.BenchError(f"{path.name}: no column {name}")
    if np.any(np.diff(waves["time"]) <= 0):
        raise yqsbench.BenchError(f"{path.name}: time not increasing")
    return waves


def crossings(time, value, level, rising=True):
    """Interpolated times where value crosses level in the given direction."""
    above = value > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    found = []
    for k in index:
        span = time[k + 1] - time[k]
        where = (level - value[k]) / (value[k + 1] - value[k])
        # A cubic through the two points either side follows the edge better than a straight
        # line where the solver took long steps; it falls back to the line when it bends back.
        if 1 <= k < len(time) - 2:
            x = (time[k - 1:k + 3] - time[k]) / span
            roots = np.roots(np.polyfit(x, value[k - 1:k + 3] - level, 3))
            inside = [r.real for r in roots if abs(r.imag) < 1e-9 and -1e-9 <= r.real <= 1 + 1e-9]
            if len(inside) == 1:
                where = inside[0]
        found.append(time[k] + where * span)
    return np.array(found)


def nearest_edge(edges, at, period, name):
    near = edges[np.abs(edges - at) < period / 4]
    if len(near) != 1:
        raise yqsbench.BenchError(f"no single {name} edge near the ckpd edge at {at:.4e}")
    return float(near[0])


def detector_cycles(waves, period=PERIOD, minimum=2):
    """Per judged ckpd edge: tap360, ck0 and ck0b minus ckpd, and both decisions (True = early)."""
    time = waves["time"]
    half_line = float(np.median(waves["vline"])) / 2
    half_vdd = float(np.median(waves["vdd"])) / 2
    clocks = crossings(time, waves["ckpd"], half_line)
    if len(clocks) < USED_FROM + minimum:
        raise yqsbench.BenchError(f"only {len(clocks)} ckpd edges")
    edges = {name: crossings(time, waves[name], half_line) for name in ("tap360", "ck0", "ck0b")}
    result = []
    for edge in clocks[USED_FROM:]:
        if edge + period / 2 > time[-1]:
            break
        found = {name: nearest_edge(edges[name], edge, period, name) - edge for name in ("ck0", "ck0b")}
        data = edges["tap360"]
        found["tap360"] = float(data[np.argmin(np.abs(data - edge))] - edge) if len(data) else np.nan
        found["early"] = bool(np.interp(edge + period / 2, time, waves["q"]) > half_vdd)
        found["early0"] = bool(np.interp(edge + period / 2, time, waves["q0"]) > half_vdd)
        result.append(found)
    if len(result) < minimum:
        raise yqsbench.BenchError("too few judged cycles")
    return result


def settled_decision(judged, key="early"):
    """The decision of the last judged cycle. The first judged cycle still settles by a few
    tenths of a ps, so within that of the flip point the two may disagree."""
    if not judged or key not in judged[-1]:
        raise yqsbench.BenchError(f"no judged {key} decision")
    return bool(judged[-1][key])


def bisect(decide, early_end, late_end, steps=STEPS):
    """Narrow [early_end, late_end] around the early-to-late change; the ends must disagree."""
    if not decide(early_end):
        raise yqsbench.BenchError(f"not early at {early_end:.4e}")
    if decide(late_end):
        raise yqsbench.BenchError(f"not late at {late_end:.4e}")
    for _ in range(steps):
        middle = (early_end + late_end) / 2
        if decide(middle):
            early_end = middle
        else:
            late_end = middle
    return early_end, late_end


def joint_bisect(decide_many, early_ends, late_ends, steps=STEPS):
    """Several bisections sharing runs: decide_many takes a list of settings (one value per
    search) and returns, for each, one decision per search. The two ends run together."""
    early, late = list(early_ends), list(late_ends)
    first, last = decide_many([early, late])
    for k in range(len(early)):
        if not first[k]:
            raise yqsbench.BenchError(f"search {k}: not early at {early[k]:.4e}")
        if last[k]:
            raise yqsbench.BenchError(f"search {k}: not late at {late[k]:.4e}")
    for _ in range(steps):
        middle = [(a + b) / 2 for a, b in zip(early, late)]
        (decided,) = decide_many([middle])
        for k, is_early in enumerate(decided):
            if is_early:
                early[k] = middle[k]
            else:
                late[k] = middle[k]
    return early, late


def successive_approximation(early_at, bits=BITS):
    """MSB first: set the bit and keep it while the detector still calls the trial code early."""
    code = 0
    for bit in reversed(range(bits)):
        trial = code | (1 << bit)
        if early_at(trial):
            code = trial
    return code


def decision_times(waves, period=PERIOD):
    """Worst clk-to-q delay, rising and falling q, over the judged cycles."""
    time = waves["time"]
    half_line = float(np.median(waves["vline"])) / 2
    half_vdd = float(np.median(waves["vdd"])) / 2
    clocks = crossings(time, waves["ckpd"], half_line)[USED_FROM:]
    outputs = np.sort(np.concatenate([crossings(time, waves["q"], half_vdd, True),
                                      crossings(time, waves["q"], half_vdd, False)]))
    delays = []
    for edge in clocks:
        if edge + period / 2 > time[-1]:
            break
        after = outputs[(outputs > edge) & (outputs < edge + period / 2)]
        if len(after) != 1:
            raise yqsbench.BenchError(f"q did not change once after the clk edge at {edge:.4e}")
        delays.append(after[0] - edge)
    if len(delays) < 2:
        raise yqsbench.BenchError("too few q changes for the decision time")
    return max(delays)


def dac_steps(stepped_runs):
    """Added ck0 delay per code from stepped runs, each (codes, ck0 minus ckpd a cycle) with
    code 0 at its start and end. Every code must be seen, and code 0 must not drift in a run.
    Returns the table and each run's mean delay at code 0."""
    steps = {}
    base = []
    for codes, delays in stepped_runs:
        if len(codes) != len(delays):
            raise yqsbench.BenchError(f"{len(codes)} codes against {len(delays)} judged cycles")
        zero = [d for code, d in zip(codes, delays) if code == 0]
        if len(zero) < 2 or codes[-1] != 0:
            raise yqsbench.BenchError("a stepped run needs code 0 at its start and end")
        if max(zero) - min(zero) > DRIFT_LIMIT:
            raise yqsbench.BenchError(f"code 0 drifts {(max(zero) - min(zero)) * 1e12:.2f} ps in a run")
        reference = float(np.mean(zero))
        base.append(reference)
        for code, d in zip(codes, delays):
            if code:
                steps.setdefault(code, []).append(d - reference)
    missing = [c for c in range(1, CODES) if c not in steps]
    if missing:
        raise yqsbench.BenchError(f"no cycle at codes {missing}")
    drift = max(max(d for code, d in zip(codes, delays) if code == 0)
                - min(d for code, d in zip(codes, delays) if code == 0) for codes, delays in stepped_runs)
    return [0.0] + [float(np.mean(steps[c])) for c in range(1, CODES)], base, drift


def dac_figures(offsets):
    """Range and the largest and smallest step of a DAC table."""
    offsets = np.asarray(offsets, dtype=float)
    if offsets.shape != (CODES,) or offsets[0] != 0.0 or not np.all(np.isfinite(offsets)):
        raise yqsbench.BenchError("an offset DAC table is 32 finite delays from code 0 = 0")
    steps = np.diff(offsets)
    return dict(range=float(offsets[-1]), step_max=float(steps.max()), step_min=float(steps.min()))


def expected_code(ck0_skew, offsets, flip_zero):
    """Largest code whose ck0 still arrives before the second detector's flip point."""
    early = [code for code, added in enumerate(offsets) if ck0_skew + added < flip_zero]
    return max(early) if early else 0


COST_LINES = {"points": r"Accepted timepoints = (\d+)", "rejected": r"Rejected timepoints = (\d+)",
              "cpu_s": r"Total analysis time \(seconds\) = ([0-9.eE+-]+)",
              "elapsed_s": r"Total elapsed time \(seconds\) = ([0-9.eE+-]+)"}


def run_cost(log):
    """Time points and seconds of one run from ngspice's rusage report; a missing line is an error."""
    cost = {}
    for name, pattern in COST_LINES.items():
        found = re.findall(pattern, log)
        if len(found) != 1:
            raise yqsbench.BenchError(f"no single rusage line for {name}")
        cost[name] = float(found[0])
    return cost


def cost_figures(costs):
    """Runs, accepted time points, and ngspice's analysis CPU seconds and whole-run seconds
    (with the netlist parse), summed over a measurement."""
    if not costs:
        raise yqsbench.BenchError("no runs")
    return dict(runs=len(costs), points=int(sum(c["points"] for c in costs)),
                cpu_s=sum(c["cpu_s"] for c in costs), ngspice_s=sum(c["elapsed_s"] for c in costs))


class Bench:
    """One corner's run folder and its ngspice runs, two at a time."""

    def __init__(self, corner=None, folder=None, temp=None, label="pd_offset", step=FULL_STEP, reduced=False):
        self.step = step
        self.mux = MUX_LOAD if reduced else "tap_mux"
        self.costs = []
        self.settings = yqsbench.corner(corner)
        self.temp = temp
        tag = self.settings["name"] + ("" if temp is None else f"_{temp:g}C")
        self.folder = Path(folder) if folder else yqsbench.workdir(f"{label}_{tag}")
        self.folder.mkdir(parents=True, exist_ok=True)
        if temp is not None:
            self.settings["temp"] = temp
        self.header = yqsbench.header(self.folder, self.settings)
        self.cells = self.netlist()
        self.count = 0
        self.lock = threading.Lock()
        self.pool = ThreadPoolExecutor(max_workers=2)

    def netlist(self):
        """The cell netlist, with the offset DAC added where it lacks one and the cut tap mux
        where the bench uses it."""
        cells = yqsbench.netlist(self.folder)
        text = Path(cells).read_text()
        lines = [f".include {Path(cells).resolve()}"]
        if not re.search(r"^\s*\.subckt\s+offset_dac\s", text, re.I | re.M):
            source = yqsbench.ROOT / "ip" / "offset_dac.spice"
            if not source.exists():
                raise yqsbench.BenchError(f"no {source}")
            lines.append(f".include {source}")
        if self.mux != "tap_mux":
            lines.append(mux_load(text)[0])
        if len(lines) == 1:
            return cells
        path = self.folder / "cells_offset.spice"
        path.write_text("\n".join(lines) + "\n")
        return path

    def simulate(self, step=None, **settings):
        with self.lock:
            self.count += 1
            name = f"run_{self.count:02d}"
        waves = self.folder / f"{name}.txt"
        if waves.exists():
            waves.unlink()
        text = deck(self.header, self.cells, waves.name, temp=self.temp, step=step or self.step,
                    mux=self.mux, **settings)
        (self.folder / f"{name}.sp").write_text(text)
        log = yqsbench.run_ngspice(self.folder / f"{name}.sp", self.folder, cached=True)
        cost = run_cost(log)
        cost["run"] = name
        with self.lock:
            self.costs.append(cost)
        return read_waves(waves)

    def parallel(self, jobs):
        """Run a list of deck settings side by side; results in order."""
        futures = [self.pool.submit(self.simulate, **job) for job in jobs]
        return [future.result() for future in futures]


def stepped_codes(codes):
    """A stepped run's code list: code 0 for the start-up cycle and the first judged one, then
    the codes, then code 0 again."""
    return [0] * (USED_FROM + 1) + list(codes) + [0]


def flip_from_sweep(settings, measured, decisions):
    """The early-to-late change of a sweep: settings and measured offsets a cycle, decisions
    True = early. Early must hold below the change and late above it, with both seen.
    Returns (setting, measured) of the last early cycle and of the first late one."""
    if not len(settings) == len(measured) == len(decisions):
        raise yqsbench.BenchError("a sweep needs one setting, one offset and one decision a cycle")
    order = np.argsort(settings)
    decided = [bool(decisions[k]) for k in order]
    if True not in decided or False not in decided:
        raise yqsbench.BenchError("a sweep did not reach both decisions")
    change = decided.index(False)
    if any(decided[change:]) or not all(decided[:change]):
        raise yqsbench.BenchError("decisions are not early below one change and late above it")
    early, late = order[change - 1], order[change]
    return (settings[early], measured[early]), (settings[late], measured[late])


def sweep(bench, searches, steps, extra=None):
    """Sweep the tap360 delay (search "tap360", decision early) and B's delay (search "ck0b",
    decision early0) over one run each, from their given (low, high) settings."""
    count = USED_FROM + steps
    jobs = dict(extra or {})
    grids = {}
    for name, (low, high) in searches.items():
        grid = list(np.linspace(low, high, steps))
        grids[name] = grid
        jobs["data_delay" if name == "tap360" else "delay_b"] = [grid[0]] * USED_FROM + grid
    waves = bench.simulate(cycles=count, **jobs)
    judged = detector_cycles(waves)
    if len(judged) != steps:
        raise yqsbench.BenchError(f"{len(judged)} judged cycles for a {steps}-point sweep")
    found = {}
    for name, grid in grids.items():
        key = "early" if name == "tap360" else "early0"
        found[name] = flip_from_sweep(grid, [c[name] for c in judged], [c[key] for c in judged])
    return found, judged


def fine_ranges(found, points=FINE_POINTS, margin=0.0):
    """Ranges of the next sweep: each bracket widened by one step of that sweep, or margin
    where that is more, either side."""
    fine = {}
    for name, ((early_setting, _), (late_setting, _)) in found.items():
        pad = max((late_setting - early_setting) / (points - 1), margin)
        fine[name] = (early_setting - pad, late_setting + pad)
    return fine


def coarse_fine(bench, searches, extra=None):
    """A coarse sweep, then a fine one across its bracket: flip offsets in s, within a quarter
    of the fine grid."""
    found, _ = sweep(bench, searches, COARSE_POINTS, extra)
    found, _ = sweep(bench, fine_ranges(found), FINE_POINTS, extra)
    return {name: (early[1] + late[1]) / 2 for name, (early, late) in found.items()}, found


def coarse_medium_fine(bench, searches):
    """The CI form's search: coarse and medium sweeps with the loose step, then a fine sweep
    with the 5 ps step across a range wide enough for the loose step's shift."""
    found, _ = sweep(bench, searches, COARSE_POINTS)
    found, _ = sweep(bench, fine_ranges(found, MEDIUM_POINTS), MEDIUM_POINTS)
    found, _ = sweep(bench, fine_ranges(found, CI_FINE_POINTS, LOOSE_MARGIN), CI_FINE_POINTS,
                     dict(step=FULL_STEP))
    return {name: (early[1] + late[1]) / 2 for name, (early, late) in found.items()}, found


def check_codes(code, points=CHECK_POINTS):
    """B's code a cycle in the check run: the code for the start-up cycle and the first half of
    the judged ones, then the next code (the top code holds throughout)."""
    if not 0 <= code < CODES:
        raise yqsbench.BenchError(f"offset code {code} out of range")
    half = points // 2
    following = min(code + 1, CODES - 1)
    return [code] * (USED_FROM + half) + [following] * (points - half)


def check_settings(middle, points=CHECK_POINTS, step=CHECK_STEP):
    """tap360 settings a judged cycle, rising in equal steps across middle."""
    return [middle + (k - (points - 1) / 2) * step for k in range(points)]


def check_reading(judged, codes, settings, code):
    """The check run's figures: the main detector's flip against ck0 (tap360 minus ck0 between
    the last early and the first late tap360 setting) and the main flip against ckpd, both in
    s. The second detector's decision is read in the last cycle at the code and in the last at
    the next code, and the run fails unless a successive approximation would stop at the code
    (early there, late at the next; code 0 needs no early and the top code no late)."""
    codes = list(codes)[USED_FROM:]
    if not len(judged) == len(codes) == len(settings):
        raise yqsbench.BenchError(f"{len(judged)} judged cycles for {len(settings)} check settings")
    found = flip_from_sweep(settings, [c["tap360"] - c["ck0"] for c in judged], [c["early"] for c in judged])
    after = (found[0][1] + found[1][1]) / 2
    found = flip_from_sweep(settings, [c["tap360"] for c in judged], [c["early"] for c in judged])
    main = (found[0][1] + found[1][1]) / 2

    def last_at(value):
        seen = [c["early0"] for c, k in zip(judged, codes) if k == value]
        if not seen:
            raise yqsbench.BenchError(f"the check run has no judged cycle at code {value}")
        return bool(seen[-1])

    early_here = last_at(code)
    early_next = last_at(code + 1) if code + 1 < CODES else False
    if code > 0 and not early_here:
        raise yqsbench.BenchError(f"the second detector is late at code {code}: a successive approximation "
                                  f"would stop below it")
    if early_next:
        raise yqsbench.BenchError(f"the second detector is early at code {code + 1}: a successive "
                                  f"approximation would stop above {code}")
    return dict(flip_after_cal=after, flip_main_at_code=main, early_at_code=early_here,
                early_at_next=early_next)


def measure_offset(corner=None, folder=None, temp=None, full=False):
    """Flip points, the offset DAC table and the offset code at a corner (times in ps). The
    default is the CI form; full=True runs the transistor successive approximation and the
    bisection after it."""
    if full:
        return measure_offset_full(corner, folder, temp)
    return measure_offset_ci(corner, folder, temp)


def measure_offset_ci(corner=None, folder=None, temp=None):
    """The CI form, seven runs with the cut tap mux load. Which run gives which figure:

    DAC table (table step)   offset_dac_ps, ck0_skew_ps from its code 0 cycles, dac_zero_drift_ps
    probe (loose)            nothing kept, it places the sweeps
    coarse and medium sweeps nothing kept, they bracket both flips to about 1 ps
    (loose)
    fine sweeps (5 ps)       flip_main_ps, flip_zero_ps
    decision (loose)         decision_ps, 50 ps either side of the main flip
    check (5 ps)             flip_after_cal_ps and flip_main_at_code_ps from tap360 stepped
                             across the flip at the code, and the second detector's decision
                             at the code and the next

    code is the successive approximation done on the DAC table and the fine sweeps."""
    bench = Bench(corner, folder, temp, step=LOOSE_STEP, reduced=True)
    started = time.monotonic()

    codes_a, codes_b = stepped_codes(range(1, 16)) + [0], stepped_codes(range(16, CODES))
    table_job = bench.pool.submit(bench.simulate, data_delay=0.0, code_a=codes_a, code_b=codes_b,
                                  step=TABLE_STEP)

    probe = detector_cycles(bench.simulate(data_delay=0.0, cycles=PROBE_CYCLES), minimum=1)
    tap_zero, skew_zero = probe[-1]["tap360"], probe[-1]["ck0b"]
    searches = {"tap360": (EARLY_SPAN - tap_zero, LATE_SPAN - tap_zero),
                "ck0b": (EARLY_SPAN - skew_zero, LATE_SPAN - skew_zero)}
    flips, brackets = coarse_medium_fine(bench, searches)
    flip_main, flip_zero = flips["tap360"], flips["ck0b"]
    (early_tap, _), (late_tap, _) = brackets["tap360"]
    middle = (early_tap + late_tap) / 2
    decision_job = bench.pool.submit(bench.simulate, data_delay=middle - OVERDRIVE, data_period=2 * PERIOD)

    table = detector_cycles(table_job.result())
    offsets, base, drift = dac_steps([(codes_a[USED_FROM:], [c["ck0"] for c in table]),
                                      (codes_b[USED_FROM:], [c["ck0b"] for c in table])])
    ck0_skew = base[0]
    code = expected_code(ck0_skew, offsets, flip_zero)

    # A's 0 deg tap at the code against the main detector, B's at the code and the next
    # against the second detector, both in step with ckpd
    settings = check_settings(middle)
    codes = check_codes(code)
    waves = bench.simulate(data_delay=[settings[0]] * USED_FROM + settings, code_a=code, code_b=codes,
                           cycles=USED_FROM + len(settings), step=FULL_STEP)
    check = check_reading(detector_cycles(waves), codes, settings, code)
    decision = decision_times(decision_job.result())
    bench.pool.shutdown()
    cost = cost_figures(bench.costs)
    return dict(flip_main_ps=flip_main * 1e12, flip_zero_ps=flip_zero * 1e12, ck0_skew_ps=ck0_skew * 1e12,
                offset_dac_ps=[x * 1e12 for x in offsets], dac_zero_drift_ps=drift * 1e12, code=code,
                flip_after_cal_ps=check["flip_after_cal"] * 1e12, expected_code=code,
                flip_main_at_code_ps=check["flip_main_at_code"] * 1e12,
                decision_ps=decision * 1e12, branch_skew_ps=-ck0_skew * 1e12, runs=bench.count,
                time_points=cost["points"], cpu_s=cost["cpu_s"], ngspice_s=cost["ngspice_s"],
                wall_s=time.monotonic() - started)


def measure_offset_full(corner=None, folder=None, temp=None):
    """Flip points, the offset DAC table and the offset calibration at a corner (times in ps),
    with the successive approximation and the flip after it found on transistors."""
    bench = Bench(corner, folder, temp)
    started = time.monotonic()

    # DAC table, codes stepped in one run through both buffers (A's 0 deg tap against ckpd, and
    # B's, in step with A); beside it the flip points at code 0, found by sweeps of tap360
    # (main detector) and of B's ck0 (second detector)
    codes_a, codes_b = stepped_codes(range(1, 16)) + [0], stepped_codes(range(16, CODES))
    table_job = bench.pool.submit(bench.simulate, data_delay=0.0, code_a=codes_a, code_b=codes_b)
    probe = detector_cycles(bench.simulate(data_delay=0.0))
    tap_zero = float(np.mean([c["tap360"] for c in probe]))
    skew_zero = float(np.mean([c["ck0b"] for c in probe]))
    searches = {"tap360": (EARLY_SPAN - tap_zero, LATE_SPAN - tap_zero),
                "ck0b": (EARLY_SPAN - skew_zero, LATE_SPAN - skew_zero)}
    flips, brackets = coarse_fine(bench, searches)
    flip_main, flip_zero = flips["tap360"], flips["ck0b"]
    table = detector_cycles(table_job.result())
    offsets, base, drift = dac_steps([(codes_a[USED_FROM:], [c["ck0"] for c in table]),
                               (codes_b[USED_FROM:], [c["ck0b"] for c in table])])
    ck0_skew = base[0]

    # successive approximation on the second detector, B's 0 deg tap at the trial code and in
    # step with A. tap360 stays at the main flip point, as in lock: its edge kicks ckpd through
    # the main detector, by about 0.7 ps between a rising and a falling tap edge at tt.
    (early_tap, _), (late_tap, _) = brackets["tap360"]
    middle = (early_tap + late_tap) / 2
    decision_job = bench.pool.submit(bench.simulate, data_delay=middle - OVERDRIVE, data_period=2 * PERIOD)

    def early_at(code):
        return settled_decision(detector_cycles(bench.simulate(data_delay=middle, code_b=code)), "early0")

    code = successive_approximation(early_at)
    decision = decision_times(decision_job.result())

    # main detector against the 0 deg tap at that code; ckpd and tap360 do not move with it
    cal_seen = {}

    def decide_cal(settings):
        jobs = [dict(data_delay=s[0], code_a=code) for s in settings]
        out = []
        for (data_delay,), waves in zip(settings, bench.parallel(jobs)):
            judged = detector_cycles(waves)
            cal_seen[data_delay] = judged
            out.append([settled_decision(judged, "early")])
        return out

    early_cal, late_cal = joint_bisect(decide_cal, [middle - CAL_SPAN], [middle + CAL_SPAN], CAL_STEPS)
    after = [cal_seen[x][-1]["tap360"] - cal_seen[x][-1]["ck0"] for x in (early_cal[0], late_cal[0])]
    bench.pool.shutdown()
    cost = cost_figures(bench.costs)
    return dict(flip_main_ps=flip_main * 1e12, flip_zero_ps=flip_zero * 1e12, ck0_skew_ps=ck0_skew * 1e12,
                offset_dac_ps=[x * 1e12 for x in offsets], dac_zero_drift_ps=drift * 1e12, code=code,
                flip_after_cal_ps=float(np.mean(after)) * 1e12,
                expected_code=expected_code(ck0_skew, offsets, flip_zero),
                decision_ps=decision * 1e12, branch_skew_ps=-ck0_skew * 1e12, runs=bench.count,
                time_points=cost["points"], cpu_s=cost["cpu_s"], ngspice_s=cost["ngspice_s"],
                wall_s=time.monotonic() - started)


def measure_aperture(corner=None, folder=None):
    """Flip point (data minus ck0, ps), decision time (ps) and ckpd minus ck0 (ps) at code 0."""
    bench = Bench(corner, folder, label="pd_aperture")
    probe = detector_cycles(bench.simulate(data_delay=0.0))
    tap_zero = float(np.mean([c["tap360"] for c in probe]))
    skew = -float(np.mean([c["ck0"] for c in probe]))
    _, brackets = coarse_fine(bench, {"tap360": (EARLY_SPAN - tap_zero, LATE_SPAN - tap_zero)})
    (early_tap, _), (late_tap, _) = brackets["tap360"]
    flip = np.mean([x[1] for x in brackets["tap360"]]) + skew
    middle = (early_tap + late_tap) / 2
    decision = decision_times(bench.simulate(data_delay=middle - OVERDRIVE, data_period=2 * PERIOD))
    bench.pool.shutdown()
    return dict(aperture_ps=flip * 1e12, decision_ps=decision * 1e12, branch_skew_ps=skew * 1e12,
                runs=bench.count)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", choices=sorted(yqsbench.CORNERS), default=None)
    parser.add_argument("--temp", type=float, default=None, help="temperature instead of the corner's, C")
    parser.add_argument("--aperture", action="store_true", help="only the flip point at code 0")
    parser.add_argument("--full", action="store_true",
                        help="successive approximation and bisection on transistors instead of the CI form")
    parser.add_argument("--folder", type=Path, default=None, help="run folder")
    args = parser.parse_args()
    try:
        if args.aperture:
            result = measure_aperture(args.corner)
            for name in ("aperture_ps", "decision_ps", "branch_skew_ps"):
                yqsbench.emit(name, result[name])
            return 0
        result = measure_offset(args.corner, args.folder, temp=args.temp, full=args.full)
    except (yqsbench.BenchError, OSError) as error:
        print(f"pd_aperture: {error}", file=sys.stderr)
        return 1
    names = ["flip_main_ps", "flip_zero_ps", "ck0_skew_ps", "code", "expected_code", "flip_after_cal_ps"]
    if not args.full:
        names.append("flip_main_at_code_ps")
    names += ["decision_ps", "branch_skew_ps", "dac_zero_drift_ps", "runs", "time_points", "cpu_s", "ngspice_s",
              "wall_s"]
    for name in names:
        yqsbench.emit(name, result[name])
    print("offset_dac_ps = " + " ".join(f"{x:.2f}" for x in result["offset_dac_ps"]))
    table = dac_figures(result["offset_dac_ps"])
    yqsbench.emit("dac_range_ps", table["range"])
    yqsbench.emit("dac_step_max_ps", table["step_max"])
    yqsbench.emit("dac_step_min_ps", table["step_min"])
    # misses are printed as listed misses and do not stop the tests
    if abs(result["flip_after_cal_ps"]) > CALIBRATED_BUDGET_PS:
        print(f"listed miss: flip point after calibration {result['flip_after_cal_ps']:+.1f} ps is outside "
              f"+-{CALIBRATED_BUDGET_PS:g} ps")
    if table["range"] < DAC_RANGE_PS:
        print(f"listed miss: offset DAC range {table['range']:.1f} ps is under {DAC_RANGE_PS:g} ps")
    return 0


if __name__ == "__main__":
    sys.exit(main())
