#!/usr/bin/env python3
"""Plot a settling run's phase error and line code against time (writes a PNG)."""

import argparse
import csv
import sys
from pathlib import Path

import numpy as np


def read(folder):
    folder = Path(folder)
    errors = np.loadtxt(folder / "phase_error.csv", delimiter=",", skiprows=1, ndmin=2)
    with open(folder / "updates.csv") as handle:
        rows = list(csv.DictReader(handle))
    if errors.shape[0] < 2 or not rows:
        raise ValueError(f"{folder}: no traces")
    return errors, rows


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="settling run folder with phase_error.csv and updates.csv")
    parser.add_argument("png")
    parser.add_argument("--title", default="")
    args = parser.parse_args(argv)
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    errors, rows = read(args.folder)
    time_ns = [float(row["time_ns"]) for row in rows]
    fine = [sum(int(row[f"fine{s}"]) for s in range(4)) for row in rows]
    coarse = [sum(int(row[f"coarse{s}"]) for s in range(4)) for row in rows]
    locked = [int(row["locked"]) for row in rows]

    # Until the first load window the registers hold their reset code, some 900 ps short;
    # those edges are left out so the scale shows the settling.
    shown = errors[np.abs(errors[:, 1]) < 250e-12]
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.2), sharex=True, dpi=100)
    top.plot(shown[:, 0] * 1e9, shown[:, 1] * 1e12, ".", markersize=2)
    top.axhline(0, color="gray", linewidth=0.5)
    top.set_ylabel("360 deg tap error (ps)")
    top.set_title(args.title, fontsize=9)
    bottom.step(time_ns, fine, where="post", label="fine count F (four segments)")
    bottom.step(time_ns, [min(fine) + 10 * v for v in locked], where="post", label="lock flag")
    if len(set(coarse)) > 1:
        bottom.step(time_ns, [4 * c for c in coarse], where="post", label="coarse sum x4")
    bottom.set_ylabel("code")
    bottom.set_xlabel("time (ns)")
    bottom.legend(fontsize=7, loc="lower right")
    figure.tight_layout()
    figure.savefig(args.png)
    return 0


if __name__ == "__main__":
    sys.exit(main())
