"""Tests of the loop bench's preset tables, start state and limit-cycle figures."""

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


FLIP = 5e-12
TABLE = 250 + 70 * np.arange(8)[:, None] + 2.0 * np.arange(64)[None, :]


def limit_waves(errors, fines, late=0.0, drift=0.0, skew=5e-12, clock_at=11.3e-9, stop=88e-9, width=4e-9):
    """A limit-cycle run: clk_logic every 16 ns from clock_at, the logic's fine code (every segment)
    moving to fines[k] 2 ns after clock k, window k opening 8.1 ns after clock k and loading it,
    and the 360 deg tap at errors[k] after window k - 1 (errors[0] before the first window).
    Tap edges whose traversal overlaps a window read late by late; drift is in s a cycle."""
    time = np.arange(0, stop, 2e-12)
    start = loop.START_NS * 1e-9
    first = start + 0.2e-9
    reference = np.where(time > start, square(time, first), 0.0)
    clocks = clock_at + 16e-9 * np.arange(len(fines))
    opens = clocks + 8.1e-9
    closes = opens + width
    error = np.full_like(time, errors[0])
    fine = np.full(time.shape, 20)
    for k, (opened, closed) in enumerate(zip(opens, closes)):
        error = np.where(time > closed + 0.1e-9, errors[k + 1], error)
        fine = np.where(time > clocks[k] + 2e-9, fines[k], fine)
    error = error + drift * np.clip(time - start, 0, None) / PERIOD
    for opened, closed in zip(opens, closes):
        error = np.where((time >= opened - 0.3e-9) & (time <= closed + PERIOD - 0.3e-9), error + late, error)
    # each tap edge takes the error at its own time
    phase = np.mod(time - first - error, PERIOD)
    tap = 1.8 * (np.clip(phase / 40e-12, 0, 1) - np.clip((phase - PERIOD / 2) / 40e-12, 0, 1))
    tap = np.where(time > start + PERIOD, tap, 0.0)
    window = sum(pulse(time, opened, closed) for opened, closed in zip(opens, closes) if opened < stop)
    result = {"time": time, "v(xtop.ck0)": reference, "v(xtop.ckpd)": np.where(time > start, square(time, first - skew), 0.0),
              "v(xtop.tap360)": tap, "v(xtop.vline)": np.full_like(time, 1.775),
              "v(clk_logic)": sum(pulse(time, c, c + 8e-9) for c in clocks if c < stop), "v(win)": window}
    for s in range(4):
        for b in range(6):
            result[f"v(f{s}_{b})"] = ((fine >> b) & 1) * 1.8
        for j in range(1, 8):
            result[f"v(th{s}_{j})"] = np.full_like(time, 1.8 if j <= 2 else 0.0)
    return result


ALTERNATING = ([-4e-12, 4e-12, -4e-12, 4e-12, -4e-12, 4e-12], [21, 20, 21, 20, 21])


def figures(run, step=8e-12):
    return loop.limit_cycle_figures(run, PERIOD, FLIP, TABLE, step)


def test_limit_cycle_known_answer():
    found = figures(limit_waves(*ALTERNATING))
    assert found["count_ok"] == 1 and found["sign_ok"] == 1 and found["updates"] == 4
    # two edges of each period keep the last period's error, six take the new one
    assert [round(v, 2) for v in found["period_means_ps"]] == [2.0, -2.0, 2.0, -2.0]
    assert abs(found["static_ps"]) < 0.05 and abs(found["pp_ps"] - 8.0) < 0.05
    assert abs(found["correction_ps"] - 8.0) < 0.05 and abs(found["model_correction_ps"] - 8.0) < 1e-9
    # ck0 5 ps after ckpd and a 5 ps flip point: the lock point is 0, the preset 4 ps early
    assert abs(found["skew_ps"] - 5.0) < 0.1 and abs(found["lock_ps"]) < 0.1
    assert abs(found["lock_offset_ps"] + 4.0) < 0.05 and abs(found["lock_offset_updates"] + 0.5) < 0.01
    assert found["codes_before"] == [(2, 20)] * 4 and abs(found["slope_ps"]) < 0.01


