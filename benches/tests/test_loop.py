"""Tests of the loop bench's preset tables, start state and ten-cycle figures."""

import re
import sys
import tempfile
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "cosim"))
import edges  # noqa: E402
import loop  # noqa: E402
import yqsbench  # noqa: E402

PERIOD = 2e-9


def expect_error(function, *args, errors=(yqsbench.BenchError, edges.EdgeError)):
    try:
        function(*args)
    except errors:
        return
    raise AssertionError(f"{function.__name__} did not fail")


def square(time, delay, period=PERIOD, high=1.8, edge=40e-12):
    phase = np.mod(time - delay, period)
    return high * (np.clip(phase / edge, 0, 1) - np.clip((phase - period / 2) / edge, 0, 1))


def pulse(time, start, stop, high=1.8, edge=40e-12):
    return high * (np.clip((time - start) / edge, 0, 1) - np.clip((time - stop) / edge, 0, 1))


def waves(error_before, error_after, code_step, clock_at=11.3e-9, window=(19.4e-9, 23.4e-9),
          second_step=0, first_window=(5.4e-9, 7.4e-9), skew=5e-12):
    """A ten-cycle run: the logic's codes move 2 ns after clk_logic (and by second_step more
    after the window), and the 360 deg tap moves from one error to another after the window."""
    time = np.arange(0, 30e-9, 2e-12)
    start = loop.START_NS * 1e-9
    reference = np.where(time > start, square(time, start + 0.2e-9), 0.0)
    change = window[1] + 0.1e-9
    tap = np.where(time < change, square(time, start + 0.2e-9 + error_before),
                   square(time, start + 0.2e-9 + error_after))
    fine = np.where(time < clock_at + 2e-9, 20, 20 + code_step)
    fine = np.where(time < window[1] + 2e-9, fine, fine + second_step)
    detector_clock = np.where(time > start, square(time, start + 0.2e-9 - skew), 0.0)
    result = {"time": time, "v(xtop.ck0)": reference, "v(xtop.ckpd)": detector_clock, "v(xtop.tap360)": tap,
              "v(xtop.vline)": np.full_like(time, 1.775),
              "v(clk_logic)": pulse(time, clock_at, clock_at + 8e-9),
              "v(win)": pulse(time, *window) + (pulse(time, *first_window) if first_window else 0)}
    for s in range(4):
        for b in range(6):
            result[f"v(f{s}_{b})"] = ((fine >> b) & 1) * 1.8
        for j in range(1, 8):
            result[f"v(th{s}_{j})"] = np.full_like(time, 1.8 if j <= 2 else 0.0)
    return result


def test_correction_right_sign_when_early():
    found = loop.ten_cycle_figures(waves(-20e-12, -11e-12, 1), PERIOD, 20e-12, 9e-12)
    assert found["count_ok"] == 1
    assert abs(found["correction_ps"] - 9.0) < 0.5
    assert found["early"] == 1 and found["sign_ok"] == 1


def test_first_window_passed_over():
    # the window over the first traversal reloads the preset; the update's window follows clk_logic
    with_first = loop.ten_cycle_figures(waves(-20e-12, -11e-12, 1), PERIOD, 20e-12, 9e-12)
    without = loop.ten_cycle_figures(waves(-20e-12, -11e-12, 1, first_window=None), PERIOD, 20e-12, 9e-12)
    for found in (with_first, without):
        assert found["count_ok"] == 1 and abs(found["window_opens_cycles"] - 4.05) < 0.01
        assert abs(found["correction_ps"] - 9.0) < 0.5
    broken = waves(-20e-12, -11e-12, 1)
    broken["v(win)"] = np.where(broken["time"] > 19e-9, 1.8, broken["v(win)"])
    expect_error(loop.ten_cycle_figures, broken, PERIOD, 20e-12, 9e-12)


def test_codes_read_at_the_window():
    # a second update that reaches the logic's outputs after the window is not counted
    found = loop.ten_cycle_figures(waves(-20e-12, -11e-12, 1, second_step=-2), PERIOD, 20e-12, 9e-12)
    assert found["codes_after"] == [(2, 21)] * 4 and found["sign_ok"] == 1
    found = loop.ten_cycle_figures(waves(-20e-12, -11e-12, -1, second_step=2), PERIOD, 20e-12, 9e-12)
    assert found["codes_after"] == [(2, 19)] * 4 and found["sign_ok"] == 0


