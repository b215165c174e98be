"""Short tests of the calibration load bench's measurement code."""

import re
import sys
import tempfile
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import cal_load  # noqa: E402
import yqsbench  # noqa: E402

PERIOD = cal_load.PERIOD
START = cal_load.REF_START
VLINE = 1.77


def expect_error(call):
    try:
        call()
    except yqsbench.BenchError:
        return
    raise AssertionError("no BenchError raised")


def ramp(time, middle, edge, sign):
    """0 to 1 (sign 1) or 1 to 0 (sign -1) across edge, through one half at middle."""
    rising = np.clip((time - middle) / edge + 0.5, 0, 1)
    return rising if sign > 0 else 1 - rising


def clock(time, rises, falls, edge=40e-12):
    """A clock of vline swing with the given rising and falling mid-swing times."""
    value = np.zeros_like(time)
    for rise, fall in zip(rises, falls):
        value += ramp(time, rise, edge, 1) - ramp(time, fall, edge, 1)
    return VLINE * value


def synthetic(off, on, ck0, fall_shift=0.0, states=cal_load.STATES):
    """Waves with ckpd rising off or on s after each reference edge by cal_en, ck0 at ck0,
    and vline and vdd drawing 1 and 2 mA, 0.1 mA more of each while cal_en is high."""
    count = len(states)
    time = np.arange(0.0, START + count * PERIOD + 1e-12, 1e-12)
    edges = START + PERIOD * np.arange(count)
    delays = np.array([on if s else off for s in states])
    falls = edges + PERIOD / 2 + delays + np.array([fall_shift if s else 0.0 for s in states])
    level = np.zeros_like(time)
    for k, state in enumerate(states):
        level[(time >= edges[k]) & (time < edges[k] + PERIOD)] = state
    return dict(time=time, vline=np.full_like(time, VLINE), vdd=np.full_like(time, 1.8),
                ckpd=clock(time, edges + delays, falls), ck0=clock(time, edges + ck0, edges + ck0 + PERIOD / 2),
                ivline=-(1e-3 + 1e-4 * level), ivdd=-(2e-3 + 1e-4 * level))


def write_waves(path, waves):
    names = ["time", "vline", "vdd", "ck0", "ckpd", "ivline", "ivdd"]
    header = {"time": "time", "ck0": "v(ck0_a)", "ckpd": "v(ckpd_a)", "ivline": "i(vvline)", "ivdd": "i(vvdd)"}
    rows = np.column_stack([waves[n] for n in names])
    np.savetxt(path, rows, header=" ".join(header.get(n, f"v({n})") for n in names), comments="", fmt="%.10e")


def test_known_delay_and_skew():
    found = cal_load.load_figures(synthetic(180e-12, 355e-12, 183e-12))
    assert abs(found["cal_load"] - 175e-12) < 0.05e-12
    assert abs(found["off_skew"] - 3e-12) < 0.05e-12
    assert abs(found["on_skew"] + 172e-12) < 0.05e-12
    assert abs(found["ckpd_off"] - 180e-12) < 0.05e-12
    assert abs(found["vline_extra"] - 1e-4) < 1e-7
    assert abs(found["vdd_extra"] - 1e-4) < 1e-7


def test_a_negative_skew_keeps_its_sign():
    found = cal_load.load_figures(synthetic(180e-12, 355e-12, 178e-12))
    assert abs(found["off_skew"] + 2e-12) < 0.05e-12


def test_the_rising_edge_is_the_one_read():
    found = cal_load.load_figures(synthetic(180e-12, 355e-12, 180e-12, fall_shift=-120e-12))
    assert abs(found["cal_load"] - 175e-12) < 0.05e-12


def test_a_load_that_speeds_the_clock_fails():
    expect_error(lambda: cal_load.load_figures(synthetic(355e-12, 180e-12, 180e-12)))
    expect_error(lambda: cal_load.load_figures(synthetic(180e-12, 180e-12, 180e-12)))


def test_a_second_edge_in_a_cycle_fails():
    waves = synthetic(180e-12, 355e-12, 180e-12)
    time = waves["time"]
    middle = START + 3 * PERIOD + 0.8e-9
    glitch = ramp(time, middle, 20e-12, 1) - ramp(time, middle + 60e-12, 20e-12, 1)
    waves["ckpd"] = waves["ckpd"] - VLINE * glitch
    expect_error(lambda: cal_load.load_figures(waves))