def test_limit_cycle_offset_and_sign_of_the_lock_point():
    errors, fines = ALTERNATING
    found = figures(limit_waves([e + 3e-12 for e in errors], fines))
    assert abs(found["static_ps"] - 3.0) < 0.05 and abs(found["lock_offset_ps"] + 1.0) < 0.05
    # ckpd 20 ps after ck0 puts the lock point at +25 ps: the same preset is 29 ps early
    found = figures(limit_waves(errors, fines, skew=-20e-12))
    assert abs(found["lock_ps"] - 25.0) < 0.1 and abs(found["lock_offset_ps"] + 29.0) < 0.1


def test_window_traversals_count_in_the_mean_only():
    # three edges of every period overlap its window and read 3 ps late: 9/8 ps on the mean,
    # nothing on the corrections
    found = figures(limit_waves(*ALTERNATING, late=3e-12))
    assert abs(found["static_ps"] - 1.125) < 0.05 and abs(found["correction_ps"] - 8.0) < 0.05
    assert abs(found["pp_ps"] - 11.0) < 0.05 and abs(found["lock_offset_ps"] + 4.0) < 0.05


def test_pp_is_the_largest_spread_either_order():
    errors, fines = ALTERNATING
    wide_first = figures(limit_waves([-4e-12, 8e-12, -4e-12, 4e-12, -4e-12, 4e-12], fines))
    wide_last = figures(limit_waves([-4e-12, 4e-12, -4e-12, 4e-12, -8e-12, 4e-12], fines))
    assert abs(wide_first["pp_ps"] - 12.0) < 0.05 and abs(wide_last["pp_ps"] - 12.0) < 0.05


def test_drift_cancels_between_updates_of_both_signs():
    # 0.25 ps a cycle moves each update's reading by about 2 ps, the signed sum by nothing
    found = figures(limit_waves(*ALTERNATING, drift=0.25e-12))
    moved = [run for run, _, _, _ in found["corrections"][:4]]
    assert max(abs(abs(m) - 8.0) for m in moved) > 1.5
    assert abs(found["correction_ps"] - 8.0) < 0.1 and abs(found["slope_ps"] - 0.25) < 0.02


def test_limit_cycle_held_or_not():
    # alternating updates around a fixed point hold; the same run 4 ps off the lock point holds too
    found = figures(limit_waves(*ALTERNATING))
    assert found["dither_ok"] == 1 and abs(found["walk_ps"]) < 0.05
    errors, fines = ALTERNATING
    assert figures(limit_waves([e - 4e-12 for e in errors], fines))["dither_ok"] == 1
    # every update one way: no limit cycle
    walking = figures(limit_waves([4e-12, -4e-12, -12e-12, -20e-12, -28e-12, -36e-12], [19, 18, 17, 16, 15]))
    assert walking["sign_ok"] == 1 and walking["dither_ok"] == 0
    # both ways, but drifting 0.6 ps a cycle: the last two periods sit 16 cycles, 9.6 ps, from the
    # first two, more than the 8 ps update
    drifting = figures(limit_waves(*ALTERNATING, drift=0.6e-12))
    assert drifting["dither_ok"] == 0 and abs(drifting["walk_ps"] - 9.6) < 0.3
    assert figures(limit_waves(*ALTERNATING, drift=-0.6e-12))["dither_ok"] == 0


def test_wrong_or_small_correction_fails_the_sign():
    errors, fines = ALTERNATING
    found = figures(limit_waves([-4e-12, -12e-12, -4e-12, -12e-12, -4e-12, -12e-12], fines))
    assert found["sign_ok"] == 0
    found = figures(limit_waves([-4e-12, -2e-12, -4e-12, -2e-12, -4e-12, -2e-12], fines))
    assert found["sign_ok"] == 0


