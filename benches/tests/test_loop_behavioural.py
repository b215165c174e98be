"""Tests of the settling run: model input file, preset lines, raw files and loop figures."""

import sys
import tempfile
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "cosim"))
import edges  # noqa: E402
import loop_behavioural as loop  # noqa: E402
import plumbing  # noqa: E402
import yqsbench  # noqa: E402

PERIOD = 2e-9


def expect_error(function, *args):
    try:
        function(*args)
    except (yqsbench.BenchError, edges.EdgeError):
        return
    raise AssertionError(f"{function.__name__} did not fail")


# model input file

def table(d0=250.0, step=70.0, lsb=2.0):
    return d0 + step * np.arange(8)[:, None] + lsb * np.arange(64)[None, :]


def input_text(segment=None, fall=None, offset=None, drop=None, **scalars):
    segment = table() if segment is None else segment
    # falling edges 30 ps behind the rising ones, 0.5 ps more each coarse step
    fall = segment + 30 + 0.5 * np.arange(8)[:, None] if fall is None else fall
    offset = [2.0 * k for k in range(32)] if offset is None else offset
    values = dict(vdd=1.8, temp=25, flip_main_ps=18.5, flip_zero_ps=17.0, ck0_skew_ps=-0.4,
                  window_delay_ps=229.0, logic_delay_ps=2000, cal_load_ps=131.5)
    values.update(scalars)
    lines = ["# yucquadspine model input, test", "corner tt", f"vdd {values['vdd']}", f"temp {values['temp']}",
             "segment_ps 8 64"]
    lines += [" ".join(f"{v:.2f}" for v in row) for row in segment]
    lines += ["segment_fall_ps 8 64"]
    lines += [" ".join(f"{v:.2f}" for v in row) for row in fall]
    lines += ["offset_dac_ps 32", " ".join(f"{v:.2f}" for v in offset)]
    lines += [f"{k} {values[k]}  # comment" for k in ("flip_main_ps", "flip_zero_ps", "ck0_skew_ps",
                                                      "window_delay_ps", "logic_delay_ps", "cal_load_ps")]
    return "\n".join(line for line in lines if drop is None or not line.startswith(drop)) + "\n"


def read_text(text):
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "input.txt"
        path.write_text(text)
        return loop.read_model_input(path)


def test_model_input_read():
    found = read_text(input_text())
    assert found["corner"] == "tt" and found["segment_ps"].shape == (8, 64)
    assert found["segment_ps"][3, 5] == 250 + 210 + 10 and found["segment_ps"][7, 63] == 250 + 490 + 126
    # the falling table is its own, not a copy of the rising one
    assert found["segment_fall_ps"].shape == (8, 64)
    assert abs(found["segment_fall_ps"][7, 63] - (250 + 490 + 126 + 33.5)) < 1e-9
    assert abs(found["segment_fall_ps"][0, 0] - 280.0) < 1e-9
    assert found["offset_dac_ps"][31] == 62.0 and found["flip_main_ps"] == 18.5
    assert found["ck0_skew_ps"] == -0.4 and found["window_delay_ps"] == 229.0
    assert found["cal_load_ps"] == 131.5


def test_model_input_bad_fails():
    for key in ("flip_zero_ps", "window_delay_ps", "offset_dac_ps", "corner", "cal_load_ps"):
        expect_error(read_text, input_text(drop=key))
    expect_error(read_text, input_text(drop="corner").replace("segment_ps 8 64\n", ""))
    # the falling table's heading gone, its rows then stand where keys belong
    expect_error(read_text, input_text().replace("segment_fall_ps 8 64\n", ""))
    for row in (10, 20):
        short = input_text().splitlines()
        del short[row]
        expect_error(read_text, "\n".join(short))
    # the twelve-tap shape is refused
    expect_error(read_text, input_text().replace("segment_ps 8 64", "segment_ps 12 64"))
    expect_error(read_text, input_text().replace("segment_fall_ps 8 64", "segment_fall_ps 8 63"))
    expect_error(read_text, input_text().replace("460.00", "46O.00"))
    expect_error(read_text, input_text() + "cal_load_ps 120\n")
    bad = table()
    bad[4, 7] = 0.0
    expect_error(read_text, input_text(segment=bad))
    expect_error(read_text, input_text(fall=bad))
    expect_error(read_text, input_text(cal_load_ps=0))
    expect_error(read_text, input_text(cal_load_ps=-12.5))
    expect_error(read_text, input_text(offset=[1.0] + [2.0] * 31))
    expect_error(read_text, input_text(offset=[2.0 * k for k in range(31)]))
    expect_error(read_text, input_text(window_delay_ps=-5))
    expect_error(read_text, input_text() + "unknown_key 3\n")
    expect_error(loop.read_model_input, Path("/nonexistent/input.txt"))


