"""Tests of the segment bench's netlist assembly."""

import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import segment  # noqa: E402
from yqsbench import BenchError  # noqa: E402

DRAWN = """* flat segment
.subckt SEGMENT in out dth1 vline vss
xm1 out in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
"""


def expect_failure(action):
    try:
        action()
    except BenchError:
        return
    raise AssertionError("no failure")


def test_defined_names():
    assert segment.defined(DRAWN + ".SUBCKT tap_mux a b\n.ends\n  .subckt x1 a\n") == {"segment", "tap_mux", "x1"}
    assert segment.defined("* .subckt commented\nxsub a b subckt\n") == set()


def test_drawn_segment_kept_and_fixture_added():
    with tempfile.TemporaryDirectory() as folder:
        given = Path(folder) / "drawn.spice"
        given.write_text(DRAWN)
        text = segment.fixture_netlist(folder, str(given)).read_text()
    names = segment.defined(text)
    assert set(segment.FIXTURE) <= names
    assert text.lower().count(".subckt segment ") == 1
    assert text.startswith("* flat segment")


def test_schematic_segment_from_ip():
    with tempfile.TemporaryDirectory() as folder:
        given = Path(folder) / "leaves.spice"
        given.write_text(".subckt delay_pair in out vline vss\n.ends delay_pair\n")
        text = segment.fixture_netlist(folder, str(given)).read_text()
    assert text.lower().count(".subckt delay_pair ") == 1
    assert ".subckt segment " in text


def test_missing_netlist_fails():
    with tempfile.TemporaryDirectory() as folder:
        expect_failure(lambda: segment.fixture_netlist(folder, str(Path(folder) / "missing.spice")))


if __name__ == "__main__":
    from testrun import run_tests
    sys.exit(run_tests(globals()))
