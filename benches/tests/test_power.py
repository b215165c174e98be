"""Tests of the power bench's probes, averaging and shares, and of the model's logic trace."""

import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import power  # noqa: E402
from testrun import expect_failure, run_tests  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
TOP = (ROOT / "ip" / "yqs_top.spice").read_text()


def instance(text, name):
    return next(row for row in text.splitlines() if row.split()[:1] == [name])


def test_each_block_on_its_own_supply():
    text, added = power.probed_top(TOP)
    assert "vdd_line" in added and "vline_line" in added and "vdd_detectors" in added, added
    assert " vdd_line vline_line vss segment" in instance(text, "xseg2")
    assert instance(text, "xbias").split()[1:4] == ["vdd_bias", "vddl", "vline"]
    assert " vdd_spine vss spine" in instance(text, "xspine")
    assert text.splitlines()[1].startswith(".subckt yqs_top_power") or ".subckt yqs_top_power" in text


def test_unknown_instance_fails():
    broken = TOP.replace(".ends yqs_top", "xextra a b vdd vss inverter\n.ends yqs_top")
    expect_failure(lambda: power.probed_top(broken))


def test_average_power_signs_and_scale():
    time = np.linspace(0, 40e-9, 4001)
    probe = np.full_like(time, 1e-3)
    supply = np.full_like(time, -2e-3)
    found = power.average_power(time, [probe, supply], ["vp_vdd_line", "vvddl"], 1.8, 10e-9, 30e-9)
    assert abs(found["vp_vdd_line"] - 1.8) < 1e-9, found
    assert abs(found["vvddl"] - 3.6) < 1e-9, found


def test_average_over_whole_cycles():
    time = np.linspace(0, 40e-9, 40001)
    pulses = 1e-3 * (np.mod(time, 2e-9) < 0.5e-9)
    found = power.average_power(time, [pulses], ["vp_vdd_divider"], 1.8, 4e-9, 36e-9)
    assert abs(found["vp_vdd_divider"] - 0.45) < 0.005, found


def test_window_outside_the_run_fails():
    time = np.linspace(0, 20e-9, 2001)
    expect_failure(lambda: power.average_power(time, [time * 0], ["vp_vdd_line"], 1.8, 10e-9, 30e-9))


def test_shares_and_total():
    blocks = dict(line=1.5, ref_buf=0.4, detectors=0.15, divider=0.05, retime=0.04, bias=0.02, spine=0.9)
    found, total = power.shares(blocks, 0.3)
    assert abs(found["line and ref_buf"] - 1.9) < 1e-9, found
    assert abs(found["retime and bias"] - 0.06) < 1e-9, found
    assert abs(total - 2.46) < 1e-9, total
    swapped, total = power.shares(dict(blocks, line=0.4, ref_buf=1.5), 0.3)
    assert abs(swapped["line and ref_buf"] - 1.9) < 1e-9 and abs(total - 2.46) < 1e-9


BLOCKS = dict(line=1.5, ref_buf=0.4, detectors=0.15, divider=0.05, retime=0.04, bias=0.02, spine=0.9)


def test_block_outside_every_share_fails():
    expect_failure(lambda: power.shares(dict(BLOCKS, heater=5.0), 0.3))


def test_missing_block_fails():
    blocks = dict(BLOCKS)
    del blocks["divider"]
    expect_failure(lambda: power.shares(blocks, 0.3))


def test_model_trace():
    model = ROOT / "model" / "build" / "yqs_model"
    with tempfile.TemporaryDirectory() as folder:
        trace = Path(folder) / "trace.txt"
        result = subprocess.run([str(model), str(ROOT / "tests" / "cases" / "model_linear.txt"), "--trace",
                                 str(trace), "--period-ps", "2000"], capture_output=True, text=True)
        assert result.returncode == 0, result.stderr
        rows = trace.read_text().splitlines()
    marks = [row for row in rows if row.startswith("# locked_from ")]
    assert len(marks) == 1, marks
    pins = [row.split() for row in rows if not row.startswith("#")]
    first_locked = int(marks[0].split()[2])
    assert 0 < first_locked < len(pins) - 200, (first_locked, len(pins))
    assert all(len(row) == 7 for row in pins)
    assert pins[0][0] == "0" and pins[-1][0] == "1", "reset held at the start and released at the end"


def test_model_trace_needs_a_period():
    model = ROOT / "model" / "build" / "yqs_model"
    result = subprocess.run([str(model), str(ROOT / "tests" / "cases" / "model_linear.txt"), "--trace", "x.txt"],
                            capture_output=True, text=True)
    assert result.returncode != 0


if __name__ == "__main__":
    sys.exit(run_tests(dict(globals())))
