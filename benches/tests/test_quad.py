"""Tests of the quad bench's edge pairing, spacing, duty and code choice on known waveforms."""

import re
import sys
import tempfile
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import quad  # noqa: E402
from testrun import expect_failure  # noqa: E402

PS = 1e-12
NS = 1e-9
PERIOD = quad.PERIOD_NS * NS
VLINE = 1.68
VDD = 1.71
EDGE = 40 * PS
STEP = 2 * PS


def square(time_s, rises, falls, high):
    """A wave that rises at each of rises and falls at each of falls over EDGE."""
    points = sorted([(t, 1) for t in rises] + [(t, 0) for t in falls])
    times, volts = [0.0], [0.0]
    for moment, level in points:
        times += [moment - EDGE / 2, moment + EDGE / 2]
        volts += [volts[-1], level * high]
    return np.interp(time_s, times, volts)


def edges_of(times):
    return np.asarray(times, dtype=float)


# spacing and worst

def test_spacing_errors_known():
    intervals = np.array([510, 495, 480, 515]) * PS
    times = np.concatenate([[1 * NS], 1 * NS + np.cumsum(intervals)])
    errors = quad.spacing_errors(times, PERIOD)
    assert np.allclose(np.array(errors) / PS, [10, -5, -20, 15], atol=1e-6), errors
    assert abs(quad.worst(errors) / PS + 20) < 1e-6


def test_spacing_errors_out_of_order_fail():
    expect_failure(lambda: quad.spacing_errors([0, 500 * PS, 400 * PS, 1500 * PS, 2000 * PS], PERIOD))
    expect_failure(lambda: quad.spacing_errors([0, 500 * PS, 1000 * PS, 1500 * PS], PERIOD))


def test_worst_both_orders():
    assert quad.worst([12, -8]) == 12 and quad.worst([-8, 12]) == 12
    assert quad.worst([-12, 8]) == -12 and quad.worst([8, -12]) == -12
    assert quad.worst([1, -3, 2]) == -3 and quad.worst([2, -3, 1]) == -3


def test_worst_of_nothing_or_nan_fails():
    expect_failure(lambda: quad.worst([]))
    expect_failure(lambda: quad.worst([1.0, float("nan")]))


# line and lane edges

DELAYS = [498 * PS, 503 * PS, 497 * PS, 509 * PS]
SPINE = [410 * PS, 402 * PS, 415 * PS, 398 * PS]


def line_edges(cycles=4, delays=DELAYS, start=0.7 * NS):
    """Rising edges of the five line taps for cycles cycles with constant segment delays."""
    ck0 = start + PERIOD * np.arange(cycles + 1)
    taps = [ck0]
    for delay in delays:
        taps.append(taps[-1] + delay)
    return [edges_of(t) for t in taps]


def test_lock_error_known():
    taps = line_edges()
    error = quad.lock_error(taps, taps[0][1], PERIOD)
    assert abs(error - (sum(DELAYS) - PERIOD)) < 1e-15, error


def test_lock_error_sign():
    short = [d - 5 * PS for d in DELAYS]
    taps = line_edges(delays=short)
    assert quad.lock_error(taps, taps[0][1], PERIOD) < 0


def test_missing_tap_fails():
    taps = line_edges()
    taps[2] = edges_of([])
    expect_failure(lambda: quad.traversal(taps, taps[0][1], PERIOD))
    # a tap edge missing from one cycle must not pair with the next cycle's edge
    taps = line_edges()
    taps[3] = np.delete(taps[3], 1)
    expect_failure(lambda: quad.traversal(taps, taps[0][1], PERIOD))


def test_lane_spacing_known():
    taps = line_edges()
    lane = [taps[k] + SPINE[k] for k in range(4)]
    times = quad.lane_traversal(taps, lane, taps[0][1], PERIOD)
    errors = np.array(quad.spacing_errors(times, PERIOD)) / PS
    expected = [498 + 402 - 410 - 500, 503 + 415 - 402 - 500, 497 + 398 - 415 - 500,
                2000 - (498 + 503 + 497) - 398 + 410 - 500]
    assert np.allclose(errors, expected, atol=1e-6), errors


def test_missing_lane_edge_fails():
    taps = line_edges()
    lane = [taps[k] + SPINE[k] for k in range(4)]
    lane[2] = edges_of([])
    expect_failure(lambda: quad.lane_traversal(taps, lane, taps[0][1], PERIOD))


# duty

def test_duty_known():
    rise = 1 * NS
    falls = edges_of([rise + 1040 * PS])
    rises = edges_of([rise, rise + PERIOD])
    assert abs(quad.duty_error_pct(rise, falls, rises, PERIOD) - 2.0) < 1e-9
    falls = edges_of([rise + 960 * PS])
    assert abs(quad.duty_error_pct(rise, falls, rises, PERIOD) + 2.0) < 1e-9


