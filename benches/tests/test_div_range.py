"""Tests for the divider range checker's edge counting."""

import sys
import tempfile
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import div_range  # noqa: E402
from yqsbench import BenchError  # noqa: E402

FREQ = 500e6
VDD = 1.8


def waves(states=None, divide=8, cycles=90, settle=0.05, glitch=False):
    """Ideal divider outputs: ck rises at (n + 0.25) T and falls half a period later; the
    count moves settle T after the rising edge. A glitch pulses every output high from
    0.02 T to 0.04 T after each rising edge, as a ripple decode does."""
    period = 1 / FREQ
    time = np.arange(0, cycles * period, period / 200)
    phase = time / period - 0.25
    ck = np.where(np.mod(phase, 1) < 0.5, VDD, 0.0)
    count = np.mod(np.floor(phase - settle), divide) * (8 // divide)
    states = states or {"dclk": (0, 1, 2, 3), "dwin": (4, 5), "dhold": (6,)}
    pulse = (np.mod(phase, 1) > 0.02) & (np.mod(phase, 1) < 0.04)
    result = {"ck": (time, ck)}
    for name, members in states.items():
        level = np.isin(count, members) | (glitch & pulse)
        result[name] = (time, np.where(level, VDD, 0.0))
    return result


def test_good_divider_passes():
    assert div_range.check(waves(), FREQ, VDD)


def test_window_and_hold_swapped_fails():
    swapped = {"dclk": (0, 1, 2, 3), "dwin": (6,), "dhold": (4, 5)}
    assert not div_range.check(waves(swapped), FREQ, VDD)


def test_window_one_cycle_early_fails():
    early = {"dclk": (0, 1, 2, 3), "dwin": (3, 4), "dhold": (6,)}
    assert not div_range.check(waves(early), FREQ, VDD)


def test_divide_by_four_fails():
    assert not div_range.check(waves(divide=4), FREQ, VDD)


def test_inverted_clock_decode_fails():
    inverted = {"dclk": (4, 5, 6, 7), "dwin": (4, 5), "dhold": (6,)}
    assert not div_range.check(waves(inverted), FREQ, VDD)


def test_early_ripple_glitch_passes():
    assert div_range.check(waves(glitch=True), FREQ, VDD)


def test_settling_inside_setup_fails():
    # 0.47 T after the rise is 30 ps before the fall at 500 MHz, inside the 60 ps setup
    assert div_range.check(waves(settle=0.40), FREQ, VDD)
    assert not div_range.check(waves(settle=0.47), FREQ, VDD)


def test_short_run_is_an_error():
    try:
        div_range.check(waves(cycles=40), FREQ, VDD)
    except BenchError:
        return
    raise AssertionError("a run shorter than the window must be an error")


def test_missing_and_garbled_files_are_errors():
    with tempfile.TemporaryDirectory() as folder:
        missing = Path(folder) / "none.txt"
        garbled = Path(folder) / "garbled.txt"
        garbled.write_text("0 0.1 0 x\n1e-9 nan 2\n")
        narrow = Path(folder) / "narrow.txt"
        np.savetxt(narrow, np.zeros((20, 6)))
        for path in (missing, garbled, narrow):
            try:
                div_range.load(path)
            except BenchError:
                continue
            raise AssertionError(f"{path.name} must be an error")


def test_load_reads_columns_in_order():
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "ok.txt"
        data = np.zeros((20, 8))
        for k in range(4):
            data[:, 2 * k] = np.arange(20)
            data[:, 2 * k + 1] = k
        np.savetxt(path, data)
        loaded = div_range.load(path)
        assert [loaded[name][1][0] for name in div_range.SIGNALS] == [0, 1, 2, 3]


if __name__ == "__main__":
    from testrun import run_tests
    sys.exit(run_tests(globals()))
