#!/usr/bin/env python3
"""Settling run: behavioural line, divider and detectors fitted to a corner, around the logic."""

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
import edges  # noqa: E402
import plumbing  # noqa: E402
import segtable  # noqa: E402
import yqsbench  # noqa: E402

ROOT = yqsbench.ROOT
MODEL = ROOT / "model" / "build" / "yqs_model"
COARSE_CODES = segtable.COARSE_TOP + 1
FINE_CODES = 64
OFFSET_CODES = 32
VDD = 1.8
THRESHOLD = VDD / 2
UPDATE_CYCLES = 8
# recovery must hold this many updates
RECOVERY_HOLD_UPDATES = 8
# the reference stays still this long while the wrapper writes the preset
START_NS = 20.0

# model input file: key, then how many numbers follow on its line or lines
SCALARS = ["vdd", "temp", "flip_main_ps", "flip_zero_ps", "ck0_skew_ps", "window_delay_ps", "logic_delay_ps",
           "cal_load_ps"]
POSITIVE = ["window_delay_ps", "logic_delay_ps", "cal_load_ps"]
TABLES = ["segment_ps", "segment_fall_ps"]
PRESET_NAMES = ["CONTROL", "REF_PS", "R", "FINE_STEP", "K", "OFFSET", "CODE0", "CODE1", "CODE2", "CODE3"]
PRESET_OPTIONAL = ["LOWEST"]


def _numbers(words, path, key):
    try:
        values = [float(w) for w in words]
    except ValueError as error:
        raise yqsbench.BenchError(f"{path}: garbled value under {key}") from error
    if not np.all(np.isfinite(values)):
        raise yqsbench.BenchError(f"{path}: a value under {key} is not finite")
    return values


def read_model_input(path):
    """The corner's model input file as a dict; a missing key, a short or garbled table or a
    delay that is not positive is an error."""
    path = Path(path)
    if not path.exists():
        raise yqsbench.BenchError(f"no model input file {path}")
    lines = []
    for text in path.read_text().splitlines():
        words = text.split("#", 1)[0].split()
        if words:
            lines.append(words)

    found = {}
    index = 0
    while index < len(lines):
        key, rest = lines[index][0], lines[index][1:]
        index += 1
        if key in found:
            raise yqsbench.BenchError(f"{path}: {key} given twice")
        if key == "corner":
            if len(rest) != 1:
                raise yqsbench.BenchError(f"{path}: garbled corner line")
            found["corner"] = rest[0]
        elif key in SCALARS:
            if len(rest) != 1:
                raise yqsbench.BenchError(f"{path}: {key} takes one value")
            found[key] = _numbers(rest, path, key)[0]
        elif key in TABLES:
            shape = f"{COARSE_CODES} {FINE_CODES}"
            if " ".join(rest) != shape:
                raise yqsbench.BenchError(f"{path}: {key} must be {shape}, not {' '.join(rest)}")
            rows = lines[index:index + COARSE_CODES]
            index += COARSE_CODES
            if len(rows) != COARSE_CODES or any(len(row) != FINE_CODES for row in rows):
                raise yqsbench.BenchError(f"{path}: {key} short of {COARSE_CODES} rows of {FINE_CODES}")
            found[key] = np.array([_numbers(row, path, key) for row in rows])
        elif key == "offset_dac_ps":
            if rest != [str(OFFSET_CODES)]:
                raise yqsbench.BenchError(f"{path}: offset_dac_ps must be 32, not {' '.join(rest)}")
            if index >= len(lines) or len(lines[index]) != OFFSET_CODES:
                raise yqsbench.BenchError(f"{path}: offset table is not one line of 32")
            found["offset_dac_ps"] = np.array(_numbers(lines[index], path, key))
            index += 1
        else:
            raise yqsbench.BenchError(f"{path}: unknown key {key}")

    missing = [k for k in ["corner", "offset_dac_ps"] + TABLES + SCALARS if k not in found]
    if missing:
        raise yqsbench.BenchError(f"{path}: missing {', '.join(missing)}")
    for key in TABLES:
        if np.any(found[key] <= 0):
            raise yqsbench.BenchError(f"{path}: a delay under {key} is not positive")
    if found["offset_dac_ps"][0] != 0 or np.any(found["offset_dac_ps"] < 0):
        raise yqsbench.BenchError(f"{path}: the offset table must start at 0 and never go negative")
    for key in POSITIVE:
        if not found[key] > 0:
            raise yqsbench.BenchError(f"{path}: {key} is not positive")
    return found