def test_duty_missing_edges_fail():
    rise = 1 * NS
    expect_failure(lambda: quad.duty_error_pct(rise, edges_of([]), edges_of([rise, rise + PERIOD]), PERIOD))
    expect_failure(lambda: quad.duty_error_pct(rise, edges_of([rise + 1 * NS]), edges_of([rise]), PERIOD))


# code choice

def test_choose_code_nearest_both_orders():
    assert quad.choose_code(np.array([-3, 5]) * PS) == 0
    assert quad.choose_code(np.array([-5, 3]) * PS) == 1
    assert quad.choose_code(np.array([-17, -9, -1, 7, 15]) * PS) == 2
    assert quad.choose_code(np.array([-15, -7, 1, 9, 17]) * PS) == 2


def test_choose_code_unbracketed_fails():
    expect_failure(lambda: quad.choose_code(np.array([-24, -16, -8]) * PS))
    expect_failure(lambda: quad.choose_code(np.array([8, 16, 24]) * PS))


def test_choose_code_garbled_fails():
    expect_failure(lambda: quad.choose_code(np.array([-8, 1, -1, 8]) * PS))
    expect_failure(lambda: quad.choose_code(np.array([-8, float("nan"), 8]) * PS))
    expect_failure(lambda: quad.choose_code([1 * PS]))


# codes and the derived top level

def test_deal_round_robin():
    assert quad.deal(20) == [5, 5, 5, 5]
    assert quad.deal(23) == [6, 6, 6, 5]
    assert quad.deal(21) == [6, 5, 5, 5]
    expect_failure(lambda: quad.deal(-1))
    expect_failure(lambda: quad.deal(253))


def test_schedule():
    codes = quad.sweep_counts(20, 3)
    assert codes == [11, 14, 17, 20, 23, 26, 29]
    expect_failure(lambda: quad.sweep_counts(2, 3))
    loads = quad.load_cycles(codes)
    judged = quad.judged_cycles(codes)
    assert loads[0] is None and judged[0] == list(range(quad.WARMUP, quad.WARMUP + quad.JUDGED))
    for load, cycles in zip(loads[1:], judged[1:]):
        assert cycles == list(range(load + 1, load + 1 + quad.JUDGED))
    assert loads[2] - loads[1] == quad.JUDGED + 1


def test_derived_top_cuts_the_window_flop():
    text = ".subckt yqs_top a b win\nxrwin dwin vdd ckdiv win vdd vss retime_dff\ncwin win vss 15f\n.ends yqs_top\n"
    derived = quad.derived_top(text)
    assert "xrwin dwin vdd ckdiv win_flop vdd vss retime_dff" in derived
    assert ".subckt yqs_top_quad a b win" in derived and "cwin win vss 15f" in derived
    expect_failure(lambda: quad.derived_top(text.replace("xrwin", "xother")))


def subckt_ports(text, name):
    """Ports of a .subckt in a netlist text, continuation lines joined."""
    joined = re.sub(r"\n\+", " ", text)
    line = next(row for row in joined.splitlines() if row.lower().startswith(f".subckt {name} "))
    return line.split()[2:]


def test_deck_ports_follow_the_top_level():
    settings = dict(name="tt", process="tt", vdd=1.8, temp=25, res="nom", cap="nom",
                    rescap="res_typical__cap_typical")
    codes = quad.sweep_counts(20, 3)
    with tempfile.TemporaryDirectory() as folder:
        deck = quad.build_deck(settings, folder, 2, codes, PERIOD, 10)
    instance = re.sub(r"\n\+", " ", deck)
    words = next(row for row in instance.splitlines() if row.startswith("Xtop ")).split()
    ports = subckt_ports((quad.ROOT / "ip" / "yqs_top.spice").read_text(), "yqs_top")
    assert words[-1] == "yqs_top_quad" and words[1:-1] == ports
    assert words[1 + ports.index("cal_en")] == "cal_en" and ports.index("cal_en") == ports.index("o4") + 1
    # seven thermometer bits a segment, and the calibration load held off
    assert "th0_7" in words and "th0_8" not in words
    assert "Vcal_en cal_en_x 0 0" in deck.splitlines() and "Rcal_en cal_en_x cal_en 100" in deck.splitlines()


def test_window_clear_of_every_tap_edge():
    """The window opens after ck0 and before tap90 of its load cycle, and closes one cycle later."""
    codes = quad.sweep_counts(20, 3)
    line = next(text for text in quad.window_source(codes, PERIOD, VDD) if text.startswith("Vwin"))
    load = quad.load_cycles(codes)[1]
    opens = quad.source_edge(load, PERIOD) + quad.BUFFER_NS * NS + PERIOD / 8
    assert f"{opens * 1e9:.4f}n 0 {(opens + quad.DATA_EDGE_NS * NS) * 1e9:.4f}n {VDD}" in line, line


# the whole measurement on a synthetic run

