"""Short tests of the flip-point and offset bench's measurement code."""

import re
import sys
import tempfile
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import pd_aperture  # noqa: E402
import yqsbench  # noqa: E402

PERIOD = pd_aperture.PERIOD


def ramp(time, start, edge, low, high):
    return low + (high - low) * np.clip((time - start) / edge, 0, 1)


def clock(time, first, low=0.0, high=1.77, edge=40e-12, count=6):
    """Rising edges crossing mid-swing at first + k*PERIOD, falling half a period later."""
    value = np.full_like(time, low)
    for k in range(count):
        crossing = first + k * PERIOD
        value += ramp(time, crossing - edge / 2, edge, 0, high - low)
        value -= ramp(time, crossing + PERIOD / 2 - edge / 2, edge, 0, high - low)
    return value


def synthetic(data_offset, ck0_offset, early, ck0b_offset=0.0, early0=False, vline=1.77, vdd=1.8):
    """Waves with every edge a fixed offset from ckpd, and steady decisions."""
    time = np.arange(0, 1.0e-9 + pd_aperture.CYCLES * PERIOD, 1e-12)
    first = 1.1e-9
    return dict(time=time, vline=np.full_like(time, vline), vdd=np.full_like(time, vdd),
                ckpd=clock(time, first, high=vline), ck0=clock(time, first + ck0_offset, high=vline),
                tap360=clock(time, first + data_offset, high=vline),
                ck0b=clock(time, first + ck0b_offset, high=vline),
                q=np.full_like(time, vdd if early else 0.0), q0=np.full_like(time, vdd if early0 else 0.0))


def write_waves(path, waves, names=None):
    names = names or ["time", "vline", "vdd"] + pd_aperture.SIGNALS
    rows = np.column_stack([waves[n] for n in names])
    header = " ".join(n if n == "time" else f"v({n})" for n in names)
    np.savetxt(path, rows, header=header, comments="", fmt="%.7e")


def expect_error(call):
    try:
        call()
    except yqsbench.BenchError:
        return
    raise AssertionError("no BenchError raised")


def test_crossings_rising_and_falling():
    time = np.linspace(0, 1e-9, 1001)
    value = np.interp(time, [0, 0.3e-9, 0.4e-9, 0.7e-9, 0.8e-9], [0, 0, 1, 1, 0])
    rising = pd_aperture.crossings(time, value, 0.25)
    falling = pd_aperture.crossings(time, value, 0.25, rising=False)
    assert np.allclose(rising, [0.325e-9], atol=1e-15)
    assert np.allclose(falling, [0.775e-9], atol=1e-15)


def test_detector_cycles_signs_and_decisions():
    judged = pd_aperture.detector_cycles(synthetic(12e-12, -3e-12, True, 7e-12, False))
    assert len(judged) >= 2
    for c in judged:
        assert abs(c["tap360"] - 12e-12) < 0.05e-12
        assert abs(c["ck0"] + 3e-12) < 0.05e-12
        assert abs(c["ck0b"] - 7e-12) < 0.05e-12
        assert c["early"] and not c["early0"]
    judged = pd_aperture.detector_cycles(synthetic(-12e-12, 3e-12, False, -7e-12, True))
    for c in judged:
        assert abs(c["tap360"] + 12e-12) < 0.05e-12
        assert abs(c["ck0"] - 3e-12) < 0.05e-12
        assert abs(c["ck0b"] + 7e-12) < 0.05e-12
        assert not c["early"] and c["early0"]


def test_detector_cycles_rejects_a_missing_clock():
    waves = synthetic(0, 0, True)
    waves["ck0b"] = np.zeros_like(waves["time"])
    expect_error(lambda: pd_aperture.detector_cycles(waves))
    waves = synthetic(0, 0, True)
    waves["ckpd"] = np.zeros_like(waves["time"])
    expect_error(lambda: pd_aperture.detector_cycles(waves))


