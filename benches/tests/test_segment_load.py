import re
import sys
import tempfile
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import segment_load as bench  # noqa: E402

VLINE = 1.77
PERIOD = bench.PERIOD
STEP = 5e-12


def square(time, delay, periods_start=1e-9, edge=50e-12):
    """A 50 % clock starting low, first rise at periods_start + delay, with linear edges."""
    phase = np.mod(time - periods_start - delay, PERIOD)
    running = time >= periods_start + delay
    level = np.clip(phase / edge, 0, 1) - np.clip((phase - PERIOD / 2) / edge, 0, 1)
    return np.where(running, level, 0.0) * VLINE


def waves(delay=400e-12):
    time = np.arange(0, 20e-9, STEP)
    return time, square(time, 0), square(time, delay)


def raises(function, *args):
    try:
        function(*args)
    except bench.LoadError:
        return True
    return False


# edge counting

def test_clean_clock_has_no_errors():
    time, vin, vout = waves()
    assert bench.edge_errors(time, vin, vout, VLINE, 2e-9, time[-1]) == []


def test_late_output_still_pairs():
    time, vin, vout = waves(delay=1.3e-9)
    assert bench.edge_errors(time, vin, vout, VLINE, 2e-9, time[-1]) == []


def test_extra_pulse_is_caught():
    time, vin, vout = waves()
    glitch = (time > 10.9e-9) & (time < 11.1e-9)
    vout = np.where(glitch, VLINE, vout)
    errors = bench.edge_errors(time, vin, vout, VLINE, 2e-9, time[-1])
    texts = [text for _, text in errors]
    assert "extra output rise" in texts and "extra output fall" in texts
    assert all(10.8e-9 < moment < 11.2e-9 for moment, _ in errors)


def test_missing_pulse_is_caught():
    time, vin, vout = waves()
    gap = (time > 9.3e-9) & (time < 10.6e-9)
    vout = np.where(gap, 0.0, vout)
    texts = [text for _, text in bench.edge_errors(time, vin, vout, VLINE, 2e-9, time[-1])]
    assert texts.count("missing output rise") == 1 and texts.count("missing output fall") == 1


def test_swapped_polarity_is_caught():
    time, vin, vout = waves()
    errors = bench.edge_errors(time, vin, VLINE - vout, VLINE, 2e-9, time[-1])
    assert any(text == "output level opposite to the input" for _, text in errors)


def test_runt_is_caught():
    time, vin, vout = waves()
    bump = (time > 10.7e-9) & (time < 10.8e-9)
    vout = np.where(bump, 0.6 * VLINE, vout)
    texts = [text for _, text in bench.edge_errors(time, vin, vout, VLINE, 2e-9, time[-1])]
    assert texts == ["output runt"]


def test_errors_before_start_are_left_out():
    time, vin, vout = waves()
    glitch = (time > 2.9e-9) & (time < 3.0e-9)
    vout = np.where(glitch, VLINE, vout)
    assert bench.edge_errors(time, vin, vout, VLINE, 4e-9, time[-1]) == []
    assert bench.edge_errors(time, vin, vout, VLINE, 2e-9, time[-1]) != []


# codes and read-back

def test_code_bits_and_decode():
    bits = bench.code_bits(4, 32)
    assert bits[:7] == (1, 1, 1, 1, 0, 0, 0)
    assert bits[7:] == (0, 0, 0, 0, 0, 1)
    assert bench.decode(bits) == (4, 32)
    assert bench.decode(bench.code_bits(3, 31)) == (3, 31)
    assert bench.decode(bench.code_bits(7, 63)) == (7, 63)
    broken = (1, 0, 1) + (0,) * 4 + (0,) * 6
    assert bench.decode(broken) == (None, 0)
    assert raises(bench.code_bits, 8, 0) and raises(bench.code_bits, 0, 64)


def test_read_bits_inverts_the_slave_node():
    state = np.full((13, 3), VLINE)
    state[0, :] = 0.0
    state[12, 2] = 0.1
    bits = bench.read_bits(state, VLINE)
    assert bits[0].tolist() == [1, 1, 1] and bits[1].tolist() == [0, 0, 0]
    assert bits[12].tolist() == [0, 0, 1]
    assert raises(bench.read_bits, np.zeros((12, 3)), VLINE)
    assert raises(bench.read_bits, np.zeros((17, 3)), VLINE)


def history(time, changes):
    """Bits over time from [(moment, code bits)], code 0 before the first."""
    bits = np.zeros((len(bench.BITS), time.size), dtype=int)
    for moment, code in changes:
        bits[:, time >= moment] = np.array(code)[:, None]
    return bits


