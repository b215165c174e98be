#!/usr/bin/env python3
"""Closed loop on behavioural line, divider and detector around the logic, in ngspice."""

import argparse
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent / "cosim"))
import yqsbench  # noqa: E402
import plumbing  # noqa: E402

ROOT = yqsbench.ROOT
COARSE_CODES = 12
FINE_CODES = 64
THRESHOLD = 0.9

# segment delay model per corner: lowest code, coarse step, fine step (ps)
LINEAR = {
    "tt": (250.0, 70.0, 2.0),
    "ss": (330.0, 95.0, 2.6),
    "ff": (200.0, 55.0, 1.6),
}


def linear_table(d0, step, lsb):
    coarse = np.arange(COARSE_CODES)[:, None]
    fine = np.arange(FINE_CODES)[None, :]
    return d0 + coarse * step + fine * lsb


def read_table(path):
    """Segment delay in ps, 12 rows (coarse) of 64 values (fine); '#' starts a comment."""
    rows = []
    for line in Path(path).read_text().splitlines():
        line = line.split("#", 1)[0].strip()
        if line:
            try:
                rows.append([float(v) for v in line.split()])
            except ValueError as error:
                raise yqsbench.BenchError(f"{path}: garbled row {line[:40]!r}") from error
    return check_table(np.array(rows, dtype=float) if rows else np.zeros((0, 0)))


def check_table(table):
    table = np.asarray(table, dtype=float)
    if table.shape != (COARSE_CODES, FINE_CODES):
        raise yqsbench.BenchError(f"line table is {table.shape}, expected (12, 64)")
    if not np.all(np.isfinite(table)) or np.any(table <= 0):
        raise yqsbench.BenchError("line table has a value that is not a positive number")
    return table


def line_steps(table):
    """Mean fine LSB and mean coarse step of a segment, in ps."""
    lsb = float(np.mean(table[:, -1] - table[:, 0]) / (FINE_CODES - 1))
    step = float(np.mean(table[1:, :] - table[:-1, :]))
    if lsb <= 0 or step <= 0:
        raise yqsbench.BenchError(f"line table not increasing (lsb {lsb:.3g} ps, step {step:.3g} ps)")
    return lsb, step


