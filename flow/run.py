"""The tracking logic through the stock OpenROAD flow on sky130hd, and its figures."""

import argparse
import ctypes
import os
import re
import shutil
import signal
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
CORNERS = ("slow_cold", "slow_hot", "fast")
WALL_FILE = "flow_wall.txt"
# A run takes 40 to 55 minutes on two cores (2,361 s beside another flow, 3,216 s inside CI), most
# of it in detailed routing.
# Repair is bounded by pass counts in config.mk, so this limit only guards against a hang.
FLOW_MINUTES = 120
FIGURES_MINUTES = 10
GRACE_S = 30
STOP_SIGNALS = (signal.SIGINT, signal.SIGTERM, signal.SIGHUP)
PR_SET_PDEATHSIG = 1
LVS_NOTE = "LVS of the logic is not run: the flow's own `make lvs` fails as installed on this machine"

SLACK = re.compile(r"^\s*(-?\d+\.\d+)\s+slack \((MET|VIOLATED)\)\s*$")
VIOLATIONS = re.compile(r"Number of violations = (\d+)\b")
WALL = re.compile(r"^flow_wall_s = (\d+)$")
REPAIR_LOGS = {"floorplan": "2_1_floorplan.log", "cts": "4_1_cts.log", "grt": "5_1_grt.log"}
REPAIR_CALL = re.compile(r"^repair_timing\s+-")
REPAIR_LIMITS = "repair_timing limited to "
PASS_HEADER = re.compile(r"^\s*Iter\s*\|")
PASS_ROW = re.compile(r"^\s*(\d+)[*+]?\s*\|")
PASS_FINAL = re.compile(r"^\s*final\s*\|")
PASS_OTHER = re.compile(r"^(\s*\||-+$|\[)")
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


def read_repair_passes(path):
    """Setup-repair passes in a stage log, over its repair_timing calls; every call must carry the limits."""
    calls = limited = passes = 0
    table = None
    for line in read_text(path, "stage log").splitlines():
        if table is not None:
            match = PASS_ROW.match(line)
            if match:
                table.append(int(match.group(1)))
            elif PASS_FINAL.match(line):
                if not table:
                    raise BenchError(f"{path}: a repair table without passes")
                passes += max(table)
                table = None
            elif not PASS_OTHER.match(line):
                raise BenchError(f"{path}: unreadable repair table line {line.strip()!r}")
        elif REPAIR_CALL.match(line) and "-recover_power" not in line:
            calls += 1
        elif line.startswith(REPAIR_LIMITS):
            limited += 1
        elif PASS_HEADER.match(line):
            table = []
    if table is not None:
        raise BenchError(f"{path}: a repair table without its final line")
    if not calls:
        raise BenchError(f"{path}: no repair_timing call")
    if limited != calls:
        raise BenchError(f"{path}: {calls - limited} of {calls} repair_timing calls ran without the pass limits")
    return passes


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
    logs = stage_folders(work)["logs"]
    result["route_violations"] = read_violations(logs / "5_2_route.log")
    result["cells"] = int(cells["cells"])
    result["fill_tap_decap_cells"] = int(cells["fill_tap_decap_cells"])
    result["area_um2"] = cells["cell_area_um2"]
    result["core_area_um2"] = cells["core_area_um2"]
    for stage, log in REPAIR_LOGS.items():
        result[f"repair_passes_{stage}"] = read_repair_passes(logs / log)
    return result


def read_wall(path):
    """Wall time in s of the run that wrote path."""
    lines = [line.strip() for line in read_text(path, "wall time record").splitlines() if line.strip()]
    match = WALL.match(lines[0]) if len(lines) == 1 else None
    if not match:
        raise BenchError(f"{path}: not a single 'flow_wall_s = N' line")
    return int(match.group(1))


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


# process groups
# Every run goes into a session of its own, led by this script in --lead mode, so that a time-out
# or an interrupt ends the whole group. Ending only the direct child once left the detailed router
# running for twenty minutes.

def signal_group(group, number):
    try:
        os.killpg(group, number)
    except ProcessLookupError:
        pass


def group_alive(group):
    try:
        os.killpg(group, 0)
    except ProcessLookupError:
        return False
    return True


def end_group(process, grace):
    """SIGTERM to the process's group, then SIGKILL to whatever is left after grace seconds."""
    previous = {number: signal.signal(number, signal.SIG_IGN) for number in STOP_SIGNALS}
    try:
        signal_group(process.pid, signal.SIGTERM)
        deadline = time.monotonic() + grace
        while time.monotonic() < deadline:
            process.poll()
            if not group_alive(process.pid):
                break
            time.sleep(0.1)
        signal_group(process.pid, signal.SIGKILL)
        process.wait()
    finally:
        for number, handler in previous.items():
            signal.signal(number, handler)


