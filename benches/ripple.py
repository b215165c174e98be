#!/usr/bin/env python3
"""Ripple on vddl at a corner: the line's response on transistors, the tracking loop's in the model."""

import argparse
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import line  # noqa: E402
import lockpoint  # noqa: E402
import segtable  # noqa: E402
import yqsbench  # noqa: E402
from yqsbench import BenchError  # noqa: E402

RIPPLE_HZ = 10e6
RIPPLE_PP_V = 0.020
# ngspice solves the operating point at the sine's value at time 0, so the sine starts 90 degrees
# ahead of the filter's lag at 10 MHz (its gain there is 0.34 to 0.39 over the corners, a lag of
# 67 to 70 degrees), where the filter's steady-state output equals its input: vline then starts on
# its steady-state path, within 0.4 mV.
RIPPLE_PHASE_DEG = -22.0
START_CYCLES = 3
# Two runs side by side, the sine in opposite phase, each half a ripple period long. Half their
# difference is the line's response to the sine alone: the mean delay and vline's settling from
# its start level, which the two runs share, drop out of it.
RUN_PERIODS = 0.5
RESIDUAL_LIMIT_S = 2e-12

# The deck's own charge from vline a reference period at the two ends of the codes, from the
# line bench's four-segment runs (1.70 pC at (0, 0), 4.24 pC at (7, 63)); a code between takes
# the straight line, which sets only the sink that keeps vline near the whole loop's level.
CHARGE_ENDS_C = (1.70e-12, 4.24e-12)


def deck_charge(codes):
    share = np.mean([(coarse + fine / 63) / (segtable.COARSE_TOP + 1) for coarse, fine in codes])
    return CHARGE_ENDS_C[0] + (CHARGE_ENDS_C[1] - CHARGE_ENDS_C[0]) * share


def ripple_deck(settings, folder, codes, stop_ns, phase_deg):
    """The line bench's four-segment deck with the sine on vddl and the reference source saved."""
    vdd = settings["vdd"]
    text = line.build_deck(settings, folder, codes, vdd, stop_ns, deck_charge(codes))
    supply = f"Vddl vddl 0 {vdd:.4f}"
    if text.count(supply) != 1:
        raise BenchError("the line deck has no single vddl source")
    ripple = (f"Vddl vddl 0 dc {vdd:.4f} sin({vdd:.4f} {RIPPLE_PP_V / 2:g} {RIPPLE_HZ:g} 0 0 "
              f"{phase_deg:g})")
    text = text.replace(supply, ripple)
    text, saves = re.subn(r"^(save|wrdata waves\.txt) (.*)$", r"\1 \2 v(src)", text, flags=re.M)
    if saves != 2:
        raise BenchError("the line deck's save and wrdata lines were not found")
    return text


def edge_delays(time_s, source, tap0, tap360, level, source_level, skip=START_CYCLES):
    """Launch times and the 360 deg tap's delay from the reference source and from the 0 deg tap,
    edge by edge after skip. The line starts from rest with every tap low, so the n-th rising edge
    of a tap belongs to the n-th of the source."""
    for name, volts in (("0 deg tap", tap0), ("360 deg tap", tap360)):
        if np.asarray(volts)[0] >= level:
            raise BenchError(f"the {name} starts high")
    sent = segtable.crossings(time_s, source, source_level)
    zero = segtable.crossings(time_s, tap0, level)
    full = segtable.crossings(time_s, tap360, level)
    count = min(len(sent), len(zero), len(full))
    if count <= skip + 2:
        raise BenchError(f"{count} edges through the line, more than {skip + 2} needed")
    sent, zero, full = sent[:count], zero[:count], full[:count]
    if np.any(full <= zero) or np.any(zero <= sent):
        raise BenchError("a tap edge leads the edge that launched it")
    return sent[skip:], full[skip:] - sent[skip:], full[skip:] - zero[skip:]


