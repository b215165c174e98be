"""Tests of the loop bench's preset tables, start state and ten-cycle figures."""

import sys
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
          second_step=0, first_window=(5.4e-9, 7.4e-9)):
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
    result = {"time": time, "v(xtop.ck0)": reference, "v(xtop.tap360)": tap,
              "v(xtop.vline)": np.full_like(time, 1.775),
              "v(clk_logic)": pulse(time, clock_at, clock_at + 8e-9),
              "v(win)": pulse(time, *window) + (pulse(time, *first_window) if first_window else 0)}
    for s in range(4):
        for b in range(6):
            result[f"v(f{s}_{b})"] = ((fine >> b) & 1) * 1.8
        for j in range(1, 12):
            result[f"v(th{s}_{j})"] = np.full_like(time, 1.8 if j <= 2 else 0.0)
    return result


def test_correction_right_sign_when_early():
    found = loop.ten_cycle_figures(waves(-20e-12, -11e-12, 1), PERIOD, 15e-12, 9e-12)
    assert found["count_ok"] == 1
    assert abs(found["correction_ps"] - 9.0) < 0.5
    assert found["early"] == 1 and found["sign_ok"] == 1


def test_first_window_passed_over():
    # the window over the first traversal reloads the preset; the update's window follows clk_logic
    with_first = loop.ten_cycle_figures(waves(-20e-12, -11e-12, 1), PERIOD, 15e-12, 9e-12)
    without = loop.ten_cycle_figures(waves(-20e-12, -11e-12, 1, first_window=None), PERIOD, 15e-12, 9e-12)
    for found in (with_first, without):
        assert found["count_ok"] == 1 and abs(found["window_opens_cycles"] - 4.05) < 0.01
        assert abs(found["correction_ps"] - 9.0) < 0.5
    broken = waves(-20e-12, -11e-12, 1)
    broken["v(win)"] = np.where(broken["time"] > 19e-9, 1.8, broken["v(win)"])
    expect_error(loop.ten_cycle_figures, broken, PERIOD, 15e-12, 9e-12)


def test_codes_read_at_the_window():
    # a second update that reaches the logic's outputs after the window is not counted
    found = loop.ten_cycle_figures(waves(-20e-12, -11e-12, 1, second_step=-2), PERIOD, 15e-12, 9e-12)
    assert found["codes_after"] == [(2, 21)] * 4 and found["sign_ok"] == 1
    found = loop.ten_cycle_figures(waves(-20e-12, -11e-12, -1, second_step=2), PERIOD, 15e-12, 9e-12)
    assert found["codes_after"] == [(2, 19)] * 4 and found["sign_ok"] == 0


def test_first_traversal_left_out():
    # the first edge through the line reads 15 ps late; the error before is the steady one
    run = waves(-20e-12, -11e-12, 1)
    time = run["time"]
    first = (time > 5.9e-9) & (time < 6.6e-9)
    start = loop.START_NS * 1e-9
    run["v(xtop.tap360)"] = np.where(first, square(time, start + 0.2e-9 - 5e-12), run["v(xtop.tap360)"])
    found = loop.ten_cycle_figures(run, PERIOD, 15e-12, 9e-12)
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
    alone = loop.ten_cycle_figures(run, PERIOD, 15e-12, 9e-12)
    assert alone["correction_ps"] > 12
    found = loop.ten_cycle_figures(run, PERIOD, 15e-12, 9e-12, control)
    assert abs(found["correction_ps"] - 9.0) < 0.6 and abs(found["drift_ps"] - alone["correction_ps"] + 9.0) < 0.6
    # a drift that does all of the work is no correction
    run = drifting(waves(-20e-12, -20e-12, 1), 0.5)
    assert loop.ten_cycle_figures(run, PERIOD, 15e-12, 9e-12, control)["sign_ok"] == 0
    # a control run whose codes moved is no control
    expect_error(loop.ten_cycle_figures, run, PERIOD, 15e-12, 9e-12, waves(-20e-12, -11e-12, 1))


def probe_waves(resistor_ma, probe_ma, span=10e-9):
    time = np.arange(0, span, 2e-12)
    ripple = 0.3e-3 * np.sin(2 * np.pi * time / PERIOD)
    return {"time": time, "i(vvddl)": -(resistor_ma * 1e-3 + ripple), "i(vprobe)": -(probe_ma * 1e-3 - ripple)}


