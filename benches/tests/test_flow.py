"""Tests of the flow script, on snippets with known figures and on short guarded runs."""

import itertools
import os
import shutil
import signal
import subprocess
import sys
import tempfile
import time
from pathlib import Path

sys.dont_write_bytecode = True
ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(ROOT / "flow"))
import run  # noqa: E402
from testrun import expect_failure  # noqa: E402

CASES = ROOT / "tests" / "cases"
SETUP_VIOLATED = CASES / "flow_setup_violated.txt"
SETUP_MET = CASES / "flow_setup_met.txt"
HOLD = CASES / "flow_hold.txt"
ROUTE_LOG = CASES / "flow_route_log.txt"
CELLS = CASES / "flow_cells.txt"
REPAIR_LOG = CASES / "flow_repair_log.txt"


def write_case(folder, name, text):
    path = Path(folder) / name
    path.write_text(text)
    return path


def test_slack_reads_its_sign_and_digits():
    assert run.read_slack(SETUP_VIOLATED) == -0.123
    assert run.read_slack(SETUP_MET) == 6.450
    assert run.read_slack(HOLD) == 0.093


def test_worst_corner_in_every_order():
    slacks = {SETUP_VIOLATED: -0.123, SETUP_MET: 6.450, HOLD: 0.093}
    for order in itertools.permutations(slacks):
        reports = dict(zip(run.CORNERS, order))
        per_corner, worst = run.worst_slack(reports)
        assert worst == -0.123
        assert per_corner == {corner: slacks[path] for corner, path in reports.items()}


def test_worst_path_group_in_a_report():
    # the asynchronous group's recovery check comes first and has the larger slack
    assert run.read_slack(SETUP_VIOLATED) == -0.123
    assert run.read_slack(SETUP_MET) == 6.450


def test_route_violations_after_the_last_pass():
    assert run.read_violations(ROUTE_LOG) == 0


def test_repair_passes():
    # the repair_design table ahead of the call runs to 8000 and must not count
    assert run.read_repair_passes(REPAIR_LOG) == 440
    log = REPAIR_LOG.read_text()
    with tempfile.TemporaryDirectory() as folder:
        twice = log.replace("global_route -start_incremental", log)
        assert run.read_repair_passes(write_case(folder, "twice.log", twice)) == 880
        expect_failure(lambda: run.read_repair_passes(Path(folder) / "missing.log"))
        unlimited = log.replace("repair_timing limited to", "repair_timing with")
        expect_failure(lambda: run.read_repair_passes(write_case(folder, "unlimited.log", unlimited)))
        no_call = log.replace("repair_timing -setup_margin", "repair_design -setup_margin")
        expect_failure(lambda: run.read_repair_passes(write_case(folder, "no_call.log", no_call)))
        garbled = log.replace("     438* |", "     43x* |")
        expect_failure(lambda: run.read_repair_passes(write_case(folder, "garbled.log", garbled)))
        unfinished = log[:log.index("    final |       9 |")]
        expect_failure(lambda: run.read_repair_passes(write_case(folder, "unfinished.log", unfinished)))


def test_cells_and_areas():
    cells = run.read_cells(CELLS)
    assert cells["cells"] == 6315
    assert cells["fill_tap_decap_cells"] == 10614
    assert cells["cell_area_um2"] == 53123.450
    assert cells["core_area_um2"] == 102034.109


def test_missing_or_garbled_reports_fail():
    with tempfile.TemporaryDirectory() as folder:
        expect_failure(lambda: run.read_slack(Path(folder) / "missing.rpt"))
        expect_failure(lambda: run.read_slack(write_case(folder, "empty.rpt", "")))
        expect_failure(lambda: run.read_slack(write_case(folder, "none.rpt", "No paths found.\n")))
        garbled = SETUP_VIOLATED.read_text().replace("-0.123   slack", "-0.1z3   slack")
        expect_failure(lambda: run.read_slack(write_case(folder, "garbled.rpt", garbled)))
        expect_failure(lambda: run.worst_slack({}))
        expect_failure(lambda: run.worst_slack({"slow": SETUP_MET, "fast": Path(folder) / "missing.rpt"}))
        expect_failure(lambda: run.read_violations(write_case(folder, "route.log", "[INFO DRT-0194] Start detail routing.\n")))
        cells = CELLS.read_text()
        expect_failure(lambda: run.read_cells(write_case(folder, "no_core.rpt", cells.replace("core_area_um2", "core"))))
        expect_failure(lambda: run.read_cells(write_case(folder, "bad_area.rpt", cells.replace("53123.450", "53,123"))))
        expect_failure(lambda: run.read_cells(write_case(folder, "twice.rpt", cells + "cells 12\n")))