def test_first_traversal_left_out():
    # the first edge through the line reads 15 ps late; the error before is the steady one
    run = waves(-20e-12, -11e-12, 1)
    time = run["time"]
    first = (time > 5.9e-9) & (time < 6.6e-9)
    start = loop.START_NS * 1e-9
    run["v(xtop.tap360)"] = np.where(first, square(time, start + 0.2e-9 - 5e-12), run["v(xtop.tap360)"])
    found = loop.ten_cycle_figures(run, PERIOD, 20e-12, 9e-12)
    assert abs(found["before_ps"] + 20) < 0.5 and abs(found["correction_ps"] - 9.0) < 0.5


def drifting(run, ps_per_ns):
    """The same run with the tap drifting later by ps_per_ns after the reference starts."""
    time = run["time"]
    start = loop.START_NS * 1e-9
    shifted = np.interp(time - np.clip(time - start, 0, None) * ps_per_ns * 1e-3, time, run["v(xtop.tap360)"])
    return dict(run, **{"v(xtop.tap360)": shifted})


def test_control_run_removes_drift():
    # a drift of 0.5 ps/ns alone reads as about +6 ps; the control run, which holds its codes
    # and drifts the same, takes it out again
    run = drifting(waves(-20e-12, -11e-12, 1), 0.5)
    control = drifting(waves(-20e-12, -20e-12, 0), 0.5)
    alone = loop.ten_cycle_figures(run, PERIOD, 20e-12, 9e-12)
    assert alone["correction_ps"] > 12
    found = loop.ten_cycle_figures(run, PERIOD, 20e-12, 9e-12, control)
    assert abs(found["correction_ps"] - 9.0) < 0.6 and abs(found["drift_ps"] - alone["correction_ps"] + 9.0) < 0.6
    # a drift that does all of the work is no correction
    run = drifting(waves(-20e-12, -20e-12, 1), 0.5)
    assert loop.ten_cycle_figures(run, PERIOD, 20e-12, 9e-12, control)["sign_ok"] == 0
    # a control run whose codes moved is no control
    expect_error(loop.ten_cycle_figures, run, PERIOD, 20e-12, 9e-12, waves(-20e-12, -11e-12, 1))


OHMS = 20.0
FARADS = 1.2e-9
RELOAD = 1.6e-12


def load_a(time, windows):
    """A loop that draws 0.1 mA while the reference is still, 1.6 mA (with ripple) after, and
    RELOAD per two-cycle window (windows: list of (start, stop, share of RELOAD))."""
    running = time > loop.START_NS * 1e-9
    current = np.where(running, 1.6e-3 + 0.3e-3 * np.sin(2 * np.pi * time / PERIOD), 0.1e-3)
    for first, last, share in windows:
        current = current + np.where((time > first) & (time < last), share * RELOAD / (last - first), 0.0)
    return current


PROBE_WINDOWS = [(9.4e-9, 13.4e-9, 1.0)]
RUN_WINDOWS = [(5.4e-9, 7.4e-9, 0.5), (19.4e-9, 23.4e-9, 1.0)]


def probe_waves(hold=1.775, vdd=1.8, span=None, step=1e-12):
    """The probe run: vline held at hold, then ramped by PROBE_RAMP_V over one period."""
    ramp = (loop.START_NS + loop.PROBE_CYCLES * PERIOD * 1e9) * 1e-9
    span = ramp + PERIOD if span is None else span
    time = np.arange(0, span + step / 2, step)
    vline = hold + loop.PROBE_RAMP_V * np.clip((time - ramp) / PERIOD, 0, 1)
    slope = np.where((time > ramp) & (time < ramp + PERIOD), loop.PROBE_RAMP_V / PERIOD, 0.0)
    resistor = (vdd - vline) / OHMS
    supplied = load_a(time, PROBE_WINDOWS) + FARADS * slope - resistor
    return {"time": time, "i(vvddl)": -resistor, "i(vprobe)": -supplied}


def free_vline(start, vdd=1.8, stop=30e-9, step=2e-12):
    """vline of a free run from start with the run's load, by forward Euler."""
    time = np.arange(0, stop, step)
    volts = np.empty_like(time)
    value = start
    load = load_a(time, RUN_WINDOWS)
    for index in range(time.size):
        volts[index] = value
        value += step * ((vdd - value) / OHMS - load[index]) / FARADS
    return time, volts


def traversal_mean(time, volts, ends):
    return np.mean([np.mean(volts[(time > end - PERIOD) & (time <= end)]) for end in ends])


