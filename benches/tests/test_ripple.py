"""Tests of the ripple bench's tap measurement on waveforms with a known answer."""

import sys
import tempfile
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import ripple  # noqa: E402
from testrun import expect_failure, run_tests  # noqa: E402

PERIOD = 2e-9
EDGE = 50e-12
HIGH = 1.8
LAUNCH = 0.2e-9


def pulses(time, rises):
    """Clock with linear edges rising at each of rises and falling half a period later."""
    points = [(0.0, 0.0)]
    for rise in rises:
        fall = rise + PERIOD / 2
        points += [(rise - EDGE / 2, 0.0), (rise + EDGE / 2, HIGH), (fall - EDGE / 2, HIGH), (fall + EDGE / 2, 0.0)]
    points.append((time[-1] + 1e-9, 0.0))
    at, volts = zip(*points)
    return np.interp(time, at, volts)


def waves(cycles=30, peak=6e-12, on_zero=False, settling=0.0, tau=40e-9, phase=0.0, offset=0.0):
    """Source, 0 deg tap and 360 deg tap; the 360 deg tap's delay moves by a 10 MHz sine of peak
    starting at phase (radians), a settling that decays from settling with tau and a constant
    offset, or with on_zero the 0 deg tap's does and the 360 deg tap stays put."""
    time = np.arange(0, LAUNCH + (cycles + 2) * PERIOD, 2e-12)
    sent = LAUNCH + PERIOD * np.arange(cycles)
    moved = (peak * np.sin(2 * np.pi * ripple.RIPPLE_HZ * sent + phase) + settling * np.exp(-sent / tau)
             + offset)
    zero = sent + 60e-12 + (moved if on_zero else 0.0)
    full = sent + 2.1e-9 + (0.0 if on_zero else moved)
    return time, pulses(time, sent), pulses(time, zero), pulses(time, full)


def delays(time, source, zero, full):
    return ripple.edge_delays(time, source, zero, full, HIGH / 2, HIGH / 2)


def pair(**settings):
    """Edge delays of two runs in opposite phase."""
    return (delays(*waves(**settings)), delays(*waves(phase=np.pi, **settings)))


def test_known_sine():
    found = ripple.tap_movement(*pair())
    assert abs(found["tap_peak_ps"] - 6.0) < 0.05, found
    assert abs(found["tap_pp_ps"] - 12.0) < 0.1, found
    assert abs(found["line_peak_ps"] - 6.0) < 0.05, found
    assert found["tap_residual_ps"] < 0.05, found


def test_moving_zero_tap_is_not_the_tap():
    found = ripple.tap_movement(*pair(on_zero=True))
    assert found["tap_peak_ps"] < 0.05, found
    assert abs(found["line_peak_ps"] - 6.0) < 0.05, found


def test_settling_drops_out():
    found = ripple.tap_movement(*pair(settling=-20e-12, tau=60e-9))
    assert abs(found["tap_peak_ps"] - 6.0) < 0.05, found
    assert found["tap_settling_ps"] > 5.0, found


def test_runs_apart_by_a_constant():
    found = ripple.tap_movement(delays(*waves(offset=3e-12)), delays(*waves(phase=np.pi)))
    assert abs(found["tap_peak_ps"] - 6.0) < 0.05, found
    assert abs(found["tap_offset_ps"] - 1.5) < 0.05, found
    assert found["tap_residual_ps"] < 0.05, found
    found = ripple.tap_movement(delays(*waves(phase=np.pi)), delays(*waves(offset=3e-12)))
    assert abs(found["tap_peak_ps"] - 6.0) < 0.05, found
    assert abs(found["tap_offset_ps"] + 1.5) < 0.05, found


def test_half_the_peak():
    found = ripple.tap_movement(*pair(peak=3e-12))
    assert abs(found["tap_peak_ps"] - 3.0) < 0.05, found


def test_runs_in_the_same_phase_read_nothing():
    same = delays(*waves())
    found = ripple.tap_movement(same, same)
    assert found["tap_peak_ps"] < 0.01, found


def test_short_run_fails():
    expect_failure(lambda: ripple.tap_movement(*pair(cycles=20)))


def test_runs_on_other_edges_fail():
    first = delays(*waves())
    at, tap, line = delays(*waves(phase=np.pi))
    expect_failure(lambda: ripple.tap_movement(first, (at + 50e-12, tap, line)))


def test_delays_off_any_sine_fail():
    time, source, zero, full = waves()
    late = time > LAUNCH + 20 * PERIOD
    shifted = np.interp(time - 10e-12, time, full)
    broken = delays(time, source, zero, np.where(late, shifted, full))
    expect_failure(lambda: ripple.tap_movement(broken, delays(*waves(phase=np.pi))))


def test_tap_starting_high_fails():
    time, source, zero, full = waves()
    full = full.copy()
    full[0] = HIGH
    expect_failure(lambda: delays(time, source, zero, full))


def test_missing_and_garbled_files_fail():
    settings = dict(vdd=HIGH)
    expect_failure(lambda: ripple.read_run(Path("no_such_waves.txt"), settings))
    with tempfile.TemporaryDirectory() as folder:
        garbled = Path(folder) / "waves.txt"
        garbled.write_text("0 0 0 x\n1 1 1 1\n")
        expect_failure(lambda: ripple.read_run(garbled, settings))


LINEAR = Path(__file__).resolve().parents[2] / "tests" / "cases" / "model_linear.txt"


def test_model_loop_under_ripple():
    with tempfile.TemporaryDirectory() as folder:
        quiet, _ = ripple.loop_run(LINEAR, folder, 0.0)
        moved, _ = ripple.loop_run(LINEAR, folder, 10.0)
    assert abs(quiet["ripple_pp_ps"] - quiet["quiet_pp_ps"]) < 3.0, quiet
    grown = moved["ripple_pp_ps"] - quiet["quiet_pp_ps"]
    assert 15.0 < grown < 25.0, (quiet, moved)


def test_model_refuses_a_bad_ripple():
    with tempfile.TemporaryDirectory() as folder:
        expect_failure(lambda: ripple.loop_run(LINEAR, folder, -5.0))
        expect_failure(lambda: ripple.loop_run(Path(folder) / "no_such_input.txt", folder, 5.0))


if __name__ == "__main__":
    sys.exit(run_tests(dict(globals())))
