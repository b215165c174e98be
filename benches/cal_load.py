#!/usr/bin/env python3
"""Calibration load: the detector clock's added delay with cal_en high, and the branch skew with it off."""

import argparse
import re
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import pd_aperture  # noqa: E402
import yqsbench  # noqa: E402

PERIOD = pd_aperture.PERIOD
REF_START = pd_aperture.REF_START
LINE_DROP = pd_aperture.LINE_DROP

# cal_en for each reference edge. A cycle is judged when cal_en was already at its level for
# the edge before, so that the load has settled: cycle 1 off, 3 and 4 on, 6 off.
STATES = (0, 0, 1, 1, 1, 0, 0)

# cal_en moves a quarter period after an edge, while trimpd and ckpd are high. Connecting the
# discharged cells there takes their charge from the high node, the case that could put a
# second edge on ckpd, and every cycle is checked for exactly one edge.
SWITCH_AFTER = PERIOD / 4
SWITCH_EDGE = 100e-12

# judged cycles at the same cal_en level must agree to this
DRIFT_LIMIT = 0.5e-12
COLUMNS = ("time", "vline", "vdd", "ck0", "ckpd", "ivline", "ivdd")
STEP = dict(options="", tmax="5p")


def enable_pwl(states, period=PERIOD):
    """cal_en levels (0 or 1, one a reference edge) as a PWL of vdd, each change SWITCH_AFTER
    the edge before it."""
    states = [int(s) for s in states]
    if not states or any(s not in (0, 1) for s in states):
        raise yqsbench.BenchError(f"cal_en states {states} are not 0 and 1")
    points = [(0.0, states[0])]
    for k in range(1, len(states)):
        if states[k] != states[k - 1]:
            at = REF_START + (k - 1) * period + SWITCH_AFTER
            points += [(at, states[k - 1]), (at + SWITCH_EDGE, states[k])]
    return "pwl(" + " ".join(f"{t:.6e} {{{v}*vdd}}" for t, v in points) + ")"


def judged_cycles(states):
    """Indices of the cycles whose cal_en level also held for the edge before."""
    return [k for k in range(1, len(states)) if states[k] == states[k - 1]]


def deck(header, cells, waves, temp, states=STATES, top=pd_aperture.TOP, step=STEP):
    """One reference buffer with the top level's loads, both detectors on ckpd, and cal_en
    stepped through states."""
    count = len(states)
    stop = REF_START + count * PERIOD
    options = f"option {step['options']}\n" if step["options"] else ""
    data = pd_aperture.edges_pwl([0.0] * count, 50e-12, f"(vdd-{LINE_DROP})")
    return f"""\
* cal_load: detector clock delay with the calibration load on and off
.include {header}
.include {cells}
.temp {temp}

vvdd vdd 0 {{vdd}}
vvline vline 0 {{vdd-{LINE_DROP}}}

* reference buffer, detector branch load switched by cal_en
{pd_aperture.reference("a", [0.0] * count, top, pd_aperture.MUX_LOAD, enable="cal_en")}
{pd_aperture.code_sources("oa", [0])}
vcal calsrc 0 {enable_pwl(states)}
rcal calsrc cal_en 1k

* detectors as at the top level, the 360 deg tap from an out_stage
xpd ckpd_a tap360 vref q qb vdd 0 pd_strongarm
xpd0 ckpd_a ck0_a vref q0 q0b vdd 0 pd_strongarm
vdat datsrc 0 {data}
rdat datsrc datin 100
xdat datin tap360 vline 0 out_stage
ctap360 tap360 0 30f
vvref vref 0 {{vdd/2}}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
{options}tran 5p {stop:.6e} 0 {step["tmax"]}
wrdata {waves} v(vline) v(vdd) v(ck0_a) v(ckpd_a) i(vvline) i(vvdd)
.endc
.end
"""


