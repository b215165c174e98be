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
SETTINGS = dict(name="tt", vdd=1.8, temp=25)


def expect_failure(action):
    try:
        action()
    except BenchError:
        return
    raise AssertionError("expected a BenchError")


def known_rise(bend=0.2):
    """Rising delays with the coarse-0 fine profile straight and the coarse-11 one bent, the
    fine ranges growing with coarse: the profile at coarse c is bent by bend * c / 11."""
    rise = {}
    for c in range(12):
        low, span = 300 + 70 * c, 130 + 2 * c
        for f in range(64):
            x = f / 63
            share = x + bend * (c / 11) * x * (1 - x)
            rise[(c, f)] = (low + span * share) * PS
    return rise


def measured_subset(rise):
    keep = {(c, f) for c in (0, 11) for f in range(64)}
    keep |= {(c, f) for c in range(12) for f in (0, 63)}
    keep |= {(model.CHECK_COARSE, f) for f in model.CHECK_FINE}
    return {code: rise[code] for code in keep}


def test_build_table_matches_interpolated_profile():
    rise = known_rise()
    table = model.build_table(measured_subset(rise))
    assert table.shape == (12, 64)
    # every code of the known table is the interpolated profile, so the built one is exact
    worst = max(abs(table[c][f] - rise[(c, f)]) for c in range(12) for f in range(64))
    assert worst < 1e-6 * PS, worst
    assert model.table_error(table, rise) < 1e-6 * PS


def test_build_table_error_shows_a_miss():
    rise = known_rise()
    measured = measured_subset(rise)
    # the middle coarse code bends the other way: 1.1 ps at mid-range is missed
    for f in model.CHECK_FINE:
        x = f / 63
        measured[(model.CHECK_COARSE, f)] -= 2 * 0.2 * (5 / 11) * x * (1 - x) * 135 * PS * 0.1
    table = model.build_table(measured)
    error = model.table_error(table, measured) / PS
    expected = max(2 * 0.2 * (5 / 11) * (f / 63) * (1 - f / 63) * 135 * 0.1 for f in model.CHECK_FINE)
    assert abs(error - expected) < 1e-6, (error, expected)


def test_build_table_failures():
    rise = measured_subset(known_rise())
    missing = dict(rise)
    del missing[(11, 17)]
    expect_failure(lambda: model.build_table(missing))
    missing = dict(rise)
    del missing[(6, 63)]
    expect_failure(lambda: model.build_table(missing))
    flat = dict(rise)
    flat[(0, 63)] = flat[(0, 0)]
    expect_failure(lambda: model.build_table(flat))
    expect_failure(lambda: model.table_error(model.build_table(rise), {}))


def test_lowest_steps():
    table = model.build_table(measured_subset(known_rise()))
    # 4 x 300 ps over a 70 ps step
    assert abs(model.lowest_steps(table) - 1200 / 70) < 1e-9
    flat = table.copy()
    flat[11][0] = flat[0][0]
    expect_failure(lambda: model.lowest_steps(flat))


def test_table_codes_step_once_and_hold_the_checks():
    codes = model.table_codes()
    segtable.check_sequence(codes)
    assert len(codes) == len(set(codes)) == 64 + 64 + 20 + len(model.CHECK_FINE)
    assert set(measured_subset(known_rise())) == set(codes)
    pieces = model.split_for_slots(codes, 40)
    assert sum(pieces, []) == codes and len(pieces) == 4
    # 155 codes, 12 periods of warm-up, a 40-period detector and a 3-period window: each slot
    # carries 80 periods
    overhead = segtable.WARMUP + 1
    slots = [len(pieces[0]) + len(pieces[1]) + 2 * overhead, 40 + 3 + len(pieces[2]) + overhead,
             40 + len(pieces[3]) + overhead]
    assert max(slots) - min(slots) <= 2, slots
    expect_failure(lambda: model.split_for_slots(codes[:12], 40))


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
                    fall=[self.rise[c] + 20 * PS for c in codes], vline=1.77)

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
    assert found["measured_ps"][(0, 0)] == (300.0, 320.0)
    assert fakes.most <= model.WORKERS and fakes.started.count("table") == 4


def test_measure_blocks_detector_failure_stops():
    fakes = FakeRuns(detector_fails=True)
    with tempfile.TemporaryDirectory() as folder:
        expect_failure(lambda: with_fakes(fakes, lambda: model.measure_blocks(SETTINGS, folder)))
        assert not (Path(folder) / "model_input.txt").exists()
    # the piece that waits for the detector never starts
    assert fakes.started.count("table") <= 2 and "window" not in fakes.started


if __name__ == "__main__":
    from testrun import run_tests
    sys.exit(run_tests(globals()))