def test_loaded_vline_known_answer():
    # 1.25 mA through 20 ohm at 1.775 V; a 1.6 mA load settles at 1.768 V between windows
    start, loaded, ohms, load, farads, reload = loop.loaded_vline(probe_waves(), 1.8, 1.775, PERIOD)
    assert abs(ohms - OHMS) < 0.05 and abs(load - 1.6e-3) < 2e-6 and abs(loaded - 1.768) < 1e-4
    assert abs(farads - FARADS) < 0.02e-9 and abs(reload - RELOAD) < 0.02e-12
    # just after a window in lock, vline sits (Q / C) / (1 - exp(-16 / 24)) = 2.75 mV low
    orbit = RELOAD / FARADS / (1 - np.exp(-16 / 24))
    time, volts = free_vline(start)
    assert abs(np.interp(8e-9, time, volts) - (loaded - orbit)) < 0.2e-3
    # on that course the traversals before and after the update's window see the same vline
    # within a quarter of a millivolt; started at the steady value, they would not
    before, after = [10.2e-9 + 2e-9 * k for k in range(5)], [26.2e-9, 28.2e-9]
    assert abs(traversal_mean(time, volts, after) - traversal_mean(time, volts, before)) < 0.25e-3
    time, naive = free_vline(loaded)
    assert abs(traversal_mean(time, naive, after) - traversal_mean(time, naive, before)) > 1e-3
    # held above the loaded value, the same answers
    high = loop.loaded_vline(probe_waves(hold=1.79), 1.8, 1.79, PERIOD)
    assert abs(high[1] - loaded) < 1e-4 and abs(high[0] - start) < 0.3e-3


def test_loaded_vline_bad_input_fails():
    run = probe_waves()
    del run["i(vprobe)"]
    expect_error(loop.loaded_vline, run, 1.8, 1.775, PERIOD)
    flipped = probe_waves()
    flipped["i(vvddl)"] = -flipped["i(vvddl)"]
    expect_error(loop.loaded_vline, flipped, 1.8, 1.775, PERIOD)
    expect_error(loop.loaded_vline, probe_waves(span=12e-9), 1.8, 1.775, PERIOD)
    # a ramp that draws no extra current gives no capacitance
    flat = probe_waves()
    flat["i(vprobe)"] = -(load_a(flat["time"], PROBE_WINDOWS) + flat["i(vvddl)"])
    expect_error(loop.loaded_vline, flat, 1.8, 1.775, PERIOD)


def test_correction_wrong_sign_fails():
    found = loop.ten_cycle_figures(waves(-20e-12, -29e-12, -1), PERIOD, 20e-12, 9e-12)
    assert found["early"] == 1 and found["sign_ok"] == 0
    # late of the flip point, the same move is right
    found = loop.ten_cycle_figures(waves(30e-12, 21e-12, -1), PERIOD, 20e-12, 9e-12)
    assert found["early"] == 0 and found["sign_ok"] == 1


def test_flip_point_from_the_run_skew():
    # ck0 5 ps after ckpd and a 20 ps flip point put the lock point at +15 ps, so -20 ps is early
    found = loop.ten_cycle_figures(waves(-20e-12, -11e-12, 1), PERIOD, 20e-12, 9e-12)
    assert abs(found["skew_ps"] - 5.0) < 0.1 and abs(found["run_lock_error_ps"] - 15.0) < 0.1
    assert found["early"] == 1 and abs(found["decided_ps"] + 20.0) < 0.5
    # with ck0 45 ps after ckpd the lock point is -25 ps: the same tap is late, the move wrong
    found = loop.ten_cycle_figures(waves(-20e-12, -11e-12, 1, skew=45e-12), PERIOD, 20e-12, 9e-12)
    assert abs(found["skew_ps"] - 45.0) < 0.1 and found["early"] == 0 and found["sign_ok"] == 0
    # ckpd 45 ps after ck0
    found = loop.ten_cycle_figures(waves(-20e-12, -11e-12, 1, skew=-45e-12), PERIOD, 20e-12, 9e-12)
    assert abs(found["skew_ps"] + 45.0) < 0.1 and found["early"] == 1


def test_correction_too_small_fails():
    found = loop.ten_cycle_figures(waves(-20e-12, -19e-12, 1), PERIOD, 20e-12, 9e-12)
    assert found["sign_ok"] == 0