def test_window_checks():
    time = np.arange(0, 40e-9, 10e-12)
    low, high = bench.code_bits(3, 31), bench.code_bits(4, 32)
    windows = [(10e-9, 14e-9, low, high), (22e-9, 26e-9, high, low)]
    good = history(time, [(0, low), (10.6e-9, high), (22.6e-9, low)])
    assert bench.check_windows(time, good, windows, 5e-9) == []
    outside = history(time, [(0, low), (10.6e-9, high), (18e-9, low)])
    failures = bench.check_windows(time, outside, windows, 5e-9)
    assert any("outside" in text for _, text in failures)
    missed = history(time, [(0, low), (10.6e-9, high)])
    failures = bench.check_windows(time, missed, windows, 5e-9)
    assert [index for index, _ in failures] == [1]
    half = list(high)
    half[12] = 0
    partial = history(time, [(0, low), (10.6e-9, tuple(half)), (22.6e-9, low)])
    failures = bench.check_windows(time, partial, windows, 5e-9)
    assert {index for index, _ in failures} == {0, 1}


def test_register_instance():
    text = ".subckt segment in out\nXmux a b tap_mux\nXreg out win rst_n seg_register\n.ends\n"
    assert bench.register_instance(text) == "xreg"
    assert raises(bench.register_instance, ".subckt segment in out\n.ends\n")


# input files

def test_missing_or_garbled_waves_fail():
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "waves.txt"
        assert raises(bench.load_waves, path, 2)
        path.write_text("0 0.1 0 0.2\n1e-12 0.1 1e-12 nan\n")
        assert raises(bench.load_waves, path, 2)
        path.write_text("0 0.1 0 0.2\n1e-12 0.1 1e-12\n")
        assert raises(bench.load_waves, path, 2)
        path.write_text("0 0.1 0 0.2\n1e-12 0.1 2e-12 0.3\n")
        assert raises(bench.load_waves, path, 2)
        path.write_text("0 0.1 0 0.2\n1e-12 0.1 1e-12 0.3\n")
        time, columns = bench.load_waves(path, 2)
        assert time.tolist() == [0, 1e-12] and columns[1].tolist() == [0.2, 0.3]


def test_bad_waveform_shapes_fail():
    time, vin, vout = waves()
    assert raises(bench.edge_errors, time, vin[:-1], vout, VLINE, 2e-9, time[-1])
    assert raises(bench.edge_errors, time, vin, vout, VLINE, 30e-9, 40e-9)
    assert raises(bench.level_edges, time, np.full(time.size, np.nan), VLINE)


# cases and parts

def test_all_cases():
    cases = bench.all_cases(16)
    assert len(cases) == 2 + 16 + 6 * 33
    # the walk from the code after the reset up to the phase cases' lower code
    assert bench.decode(bench.AFTER_RESET) == (1, 31)
    assert [c.code for c in cases[:2]] == [bench.code_bits(2, 31), bench.code_bits(3, 31)]
    assert not cases[0].counted and not cases[1].counted
    phase = [c for c in cases if c.section == "phase"]
    assert [c.phase for c in phase] == list(range(16))
    assert phase[0].code == bench.code_bits(4, 32) and phase[1].code == bench.code_bits(3, 31)
    # from the lowest code, across the groups and into the top code
    assert sorted({c.section for c in cases if c.section != "phase" and c.counted}) == [
        (0, 0), (0, 63), (3, 0), (3, 63), (6, 0), (6, 63)]
    step = [c for c in cases if c.section == (6, 63)]
    assert step[0].step == "setup" and not step[0].counted
    assert step[1].code == bench.code_bits(7, 63) and step[2].code == bench.code_bits(6, 63)
    assert [c.phase for c in step[1:]] == [p for p in range(16) for _ in (0, 1)]
    assert sum(not c.counted for c in cases) == 8


def test_split_keeps_every_case_in_order():
    cases = list(range(214))
    parts = bench.split(cases, 3, head=4)
    assert [x for part in parts for x in part] == cases
    assert [len(part) for part in parts] == [69, 72, 73]
    assert [len(part) for part in bench.split(list(range(10)), 3)] == [3, 4, 3]
    assert raises(bench.split, [], 3) and raises(bench.split, cases, 0)


def test_schedule_phases_and_codes():
    low, high = bench.code_bits(3, 31), bench.code_bits(4, 32)
    windows, changes = bench.schedule(low, [(0, high), (8, low)], 16, first=30e-9)
    assert windows[0][:2] == (30e-9, 30e-9 + 2 * PERIOD) and windows[0][3] == low
    assert abs(windows[2][0] - windows[1][0] - (bench.SPACING + PERIOD / 2)) < 1e-15
    assert windows[1][2:] == (low, high) and windows[2][2:] == (high, low)
    assert abs(changes[0][0] - 23e-9) < 1e-15 and changes[0][1] == low and abs(changes[1][0] - (windows[0][1] + PERIOD / 2)) < 1e-15
    assert all(w[0] > c[0] for w, (c) in zip(windows[1:], changes[1:]))