# preset lines

PRESET = """cold start at 2000 ps: locked after 4.1 us
preset CONTROL = 4293
preset REF_PS = 2000
preset R = 140
preset FINE_STEP = 512
preset K = 4
preset OFFSET = 9
preset CODE0 = 10754
preset CODE1 = 11010
preset CODE2 = 3
preset CODE3 = 16135
"""


def test_preset_parsed():
    registers = loop.parse_preset(PRESET)
    assert registers["CONTROL"] == 4293 and registers["OFFSET"] == 9 and "LOWEST" not in registers
    assert loop.preset_codes(registers) == [(2, 42), (2, 43), (3, 0), (7, 63)]
    registers = loop.parse_preset(PRESET + "preset LOWEST = 256\n")
    assert registers["LOWEST"] == 256


def test_preset_bad_fails():
    expect_error(loop.parse_preset, PRESET.replace("preset OFFSET = 9\n", ""))
    expect_error(loop.parse_preset, PRESET.replace("preset K = 4", "preset K = 4.5"))
    expect_error(loop.parse_preset, PRESET.replace("preset K = 4", "preset K = -4"))
    expect_error(loop.parse_preset, PRESET.replace("preset R = 140", "preset R = 70000"))
    expect_error(loop.parse_preset, PRESET + "preset BOGUS = 1\n")
    expect_error(loop.parse_preset, "")
    expect_error(loop.preset_codes, loop.parse_preset(PRESET.replace("CODE2 = 3", "CODE2 = 8")))


def test_hex_in_fs():
    values = [int(v, 16) for v in loop.hex_fs(table()).split()]
    assert len(values) == 512 and values[0] == 250000 and values[1] == 252000 and values[64] == 320000


def test_fine_step_and_line_delay():
    steps = table(lsb=2.0)
    steps[5] = 250 + 350 + 3.0 * np.arange(64)
    assert abs(loop.mean_fine_step(steps, [(2, 10), (2, 11), (5, 0), (5, 63)]) - 2.5) < 1e-9
    assert abs(loop.line_delay(steps, [(0, 0), (1, 1), (5, 2), (7, 63)]) - (250 + 322 + 606 + 866)) < 1e-9


# recovery and lock figures

def test_recovery_known_trace():
    # error falls 4 ps a cycle from -100 ps to the lock point of +10 ps, then dithers by 2 ps
    times = 20e-9 + PERIOD * np.arange(300)
    cycles = np.arange(300)
    errors = np.where(cycles < 28, -100 + 4.0 * cycles, 10 + 2 * (-1) ** cycles) * 1e-12
    hold = 64
    # inside 8 ps of the lock point from an error of +3 ps on: cycle 26 (4 * 26 = 104)
    found = loop.recovery_time(times, errors, 10e-12, 8e-12, hold, 20e-9)
    assert abs(found - 26 * PERIOD) < 1e-15
    # against a lock point of zero the same trace never comes within 8 ps
    assert loop.recovery_time(times, errors, 0.0, 8e-12, hold, 20e-9) is None
    # from the other side, and a brief visit that does not hold is passed over
    mirrored = 20e-12 - errors
    found = loop.recovery_time(times, mirrored, 10e-12, 8e-12, hold, 20e-9)
    assert abs(found - 26 * PERIOD) < 1e-15
    visited = errors.copy()
    visited[5:9] = 10e-12
    assert abs(loop.recovery_time(times, visited, 10e-12, 8e-12, hold, 20e-9) - 26 * PERIOD) < 1e-15
    # a run that ends before the band has held 64 cycles has not recovered
    assert loop.recovery_time(times[:80], errors[:80], 10e-12, 8e-12, hold, 20e-9) is None
    expect_error(loop.recovery_time, times[::-1], errors, 10e-12, 8e-12, hold, 20e-9)
    expect_error(loop.recovery_time, [], [], 10e-12, 8e-12, hold, 20e-9)
    expect_error(loop.recovery_time, times, errors[:-1], 10e-12, 8e-12, hold, 20e-9)


