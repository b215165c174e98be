"""Tests of the logic power script's reading of stimuli and of OpenSTA's power report."""

import math
import sys
import tempfile
from pathlib import Path

sys.dont_write_bytecode = True
ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(ROOT / "flow"))
import logic_power  # noqa: E402
from testrun import expect_failure  # noqa: E402

CASES = ROOT / "tests" / "cases"
REPORT = CASES / "flow_power_report.txt"
STIMULUS = CASES / "logic_stimulus_short.txt"


def write_case(folder, name, text):
    path = Path(folder) / name
    path.write_text(text)
    return path


def test_power_report_in_milliwatts():
    rows = logic_power.read_power(REPORT)
    total = rows["Total"]
    assert math.isclose(total["total"], 3.720121, rel_tol=1e-6)
    assert math.isclose(total["internal"], 2.487712, rel_tol=1e-6)
    assert math.isclose(total["leakage"], 2.377026e-05, rel_tol=1e-6)
    assert math.isclose(rows["Clock"]["total"], 1.354230, rel_tol=1e-6)


def test_power_report_garbled_or_missing_fails():
    text = REPORT.read_text()
    with tempfile.TemporaryDirectory() as folder:
        expect_failure(lambda: logic_power.read_power(Path(folder) / "missing.rpt"))
        expect_failure(lambda: logic_power.read_power(write_case(folder, "empty.rpt", "")))
        no_total = "\n".join(line for line in text.splitlines() if not line.startswith("Total"))
        expect_failure(lambda: logic_power.read_power(write_case(folder, "no_total.rpt", no_total)))
        garbled = text.replace("3.720121e-03", "3.72012Ze-03")
        expect_failure(lambda: logic_power.read_power(write_case(folder, "garbled.rpt", garbled)))
        short = text.replace("2.377026e-08", "")
        expect_failure(lambda: logic_power.read_power(write_case(folder, "short.rpt", short)))
        # parts that no longer add up to the total mean a column was misread
        wrong_total = text.replace("3.720121e-03", "4.720121e-03")
        expect_failure(lambda: logic_power.read_power(write_case(folder, "wrong.rpt", wrong_total)))


def test_stimulus_reads_cycles_and_window():
    cycles, locked_from = logic_power.read_stimulus(STIMULUS)
    assert len(cycles) == 64
    assert locked_from == 16
    assert cycles[0] == (0, 0, 0, 0, 0, 6, 0)
    assert cycles[6] == (1, 1, 1, 1, 1, 0, 4293)


def test_missing_or_bad_stimulus_fails():
    good = "# locked_from 1\n0 0 0 0 0 0 0\n1 1 0 1 0 2 0\n"
    with tempfile.TemporaryDirectory() as folder:
        expect_failure(lambda: logic_power.read_stimulus(Path(folder) / "missing.txt"))
        expect_failure(lambda: logic_power.logic_power(Path(folder) / "missing.txt", Path(folder) / "run"))
        assert logic_power.read_stimulus(write_case(folder, "good.txt", good))[1] == 1
        bad = {
            "no_window": good.replace("# locked_from 1\n", ""),
            "window_twice": "# locked_from 0\n" + good,
            "window_past_end": good.replace("locked_from 1", "locked_from 2"),
            "short_line": good.replace("1 1 0 1 0 2 0", "1 1 0 1 0 2"),
            "not_decimal": good.replace("1 1 0 1 0 2 0", "1 1 0 1 0 0x2 0"),
            "out_of_range": good.replace("1 1 0 1 0 2 0", "1 1 0 1 0 16 0"),
            "no_cycles": "# locked_from 0\n",
        }
        for name, text in bad.items():
            expect_failure(lambda: logic_power.read_stimulus(write_case(folder, f"{name}.txt", text)))


def test_unknown_values_in_the_window_are_counted():
    header = "$scope module replay $end\n$var wire 1 ! clk $end\n$var wire 4 \" addr $end\n$upscope $end\n"
    with tempfile.TemporaryDirectory() as folder:
        clean = write_case(folder, "clean.vcd", header + "#0\n0!\nb0110 \"\n#8\n1!\n")
        assert logic_power.count_unknown(clean) == 0
        unknown = write_case(folder, "unknown.vcd", header + "#0\nx!\nb01x0 \"\n#8\n1!\n")
        assert logic_power.count_unknown(unknown) == 2


def test_missing_netlist_fails():
    kept = logic_power.RESULTS, logic_power.FLOW_LOCK
    with tempfile.TemporaryDirectory() as folder:
        try:
            logic_power.RESULTS = Path(folder) / "results"
            logic_power.FLOW_LOCK = Path(folder) / "flow.lock"
            expect_failure(lambda: logic_power.logic_power(STIMULUS, Path(folder) / "run"))
        finally:
            logic_power.RESULTS, logic_power.FLOW_LOCK = kept


if __name__ == "__main__":
    from testrun import run_tests
    sys.exit(run_tests(globals()))