def test_settled_decision_takes_the_last_cycle():
    assert pd_aperture.settled_decision([dict(early=True)] * 3)
    assert not pd_aperture.settled_decision([dict(early=False)] * 3)
    assert pd_aperture.settled_decision([dict(early=False, early0=True)] * 3, "early0")
    assert not pd_aperture.settled_decision([dict(early=True), dict(early=False)])
    assert pd_aperture.settled_decision([dict(early=False), dict(early=True)])
    expect_error(lambda: pd_aperture.settled_decision([]))
    expect_error(lambda: pd_aperture.settled_decision([dict(early=True)], "early0"))


def test_bisection_finds_known_flip():
    flip = 17.3e-12
    early_end, late_end = pd_aperture.bisect(lambda delay: delay < flip, -200e-12, 200e-12, steps=12)
    assert early_end < flip <= late_end
    assert late_end - early_end < 0.5e-12


def test_bisection_rejects_swapped_ends():
    expect_error(lambda: pd_aperture.bisect(lambda delay: delay < 0, 100e-12, -100e-12, steps=4))
    expect_error(lambda: pd_aperture.bisect(lambda delay: True, -100e-12, 100e-12, steps=4))
    expect_error(lambda: pd_aperture.bisect(lambda delay: False, -100e-12, 100e-12, steps=4))


def test_joint_bisection_keeps_searches_apart():
    flips = [12.6e-12, -4.1e-12]
    calls = []

    def decide_many(settings):
        calls.append(len(settings))
        return [[s[0] < flips[0], s[1] < flips[1]] for s in settings]

    early, late = pd_aperture.joint_bisect(decide_many, [-20e-12, -20e-12], [40e-12, 40e-12], steps=10)
    for k in range(2):
        assert early[k] < flips[k] <= late[k]
        assert late[k] - early[k] < 0.1e-12
    assert calls == [2] + [1] * 10
    expect_error(lambda: pd_aperture.joint_bisect(decide_many, [40e-12, -20e-12], [-20e-12, 40e-12], steps=2))
    expect_error(lambda: pd_aperture.joint_bisect(decide_many, [-20e-12, 0], [40e-12, 1e-12], steps=2))


def test_successive_approximation_known_codes():
    for threshold in (0, 1, 13, 16, 17, 31, 32):
        trials = []

        def early_at(code):
            trials.append(code)
            return code < threshold

        code = pd_aperture.successive_approximation(early_at)
        assert code == max(threshold - 1, 0) if threshold else code == 0
        assert trials[0] == 16
        assert len(trials) == 5
    assert pd_aperture.successive_approximation(lambda code: True) == 31
    assert pd_aperture.successive_approximation(lambda code: False) == 0


def test_flip_from_sweep_in_both_orders():
    settings = [0.0, 5.0, 10.0, 15.0, 20.0]
    measured = [s + 100.0 for s in settings]
    decisions = [s < 12 for s in settings]
    early, late = pd_aperture.flip_from_sweep(settings, measured, decisions)
    assert early == (10.0, 110.0) and late == (15.0, 115.0)
    early, late = pd_aperture.flip_from_sweep(settings[::-1], measured[::-1], decisions[::-1])
    assert early == (10.0, 110.0) and late == (15.0, 115.0)


def test_flip_from_sweep_failures():
    settings = [0.0, 5.0, 10.0, 15.0]
    expect_error(lambda: pd_aperture.flip_from_sweep(settings, settings, [True] * 4))
    expect_error(lambda: pd_aperture.flip_from_sweep(settings, settings, [False] * 4))
    expect_error(lambda: pd_aperture.flip_from_sweep(settings, settings, [True, False, True, False]))
    expect_error(lambda: pd_aperture.flip_from_sweep(settings, settings, [False, False, True, True]))
    expect_error(lambda: pd_aperture.flip_from_sweep(settings, settings[:3], [True, True, False, False]))