def follow_parent(parent):
    # signoff ends a bench that runs over with SIGKILL to the bench's process group, which no
    # longer holds the flow, so the leader is told of its parent's death and ends its own group.
    def arrange():
        ctypes.CDLL(None, use_errno=True).prctl(PR_SET_PDEATHSIG, signal.SIGTERM)
        if os.getppid() != parent:
            os.kill(os.getpid(), signal.SIGTERM)
    return arrange


def lead(grace, command):
    """Run command as this session's only job; on a stop signal, end the session's group."""
    child = None

    def stop(number, frame):
        for each in STOP_SIGNALS:
            signal.signal(each, signal.SIG_IGN)
        signal_group(0, signal.SIGTERM)
        deadline = time.monotonic() + grace
        while child is not None and child.poll() is None and time.monotonic() < deadline:
            time.sleep(0.1)
        signal_group(0, signal.SIGKILL)

    for number in STOP_SIGNALS:
        signal.signal(number, stop)
    child = subprocess.Popen(command)
    return child.wait()


def stop_on_signals():
    """Turn SIGINT, SIGTERM and SIGHUP into a BenchError, so that a running group is ended."""
    def stop(number, frame):
        raise BenchError(f"stopped by {signal.Signals(number).name}")
    for number in STOP_SIGNALS:
        signal.signal(number, stop)


def run_logged(command, log, what, seconds, grace=GRACE_S, **extra):
    leader = [sys.executable, str(Path(__file__).resolve()), "--lead", str(grace), *command]
    with open(log, "w") as output:
        try:
            process = subprocess.Popen(leader, cwd=ROOT, env=environment(**extra), stdin=subprocess.DEVNULL,
                                       stdout=output, stderr=subprocess.STDOUT, start_new_session=True,
                                       preexec_fn=follow_parent(os.getpid()))
        except OSError as error:
            raise BenchError(f"{what} could not start: {error}") from None
        try:
            status = process.wait(timeout=seconds)
        except subprocess.TimeoutExpired:
            end_group(process, grace)
            raise BenchError(f"{what} did not finish in {seconds / 60:.3g} minutes and was ended; see {log}") from None
        except BaseException:
            end_group(process, grace)
            raise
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

    names = ["CORNERS", *(f"{corner.upper()}_LIB_FILES" for corner in CORNERS)]
    variables = flow_variables(work, names)
    if tuple(variables["CORNERS"].split()) != CORNERS:
        raise BenchError(f"the flow's CORNERS are {variables['CORNERS']!r}, not {' '.join(CORNERS)!r}")

    start = time.monotonic()
    run_logged(make_command(work), work / "flow.log", "the flow", FLOW_MINUTES * 60)
    wall = time.monotonic() - start

    results = stage_folders(work)["results"]
    for name in ("6_final.odb", "6_final.sdc", "6_final.spef", "6_final.v", "6_final.gds"):
        if not (results / name).is_file():
            raise BenchError(f"the flow ended without {results / name}")

    folder = figures_folder(work)
    folder.mkdir()
    command = ["openroad", "-no_splash", "-no_init", "-exit", str(FLOW / "figures.tcl")]
    run_logged(command, folder / "figures.log", "the figures' timing run", FIGURES_MINUTES * 60,
               RESULTS_DIR=str(results), FIGURES_DIR=str(folder), **variables)
    return wall


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--figures", action="store_true",
                        help="print the figures of the last run without running the flow")
    parser.add_argument("--lead", nargs=argparse.REMAINDER, help=argparse.SUPPRESS)
    args = parser.parse_args()
    if args.lead:
        return lead(float(args.lead[0]), args.lead[1:])

    stop_on_signals()
    try:
        wall = None if args.figures else run_flow()
        result = figures()
        if wall is None:
            wall = read_wall(WORK / WALL_FILE)
    except BenchError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    text = format_figures(result) + f"\nflow_wall_s = {wall:.0f}"
    if not args.figures:
        (WORK / WALL_FILE).write_text(f"flow_wall_s = {wall:.0f}\n")
        (WORK / "figures.txt").write_text(text + "\n")
    print(text)
    print(LVS_NOTE)
    return 0


if __name__ == "__main__":
    sys.exit(main())
