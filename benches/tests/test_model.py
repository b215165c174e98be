"""Tests of the model bench's table builder, input file and figure reading."""

import os
import sys
import tempfile
import threading
import time
import types
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import model  # noqa: E402
import segtable  # noqa: E402
from testrun import expect_failure  # noqa: E402
from yqsbench import BenchError  # noqa: E402

PS = 1e-12
SETTINGS = dict(name="tt", process="tt", vdd=1.8, temp=25)


# fine cells: three binary bits and seven unary cells, none of them exact
BINARY_PS = [0.0, 2.6, 4.9, 7.8, 10.1, 12.9, 15.2, 18.1]
UNARY_PS = [0.0, 21.0, 41.5, 62.9, 83.0, 104.4, 125.1, 146.6]
# the falling edge's cells weigh differently, so a falling table built from the rising profile misses
FALL_BINARY_PS = [0.0, 2.9, 5.1, 8.6, 10.4, 13.8, 15.9, 19.4]
FALL_UNARY_PS = [0.0, 20.1, 42.7, 61.8, 84.9, 103.2, 127.0, 145.9]
COARSE = 8


def cells(f, binary=BINARY_PS, unary=UNARY_PS):
    return binary[f % 8] + unary[f // 8]


def known_edge(low0, step, span0, binary, unary):
    full = cells(63, binary, unary)
    delays = {}
    for c in range(COARSE):
        low, span = low0 + step * c, span0 + 2 * c
        for f in range(64):
            delays[(c, f)] = (low + span * cells(f, binary, unary) / full) * PS
    return delays


def known_rise():
    """Rising delays with the cell profile at every coarse code, the fine ranges growing with
    coarse."""
    return known_edge(300, 70, 130, BINARY_PS, UNARY_PS)


def known_fall():
    """Falling delays 42 ps behind at coarse 0, 1.5 ps more a coarse step, their own profile."""
    return known_edge(342, 71.5, 127, FALL_BINARY_PS, FALL_UNARY_PS)


def known_pairs():
    rise, fall = known_rise(), known_fall()
    return {code: (rise[code], fall[code]) for code in rise}


def measured_subset(delays):
    return {code: delays[code] for code in model.table_codes()}


def test_build_table_matches_the_known_table():
    rise = known_rise()
    table = model.build_table(measured_subset(rise))
    assert table.shape == (8, 64)
    worst = max(abs(table[c][f] - rise[(c, f)]) for c in range(COARSE) for f in range(64))
    assert worst < 1e-6 * PS, worst
    assert model.table_error(table, measured_subset(rise)) < 1e-6 * PS
    # coarse 7 scaled by coarse 0's fine range instead of its own would miss by 14 ps at the top
    assert abs((rise[(7, 63)] - rise[(7, 0)]) - (rise[(0, 63)] - rise[(0, 0)]) - 14 * PS) < 1e-6 * PS
    assert abs(table[7][63] - rise[(7, 63)]) < 1e-6 * PS


def test_falling_table_from_the_falling_delays():
    rising, falling, errors = model.edge_tables(measured_subset(known_pairs()))
    fall, rise = known_fall(), known_rise()
    assert falling.shape == (8, 64) and max(errors) < 1e-6 * PS
    assert max(abs(falling[c][f] - fall[(c, f)]) for c in range(COARSE) for f in range(64)) < 1e-6 * PS
    assert max(abs(rising[c][f] - rise[(c, f)]) for c in range(COARSE) for f in range(64)) < 1e-6 * PS
    # fall minus rise: 42 ps at (0, 0), 52.5 ps at (7, 0)
    assert abs((falling[0][0] - rising[0][0]) / PS - 42) < 1e-6
    assert abs((falling[7][0] - rising[7][0]) / PS - 52.5) < 1e-6
    # the falling ends with the rising profile between them miss the falling cells
    borrowed = falling[0][0] + (falling[0][63] - falling[0][0]) * model.profile(rising[0])
    assert max(abs(borrowed - falling[0])) > 1 * PS


def test_each_half_scales_to_its_own_band():
    # a unary crossing (31 to 32) that grows by 1.5 ps a band, each half's cells unchanged: the
    # halves built between their own measured codes match every code, where one profile scaled
    # between the band's ends would miss by several ps
    rise = known_rise()
    for (c, f) in rise:
        if f >= 32:
            rise[(c, f)] += 1.5 * c * PS
    table = model.build_table(measured_subset(rise))
    worst = max(abs(table[c][f] - rise[(c, f)]) for c in range(COARSE) for f in range(64))
    assert worst < 1e-6 * PS, worst
    shares = model.profile([rise[(0, f)] for f in range(64)])
    one_piece = rise[(7, 0)] + (rise[(7, 63)] - rise[(7, 0)]) * shares
    assert max(abs(one_piece - np.array([rise[(7, f)] for f in range(64)]))) > 3 * PS
    # a half whose measured codes give no range fails
    flat = measured_subset(rise)
    flat[(0, 31)] = flat[(0, 0)]
    expect_failure(lambda: model.build_table(flat))


def test_table_codes_hold_the_sweep_checks_and_ends():
    codes = model.table_codes()
    segtable.check_sequence(codes)
    assert len(codes) == len(set(codes)) == 64 + 28 + 6
    assert {(c, f) for c in range(COARSE) for f in (31, 32)} <= set(codes)
    assert {(c, f) for c in range(COARSE) for f in (0, 63)} <= set(codes)
    assert {(0, f) for f in range(64)} <= set(codes)
    assert set(model.check_codes()) <= set(codes)
    assert {c for c, _ in model.check_codes()} == {5, 7}
    assert max(c for c, _ in codes) == 7


def test_table_error_finds_a_miss_either_side():
    # a code at coarse 7 measured 1.3 ps above the built value, or one at coarse 5 0.7 ps
    # below it: the worst is the larger, in both orders
    for top_ps, middle_ps in ((1.3, 0.7), (0.7, 1.3)):
        measured = measured_subset(known_rise())
        measured[(7, 48)] += top_ps * PS
        measured[(5, 16)] -= middle_ps * PS
        table = model.build_table(measured)
        error = model.table_error(table, measured) / PS
        assert abs(error - max(top_ps, middle_ps)) < 1e-6, error


def test_edge_tables_keep_each_edge_miss():
    # a rising miss of 0.4 ps and a falling one of 1.2 ps, then the other way round, each in its
    # own edge's figure
    for rise_ps, fall_ps in ((0.4, 1.2), (1.2, 0.4)):
        measured = measured_subset(known_pairs())
        rise, fall = measured[(7, 15)]
        measured[(7, 15)] = (rise + rise_ps * PS, fall - fall_ps * PS)
        _, _, errors = model.edge_tables(measured)
        assert abs(errors[0] / PS - rise_ps) < 1e-6 and abs(errors[1] / PS - fall_ps) < 1e-6, errors


def test_build_table_failures():
    rise = measured_subset(known_rise())
    for code in ((0, 17), (6, 63), (7, 0), (3, 31), (4, 32)):
        missing = dict(rise)
        del missing[code]
        expect_failure(lambda: model.build_table(missing))
    flat = dict(rise)
    flat[(0, 63)] = flat[(0, 0)]
    expect_failure(lambda: model.build_table(flat))
    table = model.build_table(rise)
    expect_failure(lambda: model.table_error(table, {}))
    missing = dict(rise)
    del missing[(7, 56)]
    expect_failure(lambda: model.table_error(table, missing))


def test_lowest_steps():
    table = model.build_table(measured_subset(known_rise()))
    # 4 x 300 ps over a 70 ps step
    assert abs(model.lowest_steps(table) - 1200 / 70) < 1e-9
    flat = table.copy()
    flat[7][0] = flat[0][0]
    expect_failure(lambda: model.lowest_steps(flat))


def values():
    rising, falling, _ = model.edge_tables(measured_subset(known_pairs()))
    return dict(segment_ps=(rising * 1e12).tolist(), segment_fall_ps=(falling * 1e12).tolist(),
                offset_dac_ps=[1.25 * k for k in range(32)],
                flip_main_ps=12.5, flip_zero_ps=-3.0, ck0_skew_ps=1.5,
                window_delay_ps=245.0, logic_delay_ps=2000.0, cal_load_ps=131.25)


def test_write_model_input_layout():
    with tempfile.TemporaryDirectory() as folder:
        path = model.write_model_input(Path(folder) / "model_input.txt", SETTINGS, values())
        lines = path.read_text().splitlines()
    assert lines[0].startswith("# yucquadspine model input")
    assert lines[1:5] == ["corner tt", "vdd 1.8", "temp 25", "segment_ps 8 64"]
    rows = [[float(x) for x in line.split()] for line in lines[5:13]]
    assert all(len(row) == 64 for row in rows)
    assert abs(rows[0][0] - 300) < 1e-3 and abs(rows[7][63] - (300 + 490 + 144)) < 1e-3
    assert lines[13] == "segment_fall_ps 8 64"
    falls = [[float(x) for x in line.split()] for line in lines[14:22]]
    assert all(len(row) == 64 for row in falls)
    assert abs(falls[0][0] - 342) < 1e-3 and abs(falls[7][63] - (342 + 500.5 + 141)) < 1e-3
    assert lines[22] == "offset_dac_ps 32"
    offset = [float(x) for x in lines[23].split()]
    assert len(offset) == 32 and offset[0] == 0 and abs(offset[31] - 38.75) < 1e-9
    assert lines[24:] == ["flip_main_ps 12.500", "flip_zero_ps -3.000", "ck0_skew_ps 1.500",
                          "window_delay_ps 245.000", "logic_delay_ps 2000.000", "cal_load_ps 131.250"]
    with tempfile.TemporaryDirectory() as folder:
        path = model.write_model_input(Path(folder) / "cold.txt", dict(SETTINGS, temp=-40), values(),
                                       note="segment tables at -40 C")
        lines = path.read_text().splitlines()
    assert lines[1] == "# segment tables at -40 C" and lines[4] == "temp -40"


def test_write_model_input_refusals():
    bad = []
    for key in ("flip_zero_ps", "window_delay_ps", "segment_ps", "segment_fall_ps", "offset_dac_ps",
                "cal_load_ps"):
        changed = values()
        del changed[key]
        bad.append(changed)
    changed = values()
    changed["window_delay_ps"] = None
    bad.append(changed)
    for key in ("segment_ps", "segment_fall_ps"):
        changed = values()
        changed[key] = changed[key][:7]
        bad.append(changed)
        changed = values()
        changed[key][4][9] = -1.0
        bad.append(changed)
    changed = values()
    changed["segment_fall_ps"] = [row + [400.0] * 64 for row in changed["segment_fall_ps"]]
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
    for load in (0.0, -40.0, float("inf")):
        changed = values()
        changed["cal_load_ps"] = load
        bad.append(changed)
    with tempfile.TemporaryDirectory() as folder:
        for changed in bad:
            path = Path(folder) / "model_input.txt"
            expect_failure(lambda: model.write_model_input(path, SETTINGS, changed))
            assert not path.exists()


def test_model_figures():
    text = ("run 450 MHz: update_step_ps = 3.1\nupdate_step_ps = 5.25\nupdate_step_ps = 9.5\n"
            "lock_time_us = 6.75\nexchanges = 4\nexchange_step_ps = -2.5\nexchange_step_ps = 3.75\n")
    found = model.model_figures(text)
    assert found == dict(update_step_ps=(5.25, 9.5), lock_time_us=6.75, exchanges=4, exchange_step_ps=(-2.5, 3.75))
    # a wrong-way correction reads negative and comes first; a corner input may cross none
    found = model.model_figures("update_step_ps = -4.5\nupdate_step_ps = 9.5\nlock_time_us = 2.25\n"
                                "exchanges = 0\n")
    assert found == dict(update_step_ps=(-4.5, 9.5), lock_time_us=2.25, exchanges=0, exchange_step_ps=None)
    windows = "exchange_step_ps = -2.5\nexchange_step_ps = 3.75\n"
    tail = "lock_time_us = 6.75\nexchanges = 4\n" + windows
    expect_failure(lambda: model.model_figures("update_step_ps = 9.5\nupdate_step_ps = -4.5\n" + tail))
    expect_failure(lambda: model.model_figures("update_step_ps = 9.5\nupdate_step_ps = 5.25\n" + tail))
    expect_failure(lambda: model.model_figures("update_step_ps = 5.25\n" + tail))
    expect_failure(lambda: model.model_figures("update_step_ps = 5.25\nupdate_step_ps = 9.5\nexchanges = 4\n" + windows))
    expect_failure(lambda: model.model_figures("update_step_ps = 5.25\nupdate_step_ps = 9.5\n"
                                               "lock_time_us = 6.75\n" + windows))
    expect_failure(lambda: model.model_figures("update_step_ps = 5.25\nupdate_step_ps = 9.5\n"
                                               "lock_time_us = 6.75\nlock_time_us = 7.0\nexchanges = 4\n" + windows))
    expect_failure(lambda: model.model_figures("update_step_ps = 5.2.5\nupdate_step_ps = 9.5\n" + tail))
    for garbled in ("exchanges = -1\n", "exchanges = 2.5\n", "exchanges = four\n", "exchanges = 4\nexchanges = 4\n"):
        expect_failure(lambda: model.model_figures("update_step_ps = 5.25\nupdate_step_ps = 9.5\n"
                                                   "lock_time_us = 6.75\n" + garbled + windows))
    # the exchange windows: both after an exchange, none without one, smallest first, numbers
    head = "update_step_ps = 5.25\nupdate_step_ps = 9.5\nlock_time_us = 6.75\n"
    for broken in ("exchanges = 4\n", "exchanges = 4\nexchange_step_ps = 3.75\n",
                   "exchanges = 4\nexchange_step_ps = 3.75\nexchange_step_ps = -2.5\n",
                   "exchanges = 4\nexchange_step_ps = -2.5\nexchange_step_ps = 3.7.5\n",
                   "exchanges = 0\n" + windows):
        expect_failure(lambda: model.model_figures(head + broken))
    expect_failure(lambda: model.model_figures(""))


def test_table_misses_both_ends_and_edges():
    hot = (125, None, dict(table_error_ps=0.4, table_fall_error_ps=2.5))
    cold = (-40, None, dict(table_error_ps=0.9, table_fall_error_ps=1.5))
    for inputs in ([hot, cold], [cold, hot]):
        assert model.table_misses(inputs) == (0.9, 2.5)
    model.check_misses(0.9, 2.5)
    # the rising bound is 1 ps, the falling one 3 ps
    expect_failure(lambda: model.check_misses(1.2, 0.5))
    expect_failure(lambda: model.check_misses(0.5, 3.2))


def test_worst_figures_both_orders():
    hot = dict(update_step_ps=(5.0, 9.0), lock_time_us=2.0, exchanges=0, exchange_step_ps=None)
    cold = dict(update_step_ps=(-1.5, 11.0), lock_time_us=3.5, exchanges=4, exchange_step_ps=(-2.0, 5.5))
    for figures in ([hot, cold], [cold, hot]):
        assert model.worst_figures(figures) == dict(update_step_ps=(-1.5, 11.0), lock_time_us=3.5, exchanges=4,
                                                    exchange_step_ps=(-2.0, 5.5))
    mixed = dict(update_step_ps=(4.5, 8.0), lock_time_us=1.0, exchanges=2, exchange_step_ps=(-3.0, 1.0))
    assert model.worst_figures([hot, mixed]) == dict(update_step_ps=(4.5, 9.0), lock_time_us=2.0, exchanges=2,
                                                     exchange_step_ps=(-3.0, 1.0))
    for figures in ([cold, mixed], [mixed, cold]):
        assert model.worst_figures(figures)["exchange_step_ps"] == (-3.0, 5.5)
    expect_failure(lambda: model.worst_figures([]))
    # a corner none of whose ramps crossed an exchange fails, in one input or two
    expect_failure(lambda: model.worst_figures([hot]))
    expect_failure(lambda: model.worst_figures([hot, dict(mixed, exchanges=0, exchange_step_ps=None)]))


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
    # both calibration loads, off, as at the top level in tracking
    assert "Xcal trimpd vss vline vss cal_load" in lines and "Xcal0 trim0 vss vline vss cal_load" in lines
    assert f"Isink vline vss {segtable.LOOP_LOAD_A['tt']:.5g}" in lines
    # the loop's load is per process, and a process without one is refused
    for name in ("tt", "ss", "ff"):
        load = segtable.loop_load_a(dict(process=name))
        assert load == segtable.LOOP_LOAD_A[name] and 1e-3 < load < 3e-3, (name, load)
    expect_failure(lambda: segtable.loop_load_a(dict(process="sf")))
    assert sum(" ckdiv " in line and line.endswith("retime_dff") for line in lines) == 5
    # every transistor written here carries its junctions
    assert all("ad=" in line for line in lines if "sky130_fd_pr__" in line)
    # d rises 2 ns after start and falls 4 ns later, each over 60 ps
    source = next(line for line in lines if line.startswith("Vd "))
    assert "2.9700n 0.0000 3.0300n 1.8000" in source and "6.9700n 1.8000 7.0300n 0.0000" in source


class FakeRuns:
    """Stand-ins for the block runs: known delays, a count of runs going at once. At -40 C the
    detectors flip 2.5 ps later and the offset code is two higher, the window opens 10 ps and the
    calibration load adds 4.5 ps more."""

    def __init__(self, detector_fails=False, load_ps=131.25, cold_shift_ps=-60.0, cold_fails=False,
                 load_log_temp=None):
        self.pairs = known_pairs()
        self.busy = 0
        self.most = 0
        self.started = []
        self.detector_fails = detector_fails
        self.cold_fails = cold_fails
        self.load_ps = load_ps
        self.load_log_temp = load_log_temp
        self.cold_shift = cold_shift_ps * PS
        self.lock = threading.Lock()

    def hold(self, weight, name):
        with self.lock:
            self.busy += weight
            self.most = max(self.most, self.busy)
            self.started.append(name)
        time.sleep(0.05)
        with self.lock:
            self.busy -= weight

    def run(self, codes, shift):
        return dict(codes=list(codes), rise=[self.pairs[c][0] + shift for c in codes],
                    fall=[self.pairs[c][1] + 2 * shift for c in codes], vline=1.77,
                    rise_vline=[1.77] * len(codes), fall_vline=[1.77] * len(codes))

    @staticmethod
    def chained(run):
        """A run with a segment before the measured one: 4 ps later at fine 0 to 8 ps at fine 63
        rising, 2 ps falling."""
        fines = [f for _, f in run["codes"]]
        return dict(run, rise=[r + (4 + 4 * f / 63) * PS for r, f in zip(run["rise"], fines)],
                    fall=[d + 2 * PS for d in run["fall"]])

    def run_sweep(self, settings, folder, codes, vddl=None, period=None, hold=1, pre=False):
        if pre:
            assert hold == segtable.CHAIN_HOLD and list(codes) == segtable.chain_codes()
            self.hold(1, "chain")
            return self.chained(self.run(codes, 0.0))
        assert hold == model.TABLE_HOLD
        self.hold(1, "table")
        return self.run(codes, 0.0)

    def cold_sweep(self, settings, folder, codes, hold=model.TABLE_HOLD, pre=False):
        assert settings["temp"] == -40.0
        if pre:
            assert hold == segtable.CHAIN_HOLD and list(codes) == segtable.chain_codes()
            self.hold(1, "cold chain")
            return self.chained(self.run(codes, self.cold_shift))
        assert hold == model.TABLE_HOLD
        self.hold(1, "cold")
        return self.run(codes, self.cold_shift)

    @staticmethod
    def cold(settings):
        return settings["temp"] == -40.0

    def detector(self, settings, folder):
        cold = self.cold(settings)
        self.hold(2, "cold detector" if cold else "detector")
        if self.detector_fails or cold and self.cold_fails:
            raise BenchError("no detector")
        if cold:
            return dict(flip_main_ps=15.0, flip_zero_ps=-0.5, ck0_skew_ps=2.25,
                        offset_dac_ps=[1.2 * k for k in range(32)], code=11, flip_after_cal_ps=-0.6)
        return dict(flip_main_ps=12.5, flip_zero_ps=-3.0, ck0_skew_ps=1.5,
                    offset_dac_ps=[1.25 * k for k in range(32)], code=9, flip_after_cal_ps=0.4)

    def window(self, settings, folder):
        cold = self.cold(settings)
        self.hold(1, "cold window" if cold else "window")
        return (200e-12, 215e-12) if cold else (190e-12, 195e-12)

    def measure_cal_load(self, settings, folder):
        cold = self.cold(settings)
        self.hold(1, "cold cal_load" if cold else "cal_load")
        if self.load_ps is None:
            raise BenchError("no calibration load")
        Path(folder).mkdir(parents=True, exist_ok=True)
        temp = settings["temp"] if self.load_log_temp is None else self.load_log_temp
        (Path(folder) / "cal_load.log").write_text(f"Doing analysis at TEMP = {temp:f} and TNOM = 27.000000\n")
        return dict(cal_load_ps=self.load_ps + (4.5 if cold else 0.0), off_skew_ps=0.75 if cold else 0.25)


def with_fakes(fakes, action):
    # the calibration load's bench is a stand-in module of the same name
    stand_in = types.ModuleType("cal_load")
    stand_in.measure_cal_load = fakes.measure_cal_load
    saved = (segtable.run_sweep, model.measure_detector, model.measure_window, model.sweep_at,
             sys.modules.get("cal_load"))
    segtable.run_sweep, model.measure_detector, model.measure_window, model.sweep_at = (
        fakes.run_sweep, fakes.detector, fakes.window, fakes.cold_sweep)
    sys.modules["cal_load"] = stand_in
    try:
        return action()
    finally:
        segtable.run_sweep, model.measure_detector, model.measure_window, model.sweep_at = saved[:4]
        if saved[4] is None:
            del sys.modules["cal_load"]
        else:
            sys.modules["cal_load"] = saved[4]


def test_measure_blocks_assembles_the_input():
    fakes = FakeRuns()
    with tempfile.TemporaryDirectory() as folder:
        path, found = with_fakes(fakes, lambda: model.measure_blocks(SETTINGS, folder))
        text = Path(path).read_text()
    assert "flip_main_ps 12.500" in text and "window_delay_ps 190.000" in text
    assert "cal_load_ps 131.250" in text and "segment_fall_ps 8 64" in text
    # the chained excess, linear inside each half, leaves the built table under a thousandth of a
    # ps off the measured check codes
    assert found["table_error_ps"] < 1e-3 and abs(found["clock_to_q_ps"] - 195) < 1e-9
    # the chained run reads 4 ps (fine 0) to 8 ps (fine 63) more rising and 2 ps falling; every
    # entry takes three quarters of it at its fine code
    excess = found["chain_excess_ps"]
    assert np.allclose(excess[0], (4.0, 2.0)) and np.allclose(excess[63], (8.0, 2.0))
    assert np.allclose(excess[32], (4 + 4 * 32 / 63, 2.0))
    extra = 0.75 * (4 + 4 * 40 / 63)
    assert abs(found["segment_ps"][7][40] - known_rise()[(7, 40)] / PS - extra) < 1e-3
    assert abs(found["segment_fall_ps"][7][40] - known_fall()[(7, 40)] / PS - 1.5) < 1e-6
    assert np.allclose(found["measured_ps"][(0, 0)], (303.0, 343.5), atol=1e-9)
    assert found["cal_load_ps"] == 131.25 and found["cal_off_skew_ps"] == 0.25
    assert fakes.started.count("table") == model.WIDE_PIECES and fakes.started.count("chain") == 1
    # the window run, then the calibration load, after the detector
    assert fakes.started.index("detector") < fakes.started.index("window") < fakes.started.index("cal_load")


def test_measure_blocks_starts_every_run_at_once():
    fakes = FakeRuns()
    with tempfile.TemporaryDirectory() as folder:
        with_fakes(fakes, lambda: model.measure_blocks(SETTINGS, folder))
    # the detector (two runs), four table pieces and the chained run together
    assert fakes.most == model.WIDE_PIECES + 3, fakes.most


def test_measure_blocks_detector_failure_stops():
    fakes = FakeRuns(detector_fails=True)
    with tempfile.TemporaryDirectory() as folder:
        expect_failure(lambda: with_fakes(fakes, lambda: model.measure_blocks(SETTINGS, folder)))
        assert not (Path(folder) / "model_input.txt").exists()
    # the window and the calibration load, which follow the detector, never start
    assert "window" not in fakes.started and "cal_load" not in fakes.started


def test_calibration_load_failures_stop():
    # a failed run, a delay that is not positive, and a result without the delay
    for load in (None, 0.0, -25.0, float("nan")):
        fakes = FakeRuns(load_ps=load)
        with tempfile.TemporaryDirectory() as folder:
            expect_failure(lambda: with_fakes(fakes, lambda: model.measure_blocks(SETTINGS, folder)))
            assert not (Path(folder) / "model_input.txt").exists()
    fakes = FakeRuns()
    fakes.measure_cal_load = lambda settings, folder: dict(off_skew_ps=0.25)
    with tempfile.TemporaryDirectory() as folder:
        expect_failure(lambda: with_fakes(fakes, lambda: model.measure_cal_load(SETTINGS, folder)))


def test_calibration_load_bench_missing_fails():
    saved = sys.modules.get("cal_load")
    sys.modules["cal_load"] = None
    try:
        expect_failure(lambda: model.measure_cal_load(SETTINGS, "/nonexistent"))
    finally:
        if saved is None:
            del sys.modules["cal_load"]
        else:
            sys.modules["cal_load"] = saved


SS = dict(name="ss", process="ss", vdd=1.71, temp=125, res="high", cap="high", rescap="res_high__cap_high")


def test_both_ends_at_ss():
    fakes = FakeRuns(cold_shift_ps=-60.0)
    with tempfile.TemporaryDirectory() as folder:
        inputs = with_fakes(fakes, lambda: model.measure_both_ends(SS, folder))
        assert [(temp, path.name) for temp, path, _ in inputs] == [(125, "model_input.txt"),
                                                                   (-40.0, "model_input_cold.txt")]
        hot_text, cold_text = (path.read_text() for _, path, _ in inputs)
    hot, cold = inputs[0][2], inputs[1][2]
    assert "temp 125" in hot_text and "temp -40" in cold_text
    assert cold_text.splitlines()[1] == "# " + model.cold_note(-40.0, 125)
    # the cold tables are the cold runs' (rise 60 ps, fall 120 ps shorter)
    assert abs(cold["segment_ps"][3][17] - (hot["segment_ps"][3][17] - 60)) < 1e-6
    assert abs(cold["segment_fall_ps"][6][50] - (hot["segment_fall_ps"][6][50] - 120)) < 1e-6
    assert cold["table_error_ps"] < 1e-3 and cold["table_fall_error_ps"] < 1e-3
    # and every other measured value the cold blocks', the logic delay the same at both ends
    assert (hot["flip_main_ps"], cold["flip_main_ps"]) == (12.5, 15.0)
    assert (hot["flip_zero_ps"], cold["flip_zero_ps"]) == (-3.0, -0.5)
    assert (hot["ck0_skew_ps"], cold["ck0_skew_ps"]) == (1.5, 2.25)
    assert (hot["code"], cold["code"]) == (9, 11) and cold["flip_after_cal_ps"] == -0.6
    assert (hot["cal_load_ps"], cold["cal_load_ps"]) == (131.25, 135.75) and cold["cal_off_skew_ps"] == 0.75
    assert abs(cold["window_delay_ps"] - 200) < 1e-9 and abs(cold["clock_to_q_ps"] - 215) < 1e-9
    assert abs(cold["offset_dac_ps"][31] - 37.2) < 1e-9 and abs(hot["offset_dac_ps"][31] - 38.75) < 1e-9
    for line in ("flip_main_ps 15.000", "flip_zero_ps -0.500", "ck0_skew_ps 2.250", "window_delay_ps 200.000",
                 "logic_delay_ps 2000.000", "cal_load_ps 135.750"):
        assert line in cold_text.splitlines(), line
    assert "cal_load_ps 131.250" in hot_text.splitlines() and "flip_main_ps 12.500" in hot_text.splitlines()
    assert cold_text.splitlines()[24].startswith("0.000 1.200 2.400 ")
    assert cold["lowest_steps"] != hot["lowest_steps"] and cold["blocks_s"] > 0 and hot["blocks_s"] > 0
    # the cold runs take every count, as the corner's own table does, in their own pieces
    assert fakes.started.count("cold") == model.COLD_WORKERS
    cold_codes = sum((run["codes"] for run in cold["runs"]), [])
    assert cold_codes == model.table_codes()
    # each block once at either end, and the cold detector before the cold window, load and tables
    for name in ("detector", "window", "cal_load"):
        assert fakes.started.count(name) == 1 and fakes.started.count("cold " + name) == 1, name
    cold_order = [name for name in fakes.started if name.startswith("cold")]
    assert cold_order[0] == "cold detector"
    assert cold_order.index("cold window") < cold_order.index("cold cal_load")
    # the corner's runs start at once, as the loop bench's do (the detector counts as two runs),
    # beside the cold end's detector or its two slots
    assert fakes.most <= model.WIDE_PIECES + 3 + max(2, model.COLD_WORKERS)


def test_cold_block_failures_stop():
    # the cold detector fails, and the cold calibration load's log shows the corner's temperature
    for fakes in (FakeRuns(cold_fails=True), FakeRuns(load_log_temp=125.0)):
        with tempfile.TemporaryDirectory() as folder:
            expect_failure(lambda: with_fakes(fakes, lambda: model.measure_both_ends(SS, folder)))
            assert not (Path(folder) / "model_input_cold.txt").exists()
    # a cold detector result without the offset DAC table gives no input
    fakes = FakeRuns()
    detector = fakes.detector

    def short_detector(settings, folder):
        found = detector(settings, folder)
        if settings["temp"] == -40.0:
            del found["offset_dac_ps"]
        return found

    fakes.detector = short_detector
    with tempfile.TemporaryDirectory() as folder:
        expect_failure(lambda: with_fakes(fakes, lambda: model.measure_both_ends(SS, folder)))
        assert not (Path(folder) / "model_input_cold.txt").exists()


def test_cold_note_names_what_is_measured_where():
    note = model.cold_note(-40.0, 125)
    assert note == ("measured at -40 C: segment_ps, segment_fall_ps, offset_dac_ps, flip_main_ps, flip_zero_ps, "
                    "ck0_skew_ps, window_delay_ps, cal_load_ps; logic_delay_ps is the fixed 2000 ps, as at 125 C")
    measured, fixed = note.split("; ")
    named = set(measured.split(": ")[1].split(", "))
    # every key of the input is named once, as measured at -40 C or as the fixed logic delay
    keys = set(model.TABLE_KEYS + ("offset_dac_ps",) + model.SCALAR_KEYS)
    assert named == keys - {"logic_delay_ps"} and fixed.startswith("logic_delay_ps ")
    assert "\n" not in note and "125 C" not in measured


def test_split_cold_ends_together():
    codes = model.table_codes()
    pieces = model.split_cold(SS, codes)
    assert [len(piece) for piece in pieces] == [59, 39] and pieces[0] + pieces[1] == codes
    # slot 0 takes 6 periods of 3.0 ns and 121 of the first piece, slot 1 81 periods of 3.9 ns and
    # the chained run's 22 of 3.0 ns
    period = [segtable.period_s(SS, piece) * 1e9 for piece in pieces]
    assert abs(period[0] - 3.0) < 1e-9 and abs(period[1] - 3.9) < 1e-9
    spans = [(6 + 2 * 59 + 3) * 3.0, (2 * 39 + 3) * 3.9 + 22 * 3.0]
    assert abs(spans[0] - spans[1]) < 2 * 3.9, spans
    for piece in pieces:
        segtable.check_sequence(piece)
    expect_failure(lambda: model.split_cold(SS, codes[:2 * model.MIN_PIECE - 1]))


def test_end_differences():
    hot, cold = values(), values()
    hot.update(code=9, flip_after_cal_ps=0.4, clock_to_q_ps=195.0, cal_off_skew_ps=0.25)
    cold.update(flip_main_ps=15.0, flip_zero_ps=-0.5, ck0_skew_ps=2.25, code=11, flip_after_cal_ps=-0.6,
                window_delay_ps=256.0, clock_to_q_ps=215.0, cal_load_ps=135.75, cal_off_skew_ps=0.75,
                offset_dac_ps=[1.2 * k for k in range(32)])
    cold["offset_dac_ps"][16] += 0.3
    rows, change = model.end_differences(hot, cold)
    assert [name for name, _, _ in rows] == list(model.COMPARED_KEYS) + ["offset_dac_ps[31]"]
    found = {name: (a, b) for name, a, b in rows}
    assert found["flip_main_ps"] == (12.5, 15.0) and found["code"] == (9.0, 11.0)
    assert found["window_delay_ps"] == (245.0, 256.0) and found["cal_load_ps"] == (131.25, 135.75)
    assert abs(found["offset_dac_ps[31]"][1] - 37.2) < 1e-9 and found["offset_dac_ps[31]"][0] == 38.75
    # the DAC's largest change is at the top code, -1.55 ps, though code 16 moved the other way
    assert abs(change + 1.55) < 1e-9, change
    # a figure missing or not finite at one end, or a short DAC table, fails
    for key, value in (("flip_zero_ps", None), ("cal_off_skew_ps", float("nan")), ("code", None)):
        expect_failure(lambda: model.end_differences(hot, dict(cold, **{key: value})))
        expect_failure(lambda: model.end_differences(dict(hot, **{key: value}), cold))
    broken = dict(cold)
    del broken["clock_to_q_ps"]
    expect_failure(lambda: model.end_differences(hot, broken))
    expect_failure(lambda: model.end_differences(hot, dict(cold, offset_dac_ps=cold["offset_dac_ps"][:31])))
    expect_failure(lambda: model.end_differences(hot, dict(cold, offset_dac_ps=None)))


def test_one_end_elsewhere():
    fakes = FakeRuns()
    with tempfile.TemporaryDirectory() as folder:
        inputs = with_fakes(fakes, lambda: model.measure_both_ends(SETTINGS, folder))
        assert not (Path(folder) / "model_input_cold.txt").exists()
    assert len(inputs) == 1 and "cold" not in fakes.started
    # ss already at -40 C needs no second table
    with tempfile.TemporaryDirectory() as folder:
        inputs = with_fakes(FakeRuns(), lambda: model.measure_both_ends(dict(SS, temp=-40.0), folder))
    assert len(inputs) == 1


def test_cold_header_rewrites_the_temperature():
    header = ("* models\n.include /kit/models.spice\n.option seed=1\n.temp 125\n.param vdd=1.71\n")
    saved = os.environ.get("SIGNOFF_HEADER")
    with tempfile.TemporaryDirectory() as folder:
        given = Path(folder) / "given.spice"
        try:
            os.environ["SIGNOFF_HEADER"] = str(given)
            given.write_text(header)
            text = model.header_at(folder, dict(SS, temp=-40.0)).read_text()
            assert text == header.replace(".temp 125", ".temp -40")
            for broken in (header.replace(".temp 125\n", ""), header + ".TEMP 27\n"):
                given.write_text(broken)
                expect_failure(lambda: model.header_at(folder, dict(SS, temp=-40.0)))
        finally:
            if saved is None:
                os.environ.pop("SIGNOFF_HEADER", None)
            else:
                os.environ["SIGNOFF_HEADER"] = saved


def test_run_temperature_checked():
    log = "Circuit: table\nDoing analysis at TEMP = -40.000000 and TNOM = 27.000000\n"
    model.check_temperature(log, -40.0)
    expect_failure(lambda: model.check_temperature(log, 125.0))
    expect_failure(lambda: model.check_temperature(log.replace("-40.0", "125.0"), -40.0))
    expect_failure(lambda: model.check_temperature(log + log.replace("-40.0", "125.0"), -40.0))
    expect_failure(lambda: model.check_temperature("Circuit: table\n", -40.0))



def analysis_log(temp):
    return f"Circuit: run\nDoing analysis at TEMP = {temp:f} and TNOM = 27.000000\n"


def test_run_logs_checked():
    with tempfile.TemporaryDirectory() as folder:
        expect_failure(lambda: model.check_logs(folder, "run_*.log", -40.0))
        for k in (1, 2, 3):
            (Path(folder) / f"run_0{k}.log").write_text(analysis_log(-40.0))
        model.check_logs(folder, "run_*.log", -40.0)
        (Path(folder) / "run_02.log").write_text(analysis_log(125.0))
        try:
            model.check_logs(folder, "run_*.log", -40.0)
        except BenchError as error:
            assert str(error).startswith("run_02.log: "), error
        else:
            raise AssertionError("a run at 125 C passed as -40 C")
        (Path(folder) / "run_02.log").write_text("Circuit: run\n")
        expect_failure(lambda: model.check_logs(folder, "run_*.log", -40.0))


class Environment:
    """Set environment variables for a test, None to remove one, and put the old ones back."""

    def __init__(self, **values):
        self.values = values

    def __enter__(self):
        self.saved = {name: os.environ.get(name) for name in self.values}
        for name, value in self.values.items():
            if value is None:
                os.environ.pop(name, None)
            else:
                os.environ[name] = value

    def __exit__(self, *_):
        for name, value in self.saved.items():
            if value is None:
                os.environ.pop(name, None)
            else:
                os.environ[name] = value


def test_detector_runs_at_the_given_temperature():
    # under signoff the corner comes from the environment and the temperature from settings,
    # and every run log must show it
    calls = []
    keys = dict(flip_main_ps=15.0, flip_zero_ps=-0.5, ck0_skew_ps=2.25, offset_dac_ps=[1.2 * k for k in range(32)],
                code=11, flip_after_cal_ps=-0.6, decision_ps=320.0)

    def stand_in(log_temps):
        def measure_offset(corner, folder, temp=None):
            calls.append((corner, temp))
            Path(folder).mkdir(parents=True, exist_ok=True)
            for k, logged in enumerate(log_temps):
                (Path(folder) / f"run_{k + 1:02d}.log").write_text(analysis_log(logged))
            return dict(keys)
        return measure_offset

    saved = model.pd_aperture.measure_offset
    try:
        with tempfile.TemporaryDirectory() as folder, Environment(SIGNOFF_CORNER="ss"):
            model.pd_aperture.measure_offset = stand_in([-40.0] * 7)
            found = model.measure_detector(dict(SS, temp=-40.0), Path(folder) / "good")
            assert calls[-1] == (None, -40.0) and found["code"] == 11 and "decision_ps" not in found
            model.pd_aperture.measure_offset = stand_in([-40.0] * 6 + [125.0])
            expect_failure(lambda: model.measure_detector(dict(SS, temp=-40.0), Path(folder) / "mixed"))
            model.pd_aperture.measure_offset = stand_in([])
            expect_failure(lambda: model.measure_detector(dict(SS, temp=-40.0), Path(folder) / "none"))
        with tempfile.TemporaryDirectory() as folder, Environment(SIGNOFF_CORNER=None):
            model.pd_aperture.measure_offset = stand_in([-40.0])
            model.measure_detector(dict(SS, temp=-40.0), folder)
            assert calls[-1] == ("ss", -40.0)
    finally:
        model.pd_aperture.measure_offset = saved


def test_window_deck_at_the_cold_end():
    header = "* ss\n.include /kit/models.spice\n.temp 125\n.param vdd=1.71\n"
    settings = dict(SS, temp=-40.0)
    with tempfile.TemporaryDirectory() as folder:
        given = Path(folder) / "given.spice"
        given.write_text(header)
        with Environment(SIGNOFF_HEADER=str(given)):
            text, _ = model.window_deck(settings, folder, 2e-9)
        included = [line.split()[1] for line in text.splitlines() if line.startswith(".include")]
        assert str(given) not in included
        assert Path(included[0]).read_text() == header.replace(".temp 125", ".temp -40")


if __name__ == "__main__":
    from testrun import run_tests
    sys.exit(run_tests(globals()))