def stepped(offsets, skew=1e-12, drift=0.0):
    """Judged cycles of a stepped run through every code, code 0 at both ends."""
    codes = pd_aperture.stepped_codes(range(1, pd_aperture.CODES))[pd_aperture.USED_FROM:]
    delays = [skew + offsets[c] for c in codes]
    delays[-1] += drift
    return codes, delays


def test_dac_steps_known_table():
    offsets = [k * 1.9e-12 + (0.2e-12 if k % 2 else 0.0) for k in range(pd_aperture.CODES)]
    offsets[0] = 0.0
    table, base, drift = pd_aperture.dac_steps([stepped(offsets, skew=1.5e-12, drift=0.3e-12)])
    assert table[0] == 0.0
    assert np.allclose(table[1:], np.array(offsets[1:]) - 0.15e-12, atol=1e-16)
    assert abs(base[0] - 1.65e-12) < 1e-16
    assert abs(drift - 0.3e-12) < 1e-16


def test_dac_steps_from_two_runs():
    offsets = [k * 2.1e-12 for k in range(pd_aperture.CODES)]
    low = pd_aperture.stepped_codes(range(1, 16))[pd_aperture.USED_FROM:]
    high = pd_aperture.stepped_codes(range(16, pd_aperture.CODES))[pd_aperture.USED_FROM:]
    runs = [(low, [1e-12 + offsets[c] for c in low]), (high, [-3e-12 + offsets[c] for c in high])]
    table, base, drift = pd_aperture.dac_steps(runs)
    assert np.allclose(table, offsets, atol=1e-16)
    assert np.allclose(base, [1e-12, -3e-12], atol=1e-16)
    assert drift == 0.0
    expect_error(lambda: pd_aperture.dac_steps(runs[:1]))


def test_dac_steps_failures():
    offsets = [k * 2e-12 for k in range(pd_aperture.CODES)]
    expect_error(lambda: pd_aperture.dac_steps([stepped(offsets, drift=1.5e-12)]))
    codes, delays = stepped(offsets)
    expect_error(lambda: pd_aperture.dac_steps([(codes, delays[:-1])]))
    short = [c for c in codes if c != 17]
    expect_error(lambda: pd_aperture.dac_steps([(short, [offsets[c] for c in short])]))
    expect_error(lambda: pd_aperture.dac_steps([(codes[:-1], delays[:-1])]))


def test_dac_figures_range_and_steps_both_orders():
    offsets = [0.0] + [2.0 * k for k in range(1, pd_aperture.CODES)]
    offsets[5] += 0.5
    figures = pd_aperture.dac_figures(offsets)
    assert figures["range"] == 62.0
    assert abs(figures["step_max"] - 2.5) < 1e-12 and abs(figures["step_min"] - 1.5) < 1e-12
    offsets = [0.0] + [2.0 * k for k in range(1, pd_aperture.CODES)]
    offsets[5] -= 0.5
    figures = pd_aperture.dac_figures(offsets)
    assert abs(figures["step_max"] - 2.5) < 1e-12 and abs(figures["step_min"] - 1.5) < 1e-12
    expect_error(lambda: pd_aperture.dac_figures(offsets[:-1]))
    expect_error(lambda: pd_aperture.dac_figures([1.0] + offsets[1:]))
    expect_error(lambda: pd_aperture.dac_figures(offsets[:-1] + [float("nan")]))


def test_expected_code():
    offsets = [2.0 * k for k in range(pd_aperture.CODES)]
    assert pd_aperture.expected_code(1.0, offsets, 20.0) == 9
    assert pd_aperture.expected_code(1.0, offsets, 0.5) == 0
    assert pd_aperture.expected_code(-100.0, offsets, 20.0) == 31


def test_code_sources_bits_and_range():
    text = pd_aperture.code_sources("oa", [5])
    levels = dict(re.findall(r"^voa(\d) \S+ 0 \{(\d)\*vdd\}", text, re.M))
    assert levels == {"0": "1", "1": "0", "2": "1", "3": "0", "4": "0"}
    stepped = pd_aperture.code_sources("oa", [0, 1, 0])
    assert "pwl(" in stepped.splitlines()[0]
    assert stepped.count("pwl(") == 1
    expect_error(lambda: pd_aperture.code_sources("oa", [32]))
    expect_error(lambda: pd_aperture.code_sources("oa", [-1]))


