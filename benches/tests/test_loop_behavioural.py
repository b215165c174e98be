"""Tests of the behavioural loop driver: preset derivation, raw files and loop figures."""

import sys
import tempfile
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "cosim"))
import loop_behavioural as loop  # noqa: E402
import plumbing  # noqa: E402
import yqsbench  # noqa: E402


def expect_error(function, *args):
    try:
        function(*args)
    except yqsbench.BenchError:
        return
    raise AssertionError(f"{function.__name__} did not fail")


def total_delay(table, codes):
    return sum(table[c, f] for c, f in codes)


# preset derivation

def test_preset_registers_linear_tt():
    table = loop.linear_table(250.0, 70.0, 2.0)
    registers, codes = loop.preset_registers(table, 2000.0, -100.0)
    assert registers["R"] == 140
    assert registers["FINE_STEP"] == 512
    assert registers["K"] == 4
    assert registers["REF_PS"] == 2000
    assert registers["CONTROL"] == 197
    assert abs(total_delay(table, codes) - 1900.0) <= 2.0
    for segment, (coarse, fine) in enumerate(codes):
        assert registers[f"CODE{segment}"] == (fine << 8) | coarse
        assert 16 <= fine <= 48


def test_preset_offset_sign():
    table = loop.linear_table(250.0, 70.0, 2.0)
    _, short = loop.preset_registers(table, 2000.0, -100.0)
    _, long = loop.preset_registers(table, 2000.0, 100.0)
    assert abs(total_delay(table, short) - 1900.0) <= 2.0
    assert abs(total_delay(table, long) - 2100.0) <= 2.0


def test_preset_k_and_ratio_follow_lsb():
    registers, _ = loop.preset_registers(loop.linear_table(250.0, 50.0, 1.0), 2000.0, 0.0)
    assert registers["K"] == 8 and registers["R"] == 200 and registers["FINE_STEP"] == 256
    expect_error(loop.preset_registers, loop.linear_table(250.0, 70.0, 1.0), 2000.0, 0.0)
    registers, _ = loop.preset_registers(loop.linear_table(250.0, 84.0, 3.0), 2000.0, 0.0)
    assert registers["K"] == 3 and registers["R"] == 112 and registers["FINE_STEP"] == 768


def test_bad_tables_fail():
    expect_error(loop.check_table, np.ones((11, 64)))
    bad = loop.linear_table(250.0, 70.0, 2.0)
    bad[3, 5] = -1.0
    expect_error(loop.check_table, bad)
    expect_error(loop.preset_registers, loop.linear_table(250.0, 70.0, -2.0), 2000.0, 0.0)
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "table.txt"
        path.write_text("250 252 x\n")
        expect_error(loop.read_table, path)
        path.write_text("")
        expect_error(loop.read_table, path)


def test_table_hex_in_fs():
    text = loop.table_hex(loop.linear_table(250.0, 70.0, 2.0))
    values = [int(v, 16) for v in text.split()]
    assert len(values) == 768
    assert values[0] == 250000 and values[1] == 252000 and values[64] == 320000


# loop figures

def square(time_s, edges_s, rise_s=40e-12):
    """A 1.8 V clock whose rising crossings sit at edges_s, high for half the spacing."""
    wave = np.zeros_like(time_s)
    half = np.median(np.diff(edges_s)) / 2
    for edge in edges_s:
        up = np.clip((time_s - edge) / rise_s + 0.5, 0, 1)
        down = np.clip((time_s - edge - half) / rise_s + 0.5, 0, 1)
        wave += 1.8 * (up - down)
    return wave


def synthetic(error_ps, lock_at_ns=300.0, end_high=True):
    period = 2e-9
    time_s = np.arange(0, 1000e-9, 2e-12)
    ref_edges = 20e-9 + period * np.arange(490)
    tap_edges = ref_edges[:-1] + period + error_ps * 1e-12
    locked = np.where(time_s > lock_at_ns * 1e-9, 1.8, 0.0)
    if not end_high:
        locked[time_s > 900e-9] = 0.0
    return time_s, square(time_s, ref_edges), square(time_s, tap_edges), locked, period


def test_figures_known_answer_both_signs():
    for error in (7.0, -7.0, 23.0):
        time_s, ref, tap, locked, period = synthetic(error)
        found = loop.loop_figures(time_s, ref, tap, locked, 19e-9, period)
        assert found["locked"] == 1
        assert abs(found["static_phase_error_ps"] - error) < 0.2
        assert abs(found["lock_time_ns"] - 280.0) < 0.1


def test_figures_flag_low_at_end():
    time_s, ref, tap, locked, period = synthetic(5.0, end_high=False)
    found = loop.loop_figures(time_s, ref, tap, locked, 19e-9, period)
    assert found["locked"] == 0 and found["lock_time_ns"] is None
    assert abs(found["static_phase_error_ps"] - 5.0) < 0.2


def test_figures_missing_edges_fail():
    time_s, ref, tap, locked, period = synthetic(5.0)
    expect_error(loop.loop_figures, time_s, ref, np.zeros_like(tap), locked, 20e-9, period)
    expect_error(loop.loop_figures, time_s, ref, tap, locked, 20e-9, 2 * period)


# raw files

def test_raw_round_trip_and_garbled():
    time_s, ref, tap, locked, _ = synthetic(3.0)
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "loop.raw"
        plumbing.write_raw(path, {"time": time_s, "v(ref)": ref, "v(tap360)": tap})
        waves = plumbing.read_raw(path)
        assert np.array_equal(waves["v(tap360)"], tap) and np.array_equal(waves["time"], time_s)

        data = path.read_bytes()
        path.write_bytes(data[:-8])
        expect_error(plumbing.read_raw, path)
        path.write_bytes(data.replace(b"No. Points:", b"No. Pts:"))
        expect_error(plumbing.read_raw, path)
        path.write_bytes(data.replace(b"Binary:\n", b"Values:\n"))
        expect_error(plumbing.read_raw, path)
        expect_error(plumbing.read_raw, Path(folder) / "missing.raw")


def test_shim_reversals_parsed():
    log = ("x Error: time reversal (4.18003153e-07->4.180028782e-07) in Icarus Shim VPI!\n"
           "Error: time reversal (1.0e-07->0.99e-07) in Icarus Shim VPI!\n")
    sizes = plumbing.shim_reversals(log)
    assert len(sizes) == 2
    assert abs(sizes[0] - 0.2748e-12) < 1e-15 and abs(sizes[1] - 1e-9) < 1e-15


def test_main_fails_on_missing_table():
    assert loop.main(["--table", "/nonexistent/line_table.txt"]) != 0


if __name__ == "__main__":
    from testrun import run_tests
    sys.exit(run_tests(globals()))