PRESET_LINE = re.compile(r"^\s*preset\s+([A-Z_0-9]+)\s*=\s*(\S+)\s*$")


def parse_preset(text):
    """Register values from the model's --preset lines; every register but LOWEST is required."""
    registers = {}
    for line in text.splitlines():
        match = PRESET_LINE.match(line)
        if not match:
            continue
        name, value = match.groups()
        if name not in PRESET_NAMES + PRESET_OPTIONAL:
            raise yqsbench.BenchError(f"unknown preset register {name}")
        if not re.fullmatch(r"\d+", value) or int(value) > 0xFFFF:
            raise yqsbench.BenchError(f"garbled preset line: {line.strip()!r}")
        registers[name] = int(value)
    missing = [n for n in PRESET_NAMES if n not in registers]
    if missing:
        raise yqsbench.BenchError(f"the model's preset lacks {', '.join(missing)}")
    return registers


def run_model(blocks_file, mode, period_ps, offset_ps, folder):
    """Output of yqs_model in --preset or --recover mode; a failed run is an error."""
    if not MODEL.exists():
        raise yqsbench.BenchError(f"no model program at {MODEL}")
    command = [str(MODEL), str(blocks_file), f"--{mode}", "--period-ps", f"{period_ps:g}",
               "--offset-ps", f"{offset_ps:g}"]
    result = subprocess.run(command, capture_output=True, text=True, timeout=1800)
    name = f"model_{mode}_{offset_ps:+g}".replace("+", "p").replace("-", "m")
    (Path(folder) / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise yqsbench.BenchError(f"yqs_model --{mode} exited {result.returncode}: {result.stderr[-500:]}")
    return result.stdout


def preset_codes(registers):
    """(coarse, fine) of each segment from CODE0..3."""
    codes = []
    for segment in range(4):
        value = registers[f"CODE{segment}"]
        coarse, fine = value & 0xF, (value >> 8) & 0x3F
        if coarse >= COARSE_CODES:
            raise yqsbench.BenchError(f"CODE{segment} has coarse code {coarse}")
        codes.append((coarse, fine))
    return codes


def line_delay(table, codes):
    return float(sum(table[c][f] for c, f in codes))


def mean_fine_step(table, codes):
    """Mean fine step in ps of the coarse codes in use: each row's fine range over 63, averaged."""
    return float(np.mean([(table[c][-1] - table[c][0]) / (FINE_CODES - 1) for c, _ in codes]))


def hex_fs(values):
    """Delays in ps as fs, one hex value a line."""
    return "".join(f"{int(round(v * 1000)):x}\n" for v in np.ravel(values))


def tap_errors(time_s, ck0, tap, start_s, period_s):
    """Times and errors of the 360 deg tap against the nearest 0 deg edge after start_s."""
    reference = edges.crossings(time_s, ck0, THRESHOLD)
    reference = reference[reference > start_s]
    return edges.phase_errors(reference, edges.crossings(time_s, tap, THRESHOLD), period_s)


def recovery_time(times, errors, lock_error, bound, hold, start_s):
    """Time from start_s to the first of hold successive tap edges whose |error - lock_error| is
    under bound; None if no such run of edges."""
    times = np.asarray(times, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if times.size == 0 or times.shape != errors.shape:
        raise yqsbench.BenchError("no tap errors, or times and errors of different lengths")
    if np.any(np.diff(times) <= 0):
        raise yqsbench.BenchError("tap error times not increasing")
    inside = 0
    for index in range(times.size):
        inside = inside + 1 if abs(errors[index] - lock_error) < bound else 0
        if inside == hold:
            return float(times[index + 1 - hold] - start_s)
    return None


def settled_correction(table, rows, since_ns):
    """Largest change of the line delay between successive updates after since_ns, in ps."""
    steps = [abs(line_delay(table, after[4]) - line_delay(table, before[4]))
             for before, after in zip(rows, rows[1:]) if before[0] > since_ns and after[4] != before[4]]
    if not steps:
        raise yqsbench.BenchError(f"no update moved the codes after {since_ns:.0f} ns")
    return max(steps)


def lock_figures(time_s, locked, times, errors):
    """locked (the flag rose and is high at the end) and the mean tap error after its last rise."""
    rises = edges.crossings(time_s, locked, THRESHOLD)
    is_locked = bool(np.asarray(locked)[-1] > THRESHOLD and rises.size > 0)
    if not is_locked:
        return 0, None
    chosen = np.asarray(errors)[np.asarray(times) > rises[-1]]
    if chosen.size < 16:
        raise yqsbench.BenchError(f"only {chosen.size} tap edges after the lock flag rose")
    return 1, float(np.mean(chosen))


UPDATE = re.compile(r"update t_ns=([0-9.]+) decision=(\d) locked=(\d) offset=(\d+) codes=((?:\d+\.\d+ ?){4})")


def updates(log):
    """(time ns, decision, locked, offset, codes) for each logic update in a run log."""
    rows = []
    for match in UPDATE.finditer(log):
        codes = [tuple(int(v) for v in code.split(".")) for code in match.group(5).split()]
        rows.append((float(match.group(1)), int(match.group(2)), int(match.group(3)), int(match.group(4)), codes))
    if not rows:
        raise yqsbench.BenchError("the run log has no update lines")
    return rows


def save_traces(folder, times, errors, rows):
    """phase_error.csv (tap edge time, error) and updates.csv (time, decision, locked, offset, codes)."""
    np.savetxt(Path(folder) / "phase_error.csv", np.column_stack([times, errors]),
               delimiter=",", header="time_s,error_s", comments="")
    lines = ["time_ns,decision,locked,offset," + ",".join(f"coarse{s},fine{s}" for s in range(4))]
    for t, decision, locked, offset, codes in rows:
        lines.append(f"{t},{decision},{locked},{offset}," + ",".join(f"{c},{f}" for c, f in codes))
    (Path(folder) / "updates.csv").write_text("\n".join(lines) + "\n")


def compile_logic(folder, registers, blocks):
    sources = [ROOT / "benches/cosim/yqs_cosim.sv", ROOT / "benches/cosim/loop_behavioural.sv"]
    sources += sorted((ROOT / "rtl").glob("*.sv"))
    defines = [f"-DYQS_{name}=16'd{value}" for name, value in registers.items()]
    for key in ("flip_main_ps", "flip_zero_ps", "ck0_skew_ps", "window_delay_ps", "logic_delay_ps", "cal_load_ps"):
        defines.append(f"-DYQS_{key.upper()}={blocks[key]:.4f}")
    command = ["iverilog", "-g2012", "-s", "yqs_loop_behavioural", "-o", "loop_behavioural.vvp"]
    result = subprocess.run(command + defines + [str(s) for s in sources], cwd=folder,
                            capture_output=True, text=True)
    (Path(folder) / "iverilog.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise yqsbench.BenchError("iverilog failed:\n" + result.stderr[-2000:])


def run(blocks, registers, period_ps, updates_count, folder, tmax_ps=2.0):
    """The settling run from the preset registers; its figures, wall time and time points."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    table = blocks["segment_ps"]
    codes = preset_codes(registers)
    (folder / "segment_table.hex").write_text(hex_fs(table))
    (folder / "segment_fall_table.hex").write_text(hex_fs(blocks["segment_fall_ps"]))
    (folder / "offset_table.hex").write_text(hex_fs(blocks["offset_dac_ps"]))
    compile_logic(folder, registers, blocks)

    stop_ns = START_NS + updates_count * UPDATE_CYCLES * period_ps / 1000
    (folder / "loop_params.spice").write_text(
        f".param tref={period_ps}p tedge=40p tstart={START_NS}n tstop={stop_ns}n tmax={tmax_ps}p\n")
    shutil.copy(ROOT / "benches/loop_behavioural.sp", folder / "loop_behavioural.sp")
    raw = folder / "loop_behavioural.raw"
    raw.unlink(missing_ok=True)

    began = time.monotonic()
    log, reversals = plumbing.run_cosim(folder / "loop_behavioural.sp", folder)
    wall = time.monotonic() - began
    waves = plumbing.read_raw(raw)
    raw.unlink()
    for name in ("time", "v(ref)", "v(ck0)", "v(tap360)", "v(locked)", "v(preset_ok)"):
        if name not in waves:
            raise yqsbench.BenchError(f"raw file lacks {name}")
    if waves["v(preset_ok)"][-1] < THRESHOLD:
        raise yqsbench.BenchError("the logic's preset did not complete")

    period_s = period_ps * 1e-12
    first_edge = edges.crossings(waves["time"], waves["v(ref)"], THRESHOLD)
    first_edge = first_edge[first_edge > START_NS * 1e-9 - period_s / 4]
    if first_edge.size < 1:
        raise yqsbench.BenchError("the reference never started")
    start_s = float(first_edge[0])
    times, errors = tap_errors(waves["time"], waves["v(ck0)"], waves["v(tap360)"], start_s, period_s)
    rows = updates(log)
    save_traces(folder, times, errors, rows)

    # The loop dithers about the main detector's flip point, which the 360 deg tap meets
    # ck0_skew + offset later than ck0 and one period on. As in the model, the recovery band is
    # the largest correction once settled (here, after the lock flag's last rise), centred on the
    # settled mean error, and recovery needs 64 successive tap edges (eight updates) inside it.
    # Centring on the flip point instead failed at ff, where the limit cycle sat at -0.4 and
    # -7.3 ps with a 6.8 ps band: the behavioural detector reads a few tenths of a ps late.
    offset_ps = blocks["offset_dac_ps"][registers["OFFSET"]]
    lock_error_ps = blocks["flip_main_ps"] - blocks["ck0_skew_ps"] - offset_ps
    locked, static_error = lock_figures(waves["time"], waves["v(locked)"], times, errors)
    recovery = band_ps = None
    if locked:
        rises = edges.crossings(waves["time"], waves["v(locked)"], THRESHOLD)
        band_ps = settled_correction(table, rows, rises[-1] * 1e9)
        recovery = recovery_time(times, errors, static_error, band_ps * 1e-12,
                                 RECOVERY_HOLD_UPDATES * UPDATE_CYCLES, start_s)
    points, _ = rusage(log)
    return dict(locked=locked, static_phase_error_ps=None if static_error is None else static_error * 1e12,
                recovery_ns=None if recovery is None else recovery * 1e9, lock_error_ps=lock_error_ps,
                band_ps=band_ps, codes=codes, final_codes=rows[-1][4], offset=registers["OFFSET"],
                updates=len(rows), wall_s=wall, points=points, stop_ns=stop_ns,
                shim_reversals=len(reversals))


def rusage(log):
    """Transient time points and analysis seconds reported by ngspice."""
    points = re.search(r"[Tt]ransient (?:time ?points|timepoints)\s*=\s*(\d+)", log)
    seconds = re.search(r"[Tt]otal analysis time \(seconds\)\s*=\s*([0-9.]+)", log)
    return (int(points.group(1)) if points else None, float(seconds.group(1)) if seconds else None)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("input", nargs="?", default=str(ROOT / "tests/cases/model_tt.txt"),
                        help="model input file of the corner")
    parser.add_argument("--preset", help="the model's --preset output (default: run the model)")
    parser.add_argument("--period-ps", type=float, default=2000.0)
    parser.add_argument("--offset-ps", type=float, default=-100.0)
    parser.add_argument("--updates", type=int, default=160)
    parser.add_argument("--tmax-ps", type=float, default=2.0)
    parser.add_argument("--folder")
    args = parser.parse_args(argv)

    folder = Path(args.folder).resolve() if args.folder else yqsbench.workdir("loop_behavioural")
    folder.mkdir(parents=True, exist_ok=True)
    try:
        blocks = read_model_input(args.input)
        if args.preset:
            text = Path(args.preset).read_text()
        else:
            text = run_model(args.input, "preset", args.period_ps, args.offset_ps, folder)
        registers = parse_preset(text)
        found = run(blocks, registers, args.period_ps, args.updates, folder, args.tmax_ps)
    except (yqsbench.BenchError, edges.EdgeError, OSError, subprocess.SubprocessError) as error:
        print(f"loop_behavioural: {error}", file=sys.stderr)
        return 1

    print(f"preset codes {found['codes']}, offset {found['offset']}, {found['updates']} updates, "
          f"{found['points']} points in {found['wall_s']:.0f} s", file=sys.stderr)
    yqsbench.emit("locked", found["locked"])
    if found["static_phase_error_ps"] is not None:
        yqsbench.emit("static_phase_error_ps", found["static_phase_error_ps"])
    if found["recovery_ns"] is not None:
        yqsbench.emit("recovery_ns", found["recovery_ns"])
    return 0 if found["locked"] and found["recovery_ns"] is not None else 1


if __name__ == "__main__":
    sys.exit(main())