def read_waves(path):
    """Columns of the run's wrdata file by name; a missing, short or garbled file is an error."""
    path = Path(path)
    if not path.exists():
        raise yqsbench.BenchError(f"no waveform file {path}")
    lines = path.read_text().splitlines()
    if len(lines) < 10:
        raise yqsbench.BenchError(f"{path.name}: too few rows")
    names = [re.sub(r"^v\((\w+)\)$", r"\1", name) for name in lines[0].split()]
    names = [re.sub(r"^i\(v(\w+)\)$", r"i\1", name) for name in names]
    names = [{"ck0_a": "ck0", "ckpd_a": "ckpd"}.get(name, name) for name in names]
    try:
        data = np.array([[float(x) for x in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise yqsbench.BenchError(f"{path.name}: garbled row") from error
    if data.ndim != 2 or data.shape[1] != len(names) or not np.all(np.isfinite(data)):
        raise yqsbench.BenchError(f"{path.name}: ragged or non-finite rows")
    waves = {name: data[:, k] for k, name in enumerate(names)}
    missing = [name for name in COLUMNS if name not in waves]
    if missing:
        raise yqsbench.BenchError(f"{path.name}: no column {', '.join(missing)}")
    if np.any(np.diff(waves["time"]) <= 0):
        raise yqsbench.BenchError(f"{path.name}: time not increasing")
    return waves


def cycle_edges(time_s, volts, level, count, period=PERIOD):
    """The rising edge of each reference cycle, as its delay from the reference edge; a cycle
    with no rising edge, or with more than one edge either way, is an error."""
    rising = pd_aperture.crossings(time_s, volts, level, rising=True)
    falling = pd_aperture.crossings(time_s, volts, level, rising=False)
    if time_s[-1] < REF_START + count * period - period / 4:
        raise yqsbench.BenchError(f"the run ends before reference cycle {count - 1} is over")
    delays = []
    for k in range(count):
        start = REF_START + k * period
        inside = rising[(rising >= start) & (rising < start + period)]
        if inside.size != 1:
            raise yqsbench.BenchError(f"{inside.size} rising edges in reference cycle {k}")
        if np.count_nonzero((falling >= start) & (falling < start + period)) > 1:
            raise yqsbench.BenchError(f"more than one falling edge in reference cycle {k}")
        delays.append(float(inside[0] - start))
    return np.array(delays)


def cycle_means(time_s, values, count, period=PERIOD):
    """Mean of values over each reference cycle, from the running trapezoidal integral."""
    if time_s[0] > REF_START or time_s[-1] < REF_START + count * period - 1e-12:
        raise yqsbench.BenchError(f"the run does not cover {count} reference cycles")
    running = np.concatenate([[0.0], np.cumsum(0.5 * (values[1:] + values[:-1]) * np.diff(time_s))])
    bounds = np.interp(REF_START + period * np.arange(count + 1), time_s, running)
    return np.diff(bounds) / period


def load_figures(waves, states=STATES, period=PERIOD):
    """From the judged cycles, in s and A: cal_load (ckpd's rising delay with cal_en high against
    low), off_skew and on_skew (ck0 minus ckpd), ckpd_off (ckpd's delay from the reference edge,
    load off), and the extra current drawn from vline and vdd with the load on."""
    states = [int(s) for s in states]
    judged = judged_cycles(states)
    on = [k for k in judged if states[k] == 1]
    off = [k for k in judged if states[k] == 0]
    if not on or not off:
        raise yqsbench.BenchError("the judged cycles need cal_en both low and high")
    level = float(np.median(waves["vline"])) / 2
    ckpd = cycle_edges(waves["time"], waves["ckpd"], level, len(states), period)
    ck0 = cycle_edges(waves["time"], waves["ck0"], level, len(states), period)
    for name, cycles in (("on", on), ("off", off)):
        spread = ckpd[cycles].max() - ckpd[cycles].min()
        if spread > DRIFT_LIMIT:
            raise yqsbench.BenchError(f"ckpd moves {spread * 1e12:.2f} ps between the judged {name} cycles")
    added = float(ckpd[on].mean() - ckpd[off].mean())
    if not added > 0:
        raise yqsbench.BenchError(f"ckpd is {-added * 1e12:.2f} ps earlier with the load on")
    # the sources' currents are positive into their + node, so a draw reads negative
    drawn = {name: -cycle_means(waves["time"], waves[f"i{name}"], len(states), period) for name in ("vline", "vdd")}
    return dict(cal_load=added, off_skew=float(np.mean(ck0[off] - ckpd[off])),
                on_skew=float(np.mean(ck0[on] - ckpd[on])), ckpd_off=float(ckpd[off].mean()),
                vline_extra=float(drawn["vline"][on].mean() - drawn["vline"][off].mean()),
                vdd_extra=float(drawn["vdd"][on].mean() - drawn["vdd"][off].mean()))


def cells(folder):
    """The cell netlist, with the offset DAC and the calibration load where it lacks them, and
    the cut tap mux."""
    netlist = yqsbench.netlist(folder)
    text = Path(netlist).read_text()
    lines = [f".include {Path(netlist).resolve()}"]
    for block in ("offset_dac", "cal_load"):
        if not re.search(rf"^\s*\.subckt\s+{block}\s", text, re.I | re.M):
            source = yqsbench.ROOT / "ip" / f"{block}.spice"
            if not source.exists():
                raise yqsbench.BenchError(f"no {source}")
            lines.append(f".include {source}")
    lines.append(pd_aperture.mux_load(text)[0])
    path = Path(folder) / "cells_cal_load.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def measure_cal_load(settings, folder):
    """The calibration load at the corner and temperature of settings (a yqsbench.corner() dict).
    Returns, in ps and uA: cal_load_ps, off_skew_ps, on_skew_ps, ckpd_ps (ckpd's rising delay
    from the reference source's edge, load off), vline_extra_ua and vdd_extra_ua (added draw
    with the load on at 500 MHz), and wall_s."""
    started = time.monotonic()
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header = yqsbench.header(folder, settings)
    waves = folder / "cal_load.txt"
    waves.unlink(missing_ok=True)
    path = folder / "cal_load.sp"
    # The deck states the temperature itself: under signoff the header is the corner's, and the
    # model bench also measures ss at -40 C. The last .temp of a deck is the one ngspice uses.
    path.write_text(deck(header, cells(folder), waves.name, settings["temp"]))
    yqsbench.run_ngspice(path, folder, cached=True)
    found = load_figures(read_waves(waves))
    return dict(cal_load_ps=found["cal_load"] * 1e12, off_skew_ps=found["off_skew"] * 1e12,
                on_skew_ps=found["on_skew"] * 1e12, ckpd_ps=found["ckpd_off"] * 1e12,
                vline_extra_ua=found["vline_extra"] * 1e6, vdd_extra_ua=found["vdd_extra"] * 1e6,
                wall_s=time.monotonic() - started)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", choices=sorted(yqsbench.CORNERS), default=None)
    parser.add_argument("--temp", type=float, default=None, help="temperature instead of the corner's, C")
    parser.add_argument("--folder", type=Path, default=None, help="run folder")
    args = parser.parse_args(argv)
    try:
        settings = yqsbench.corner(args.corner)
        if args.temp is not None:
            settings["temp"] = args.temp
        folder = args.folder or yqsbench.workdir(f"cal_load_{settings['name']}_{settings['temp']:g}C")
        found = measure_cal_load(settings, folder)
    except (yqsbench.BenchError, OSError) as error:
        print(f"cal_load: {error}", file=sys.stderr)
        return 1
    for name in ("cal_load_ps", "off_skew_ps", "on_skew_ps", "ckpd_ps", "vline_extra_ua", "vdd_extra_ua", "wall_s"):
        yqsbench.emit(name, found[name])
    return 0


if __name__ == "__main__":
    sys.exit(main())
