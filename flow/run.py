"""The tracking logic through the stock OpenROAD flow on sky130hd, and its figures."""

import argparse
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
from yqsbench import BenchError  # noqa: E402

FLOW = ROOT / "flow"
WORK = ROOT / "build" / "flow"
PLATFORM = "sky130hd"
DESIGN = "yqs_logic"
CORNERS = ("slow", "fast")
FLOW_MINUTES = 40
LVS_NOTE = "LVS of the logic is not run: the flow's own `make lvs` fails as installed on this machine"

SLACK = re.compile(r"^\s*(-?\d+\.\d+)\s+slack \((MET|VIOLATED)\)\s*$")
VIOLATIONS = re.compile(r"Number of violations = (\d+)\b")
CELL_KEYS = ("cells", "fill_tap_decap_cells", "cell_area_um2", "core_area_um2")


def stage_folders(work=WORK):
    tail = Path(PLATFORM) / DESIGN / "base"
    return {name: work / name / tail for name in ("results", "logs", "reports")}


def figures_folder(work=WORK):
    return work / "figures"


# report parsing

def read_text(path, what):
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{what} {path} is missing")
    text = path.read_text(errors="replace")
    if not text.strip():
        raise BenchError(f"{what} {path} is empty")
    return text


def read_slack(path):
    """Worst slack in an OpenSTA report_checks report, over its path groups."""
    text = read_text(path, "timing report")
    slacks = []
    for line in text.splitlines():
        if "slack (" not in line:
            continue
        match = SLACK.match(line)
        if not match:
            raise BenchError(f"{path}: unreadable slack line {line.strip()!r}")
        slacks.append(float(match.group(1)))
    if not slacks:
        raise BenchError(f"{path}: no slack in the report")
    return min(slacks)


def worst_slack(reports):
    """Per-corner slack from {corner: report} and the worst of them."""
    if not reports:
        raise BenchError("no timing reports given")
    per_corner = {corner: read_slack(path) for corner, path in reports.items()}
    return per_corner, min(per_corner.values())


def read_violations(path):
    """Violations left after the last detailed-routing pass in the route log."""
    found = VIOLATIONS.findall(read_text(path, "routing log"))
    if not found:
        raise BenchError(f"{path}: no violation count from detailed routing")
    return int(found[-1])


def read_cells(path):
    figures = {}
    for line in read_text(path, "cell report").splitlines():
        if not line.strip():
            continue
        parts = line.split()
        if len(parts) != 2 or parts[0] not in CELL_KEYS:
            raise BenchError(f"{path}: unreadable line {line.strip()!r}")
        if parts[0] in figures:
            raise BenchError(f"{path}: {parts[0]} given twice")
        try:
            value = float(parts[1])
        except ValueError:
            raise BenchError(f"{path}: {parts[0]} is not a number: {parts[1]!r}") from None
        figures[parts[0]] = value
    missing = [key for key in CELL_KEYS if key not in figures]
    if missing:
        raise BenchError(f"{path}: no {', '.join(missing)}")
    if figures["cells"] <= 0 or figures["cell_area_um2"] <= 0 or figures["core_area_um2"] <= 0:
        raise BenchError(f"{path}: a count or area is not positive")
    return figures


def figures(work=WORK):
    """Every figure of a finished run, from its reports and logs."""
    folder = figures_folder(work)
    setup, setup_worst = worst_slack({c: folder / f"setup_{c}.rpt" for c in CORNERS})
    hold, hold_worst = worst_slack({c: folder / f"hold_{c}.rpt" for c in CORNERS})
    cells = read_cells(folder / "cells.rpt")
    result = {}
    for corner in CORNERS:
        result[f"setup_slack_{corner}_ns"] = setup[corner]
        result[f"hold_slack_{corner}_ns"] = hold[corner]
    result["setup_slack_ns"] = setup_worst
    result["hold_slack_ns"] = hold_worst
    result["route_violations"] = read_violations(stage_folders(work)["logs"] / "5_2_route.log")
    result["cells"] = int(cells["cells"])
    result["fill_tap_decap_cells"] = int(cells["fill_tap_decap_cells"])
    result["area_um2"] = cells["cell_area_um2"]
    result["core_area_um2"] = cells["core_area_um2"]
    return result