def pwl_crossings(text, level):
    pairs = re.findall(r"([-+0-9.e]+) \{([0-9.]+)\*", text)
    times = np.array([float(t) for t, _ in pairs])
    values = np.array([float(v) for _, v in pairs])
    fine = np.linspace(times[0], times[-1], 200001)
    return pd_aperture.crossings(fine, np.interp(fine, times, values), level)


def test_edges_pwl_places_each_edge():
    delays = [0.0, 10e-12, -20e-12]
    found = pwl_crossings(pd_aperture.edges_pwl(delays, 80e-12, "vdd"), 0.5)
    expected = [pd_aperture.REF_START + k * PERIOD + d for k, d in enumerate(delays)]
    assert np.allclose(found, expected, atol=0.2e-12)
    expect_error(lambda: pd_aperture.edges_pwl([0.0, -1.9e-9], 80e-12, "vdd"))
    expect_error(lambda: pd_aperture.per_cycle([0.0, 1.0], 3))
    assert pd_aperture.per_cycle(2.0, 3) == [2.0, 2.0, 2.0]


def test_ckpd_dummies_follow_the_top_level():
    with tempfile.TemporaryDirectory() as folder:
        top = Path(folder) / "top.spice"
        top.write_text("xdpdn0 dpd0 ckpd vss vss nfet w=1\ncdpd0 dpd0 vss 2f\ncwpd ckpd vss 10f\n"
                       "xpd ckpd tap360 vref q qb vdd vss pd_strongarm\n")
        text = pd_aperture.ckpd_dummies("ckpd_a", "a", top)
        assert text.splitlines() == ["xdpdn0_a dpd0_a ckpd_a 0 0 nfet w=1", "cdpd0_a dpd0_a 0 2f",
                                     "cwpd_a ckpd_a 0 10f"]
        top.write_text("xpd ckpd tap360 vref q qb vdd vss pd_strongarm\n")
        expect_error(lambda: pd_aperture.ckpd_dummies("ckpd_a", "a", top))
        expect_error(lambda: pd_aperture.ckpd_dummies("ckpd_a", "a", Path(folder) / "missing.spice"))


TOP_CAL = ("xcal trimpd cal_en vline vss cal_load\nxcal0 trim0 vss vline vss cal_load\n"
           "xdpdn0 dpd0 ckpd vss vss nfet w=1\ncwpd ckpd vss 10f\n")


def test_cal_loads_follow_the_top_level():
    with tempfile.TemporaryDirectory() as folder:
        top = Path(folder) / "top.spice"
        top.write_text(TOP_CAL)
        assert pd_aperture.cal_loads("a", top=top).splitlines() == [
            "xcal_a trimpd_a 0 vline 0 cal_load", "xcal0_a trim0_a 0 vline 0 cal_load"]
        assert pd_aperture.cal_loads("b", "cal_en", top).splitlines()[0] == "xcal_b trimpd_b cal_en vline 0 cal_load"
        top.write_text(TOP_CAL.replace("xcal0 trim0 vss", "xcal0 trim0 cal_en"))
        expect_error(lambda: pd_aperture.cal_loads("a", top=top))
        top.write_text(TOP_CAL.replace("xcal trimpd cal_en vline vss cal_load\n", ""))
        expect_error(lambda: pd_aperture.cal_loads("a", top=top))
        top.write_text(TOP_CAL.replace("xcal trimpd", "xcal trimpd extra"))
        expect_error(lambda: pd_aperture.cal_loads("a", top=top))
        expect_error(lambda: pd_aperture.cal_loads("a", top=Path(folder) / "missing.spice"))


