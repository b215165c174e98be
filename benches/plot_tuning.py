#!/usr/bin/env python3
"""Plot the line delay against its code at each corner from model input files (writes a PNG)."""

import argparse
import sys
from pathlib import Path

import numpy as np

COARSE_CODES = 8
FINE_CODES = 64
SEGMENTS = 4
LOWEST_LIMIT_NS = 1.818
HIGHEST_LIMIT_NS = 2.223


def read_table(path):
    """The corner name and the 8 x 64 rising segment table (ps) of a model input file."""
    lines = [line.split("#", 1)[0].strip() for line in Path(path).read_text().splitlines()]
    lines = [line for line in lines if line]
    corner = None
    for index, line in enumerate(lines):
        words = line.split()
        if words[0] == "corner" and len(words) == 2:
            corner = words[1]
        if words[0] == "segment_ps":
            rows = [[float(v) for v in lines[index + 1 + c].split()] for c in range(COARSE_CODES)]
            table = np.array(rows)
            if corner is None or table.shape != (COARSE_CODES, FINE_CODES):
                raise ValueError(f"{path}: no corner or a misshapen table")
            return corner, table
    raise ValueError(f"{path}: no segment_ps table")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("png")
    parser.add_argument("inputs", nargs="+", help="model input files, one a corner")
    parser.add_argument("--title", default="")
    args = parser.parse_args(argv)
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(6.4, 3.6))
    for path in args.inputs:
        corner, table = read_table(path)
        # all four segments at the same code, coarse then fine
        code = np.arange(COARSE_CODES * FINE_CODES) / FINE_CODES
        axis.plot(code, SEGMENTS * table.ravel() / 1000, lw=1, label=corner)
    axis.axhline(LOWEST_LIMIT_NS, color="grey", lw=0.6, ls="--")
    axis.axhline(HIGHEST_LIMIT_NS, color="grey", lw=0.6, ls=":")
    axis.set_xlabel("coarse code + fine code / 64 (all four segments)")
    axis.set_ylabel("line delay (ns)")
    axis.set_title(args.title, fontsize=9)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(args.png, dpi=100)
    return 0


if __name__ == "__main__":
    sys.exit(main())