def test_settled_correction():
    steps = table()
    steps[2, 21] += 1.5
    rows = [(100.0 + 16 * k, 1, 0, 9, codes) for k, codes in enumerate([
        [(2, 20)] * 4, [(2, 24)] * 4, [(2, 24)] * 4, [(2, 20), (2, 21), (2, 20), (2, 20)], [(2, 20)] * 4])]
    # after 110 ns: 24 -> 24 (no move), 24 -> 20/21 (28.5 ps), 20/21 -> 20 (3.5 ps)
    assert abs(loop.settled_correction(steps, rows, 110.0) - 28.5) < 1e-9
    assert abs(loop.settled_correction(steps, rows, 140.0) - 3.5) < 1e-9
    expect_error(loop.settled_correction, steps, rows, 170.0)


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
    time_s = np.arange(0, 1000e-9, 2e-12)
    ck0_edges = 20.1e-9 + PERIOD * np.arange(490)
    tap_edges = ck0_edges[:-1] + PERIOD + error_ps * 1e-12
    locked = np.where(time_s > lock_at_ns * 1e-9, 1.8, 0.0)
    if not end_high:
        locked[time_s > 900e-9] = 0.0
    return time_s, square(time_s, ck0_edges), square(time_s, tap_edges), locked


def test_lock_figures_both_signs():
    for error in (7.0, -7.0, 23.0):
        time_s, ck0, tap, locked = synthetic(error)
        times, errors = loop.tap_errors(time_s, ck0, tap, 20e-9, PERIOD)
        assert abs(np.mean(errors) - error * 1e-12) < 0.2e-12
        found, mean = loop.lock_figures(time_s, locked, times, errors)
        assert found == 1 and abs(mean - error * 1e-12) < 0.2e-12
    time_s, ck0, tap, locked = synthetic(5.0, end_high=False)
    times, errors = loop.tap_errors(time_s, ck0, tap, 20e-9, PERIOD)
    assert loop.lock_figures(time_s, locked, times, errors) == (0, None)


def test_lock_figures_missing_edges_fail():
    time_s, ck0, tap, locked = synthetic(5.0)
    expect_error(loop.tap_errors, time_s, ck0, np.zeros_like(tap), 20e-9, PERIOD)
    times, errors = loop.tap_errors(time_s, ck0, tap, 20e-9, PERIOD)
    late = np.where(time_s > 995e-9, 1.8, 0.0)
    expect_error(loop.lock_figures, time_s, late, times, errors)


def test_update_lines():
    log = ("update t_ns=36.100 decision=1 locked=0 offset=9 codes=2.42 2.43 2.42 2.43\n"
           "update t_ns=52.100 decision=0 locked=1 offset=9 codes=2.46 2.47 2.46 11.0\n")
    rows = loop.updates(log)
    assert len(rows) == 2 and rows[1][2] == 1 and rows[1][3] == 9 and rows[1][4][3] == (11, 0)
    expect_error(loop.updates, "no updates here")


# behavioural blocks, in Icarus

SOURCE = Path(__file__).resolve().parent.parent / "cosim" / "loop_behavioural.sv"

SEGMENT_BENCH = """`timescale 1ps/1fs
module tb;
  logic in = 0, win = 0, rst_n = 1;
  logic [6:0] therm = 7'b0000111;
  logic [5:0] fine = 6'd5;
  logic out;
  yqs_behavioural_segment #(.START_CODE(16'h0502)) dut (
    .in(in), .win(win), .rst_n(rst_n), .therm(therm), .fine(fine), .out(out));
  always @(in) $display("in %0d %0.3f", in, $realtime);
  always @(out) $display("out %0d %0.3f", out, $realtime);
  initial begin
    #1000 in = 1; #1000 in = 0; win = 1; #1000 in = 1; #1000 in = 0; win = 0;
    #1000 in = 1; #1000 in = 0; #2000 $finish;
  end
endmodule
"""

# a stand-in for the logic that raises cal_en at 20 ns and holds every code at 0
LOAD_BENCH = """`timescale 1ps/1fs
module yqs_cosim (
  input  logic [4:0]  in_bits,
  output logic [13:0] coarse_01,
  output logic [13:0] coarse_23,
  output logic [23:0] fine_all,
  output logic [4:0]  offset_code,
  output logic [3:0]  status
);
  logic cal_en = 1'b0;
  initial #20000 cal_en = 1'b1;
  assign coarse_01 = '0;
  assign coarse_23 = '0;
  assign fine_all = '0;
  assign offset_code = '0;
  assign status = {cal_en, 3'b011};
endmodule

module tb;
  logic ref_clk = 0;
  logic [10:0] out_bits;
  yqs_loop_behavioural dut (.in_bits({ref_clk, 1'b1, 1'b1}), .out_bits(out_bits));
  always #1000 ref_clk = ~ref_clk;
  always @(posedge dut.ckpd) $display("ckpd 1 %0.3f", $realtime);
  always @(posedge dut.ckdet) $display("ckdet 1 %0.3f", $realtime);
  initial #30000 $finish;
endmodule
"""