def test_deck_holds_both_calibration_loads_off():
    text = pd_aperture.deck("header.spice", "cells.spice", "waves.txt", 0.0, mux=pd_aperture.MUX_LOAD)
    loads = sorted(line for line in text.splitlines() if line.startswith("xcal"))
    assert loads == ["xcal0_a trim0_a 0 vline 0 cal_load", "xcal0_b trim0_b 0 vline 0 cal_load",
                     "xcal_a trimpd_a 0 vline 0 cal_load", "xcal_b trimpd_b 0 vline 0 cal_load"]
    design = [line.split() for line in pd_aperture.TOP.read_text().splitlines() if line.startswith("xcal")]
    assert sorted(fields[1] for fields in design) == ["trim0", "trimpd"]


def test_read_waves_round_trip_and_failures():
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "waves.txt"
        write_waves(path, synthetic(5e-12, 1e-12, True, 2e-12, True))
        waves = pd_aperture.read_waves(path)
        judged = pd_aperture.detector_cycles(waves)
        assert abs(judged[-1]["tap360"] - 5e-12) < 0.05e-12
        assert abs(judged[-1]["ck0b"] - 2e-12) < 0.05e-12

        expect_error(lambda: pd_aperture.read_waves(Path(folder) / "missing.txt"))

        garbled = path.read_text().splitlines()
        garbled[20] = garbled[20].replace("e", "x", 1)
        path.write_text("\n".join(garbled))
        expect_error(lambda: pd_aperture.read_waves(path))

        names = ["time", "vline", "vdd", "ck0", "ckpd", "tap360", "q", "ck0b"]
        write_waves(path, synthetic(5e-12, 1e-12, True), names=names)
        expect_error(lambda: pd_aperture.read_waves(path))

        path.write_text("time v(q)\n")
        expect_error(lambda: pd_aperture.read_waves(path))


def test_decision_time_takes_the_worst():
    waves = synthetic(0, 0, True)
    time = waves["time"]
    edges = pd_aperture.crossings(time, waves["ckpd"], 1.77 / 2)
    for slow_rise in (True, False):
        q = np.zeros_like(time)
        level = 0.0
        for edge in edges:
            level = 1.8 - level
            rising = level > 0
            delay = 150e-12 if rising == slow_rise else 90e-12
            q = np.where(time >= edge + delay, level, q)
        waves["q"] = q
        worst = pd_aperture.decision_times(waves)
        assert abs(worst - 150e-12) < 1.5e-12


def test_decision_time_needs_q_to_move():
    expect_error(lambda: pd_aperture.decision_times(synthetic(0, 0, True)))


def test_crossings_follow_a_curved_edge_between_long_steps():
    tau, middle = 20e-12, 1.0137e-9
    time = np.arange(0.9e-9, 1.1e-9, 9e-12)
    for sign, rising in ((1, True), (-1, False)):
        value = 0.9 + 0.9 * np.tanh(sign * (time - middle) / tau)
        found = pd_aperture.crossings(time, value, 1.17, rising=rising)
        exact = middle + sign * tau * np.arctanh(0.3)
        assert len(found) == 1 and abs(found[0] - exact) < 0.1e-12


def test_expected_code_both_sides_of_a_step():
    offsets = [0.0] + [1.9 * k + (0.3 if k % 3 else 0.0) for k in range(1, pd_aperture.CODES)]
    for skew in (-0.7, 0.4):
        for code in (0, 1, 12, 30):
            edge = skew + offsets[code]
            assert pd_aperture.expected_code(skew, offsets, edge + 0.05) == code
            assert pd_aperture.expected_code(skew, offsets, edge - 0.05) == max(code - 1, 0)
    assert pd_aperture.expected_code(0.0, offsets, offsets[-1] + 0.05) == 31


