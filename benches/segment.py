#!/usr/bin/env python3
"""The segment alone, drawn or schematic, at both ends of every coarse band.

The driver, the line filter and the tap loads around it stay schematic (benches/segtable.py).
"""

import argparse
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import line  # noqa: E402
import segtable  # noqa: E402
import yqsbench  # noqa: E402
from yqsbench import BenchError  # noqa: E402


UNARY_CROSSING = ((0, 31), (0, 32))


def unary_count_ratio(table):
    """The count 31 to 32 at coarse 0 over the mean count from fine 0 to 63 there."""
    line.require(table, [(0, 0), (0, 63), *UNARY_CROSSING])
    mean = (table[(0, 63)] - table[(0, 0)]) / 63
    if not mean > 0:
        raise BenchError("fine range at coarse 0 is not positive")
    low, high = UNARY_CROSSING
    return (table[high] - table[low]) / mean


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", choices=sorted(yqsbench.CORNERS))
    parser.add_argument("--temp", type=float, help="temperature in C, outside signoff")
    parser.add_argument("--folder", help="run folder (default: signoff's, else build/bench/segment)")
    args = parser.parse_args(argv)

    settings = yqsbench.corner(args.corner)
    if args.temp is not None:
        settings["temp"] = args.temp
    folder = Path(args.folder).resolve() if args.folder else yqsbench.workdir(
        f"segment_{settings['name']}_{settings['temp']:g}")
    folder.mkdir(parents=True, exist_ok=True)
    started = time.time()

    top = segtable.COARSE_TOP
    # both ends of every band, and at coarse 0 the count 31 to 32, into unary cell 4, which the
    # drawing weights apart from the other cells (layout/segment.py, STUB and UPPER_RUN)
    ends = segtable.band_ends(0, top)
    codes = ends[:1] + list(UNARY_CROSSING) + ends[1:]
    both, runs = segtable.measure(settings, folder, segtable.split(codes, 2))
    line.require(both, codes)
    table = line.rising(both)
    for (c, f), (rise, fall) in sorted(both.items()):
        print(f"segment {c} {f} rise {rise * 1e12:.2f} fall {fall * 1e12:.2f} ps")
    for k, run in enumerate(runs):
        print(f"run {k}: {len(run['codes'])} codes, vline {run['vline']:.4f} V, "
              f"period {run['period'] * 1e9:.1f} ns, {run['analysis_s']:.0f} s analysis, "
              f"{run['points']:.0f} points, {run['wall_s']:.0f} s wall")
    for c in range(top):
        print(f"band {c}: coarse step {line.coarse_step(table, c) * 1e12:.2f} ps, "
              f"fine range {line.fine_range(table, c) * 1e12:.2f} ps")

    yqsbench.emit("fine_per_coarse", line.fine_per_coarse(table))
    yqsbench.emit("unary_count_ratio", unary_count_ratio(table))
    yqsbench.emit("lowest_delay_ps", table[(0, 0)] * 1e12)
    yqsbench.emit("highest_delay_ps", table[(top, 63)] * 1e12)
    print(f"runtime_s {time.time() - started:.0f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as error:
        print(f"segment bench failed: {error}", file=sys.stderr)
        sys.exit(1)
