"""Tests of edge extraction and phase error on waveforms with a known answer."""

import sys
import tempfile
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import edges  # noqa: E402


def clock(time, period, delay, high=1.8, edge=50e-12):
    """Trapezoid clock with linear edges, rising at delay + k*period."""
    phase = np.mod(time - delay, period)
    rise = np.clip(phase / edge, 0, 1)
    fall = np.clip((phase - period / 2) / edge, 0, 1)
    return high * (rise - fall)


def expect_error(function, *args):
    try:
        function(*args)
    except edges.EdgeError:
        return
    raise AssertionError(f"{function.__name__} did not fail")


def test_crossings_rising_and_falling():
    time = np.linspace(0, 10e-9, 20001)
    volts = clock(time, 2e-9, 0.3e-9)
    rising = edges.crossings(time, volts, 0.9, rising=True)
    falling = edges.crossings(time, volts, 0.9, rising=False)
    # mid-level is half way up a 50 ps edge
    assert np.allclose(rising[:3], [0.325e-9, 2.325e-9, 4.325e-9], atol=1e-13)
    assert np.allclose(falling[:2], [1.325e-9, 3.325e-9], atol=1e-13)


def test_phase_error_sign_and_size():
    time = np.linspace(0, 20e-9, 40001)
    reference = edges.crossings(time, clock(time, 2e-9, 0.2e-9), 0.9)
    late = edges.crossings(time, clock(time, 2e-9, 0.2e-9 + 37e-12), 0.9)
    early = edges.crossings(time, clock(time, 2e-9, 0.2e-9 - 12e-12), 0.9)
    _, error_late = edges.phase_errors(reference, late, 2e-9)
    _, error_early = edges.phase_errors(reference, early, 2e-9)
    assert abs(np.mean(error_late) - 37e-12) < 0.2e-12
    assert abs(np.mean(error_early) + 12e-12) < 0.2e-12


def test_phase_error_far_from_lock_fails():
    time = np.linspace(0, 20e-9, 40001)
    reference = edges.crossings(time, clock(time, 2e-9, 0.2e-9), 0.9)
    half = edges.crossings(time, clock(time, 2e-9, 1.2e-9), 0.9)
    expect_error(edges.phase_errors, reference, half, 2e-9)
    expect_error(edges.phase_errors, reference, np.array([]), 2e-9)


def test_garbled_waveforms_fail():
    expect_error(edges.crossings, np.array([0.0, 1.0]), np.array([0.0]), 0.9)
    expect_error(edges.crossings, np.array([0.0, 1.0]), np.array([0.0, np.nan]), 0.9)
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "wave.txt"
        path.write_text("0 0 0 1\n1e-9 1.8 2e-9 0\n")
        expect_error(edges.read_wrdata, path, 2)
        path.write_text("0 0 0 1\n1e-9 1.8 1e-9 0\n")
        time, (a, b) = edges.read_wrdata(path, 2)
        assert list(b) == [1.0, 0.0]
        path.write_text("0 0 0 1\nnot numbers\n")
        expect_error(edges.read_wrdata, path, 2)
        expect_error(edges.read_wrdata, Path(folder) / "missing.txt", 2)


if __name__ == "__main__":
    from testrun import run_tests
    sys.exit(run_tests(globals()))
