"""Tests of the model bench's table builder, input file and figure reading."""

import sys
import tempfile
import threading
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import model  # noqa: E402
import segtable  # noqa: E402
from yqsbench import BenchError  # noqa: E402

PS = 1e-12
SETTINGS = dict(name="tt", process="tt", vdd=1.8, temp=25)


def expect_failure(action):
    try:
        action()
    except BenchError:
        return
    raise AssertionError("expected a BenchError")


# fine cells: three binary bits and seven unary cells, none of them exact
BINARY_PS = [0.0, 2.6, 4.9, 7.8, 10.1, 12.9, 15.2, 18.1]
UNARY_PS = [0.0, 21.0, 41.5, 62.9, 83.0, 104.4, 125.1, 146.6]


def cells(f):
    return BINARY_PS[f % 8] + UNARY_PS[f // 8]


def known_rise():
    """Rising delays with the cell profile at every coarse code, the fine ranges growing with
    coarse."""
    full = cells(63)
    rise = {}
    for c in range(12):
        low, span = 300 + 70 * c, 130 + 2 * c
        for f in range(64):
            rise[(c, f)] = (low + span * cells(f) / full) * PS
    return rise


def measured_subset(rise):
    return {code: rise[code] for code in model.table_codes()}


def test_build_table_matches_the_known_table():
    rise = known_rise()
    table = model.build_table(measured_subset(rise))
    assert table.shape == (12, 64)
    worst = max(abs(table[c][f] - rise[(c, f)]) for c in range(12) for f in range(64))
    assert worst < 1e-6 * PS, worst
    assert model.table_error(table, measured_subset(rise)) < 1e-6 * PS
    # coarse 11 scaled by coarse 0's fine range instead of its own would miss by 22 ps at the top
    assert abs((rise[(11, 63)] - rise[(11, 0)]) - (rise[(0, 63)] - rise[(0, 0)]) - 22 * PS) < 1e-6 * PS
    assert abs(table[11][63] - rise[(11, 63)]) < 1e-6 * PS


def test_table_codes_hold_the_sweep_checks_and_ends():
    codes = model.table_codes()
    segtable.check_sequence(codes)
    assert len(codes) == len(set(codes)) == 64 + 22 + 6
    assert {(c, f) for c in range(12) for f in (0, 63)} <= set(codes)
    assert {(0, f) for f in range(64)} <= set(codes)
    assert set(model.check_codes()) <= set(codes)
    assert {c for c, _ in model.check_codes()} == {5, 11}


def test_table_error_finds_a_miss_either_side():
    # a code at coarse 11 measured 1.3 ps above the built value, or one at coarse 5 0.7 ps
    # below it: the worst is the larger, in both orders
    for top_ps, middle_ps in ((1.3, 0.7), (0.7, 1.3)):
        measured = measured_subset(known_rise())
        measured[(11, 32)] += top_ps * PS
        measured[(5, 31)] -= middle_ps * PS
        table = model.build_table(measured)
        error = model.table_error(table, measured) / PS
        assert abs(error - max(top_ps, middle_ps)) < 1e-6, error


def test_build_table_failures():
    rise = measured_subset(known_rise())
    for code in ((0, 17), (6, 63), (11, 0)):
        missing = dict(rise)
        del missing[code]
        expect_failure(lambda: model.build_table(missing))
    flat = dict(rise)
    flat[(0, 63)] = flat[(0, 0)]
    expect_failure(lambda: model.build_table(flat))
    table = model.build_table(rise)
    expect_failure(lambda: model.table_error(table, {}))
    missing = dict(rise)
    del missing[(11, 56)]
    expect_failure(lambda: model.table_error(table, missing))


def test_lowest_steps():
    table = model.build_table(measured_subset(known_rise()))
    # 4 x 300 ps over a 70 ps step
    assert abs(model.lowest_steps(table) - 1200 / 70) < 1e-9
    flat = table.copy()
    flat[11][0] = flat[0][0]
    expect_failure(lambda: model.lowest_steps(flat))


def test_split_for_slots_balances_three_slots():
    codes = model.table_codes()
    pieces = model.split_for_slots(codes, 14)
    assert sum(pieces, []) == codes and len(pieces) == 3
    for piece in pieces:
        segtable.check_sequence(piece)
    # 92 codes, 9 periods of warm-up, a 14-period detector and a 3-period window: each slot
    # carries 44 periods
    overhead = segtable.WARMUP + 1
    slots = [len(pieces[0]) + overhead, 14 + len(pieces[1]) + overhead,
             14 + 3 + len(pieces[2]) + overhead]
    assert abs(slots[0] - 44) <= 1, slots
    assert max(slots) - min(slots) <= 2, slots
    expect_failure(lambda: model.split_for_slots(codes[:12], 14))


def test_superposed_table_from_the_cells():
    # the cell table superposes exactly; a pairing read the wrong way (8b + u) misses by tens of ps
    rise = known_rise()
    measured = {code: rise[code] for code in model.table_codes(every_count=False)}
    assert len(measured) == 46 and (0, 17) not in measured
    row = model.superpose(measured)
    assert max(abs(row[f] - rise[(0, f)]) for f in range(64)) < 1e-6 * PS
    swapped = [rise[(0, 8 * (f % 8))] + rise[(0, f // 8)] - rise[(0, 0)] for f in range(64)]
    assert max(abs(a - b) for a, b in zip(swapped, row)) > 50 * PS
    table = model.build_table(measured, every_count=False)
    assert max(abs(table[c][f] - rise[(c, f)]) for c in range(12) for f in range(64)) < 1e-6 * PS
    checks = model.check_codes(every_count=False)
    assert (0, 31) in checks and (11, 56) in checks
    measured[(0, 31)] += 1.5 * PS
    assert abs(model.table_error(table, measured, checks) / PS - 1.5) < 1e-6
    del measured[(0, 40)]
    expect_failure(lambda: model.build_table(measured, every_count=False))


def values():
    table = model.build_table(measured_subset(known_rise())) * 1e12
    return dict(segment_ps=table.tolist(), offset_dac_ps=[1.25 * k for k in range(32)],
                flip_main_ps=12.5, flip_zero_ps=-3.0, ck0_skew_ps=1.5,
                window_delay_ps=245.0, logic_delay_ps=2000.0)


def test_write_model_input_layout():
    with tempfile.TemporaryDirectory() as folder:
        path = model.write_model_input(Path(folder) / "model_input.txt", SETTINGS, values())
        lines = path.read_text().splitlines()
    assert lines[0].startswith("# yucquadspine model input")
    assert lines[1:5] == ["corner tt", "vdd 1.8", "temp 25", "segment_ps 12 64"]
    rows = [[float(x) for x in line.split()] for line in lines[5:17]]
    assert all(len(row) == 64 for row in rows)
    assert abs(rows[0][0] - 300) < 1e-3 and abs(rows[11][63] - (300 + 770 + 152)) < 1e-3
    assert lines[17] == "offset_dac_ps 32"
    offset = [float(x) for x in lines[18].split()]
    assert len(offset) == 32 and offset[0] == 0 and abs(offset[31] - 38.75) < 1e-9
    assert lines[19:] == ["flip_main_ps 12.500", "flip_zero_ps -3.000", "ck0_skew_ps 1.500",
                          "window_delay_ps 245.000", "logic_delay_ps 2000.000"]


def test_write_model_input_refusals():
    bad = []
    for key in ("flip_zero_ps", "window_delay_ps", "segment_ps", "offset_dac_ps"):
        changed = values()
        del changed[key]
        bad.append(changed)
    changed = values()
    changed["window_delay_ps"] = None
    bad.append(changed)
    changed = values()
    changed["segment_ps"] = changed["segment_ps"][:11]
    bad.append(changed)
    changed = values()
    changed["segment_ps"][4][9] = -1.0
    bad.append(changed)
    changed = values()
    changed["offset_dac_ps"] = changed["offset_dac_ps"][:31]
    bad.append(changed)
    changed = values()
    changed["offset_dac_ps"][0] = 0.4
    bad.append(changed)
    changed = values()
    changed["flip_main_ps"] = float("nan")
    bad.append(changed)
    changed = values()
    changed["logic_delay_ps"] = 0.0
    bad.append(changed)
    with tempfile.TemporaryDirectory() as folder:
        for changed in bad:
            path = Path(folder) / "model_input.txt"
            expect_failure(lambda: model.write_model_input(path, SETTINGS, changed))
            assert not path.exists()


def test_model_figures():
    text = ("run 450 MHz: update_step_ps = 3.1\nupdate_step_ps = 5.25\nupdate_step_ps = 9.5\n"
            "lock_time_us = 6.75\n")
    found = model.model_figures(text)
    assert found == dict(update_step_ps=(5.25, 9.5), lock_time_us=6.75)
    expect_failure(lambda: model.model_figures("update_step_ps = 9.5\nupdate_step_ps = 5.25\n"
                                               "lock_time_us = 6.75\n"))
    expect_failure(lambda: model.model_figures("update_step_ps = 5.25\nlock_time_us = 6.75\n"))
    expect_failure(lambda: model.model_figures("update_step_ps = 5.25\nupdate_step_ps = 9.5\n"))
    expect_failure(lambda: model.model_figures(""))


def test_window_delays_known():
    period, start, vdd = 2e-9, 1e-9, 1.8
    time_s = np.arange(0, start + 4.5 * period, 1 * PS)

    def clock(delay, high):
        phase = np.mod(time_s - start - delay, period)
        return high * np.clip(np.minimum(phase / 50e-12, (period / 2 + 50e-12 - phase) / 50e-12), 0, 1) * (
            time_s > start + delay)

    ckpd, ckdiv = clock(100e-12, 1.77), clock(104e-12, vdd)
    # q starts high, takes 0 at the first falling edge, opens at the second, closes at the fourth
    edges = [start + 104e-12 + (k + 0.5) * period for k in range(4)]
    win = np.interp(time_s, [0, edges[0] + 0.2e-9, edges[0] + 0.25e-9, edges[1] + 0.2e-9,
                             edges[1] + 0.25e-9, edges[3] + 0.2e-9, edges[3] + 0.25e-9],
                    [vdd, vdd, 0, 0, vdd, vdd, 0])
    opening, clock_to_q = model.window_delays(time_s, ckpd, ckdiv, win, vdd, 1.77, start, period)
    # ckdiv crosses half vdd 25 ps into its falling ramp and win 225 ps after the ramp starts;
    # ckpd's crossing leads ckdiv's by 4 ps
    assert abs(clock_to_q - 200e-12) < 0.5 * PS, clock_to_q
    assert abs(opening - clock_to_q - 4e-12) < 0.5 * PS, opening
    never = np.zeros_like(time_s)
    expect_failure(lambda: model.window_delays(time_s, ckpd, ckdiv, never, vdd, 1.77, start, period))
    expect_failure(lambda: model.window_delays(time_s, ckpd, ckdiv, vdd - win, vdd, 1.77, start, period))


def test_window_deck_loads():
    settings = dict(name="tt", process="tt", vdd=1.8, temp=25, res="nom", cap="nom",
                    rescap="res_typical__cap_typical")
    with tempfile.TemporaryDirectory() as folder:
        text, start = model.window_deck(settings, folder, 2e-9)
    lines = text.splitlines()
    assert "set num_threads=1" in lines and start == 1e-9
    assert sum(line.endswith("seg_register_gate") for line in lines) == 4
    assert sum(line.endswith("offset_dac") for line in lines) == 2
    assert sum(" ckdiv " in line and line.endswith("retime_dff") for line in lines) == 5
    # every transistor written here carries its junctions
    assert all("ad=" in line for line in lines if "sky130_fd_pr__" in line)
    # d rises 2 ns after start and falls 4 ns later, each over 60 ps
    source = next(line for line in lines if line.startswith("Vd "))
    assert "2.9700n 0.0000 3.0300n 1.8000" in source and "6.9700n 1.8000 7.0300n 0.0000" in source


class FakeRuns:
    """Stand-ins for the block runs: known delays, a count of runs going at once."""

    def __init__(self, detector_fails=False):
        self.rise = known_rise()
        self.busy = 0
        self.most = 0
        self.started = []
        self.detector_fails = detector_fails
        self.lock = threading.Lock()

    def hold(self, weight, name):
        with self.lock:
            self.busy += weight
            self.most = max(self.most, self.busy)
            self.started.append(name)
        time.sleep(0.05)
        with self.lock:
            self.busy -= weight

    def run_sweep(self, settings, folder, codes, vddl=None, period=None):
        self.hold(1, "table")
        return dict(codes=list(codes), rise=[self.rise[c] for c in codes],
                    fall=[self.rise[c] + 20 * PS for c in codes], vline=1.77,
                    rise_vline=[1.77] * len(codes), fall_vline=[1.77] * len(codes))

    def detector(self, settings, folder):
        self.hold(2, "detector")
        if self.detector_fails:
            raise BenchError("no detector")
        return dict(flip_main_ps=12.5, flip_zero_ps=-3.0, ck0_skew_ps=1.5,
                    offset_dac_ps=[1.25 * k for k in range(32)])

    def window(self, settings, folder):
        self.hold(1, "window")
        return 190e-12, 195e-12


def with_fakes(fakes, action):
    saved = (segtable.run_sweep, model.measure_detector, model.measure_window)
    segtable.run_sweep, model.measure_detector, model.measure_window = (
        fakes.run_sweep, fakes.detector, fakes.window)
    try:
        return action()
    finally:
        segtable.run_sweep, model.measure_detector, model.measure_window = saved


def test_measure_blocks_assembles_the_input():
    fakes = FakeRuns()
    with tempfile.TemporaryDirectory() as folder:
        path, found = with_fakes(fakes, lambda: model.measure_blocks(SETTINGS, folder))
        text = Path(path).read_text()
    assert "flip_main_ps 12.500" in text and "window_delay_ps 190.000" in text
    assert found["table_error_ps"] < 1e-6 and abs(found["clock_to_q_ps"] - 195) < 1e-9
    assert abs(found["segment_ps"][7][40] - known_rise()[(7, 40)] / PS) < 1e-6
    assert np.allclose(found["measured_ps"][(0, 0)], (300.0, 320.0), atol=1e-9)
    assert fakes.most <= model.WORKERS and fakes.started.count("table") == 3


def test_measure_blocks_detector_failure_stops():
    fakes = FakeRuns(detector_fails=True)
    with tempfile.TemporaryDirectory() as folder:
        expect_failure(lambda: with_fakes(fakes, lambda: model.measure_blocks(SETTINGS, folder)))
        assert not (Path(folder) / "model_input.txt").exists()
    # the piece that waits for the detector never starts
    assert fakes.started.count("table") <= 1 and "window" not in fakes.started


if __name__ == "__main__":
    from testrun import run_tests
    sys.exit(run_tests(globals()))