def preset_codes(table, target_ps):
    """(coarse, fine) per segment giving a total delay near target_ps.

    Each segment takes the rest of the target over the segments left, and among
    the coarse codes that reach it picks the one whose fine code sits nearest
    mid-range, to leave tracking room both ways.
    """
    table = check_table(table)
    codes = []
    remaining = float(target_ps)
    for segment in range(4):
        goal = remaining / (4 - segment)
        best = None
        for coarse in range(COARSE_CODES):
            fine = int(np.argmin(np.abs(table[coarse] - goal)))
            miss = abs(table[coarse, fine] - goal)
            score = (miss > table[coarse, -1] - table[coarse, -2], abs(fine - FINE_CODES // 2))
            if best is None or score < best[0]:
                best = (score, coarse, fine)
        _, coarse, fine = best
        codes.append((coarse, fine))
        remaining -= table[coarse, fine]
    return codes


def preset_registers(table, period_ps, offset_ps):
    """Register values of the preset write: codes offset_ps off lock, r, fine step and k."""
    table = check_table(table)
    lsb, step = line_steps(table)
    codes = preset_codes(table, period_ps + offset_ps)
    ratio = int(round(4 * step / lsb))
    if not 1 <= ratio <= 255:
        raise yqsbench.BenchError(f"fine codes per coarse step {step / lsb:.3g} out of the register's range")
    registers = {
        # enable, lock window 8, loss run 16
        "CONTROL": 1 | (1 << 2) | (3 << 6),
        "REF_PS": int(round(period_ps)),
        "R": ratio,
        "FINE_STEP": int(round(lsb * 256)),
        "K": int(min(15, max(1, round(8.0 / lsb)))),
    }
    for segment, (coarse, fine) in enumerate(codes):
        registers[f"CODE{segment}"] = (fine << 8) | coarse
    return registers, codes


def table_hex(table):
    """The line table in fs, one hex value a line, index coarse * 64 + fine."""
    return "".join(f"{int(round(v * 1000)):x}\n" for v in check_table(table).ravel())


def loop_figures(time_s, reference, tap, locked, start_s, period_s):
    """locked, static_phase_error_ps and lock_time_ns from the deck's waveforms.

    Each rising crossing of the 360 deg tap is set against the nearest rising
    reference crossing, which is the edge the detector compares it with.
    """
    time_s = np.asarray(time_s, dtype=float)
    ref_edges = plumbing.crossings(time_s, reference, THRESHOLD)
    tap_edges = plumbing.crossings(time_s, tap, THRESHOLD)
    ref_edges = ref_edges[ref_edges > start_s]
    if len(ref_edges) < 32 or len(tap_edges) < 32:
        raise yqsbench.BenchError(f"too few edges: {len(ref_edges)} reference, {len(tap_edges)} tap")
    if not np.all(np.abs(np.diff(ref_edges) - period_s) < 0.05 * period_s):
        raise yqsbench.BenchError("reference edges not periodic")

    rises = plumbing.crossings(time_s, locked, THRESHOLD)
    end = time_s[-1]
    is_locked = bool(locked[-1] > THRESHOLD and len(rises) > 0)
    if is_locked:
        window_start = rises[-1]
        lock_time_ns = float((rises[-1] - ref_edges[0]) * 1e9)
    else:
        window_start = end - 0.25 * (end - ref_edges[0])
        lock_time_ns = None

    chosen = tap_edges[(tap_edges > window_start) & (tap_edges < ref_edges[-1])]
    if len(chosen) < 16:
        raise yqsbench.BenchError(f"only {len(chosen)} tap edges in the locked part of the run")
    index = np.clip(np.searchsorted(ref_edges, chosen), 1, len(ref_edges) - 1)
    nearest = ref_edges[index]
    before = ref_edges[index - 1]
    nearest = np.where(np.abs(chosen - before) < np.abs(chosen - nearest), before, nearest)
    error_ps = float(np.mean(chosen - nearest) * 1e12)
    return {"locked": int(is_locked), "static_phase_error_ps": error_ps, "lock_time_ns": lock_time_ns,
            "edges": len(chosen)}


UPDATE = re.compile(r"update t_ns=([0-9.]+) decision=(\d) locked=(\d) codes=((?:\d+\.\d+ ?){4})")


def updates(log):
    """(time ns, decision, locked, line code in fine LSBs) for each logic update in a run log."""
    rows = []
    for match in UPDATE.finditer(log):
        codes = [tuple(int(v) for v in code.split(".")) for code in match.group(4).split()]
        rows.append((float(match.group(1)), int(match.group(2)), int(match.group(3)), codes))
    if not rows:
        raise yqsbench.BenchError("the run log has no update lines")
    return rows


def save_traces(folder, waves, log, period_s, start_s):
    """phase_error.csv (tap edge time, error) and updates.csv (time, decision, locked, codes)."""
    ref_edges = plumbing.crossings(waves["time"], waves["v(ref)"], THRESHOLD)
    tap_edges = plumbing.crossings(waves["time"], waves["v(tap360)"], THRESHOLD)
    ref_edges = ref_edges[ref_edges > start_s]
    index = np.clip(np.searchsorted(ref_edges, tap_edges), 1, len(ref_edges) - 1)
    nearest = np.where(np.abs(tap_edges - ref_edges[index - 1]) < np.abs(tap_edges - ref_edges[index]),
                       ref_edges[index - 1], ref_edges[index])
    keep = np.abs(tap_edges - nearest) < period_s / 2
    np.savetxt(Path(folder) / "phase_error.csv", np.column_stack([tap_edges[keep], tap_edges[keep] - nearest[keep]]),
               delimiter=",", header="time_s,error_s", comments="")
    lines = ["time_ns,decision,locked," + ",".join(f"coarse{s},fine{s}" for s in range(4))]
    for t, decision, locked, codes in updates(log):
        lines.append(f"{t},{decision},{locked}," + ",".join(f"{c},{f}" for c, f in codes))
    (Path(folder) / "updates.csv").write_text("\n".join(lines) + "\n")


def compile_logic(folder, registers, aperture_ps=0.0):
    sources = [ROOT / "benches/cosim/yqs_cosim.sv", ROOT / "benches/cosim/loop_behavioural.sv"]
    sources += sorted((ROOT / "rtl").glob("*.sv"))
    defines = [f"-DYQS_{name}=16'd{value}" for name, value in registers.items()]
    defines.append(f"-DYQS_APERTURE_PS={aperture_ps:.3f}")
    command = ["iverilog", "-g2012", "-s", "yqs_loop_behavioural", "-o", "loop_behavioural.vvp"]
    result = subprocess.run(command + defines + [str(s) for s in sources], cwd=folder,
                            capture_output=True, text=True)
    (Path(folder) / "iverilog.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise yqsbench.BenchError("iverilog failed:\n" + result.stderr[-2000:])


def run(table, period_ps=2000.0, offset_ps=-100.0, updates=120, tmax_ps=2.0, folder=None, aperture_ps=0.0):
    """Run the loop in folder; returns the figures and the run's wall time."""
    folder = Path(folder) if folder else yqsbench.workdir("loop_behavioural")
    folder.mkdir(parents=True, exist_ok=True)
    registers, codes = preset_registers(table, period_ps + aperture_ps, offset_ps)
    registers["REF_PS"] = int(round(period_ps))

    (folder / "line_table.hex").write_text(table_hex(table))
    compile_logic(folder, registers, aperture_ps)
    start_ns = 20.0
    stop_ns = start_ns + updates * 8 * period_ps / 1000
    (folder / "loop_params.spice").write_text(
        f".param tref={period_ps}p tedge=40p tstart={start_ns}n tstop={stop_ns}n tmax={tmax_ps}p\n")
    shutil.copy(ROOT / "benches/loop_behavioural.sp", folder / "loop_behavioural.sp")
    raw = folder / "loop_behavioural.raw"
    if raw.exists():
        raw.unlink()

    began = time.monotonic()
    log, reversals = plumbing.run_cosim(folder / "loop_behavioural.sp", folder)
    wall = time.monotonic() - began

    waves = plumbing.read_raw(raw)
    raw.unlink()
    for name in ("time", "v(ref)", "v(tap360)", "v(locked)", "v(preset_ok)"):
        if name not in waves:
            raise yqsbench.BenchError(f"raw file lacks {name}")
    if waves["v(preset_ok)"][-1] < THRESHOLD:
        raise yqsbench.BenchError("the logic's preset did not complete")
    found = loop_figures(waves["time"], waves["v(ref)"], waves["v(tap360)"], waves["v(locked)"],
                         start_ns * 1e-9, period_ps * 1e-12)
    save_traces(folder, waves, log, period_ps * 1e-12, start_ns * 1e-9)
    found["updates"] = log.count("update t_ns=")
    found["runtime_s_per_us"] = wall / (stop_ns / 1000)
    found["shim_reversals"] = len(reversals)
    found["codes"] = codes
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", choices=sorted(LINEAR), default="tt", help="linear line model")
    parser.add_argument("--table", help="measured segment delays, 12 rows of 64 values in ps")
    parser.add_argument("--period-ps", type=float, default=2000.0)
    parser.add_argument("--offset-ps", type=float, default=-100.0, help="preset delay minus lock")
    parser.add_argument("--updates", type=int, default=120)
    parser.add_argument("--tmax-ps", type=float, default=2.0)
    args = parser.parse_args(argv)

    try:
        table = read_table(args.table) if args.table else linear_table(*LINEAR[args.corner])
        found = run(table, args.period_ps, args.offset_ps, args.updates, args.tmax_ps)
    except (yqsbench.BenchError, OSError, subprocess.SubprocessError) as error:
        print(f"loop_behavioural: {error}", file=sys.stderr)
        return 1

    print("preset codes " + " ".join(f"{c}.{f}" for c, f in found["codes"]), file=sys.stderr)
    print(f"{found['updates']} updates, {found['edges']} tap edges averaged, "
          f"{found['shim_reversals']} shim reversals under 1 ps", file=sys.stderr)
    yqsbench.emit("locked", found["locked"])
    yqsbench.emit("static_phase_error_ps", found["static_phase_error_ps"])
    yqsbench.emit("runtime_s_per_us", found["runtime_s_per_us"])
    if found["lock_time_ns"] is None:
        print("loop_behavioural: the lock flag was low at the end of the run", file=sys.stderr)
        return 1
    yqsbench.emit("lock_time_ns", found["lock_time_ns"])
    return 0


if __name__ == "__main__":
    sys.exit(main())
