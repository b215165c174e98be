#!/usr/bin/env python3
"""The segment's schematic for LVS: its six files from ip/ without the estimated wire capacitors."""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FILES = ["segment", "delay_pair", "tap_mux", "fine_load", "out_stage", "seg_register"]
OUT = ROOT / "build" / "layout" / "segment_schematic.spice"

# Every capacitor element in these files is a wire estimate; the drawn wires replace them, and
# the kit's own capacitors are subcircuit instances, which stay.
ESTIMATE = re.compile(r"^\s*c\S*\s+\S+\s+\S+\s+[\d.]+[a-z]*\s*$", re.IGNORECASE)


def strip(text, name):
    kept, dropped = [], 0
    for line in text.splitlines():
        if ESTIMATE.match(line):
            dropped += 1
            continue
        if line.lstrip()[:1] in ("c", "C"):
            raise SystemExit(f"{name}: capacitor line not understood: {line.strip()}")
        kept.append(line)
    return "\n".join(kept) + "\n", dropped


def main():
    parts = ["* segment schematic for LVS, written by layout/lvs_schematic.py from ip/; wire estimates dropped"]
    total = 0
    for name in FILES:
        source = ROOT / "ip" / f"{name}.spice"
        if not source.is_file():
            raise SystemExit(f"{source} is missing")
        text, dropped = strip(source.read_text(), name)
        parts.append(text)
        total += dropped
    OUT.parent.mkdir(parents=True, exist_ok=True)
    OUT.write_text("\n".join(parts))
    print(f"{OUT.relative_to(ROOT)}: {total} wire estimates dropped")
    return 0


if __name__ == "__main__":
    sys.exit(main())