def test_window_count_checked():
    # a window three cycles wide
    assert loop.ten_cycle_figures(waves(-20e-12, -11e-12, 1, window=(19.4e-9, 25.4e-9)),
                                  PERIOD, 20e-12, 9e-12)["count_ok"] == 0
    # the whole sequence one reference cycle early, as from a divider that started at a
    # wrong count: the first decision would be the hold flop's start value
    found = loop.ten_cycle_figures(waves(-20e-12, -11e-12, 1, clock_at=9.3e-9, window=(17.4e-9, 21.4e-9)),
                                   PERIOD, 20e-12, 9e-12)
    assert found["count_ok"] == 0 and abs(found["clock_cycles"] - 2.55) < 0.01


def test_missing_edges_fail():
    broken = waves(-20e-12, -11e-12, 1)
    broken["v(clk_logic)"] = np.zeros_like(broken["time"])
    expect_error(loop.ten_cycle_figures, broken, PERIOD, 20e-12, 9e-12)


def test_whole_run_lock_and_error():
    time = np.arange(0, 200e-9, 2e-12)
    start = loop.START_NS * 1e-9
    result = {"time": time, "v(xtop.ck0)": np.where(time > start, square(time, start + 0.2e-9), 0.0),
              "v(xtop.tap360)": np.where(time < 100e-9, square(time, start + 0.2e-9 - 60e-12),
                                         square(time, start + 0.2e-9 + 15e-12)),
              "v(xtop.vline)": np.full_like(time, 1.775),
              "v(locked_dac)": pulse(time, 120e-9, 300e-9)}
    found = loop.whole_run_figures(result, PERIOD, 16e-9)
    assert found["locked"] == 1 and abs(found["static_phase_error_ps"] - 15) < 0.5
    assert abs(found["lock_time_ns"] - (120 - loop.START_NS)) < 0.1
    # a flag that falls again before the end is no lock
    result["v(locked_dac)"] = pulse(time, 120e-9, 190e-9)
    assert loop.whole_run_figures(result, PERIOD, 16e-9)["locked"] == 0


def test_start_state():
    levels = dict(loop.register_levels([(3, 5), (0, 0), (0, 0), (7, 63)], 1.775))
    assert levels["xtop.xseg0.th3"] == 1.775 and levels["xtop.xseg0.th4"] == 0.0
    assert levels["xtop.xseg0.xreg.xb_th4.sb"] == 1.775 and levels["xtop.xseg0.xreg.xb_th3.sb"] == 0.0
    assert levels["xtop.xseg0.f0"] == 1.775 and levels["xtop.xseg0.f1"] == 0.0 and levels["xtop.xseg0.f2"] == 1.775
    assert levels["xtop.xseg3.f5"] == 1.775 and levels["xtop.xseg3.xreg.gclk"] == 0.0
    assert levels["xtop.xseg3.th7"] == 1.775 and levels["xtop.xseg3.xreg.xb_th7.sb"] == 0.0
    assert "xtop.xseg3.th8" not in levels and "xtop.xseg0.xreg.xb_th8.sb" not in levels
    drives = dict(loop.code_levels([(3, 5), (0, 0), (0, 0), (7, 63)], 19, 1.8))
    assert drives["th0_3"] == 1.8 and drives["th0_4"] == 0.0 and drives["f0_2"] == 1.8 and drives["f0_1"] == 0.0
    assert drives["th3_7"] == 1.8 and "th3_8" not in drives and drives["cal_en"] == 0.0
    assert [drives[f"o{b}"] for b in range(5)] == [1.8, 1.8, 0.0, 0.0, 1.8] and len(drives) == 4 * 13 + 5 + 1
    levels = dict(loop.divider_levels(5, 1.8))
    assert levels["xtop.xdiv.b1"] == 1.8 and levels["xtop.xdiv.b2"] == 0.0 and levels["xtop.xdiv.b3"] == 1.8
    # stage 3 is clocked by b2's inverse, high here: y holds b3's inverse
    assert levels["xtop.xdiv.xt3.y"] == 0.0 and levels["xtop.xdiv.xt3.x"] == 0.0
    assert levels["xtop.xdiv.xt2.y"] == 1.8 and levels["xtop.xdiv.xt2.x"] == 1.8
    levels = dict(loop.divider_levels(4, 1.8))
    assert levels["xtop.xdiv.b1"] == 0.0 and levels["xtop.xdiv.b1n"] == 1.8 and levels["xtop.xdiv.b3"] == 1.8
    assert levels["xtop.xdiv.xt1.y"] == 1.8 and levels["xtop.xdiv.xt1.x"] == 1.8
    assert levels["xtop.xdiv.xt2.y"] == 1.8 and levels["xtop.xdiv.xt2.x"] == 0.0
    assert levels["xtop.xdiv.xt3.y"] == 0.0 and levels["xtop.xdiv.xt3.x"] == 0.0
    levels = dict(loop.divider_levels(2, 1.8))
    assert levels["xtop.xdiv.xt2.y"] == 0.0 and levels["xtop.xdiv.xt3.y"] == 1.8
    clamps = loop.divider_start(4, 1.8).splitlines()
    assert len(clamps) == 12 and all("(3.5e-09+10e-12-time)" in text for text in clamps)
    clocking = dict(loop.clocking_levels(1.8))
    assert clocking["xtop.xhold0.s"] == 0.0 and clocking["decision0"] == 0.0 and clocking["xtop.xhold0.enb"] == 1.8
    assert clocking["xtop.xrwin.enb"] == 0.0 and clocking["xtop.xbias.hold"] == 1.8