def icarus(bench, defines):
    """Events (name, level, time ps) that a small bench prints around loop_behavioural.sv."""
    import subprocess
    with tempfile.TemporaryDirectory() as folder:
        folder = Path(folder)
        # rising delays 300 ps + 40 ps a coarse step + 1 ps a fine count, falling ones 45 ps more
        for name, base in (("rise.hex", 300.0), ("fall.hex", 345.0)):
            delays = base + 40.0 * np.arange(8)[:, None] + np.arange(64)[None, :]
            (folder / name).write_text(loop.hex_fs(delays))
        (folder / "offset.hex").write_text(loop.hex_fs([0.0] * 32))
        (folder / "tb.sv").write_text(bench)
        flags = ['-DYQS_SEGMENT_TABLE="rise.hex"', '-DYQS_SEGMENT_FALL_TABLE="fall.hex"',
                 '-DYQS_OFFSET_TABLE="offset.hex"'] + [f"-DYQS_CODE{s}=0" for s in range(4)] + defines
        subprocess.run(["iverilog", "-g2012", "-s", "tb", "-o", "tb.vvp", *flags, "tb.sv", str(SOURCE)],
                       cwd=folder, check=True, capture_output=True)
        run = subprocess.run(["vvp", "-n", "tb.vvp"], cwd=folder, check=True, capture_output=True, text=True)
    events = []
    for line in run.stdout.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] in ("in", "out", "ckpd", "ckdet"):
            events.append((words[0], int(words[1]), float(words[2])))
    return events


def test_behavioural_segment_edges():
    # coarse 2, fine 5 until the window loads coarse 3: the rising edge takes the rising table,
    # the falling edge the falling one, each at the code in use
    events = icarus(SEGMENT_BENCH, [])
    inputs = [(level, moment) for name, level, moment in events if name == "in" and moment > 0]
    outputs = [(level, moment) for name, level, moment in events if name == "out" and moment > 0]
    assert len(inputs) == 6 and len(outputs) == 6, events
    delays = [(level, round(after - before, 3)) for (level, before), (_, after) in zip(inputs, outputs)]
    assert delays == [(1, 385.0), (0, 430.0), (1, 385.0), (0, 470.0), (1, 425.0), (0, 470.0)], delays


def test_calibration_load_delays_the_detector_clock_only():
    # cal_en rises at 20 ns and reaches the load 2 ns later: the detectors' clock runs
    # 130.5 ps behind the divider's from the next reference edge on
    events = icarus(LOAD_BENCH, ["-DYQS_CAL_LOAD_PS=130.5", "-DYQS_LOGIC_DELAY_PS=2000.0"])
    divider = [moment for name, _, moment in events if name == "ckpd"]
    detector = [moment for name, _, moment in events if name == "ckdet"]
    assert len(divider) == len(detector) >= 14
    lags = [round(after - before, 3) for before, after in zip(divider, detector)]
    assert all(lag == 0 for lag, edge in zip(lags, divider) if edge < 22000), lags
    assert all(lag == 130.5 for lag, edge in zip(lags, divider) if edge > 22200), lags
    assert divider[1] - divider[0] == 2000.0 and divider[-1] - divider[-2] == 2000.0


# raw files

def test_raw_round_trip_and_garbled():
    time_s, ck0, tap, _ = synthetic(3.0)
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "loop.raw"
        plumbing.write_raw(path, {"time": time_s, "v(ck0)": ck0, "v(tap360)": tap})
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


def test_main_fails_on_missing_input():
    with tempfile.TemporaryDirectory() as folder:
        assert loop.main(["/nonexistent/input.txt", "--preset", "/nonexistent/preset.txt",
                          "--folder", folder]) != 0
        path = Path(folder) / "input.txt"
        path.write_text(input_text())
        assert loop.main([str(path), "--preset", "/nonexistent/preset.txt", "--folder", folder]) != 0


if __name__ == "__main__":
    from testrun import run_tests
    sys.exit(run_tests(globals()))