def test_loaded_vline_known_answer():
    # held 25 mV under 1.8 V with 1.25 mA in the resistor: 20 ohm; a 1.6 mA load settles at 1.768 V
    vline, ohms, load = loop.loaded_vline(probe_waves(1.25, 0.35), 1.8, 1.775, PERIOD)
    assert abs(ohms - 20) < 0.05 and abs(load - 1.6e-3) < 1e-6 and abs(vline - 1.768) < 1e-4
    # the probe sinking current (load under the resistor's) puts vline above the held value
    vline, _, load = loop.loaded_vline(probe_waves(1.25, -0.35), 1.8, 1.775, PERIOD)
    assert abs(load - 0.9e-3) < 1e-6 and abs(vline - 1.782) < 1e-4


def test_loaded_vline_bad_input_fails():
    run = probe_waves(1.25, 0.35)
    del run["i(vprobe)"]
    expect_error(loop.loaded_vline, run, 1.8, 1.775, PERIOD)
    expect_error(loop.loaded_vline, probe_waves(-1.25, 0.35), 1.8, 1.775, PERIOD)
    expect_error(loop.loaded_vline, probe_waves(1.25, 0.35, span=3e-9), 1.8, 1.775, PERIOD)


def test_correction_wrong_sign_fails():
    found = loop.ten_cycle_figures(waves(-20e-12, -29e-12, -1), PERIOD, 15e-12, 9e-12)
    assert found["early"] == 1 and found["sign_ok"] == 0
    # late of the flip point, the same move is right
    found = loop.ten_cycle_figures(waves(30e-12, 21e-12, -1), PERIOD, 15e-12, 9e-12)
    assert found["early"] == 0 and found["sign_ok"] == 1


def test_correction_too_small_fails():
    found = loop.ten_cycle_figures(waves(-20e-12, -19e-12, 1), PERIOD, 15e-12, 9e-12)
    assert found["sign_ok"] == 0


def test_window_count_checked():
    # a window three cycles wide
    assert loop.ten_cycle_figures(waves(-20e-12, -11e-12, 1, window=(19.4e-9, 25.4e-9)),
                                  PERIOD, 15e-12, 9e-12)["count_ok"] == 0
    # the whole sequence one reference cycle early, as from a divider that started at a
    # wrong count: the first decision would be the hold flop's start value
    found = loop.ten_cycle_figures(waves(-20e-12, -11e-12, 1, clock_at=9.3e-9, window=(17.4e-9, 21.4e-9)),
                                   PERIOD, 15e-12, 9e-12)
    assert found["count_ok"] == 0 and abs(found["clock_cycles"] - 2.55) < 0.01


def test_missing_edges_fail():
    broken = waves(-20e-12, -11e-12, 1)
    broken["v(clk_logic)"] = np.zeros_like(broken["time"])
    expect_error(loop.ten_cycle_figures, broken, PERIOD, 15e-12, 9e-12)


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
    text = loop.register_ic([(3, 5), (0, 0), (0, 0), (11, 63)], 1.775)
    assert "v(xtop.xseg0.th3)=1.775" in text and "v(xtop.xseg0.th4)=0.000" in text
    assert "v(xtop.xseg0.f0)=1.775" in text and "v(xtop.xseg0.f1)=0.000" in text
    assert "v(xtop.xseg3.f5)=1.775" in text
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
    clocking = loop.clocking_ic(1.8, 1.77)
    assert "v(xtop.xhold0.s)=0" in clocking and "v(decision0)=0" in clocking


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
    table = 250 + 70 * np.arange(12)[:, None] + 2.0 * np.arange(64)[None, :]
    table[2, 21] += 1.0
    before = [(2, 20)] * 4
    assert abs(loop.model_correction_ps(table, before, [(2, 21), (2, 20), (2, 20), (2, 20)]) - 3.0) < 1e-9
    assert abs(loop.model_correction_ps(table, before, [(2, 19)] * 4) + 8.0) < 1e-9
    assert abs(loop.model_correction_ps(table, before, [(3, 0)] + before[1:]) - 30.0) < 1e-9


def test_deck_ports_in_order():
    settings = dict(vdd=1.8)
    deck = loop.build_deck(settings, "header.spice", "cells.spice", [(2, 20)] * 4, 2000.0, 30.0, 20.0,
                           1.77, "* settled nodes")
    top = deck[deck.index("xtop "):deck.index(" yqs_top\n")]
    words = top.replace("+", " ").split()
    assert words[1:8] == ["ref_in", "rst_n", "clk_logic", "decision", "decision0", "ref_ok", "win"]
    assert words[8] == "th0_1" and words[8 + 68] == "o0" and words[8 + 72] == "o4" and words[8 + 73] == "l0c0"
    assert "* settled nodes" in deck and "uic" in deck and "vprobe" not in deck


if __name__ == "__main__":
    from testrun import run_tests
    sys.exit(run_tests(globals()))