def test_rest_point_to_ic():
    waves = {"time": [0.0], "v(xtop.vline)": [1.775], "v(xtop.ck0)": [0.0], "v(xtop.xseg0.xfine.c1)": [0.1234],
             "xtop.xref.rxb": [1.8], "i(vvdd)": [-1e-6], "vvdd#branch": [-1e-6], "v(th0_1_dac)": [1.8],
             "v(vdd)": [1.8], "xtop.xseg0.xpair1.xn.msky130_fd_pr__nfet_01v8#dbody": [0.0]}
    levels = loop.rest_levels({k: np.array(v) for k, v in waves.items()})
    assert levels["xtop.xseg0.xfine.c1"] == 0.1234 and levels["xtop.xref.rxb"] == 1.8
    assert not any("#" in node for node in levels) and "i(vvdd)" not in levels
    text = loop.rest_ic(levels, 1.7612)
    assert "v(xtop.xseg0.xfine.c1)=0.1234" in text and "v(xtop.vline)=1.7612" in text
    assert "v(xtop.vline)=1.7750" not in text and "th0_1_dac" not in text and "v(vdd)=1.8000" in text
    assert all(line.startswith(".ic ") for line in text.splitlines())
    del waves["v(xtop.ck0)"]
    expect_error(loop.rest_levels, {k: np.array(v) for k, v in waves.items()})


def test_threshold_field():
    # CONTROL 4293: enable, window 1, loss run 3, N = 4
    assert loop.with_threshold(4293, 1) == 4293 - (3 << 10)
    assert loop.with_threshold(4293, 7) == 4293 + (3 << 10)
    assert loop.with_threshold(1, 7) == 1 | (7 << 10)


def test_recovery_mismatch():
    assert abs(loop.mismatch_pct(660.0, 600.0) - 10.0) < 1e-9
    assert abs(loop.mismatch_pct(540.0, 600.0) - 10.0) < 1e-9
    assert abs(loop.mismatch_pct(600.0, 300.0) - 100.0) < 1e-9
    expect_error(loop.mismatch_pct, 600.0, 0.0)
    assert loop.model_recovery_ns("update_step_ps = 6\nrecovery_ns = 712.5\n") == 712.5
    expect_error(loop.model_recovery_ns, "recovery = 712.5\n")
    expect_error(loop.model_recovery_ns, "")


def test_model_correction_from_table():
    table = 250 + 70 * np.arange(8)[:, None] + 2.0 * np.arange(64)[None, :]
    table[2, 21] += 1.0
    before = [(2, 20)] * 4
    assert abs(loop.model_correction_ps(table, before, [(2, 21), (2, 20), (2, 20), (2, 20)]) - 3.0) < 1e-9
    assert abs(loop.model_correction_ps(table, before, [(2, 19)] * 4) + 8.0) < 1e-9
    assert abs(loop.model_correction_ps(table, before, [(3, 0)] + before[1:]) - 30.0) < 1e-9


