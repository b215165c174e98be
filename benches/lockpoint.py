#!/usr/bin/env python3
"""Lock codes at a corner from one segment's band ends, the detectors and the model."""

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import loop_behavioural  # noqa: E402
import model  # noqa: E402
import segtable  # noqa: E402
from yqsbench import BenchError  # noqa: E402

PERIOD_PS = 2000.0
BAND_CODES = segtable.band_ends(0, segtable.COARSE_TOP)
NOTE = ("band ends only: each band is straight between its measured fine 0 and fine 63, "
        "without the chained excess")


def band_table(run):
    """Rising and falling 8 x 64 tables in ps, each band straight between its measured ends."""
    ends = {code: (rise, fall) for code, rise, fall in zip(run["codes"], run["rise"], run["fall"])}
    share = np.arange(model.FINE_CODES) / (model.FINE_CODES - 1)
    rising, falling = [], []
    for coarse in range(model.COARSE_CODES):
        low, high = ends.get((coarse, 0)), ends.get((coarse, model.FINE_CODES - 1))
        if low is None or high is None:
            raise BenchError(f"band {coarse} lacks a measured end")
        if not high[0] > low[0] > 0:
            raise BenchError(f"band {coarse}: rising delay {low[0] * 1e12:.1f} to {high[0] * 1e12:.1f} ps")
        rising.append((low[0] + (high[0] - low[0]) * share) * 1e12)
        falling.append((low[1] + (high[1] - low[1]) * share) * 1e12)
    return np.array(rising), np.array(falling)


def measure(settings, folder):
    """The band-ends run beside the detector, window and calibration-load runs, and the model
    input built from them. Returns its path, the values and the table run."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    def detector_chain():
        detected = model.measure_detector(settings, folder / "detector")
        window = model.measure_window(settings, folder / "window")
        return detected, window, model.measure_cal_load(settings, folder / "cal_load")

    with ThreadPoolExecutor(max_workers=2) as pool:
        chain = pool.submit(detector_chain)
        table = pool.submit(segtable.run_sweep, settings, folder / "table", BAND_CODES, hold=model.TABLE_HOLD)
        try:
            detected, window, loaded = chain.result()
            run = table.result()
        except BaseException:
            pool.shutdown(cancel_futures=True)
            raise
    rising, falling = band_table(run)
    values = dict(segment_ps=rising.tolist(), segment_fall_ps=falling.tolist(), window_delay_ps=window[0] * 1e12,
                  logic_delay_ps=model.LOGIC_DELAY_PS, cal_load_ps=float(loaded["cal_load_ps"]), **detected)
    path = model.write_model_input(folder / "model_input.txt", settings, values, note=NOTE)
    return path, values, run


def lock_codes(path, folder, period_ps=PERIOD_PS):
    """Each segment's (coarse, fine) where the model locks on path's input, and its registers."""
    text = loop_behavioural.run_model(path, "preset", period_ps, 0.0, folder)
    registers = loop_behavioural.parse_preset(text)
    return loop_behavioural.preset_codes(registers), registers
