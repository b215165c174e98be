#!/usr/bin/env python3
"""div8_tspc frequency range: divide ratio and decode order at 400 and 620 MHz at each corner."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import yqsbench  # noqa: E402
from edges import crossings  # noqa: E402

LOW, HIGH = 400e6, 620e6
SETTLE = 16     # cycles skipped after power-up
WINDOW = 64     # cycles checked
SETUP = 60e-12  # decode must be settled this long before the falling ck edge
SIGNALS = ["ck", "dclk", "dwin", "dhold"]


def deck(header, cells, freq, vdd):
    period = 1 / freq
    stop = (SETTLE + WINDOW + 1) * period
    return f"""div8_tspc range point at {freq / 1e6:.0f} MHz
.include {header}
.include {cells}

vdd vdd 0 {vdd}
vss vss 0 0

* ckdiv from a pulse through 50 ohm into a copy of ref_buf's divider-branch driver
vck src 0 pulse(0 {vdd} {period / 4} 50p 50p {period / 2 - 50e-12} {period})
rck src drv 50
xdn ck drv vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xdp ck drv vdd vdd sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78

xdiv ck dclk dhold dwin vdd vss div8_tspc

* real next stage: the three retime flops
xrclk dclk vdd ck clk_logic vdd vss retime_dff
xrhold dhold vdd ck hold_en vdd vss retime_dff
xrwin dwin vdd ck win vdd vss retime_dff
cclk clk_logic 0 5f
cwin win 0 40f

.control
set num_threads=1
tran {period / 50:.4g} {stop:.6g} 0 {period / 50:.4g}
wrdata range.txt v(ck) v(dclk) v(dwin) v(dhold)
.endc
.end
"""


def load(path):
    """Columns of an ngspice wrdata file as {signal: (time, volts)}."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise yqsbench.BenchError(f"unreadable waveform file {path}: {error}") from error
    if data.shape[1] != 2 * len(SIGNALS) or data.shape[0] < 10:
        raise yqsbench.BenchError(f"waveform file {path} has shape {data.shape}")
    return {name: (data[:, 2 * k], data[:, 2 * k + 1]) for k, name in enumerate(SIGNALS)}


def check(waves, freq, vdd):
    """True when the decode, sampled SETUP before every falling ck edge as the retime flops
    see it, is settled to a rail and steps through the count in order: dclk for N = 0..3,
    dwin for 4 and 5, dhold for 6. Ripple glitches earlier in the cycle are allowed."""
    period = 1 / freq
    time, volts = waves["ck"]
    start = time[0] + SETTLE * period
    stop = start + WINDOW * period
    if time[-1] < stop:
        raise yqsbench.BenchError(f"run ends at {time[-1]:.3g} s, before {stop:.3g} s")
    falls = crossings(time, volts, vdd / 2, False)
    falls = falls[(falls >= start) & (falls < stop)]
    if len(falls) != WINDOW:
        raise yqsbench.BenchError(f"{len(falls)} ck edges where {WINDOW} were driven")

    bits = {}
    for name in SIGNALS[1:]:
        time, volts = waves[name]
        sample = np.interp(falls - SETUP, time, volts)
        if np.any((sample > 0.1 * vdd) & (sample < 0.9 * vdd)):
            return False
        bits[name] = sample > vdd / 2

    cycle = np.arange(WINDOW)
    for offset in range(8):
        count = np.mod(cycle + offset, 8)
        if np.array_equal(bits["dclk"], count < 4):
            return (np.array_equal(bits["dwin"], (count == 4) | (count == 5))
                    and np.array_equal(bits["dhold"], count == 6))
    return False


def run_point(folder, settings, freq):
    folder.mkdir(parents=True, exist_ok=True)
    head = yqsbench.header(folder, settings)
    cells = yqsbench.netlist(folder)
    path = folder / "range.sp"
    path.write_text(deck(head, cells, freq, settings["vdd"]))
    yqsbench.run_ngspice(path, folder)
    return check(load(folder / "range.txt"), freq, settings["vdd"])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", default="tt,ss,ff")
    parser.add_argument("--temps", default="", help="extra temperatures in C for every corner, e.g. -40,125")
    args = parser.parse_args(argv)

    if os.environ.get("SIGNOFF_CORNER"):
        points = [yqsbench.corner()]
    else:
        points = [yqsbench.corner(name) for name in args.corners.split(",")]
        for temp in [float(t) for t in args.temps.split(",") if t]:
            for name in args.corners.split(","):
                settings = yqsbench.corner(name)
                settings["temp"] = temp
                settings["name"] = f"{name}_{temp:g}C"
                points.append(settings)

    base = yqsbench.workdir("div_range")
    counts = {LOW: 0, HIGH: 0}
    for settings in points:
        for freq in (LOW, HIGH):
            good = run_point(base / f"{settings['name']}_{freq / 1e6:.0f}", settings, freq)
            print(f"# {settings['name']} {freq / 1e6:.0f} MHz: {'ok' if good else 'FAIL'}")
            counts[freq] += good
    yqsbench.emit("div_min_ok", counts[LOW])
    yqsbench.emit("div_max_ok", counts[HIGH])
    yqsbench.emit("div_points", len(points))
    return 0 if counts[LOW] == counts[HIGH] == len(points) else 1


if __name__ == "__main__":
    try:
        sys.exit(main())
    except yqsbench.BenchError as error:
        print(f"div_range: {error}", file=sys.stderr)
        sys.exit(2)