def format_figures(result):
    lines = []
    for name, value in result.items():
        lines.append(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.3f}")
    return "\n".join(lines)


# running the flow

def flow_home():
    home = os.environ.get("FLOW_HOME")
    if not home or not (Path(home) / "Makefile").is_file():
        raise BenchError("FLOW_HOME does not point at OpenROAD-flow-scripts' flow folder")
    return Path(home)


def make_command(work, *targets):
    cores = min(len(os.sched_getaffinity(0)), 2)
    return ["make", "-f", str(flow_home() / "Makefile"), f"DESIGN_CONFIG={FLOW / 'config.mk'}",
            f"WORK_HOME={work}", f"NUM_CORES={cores}", *targets]


def environment(**extra):
    # A parent make's jobserver would run the flow's own targets in parallel, which it does not
    # support (a fresh run stopped on a missing floorplan SDC), so its flags are dropped.
    env = {key: value for key, value in os.environ.items() if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    # Yosys' abc needs a writable TMPDIR and a known terminal
    env.update(TMPDIR="/tmp", TERM="xterm", **extra)
    return env


def run_logged(command, log, what, minutes, **extra):
    with open(log, "w") as output:
        try:
            status = subprocess.run(command, cwd=ROOT, env=environment(**extra), stdout=output,
                                    stderr=subprocess.STDOUT, timeout=minutes * 60).returncode
        except subprocess.TimeoutExpired:
            raise BenchError(f"{what} did not finish in {minutes} minutes; see {log}") from None
        except OSError as error:
            raise BenchError(f"{what} could not start: {error}") from None
    if status != 0:
        tail = "\n".join(Path(log).read_text(errors="replace").splitlines()[-15:])
        raise BenchError(f"{what} failed with status {status}; see {log}\n{tail}")


def flow_variables(work, names):
    command = make_command(work, *(f"print-{name}" for name in names))
    done = subprocess.run(command, cwd=ROOT, env=environment(), capture_output=True, text=True)
    if done.returncode != 0:
        raise BenchError(f"the flow's variables could not be read: {done.stderr.strip()}")
    values = {}
    for line in done.stdout.splitlines():
        name, _, value = line.partition(": ")
        if name in names:
            values[name] = value.strip()
    missing = [name for name in names if not values.get(name)]
    if missing:
        raise BenchError(f"the flow does not set {', '.join(missing)}")
    return values


def run_flow(work=WORK):
    """Run the flow afresh in work, then the figures' reports; return the flow's wall time."""
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    start = time.monotonic()
    run_logged(make_command(work), work / "flow.log", "the flow", FLOW_MINUTES)
    wall = time.monotonic() - start

    results = stage_folders(work)["results"]
    for name in ("6_final.odb", "6_final.sdc", "6_final.spef", "6_final.v", "6_final.gds"):
        if not (results / name).is_file():
            raise BenchError(f"the flow ended without {results / name}")

    folder = figures_folder(work)
    folder.mkdir()
    variables = flow_variables(work, ["SLOW_LIB_FILES", "FAST_LIB_FILES"])
    command = ["openroad", "-no_splash", "-no_init", "-exit", str(FLOW / "figures.tcl")]
    run_logged(command, folder / "figures.log", "the figures' timing run", 10,
               RESULTS_DIR=str(results), FIGURES_DIR=str(folder), **variables)
    return wall


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--figures", action="store_true",
                        help="print the figures of the last run without running the flow")
    args = parser.parse_args()
    try:
        wall = None if args.figures else run_flow()
        result = figures()
    except BenchError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    text = format_figures(result)
    if wall is not None:
        (WORK / "figures.txt").write_text(text + "\n")
    print(text)
    if wall is not None:
        print(f"flow_wall_s = {wall:.0f}")
    print(LVS_NOTE)
    return 0


if __name__ == "__main__":
    sys.exit(main())
