"""Short tests of the flip-point bench's measurement code."""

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


def synthetic(data_offset, skew, early, vline=1.77, vdd=1.8):
    time = np.arange(0, 1.0e-9 + pd_aperture.CYCLES * PERIOD, 1e-12)
    first = 1.1e-9
    q = np.full_like(time, vdd if early else 0.0)
    return dict(time=time, vline=np.full_like(time, vline), vdd=np.full_like(time, vdd),
                ck0=clock(time, first, high=vline), ckpd=clock(time, first + skew, high=vline),
                tap360=clock(time, first + data_offset, high=vline), q=q)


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


def test_cycles_sign_of_offset_and_skew():
    judged = pd_aperture.cycles(synthetic(12e-12, -3e-12, True))
    assert all(abs(c["offset"] - 12e-12) < 0.05e-12 for c in judged)
    assert all(abs(c["skew"] + 3e-12) < 0.05e-12 for c in judged)
    assert all(c["early"] for c in judged)
    judged = pd_aperture.cycles(synthetic(-12e-12, 3e-12, False))
    assert all(abs(c["offset"] + 12e-12) < 0.05e-12 for c in judged)
    assert all(abs(c["skew"] - 3e-12) < 0.05e-12 for c in judged)
    assert not any(c["early"] for c in judged)


def test_steady_decision_rejects_a_change():
    assert pd_aperture.steady_decision([dict(early=True)] * 3)
    assert not pd_aperture.steady_decision([dict(early=False)] * 3)
    expect_error(lambda: pd_aperture.steady_decision([dict(early=True), dict(early=False)]))
    expect_error(lambda: pd_aperture.steady_decision([dict(early=False), dict(early=True)]))


def test_bisection_finds_known_flip():
    flip = 17.3e-12

    def detector(delay):
        return delay < flip

    early_end, late_end = pd_aperture.bisect(detector, -200e-12, 200e-12, steps=12)
    assert early_end < flip <= late_end
    assert late_end - early_end < 0.5e-12


def test_bisection_rejects_swapped_ends():
    def detector(delay):
        return delay < 0

    expect_error(lambda: pd_aperture.bisect(detector, 100e-12, -100e-12, steps=4))
    expect_error(lambda: pd_aperture.bisect(lambda delay: True, -100e-12, 100e-12, steps=4))
    expect_error(lambda: pd_aperture.bisect(lambda delay: False, -100e-12, 100e-12, steps=4))


def test_decision_time_takes_the_worst():
    waves = synthetic(0, 0, True)
    time = waves["time"]
    edges = pd_aperture.crossings(time, waves["ckpd"], 1.77 / 2)
    for slow_rise in (True, False):
        q = np.zeros_like(time)
        level = 0.0
        for k, edge in enumerate(edges):
            level = 1.8 - level
            rising = level > 0
            delay = 150e-12 if rising == slow_rise else 90e-12
            q = np.where(time >= edge + delay, level, q)
        waves["q"] = q
        worst = pd_aperture.decision_times(waves)
        assert abs(worst - 150e-12) < 1.5e-12


def test_decision_time_needs_q_to_move():
    expect_error(lambda: pd_aperture.decision_times(synthetic(0, 0, True)))


def test_read_waves_round_trip_and_failures():
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "waves.txt"
        write_waves(path, synthetic(5e-12, 1e-12, True))
        waves = pd_aperture.read_waves(path)
        judged = pd_aperture.cycles(waves)
        assert abs(judged[-1]["offset"] - 5e-12) < 0.05e-12

        expect_error(lambda: pd_aperture.read_waves(Path(folder) / "missing.txt"))

        garbled = path.read_text().splitlines()
        garbled[20] = garbled[20].replace("e", "x", 1)
        path.write_text("\n".join(garbled))
        expect_error(lambda: pd_aperture.read_waves(path))

        write_waves(path, synthetic(5e-12, 1e-12, True), names=["time", "vline", "vdd", "ck0", "ckpd", "q"])
        expect_error(lambda: pd_aperture.read_waves(path))

        path.write_text("time v(q)\n")
        expect_error(lambda: pd_aperture.read_waves(path))


def test_cycles_rejects_a_missing_clock():
    waves = synthetic(0, 0, True)
    waves["ck0"] = np.zeros_like(waves["time"])
    expect_error(lambda: pd_aperture.cycles(waves))


if __name__ == "__main__":
    from testrun import run_tests
    sys.exit(run_tests(globals()))