def test_a_missing_edge_fails():
    waves = synthetic(180e-12, 355e-12, 180e-12)
    waves["ck0"] = np.where(waves["time"] > START + 5 * PERIOD, 0.0, waves["ck0"])
    expect_error(lambda: cal_load.load_figures(waves))


def test_unsettled_cycles_fail():
    states = cal_load.STATES
    waves = synthetic(180e-12, 355e-12, 180e-12)
    moved = synthetic(180e-12, 356e-12, 180e-12)
    fourth = waves["time"] >= START + 4 * PERIOD
    waves["ckpd"] = np.where(fourth & (waves["time"] < START + 5 * PERIOD), moved["ckpd"], waves["ckpd"])
    assert [states[k] for k in cal_load.judged_cycles(states)] == [0, 1, 1, 0]
    expect_error(lambda: cal_load.load_figures(waves))


def test_judged_cycles_need_both_levels():
    assert cal_load.judged_cycles((0, 0, 1, 1, 1, 0, 0)) == [1, 3, 4, 6]
    expect_error(lambda: cal_load.load_figures(synthetic(180e-12, 355e-12, 180e-12, states=(0, 0, 1, 0)),
                                               states=(0, 0, 1, 0)))


def test_cycle_means_known_answer():
    time = np.linspace(0.0, START + 3 * PERIOD, 4001)
    values = np.where(time < START + PERIOD, 1.0, np.where(time < START + 2 * PERIOD, 3.0, -2.0))
    assert np.allclose(cal_load.cycle_means(time, values, 3), [1.0, 3.0, -2.0], atol=2e-3)
    expect_error(lambda: cal_load.cycle_means(time, values, 4))


def test_enable_pwl_switches_after_the_edge():
    text = cal_load.enable_pwl((0, 0, 1, 1, 0))
    points = [(float(t), int(v)) for t, v in re.findall(r"([-+0-9.e]+) \{(\d)\*vdd\}", text)]
    rise = START + PERIOD + cal_load.SWITCH_AFTER
    fall = START + 3 * PERIOD + cal_load.SWITCH_AFTER
    assert points[0] == (0.0, 0)
    assert np.allclose([t for t, _ in points[1:]], [rise, rise + cal_load.SWITCH_EDGE, fall,
                                                    fall + cal_load.SWITCH_EDGE], atol=1e-15)
    assert [v for _, v in points] == [0, 0, 1, 1, 0]
    expect_error(lambda: cal_load.enable_pwl((0, 2, 0)))
    expect_error(lambda: cal_load.enable_pwl(()))


def test_deck_carries_both_loads_and_its_temperature():
    text = cal_load.deck("header.spice", "cells.spice", "waves.txt", -40)
    assert re.search(r"^xcal_a trimpd_a cal_en vline 0 cal_load$", text, re.M)
    assert re.search(r"^xcal0_a trim0_a 0 vline 0 cal_load$", text, re.M)
    lines = text.splitlines()
    assert lines.index(".temp -40") > lines.index(".include cells.spice")
    stop = float(re.search(r"^tran 5p (\S+)", text, re.M).group(1))
    assert abs(stop - (START + len(cal_load.STATES) * PERIOD)) < 1e-15


def test_read_waves_round_trip_and_failures():
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "waves.txt"
        write_waves(path, synthetic(180e-12, 355e-12, 183e-12))
        found = cal_load.load_figures(cal_load.read_waves(path))
        assert abs(found["cal_load"] - 175e-12) < 0.05e-12
        assert abs(found["off_skew"] - 3e-12) < 0.05e-12

        expect_error(lambda: cal_load.read_waves(Path(folder) / "missing.txt"))

        rows = path.read_text().splitlines()
        garbled = list(rows)
        garbled[50] = garbled[50].replace("e", "x", 1)
        path.write_text("\n".join(garbled))
        expect_error(lambda: cal_load.read_waves(path))

        path.write_text("\n".join([rows[0].replace("i(vvdd)", "i(vother)")] + rows[1:]))
        expect_error(lambda: cal_load.read_waves(path))

        path.write_text("\n".join(rows[:len(rows) // 2]))
        expect_error(lambda: cal_load.load_figures(cal_load.read_waves(path)))

        path.write_text(rows[0] + "\n")
        expect_error(lambda: cal_load.read_waves(path))


if __name__ == "__main__":
    from testrun import run_tests
    sys.exit(run_tests(globals()))