def test_schedule_keeps_a_frame_after_a_phase_wrap():
    low, high = bench.code_bits(3, 31), bench.code_bits(4, 32)
    frames = [(15, high), (0, low), (0, high), (15, low)]
    windows, changes = bench.schedule(low, frames, 16)
    gaps = [b[0] - a[1] for a, b in zip(windows[1:], windows[2:])]
    assert min(gaps) >= PERIOD - 1e-15
    assert abs(gaps[0] - (PERIOD + PERIOD / 16)) < 1e-15 and abs(gaps[1] - PERIOD) < 1e-15
    assert all(w[0] > c[0] + PERIOD / 4 for w, c in zip(windows[1:], changes[1:]))


# power-up

SEGMENT = (".subckt segment in out\nXreg out win rst_n " + " ".join(bench.INPUTS) + " "
           + " ".join(f"q{b}" for b in bench.BITS) + " vline vss seg_register\n.ends\n")


def test_deck_instances_match_the_subcircuits():
    root = Path(bench.__file__).resolve().parent.parent / "ip"

    def ports(name):
        text = re.sub(r"\n\+", " ", (root / f"{name}.spice").read_text())
        return next(row for row in text.splitlines() if row.lower().startswith(f".subckt {name} ")).split()[2:]

    low, high = bench.code_bits(3, 31), bench.code_bits(4, 32)
    windows, changes = bench.schedule(low, [(0, high)], 16)
    settings = dict(name="tt", vdd=1.8)
    with tempfile.TemporaryDirectory() as folder:
        cells = Path(folder) / "cells.spice"
        cells.write_text("* no cells\n")
        text, _, count = bench.deck(settings, ("header.spice", cells), windows, changes, "xreg",
                                    Path(folder) / "waves.txt")
    lines = text.splitlines()
    segment = next(line for line in lines if line.startswith("xseg ")).split()
    mux = next(line for line in lines if line.startswith("xmux ")).split()
    assert segment[-1] == "segment" and len(segment) - 2 == len(ports("segment"))
    assert segment[3:3 + 13] == bench.INPUTS and "dth7" in segment and "dth8" not in segment
    assert mux[-1] == "tap_mux" and len(mux) - 2 == len(ports("tap_mux")) and mux[1] == "out"
    assert count == 3 + 13


def test_register_outputs():
    assert bench.register_outputs(SEGMENT) == [f"q{b}" for b in bench.BITS]
    short = SEGMENT.replace(" qf5 ", " ")
    assert raises(bench.register_outputs, short)


def test_startup_ic():
    outputs = [f"q{b}" for b in bench.BITS]
    text = bench.startup_ic("xreg", outputs, bench.STARTUP_BITS, VLINE)
    lines = text.splitlines()
    assert len(lines) == 4 * 13 + 1
    assert ".ic v(xseg.xreg.xb_th3.m)=1.770" in lines and ".ic v(xseg.xreg.xb_th3.sb)=0.000" in lines
    assert ".ic v(xseg.xreg.xb_th4.m)=0.000" in lines and ".ic v(xseg.xreg.xb_th4.mb)=1.770" in lines
    # taps 3 and 6 selected, one in each group
    assert ".ic v(xseg.qth5)=0.000" in lines and ".ic v(xseg.qth6)=1.770" in lines
    assert ".ic v(xseg.qth7)=0.000" in lines and not any("qth8" in line for line in lines)
    assert lines[-1] == ".ic v(xseg.xreg.xgate.l)=0.000"
    assert bench.decode(bench.STARTUP_BITS) == (None, 0)
    assert raises(bench.startup_ic, "xreg", outputs[:-1], bench.STARTUP_BITS, VLINE)


def test_quiet_start_sits_before_a_reference_rise():
    assert abs(bench.quiet_start(20e-9) - 20.9e-9) < 1e-15
    assert abs(bench.quiet_start(20.85e-9) - 20.9e-9) < 1e-15
    assert abs(bench.quiet_start(20.95e-9) - 22.9e-9) < 1e-15


def test_startup_facts():
    time, vin, vout = waves()
    assert bench.startup_facts(time, vin, vout, VLINE, 10e-9) == (8, 8, 0)
    stuck = np.zeros_like(vin)
    assert bench.startup_facts(time, vin, stuck, VLINE, 10e-9)[1] == 0
    assert raises(bench.startup_facts, time, vin, vout, VLINE, 1e-9)