def opposite_fit(at, first, second, hz=RIPPLE_HZ):
    """The sine at hz in half the difference of two runs in opposite phase: its peak, the worst
    residual and the constant beside it, in s. The constant takes what the two runs' start states
    leave apart, which at ss is about 1.7 ps (their vline means 1.1 mV apart)."""
    half = (first - second) / 2
    basis = np.column_stack([np.sin(2 * np.pi * hz * at), np.cos(2 * np.pi * hz * at), np.ones_like(at)])
    fit, *_ = np.linalg.lstsq(basis, half, rcond=None)
    return float(np.hypot(fit[0], fit[1])), float(np.max(np.abs(half - basis @ fit))), float(fit[2])


def tap_movement(first, second, hz=RIPPLE_HZ, periods=RUN_PERIODS):
    """The sine's peak and pp, in ps, of the 360 deg tap against the reference source ("tap") and
    against the 0 deg tap ("line"), from edge_delays of two runs in opposite phase."""
    at, tap_a, line_a = first
    other, tap_b, line_b = second
    count = min(len(at), len(other))
    if count < 3 or np.max(np.abs(at[:count] - other[:count])) > 1e-12:
        raise BenchError("the two runs' reference edges differ")
    span = at[count - 1] - at[0]
    if span < periods / hz:
        raise BenchError(f"measured edges span {span * 1e9:.1f} ns, under {periods:g} ripple periods")
    found = dict(span_s=span, edges=count)
    for name, one, two in (("tap", tap_a, tap_b), ("line", line_a, line_b)):
        peak, error, offset = opposite_fit(at[:count], one[:count], two[:count], hz)
        if error > RESIDUAL_LIMIT_S:
            raise BenchError(f"the {name} delays leave {error * 1e12:.2f} ps off the fitted sine")
        found[f"{name}_peak_ps"] = peak * 1e12
        found[f"{name}_pp_ps"] = 2 * peak * 1e12
        found[f"{name}_residual_ps"] = error * 1e12
        found[f"{name}_offset_ps"] = offset * 1e12
        even = (one[:count] + two[:count]) / 2
        found[f"{name}_settling_ps"] = float(even[-1] - even[0]) * 1e12
    return found


def read_run(path, settings):
    time_s, (tap0, *_, tap360, vline, source) = segtable.read_waves(path, len(line.TAPS) + 2)
    level = float(np.mean(vline)) / 2
    delays = edge_delays(time_s, source, tap0, tap360, level, settings["vdd"] / 2)
    return delays, float(np.mean(vline)), float(np.ptp(vline[time_s > line.launch_s()])) * 1e3


def transistor_run(settings, folder, codes, phase_deg):
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    stop_ns = (line.LAUNCH_NS + (START_CYCLES + 1) * line.PERIOD_NS + RUN_PERIODS / RIPPLE_HZ * 1e9
               + sum(line.segment_bound(settings, c, f) for c, f in codes) + 0.3)
    deck = folder / "ripple.sp"
    deck.write_text(ripple_deck(settings, folder, codes, stop_ns, phase_deg))
    waves = folder / "waves.txt"
    waves.unlink(missing_ok=True)
    started = time.time()
    log = yqsbench.run_ngspice(deck, folder)
    delays, vline, vline_pp = read_run(waves, settings)
    found = dict(delays=delays, vline=vline, vline_pp_mv=vline_pp, wall_s=time.time() - started)
    found.update(segtable.run_cost(log))
    return found


def line_response(settings, folder, codes):
    """Both opposite-phase runs at once, and the movement they give."""
    phases = (RIPPLE_PHASE_DEG, RIPPLE_PHASE_DEG + 180.0)
    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = [pool.submit(transistor_run, settings, Path(folder) / f"phase{k}", codes, phase)
                for k, phase in enumerate(phases)]
        try:
            runs = [job.result() for job in jobs]
        except BaseException:
            pool.shutdown(cancel_futures=True)
            raise
    found = tap_movement(runs[0]["delays"], runs[1]["delays"])
    found.update(vline=[run["vline"] for run in runs], vline_pp_mv=[run["vline_pp_mv"] for run in runs],
                 analysis_s=[run["analysis_s"] for run in runs], points=[run["points"] for run in runs])
    return found


