"""Tests of the shared bench plumbing: figure parsing and corner headers."""

import os
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import yqsbench  # noqa: E402


def expect_error(function, *args):
    try:
        function(*args)
    except yqsbench.BenchError:
        return
    raise AssertionError(f"{function.__name__}{args} did not fail")


def test_figures_known_values():
    text = "noise\nmin_delay_ns = 1.52\n  band_overlap_pct = -3.5e1  \nother = 2\n"
    found = yqsbench.figures(text, ["min_delay_ns", "band_overlap_pct"])
    assert found == {"min_delay_ns": 1.52, "band_overlap_pct": -35.0}


def test_figures_missing_fails():
    expect_error(yqsbench.figures, "min_delay_ns = 1.5\n", ["min_delay_ns", "max_delay_ns"])


def test_figures_garbled_fails():
    expect_error(yqsbench.figures, "min_delay_ns = 1.5.2\n", ["min_delay_ns"])
    expect_error(yqsbench.figures, "", ["min_delay_ns"])


def test_header_corners_differ():
    with tempfile.TemporaryDirectory() as folder:
        saved = {k: os.environ.pop(k) for k in list(os.environ) if k.startswith("SIGNOFF_")}
        try:
            slow = yqsbench.header(folder, yqsbench.corner("ss")).read_text()
            assert "parameters_fet_ss" in slow and ".temp 125" in slow and "vdd=1.71" in slow
            assert "res_high__cap_high" in slow
            fast = yqsbench.header(folder, yqsbench.corner("ff")).read_text()
            assert "parameters_fet_ff" in fast and ".temp -40" in fast and "res_low__cap_low" in fast
        finally:
            os.environ.update(saved)
    expect_error(yqsbench.corner, "nokit")


if __name__ == "__main__":
    from testrun import run_tests
    sys.exit(run_tests(globals()))