def test_check_codes_and_settings():
    assert pd_aperture.check_codes(10, points=4) == [10] * (pd_aperture.USED_FROM + 2) + [11, 11]
    assert pd_aperture.check_codes(31, points=4) == [31] * (pd_aperture.USED_FROM + 4)
    expect_error(lambda: pd_aperture.check_codes(32))
    expect_error(lambda: pd_aperture.check_codes(-1))
    settings = pd_aperture.check_settings(100e-12, points=4, step=0.5e-12)
    assert np.allclose(settings, [99.25e-12, 99.75e-12, 100.25e-12, 100.75e-12], atol=1e-18)


def check_cycles(flip, ck0, offsets, early_here, early_next, codes):
    """Judged cycles of a check run: tap360 at each offset from ckpd, early below flip."""
    cycles = []
    for k, offset in enumerate(offsets):
        here = codes[pd_aperture.USED_FROM + k] == codes[0]
        cycles.append(dict(tap360=offset, ck0=ck0, ck0b=0.0, early=offset < flip,
                           early0=early_here if here else early_next))
    return cycles


def test_check_reading_known_sequence():
    code = 12
    codes = pd_aperture.check_codes(code, points=6)
    settings = [100e-12, 101e-12, 102e-12, 103e-12, 104e-12, 105e-12]
    offsets = [s - 80e-12 for s in settings]
    judged = check_cycles(22.4e-12, 20.5e-12, offsets, True, False, codes)
    found = pd_aperture.check_reading(judged, codes, settings, code)
    assert abs(found["flip_after_cal"] - 2.0e-12) < 1e-18
    assert abs(found["flip_main_at_code"] - 22.5e-12) < 1e-18
    assert found["early_at_code"] and not found["early_at_next"]

    order = [3, 0, 5, 1, 4, 2]
    found = pd_aperture.check_reading([judged[k] for k in order], codes[:pd_aperture.USED_FROM]
                                      + [codes[pd_aperture.USED_FROM + k] for k in order],
                                      [settings[k] for k in order], code)
    assert abs(found["flip_after_cal"] - 2.0e-12) < 1e-18


def test_check_reading_fails_where_the_code_would_not_stop():
    settings = [100e-12, 101e-12, 102e-12, 103e-12]
    offsets = [s - 80e-12 for s in settings]
    codes = pd_aperture.check_codes(7, points=4)
    late_here = check_cycles(21.5e-12, 0.0, offsets, False, False, codes)
    expect_error(lambda: pd_aperture.check_reading(late_here, codes, settings, 7))
    early_next = check_cycles(21.5e-12, 0.0, offsets, True, True, codes)
    expect_error(lambda: pd_aperture.check_reading(early_next, codes, settings, 7))
    expect_error(lambda: pd_aperture.check_reading(late_here[:-1], codes, settings, 7))
    never_late = check_cycles(50e-12, 0.0, offsets, True, False, codes)
    expect_error(lambda: pd_aperture.check_reading(never_late, codes, settings, 7))

    codes = pd_aperture.check_codes(0, points=4)
    judged = check_cycles(21.5e-12, 0.0, offsets, False, False, codes)
    found = pd_aperture.check_reading(judged, codes, settings, 0)
    assert not found["early_at_code"]
    codes = pd_aperture.check_codes(31, points=4)
    found = pd_aperture.check_reading(check_cycles(21.5e-12, 0.0, offsets, True, True, codes), codes, settings, 31)
    assert found["early_at_code"] and not found["early_at_next"]


def check_waves(flip, offsets, early0):
    """Waves of a check run: tap360 stepping through offsets from ckpd, q from the flip."""
    count = len(offsets)
    time = np.arange(0, 1.0e-9 + count * PERIOD, 1e-12)
    first = 1.1e-9
    vline, vdd = 1.77, 1.8
    waves = dict(time=time, vline=np.full_like(time, vline), vdd=np.full_like(time, vdd),
                 ckpd=clock(time, first, high=vline, count=count), ck0=clock(time, first, high=vline, count=count),
                 ck0b=clock(time, first, high=vline, count=count), tap360=np.zeros_like(time),
                 q=np.zeros_like(time), q0=np.zeros_like(time))
    for k, offset in enumerate(offsets):
        edge = first + k * PERIOD
        window = (time >= edge - PERIOD / 4) & (time < edge + 3 * PERIOD / 4)
        waves["tap360"] += np.where(window, clock(time, edge + offset, high=vline, count=1), 0.0)
        after = (time >= edge + 100e-12) & (time < edge + PERIOD + 100e-12)
        waves["q"][after] = vdd if offset < flip else 0.0
        waves["q0"][after] = vdd if early0[k] else 0.0
    return waves