def loop_run(path, folder, peak_ps, period_ps=lockpoint.PERIOD_PS):
    """The model's tracking loop with the line's delay moved by a sine of peak_ps at 10 MHz."""
    command = [str(lockpoint.loop_behavioural.MODEL), str(path), "--ripple-ps", f"{peak_ps:.3f}",
               "--period-ps", f"{period_ps:g}"]
    result = subprocess.run(command, capture_output=True, text=True, timeout=1800)
    (Path(folder) / "model_ripple.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"yqs_model --ripple-ps exited {result.returncode}: {result.stderr[-400:]}")
    names = ["quiet_pp_ps", "ripple_pp_ps", "ripple_code_changes", "ripple_unlocked_clocks"]
    return yqsbench.figures(result.stdout, names), result.stdout


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", choices=sorted(yqsbench.CORNERS))
    parser.add_argument("--folder", help="run folder (default: signoff's, else build/bench/ripple)")
    args = parser.parse_args(argv)

    settings = yqsbench.corner(args.corner)
    yqsbench.priority = yqsbench.PRIORITY_LOOP
    folder = Path(args.folder).resolve() if args.folder else yqsbench.workdir(f"ripple_{settings['name']}")
    folder.mkdir(parents=True, exist_ok=True)
    started = time.time()

    path, values, runs = lockpoint.measure(settings, folder / "blocks")
    codes, _ = lockpoint.lock_codes(path, folder)
    print(f"table runs: {sum(run['analysis_s'] for run in runs):.0f} s analysis, vline {values['vline']:.4f} V; "
          f"model lock codes at 500 MHz {' '.join(f'{c}.{f}' for c, f in codes)} ({lockpoint.NOTE})")

    run = line_response(settings, folder / "line", codes)
    print(f"line on transistors, codes held, {RIPPLE_PP_V * 1e3:.0f} mV pp at {RIPPLE_HZ * 1e-6:.0f} MHz on vddl, "
          f"two runs in opposite phase: vline {run['vline'][0]:.4f} and {run['vline'][1]:.4f} V mean, "
          f"{run['vline_pp_mv'][0]:.2f} and {run['vline_pp_mv'][1]:.2f} mV pp; over {run['edges']} edges "
          f"({run['span_s'] * 1e9:.0f} ns) the 360 deg tap moves by a sine of {run['tap_peak_ps']:.2f} ps peak "
          f"({run['tap_pp_ps']:.2f} ps pp) against the reference source (worst residual "
          f"{run['tap_residual_ps']:.2f} ps, runs' offset {run['tap_offset_ps']:+.2f} ps, settling shared by both "
          f"runs {run['tap_settling_ps']:+.2f} ps), and "
          f"{run['line_peak_ps']:.2f} ps peak against the 0 deg tap; "
          f"{' and '.join(f'{s:.0f}' for s in run['analysis_s'])} s analysis")

    figures, text = loop_run(path, folder, run["tap_peak_ps"])
    for row in text.splitlines():
        if row.startswith(("quiet:", "ripple ")):
            print(f"model: {row}")
    if figures["ripple_unlocked_clocks"] > 0:
        raise BenchError(f"the lock flag fell for {figures['ripple_unlocked_clocks']:g} clocks under ripple")

    yqsbench.emit("open_loop_pp_ps", run["tap_pp_ps"])
    yqsbench.emit("tap_peak_ps", run["tap_peak_ps"])
    yqsbench.emit("quiet_pp_ps", figures["quiet_pp_ps"])
    yqsbench.emit("code_changes", figures["ripple_code_changes"])
    yqsbench.emit("tap360_pp_ps", figures["ripple_pp_ps"])
    print(f"runtime_s {time.time() - started:.0f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as error:
        print(f"ripple bench: {error}", file=sys.stderr)
        sys.exit(1)