def recovery(cleared=True, gap=None):
    time, vin, vout = waves()
    if gap is not None:
        vout = np.where((time > gap) & (time < gap + 1.3e-9), 0.0, vout)
    bits = np.ones((len(bench.BITS), time.size), dtype=int)
    if cleared:
        bits[:, time >= 6e-9] = 0
    return bench.recovery_failures(time, vin, vout, bits, VLINE, 14e-9, 8e-9)


def test_recovery_failures():
    assert recovery() == ([], [])
    failures, later = recovery(cleared=False)
    assert len(failures) == 1 and "at the end of the reset" in failures[0][1] and later == []
    failures, later = recovery(gap=11.3e-9)
    assert len(failures) == 2 and later == []
    failures, later = recovery(gap=15.3e-9)
    assert failures == [] and len(later) == 2
    failures, _ = recovery(gap=5.3e-9)
    assert failures == []


def test_change_time():
    assert abs(bench.change_time("register changed outside every window at 12.345 ns") - 12.345e-9) < 1e-18
    assert raises(bench.change_time, "register changed outside every window")


def write_run(folder, bits_of, windows):
    """A run whose waves follow a clean clock and the register history bits_of(time)."""
    time, vin, vout = waves()
    time, vin, vout = time[:3600], vin[:3600], vout[:3600]
    bits = bits_of(time)
    sb = np.where(bits == 1, 0.0, VLINE)
    columns = [vin, vout, np.zeros_like(time)] + list(sb)
    data = np.column_stack([x for column in columns for x in (time, column)])
    path = Path(folder) / "run.txt"
    np.savetxt(path, data)
    return dict(waves=path, count=3 + len(bench.BITS), windows=windows, vline=VLINE, startup=False)


def test_evaluate_names_the_failing_case():
    low, high = bench.code_bits(3, 31), bench.code_bits(4, 32)
    zero = bench.code_bits(0, 0)
    windows = [(2e-9, 6e-9, zero, low), (8e-9, 12e-9, low, high), (14e-9, 18e-9, high, low)]

    def good(time):
        return history(time, [(0, zero), (2.5e-9, low), (8.5e-9, high), (14.5e-9, low)])

    def stuck(time):
        return history(time, [(0, zero), (2.5e-9, low), (8.5e-9, high)])

    def early(time):
        return history(time, [(0, zero), (2.5e-9, low), (8.5e-9, high), (13.2e-9, low)])

    with tempfile.TemporaryDirectory() as folder:
        result = bench.evaluate(write_run(folder, good, windows))
        assert result["load"] == [] and result["edges"] == []
        result = bench.evaluate(write_run(folder, stuck, windows))
        assert {index for index, _ in result["load"]} == {2}
        result = bench.evaluate(write_run(folder, early, windows))
        texts = [text for index, text in result["load"] if index == 2]
        assert {index for index, _ in result["load"]} == {1, 2}
        assert any("outside every window at 13.2" in text for text in texts)



def test_evaluate_power_up():
    low, high = bench.code_bits(3, 31), bench.code_bits(4, 32)
    zero, odd = bench.code_bits(0, 0), bench.STARTUP_BITS
    windows, _ = bench.schedule(low, [(0, high)], 16, first=bench.STARTUP_WINDOW)
    opened = windows[1][0]

    def run(folder, changes):
        time = np.arange(0, windows[-1][1] + 4e-9, STEP)
        vin, vout = square(time, 0), square(time, 300e-12)
        sb = np.where(history(time, changes) == 1, 0.0, VLINE)
        columns = [vin, vout, np.zeros_like(time)] + list(sb)
        path = Path(folder) / "run.txt"
        np.savetxt(path, np.column_stack([x for column in columns for x in (time, column)]))
        return bench.evaluate(dict(waves=path, count=3 + len(bench.BITS), windows=windows, vline=VLINE,
                                   startup=True))

    with tempfile.TemporaryDirectory() as folder:
        result = run(folder, [(0, odd), (17.5e-9, zero), (30.5e-9, low), (opened + 0.5e-9, high)])
        assert result["startup"]["failures"] == [] and result["load"] == []
        assert result["startup"]["held"] == (None, 0) and result["startup"]["facts"] == (15, 15, 0)
        result = run(folder, [(0, odd), (opened + 0.5e-9, high)])
        texts = [text for _, text in result["startup"]["failures"]]
        assert any("end of the reset" in text for text in texts) and any("before window" in text for text in texts)
        result = run(folder, [(0, odd), (17.5e-9, zero), (30.5e-9, low)])
        assert result["startup"]["failures"] == [] and [i for i, _ in result["load"]] == [1]

if __name__ == "__main__":
    from testrun import run_tests
    sys.exit(run_tests(globals()))
