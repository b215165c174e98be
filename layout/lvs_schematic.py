#!/usr/bin/env python3
"""The segment's schematic for LVS: its six files from ip/, which hold devices only.

The drawn wires are the segment's wiring, so a capacitor element in these files would be a wire
estimate left behind; it stops the script."""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FILES = ["segment", "delay_pair", "tap_mux", "fine_load", "out_stage", "seg_register"]
OUT = ROOT / "build" / "layout" / "segment_schematic.spice"

# the kit's own capacitors are subcircuit instances (x...); a bare C element is an estimate
CAPACITOR = re.compile(r"^\s*c", re.IGNORECASE)


def check(text, name):
    for line in text.splitlines():
        if CAPACITOR.match(line):
            raise SystemExit(f"{name}: wire estimate left in the segment's schematic: {line.strip()}")
    return text


def main():
    parts = ["* segment schematic for LVS, written by layout/lvs_schematic.py from ip/"]
    for name in FILES:
        source = ROOT / "ip" / f"{name}.spice"
        if not source.is_file():
            raise SystemExit(f"{source} is missing")
        parts.append(check(source.read_text(), name))
    OUT.parent.mkdir(parents=True, exist_ok=True)
    OUT.write_text("\n".join(parts))
    print(f"{OUT.relative_to(ROOT)}: {len(FILES)} files")
    return 0


if __name__ == "__main__":
    sys.exit(main())