def test_check_run_from_waves():
    code = 5
    codes = pd_aperture.check_codes(code, points=6)
    offsets = [-40e-12, 16e-12, 17e-12, 18e-12, 19e-12, 20e-12, 21e-12]
    early0 = [True, True, True, True, False, False, False]
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "check.txt"
        write_waves(path, check_waves(18.4e-12, offsets, early0))
        judged = pd_aperture.detector_cycles(pd_aperture.read_waves(path))
        settings = [o + 50e-12 for o in offsets[1:]]
        found = pd_aperture.check_reading(judged, codes, settings, code)
        assert abs(found["flip_after_cal"] - 18.5e-12) < 0.05e-12

        write_waves(path, check_waves(18.4e-12, offsets, [True] * 7))
        judged = pd_aperture.detector_cycles(pd_aperture.read_waves(path))
        expect_error(lambda: pd_aperture.check_reading(judged, codes, settings, code))

        rows = path.read_text().splitlines()
        path.write_text("\n".join(rows[:len(rows) // 3]))
        expect_error(lambda: pd_aperture.check_reading(
            pd_aperture.detector_cycles(pd_aperture.read_waves(path)), codes, settings, code))


def test_run_cost_reads_rusage():
    log = ("Total elapsed time (seconds) = 40.169 \nTransient timepoints = 1601\nAccepted timepoints = 1342\n"
           "Rejected timepoints = 259\nTotal analysis time (seconds) = 36.8472\n")
    cost = pd_aperture.run_cost(log)
    assert cost == dict(points=1342.0, rejected=259.0, cpu_s=36.8472, elapsed_s=40.169)
    expect_error(lambda: pd_aperture.run_cost(log.replace("Accepted", "Taken")))
    expect_error(lambda: pd_aperture.run_cost(log + "Accepted timepoints = 12\n"))
    total = pd_aperture.cost_figures([cost, dict(cost, points=100.0, cpu_s=3.0)])
    assert total["runs"] == 2 and total["points"] == 1442
    assert abs(total["cpu_s"] - 39.8472) < 1e-9 and abs(total["ngspice_s"] - 80.338) < 1e-9
    expect_error(lambda: pd_aperture.cost_figures([]))


def test_probe_reads_one_judged_cycle():
    waves = synthetic(4e-12, 0, True)
    keep = waves["time"] < 1.1e-9 + 1.6 * PERIOD
    waves = {name: value[keep] for name, value in waves.items()}
    expect_error(lambda: pd_aperture.detector_cycles(waves))
    judged = pd_aperture.detector_cycles(waves, minimum=1)
    assert abs(judged[-1]["tap360"] - 4e-12) < 0.05e-12


SMALL_MUX = """\
* a two-tap mux
.subckt tap_mux t0 t1 th1 out vline vss
Xthb1n thb1 th1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xa0pd a0_p t0 vline vline sky130_fd_pr__pfet_01v8 w=2.52 l=0.15
Xa0pe grp0 th1 a0_p vline sky130_fd_pr__pfet_01v8 w=2.52 l=0.15
Xa1pd a1_p t1 vline vline sky130_fd_pr__pfet_01v8 w=2.52 l=0.15
Xa1pe grp0 enb1 a1_p vline sky130_fd_pr__pfet_01v8 w=2.52
+ l=0.15
Cgrp0 grp0 vss 2.0f
Xbp0 out grp0 vline vline sky130_fd_pr__pfet_01v8 w=3 l=0.15
Xbn1 bx0 grp1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
.ends tap_mux
"""


def test_mux_load_keeps_what_tap_zero_drives():
    text, kept, total = pd_aperture.mux_load(SMALL_MUX)
    lines = text.splitlines()
    assert (kept, total) == (5, 8)
    assert lines[0] == ".subckt tap_mux_load t0 out vline vss" and lines[-1] == ".ends tap_mux_load"
    assert "Xa0pe grp0 vss a0_p vline sky130_fd_pr__pfet_01v8 w=2.52 l=0.15" in lines
    assert "Xa1pe grp0 vline vline vline sky130_fd_pr__pfet_01v8 w=2.52 l=0.15" in lines
    assert "Cgrp0 grp0 vss 2.0f" in lines
    assert not any(line.startswith(("Xthb1n", "Xa1pd", "Xbn1")) for line in lines)


def test_mux_load_of_the_design():
    text, kept, total = pd_aperture.mux_load((yqsbench.ROOT / "ip" / "tap_mux.spice").read_text())
    body = [line.split() for line in text.splitlines()[1:-1]]
    assert len(body) == kept and kept < total / 3
    nets = {net for fields in body for net in fields[1:5 if fields[0][0] == "X" else 3]}
    assert "t0" in nets and "out" in nets
    assert not [net for net in nets if pd_aperture.MUX_HELD_LOW.fullmatch(net)
                or pd_aperture.MUX_HELD_HIGH.fullmatch(net)]


def test_mux_load_failures():
    expect_error(lambda: pd_aperture.mux_load(SMALL_MUX.replace(".subckt tap_mux", ".subckt other_mux")))
    expect_error(lambda: pd_aperture.mux_load(SMALL_MUX.replace(".ends tap_mux", "")))
    expect_error(lambda: pd_aperture.mux_load(SMALL_MUX.replace("Cgrp0 grp0 vss 2.0f", "Rgrp0 grp0 vss 1k")))
    expect_error(lambda: pd_aperture.mux_load(SMALL_MUX.replace("t0 t1 th1 out", "t1 t0 th1 out")))
    expect_error(lambda: pd_aperture.mux_load(SMALL_MUX + SMALL_MUX))


def test_tap_load_with_the_cut_mux():
    whole = [line for line in pd_aperture.tap_load("ck0_a", "c0a").splitlines() if line.startswith("xmux")]
    cut = [line for line in pd_aperture.tap_load("ck0_a", "c0a", pd_aperture.MUX_LOAD).splitlines()
           if line.startswith("xmux")]
    assert len(whole[0].split()) == 20 and whole[0].endswith(" tap_mux")
    ports, _ = pd_aperture.subckt_lines((yqsbench.ROOT / "ip" / "tap_mux.spice").read_text(), "tap_mux")
    assert len(ports) == 1 + pd_aperture.MUX_HELD_PINS + 3
    assert cut == ["xmux_c0a ck0_a mux_c0a vline 0 tap_mux_load"]


def test_fine_ranges_step_or_margin():
    found = {"tap360": ((10e-12, 110e-12), (15e-12, 116e-12)), "ck0b": ((-2e-12, 3e-12), (-1e-12, 4e-12))}
    ranges = pd_aperture.fine_ranges(found, points=6)
    assert np.allclose(ranges["tap360"], (9e-12, 16e-12), atol=1e-18)
    assert np.allclose(ranges["ck0b"], (-2.2e-12, -0.8e-12), atol=1e-18)
    ranges = pd_aperture.fine_ranges(found, points=6, margin=0.6e-12)
    assert np.allclose(ranges["tap360"], (9e-12, 16e-12), atol=1e-18)
    assert np.allclose(ranges["ck0b"], (-2.6e-12, -0.4e-12), atol=1e-18)


if __name__ == "__main__":
    from testrun import run_tests
    sys.exit(run_tests(globals()))
