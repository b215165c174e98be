"""Tests of the flow script's reading of its reports, on snippets with known figures."""

import shutil
import sys
import tempfile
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


def write_case(folder, name, text):
    path = Path(folder) / name
    path.write_text(text)
    return path


def test_slack_reads_its_sign_and_digits():
    assert run.read_slack(SETUP_VIOLATED) == -0.123
    assert run.read_slack(SETUP_MET) == 6.450
    assert run.read_slack(HOLD) == 0.093


def test_worst_corner_in_either_order():
    for order in (("slow", SETUP_VIOLATED, "fast", SETUP_MET), ("slow", SETUP_MET, "fast", SETUP_VIOLATED)):
        reports = {order[0]: order[1], order[2]: order[3]}
        per_corner, worst = run.worst_slack(reports)
        assert worst == -0.123
        assert per_corner[order[0]] == run.read_slack(order[1])


def test_worst_path_group_in_a_report():
    # the asynchronous group's recovery check comes first and has the larger slack
    assert run.read_slack(SETUP_VIOLATED) == -0.123
    assert run.read_slack(SETUP_MET) == 6.450


def test_route_violations_after_the_last_pass():
    assert run.read_violations(ROUTE_LOG) == 0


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


def test_figures_of_a_run():
    with tempfile.TemporaryDirectory() as folder:
        work = Path(folder)
        figures = run.figures_folder(work)
        figures.mkdir(parents=True)
        logs = run.stage_folders(work)["logs"]
        logs.mkdir(parents=True)
        shutil.copy(SETUP_MET, figures / "setup_slow.rpt")
        shutil.copy(SETUP_VIOLATED, figures / "setup_fast.rpt")
        shutil.copy(HOLD, figures / "hold_slow.rpt")
        shutil.copy(HOLD, figures / "hold_fast.rpt")
        shutil.copy(CELLS, figures / "cells.rpt")
        shutil.copy(ROUTE_LOG, logs / "5_2_route.log")
        result = run.figures(work)
        assert result["setup_slack_ns"] == -0.123
        assert result["setup_slack_slow_ns"] == 6.450
        assert result["hold_slack_ns"] == 0.093
        assert result["route_violations"] == 0
        assert result["cells"] == 6315
        assert "setup_slack_ns = -0.123" in run.format_figures(result).splitlines()
        (figures / "hold_fast.rpt").unlink()
        expect_failure(lambda: run.figures(work))


if __name__ == "__main__":
    from testrun import run_tests
    sys.exit(run_tests(globals()))
