#!/usr/bin/env python3
"""Run every block testbench in benches/blocks at tt and print its figures."""

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import yqsbench  # noqa: E402

BLOCKS = yqsbench.ROOT / "benches" / "blocks"


def run_one(deck):
    folder = yqsbench.ROOT / "build" / "blocks" / deck.stem
    folder.mkdir(parents=True, exist_ok=True)
    try:
        log = yqsbench.run_ngspice(deck.resolve(), folder)
    except (yqsbench.BenchError, OSError) as error:
        return deck.stem, None, str(error)
    lines = [line.strip() for line in log.splitlines() if yqsbench.FIGURE.match(line)]
    if not lines:
        return deck.stem, None, "printed no figure"
    return deck.stem, lines, None


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("decks", nargs="*")
    args = parser.parse_args(argv)
    decks = [Path(d) for d in args.decks] or sorted(BLOCKS.glob("*_tb.sp"))
    failed = 0
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        for name, lines, error in pool.map(run_one, decks):
            if error:
                failed += 1
                print(f"{name}: FAILED: {error}")
                continue
            print(f"{name}:")
            for line in lines:
                print(f"  {line}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