def test_deck_ports_in_order():
    settings = dict(vdd=1.8)
    rest = {"xtop.vline": 1.775, "xtop.ck0": 0.0, "xtop.xseg0.xfine.c1": 0.2}
    deck = loop.build_deck(settings, "header.spice", "cells.spice", 2000.0, 30.0, 20.0, 1.77, rest)
    top = deck[deck.index("xtop "):deck.index(" yqs_top\n")]
    words = top.replace("+", " ").split()
    assert words[1:8] == ["ref_in", "rst_n", "clk_logic", "decision", "decision0", "ref_ok", "win"]
    # seven thermometer bits and six fine bits a segment, the offset code, then cal_en
    assert words[8] == "th0_1" and words[14] == "th0_7" and words[15] == "f0_0" and words[8 + 13] == "th1_1"
    assert words[8 + 52] == "o0" and words[8 + 56] == "o4" and words[8 + 57] == "cal_en"
    assert words[8 + 58] == "l0c0" and words[-3:] == ["vddl", "vdd", "vss"] and len(words) == 1 + 84
    assert "xbuf_cal_en cal_en_dac vss vss vdd vdd cal_en sky130_fd_sc_hd__buf_2" in deck
    assert "v(xtop.xseg0.xfine.c1)=0.2000" in deck and "v(xtop.vline)=1.7700" in deck
    assert "uic" in deck and "vprobe" not in deck
    probe = loop.build_deck(settings, "header.spice", "cells.spice", 2000.0, 16.0, 20.0, 1.775, rest, probe=True)
    assert "vprobe xtop.vline 0 pwl(0 1.7750 16.0000n 1.7750 18.0000n 1.7850)" in probe
    assert "(3.5e-09+10e-12-time)" in probe and deck.count("xtop.xdiv.b1 ") == probe.count("xtop.xdiv.b1 ")
    rest_text = loop.rest_deck(settings, "header.spice", "cells.spice", [(2, 20)] * 4, 19, 1.775)
    top = rest_text[rest_text.index("xtop "):rest_text.index(" yqs_top\n")].replace("+", " ").split()
    assert top == deck[deck.index("xtop "):deck.index(" yqs_top\n")].replace("+", " ").split()
    assert "vd_o4 o4_dac 0 1.8" in rest_text and "vd_o1 o1_dac 0 1.8" in rest_text and "vd_o2 o2_dac 0 0" in rest_text
    assert "vd_cal_en cal_en_dac 0 0\nxbuf_cal_en cal_en_dac vss vss vdd vdd cal_en" in rest_text
    assert "vhold xtop.vline 0 1.7750" in rest_text and "\nop\n" in rest_text


def test_deck_ports_follow_the_top_level():
    text = re.sub(r"\n\+", " ", (loop.ROOT / "ip" / "yqs_top.spice").read_text())
    ports = next(row for row in text.splitlines() if row.lower().startswith(".subckt yqs_top ")).split()[2:]
    rest = {"xtop.vline": 1.775, "xtop.ck0": 0.0}
    for deck in (loop.build_deck(dict(vdd=1.8), "header.spice", "cells.spice", 2000.0, 30.0, 20.0, 1.77, rest),
                 loop.rest_deck(dict(vdd=1.8), "header.spice", "cells.spice", [(2, 20)] * 4, 19, 1.775)):
        words = deck[deck.index("xtop "):deck.index(" yqs_top\n")].replace("+", " ").split()
        assert words[1:] == ports


def test_correction_ratio_signed():
    # both ways round, and both signs
    assert abs(loop.correction_ratio(8.8, 8.0) - 1.1) < 1e-12
    assert abs(loop.correction_ratio(8.0, 8.8) - 1 / 1.1) < 1e-12
    assert abs(loop.correction_ratio(-9.5, -10.0) - 0.95) < 1e-12
    assert loop.correction_ratio(0.0, 7.0) == 0.0
    # a model correction of zero or of the other sign gives no ratio
    expect_error(loop.correction_ratio, 8.0, 0.0)
    expect_error(loop.correction_ratio, 8.0, -8.0)
    expect_error(loop.correction_ratio, -8.0, 8.0)
    expect_error(loop.correction_ratio, float("nan"), 8.0)


def test_calibration_load_off_in_tracking():
    time = np.arange(0, 30e-9, 10e-12)
    quiet = {"time": time, "v(cal_en)": np.where(time < 1e-9, 0.3, 0.0)}
    loop.check_load_off(quiet, 1.8)
    raised = {"time": time, "v(cal_en)": pulse(time, 20e-9, 22e-9)}
    expect_error(loop.check_load_off, raised, 1.8)
    expect_error(loop.check_load_off, {"time": time}, 1.8)


if __name__ == "__main__":
    from testrun import run_tests
    sys.exit(run_tests(globals()))