def test_wall_time_record():
    with tempfile.TemporaryDirectory() as folder:
        assert run.read_wall(write_case(folder, "wall.txt", "flow_wall_s = 1339\n")) == 1339
        expect_failure(lambda: run.read_wall(Path(folder) / "missing.txt"))
        expect_failure(lambda: run.read_wall(write_case(folder, "empty.txt", "\n")))
        expect_failure(lambda: run.read_wall(write_case(folder, "garbled.txt", "flow_wall_s = 13x9\n")))
        expect_failure(lambda: run.read_wall(write_case(folder, "twice.txt", "flow_wall_s = 1\nflow_wall_s = 2\n")))


def test_figures_of_a_run():
    with tempfile.TemporaryDirectory() as folder:
        work = Path(folder)
        figures = run.figures_folder(work)
        figures.mkdir(parents=True)
        logs = run.stage_folders(work)["logs"]
        logs.mkdir(parents=True)
        setup = dict(zip(run.CORNERS, (SETUP_MET, SETUP_VIOLATED, HOLD)))
        for corner, report in setup.items():
            shutil.copy(report, figures / f"setup_{corner}.rpt")
            shutil.copy(HOLD, figures / f"hold_{corner}.rpt")
        shutil.copy(SETUP_VIOLATED, figures / f"hold_{run.CORNERS[-1]}.rpt")
        shutil.copy(CELLS, figures / "cells.rpt")
        shutil.copy(ROUTE_LOG, logs / "5_2_route.log")
        for log in run.REPAIR_LOGS.values():
            shutil.copy(REPAIR_LOG, logs / log)
        result = run.figures(work)
        assert result["setup_slack_ns"] == -0.123
        assert [result[f"setup_slack_{corner}_ns"] for corner in run.CORNERS] == [6.450, -0.123, 0.093]
        assert result["hold_slack_ns"] == -0.123
        assert result[f"hold_slack_{run.CORNERS[0]}_ns"] == 0.093
        assert result["route_violations"] == 0
        assert result["cells"] == 6315
        assert result["repair_passes_grt"] == 440
        assert "setup_slack_ns = -0.123" in run.format_figures(result).splitlines()
        (figures / f"hold_{run.CORNERS[1]}.rpt").unlink()
        expect_failure(lambda: run.figures(work))


# the guard on a run

def ended(pid, seconds=5.0):
    """True once pid has exited (gone or a zombie) within seconds."""
    deadline = time.monotonic() + seconds
    while True:
        try:
            state = Path(f"/proc/{pid}/stat").read_text().rpartition(")")[2].split()[0]
        except FileNotFoundError:
            return True
        if state in ("Z", "X"):
            return True
        if time.monotonic() > deadline:
            return False
        time.sleep(0.05)


def child_pid(path, seconds=10.0):
    deadline = time.monotonic() + seconds
    while time.monotonic() < deadline:
        if path.is_file() and path.read_text().strip():
            return int(path.read_text())
        time.sleep(0.05)
    raise AssertionError(f"the command never wrote {path}")


def sleeper(pid_file, ignore_term=False):
    """A shell that leaves a child sleeping and waits for it."""
    trap = "trap '' TERM; " if ignore_term else ""
    return ["sh", "-c", f"{trap}sleep 300 & echo $! > {pid_file}; wait"]


def test_run_status():
    with tempfile.TemporaryDirectory() as folder:
        run.run_logged(["true"], Path(folder) / "true.log", "true", 10)
        expect_failure(lambda: run.run_logged(["sh", "-c", "exit 3"], Path(folder) / "exit.log", "exit", 10))


def test_guard_ends_the_group():
    with tempfile.TemporaryDirectory() as folder:
        for ignore_term in (False, True):
            pid_file = Path(folder) / f"child_{ignore_term}"
            start = time.monotonic()
            expect_failure(lambda: run.run_logged(sleeper(pid_file, ignore_term), Path(folder) / "guard.log",
                                                  "sleeper", 1, grace=1))
            assert time.monotonic() - start < 10
            assert ended(child_pid(pid_file))


def test_stopped_runner_ends_the_group():
    # the runner stopped by SIGTERM ends the group itself, and by SIGKILL through the leader
    with tempfile.TemporaryDirectory() as folder:
        for number in (signal.SIGTERM, signal.SIGKILL):
            pid_file = Path(folder) / f"child_{number}"
            script = (f"import sys; sys.path.insert(0, {str(ROOT / 'flow')!r}); import run; run.stop_on_signals(); "
                      f"run.run_logged({sleeper(pid_file)!r}, {str(Path(folder) / 'run.log')!r}, 'sleeper', 60, grace=1)")
            runner = subprocess.Popen([sys.executable, "-c", script], stderr=subprocess.DEVNULL)
            try:
                pid = child_pid(pid_file)
                os.kill(runner.pid, number)
                assert runner.wait(timeout=10) != 0
                assert ended(pid)
            finally:
                if runner.poll() is None:
                    runner.kill()


if __name__ == "__main__":
    from testrun import run_tests
    sys.exit(run_tests(globals()))