def test_limit_cycle_bad_runs_fail():
    errors, fines = ALTERNATING
    # a window three cycles wide, and the sequence a cycle early
    assert figures(limit_waves(errors, fines, width=6e-9))["count_ok"] == 0
    assert figures(limit_waves(errors, fines, clock_at=9.3e-9))["count_ok"] == 0
    # too few updates, no clk_logic, no update that moves the model's line
    expect_error(figures, limit_waves(errors, fines, stop=60e-9))
    broken = limit_waves(*ALTERNATING)
    broken["v(clk_logic)"] = np.zeros_like(broken["time"])
    expect_error(figures, broken)
    expect_error(figures, limit_waves(errors, [20, 20, 20, 20, 20]))
    # a tap edge missing from a logic period
    broken = limit_waves(*ALTERNATING)
    gap = (broken["time"] > 41e-9) & (broken["time"] < 43e-9)
    broken["v(xtop.tap360)"] = np.where(gap, 0.0, broken["v(xtop.tap360)"])
    expect_error(figures, broken)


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


def probe_waves(hold=1.775, vdd=1.8, span=None, step=1e-12, windows=PROBE_WINDOWS):
    """The probe run: vline held at hold, then ramped by PROBE_RAMP_V over one period."""
    ramp = (loop.START_NS + loop.PROBE_CYCLES * PERIOD * 1e9) * 1e-9
    span = ramp + PERIOD if span is None else span
    time = np.arange(0, span + step / 2, step)
    vline = hold + loop.PROBE_RAMP_V * np.clip((time - ramp) / PERIOD, 0, 1)
    slope = np.where((time > ramp) & (time < ramp + PERIOD), loop.PROBE_RAMP_V / PERIOD, 0.0)
    resistor = (vdd - vline) / OHMS
    supplied = load_a(time, windows) + FARADS * slope - resistor
    return {"time": time, "i(vvddl)": -resistor, "i(vprobe)": -supplied}


def test_loaded_vline_known_answer():
    # 1.25 mA through 20 ohm at 1.775 V; a 1.6 mA load settles at 1.768 V
    loaded, ohms, load, farads, reload = loop.loaded_vline(probe_waves(), 1.8, 1.775, PERIOD)
    assert abs(ohms - OHMS) < 0.05 and abs(load - 1.6e-3) < 2e-6 and abs(loaded - 1.768) < 1e-4
    assert abs(farads - FARADS) < 0.02e-9 and abs(reload - RELOAD) < 0.02e-12
    # held above the loaded value, the same answers
    high = loop.loaded_vline(probe_waves(hold=1.79), 1.8, 1.79, PERIOD)
    assert abs(high[0] - loaded) < 1e-4
    # a window that draws less than the steady load reads negative
    less = loop.loaded_vline(probe_waves(windows=[(9.4e-9, 13.4e-9, -0.2)]), 1.8, 1.775, PERIOD)
    assert abs(less[4] + 0.2 * RELOAD) < 0.02e-12 and abs(less[0] - loaded) < 1e-4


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
    levels = dict(loop.register_levels([(3, 5), (0, 0), (0, 0), (7, 63)], 1.8))
    assert levels["xtop.xseg0.th3"] == 1.8 and levels["xtop.xseg0.th4"] == 0.0
    assert levels["xtop.xseg0.xreg.xb_th4.sb"] == 1.8 and levels["xtop.xseg0.xreg.xb_th3.sb"] == 0.0
    assert levels["xtop.xseg0.f0"] == 1.8 and levels["xtop.xseg0.f1"] == 0.0 and levels["xtop.xseg0.f2"] == 1.8
    assert levels["xtop.xseg3.f5"] == 1.8 and levels["xtop.xseg3.xreg.gclk"] == 0.0
    assert levels["xtop.xseg3.th7"] == 1.8 and levels["xtop.xseg3.xreg.xb_th7.sb"] == 0.0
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
    assert "uic" in deck and "vprobe" not in deck and "istill" not in deck
    still = loop.build_deck(settings, "header.spice", "cells.spice", 2000.0, 30.0, 20.0, 1.77, rest, still_load=1.5e-3)
    assert "istill xtop.vline vss pwl(0 0.0015 4.0000n 0.0015 4.0500n 0)" in still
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