def synthetic_run(errors_ps, coarse=1, centre=20, duty_skew_ps=(0, 6, -4, 10)):
    """Saved vectors of a sweep in which code k makes the 360 degree error errors_ps[k].

    The line's segments share each code's extra delay unequally, the spine adds SPINE, and tap p's
    pulses are duty_skew_ps[p] longer than half a period."""
    codes = quad.sweep_counts(centre, 3)
    loads = [-10 ** 6] + quad.load_cycles(codes)[1:]
    count = quad.cycle_count(codes)
    stop = quad.stop_s(codes, PERIOD)
    time_s = np.arange(0, stop, STEP)
    shares = [0.22, 0.28, 0.24, 0.26]

    def code_of(cycle):
        return max(k for k, load in enumerate(loads) if load <= cycle)

    taps = [[] for _ in range(5)]
    for cycle in range(count + 1):
        start = quad.source_edge(cycle, PERIOD) + quad.BUFFER_NS * NS
        extra = errors_ps[code_of(cycle - 1)] * PS
        moment = start
        taps[0].append(moment)
        for s in range(4):
            moment += PERIOD / 4 + shares[s] * extra
            taps[s + 1].append(moment)
    taps = [np.array(t) for t in taps]
    vectors = {"time": time_s}
    for k, node in enumerate(quad.TAP_NODES):
        skew = duty_skew_ps[k] * PS if k < 4 else 0.0
        vectors[f"v({node})"] = square(time_s, taps[k], taps[k] + PERIOD / 2 + skew, VLINE)
    for lane in quad.LANES:
        for k, phase in enumerate(quad.PHASES):
            delay = SPINE[k] + lane * 120 * PS
            vectors[f"v(l{lane}c{phase})"] = square(time_s, taps[k] + delay,
                                                    taps[k] + delay + PERIOD / 2 + duty_skew_ps[k] * PS, VDD)
    vectors["v(xtop.vline)"] = np.full(time_s.size, VLINE)
    vectors["v(win)"] = np.zeros(time_s.size)
    vectors["i(vvddl)"] = np.full(time_s.size, -1.5e-3)
    cycle_index = np.floor((time_s - quad.LAUNCH_NS * NS) / PERIOD).astype(int)
    per_cycle = np.array([code_of(c) for c in range(-1, count + 2)])
    code_index = per_cycle[np.clip(cycle_index + 1, 0, per_cycle.size - 1)]
    for segment in range(4):
        for b, node in enumerate(quad.register_nodes(segment)):
            levels = np.array([quad.segtable.code_bits(coarse, quad.deal(code)[segment])[b] for code in codes])
            vectors[f"v({node})"] = levels[code_index] * VLINE
    return codes, vectors


def test_measure_synthetic_sweep():
    errors = [-23.0, -15.0, -7.0, 1.5, 9.5, 17.5, 25.5]
    codes, waves = synthetic_run(errors)
    found = quad.measure(waves, 1, codes, PERIOD)
    assert found["best"] == 3, found["best"]
    measured = [f["error"] / PS for f in found["per_code"]]
    assert np.allclose(measured, errors, atol=0.2), measured
    chosen = found["per_code"][3]
    shares = [0.22, 0.28, 0.24, 0.26]
    spine = np.array(SPINE) / PS
    expected = [shares[k] * 1.5 + spine[k + 1] - spine[k] for k in range(3)]
    expected.append(-sum(expected))
    assert np.allclose(np.array(chosen["spacing"]) / PS, expected, atol=0.2), chosen["spacing"]
    assert abs(quad.worst(chosen["duty"].values()) - 0.5) < 0.02, chosen["duty"]
    assert abs(chosen["duty"][(2, 180)] + 0.2) < 0.02


def test_measure_synthetic_other_order():
    errors = [-25.5, -17.5, -9.5, -1.5, 6.5, 14.5, 22.5]
    codes, waves = synthetic_run(errors)
    assert quad.measure(waves, 1, codes, PERIOD)["best"] == 3
    errors = [-20.0, -12.0, -4.5, 3.0, 11.0, 19.0, 27.0]
    codes, waves = synthetic_run(errors)
    assert quad.measure(waves, 1, codes, PERIOD)["best"] == 3


def test_measure_wrong_register_fails():
    codes, waves = synthetic_run([-23.0, -15.0, -7.0, 1.5, 9.5, 17.5, 25.5])
    waves["v(xtop.xseg2.f0)"] = VLINE - waves["v(xtop.xseg2.f0)"]
    expect_failure(lambda: quad.measure(waves, 1, codes, PERIOD))


def test_measure_garbled_fails():
    codes, waves = synthetic_run([-23.0, -15.0, -7.0, 1.5, 9.5, 17.5, 25.5])
    broken = dict(waves)
    del broken["v(l3c90)"]
    expect_failure(lambda: quad.measure(broken, 1, codes, PERIOD))
    flat = dict(waves)
    flat["v(xtop.tap180)"] = np.zeros_like(waves["time"])
    expect_failure(lambda: quad.measure(flat, 1, codes, PERIOD))
    short = {name: values[: values.size // 2] for name, values in waves.items()}
    expect_failure(lambda: quad.measure(short, 1, codes, PERIOD))


if __name__ == "__main__":
    from testrun import run_tests
    sys.exit(run_tests(globals()))
